import numpy as np
import pytest

from nimbleswing import benchmark, characterise, liberty, measure
from nimbleswing.characterise import CharacteriseError, Edge

TT = benchmark.corners()["tt"]
SS = benchmark.corners()["ss"]
CLC_TT = benchmark.corners("lowswing_clc")["tt"]


def ramp_waves(stop, out_final=0.3, out_end=4e-9):
    """A rising input from 0 to 1.2 V over 0.2 to 0.3 ns and an output ramp to OUT_FINAL by OUT_END."""
    time = np.linspace(0, stop, 2001)
    vin = np.interp(time, [0, 0.2e-9, 0.3e-9, 1], [0, 0, 1.2, 1.2])
    vout = np.interp(time, [0, 1e-9, out_end, 1], [0, 0, out_final, out_final])
    current = np.full_like(time, -1e-6)
    return measure.Waves(time, {"v(a)": vin, "v(y)": vout, "i(va)": np.zeros_like(time), "i(vvdd)": current,
                                "i(vvddl)": current})


def edge_of(waves):
    return characterise.edge(waves, "a", "y", (0, 1.2), (0, 0.3), True, True, 0.2e-9,
                             {"VDD": 1.2, "VDDL": 0.3}, "case")


def test_crossing_just_inside_the_run():
    # 80% of 0.3 V is reached at 3.5 ns, 0.05 ns before the end
    measured = edge_of(ramp_waves(3.55e-9, out_end=4.125e-9))
    assert measured.slew * 1e9 == pytest.approx(0.6 * 3.125, rel=1e-3)
    assert measured.delay * 1e9 == pytest.approx(1 + 0.5 * 3.125 - 0.25, rel=1e-3)


def test_crossing_just_past_the_end_of_the_run():
    # the output would pass 80% 0.1 ns after the last sample
    with pytest.raises(CharacteriseError, match="never reaches its 80% level"):
        edge_of(ramp_waves(4e-9, out_end=1e-9 + (4.1e-9 - 1e-9) / 0.8))


def test_an_output_that_never_moves_fails():
    with pytest.raises(CharacteriseError, match="never reaches its 20% level"):
        edge_of(ramp_waves(5e-9, out_final=0.0))


def test_energy_takes_off_the_leakage():
    # a steady 1 uA from each supply is leakage alone
    measured = edge_of(ramp_waves(5e-9))
    assert measured.energy * 1e15 == pytest.approx(0.0, abs=1e-6)


def edge(delay_ns):
    return Edge(delay_ns * 1e-9, 1e-10, 1e-15, 1e-15)


@pytest.mark.parametrize("states", [("a", "b"), ("b", "a")])
def test_the_slowest_side_state_in_both_orders(states):
    measured = {states[0]: edge(0.31), states[1]: edge(0.29)}
    assert characterise.slowest(measured)[0] == states[0]
    measured = {states[0]: edge(0.29), states[1]: edge(0.31)}
    assert characterise.slowest(measured)[0] == states[1]


def test_no_side_state_fails():
    with pytest.raises(CharacteriseError):
        characterise.slowest({})


def constraint_arc(tmp_path):
    order = characterise.snake(len(characterise.DATA_SLEWS), len(characterise.CLOCK_SLEWS))
    job = characterise.Job("lowswing", TT, "lsrx_pdiff_1", "setup_rise", "", tmp_path)
    return characterise.Arc("setup_rise", job, order=order)


def constraint_log(bracketed=None, references=4, answers=None):
    rows = [f"reference {index} 3.1E-10" for index in range(references)]
    for number in range(16):
        rows.append(f"bracket {number} {0 if number == bracketed else 1} -4E-11 2E-11")
        if number != answers:
            rows.append(f"answer {number} -4.5E-11 -4.2E-11")
    return "\n".join(rows) + "\n"


def test_constraint_answers_take_the_capturing_bound(tmp_path):
    found = characterise.constraint_answers(constraint_arc(tmp_path), constraint_log())
    assert len(found) == 16
    assert found[(0, 0)] == pytest.approx(-0.042, rel=1e-9)


def test_a_bisection_that_never_bracketed_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="never bracketed"):
        characterise.constraint_answers(constraint_arc(tmp_path), constraint_log(bracketed=5))


def test_a_missing_answer_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no answer"):
        characterise.constraint_answers(constraint_arc(tmp_path), constraint_log(answers=15))


def test_a_missing_reference_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="reference"):
        characterise.constraint_answers(constraint_arc(tmp_path), constraint_log(references=3))


def test_a_garbled_or_missing_run_fails(tmp_path):
    job = characterise.Job("lowswing", TT, "lsdrv_lv_2", "rise", "", tmp_path)
    with pytest.raises(CharacteriseError, match="point r_0_0"):
        characterise.read_point(job, "r_0_0", 1e-9)
    (tmp_path / "r_0_1.txt").write_text("time v(a)\n0 0\n1e-10 zero\n")
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.read_point(job, "r_0_1", 1e-10)


def test_a_run_that_stopped_early_fails(tmp_path):
    job = characterise.Job("lowswing", TT, "lsdrv_lv_2", "rise", "", tmp_path)
    (tmp_path / "r_0_0.txt").write_text("time v(a)\n0 0\n1e-10 0\n2e-10 0\n")
    characterise.read_point(job, "r_0_0", 2e-10)
    with pytest.raises(CharacteriseError, match="stopped at 0.2 ns"):
        characterise.read_point(job, "r_0_0", 2.1e-10)


def test_a_run_that_does_not_converge_names_the_point(tmp_path, monkeypatch):
    text = "title\n.control\nwrdata r_0_0.txt v(a)\nwrdata r_0_1.txt v(a)\n.endc\n"
    job = characterise.Job("lowswing", TT, "lsdrv_lv_2", "rise", text, tmp_path / "job")

    def stopped(work, name, deck, timeout):
        (work / "r_0_0.txt").write_text("time v(a)\n0 0\n1e-10 0\n")
        (work / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(characterise.bench, "ngspice", stopped)
    with pytest.raises(CharacteriseError, match="lsdrv_lv_2, rise at tt.*did not converge at point r_0_1"):
        characterise.ngspice_job(job, __file__, 10)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="lsdrv_lv_2: no extracted netlist"):
        characterise.characterise(tmp_path, tmp_path / "lib", configs=["lowswing_clc"],
                                  netlists={"lsdrv_lv_2": str(tmp_path / "none.spice")})


def test_no_partial_library_over_a_good_one(tmp_path, monkeypatch):
    out = tmp_path / "lib"
    out.mkdir()
    good = out / "lowswing_clc_tt.lib"
    good.write_text("good\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* stand-in\n")

    def failing(job, netlist, timeout):
        if job.arc == "fall":
            raise CharacteriseError("stand-in failure")
        return ""

    monkeypatch.setattr(characterise, "ngspice_job", failing)
    with pytest.raises(CharacteriseError, match="stand-in failure"):
        characterise.characterise(tmp_path / "work", out, configs=["lowswing_clc"],
                                  netlists={"lsdrv_lv_2": str(netlist)})
    assert good.read_text() == "good\n"
    assert sorted(path.name for path in out.iterdir()) == ["lowswing_clc_tt.lib"]


@pytest.mark.parametrize("corner", [TT, SS])
def test_pairs_share_their_wire_levels(corner):
    # the driver's output slew is the receiver's input index only when both use one swing
    assert characterise.swing("lsdrv_lv_2", "Y", corner) == characterise.swing("lsrx_pdiff_1", "D", corner)
    assert characterise.swing("lsdrv_ssd_2", "Y", corner) == characterise.swing("lsrx_slc_1", "A", corner)
    assert characterise.swing("lsdrv_lv_2", "Y", corner) == (0.0, 0.3)
    low, high = characterise.swing("lsdrv_ssd_2", "Y", corner)
    assert 0 < low < high < corner["vdd"]


def test_the_clc_driver_swings_to_its_own_vddl():
    assert characterise.swing("lsdrv_lv_2", "Y", CLC_TT) == (0.0, 0.8)
    assert characterise.swing("lsdrv_lv_2", "A", CLC_TT) == (0.0, 1.2)


def test_the_snake_visits_neighbours():
    order = characterise.snake(4, 4)
    assert sorted(order) == [(i, j) for i in range(4) for j in range(4)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


def test_the_library_states_the_kits_thresholds():
    text = liberty.write(liberty.Library("lib", 1.2, 25, {"VDD": 1.2, "VSS": 0.0}, []))
    attributes = liberty.parse(text)[3][0][2]
    assert attributes["input_threshold_pct_rise"] == "50"
    assert attributes["slew_lower_threshold_pct_fall"] == "20"
    assert attributes["slew_upper_threshold_pct_rise"] == "80"
    assert attributes["slew_derate_from_library"] == "1"


def test_the_writer_refuses_a_table_that_does_not_fill_its_index():
    table = liberty.Table("delay_7x7", ((0.1, 0.2), (0.001, 0.01)), [[1.0, 2.0]])
    pin = liberty.Pin("Y", "output", "VDD", timings=[liberty.Timing("A", "combinational", {"cell_rise": table})])
    cell = liberty.Cell("c", 1.0, {}, [pin], [("A", 1.0)])
    with pytest.raises(liberty.LibertyError, match="do not fill"):
        liberty.write(liberty.Library("lib", 1.2, 25, {}, [cell]))


def test_the_writer_refuses_a_value_that_is_not_a_number():
    table = liberty.Table("delay_7x7", ((0.1,), (0.001,)), [[float("nan")]])
    pin = liberty.Pin("Y", "output", "VDD", timings=[liberty.Timing("A", "combinational", {"cell_rise": table})])
    cell = liberty.Cell("c", 1.0, {}, [pin], [("A", 1.0)])
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.write(liberty.Library("lib", 1.2, 25, {}, [cell]))


def test_a_garbled_liberty_fails_to_parse():
    with pytest.raises(liberty.LibertyError):
        liberty.parse("library (x) {\n  cell (y) {\n")
    with pytest.raises(liberty.LibertyError):
        liberty.parse("library (x) { ?? }\n")


def test_an_ngspice_error_voids_the_run(tmp_path, monkeypatch):
    # a failed measure leaves the last value of its let standing
    job = characterise.Job("lowswing", TT, "lsrx_pdiff_1", "setup_rise", "title\n", tmp_path / "job")

    def failed(work, name, deck, timeout):
        (work / "run.log").write_text("bracket 0 1 0 1E-11\nError: measure  q_end  find(AT) : out of interval\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(characterise.bench, "ngspice", failed)
    with pytest.raises(CharacteriseError, match="1 errors, the first: Error: measure  q_end"):
        characterise.ngspice_job(job, __file__, 10)


def _evaluate(expression, vdd):
    # "A + B*vdd" or "B*vdd - A", the two forms the configuration uses
    text = expression.replace(" ", "")
    if text.startswith(tuple("0123456789")) and "+" in text:
        offset, term = text.split("+")
        return float(offset) + float(term.split("*")[0]) * vdd
    term, offset = text.split("-")
    return float(term.split("*")[0]) * vdd - float(offset)


@pytest.mark.parametrize("corner", [TT, SS])
def test_signoff_drives_and_judges_the_follower_wire_at_our_levels(corner):
    import tomllib
    config = tomllib.loads((characterise.ROOT / "signoff" / "lowswing.toml").read_text())
    levels = {(entry["name"], pin): values for entry in config["cell"] for pin, values in entry.get("levels", {}).items()}
    for cell, pin in characterise.FOLLOWER_PINS:
        low, high = (_evaluate(text, corner["vdd"]) for text in levels[(cell, pin)])
        assert (low, high) == pytest.approx(characterise.swing(cell, pin, corner), abs=1e-6)


def test_the_follower_lines_meet_the_studys_levels():
    # runs/ssdlc/levels.md at tt and ss
    assert characterise.swing("lsdrv_ssd_2", "Y", TT) == pytest.approx((0.503, 0.715), abs=1e-4)
    assert characterise.swing("lsdrv_ssd_2", "Y", SS) == pytest.approx((0.492, 0.609), abs=1e-4)



def test_energy_counts_the_charge_drawn_from_a_supply():
    # 100 uA more from VDD for 1 ns is 120 fJ at 1.2 V
    waves = ramp_waves(5e-9)
    pulse = np.interp(waves.time, [0, 1e-9, 1.01e-9, 2e-9, 2.01e-9, 1], [0, 0, 1e-4, 1e-4, 0, 0])
    waves.columns["i(vvdd)"] = waves.columns["i(vvdd)"] - pulse
    assert edge_of(waves).energy * 1e15 == pytest.approx(120, rel=1e-3)


def alter_values(deck, source):
    rows = [line for line in deck.splitlines() if line.strip().startswith(f"alter @{source}[pwl]")]
    return [[float(value) for value in row.split("[")[2].split()[:-1]] for row in rows]


@pytest.mark.parametrize("rising, levels", [(True, (0, 1.2)), (False, (1.2, 0))])
def test_the_input_edge_runs_in_the_sense_of_the_output(rising, levels):
    point = characterise.Point("r_0_0", 0.0186, 0.001, rising)
    deck, _ = characterise.combinational_runs("lsdrv_lv_2", TT, [point])
    from_dc = alter_values(deck, "va")[0]
    assert (from_dc[1], from_dc[-1]) == levels


def test_the_flop_stores_the_other_level_before_a_rising_q():
    data, _, _, _ = characterise.flop_edges(TT, 0.1, True)
    assert (data[0][1], data[-1][1]) == (0.0, 0.3)


def test_the_flop_runs_step_at_most_20_ps():
    point = characterise.Point("r_6_0", characterise.KIT_SLEWS[-1], 0.001, True)
    deck, _ = characterise.clock_runs("lsrx_pdiff_1", TT, [point])
    (tran,) = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert float(tran.split()[4]) * 1e12 <= 20.1


def constraint_deck(name, data_rising):
    order = characterise.snake(len(characterise.DATA_SLEWS), len(characterise.CLOCK_SLEWS))
    return characterise.constraint_deck("lsrx_pdiff_1", TT, characterise.Constraint(name, data_rising), order)


@pytest.mark.parametrize("name, sense", [("setup", "gt"), ("hold", "lt")])
def test_setup_captures_the_new_level_and_hold_the_old(name, sense):
    # D rises, so setup expects Q high and hold expects Q low
    assert f"let ok = (q_check {sense} 0.6)" in constraint_deck(name, True)


def test_the_reference_clock_to_q_starts_at_the_clocks_middle():
    rows = constraint_deck("setup", True).splitlines()
    starts = [float(row.split("from=")[1]) for row in rows if row.startswith("meas tran reference")]
    clocks = [row for row in rows if row.startswith("alter @vclk[pwl]")][:len(starts)]
    for start, clock in zip(starts, clocks):
        times = [float(value) for value in clock.split("[")[2].split()[:-1]][::2]
        assert start * 1e9 == pytest.approx((times[5] + times[6]) / 2 * 1e9, rel=1e-4)


def test_the_clock_edge_comes_after_d_takes_its_first_level():
    # the prefix of D ends at 3.03 ns
    for clock in alter_values(constraint_deck("hold", True), "vclk"):
        assert clock[10] > 3.03e-9


def test_a_falling_d_ends_at_zero():
    rows = [row.split() for row in constraint_deck("setup", False).splitlines() if "alter @vd[pwl]" in row]
    assert {row[-2] for row in rows} == {"0"}


def test_leakage_drives_the_input_and_leaves_the_output_free():
    rows = characterise.leakage_deck("lsdrv_lv_2", TT).splitlines()
    assert "va_0 a_0 0 0" in rows
    assert not [row for row in rows if row.startswith("vy_")]


def test_a_reference_with_no_value_fails(tmp_path):
    log = constraint_log().replace("reference 2 3.1E-10", "reference 2 ")
    with pytest.raises(CharacteriseError, match="reference"):
        characterise.constraint_answers(constraint_arc(tmp_path), log)


def test_only_a_rising_output_pays_for_its_load():
    # 0.5 pF taken through 0.3 V is 0.045 pJ
    found = {"r_0_0": Edge(1e-10, 1e-10, 1e-12, 0.0, 0.3), "f_0_0": Edge(1e-10, 1e-10, 1e-12, 0.0, -0.3)}
    rise = characterise.Point("r_0_0", 0.1, 0.5, True)
    fall = characterise.Point("f_0_0", 0.1, 0.5, False)
    assert characterise.internal_energy(found, rise, 0.3) == pytest.approx(0.955, rel=1e-9)
    assert characterise.internal_energy(found, fall, 0.3) == pytest.approx(1.0, rel=1e-9)


def test_pin_capacitance_is_charge_over_swing():
    pin = liberty.Pin("A", "input", "VDD")
    characterise._capacitance(pin, 3e-15, 6e-15, 0.3)
    assert (pin.rise_capacitance, pin.fall_capacitance, pin.capacitance) == pytest.approx((0.01, 0.02, 0.015), rel=1e-9)


def model(tmp_path, monkeypatch, cell):
    # every stand-in edge draws 3 fC from the input
    def edges(arc, cell, corner):
        return {point.name: Edge(1e-10, 1e-10, 1e-15, 3e-15, 0.3) for point in arc.points}

    passive = {"clock": ([0.0] * 7, [0.0] * 7), "data": ([0.0] * 7, [0.0] * 7),
               "charges": {"CLK": [1e-15, 1e-15], "D": [1e-15, 1e-15]}}
    monkeypatch.setattr(characterise, "edges_of", edges)
    monkeypatch.setattr(characterise, "leakage_of", lambda arc, cell, log: [("A", 1.0)])
    monkeypatch.setattr(characterise, "passive_of", lambda arc, cell, corner: passive)
    monkeypatch.setattr(characterise, "constraint_answers",
                        lambda arc, log: {(i, j): 10 * i + j for i in range(4) for j in range(4)})
    arcs = characterise.plan("lowswing", TT, cell, tmp_path)
    return characterise.cell_model(cell, TT, arcs, {arc.name: "" for arc in arcs})


def test_constraint_rows_run_over_the_data_slews(tmp_path, monkeypatch):
    data = model(tmp_path, monkeypatch, "lsrx_pdiff_1").pins[0]
    table = data.timings[0].tables["rise_constraint"]
    assert table.values[1] == [10, 11, 12, 13]


def test_the_driver_tables_index_the_driver_loads(tmp_path, monkeypatch):
    out = model(tmp_path, monkeypatch, "lsdrv_lv_2").pins[1]
    assert out.timings[0].tables["cell_rise"].index == (characterise.KIT_SLEWS, characterise.DRIVER_LOADS)


def test_the_follower_input_capacitance_uses_its_swing(tmp_path, monkeypatch):
    # A swings from 0.503 V to 0.715 V at tt
    pin = model(tmp_path, monkeypatch, "lsrx_slc_1").pins[0]
    assert pin.capacitance * 0.212 == pytest.approx(0.003, rel=1e-3)


def test_a_written_table_reads_back_with_its_index():
    table = liberty.Table("delay_7x7", ((0.1, 0.2), (0.001, 0.01)), [[1.0, 2.0], [3.0, 4.0]])
    pin = liberty.Pin("Y", "output", "VDD", timings=[liberty.Timing("A", "combinational", {"cell_rise": table})])
    cell = liberty.Cell("c", 1.0, {}, [pin], [("A", 1.0)])
    root = liberty.parse(liberty.write(liberty.Library("lib", 1.2, 25, {}, [cell])))
    (library,) = liberty.children(root, "library")
    (timing,) = liberty.children(liberty.children(liberty.children(library, "cell")[0], "pin")[0], "timing")
    (group,) = liberty.children(timing, "cell_rise")
    assert liberty.table_values(group) == ([[0.1, 0.2], [0.001, 0.01]], [[1.0, 2.0], [3.0, 4.0]])


def test_a_stray_closing_brace_fails_to_parse():
    with pytest.raises(liberty.LibertyError, match="closing brace"):
        liberty.parse("library (x) {\n}\n}\nlibrary (y) {\n}\n")


def test_the_grid_puts_the_first_index_on_rows():
    points = [characterise.Point(f"r_{i}_{j}", 0.1, 0.1, True) for i in range(2) for j in range(2)]
    values = {point.name: int(point.name[2]) * 10 + int(point.name[4]) for point in points}
    assert characterise.grid(points, values) == [[0, 1], [10, 11]]


def test_a_point_with_no_bracket_line_fails(tmp_path):
    log = "\n".join(line for line in constraint_log().splitlines() if not line.startswith("bracket 3 "))
    with pytest.raises(CharacteriseError, match="point 3 .*never bracketed"):
        characterise.constraint_answers(constraint_arc(tmp_path), log + "\n")


def test_the_clock_runs_time_from_the_rising_clock(tmp_path, monkeypatch):
    seen = []

    def measured(waves, source, sink, in_levels, out_levels, in_rising, out_rising, start, volts, what):
        seen.append((source, in_rising, out_rising))
        return Edge(1e-10, 1e-10, 0.0, 0.0)

    monkeypatch.setattr(characterise, "edge", measured)
    monkeypatch.setattr(characterise, "read_point", lambda job, name, window: (None, name))
    arcs = {arc.name: arc for arc in characterise.plan("lowswing", TT, "lsrx_pdiff_1", tmp_path)}
    characterise.edges_of(arcs["clock_fall"], "lsrx_pdiff_1", TT)
    assert set(seen) == {("clk", True, False)}


def test_the_writer_refuses_too_many_values():
    table = liberty.Table("delay_7x7", ((0.1, 0.2), (0.001, 0.01)), [[1.0, 2.0, 3.0], [3.0, 4.0, 5.0]])
    pin = liberty.Pin("Y", "output", "VDD", timings=[liberty.Timing("A", "combinational", {"cell_rise": table})])
    cell = liberty.Cell("c", 1.0, {}, [pin], [("A", 1.0)])
    with pytest.raises(liberty.LibertyError, match="do not fill"):
        liberty.write(liberty.Library("lib", 1.2, 25, {}, [cell]))


@pytest.mark.parametrize("values", [[[1.0, 2.0]], [[1.0, 2.0, 3.0, 4.0]], [[1.0, 2.0, 3.0], [1.0, 2.0, 3.0]]])
def test_the_writer_refuses_a_one_variable_table_of_the_wrong_length(values):
    table = liberty.Table("passive_power_7", ((0.1, 0.2, 0.3),), values)
    pin = liberty.Pin("CLK", "input", "VDD", powers=[liberty.Power("", table, table)])
    cell = liberty.Cell("c", 1.0, {}, [pin], [("A", 1.0)])
    with pytest.raises(liberty.LibertyError, match="values for"):
        liberty.write(liberty.Library("lib", 1.2, 25, {}, [cell]))


@pytest.mark.parametrize("rising", [True, False])
def test_d_moves_only_once_the_storing_pulse_has_ended(rising):
    data, clock, edge_at, _ = characterise.flop_edges(TT, 0.1, rising)
    pulse_end = clock[4][0]
    assert clock[3][1] == TT["vdd"] and clock[4][1] == 0
    assert pulse_end < data[1][0] < edge_at - 2e-9
