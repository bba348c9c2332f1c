import csv
import json
import math
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import numpy as np
import pytest

from nimbleswing import ROOT, bench, extract, finish, layout, loop, pinaccess

CELL = "lsrx_slc_1"
RANGES = """seed = 5
lclayout_seeds = [3, 0, 1]
route_max_iter = 60

[[width]]
devices = ["MP2"]
min = 0.30
max = 1.00

[[width]]
devices = ["MN2", "MNX"]
min = 0.30
max = 0.80
"""


def ranges(tmp_path, text=RANGES):
    path = tmp_path / "ranges.toml"
    path.write_text(text)
    return loop.load_ranges(CELL, path)


# ranges and width vectors

def test_ranges_are_read_in_order(tmp_path):
    found = ranges(tmp_path)
    assert [w.name for w in found.widths] == ["MP2", "MN2+MNX"]
    assert found.seeds == (3, 0, 1)


def test_every_listed_seed_is_kept(tmp_path):
    found = ranges(tmp_path, RANGES.replace("[3, 0, 1]", "[3, 0, 1, 2, 7]"))
    assert found.seeds == (3, 0, 1, 2, 7)


def test_a_missing_ranges_file_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="missing"):
        loop.load_ranges(CELL, tmp_path / "none.toml")


@pytest.mark.parametrize("text, says", [
    ("seed = 5\nlclayout_seeds = [0]\n[[width]\n", "ranges.toml"),
    (RANGES.replace("route_max_iter = 60", "route_max_iter = 0"), "route_max_iter"),
    (RANGES.replace('["MP2"]', '["MQ9"]'), "no devices"),
    (RANGES.replace("max = 1.00", "max = 0.20"), "min"),
    (RANGES.replace('["MN2", "MNX"]', '["MN2", "MP2"]'), "two"),
    (RANGES.replace("seed = 5", 'seed = "five"'), "seed"),
    ("seed = 5\nlclayout_seeds = [0]\nroute_max_iter = 9\n", "no"),
])
def test_garbled_ranges_fail(tmp_path, text, says):
    with pytest.raises(loop.LoopError, match=says):
        ranges(tmp_path, text)


def test_every_committed_ranges_file_reads():
    for cell in loop.FAMILIES:
        assert loop.load_ranges(cell).widths


def test_a_vector_at_its_limits_passes_and_just_past_fails(tmp_path):
    found = ranges(tmp_path)
    assert loop.check_vector(found, [1.00, 0.30]) == [1.00, 0.30]
    with pytest.raises(loop.CandidateError, match="outside"):
        loop.check_vector(found, [1.001, 0.30])
    with pytest.raises(loop.CandidateError, match="outside"):
        loop.check_vector(found, [1.00, 0.299])


@pytest.mark.parametrize("vector", [[0.5], [0.5, 0.5, 0.5], [0.5, math.nan], [0.5, "wide"], "0.5 0.5", None])
def test_a_garbled_vector_fails(tmp_path, vector):
    with pytest.raises(loop.CandidateError):
        loop.check_vector(ranges(tmp_path), vector)


def test_candidate_sizes_change_only_the_ranged_widths(tmp_path):
    found = ranges(tmp_path)
    base = {"devices": {"MP2": {"w": 0.5, "l": 0.26}, "MN2": {"w": 0.3, "l": 0.26},
                        "MNX": {"w": 0.74, "l": 0.13}, "MPX": {"w": 1.12, "l": 0.13}},
            "layout": {"pythonhashseed": 3}}
    sizes = loop.candidate_sizes(found, base, [0.61, 0.45])
    assert sizes["layout"]["route_max_iter"] == 60
    assert sizes["devices"] == {"MP2": {"w": 0.61, "l": 0.26}, "MN2": {"w": 0.45, "l": 0.26},
                                "MNX": {"w": 0.45, "l": 0.13}, "MPX": {"w": 1.12, "l": 0.13}}
    assert base["devices"]["MP2"]["w"] == 0.5
    # the fixed part ignores the ranged widths, and nothing else
    moved = loop.candidate_sizes(found, base, [0.9, 0.7])
    assert loop.fixed_part(found, moved) == loop.fixed_part(found, sizes)
    moved["devices"]["MPX"]["w"] = 1.5
    assert loop.fixed_part(found, moved) != loop.fixed_part(found, sizes)
    moved = loop.candidate_sizes(found, base, [0.9, 0.7])
    moved["layout"]["pythonhashseed"] = 7
    assert loop.fixed_part(found, moved) != loop.fixed_part(found, sizes)


# draws

def test_the_committed_vector_comes_from_the_sizes(tmp_path):
    found = ranges(tmp_path)
    base = {"devices": {"MP2": {"w": 0.5}, "MN2": {"w": 0.3}, "MNX": {"w": 0.3}, "MPX": {"w": 1.12}}}
    assert loop.committed_vector(found, base) == [0.5, 0.3]
    base["devices"]["MNX"]["w"] = 0.74
    with pytest.raises(loop.LoopError, match="differ"):
        loop.committed_vector(found, base)


def test_every_committed_vector_lies_in_its_ranges():
    for cell in loop.FAMILIES:
        found = loop.load_ranges(cell)
        loop.check_vector(found, loop.committed_vector(found, loop.netlist.load_sizes(ROOT / "cells" / cell / "sizes.toml")))


def test_the_draws_repeat_and_stay_in_range(tmp_path):
    found = ranges(tmp_path)
    first = loop.sobol(found, 6)
    assert first == loop.sobol(found, 6)
    assert len(first) == 6 and len({tuple(v) for v in first}) == 6
    near = loop.refine(found, [[0.30, 0.80]], 20)
    assert near == loop.refine(found, [[0.30, 0.80]], 20)
    for vector in first + near:
        loop.check_vector(found, vector)
    assert loop.refine(found, [], 4) == [] and loop.sobol(found, 0) == []


def test_refine_takes_the_centres_in_turn(tmp_path):
    found = ranges(tmp_path)
    near = loop.refine(found, [[0.30, 0.30], [1.00, 0.80]], 10)
    assert all(v[0] < 0.65 for v in near[0::2]) and all(v[0] > 0.65 for v in near[1::2])


# the netlist record

def test_spice_numbers():
    assert loop.spice_number("1.7535e-16") == 1.7535e-16
    assert loop.spice_number("95f") * 1e15 == pytest.approx(95, abs=0, rel=1e-12)
    assert loop.spice_number("0.2p") * 1e15 == pytest.approx(200, abs=0, rel=1e-12)
    assert loop.spice_number("2meg") == 2e6
    for bad in ("", "f", "1.2.3", "e5"):
        with pytest.raises(loop.CandidateError):
            loop.spice_number(bad)


NETLIST = """* other
.subckt other A Y
C0 A Y 5f
.ends other
.subckt cell A X VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 A VDD 1.5e-16
Cw1 A X 0.2623f
.ends cell
"""


def test_the_record_sums_only_the_cells_capacitors():
    record = loop.netlist_record(NETLIST, "cell")
    assert record["parasitic_fF"] == pytest.approx(0.4123, abs=0, rel=1e-9)
    assert len(record["digest"]) == 64
    assert record["digest"] != loop.netlist_record(NETLIST.replace("0.2623f", "0.2624f"), "cell")["digest"]


def test_a_missing_cell_or_garbled_capacitor_fails():
    with pytest.raises(loop.CandidateError):
        loop.netlist_record(NETLIST, "absent")
    with pytest.raises(loop.CandidateError):
        loop.netlist_record(NETLIST.replace("Cw1 A X 0.2623f", "Cw1 A X"), "cell")
    with pytest.raises(loop.CandidateError):
        loop.netlist_record(NETLIST.replace("0.2623f", "wide"), "cell")


# working and choosing

def row(received=True, first_bit=True, swing=0.3):
    return {"received": received, "first_bit": first_bit, "swing_V": swing}


def test_works_needs_every_load_and_the_swing_floor():
    assert loop.works([row(), row()], 0.25)
    assert not loop.works([row(), row(swing=0.2499)], 0.25)
    assert loop.works([row(swing=0.25)], 0.25)
    assert not loop.works([row(received=False), row()], None)
    assert not loop.works([row(), row(first_bit=False)], None)
    assert not loop.works([], None)


def candidate(ident, energy, delay, area=10.0, peak=1.0):
    return {"id": ident, "figures": {"energy_fJ": energy, "delay_ns": delay, "area_um2": area, "peak_mA": peak}}


def test_choose_takes_the_least_energy_delay_product_in_both_orders():
    low, high = candidate("a", 100.0, 2.0), candidate("b", 90.0, 2.5)
    assert loop.choose([low, high])["id"] == "a"
    assert loop.choose([high, low])["id"] == "a"


def test_the_front_skips_candidates_that_do_not_work():
    results = [candidate("a", 100.0, 2.0), candidate("b", 110.0, 2.1), {"id": "c", "status": "dropped"}]
    scored, front = loop.front_of(results)
    assert [r["id"] for r in scored] == ["a", "b"] and [r["id"] for r in front] == ["a"]


# one candidate's failures, each marked and the loop going on

def job(tmp_path, vector=(0.50, 0.30, 0.74, 1.12), digest="d1"):
    return loop.Job(CELL, "s000", tuple(vector), str(tmp_path / "s000"), digest, str(tmp_path / "partner.spice"),
                    str(ROOT / "cells" / CELL / "ranges.toml"), str(ROOT / "cells" / CELL / "sizes.toml"))


def test_a_garbled_vector_marks_the_candidate_failed(tmp_path):
    result = loop.run_candidate(job(tmp_path, vector=(0.5, 0.3)))
    assert result["status"] == "failed" and "4 entries" in result["reason"]
    assert json.loads((tmp_path / "s000" / "result.json").read_text())["status"] == "failed"


def test_an_out_of_range_vector_marks_the_candidate_failed(tmp_path):
    result = loop.run_candidate(job(tmp_path, vector=(5.0, 0.3, 0.74, 1.12)))
    assert result["status"] == "failed" and "outside" in result["reason"]


def test_a_finished_candidate_is_reused_only_while_its_digest_matches(tmp_path):
    folder = tmp_path / "s000"
    folder.mkdir()
    kept = {"id": "s000", "digest": "d1", "status": "scored", "works": True, "reusable": True}
    (folder / "result.json").write_text(json.dumps(kept))
    (folder / "mark").write_text("")
    again = loop.run_candidate(job(tmp_path, vector=(0.5,), digest="d1"))
    assert again["reused"] and again["status"] == "scored" and (folder / "mark").exists()
    rerun = loop.run_candidate(job(tmp_path, vector=(0.5,), digest="d2"))
    assert not rerun.get("reused") and rerun["status"] == "failed" and not (folder / "mark").exists()


@pytest.mark.parametrize("kept", [
    {"id": "s000", "digest": "d1", "status": "failed", "reason": "DrcError: PDK_ROOT and PYTHON_EXE must be set"},
    {"id": "s000", "digest": "d1", "status": "scored", "works": True},
    "{\"id\": \"s000\", \"digest\": \"d1\", \"status\"",
])
def test_a_result_not_marked_reusable_runs_again(tmp_path, kept):
    # a result of an older loop, one without the mark, and one cut short
    folder = tmp_path / "s000"
    folder.mkdir()
    (folder / "result.json").write_text(kept if isinstance(kept, str) else json.dumps(kept))
    rerun = loop.run_candidate(job(tmp_path, vector=(0.5,), digest="d1"))
    assert not rerun.get("reused") and "4 entries" in rerun["reason"]


def test_a_killed_worker_leaves_no_result_so_the_candidate_runs_again(tmp_path, monkeypatch, laid_out):
    folder = tmp_path / "s000"
    (folder / "gds").mkdir(parents=True)
    (folder / "gds" / f"{CELL}__s000.gds").write_text("cut short")
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {"Gat.b": 1})
    result = loop.run_candidate(job(tmp_path))
    assert not result.get("reused") and result["status"] == "dropped" and result["reusable"]


def counting(monkeypatch, module, name, action):
    """Replace MODULE.NAME with ACTION and count its calls."""
    calls = []

    def called(*args, **kwargs):
        calls.append(args)
        return action(*args, **kwargs)

    monkeypatch.setattr(module, name, called)
    return calls


def raising(error):
    def action(*_, **__):
        raise error
    return action


def test_a_candidate_failed_by_an_unset_variable_runs_again_once_it_is_set(tmp_path, monkeypatch, laid_out):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    first = loop.run_candidate(job(tmp_path))
    assert first["status"] == "failed" and "PYTHON_EXE must be set" in first["reason"]
    # set again: the candidate runs, and is not the cached failure
    calls = counting(monkeypatch, loop.drc, "run_drc", lambda gds, cell, folder: {"Gat.b": 1})
    again = loop.run_candidate(job(tmp_path))
    assert not again.get("reused") and again["status"] == "dropped" and len(calls) == 4
    assert first["reusable"] is False and all(a["machine"] for a in first["attempts"])


@pytest.mark.parametrize("stage, error", [
    ("drc", loop.drc.DrcError("run_drc.py ran past 900 s, see x.drc.txt")),
    ("layout", layout.LayoutError("build/lclayout: lclayout is not installed beside this Python")),
    ("layout", FileNotFoundError("[Errno 2] No such file or directory: 'lclayout'")),
    ("extract", loop.extract.ExtractError("signoff extract failed")),
    ("extract", OSError("[Errno 28] No space left on device")),
    ("bench", loop.bench.BenchError("ngspice ran past 3600 s on run.sp")),
    ("bench", loop.bench.BenchError("ngspice failed at tt: see run.log")),
])
def test_a_failure_of_the_machine_runs_again(tmp_path, monkeypatch, laid_out, stage, error):
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {})
    monkeypatch.setattr(loop.extract, "extract", lambda cells, work, **_: {cells[0]: Path(work) / "x.spice"})
    where = {"drc": (loop.drc, "run_drc"), "layout": (loop.layout, "build_cell"),
             "extract": (loop.extract, "extract"), "bench": (loop.bench, "run_corner"),
             "pinaccess": (loop.pinaccess, "check")}[stage]
    calls = counting(monkeypatch, *where, raising(error))
    first = loop.run_candidate(job(tmp_path))
    count = len(calls)
    again = loop.run_candidate(job(tmp_path))
    assert first["status"] == "failed" and not again.get("reused") and len(calls) == 2 * count
    assert first["reusable"] is False


def test_a_drc_run_that_fails_moves_on_to_the_next_layout(tmp_path, monkeypatch, laid_out):
    outcomes = iter([loop.drc.DrcError("run_drc.py exit 2 with 0 *_full.lyrdb"), {}])

    def run_drc(gds, cell, folder):
        found = next(outcomes)
        if isinstance(found, Exception):
            raise found
        return found

    monkeypatch.setattr(loop.drc, "run_drc", run_drc)
    monkeypatch.setattr(loop.extract, "extract", raising(loop.extract.ExtractError("stop here")))
    result = loop.run_candidate(job(tmp_path))
    assert [("drc" in a, a.get("machine")) for a in result["attempts"]] == [(False, True), (True, None)]
    assert result["reason"].startswith("extraction") and not result["reusable"]
    loop.report(CELL, [result], loop.load_ranges(CELL), 1, tmp_path / "runs", "make loop", "abc1234")


def test_a_pin_access_run_that_fails_moves_on_and_is_run_again(tmp_path, monkeypatch, laid_out):
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {})
    calls = counting(monkeypatch, loop.pinaccess, "check", raising(pinaccess.PinAccessError("openroad is not installed")))
    first = loop.run_candidate(job(tmp_path))
    # every attempt is laid out, checked in DRC and tried in pin access
    assert len(calls) == len(first["attempts"]) == 4
    assert all(a["pinaccess_error"].startswith("PinAccessError") for a in first["attempts"])
    assert first["status"] == "dropped" and first["reusable"] is False
    again = loop.run_candidate(job(tmp_path))
    assert not again.get("reused") and len(calls) == 8
    loop.report(CELL, [first], loop.load_ranges(CELL), 1, tmp_path / "runs", "make loop", "abc1234")
    assert "the pin-access run failed" in (tmp_path / "runs" / f"{CELL}.dropped.md").read_text()


@pytest.mark.parametrize("error", [
    finish.FinishError("a Gat.d cut at (885,980;2955,2560) leaves a contact without Cnt.c at (2415,1095;2445,1130)"),
    layout.Verdict("lsrx_slc_1: lclayout exit 1, failed to create layout: Failed to create layout, see l.log"),
])
def test_a_finish_error_or_an_own_lclayout_exit_is_a_verdict(tmp_path, monkeypatch, error):
    calls = counting(monkeypatch, loop.layout, "build_cell", raising(error))
    first = loop.run_candidate(job(tmp_path))
    assert first["status"] == "failed" and first["reusable"] and len(calls) == 4
    assert not any(a["machine"] for a in first["attempts"])
    again = loop.run_candidate(job(tmp_path))
    assert again["reused"] and len(calls) == 4


route_limit = raising(layout.RouteLimit("lsrx_slc_1: lclayout found no routing within 60 iterations, "
                                        "see lclayout.log"))


@pytest.mark.parametrize("case", ["drc", "route_limit", "ngspice", "not_finite"])
def test_a_verdict_on_the_candidate_is_reused(tmp_path, monkeypatch, laid_out, case):
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {} if case != "drc" else {"M1.b": 1})
    monkeypatch.setattr(loop.extract, "extract", lambda cells, work, **_: {cells[0]: Path(work) / "x.spice"})
    if case == "route_limit":
        monkeypatch.setattr(loop.layout, "build_cell", route_limit)
    if case == "ngspice":
        monkeypatch.setattr(loop.bench, "run_corner", raising(loop.benchmark.NoConvergence(
            "ngspice did not converge at tt (timestep too small): see run.log")))
    if case == "not_finite":
        monkeypatch.setattr(loop, "_score", lambda *_: {"tt": {"loads": [load_row(1.0, energy=(math.inf, 1.0))]},
                                                        "ss": {"loads": [load_row(1.0)]}})
    first = loop.run_candidate(job(tmp_path))
    assert first["reusable"], first
    assert first["status"] == ("dropped" if case == "drc" else "failed")
    # nothing runs the second time
    for module, name in ((loop.layout, "build_cell"), (loop.drc, "run_drc"), (loop.extract, "extract")):
        monkeypatch.setattr(module, name, raising(AssertionError(f"{name} ran again")))
    again = loop.run_candidate(job(tmp_path))
    assert again["reused"] and again["reason"] == first["reason"]


def test_a_route_limit_beside_a_machine_failure_is_not_a_verdict(tmp_path, monkeypatch):
    attempts = [route_limit, raising(layout.LayoutError("lsrx_slc_1: lclayout failed (exit 1)")),
                route_limit, route_limit]
    monkeypatch.setattr(loop.layout, "build_cell", lambda *args, **kwargs: attempts.pop(0)(*args, **kwargs))
    result = loop.run_candidate(job(tmp_path))
    assert not attempts and [a["machine"] for a in result["attempts"]] == [False, True, False, False]
    assert result["status"] == "failed" and not result["reusable"]
    assert result["reason"].count("lclayout found no routing") == 3


def test_an_lclayout_crash_tries_each_seed_then_fails(tmp_path, monkeypatch):
    tried = []

    def crash(cell, sizes_path=None, **_):
        tried.append(loop.netlist.load_sizes(sizes_path)["layout"]["pythonhashseed"])
        raise layout.LayoutError(f"{cell}: lclayout failed (exit 1)")

    monkeypatch.setattr(loop.layout, "build_cell", crash)
    result = loop.run_candidate(job(tmp_path))
    assert result["status"] == "failed" and result["reason"].startswith("layout")
    # the committed placement with its seed, then the placer with each seed of ranges.toml
    assert tried == [3, 3, 0, 1]
    assert result["reason"].count("lclayout failed") == 4


def test_the_committed_placement_is_tried_only_for_the_same_fingers(tmp_path):
    found = loop.load_ranges(CELL)
    base = loop.netlist.load_sizes(ROOT / "cells" / CELL / "sizes.toml")
    same = loop.candidate_sizes(found, base, [0.60, 0.40, 0.90, 1.20])
    attempts = loop._attempts(CELL, found, base, same, ROOT / "cells" / CELL)
    assert attempts[0] == (ROOT / "cells" / CELL / "placement.json", base["layout"]["pythonhashseed"], None)
    assert [seed for placed, seed, _ in attempts[1:] if placed is None] == list(found.seeds)
    # a wider output inverter folds into two fingers, which the committed placement lacks
    found_wide = loop.Ranges(CELL, found.seed, found.seeds,
                             found.widths[:3] + (loop.Width(("MPX",), 0.74, 2.00),), found.text)
    wide = loop.candidate_sizes(found_wide, base, [0.60, 0.40, 0.90, 2.00])
    attempts = loop._attempts(CELL, found_wide, base, wide, ROOT / "cells" / CELL)
    assert all(placed is None for placed, _, _ in attempts)


def test_a_cell_placed_in_groups_tries_each_spare_set():
    cell = "lsrx_pdiff_1"
    found = loop.load_ranges(cell)
    base = loop.netlist.load_sizes(ROOT / "cells" / cell / "sizes.toml")
    sizes = loop.candidate_sizes(found, base, [w.low for w in found.widths])
    attempts = loop._attempts(cell, found, base, sizes, ROOT / "cells" / cell)
    seed = base["layout"]["pythonhashseed"]
    assert attempts == [(ROOT / "cells" / cell / "placement.json", seed, None),
                        (None, seed, 0), (None, seed, 1), (None, seed, 2)]


def stand_in(cell, build):
    """The files that build_cell leaves, with a one-box layout instead of lclayout's."""
    build = Path(build)
    for folder in ("gds", "lef", f"cells/{cell}"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    shapes = db.Layout()
    shapes.create_cell(cell).shapes(shapes.layer(8, 0)).insert(db.Box(0, 0, 2400, 3780))
    shapes.write(str(build / "gds" / f"{cell}.gds"))
    (build / "lef" / f"{cell}.lef").write_text("MACRO lsrx_slc_1\n  SIZE 2.4 BY 3.78 ;\nEND lsrx_slc_1\n")
    (build / "cells" / cell / f"{cell}.cdl").write_text((ROOT / "cells" / cell / f"{cell}.cdl").read_text())
    (build / "cells" / cell / "placement.json").write_text("{}\n")
    return {"netlist": 0.0, "lclayout": 0.0, "finish": 0.0}


@pytest.fixture
def laid_out(monkeypatch):
    """build_cell that writes a stand-in layout instead of running lclayout."""
    monkeypatch.setattr(loop.layout, "build_cell", lambda cell, sizes_path=None, build=None, **_: stand_in(cell, build))
    monkeypatch.setattr(loop.pinaccess, "check", lambda lef, work, jobs=1: reached())


def reached(unreachable=None):
    """A pin-access result of the stand-in at every placement."""
    return pinaccess.Result(CELL, cases=loop.PLACEMENTS, unreachable=dict(unreachable or {}))


def test_a_drc_violation_drops_the_candidate_and_lists_its_rules(tmp_path, monkeypatch, laid_out):
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {"M1.b": 2, "Cnt.d": 1})
    result = loop.run_candidate(job(tmp_path))
    assert result["status"] == "dropped" and result["drc"] == {"M1.b": 2, "Cnt.d": 1}
    assert len(result["attempts"]) == 4
    found = loop.load_ranges(CELL)
    loop.report(CELL, [result], found, 1, tmp_path / "runs", "make loop", "abc1234")
    text = (tmp_path / "runs" / f"{CELL}.dropped.md").read_text()
    assert text.count("| s000 |") == 4 and "Cnt.d (1), M1.b (2)" in text
    assert "no Pareto set" in (tmp_path / "runs" / f"{CELL}.md").read_text()
    rows = list(csv.DictReader((tmp_path / "runs" / f"{CELL}.csv").open()))
    assert rows[0]["status"] == "dropped" and rows[0]["pareto"] == "0"


def test_a_layout_with_violations_goes_on_to_the_next_attempt(tmp_path, monkeypatch, laid_out):
    found = iter([{"Gat.b": 1}, {}])
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: next(found))
    monkeypatch.setattr(loop.extract, "extract", raising(extract.ExtractError("stop here")))
    result = loop.run_candidate(job(tmp_path))
    assert [a["drc"] for a in result["attempts"]] == [{"Gat.b": 1}, {}]
    assert result["attempts"][1]["placement"] == "placer"
    assert result["status"] == "failed" and result["reason"].startswith("extraction")


def test_unreachable_pins_drop_the_candidate_and_are_listed(tmp_path, monkeypatch, laid_out):
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {})
    blocked = {("dut", "X"): [(k, "R0") for k in range(loop.PLACEMENTS)], ("dut", "A"): [(1, "MX")]}
    monkeypatch.setattr(loop.pinaccess, "check", lambda lef, work, jobs=1: reached(blocked))
    result = loop.run_candidate(job(tmp_path))
    assert result["status"] == "dropped" and result["drc"] == {}
    assert [a["unreachable"] for a in result["attempts"]] == [{"A": 1, "X": loop.PLACEMENTS}] * 4
    loop.report(CELL, [result], loop.load_ranges(CELL), 1, tmp_path / "runs", "make loop", "abc1234")
    text = (tmp_path / "runs" / f"{CELL}.dropped.md").read_text()
    assert text.count("clean in DRC; unreachable: A (at 1 of 28 placements), X (at 28 of 28 placements)") == 4
    assert "1 dropped by DRC or pin access" in (tmp_path / "runs" / f"{CELL}.md").read_text()


def test_a_layout_with_unreachable_pins_goes_on_to_the_next_attempt(tmp_path, monkeypatch, laid_out):
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {})
    found = iter([reached({("dut", "X"): [(0, "R0")]}), reached()])
    monkeypatch.setattr(loop.pinaccess, "check", lambda lef, work, jobs=1: next(found))
    monkeypatch.setattr(loop.extract, "extract", raising(extract.ExtractError("stop here")))
    result = loop.run_candidate(job(tmp_path))
    assert [a["unreachable"] for a in result["attempts"]] == [{"X": 1}, {}]
    assert result["status"] == "failed" and result["reason"].startswith("extraction")


def test_a_kit_neighbours_pin_and_a_pattern_are_named_as_such():
    found = reached({("left", "Y"): [(0, "R0")], ("right", "A"): [(2, "MY")], ("dut", "A"): [(0, "R0"), (1, "R0")],
                     ("dut", pinaccess.PATTERN): [(3, "MX")]})
    assert loop.unreachable(found) == {"A": 2, "sg13g2_inv_1 left Y": 1, "sg13g2_inv_1 right A": 1,
                                       "no clean access pattern": 1}


def test_pin_access_judges_the_candidates_own_lef(tmp_path, monkeypatch, laid_out):
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {})
    asked = []

    def check(lef, work, jobs=1):
        asked.append(Path(lef))
        return reached()

    monkeypatch.setattr(loop.pinaccess, "check", check)
    monkeypatch.setattr(loop.extract, "extract", raising(extract.ExtractError("stop here")))
    result = loop.run_candidate(job(tmp_path))
    assert asked == [tmp_path / "s000" / "lef" / f"{CELL}.lef"]
    assert "pinaccess" in result["times"]


def test_a_failed_extraction_marks_the_candidate_failed(tmp_path, monkeypatch, laid_out):
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {})
    monkeypatch.setattr(loop.extract, "extract",
                        raising(extract.ExtractError("signoff extract failed for ['lsrx_slc_1__s000']")))
    result = loop.run_candidate(job(tmp_path))
    assert result["status"] == "failed" and result["reason"].startswith("extraction")


def test_ngspice_that_does_not_converge_marks_the_candidate_failed(tmp_path, monkeypatch, laid_out):
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {})
    monkeypatch.setattr(loop.extract, "extract", lambda cells, work, **_: {cells[0]: Path(work) / "x.spice"})
    monkeypatch.setattr(loop.bench, "run_corner",
                        raising(bench.BenchError("ngspice did not converge at tt (timestep too small)")))
    result = loop.run_candidate(job(tmp_path))
    assert result["status"] == "failed" and "timestep too small" in result["reason"]


def test_a_run_that_stops_early_is_an_error(tmp_path, monkeypatch):
    def fake(work, name, text, pdk_root=None, timeout=0):
        (work / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(bench, "ngspice", fake)
    monkeypatch.setattr(bench, "cells_spice", lambda netlists, pdk_root=None: "")
    monkeypatch.setattr(bench, "deck", lambda pair, loads=None, pdk_root=None: "title\n.end\n")
    corner = {"name": "tt", "process": "tt", "temp": 25, "vdd": 1.2}
    with pytest.raises(bench.BenchError, match="did not converge"):
        bench.run_corner(loop.benchmark.BENCHES["pdiff"], corner, [], tmp_path / "run")


def test_an_unknown_cell_or_no_count_stops_the_loop(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.run("nokit_cell", 1, build=tmp_path)
    with pytest.raises(loop.LoopError):
        loop.run(CELL, 0, build=tmp_path)


# the timing table

def timed(folder, ident, status="scored", **times):
    (folder / ident).mkdir(parents=True)
    full = {step: 0.0 for step in loop.STEPS} | times
    (folder / ident / "result.json").write_text(json.dumps({"id": ident, "status": status, "times": full,
                                                            "digest": f"d-{ident}"}))


def digests(*ids):
    return {ident: f"d-{ident}" for ident in ids}


def test_timing_takes_the_median_of_full_candidates_and_the_mean_of_all(tmp_path):
    cells = tmp_path / "lsrx_slc_1"
    cells.mkdir()
    (cells / "run.json").write_text(json.dumps({"command": "make loop", "revision": "abc1234", "count": 5,
                                                "jobs": 2, "wall_s": 1800.0,
                                                "ids": ["c000", "s000", "s001", "s002", "s003"],
                                                "reused": ["s003"],
                                                "digests": digests("c000", "s000", "s001", "s002", "s003")}))
    timed(cells, "c000", drc=30.0, ss=10.0)
    timed(cells, "s000", drc=50.0, ss=30.0)
    timed(cells, "s001", drc=40.0, ss=20.0)
    # a dropped candidate counts in the mean, not in the medians
    timed(cells, "s002", status="dropped", drc=400.0)
    # neither a reused candidate nor one left by an earlier run counts
    timed(cells, "s003", drc=900.0, ss=900.0)
    timed(cells, "s004", drc=900.0, ss=900.0)
    text = loop.timing(["lsrx_slc_1"], tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("| lsrx_slc_1"))
    cells_ = [c.strip() for c in row.strip("|").split("|")]
    assert cells_[1] == "3"
    assert cells_[2 + loop.STEPS.index("drc")] == "40.0"
    assert cells_[2 + loop.STEPS.index("ss")] == "20.0"
    # mean of every candidate: (40 + 80 + 60 + 400) / 4 = 145 core-s, 8 cores give 199 an hour
    assert cells_[-2:] == ["145", "199"]
    assert "5 candidates in 30.0 minutes with 2 jobs, 10 an hour (1 reused)" in text


def test_timing_without_a_run_or_a_full_candidate_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no finished loop run"):
        loop.timing(["lsrx_slc_1"], tmp_path)
    cells = tmp_path / "lsrx_slc_1"
    cells.mkdir()
    (cells / "run.json").write_text(json.dumps({"command": "make loop", "revision": "abc1234", "count": 1,
                                                "jobs": 1, "wall_s": 60.0, "ids": ["c000"], "reused": [],
                                                "digests": digests("c000")}))
    timed(cells, "c000", status="failed")
    with pytest.raises(loop.LoopError, match="passed every step"):
        loop.timing(["lsrx_slc_1"], tmp_path)


# draws, counts and spread

def test_the_first_draw_starts_with_the_committed_widths(tmp_path):
    found = ranges(tmp_path)
    base = {"devices": {"MP2": {"w": 0.5}, "MN2": {"w": 0.3}, "MNX": {"w": 0.3}}}
    for count in (1, 2, 24):
        first, refined = loop.split(count)
        assert first + refined == count and refined == count // 4
        named = loop.first_draw(found, base, first)
        assert len(named) == first and named[0] == ("c000", [0.5, 0.3])
        assert [ident for ident, _ in named[1:]] == [f"s{i:03d}" for i in range(first - 1)]


def test_refine_steps_scale_with_each_range(tmp_path):
    found = ranges(tmp_path)
    centre = [0.65, 0.55]
    steps = np.array(loop.refine(found, [centre], 400)) - np.array(centre)
    spread = steps.std(axis=0) / np.array([w.high - w.low for w in found.widths])
    assert np.all((spread > 0.07) & (spread < 0.13))


# figures of one candidate

def load_row(load_pf, energy=(100.0, 20.0), delay=2.0, peaks=(0.5, 0.2), received=True):
    return {"load_pf": load_pf, "received": received, "first_bit": True, "swing_V": 0.3, "delay_ns": delay,
            "energy_fJ": {"driver": energy[0], "receiver": energy[1]},
            "peak_mA": {"driver": peaks[0], "receiver": peaks[1]}, "own_peak_mA": peaks[1]}


def test_figures_come_from_tt_at_one_picofarad():
    runs = {"tt": {"loads": [load_row(0.5, delay=1.0), load_row(1.0), load_row(3.0, delay=9.0)]},
            "ss": {"loads": [load_row(1.0, energy=(500.0, 90.0), delay=7.0)]}}
    found = loop.figures(None, loop.FAMILIES[CELL], runs, 2.40)
    assert found["energy_fJ"] == pytest.approx(120.0, abs=0, rel=1e-12)
    assert found["delay_ns"] == 2.0 and found["peak_mA"] == 0.2
    assert found["area_um2"] == pytest.approx(2.40 * 3.78, abs=0, rel=1e-12)


def test_figures_without_a_delay_or_finite_values_fail():
    with pytest.raises(loop.CandidateError):
        loop.figures(None, loop.FAMILIES[CELL], {"tt": {"loads": [load_row(1.0, delay=None)]}}, 2.4)
    with pytest.raises(loop.CandidateError, match="finite"):
        loop.figures(None, loop.FAMILIES[CELL], {"tt": {"loads": [load_row(1.0, energy=(math.nan, 1.0))]}}, 2.4)
    with pytest.raises(loop.CandidateError):
        loop.figures(None, loop.FAMILIES[CELL], {"tt": {"loads": [load_row(0.5)]}}, 2.4)


def measured(load_pf, swing):
    """A stand-in for measure.Result with the figures that the loop reads."""
    return SimpleNamespace(load_pf=load_pf, tbit=2e-8, received=swing > 0.1, first_bit=True, swing=swing,
                           delay=2e-9, first_delay=3e-9, energy={"driver": 90e-15, "receiver": 30e-15},
                           peak={"driver": 2e-3, "receiver": 0.4e-3})


def test_a_result_row_is_in_femtojoules_and_milliamperes():
    result = measured(1.0, 0.28)
    row = loop._result_row(result, "receiver")
    assert row["energy_fJ"]["driver"] == pytest.approx(90.0, abs=0, rel=1e-9)
    assert row["own_peak_mA"] == pytest.approx(0.4, abs=0, rel=1e-9)
    assert loop._result_row(result, "driver")["own_peak_mA"] == pytest.approx(2.0, abs=0, rel=1e-9)


def test_a_candidate_works_only_at_both_corners():
    good = {"loads": [row(), row()]}
    assert loop.candidate_works({"screen": good, "tt": good, "ss": good}, None)
    assert not loop.candidate_works({"screen": good, "tt": good, "ss": {"loads": [row(), row(received=False)]}}, None)
    assert not loop.candidate_works({"screen": good, "tt": {"loads": [row(first_bit=False)]}, "ss": good}, None)
    assert not loop.candidate_works({"screen": good, "tt": good}, None)


def test_the_screen_runs_one_load_at_tt_and_stops_a_candidate_that_fails(tmp_path, monkeypatch):
    ran = []

    def run_corner(pair, corner, netlists, work, loads=None, **_):
        ran.append((work.name, corner["name"], loads))
        work.mkdir(parents=True, exist_ok=True)
        (work / "cells.spice").write_text(NETLIST.replace("subckt cell", "subckt cand").replace("ends cell", "ends cand"))
        return work

    def measure_folder(folder, pair, loads=None):
        return [measured(load, swing) for load in (loads or pair.loads)]

    monkeypatch.setattr(loop.bench, "run_corner", run_corner)
    monkeypatch.setattr(loop.measure, "measure_folder", measure_folder)
    family = loop.FAMILIES[CELL]
    netlists = {"cand": "x", family.partner: "y"}
    swing = 0.2
    runs = loop._score(None, family, "cand", netlists, tmp_path, {})
    assert ran == [("screen", "tt", (1.0,)), ("tt", "tt", None), ("ss", "ss", None)]
    assert runs["screen"]["netlist"]["parasitic_fF"] == pytest.approx(0.4123, abs=0, rel=1e-9)
    ran.clear()
    swing = 0.05
    runs = loop._score(None, family, "cand", netlists, tmp_path, {})
    assert ran == [("screen", "tt", (1.0,))] and set(runs) == {"screen"}


def test_a_drop_stands_when_the_later_layouts_fail(tmp_path, monkeypatch):
    tries = iter(range(10))

    def build(cell, sizes_path=None, build=None, **_):
        if next(tries) > 0:
            raise layout.LayoutError(f"{cell}: lclayout failed (exit 1)")
        return stand_in(cell, build)

    monkeypatch.setattr(loop.layout, "build_cell", build)
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {"Gat.b": 1})
    result = loop.run_candidate(job(tmp_path))
    assert result["status"] == "dropped" and result["drc"] == {"Gat.b": 1}
    assert [("drc" in a) for a in result["attempts"]] == [True, False, False, False]


# the resume digest

def test_the_digest_follows_the_code_inputs_partner_and_widths(tmp_path):
    found = loop.load_ranges(CELL)
    base = loop.netlist.load_sizes(ROOT / "cells" / CELL / "sizes.toml")
    partner = tmp_path / "partner.spice"
    partner.write_text(NETLIST)
    digest = loop.code_digest(CELL, found, base, partner)
    assert digest == loop.code_digest(CELL, found, base, partner)
    partner.write_text(NETLIST.replace("0.2623f", "0.2624f"))
    assert loop.code_digest(CELL, found, base, partner) != digest
    partner.write_text(NETLIST)
    longer = {"devices": {**base["devices"], "MP2": {**base["devices"]["MP2"], "l": 0.39}}, "layout": base["layout"]}
    assert loop.code_digest(CELL, found, longer, partner) != digest
    assert loop._digest_with(digest, [0.5, 0.3]) != loop._digest_with(digest, [0.5, 0.31])


# reports written again from a finished run

def test_reports_give_project_paths_relative(tmp_path):
    reason = f"layout: see {ROOT}/build/loop/lsrx_slc_1/s000/cells/lsrx_slc_1/lclayout.log | more"
    assert loop._said(reason) == "layout: see build/loop/lsrx_slc_1/s000/cells/lsrx_slc_1/lclayout.log / more"


def test_a_report_is_written_again_from_the_runs_results(tmp_path):
    folder = tmp_path / "loop" / CELL
    (folder / "s000").mkdir(parents=True)
    failed = {"id": "s000", "vector": [0.5, 0.3, 0.74, 1.12], "status": "failed",
              "reason": f"extraction: see {ROOT}/build/loop/x.log", "times": {}, "digest": "d-s000"}
    (folder / "s000" / "result.json").write_text(json.dumps(failed))
    (folder / "run.json").write_text(json.dumps({"command": "make loop CELL=lsrx_slc_1 N=2", "revision": "abc1234",
                                                 "count": 2, "jobs": 1, "wall_s": 1.0,
                                                 "ids": ["s000", "s001"], "reused": [],
                                                 "digests": digests("s000", "s001")}))
    with pytest.raises(loop.LoopError, match="missing"):
        loop.rewrite_report(CELL, tmp_path / "loop", tmp_path / "runs")
    (folder / "run.json").write_text(json.dumps({"command": "make loop CELL=lsrx_slc_1 N=1", "revision": "abc1234",
                                                 "count": 1, "jobs": 1, "wall_s": 1.0, "ids": ["s000"], "reused": [],
                                                 "digests": digests("s000")}))
    loop.rewrite_report(CELL, tmp_path / "loop", tmp_path / "runs")
    text = (tmp_path / "runs" / f"{CELL}.dropped.md").read_text()
    assert "`make loop CELL=lsrx_slc_1 N=1` at commit abc1234" in text
    assert "| s000 |" in text and "extraction: see build/loop/x.log" in text and str(ROOT) not in text


# a report after a stopped run

def stopped_run(tmp_path):
    """Run A finished with c000 and s000; run B, on changed code, rewrote s000 and was stopped."""
    folder = tmp_path / "loop" / CELL
    for ident in ("c000", "s000"):
        (folder / ident).mkdir(parents=True)
    works = {"status": "scored", "works": True, "vector": [0.5, 0.3, 0.74, 1.12], "times": {},
             "figures": {"energy_fJ": 380.0, "delay_ns": 5.5, "area_um2": 9.07, "peak_mA": 0.02},
             "runs": {"tt": {"netlist": {"digest": "n", "parasitic_fF": 1.5}}}}
    (folder / "c000" / "result.json").write_text(json.dumps({**works, "id": "c000", "digest": "A-c000"}))
    (folder / "s000" / "result.json").write_text(json.dumps({
        **works, "id": "s000", "digest": "B-s000", "figures": {**works["figures"], "energy_fJ": 100.0}}))
    (folder / "run.json").write_text(json.dumps({"command": "make loop CELL=lsrx_slc_1 N=2", "revision": "aaa1111",
                                                 "count": 2, "jobs": 1, "wall_s": 60.0, "ids": ["c000", "s000"],
                                                 "reused": [], "digests": {"c000": "A-c000", "s000": "A-s000"}}))
    return folder


def test_a_report_after_a_stopped_run_fails_on_the_other_runs_result(tmp_path):
    stopped_run(tmp_path)
    with pytest.raises(loop.LoopError, match="s000.*digest differs"):
        loop.rewrite_report(CELL, tmp_path / "loop", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_the_timing_table_fails_on_the_other_runs_result(tmp_path):
    folder = stopped_run(tmp_path)
    with pytest.raises(loop.LoopError, match="digest differs"):
        loop.timing([CELL], folder.parent)


def test_a_run_record_without_digests_fails(tmp_path):
    folder = stopped_run(tmp_path)
    info = json.loads((folder / "run.json").read_text())
    del info["digests"]
    (folder / "run.json").write_text(json.dumps(info))
    with pytest.raises(loop.LoopError, match="no candidate digests"):
        loop.rewrite_report(CELL, tmp_path / "loop", tmp_path / "runs")
    with pytest.raises(loop.LoopError, match="no candidate digests"):
        loop.timing([CELL], folder.parent)


def test_a_garbled_result_fails_the_report(tmp_path):
    folder = stopped_run(tmp_path)
    (folder / "s000" / "result.json").write_text('{"id": "s000", "digest"')
    with pytest.raises(loop.LoopError, match="s000"):
        loop.rewrite_report(CELL, tmp_path / "loop", tmp_path / "runs")


# each candidate at its own widths

def test_each_candidate_reaches_the_layout_at_its_own_widths(tmp_path, monkeypatch):
    found = loop.load_ranges(CELL)
    base = loop.netlist.load_sizes(ROOT / "cells" / CELL / "sizes.toml")
    handed = {}

    def build(cell, sizes_path=None, build=None, **_):
        handed.setdefault(Path(build).name, []).append(loop.netlist.load_sizes(sizes_path)["devices"])
        return stand_in(cell, build)

    monkeypatch.setattr(loop.layout, "build_cell", build)
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {"Gat.b": 1})
    vectors = {"s000": (0.80, 0.55, 0.90, 0.80), "s001": (0.35, 0.70, 0.52, 1.20)}
    for ident, vector in vectors.items():
        loop.run_candidate(loop.Job(CELL, ident, vector, str(tmp_path / ident), "d", str(tmp_path / "p.spice"),
                                    str(ROOT / "cells" / CELL / "ranges.toml"),
                                    str(ROOT / "cells" / CELL / "sizes.toml")))
    for ident, vector in vectors.items():
        expected = loop.candidate_sizes(found, base, vector)["devices"]
        # every attempt of the candidate, and none at the committed widths
        assert handed[ident] == [expected] * 4
        assert [entry["w"] for entry in expected.values()] == list(vector)
    assert handed["s000"] != handed["s001"]


# the run's own record and progress

def fake_run(tmp_path, monkeypatch, outcomes, delay=0.0):
    """loop.run with every tool replaced: OUTCOMES gives each candidate's status and reason."""
    import concurrent.futures
    import io
    import time

    monkeypatch.setattr(loop, "build_partner", lambda cell, folder: tmp_path / "partner.spice")
    monkeypatch.setattr(loop, "code_digest", lambda *_: "digest")
    monkeypatch.setattr(loop.tables, "commit", lambda: "abc1234")
    monkeypatch.setattr(loop, "ProcessPoolExecutor",
                        lambda max_workers, mp_context: concurrent.futures.ThreadPoolExecutor(max_workers))

    def run_candidate(job):
        time.sleep(delay)
        status, reason, reused = outcomes[job.ident]
        drawn = {"drc": {"M1.b": 1}} if status == "dropped" else {}
        return {"id": job.ident, "vector": list(job.vector), "digest": job.digest, "status": status,
                "reason": reason, "times": {}, "reused": reused, **drawn}

    monkeypatch.setattr(loop, "run_candidate", run_candidate)
    out = io.StringIO()
    started = time.perf_counter()
    loop.run(CELL, len(outcomes), build=tmp_path / "loop", runs_dir=tmp_path / "runs", cells_dir=tmp_path / "cells",
             command="make loop", out=out)
    return out.getvalue(), time.perf_counter() - started


def test_the_run_record_holds_its_wall_time_and_each_digest(tmp_path, monkeypatch):
    outcomes = {"c000": ("dropped", "DRC or pin access", False),
                "s000": ("failed", "extraction: ExtractError: lvs", False)}
    _, elapsed = fake_run(tmp_path, monkeypatch, outcomes, delay=0.2)
    record = json.loads((tmp_path / "loop" / CELL / "run.json").read_text())
    assert 0.4 <= record["wall_s"] <= elapsed
    assert record["ids"] == ["c000", "s000"] and record["count"] == 2 and record["jobs"] == 1
    assert set(record["digests"]) == {"c000", "s000"}
    assert record["digests"]["c000"] != record["digests"]["s000"]
    assert record["digests"]["c000"] == loop._digest_with("digest", loop.committed_vector(
        loop.load_ranges(CELL), loop.netlist.load_sizes(ROOT / "cells" / CELL / "sizes.toml")))


def test_progress_names_each_failure_and_counts_in_order(tmp_path, monkeypatch):
    outcomes = {"c000": ("failed", "layout: LayoutError: one", False), "s000": ("dropped", "DRC or pin access", False),
                "s001": ("failed", "ngspice at tt: NoConvergence: two", True)}
    text, _ = fake_run(tmp_path, monkeypatch, outcomes)
    lines = [line for line in text.splitlines() if line.startswith("candidate ")]
    assert lines == ["candidate 1 of 3: c000 failed (layout: LayoutError: one); dropped 0, failed 1",
                     "candidate 2 of 3: s000 dropped; dropped 1, failed 1",
                     "candidate 3 of 3: s001 failed (ngspice at tt: NoConvergence: two); dropped 1, failed 2, reused"]


def test_every_row_of_the_timing_table_has_the_headers_columns(tmp_path):
    cells = tmp_path / CELL
    cells.mkdir()
    (cells / "run.json").write_text(json.dumps({"command": "make loop", "revision": "abc1234", "count": 1,
                                                "jobs": 1, "wall_s": 60.0, "ids": ["c000"], "reused": [],
                                                "digests": digests("c000")}))
    timed(cells, "c000", drc=30.0, ss=10.0)
    rows = [line for line in loop.timing([CELL], tmp_path).splitlines() if line.startswith("|")]
    assert len(rows) == 3
    assert {row.count("|") for row in rows} == {len(loop.STEPS) + 6}


def test_the_placement_time_sums_each_placement_of_the_groups(tmp_path, monkeypatch):
    import time

    cell = "lsrx_pdiff_1"
    found = loop.load_ranges(cell)

    def place_groups(cell, sizes, work):
        time.sleep(0.2)
        return [], []

    def joined(cell, fingers, placed, spare):
        time.sleep(0.1)
        return {}

    monkeypatch.setattr(loop.placement, "place_groups", place_groups)
    monkeypatch.setattr(loop.placement, "joined", joined)
    monkeypatch.setattr(loop.layout, "build_cell", lambda cell, build=None, **_: stand_in(cell, build))
    monkeypatch.setattr(loop.drc, "run_drc", lambda gds, cell, folder: {"Gat.b": 1})
    result = loop.run_candidate(loop.Job(cell, "s000", tuple(w.low for w in found.widths), str(tmp_path / "s000"),
                                         "d", str(tmp_path / "p.spice"), str(ROOT / "cells" / cell / "ranges.toml"),
                                         str(ROOT / "cells" / cell / "sizes.toml")))
    # the groups once, then three joins
    assert [a.get("drc") for a in result["attempts"]] == [{"Gat.b": 1}] * 4, result
    assert 0.5 <= result["times"]["placement"] < 0.5 + 0.3


# the resume digest and the kit

def kit_copy(tmp_path):
    """A copy of the kit's simulation files, each a link to the original, as PDK_ROOT."""
    import os

    root = Path(os.environ["PDK_ROOT"])
    copy = tmp_path / "kit"
    for folder in (loop.benchmark.MODELS, loop.benchmark.KIT_SPICE.parent):
        for path in (root / folder).rglob("*"):
            if path.is_file():
                target = copy / path.relative_to(root)
                target.parent.mkdir(parents=True, exist_ok=True)
                target.symlink_to(path)
    return copy


def changed(copy, relative, old, new):
    path = copy / relative
    text = path.read_bytes()
    assert old in text
    path.unlink()
    path.write_bytes(text.replace(old, new, 1))


NGSPICE = "ihp-sg13g2/libs.tech/ngspice/"


@pytest.mark.parametrize("relative, old, new", [
    # the case: nmos vfbo from -0.94312 to -0.99
    (NGSPICE + "models/sg13g2_moslv_parm.lib", b"'-0.94312*sg13g2_lv_nmos_vfbo'", b"'-0.99*sg13g2_lv_nmos_vfbo'"),
    (NGSPICE + "models/sg13g2_moslv_mod.lib", b".include sg13g2_moslv_parm.lib", b".include  sg13g2_moslv_parm.lib"),
    (NGSPICE + "models/cornerMOSlv.lib", b".LIB mos_tt", b".LIB  mos_tt"),
    (NGSPICE + ".spiceinit", b"*option tnom=28", b"option tnom=28"),
    (NGSPICE + "osdi/psp103.osdi", b"\x00", b"\x01"),
    (NGSPICE + "osdi/mosvar.osdi", b"\x00", b"\x01"),
    ("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", b"sg13g2_inv_1", b"sg13g2_inv_1 "),
])
def test_the_digest_follows_every_kit_file_that_ngspice_reads(tmp_path, monkeypatch, relative, old, new):
    found = loop.load_ranges(CELL)
    base = loop.netlist.load_sizes(ROOT / "cells" / CELL / "sizes.toml")
    partner = tmp_path / "partner.spice"
    partner.write_text(NETLIST)
    digest = loop.code_digest(CELL, found, base, partner)
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path)))
    assert loop.code_digest(CELL, found, base, partner) == digest
    changed(tmp_path / "kit", relative, old, new)
    assert loop.code_digest(CELL, found, base, partner) != digest


def test_the_digest_follows_the_partners_schematic(tmp_path, monkeypatch):
    found = loop.load_ranges(CELL)
    base = loop.netlist.load_sizes(ROOT / "cells" / CELL / "sizes.toml")
    partner = tmp_path / "partner.spice"
    partner.write_text(NETLIST)
    digest = loop.code_digest(CELL, found, base, partner)
    name = loop.FAMILIES[CELL].partner
    schematic = tmp_path / f"{name}.cdl"
    schematic.write_text((ROOT / "cells" / name / f"{name}.cdl").read_text() + "* one more line\n")
    monkeypatch.setitem(loop.benchmark.SCHEMATICS, name, schematic)
    assert loop.code_digest(CELL, found, base, partner) != digest


@pytest.mark.parametrize("relative", [NGSPICE + "models/sg13g2_moslv_parm.lib", NGSPICE + "osdi/psp103.osdi",
                                      NGSPICE + ".spiceinit"])
def test_a_kit_without_a_file_that_ngspice_reads_stops_the_digest(tmp_path, monkeypatch, relative):
    found = loop.load_ranges(CELL)
    base = loop.netlist.load_sizes(ROOT / "cells" / CELL / "sizes.toml")
    partner = tmp_path / "partner.spice"
    partner.write_text(NETLIST)
    copy = kit_copy(tmp_path)
    (copy / relative).unlink()
    monkeypatch.setenv("PDK_ROOT", str(copy))
    with pytest.raises(loop.LoopError, match="missing"):
        loop.code_digest(CELL, found, base, partner)


def test_included_files_are_named_by_include_and_lib_lines():
    text = ("* .include commented.lib\n.LIB mos_tt\n  .include sg13g2_moslv_mod.lib\n.ENDL mos_tt\n"
            ".lib 'other.lib' mos_ss\n.inc \"third.lib\"\n")
    assert list(loop.benchmark._included(text)) == ["sg13g2_moslv_mod.lib", "other.lib", "third.lib"]
