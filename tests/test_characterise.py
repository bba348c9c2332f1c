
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
