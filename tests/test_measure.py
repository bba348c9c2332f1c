import numpy as np
import pytest

from nimbleswing import benchmark, measure

VDD = 1.2
TBIT = 5e-9


def _steps(time, times, levels, edge=50e-12):
    """A waveform that moves linearly to levels[k] around times[k]."""
    values = np.full_like(time, levels[0])
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        share = np.clip((time - when + edge / 2) / edge, 0, 1)
        values = np.where(time >= when - edge / 2, before + (after - before) * share, values)
    return values


def synthetic(rise=1e-9, fall=2e-9, high=0.9, low=0.3, charge=50e-15, static=1e-6, rise_h=None, charge_h=None):
    """A buf_4 run with the given delays in the sense of the driver's input."""
    time = np.linspace(0, (benchmark.SLOTS + 0.5) * TBIT, 40001)
    columns = {"v(l_vout)": np.full_like(time, VDD)}
    for copy, idle in benchmark.COPIES.items():
        bits = benchmark.pattern(idle)
        slots = range(benchmark.SLOTS)
        source = _steps(time, [s * TBIT for s in slots], [VDD * (1 - b) for b in bits])
        lags = [0.0] + [(rise if copy == "l" or rise_h is None else rise_h) if b > a else fall if b < a else 0
                        for a, b in zip(bits, bits[1:])]
        out = _steps(time, [s * TBIT + lag for s, lag in zip(slots, lags)], [VDD * (1 - b) for b in bits])
        far = _steps(time, [s * TBIT + 0.5e-9 for s in slots], [high if b else low for b in bits], 1e-9)
        current = np.full_like(time, -static)
        pulse = charge if copy == "l" or charge_h is None else charge_h
        for slot in slots[1:]:
            if bits[slot] > bits[slot - 1]:
                inside = (time >= slot * TBIT) & (time < slot * TBIT + 0.5e-9)
                current[inside] -= pulse / 0.5e-9
        columns |= {f"v({copy}_in)": source, f"v({copy}_out)": out, f"v({copy}_far)": far,
                    f"v({copy}_dvdd)": np.full_like(time, VDD), f"i(v{copy}_dvdd)": current}
    return measure.Waves(time, columns)


def run(waves):
    return measure.measure_run(waves, benchmark.BUF4, 1.0)


# waveform primitives

def test_crossing_just_past_the_level():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.crossing(time, np.array([0.0, 0.6 + 1e-9, 0.0]), 0.6, True, 0, 2) == pytest.approx(1.0, abs=1e-6)
    assert measure.crossing(time, np.array([0.0, 0.6 - 1e-9, 0.0]), 0.6, True, 0, 2) is None


def test_crossing_keeps_its_sense():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([1.0, 0.0, 1.0])
    assert measure.crossing(time, values, 0.5, False, 0, 2) == pytest.approx(0.5)
    assert measure.crossing(time, values, 0.5, True, 0, 2) == pytest.approx(1.5)


def test_worse_takes_the_longer_delay_in_both_orders():
    assert measure.worse(1e-9, 2e-9) == 2e-9
    assert measure.worse(2e-9, 1e-9) == 2e-9


def test_worse_of_a_missing_edge_is_none_never_zero():
    assert measure.worse(1e-9, None) is None
    assert measure.worse(None, 1e-9) is None
    with pytest.raises(measure.MeasureError):
        measure.worse()


def test_eye_takes_the_lowest_high_and_the_highest_low():
    assert measure.eye([0.9, 0.8], [0.3, 0.2]) == pytest.approx(0.5)
    assert measure.eye([0.8, 0.9], [0.2, 0.3]) == pytest.approx(0.5)
    assert measure.eye([0.5], [0.5 + 1e-6]) < 0
    with pytest.raises(measure.MeasureError):
        measure.eye([], [0.1])


def test_integral_of_a_ramp_with_interpolated_ends():
    time = np.linspace(0, 10, 11)
    assert measure.integral(time, time, 2.5, 7.5) == pytest.approx((7.5 ** 2 - 2.5 ** 2) / 2)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, time, 5, 10.5)


# the bench's figures on a synthetic run

def test_delay_is_the_worse_edge_in_both_orders():
    slow_fall = run(synthetic(rise=1e-9, fall=2e-9))
    slow_rise = run(synthetic(rise=2e-9, fall=1e-9))
    assert slow_fall.delay == pytest.approx(2e-9, rel=0.02)
    assert slow_rise.delay == pytest.approx(2e-9, rel=0.02)
    assert slow_fall.edge_delay("l", "rise") == pytest.approx(1e-9, rel=0.02)
    assert slow_fall.edge_delay("l", "fall") == pytest.approx(2e-9, rel=0.02)
    assert slow_rise.edge_delay("h", "rise") == pytest.approx(2e-9, rel=0.02)


def test_delay_takes_the_worse_start_in_both_orders():
    assert run(synthetic(rise=1e-9, fall=1e-9, rise_h=1.5e-9)).delay == pytest.approx(1.5e-9, rel=0.02)
    assert run(synthetic(rise=1.5e-9, fall=1e-9, rise_h=1e-9)).delay == pytest.approx(1.5e-9, rel=0.02)


def test_peak_current_takes_the_larger_start_in_both_orders():
    for charge, charge_h in ((50e-15, 80e-15), (80e-15, 50e-15)):
        result = run(synthetic(charge=charge, charge_h=charge_h, static=0.0))
        assert result.peak["driver"] == pytest.approx(80e-15 / 0.5e-9, rel=0.01)


def test_a_bit_is_received_only_inside_its_bit_time():
    inside = run(synthetic(rise=TBIT - 0.1e-9, fall=1e-9))
    past = run(synthetic(rise=TBIT + 0.1e-9, fall=1e-9))
    assert inside.received and inside.first_bit
    assert not past.received and not past.first_bit
    assert past.delay is None and past.first_delay is None
    assert "delay_1p0" not in measure.figures(past)


def test_swing_is_the_far_end_eye():
    assert run(synthetic(high=0.9, low=0.3)).swing == pytest.approx(0.6, abs=1e-3)
    closed = run(synthetic(high=0.5, low=0.6))
    assert closed.swing == pytest.approx(-0.1, abs=1e-3)


def test_energy_is_the_charge_less_the_static_power():
    result = run(synthetic(charge=50e-15, static=1e-6))
    assert result.energy["driver"] == pytest.approx(VDD * 50e-15, rel=0.02)
    assert result.static["driver"] == pytest.approx(VDD * 1e-6, rel=1e-6)
    assert result.peak["driver"] == pytest.approx(1e-6 + 50e-15 / 0.5e-9, rel=0.01)


def test_a_run_without_the_driver_supply_fails():
    waves = synthetic()
    del waves.columns["i(vl_dvdd)"]
    with pytest.raises(measure.MeasureError):
        run(waves)


# ngspice output

def _write(path, text):
    path.write_text(text)
    return path


def test_wrdata_is_read(tmp_path):
    waves = measure.read_wrdata(_write(tmp_path / "w.txt", " time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n"))
    assert list(waves["v(a)"]) == [1, 2, 3]


@pytest.mark.parametrize("text", [
    "",
    " v(a) time\n 0 1\n 1 2\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a)\n 0 1\n 1e-9 1.2.3\n",
    " time v(a)\n 0 1\n 0 2\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(_write(tmp_path / "w.txt", text))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_post_fails_on_an_empty_folder(tmp_path, capsys):
    assert measure.main(["post", "pdiff", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# hand energy

LV_BODY = [line.split() for line in (
    "X0 ab A VSS VSS sg13_lv_nmos w=1u l=0.13u",
    "X1 ab A VDD VDD sg13_lv_pmos w=1u l=0.13u",
    "X2 at ab VSS VSS sg13_lv_nmos w=1u l=0.13u",
    "X3 at ab VDD VDD sg13_lv_pmos w=1u l=0.13u",
    "X4 VDDL at Y VSS sg13_lv_nmos w=1u l=0.13u",
    "X5 Y ab VDDL VDD sg13_lv_pmos w=1u l=0.13u",
    "X6 Y ab VSS VSS sg13_lv_nmos w=1u l=0.13u",
    "Cw0 Y VDD 1e-16",
)]


def test_charging_supply_follows_the_channels():
    assert measure.charging_supply("Y", LV_BODY, ["A"]) == "VDDL"
    assert measure.charging_supply("ab", LV_BODY, ["A"]) == "VDD"


def test_a_net_charged_from_two_supplies_fails():
    body = LV_BODY + [["X7", "Y", "A", "VDD", "VDD", "sg13_lv_pmos", "w=1u"]]
    with pytest.raises(measure.MeasureError):
        measure.charging_supply("Y", body, ["A"])


def test_a_net_fed_only_by_an_input_has_no_supply():
    body = [["X0", "n", "VDD", "A", "VSS", "sg13_lv_nmos", "w=1u"]]
    assert measure.charging_supply("n", body, ["A"]) is None


def test_ramp_capacitance_drops_the_dc_current():
    cap, leak, swing = 5e-15, 2e-6, 0.8
    time = np.linspace(0, 3e-9, 3001)
    columns = {}
    for which, span in enumerate(benchmark.RAMP_TIMES):
        ramping = (time >= benchmark.RAMP_START) & (time <= benchmark.RAMP_START + span)
        columns[f"i(vr0t{which}_ramp)"] = -(leak + np.where(ramping, cap * swing / span, 0.0))
    ramp = benchmark.Ramp("cell", "n", 0.2, 0.2 + swing, ())
    assert measure.ramp_capacitance(measure.Waves(time, columns), [ramp])[0] == pytest.approx(cap, rel=1e-3)


def test_summary_takes_the_least_swing_and_every_load():
    good = run(synthetic(high=0.9, low=0.3))
    narrow = run(synthetic(high=0.7, low=0.3))
    late = run(synthetic(rise=TBIT + 0.1e-9))
    for order in ([good, narrow], [narrow, good]):
        assert measure.summary(order)["swing_min"] == pytest.approx(0.4, abs=1e-3)
    assert measure.summary([good, late])["received_all"] == 0
    assert measure.summary([late, good])["first_bit_all"] == 0
    assert measure.summary([good])["received_all"] == 1
    with pytest.raises(measure.MeasureError):
        measure.summary([])


def test_held_state_is_the_start_where_the_net_is_low():
    time = np.array([0.0, 1e-9])
    waves = measure.Waves(time, {"v(l_n)": np.array([0.2, 0.2]), "v(h_n)": np.array([1.0, 1.0]),
                                 "v(l_m)": np.array([1.2, 1.2]), "v(h_m)": np.array([0.0, 0.0])})
    nodes = {"l": {"n": "v(l_n)", "m": "v(l_m)"}, "h": {"n": "v(h_n)", "m": "v(h_m)"}}
    assert dict(measure._held(waves, nodes, "n")) == {"n": 0.2, "m": 1.2}
    assert dict(measure._held(waves, nodes, "m")) == {"n": 1.0, "m": 0.0}
