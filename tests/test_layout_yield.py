import json
from pathlib import Path

import pytest

from nimbleswing import ROOT, layout_yield, loop

CELL = "lsrx_slc_1"

CLEAN = {"placement": "committed placement", "seed": 3, "drc": {}, "unreachable": {}}
ROUTE_LIMIT = {"placement": "placer", "seed": 0, "stage": "layout", "machine": False,
               "error": "RouteLimit: lsrx_slc_1: lclayout found no routing within 40 iterations, see x/lclayout.log"}


@pytest.mark.parametrize("record, kind, detail", [
    (CLEAN, None, None),
    (ROUTE_LIMIT, "route limit", "RouteLimit: lsrx_slc_1: lclayout found no routing within 40 iterations"),
    ({"error": "Verdict: c: lclayout exit 1, failed to create layout: Tried all placement candidates., see l.log",
      "machine": False}, "lclayout exit", "Verdict: c: lclayout exit 1, failed to create layout: "
                                          "Tried all placement candidates."),
    ({"error": "FinishError: no Metal2 track of the 3840 nm cell reaches the supply's Metal1 at (635,770;1915,2550)",
      "machine": False}, "finish", "FinishError: no Metal2 track of the N nm cell reaches the supply's Metal1 at (box)"),
    ({"drc": {"Gat.b": 2, "M1.b": 1}}, "DRC", "Gat.b (2), M1.b (1)"),
    ({"drc": {}, "pinaccess_error": "PinAccessError: x: pin A of c has no PORT", "machine": True},
     "pin-access run", "PinAccessError: x: pin A of c has no PORT"),
    ({"drc": {}, "unreachable": {"A": 28}}, "unreachable", "A (28 of 28)"),
])
def test_each_kind_of_first_failure(record, kind, detail):
    found = layout_yield.first_failure(record)
    assert found == (None if kind is None else (kind, detail))


@pytest.mark.parametrize("record", [
    {"error": "LayoutError: c: lclayout failed (exit -9), see l.log", "machine": True, "stage": "layout"},
    {"error": "DrcError: run_drc.py ran past 900 s", "machine": True, "stage": "drc"},
    {"error": "KeyError: 'x'", "machine": False},
    {"drc": {}},
])
def test_a_failure_of_the_machine_or_an_unknown_record_stops_the_run(record):
    with pytest.raises(layout_yield.YieldError):
        layout_yield.first_failure(record)


def stand_in(monkeypatch, outcomes):
    """loop._layout replaced by one that records OUTCOMES by the point's first width."""
    def fake(job, ranges, base, sizes, folder, times, attempts, tries=None):
        assert tries == 1
        attempts.append(outcomes[job.ident])
        if "drc" not in attempts[-1]:
            raise loop.Verdict("layout: failed")
        return attempts

    monkeypatch.setattr(loop, "_layout", fake)


@pytest.mark.parametrize("order", [("p000", "p001"), ("p001", "p000")])
def test_a_clean_point_and_a_failed_one_are_counted_in_both_orders(tmp_path, monkeypatch, order):
    stand_in(monkeypatch, {order[0]: CLEAN, order[1]: ROUTE_LIMIT})
    record = layout_yield.run(CELL, 2, 1, "before", build=tmp_path / "build", records=tmp_path / "records",
                              out=open("/dev/null", "w"))
    by_id = {p["id"]: p for p in record["points"]}
    assert by_id[order[0]]["clean"] and not by_id[order[1]]["clean"]
    assert by_id[order[1]]["kind"] == "route limit"
    text = layout_yield.report(tmp_path / "records")
    row = next(line for line in text.splitlines() if line.startswith(f"| {CELL} |"))
    assert row.split("|")[2:5] == [" 2 ", " 1 ", " 1 "]
    assert f"| {order[1]} |" in text and f"| {order[0]} |" not in text


def test_the_points_are_the_ranges_own_sobol_draw():
    ranges = loop.load_ranges(CELL)
    drawn = layout_yield.points(ranges, 4)
    assert [ident for ident, _ in drawn] == ["p000", "p001", "p002", "p003"]
    assert [vector for _, vector in drawn] == loop.sobol(ranges, 4)


def test_a_garbled_ranges_file_fails_the_run_with_its_name(tmp_path):
    cells = tmp_path / "cells"
    (cells / CELL).mkdir(parents=True)
    (cells / CELL / "ranges.toml").write_text("seed = [\n")
    (cells / CELL / "sizes.toml").write_text((ROOT / "cells" / CELL / "sizes.toml").read_text())
    with pytest.raises(layout_yield.YieldError, match="ranges.toml"):
        layout_yield.run(CELL, 2, 1, "before", build=tmp_path / "b", records=tmp_path / "r", cells=cells)


def test_a_missing_kit_file_fails_the_run_with_its_name(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(layout_yield.YieldError, match="run_drc.py"):
        layout_yield.run(CELL, 2, 1, "before", build=tmp_path / "b", records=tmp_path / "r")


def test_a_garbled_record_fails_the_report_with_its_name(tmp_path):
    (tmp_path / "before").mkdir()
    (tmp_path / "before" / f"{CELL}.json").write_text(json.dumps({"cell": CELL, "count": 2, "points": [{}]}))
    with pytest.raises(layout_yield.YieldError, match=f"{CELL}.json"):
        layout_yield.report(tmp_path)


def test_no_record_fails_the_report(tmp_path):
    with pytest.raises(layout_yield.YieldError):
        layout_yield.report(tmp_path)


@pytest.mark.parametrize("code, log, kind", [
    (1, "pathfinder  WARNING: Failed to route: reached maximum iterations (40)\n", "RouteLimit"),
    (1, "standalone    ERROR: failed to create layout: Tried all placement candidates.\nTraceback\n", "Verdict"),
    (1, "standalone    ERROR: LVS check failed!\n", "Verdict"),
    (1, "standalone    ERROR: failed to create layout: \nTraceback\n    assert len(closest_terminal) == 1\n"
        "AssertionError\n", "Verdict"),
    (1, "Traceback\nModuleNotFoundError: No module named 'z3'\n", "LayoutError"),
    (-9, "standalone    ERROR: failed to create layout: x\n", "LayoutError"),
    (1, None, "LayoutError"),
])
def test_an_lclayout_failure_is_its_own_only_when_its_log_says_so(tmp_path, code, log, kind):
    from nimbleswing import layout

    path = tmp_path / "lclayout.log"
    if log is not None:
        path.write_text(log)
    assert type(layout.failure("c", code, path, 40)).__name__ == kind


def test_an_lclayout_assert_without_a_message_is_named_by_its_type(tmp_path):
    from nimbleswing import layout

    path = tmp_path / "lclayout.log"
    path.write_text("standalone    ERROR: failed to create layout: \nTraceback\nAssertionError\n")
    assert "failed to create layout: AssertionError, see" in str(layout.failure("c", 1, path, 40))
