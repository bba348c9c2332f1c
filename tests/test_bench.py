import math
import os
import re

import pytest

from nimbleswing import bench, benchmark


def test_bit_time_follows_the_wire():
    assert benchmark.bit_time(0.5e-12) == 5e-9
    assert benchmark.bit_time(1.0e-12) == 5e-9
    assert benchmark.bit_time(2.0e-12) == pytest.approx(15.65e-9, rel=1e-3, abs=0)
    assert benchmark.bit_time(3.0e-12) == pytest.approx(35.2e-9, rel=1e-3, abs=0)


def test_bit_time_just_past_the_shortest_bit():
    # 3 Rw Cw equals 5 ns at this capacitance
    edge = math.sqrt(benchmark.SHORTEST_BIT * benchmark.FARAD_PER_MM / (3 * benchmark.OHM_PER_MM))
    assert benchmark.bit_time(edge * 0.999) == benchmark.SHORTEST_BIT
    assert benchmark.bit_time(edge * 1.001) > benchmark.SHORTEST_BIT


def test_wire_spans_the_plan():
    assert benchmark.wire(0.5e-12) == pytest.approx((2.174, 652.2), rel=1e-3, abs=0)
    assert benchmark.wire(3.0e-12) == pytest.approx((13.04, 3913), rel=1e-3, abs=0)


def test_pattern_of_both_starts():
    low = benchmark.pattern(0)
    assert low[:benchmark.PERIODIC] == [0, 1, 0, 0]
    assert low[benchmark.PERIODIC:benchmark.PERIODIC + 4] == [1, 0, 1, 0]
    assert len(low) == benchmark.SLOTS
    assert benchmark.pattern(1) == [1 - bit for bit in low]


def _times(pwl, tbit, toff):
    fields = re.findall(r"\{([^}]*)\}\s+(\S+)", pwl)
    names = {"tbit": tbit, "toff": toff}
    return [eval(expression, {}, names) for expression, _ in fields]


@pytest.mark.parametrize("toff", [1e-12, 0.5, 1.0])
def test_clock_times_rise_for_every_offset(toff):
    # offsets are given as fractions of the bit and span the bisection's range
    for tbit in (5e-9, 35.2e-9):
        times = _times(bench._clock_pwl(), tbit, toff * tbit)
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_one_clock_edge_for_every_bit_at_one_offset():
    edges = benchmark.clock_edges()
    assert edges[0] == (0, 0.125, 0.125)
    assert [slot for slot, _, _ in edges[1:]] == list(range(benchmark.LONE, benchmark.SLOTS - 1))
    assert {offset for _, offset, _ in edges[1:]} == {"toff"}
    checked = {slot for _, _, slot in benchmark.checks()}
    assert checked == set(range(benchmark.LONE, benchmark.SLOTS - 1))


def test_data_edges_sit_on_slot_boundaries():
    times = _times(bench._data_pwl(0), 5e-9, 0)
    middles = [(a + b) / 2 for a, b in zip(times[1::2], times[2::2])]
    assert middles[0] == pytest.approx(benchmark.LONE * 5e-9, rel=1e-9, abs=0)
    assert all(round(m / 5e-9, 9).is_integer() for m in middles)


def test_each_cell_has_its_own_supplies():
    rows = bench.line("l", 0, "lsdrv_lv_2", "lsrx_pdiff_1")
    sources = [row.split() for row in rows if row.startswith("v")]
    nodes = [fields[1] for fields in sources]
    assert len(nodes) == len(set(nodes))
    driver = next(row for row in rows if row.startswith("xl_drv")).split()
    assert driver[1:-1] == ["l_a", "l_y", "l_dvddl", "l_dvdd", "0"]
    receiver = next(row for row in rows if row.startswith("xl_rx")).split()
    assert receiver[1:-1] == ["l_clk", "l_far", "l_x", "l_rref", "l_rvdd", "0"]


def test_every_load_runs_in_one_deck():
    text = bench.deck(benchmark.PAIRS["ssdlc"])
    assert text.splitlines()[0].startswith("nimble-swing benchmark")
    for load in benchmark.LOADS_PF:
        assert f"alterparam cw = {load * 1e-12:g}" in text
        assert f"wrdata bench_{benchmark.load_tag(load)}.txt" in text
    assert text.count("set num_threads=1") == 1


def test_clocked_deck_bisects_each_load_before_its_run():
    text = bench.deck(benchmark.PAIRS["pdiff"], loads=(1.0, 3.0))
    starts = [match.start() for match in re.finditer(rf"^repeat {benchmark.BISECT_STEPS}$", text, re.MULTILINE)]
    loads = [text.index(f"alterparam cw = {load}e-12") for load in (1, 3)]
    written = [text.index(f"wrdata bench_{tag}.txt") for tag in ("1p0", "3p0")]
    assert len(starts) == 2
    assert loads[0] < starts[0] < written[0] < loads[1] < starts[1] < written[1]
    assert "toff_l" not in text and "toff_p" not in text


def test_one_bisection_judges_every_bit():
    text = bench.deck(benchmark.PAIRS["pdiff"], loads=(1.0,))
    verdicts = re.findall(r"^  let caught = (.*)$", text, re.MULTILINE)
    assert len(verdicts) == 1
    judged = re.findall(r"\((c[lh]\d+) (?:gt|lt) half\)", verdicts[0])
    assert sorted(judged) == sorted(name for name, _, _ in benchmark.checks())
    assert len(judged) == 2 * (benchmark.SLOTS - 1 - benchmark.LONE)


def test_a_port_without_a_net_fails():
    with pytest.raises(benchmark.BenchError):
        bench.cell_line("x", "lsdrv_lv_2", {"A": "a", "Y": "y"}, None)


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(benchmark.BenchError):
        benchmark.kit_file(benchmark.KIT_SPICE, tmp_path / "nokit")


def test_a_device_line_that_cannot_be_read_fails():
    with pytest.raises(benchmark.BenchError):
        list(benchmark.devices([["L1", "a", "b", "1n"]]))


def test_receiver_state_matches_the_idle_input():
    low = [row for row in bench.line("l", 0, "lsdrv_lv_2", "lsrx_pdiff_1") if row.startswith(".ic")]
    high = [row for row in bench.line("h", 1, "lsdrv_lv_2", "lsrx_pdiff_1") if row.startswith(".ic")]
    assert low == [".ic v(xl_rx.lq)=0", ".ic v(xl_rx.lqb)={vdd}"]
    assert high == [".ic v(xh_rx.lq)={vdd}", ".ic v(xh_rx.lqb)=0"]


def test_a_receiver_with_one_dc_solution_is_not_held():
    assert not [row for row in bench.line("l", 0, "lsdrv_ssd_2", "lsrx_slc_1") if row.startswith(".ic")]


# the SSDLC pair's rated bit times

RATED = benchmark.RATED["ssdlc_rated"]


def test_rated_pair_runs_its_own_bit_times():
    assert RATED.loads == (0.5, 1.0, 3.0)
    assert [RATED.bit_time(load) for load in RATED.loads] == [10e-9, 20e-9, 60e-9]
    text = bench.deck(RATED)
    for load, tbit in RATED.bits:
        assert f"alterparam tbit = {tbit:.12g}" in text
        assert f"wrdata bench_{benchmark.load_tag(load)}.txt" in text
    assert "bench_1p5.txt" not in text


def test_rated_pair_has_no_bit_time_off_its_loads():
    with pytest.raises(benchmark.BenchError, match="no bit time at 1.5 pF"):
        RATED.bit_time(1.5)


def test_benchmark_pairs_keep_the_plan_bit_time():
    pair = benchmark.PAIRS["ssdlc"]
    assert pair.bit_time(1.0) == benchmark.bit_time(1.0e-12)
    assert pair.bit_time(3.0) == benchmark.bit_time(3.0e-12)


def test_every_deck_has_a_post_name():
    assert set(benchmark.BENCHES) == {"ssdlc", "pdiff", "buf4", "ssdlc_rated"}


def _stand_in_run(monkeypatch, log, code):
    def fake(work, name, text, pdk_root=None, timeout=0):
        (work / "run.log").write_text(log)
        return type("Done", (), {"returncode": code})()

    monkeypatch.setattr(bench, "ngspice", fake)
    monkeypatch.setattr(bench, "cells_spice", lambda netlists, pdk_root=None: "")
    monkeypatch.setattr(bench, "deck", lambda pair, loads=None, pdk_root=None: "title\n.end\n")


@pytest.mark.parametrize("code", [0, 1])
def test_a_time_step_stop_is_no_convergence_whatever_the_exit(tmp_path, monkeypatch, code):
    _stand_in_run(monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", code)
    corner = {"name": "tt", "process": "tt", "temp": 25, "vdd": 1.2}
    with pytest.raises(benchmark.NoConvergence, match="did not converge"):
        bench.run_corner(benchmark.BENCHES["pdiff"], corner, [], tmp_path / "run")


def test_a_failed_run_without_a_stop_is_not_a_verdict(tmp_path, monkeypatch):
    _stand_in_run(monkeypatch, "Error: no such model\n", 1)
    corner = {"name": "tt", "process": "tt", "temp": 25, "vdd": 1.2}
    with pytest.raises(benchmark.BenchError, match="ngspice failed") as caught:
        bench.run_corner(benchmark.BENCHES["pdiff"], corner, [], tmp_path / "run")
    assert not isinstance(caught.value, benchmark.NoConvergence)


def test_an_ngspice_run_past_its_time_fails(tmp_path, monkeypatch):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\nsleep 60\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")
    with pytest.raises(benchmark.BenchError, match="ran past 1 s"):
        bench.ngspice(tmp_path / "run", "run", "title\n.end\n", timeout=1)
