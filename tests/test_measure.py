import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from nimbleswing import ROOT, benchmark, measure

CASES = Path(__file__).parent / "cases"

VDD = 1.2
TBIT = 5e-9


def _steps(time, times, levels, edge=50e-12):
    """A waveform that moves linearly to levels[k] around times[k]."""
    values = np.full_like(time, levels[0])
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        share = np.clip((time - when + edge / 2) / edge, 0, 1)
        values = np.where(time >= when - edge / 2, before + (after - before) * share, values)
    return values


VOLTS = {"VDD": VDD, "VDDL": 0.3, "REF": 0.3}


def supplies(pair):
    """{column name: volts} of every supply of the pair's cells, such as dvdd and dvddl."""
    found = {}
    for role, cell in (("d", pair.driver), ("r", pair.receiver)):
        for port in benchmark.ports(cell) if cell else ():
            if port.upper() in benchmark.SUPPLY_PARAMS:
                found[f"{role}{port.lower()}"] = VOLTS[port.upper()]
    return found


def synthetic(rise=1e-9, fall=2e-9, high=0.9, low=0.3, charge=50e-15, static=1e-6, rise_h=None, charge_h=None,
              pair=benchmark.BUF4, charges=None):
    """A run of PAIR with the given delays in the sense of the driver's input.

    The driver's VDD draws CHARGE at every rise of its input, on top of a
    static current; any other supply draws CHARGES[name] at every rise.
    """
    time = np.linspace(0, (benchmark.SLOTS + 0.5) * TBIT, 40001)
    columns = {"v(l_vout)": np.full_like(time, VDD)}
    for copy, idle in benchmark.COPIES.items():
        bits = benchmark.pattern(idle)
        slots = range(benchmark.SLOTS)
        source = _steps(time, [s * TBIT for s in slots], [VDD * (1 - b) for b in bits])
        lags = [0.0] + [(rise if copy == "l" or rise_h is None else rise_h) if b > a else fall if b < a else 0
                        for a, b in zip(bits, bits[1:])]
        # only the slots that change, so that a lag past a bit keeps its edge
        changes = [(s * TBIT + lag, VDD * (1 - b)) for s, lag, b in zip(slots, lags, bits) if lag]
        out = _steps(time, [0.0] + [when for when, _ in changes], [VDD * (1 - bits[0])] + [v for _, v in changes])
        far = _steps(time, [s * TBIT + 0.5e-9 for s in slots], [high if b else low for b in bits], 1e-9)
        columns |= {f"v({copy}_in)": source, f"v({copy}_out)": out, f"v({copy}_far)": far}
        for name, volts in supplies(pair).items():
            if name == "dvdd":
                current = np.full_like(time, -static)
                pulse = charge if copy == "l" or charge_h is None else charge_h
            else:
                current = np.zeros_like(time)
                pulse = (charges or {}).get(name, 0.0)
            for slot in slots[1:]:
                if bits[slot] > bits[slot - 1]:
                    inside = (time >= slot * TBIT) & (time < slot * TBIT + 0.5e-9)
                    current[inside] -= pulse / 0.5e-9
            columns |= {f"v({copy}_{name})": np.full_like(time, volts), f"i(v{copy}_{name})": current}
    return measure.Waves(time, columns)


def run(waves, pair=benchmark.BUF4):
    return measure.measure_run(waves, pair, 1.0)


PDIFF = benchmark.PAIRS["pdiff"]
LV = benchmark.Pair("lv", "lsdrv_lv_2")


def clocked(offset=1.5e-9, lag=None, clock_to_q=0.3e-9, late=None):
    """A run of the PDIFF pair whose receiver takes each bit at the rising CLK edge.

    LAG delays one copy's CLK behind the bench inverter's input, and LATE
    gives (copy, slot, clock-to-Q) for one bit that settles later than the rest.
    """
    waves = synthetic(pair=PDIFF)
    time = waves.time
    for copy, idle in benchmark.COPIES.items():
        bits = benchmark.pattern(idle)
        delay = (lag or {}).get(copy, 0.05e-9)
        starts = [0.125 * TBIT] + [slot * TBIT + offset for slot in range(benchmark.LONE, benchmark.SLOTS - 1)]
        ckin = np.full_like(time, VDD)
        clock = np.zeros_like(time)
        for start in starts:
            ckin = np.minimum(ckin, VDD - _steps(time, [0, start, start + TBIT / 2], [0, VDD, 0]))
            clock = np.maximum(clock, _steps(time, [0, start + delay, start + delay + TBIT / 2], [0, VDD, 0]))
        times, levels = [0.0], [VDD * (1 - bits[0])]
        for slot, start in enumerate(starts):
            settle = late[2] if late and late[:2] == (copy, slot) else clock_to_q
            times.append(start + delay + settle)
            levels.append(VDD * (1 - bits[slot]))
        waves.columns |= {f"v({copy}_ckin)": ckin, f"v({copy}_clk)": clock,
                          f"v({copy}_out)": _steps(time, times, levels)}
    return waves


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
    assert slow_fall.delay == pytest.approx(2e-9, rel=0.02, abs=0)
    assert slow_rise.delay == pytest.approx(2e-9, rel=0.02, abs=0)
    assert slow_fall.edge_delay("l", "rise") == pytest.approx(1e-9, rel=0.02, abs=0)
    assert slow_fall.edge_delay("l", "fall") == pytest.approx(2e-9, rel=0.02, abs=0)
    assert slow_rise.edge_delay("h", "rise") == pytest.approx(2e-9, rel=0.02, abs=0)


def test_delay_takes_the_worse_start_in_both_orders():
    assert run(synthetic(rise=1e-9, fall=1e-9, rise_h=1.5e-9)).delay == pytest.approx(1.5e-9, rel=0.02, abs=0)
    assert run(synthetic(rise=1.5e-9, fall=1e-9, rise_h=1e-9)).delay == pytest.approx(1.5e-9, rel=0.02, abs=0)


def test_peak_current_takes_the_larger_start_in_both_orders():
    for charge, charge_h in ((50e-15, 80e-15), (80e-15, 50e-15)):
        result = run(synthetic(charge=charge, charge_h=charge_h, static=0.0))
        assert result.peak["driver"] == pytest.approx(80e-15 / 0.5e-9, rel=0.01, abs=0)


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
    assert result.energy["driver"] == pytest.approx(VDD * 50e-15, rel=0.02, abs=0)
    assert result.static["driver"] == pytest.approx(VDD * 1e-6, rel=1e-6, abs=0)
    assert result.peak["driver"] == pytest.approx(1e-6 + 50e-15 / 0.5e-9, rel=0.01, abs=0)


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
    assert measure.ramp_capacitance(measure.Waves(time, columns), [ramp])[0] == pytest.approx(cap, rel=1e-3, abs=0)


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


# supplies, the clock and the windows

def test_every_supply_of_the_driver_counts():
    result = run(synthetic(pair=LV, charge=50e-15, static=0.0, charges={"dvddl": 300e-15}), LV)
    assert result.by_supply["driver:VDDL"] * 1e15 == pytest.approx(0.3 * 300, rel=0.02, abs=0)
    assert result.energy["driver"] * 1e15 == pytest.approx(VDD * 50 + 0.3 * 300, rel=0.02, abs=0)


def test_a_run_without_one_supply_of_the_cell_fails():
    waves = synthetic(pair=LV, charges={"dvddl": 300e-15})
    del waves.columns["i(vl_dvddl)"], waves.columns["i(vh_dvddl)"]
    with pytest.raises(measure.MeasureError, match="dvddl"):
        run(waves, LV)


@pytest.mark.parametrize("later", ["l", "h"])
def test_clock_offset_is_the_later_copy_in_both_orders(later):
    # the other copy's CLK comes 0.05 ns after the bench inverter's input
    result = run(clocked(offset=1.5e-9, lag={later: 0.25e-9}), PDIFF)
    assert result.received and result.first_bit
    assert result.offset * 1e9 == pytest.approx(1.75, abs=0.01)


def test_a_clocked_bit_counts_only_if_it_settles_before_the_next_clock():
    slot = benchmark.PERIODIC + 2
    inside = run(clocked(late=("l", slot, TBIT - 0.2e-9)), PDIFF)
    past = run(clocked(late=("l", slot, TBIT + 0.05e-9)), PDIFF)
    assert inside.received
    assert not past.received and past.first_bit


def test_a_lone_bit_is_judged_with_the_same_clock():
    past = run(clocked(late=("h", benchmark.LONE, TBIT + 0.05e-9)), PDIFF)
    assert past.received and not past.first_bit


def test_the_periodic_part_repeats():
    # 1 mV is the sampling error of the synthetic far end
    assert run(synthetic()).repeat * 1e3 == pytest.approx(0, abs=1)


def test_a_drift_between_periods_shows():
    waves = synthetic()
    waves.columns["v(h_far)"] = waves.columns["v(h_far)"] + 1e6 * waves.time
    assert run(waves).repeat * 1e3 == pytest.approx(1e6 * 2 * TBIT * 1e3, abs=1)


def test_first_bits_need_the_bit_after_the_lone_bit():
    result = run(synthetic(rise=1e-9, fall=1e-9, rise_h=TBIT + 0.1e-9))
    assert all(bit.received for bit in result.bits if bit.slot == benchmark.LONE)
    assert not result.first_bit


# the nets that the hand energy counts

class Still(measure.Waves):
    """A run in which every vector that the test does not set stands at 0.6 V."""

    def __getitem__(self, name):
        return self.columns.get(name.lower(), np.full_like(self.time, 0.6))


def _library(*cells):
    text = benchmark.kit_file(benchmark.KIT_SPICE).read_text()
    found = {}
    for cell in cells:
        found |= benchmark.subckts(benchmark.subckt_text(text, cell) if cell.startswith("sg13g2_") else
                                   (ROOT / "cells" / cell / f"{cell}.cdl").read_text())
    return found


def _bits_wave(time, idle, high=VDD):
    bits = benchmark.pattern(idle)
    return _steps(time, [slot * TBIT + 0.3e-9 for slot in range(benchmark.SLOTS)], [high * b for b in bits])


def test_hand_charges_take_the_last_period():
    # w1 pulses in every bit, from 0 V to 1.0 V before the last period and
    # from 0.2 V to 0.7 V in it, so the window sets both swing and count
    time = np.linspace(0, (benchmark.SLOTS + 0.5) * TBIT, 20001)
    first, _ = benchmark.last_period()
    times, levels = [0.0], [0.0]
    for slot in range(1, benchmark.SLOTS):
        base, high = (0.2, 0.7) if slot >= first else (0.0, 1.0)
        times += [slot * TBIT - 1e-9, slot * TBIT + 1e-9, slot * TBIT + 3e-9]
        levels += [base, high, base]
    waves = Still(time, {"v(l_y)": _bits_wave(time, 0), "v(h_y)": _bits_wave(time, 1),
                         "v(l_w1)": _steps(time, times, levels), "v(l_dvdd)": np.full_like(time, VDD)})
    result = SimpleNamespace(tbit=TBIT, vdd=VDD, load_pf=1.0)
    charges = measure.hand_charges(waves, benchmark.BUF4, result, _library(benchmark.REFERENCE))
    wire = next(charge for charge in charges if charge.net == "wire w1")
    assert wire.swing == pytest.approx(0.5, abs=1e-3)
    assert wire.rises == 2
    assert wire.ctot * 1e15 == pytest.approx(1000 / 3, rel=1e-9, abs=0)


def test_nets_fed_from_the_receiver_input_move_with_its_ramp(tmp_path, monkeypatch):
    # the first lsrx_slc_1, whose nets behind the pass devices only its input charges
    for cell in ("lsdrv_ssd_2", "lsrx_slc_1"):
        (tmp_path / "cells" / cell).mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "lsdrv_ssd_2" / "lsdrv_ssd_2.cdl", tmp_path / "cells" / "lsdrv_ssd_2")
    shutil.copy(CASES / "lsrx_slc_1_first_pair.cdl", tmp_path / "cells" / "lsrx_slc_1" / "lsrx_slc_1.cdl")
    monkeypatch.setattr(benchmark, "ROOT", tmp_path)
    library = {}
    for cell in ("lsdrv_ssd_2", "lsrx_slc_1"):
        library |= benchmark.subckts((tmp_path / "cells" / cell / f"{cell}.cdl").read_text())

    _, body = library["lsrx_slc_1"]
    assert measure.input_fed(body, ["A"]) == {"NB", "MN1_1", "MN1_2", "MN1_3"}
    time = np.linspace(0, (benchmark.SLOTS + 0.5) * TBIT, 2001)
    waves = Still(time, {"v(l_y)": _bits_wave(time, 0), "v(h_y)": _bits_wave(time, 1),
                         "v(l_far)": _bits_wave(time, 0), "v(h_far)": _bits_wave(time, 1)})
    result = SimpleNamespace(tbit=TBIT, vdd=VDD, load_pf=1.0)
    charges = measure.hand_charges(waves, benchmark.PAIRS["ssdlc"], result, library)
    far = next(charge for charge in charges if charge.net == "far end")
    held = {net for net, _ in far.ramps[0].held}
    assert far.ramps[0].net == "A" and "xb" in held
    assert not held & {"nb", "mn1_1", "mn1_2", "mn1_3"}


def test_the_redesigned_receiver_has_no_input_fed_net():
    _, body = _library("lsrx_slc_1")["lsrx_slc_1"]
    assert measure.input_fed(body, ["A"]) == set()


def test_a_swinging_net_with_no_supply_and_no_input_fails():
    body = [["X0", "n", "g", "VSS", "VSS", "sg13_lv_nmos", "w=1u"],
            ["X1", "Y", "n", "VDD", "VDD", "sg13_lv_pmos", "w=1u"]]
    assert measure.input_fed(body, ["A"]) == set()
    with pytest.raises(measure.MeasureError, match="n"):
        measure.check_counted(["n", "Y"], body, ["A"])


def test_hand_energy_is_ctot_vdd_vs_for_each_rise():
    # Y rises twice a period; swings below 1 V so that a product and a quotient differ
    output = measure.Charge("d", "Y", "VDDL", 0.3, 0.25, 2, ctot=10e-15)
    wire = measure.Charge("d", "wire y", "VDDL", 0.3, 0.2, 1, ctot=100e-15)
    inside = measure.Charge("r", "xb", "VDD", 1.2, 1.2, 1, ctot=2e-15)
    totals = measure.hand_energy([output, wire, inside], measure.Waves(np.array([0.0, 1e-9]), {}))
    assert totals["d"] * 1e15 == pytest.approx(10 * 0.3 * 0.25 * 2 + 100 * 0.3 * 0.2, rel=1e-9)
    assert totals["r"] * 1e15 == pytest.approx(2 * 1.2 * 1.2, rel=1e-9)


def test_a_role_with_no_swinging_net_has_zero_hand_energy():
    output = measure.Charge("d", "Y", "VDD", 1.2, 0.2, 1, ctot=10e-15)
    totals = measure.hand_energy([output], measure.Waves(np.array([0.0, 1e-9]), {}), ("d", "r"))
    assert totals["r"] == 0.0
    assert totals["d"] * 1e15 == pytest.approx(10 * 1.2 * 0.2, rel=1e-9)
