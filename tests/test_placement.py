from pathlib import Path

import pytest

from nimbleswing import ROOT, netlist, placement


def group_placement(**columns):
    return {"transistor_locations": {name: [x, row] for name, (x, row) in columns.items()},
            "transistor_nets": {name: ["A", "G", "B"] for name in columns}}


def test_spare_column_goes_in_before_its_column():
    moved = placement.spread({"N1": [0, 0], "N2": [1, 0], "P1": [1, 1]}, [1])
    assert moved == {"N1": [0, 0], "N2": [2, 0], "P1": [2, 1]}


def test_spare_columns_add_up():
    assert placement.spread({"N1": [3, 0]}, [1, 3, 4]) == {"N1": [5, 0]}


def test_groups_sit_side_by_side_with_the_gap():
    groups = [(group_placement(N1=(0, 0), P1=(1, 1)), []), (group_placement(N2=(0, 0)), [])]
    locations, _ = placement.join(groups, 2)
    # the first group is two columns wide, then two empty ones
    assert locations["N2"] == [4, 0]


def test_spare_columns_widen_the_group_before_the_next():
    groups = [(group_placement(N1=(0, 0), P1=(1, 1)), [1]), (group_placement(N2=(0, 0)), [])]
    locations, _ = placement.join(groups, 0)
    assert locations["P1"] == [2, 1] and locations["N2"] == [3, 0]


def test_a_transistor_in_two_groups_fails():
    with pytest.raises(placement.PlacementError):
        placement.join([(group_placement(N1=(0, 0)), []), (group_placement(N1=(0, 0)), [])], 1)


def test_group_ports_are_the_shared_nets():
    sizes = netlist.load_sizes(ROOT / "cells" / "lsrx_pdiff_1" / "sizes.toml")
    fingers = netlist.fold("lsrx_pdiff_1", sizes)
    latch = [f for f in fingers if f.device.startswith(("MPL", "MNL", "MNQ", "MPQ"))]
    text = placement.group_netlist("lsrx_pdiff_1", "latch", latch, fingers)
    assert ".subckt lsrx_pdiff_1_latch OA OB Q VDD VSS" in text


def test_a_group_lclayout_cannot_place_fails(tmp_path):
    settings = {"pythonhashseed": 0, "placer": "smt", "signal_router": "dijkstra",
                "route_max_iter": 1, "place_max_candidates": 1}
    with pytest.raises(placement.PlacementError, match="no placement"):
        placement.place_group("lsrx_pdiff_1", "latch", "* no devices\n.subckt x A\n.ends\n", settings, tmp_path)


def test_an_unknown_cell_is_refused():
    with pytest.raises(SystemExit):
        placement.main(["nokit_cell"])


def test_a_group_in_a_relative_folder_hands_lclayout_paths_it_can_open(tmp_path, monkeypatch):
    seen = []
    monkeypatch.chdir(tmp_path)
    (tmp_path / "groups").mkdir()
    monkeypatch.setattr(placement.proc, "run", lambda command, cwd=None, **_: seen.append((command, Path(cwd))))
    settings = {"pythonhashseed": 0, "placer": "smt", "signal_router": "dijkstra"}
    with pytest.raises(placement.PlacementError):
        placement.place_group("lsrx_pdiff_1", "latch", "* x\n", settings, Path("groups"))
    command, cwd = seen[0]
    # lclayout runs in CWD, where each path must still name the group's files
    assert (cwd / command[command.index("--netlist") + 1]).is_file()
    assert (cwd / command[command.index("--output-dir") + 1]).resolve() == tmp_path / "groups"
