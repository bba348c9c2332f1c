import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nimbleswing import bench, benchmark, extract, measure

CASES = Path(__file__).parent / "cases"
KIT_LIB = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
TT = benchmark.corners()["tt"]


@pytest.fixture(scope="module")
def buf4(netlists, tmp_path_factory):
    folder = bench.run_corner(benchmark.BUF4, TT, [netlists[benchmark.REFERENCE]], tmp_path_factory.mktemp("buf4"),
                              loads=(1.0,))
    return folder, measure.measure_run(measure.read_wrdata(folder / "bench_1p0.txt"), benchmark.BUF4, 1.0)


def _ngspice(folder, deck):
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=env,
                          timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.MULTILINE)}


def test_pdiff_pair_works_at_1pf(pdiff):
    result, _, _ = pdiff
    assert result.received and result.first_bit
    assert result.swing > 0.8 * TT["params"]["vddl"]


def test_lv_vddl_energy_against_c_vddl_vs(pdiff):
    # C·VDDL·Vs for the driver's output: the wire, the cell's own net and the
    # receiver's input, charged from VDDL once a period
    result, charges, _ = pdiff
    output = next(charge for charge in charges if charge.role == "d" and charge.net == "Y")
    far = next(charge for charge in charges if charge.role == "d" and charge.net == "far end")
    assert output.supply == "VDDL"
    vddl = TT["params"]["vddl"]
    by_hand = (1.0e-12 + output.ctot + far.ctot) * vddl * output.swing
    assert result.by_supply["driver:VDDL"] == pytest.approx(by_hand, rel=0.10, abs=0)


def test_hand_energy_of_both_cells_within_a_fifth(pdiff):
    result, _, hand = pdiff
    assert hand["d"] == pytest.approx(result.energy["driver"], rel=0.2, abs=0)
    assert hand["r"] == pytest.approx(result.energy["receiver"], rel=0.2, abs=0)


def _liberty_delays(cell, arc):
    """Intercept and slope (s, s/F) of a kit cell's delay against load at the smallest input slew."""
    text = benchmark.kit_file(KIT_LIB).read_text()
    block = text[text.index(f"cell ({cell})"):]
    table = re.search(rf"{arc} \(\w+\) \{{\s*index_1 \([^)]*\);\s*index_2 \(\"([^\"]*)\"\);\s*values \( \\\s*\"([^\"]*)\"",
                      block)
    loads = [float(x) * 1e-12 for x in table.group(1).split(",")]
    delays = [float(x) * 1e-9 for x in table.group(2).split(",")]
    slope = (delays[-1] - delays[-2]) / (loads[-1] - loads[-2])
    return delays[0], slope


def test_buf4_delay_against_an_elmore_estimate(buf4):
    # buf_4 from the kit's Liberty, the pi3 line by Elmore (Rw Cw / 2), and
    # the two bench inverters at their intrinsic delays
    _, result = buf4
    length, rw = benchmark.wire(1.0e-12)
    wire = 0.69 * rw * 1.0e-12 / 2
    hand = {}
    for edge, arc, inverter_in, inverter_out in (("rise", "cell_rise", "cell_rise", "cell_fall"),
                                                 ("fall", "cell_fall", "cell_fall", "cell_rise")):
        start, slope = _liberty_delays("sg13g2_buf_4", arc)
        hand[edge] = (start + slope * 1.0e-12 + wire + _liberty_delays("sg13g2_inv_1", inverter_in)[0]
                      + _liberty_delays("sg13g2_inv_1", inverter_out)[0])
        assert result.edge_delay("l", edge) == pytest.approx(hand[edge], rel=0.3, abs=0)
    measured = result.edge_delay("l", "rise") - result.edge_delay("l", "fall")
    assert measured * (hand["rise"] - hand["fall"]) > 0


def test_buf4_peak_current_against_its_on_current(buf4, tmp_path):
    # the output stage's PMOS at full drive, from a second simulation
    shutil.copy(benchmark.kit_file(benchmark.MODELS / ".spiceinit"), tmp_path / ".spiceinit")
    (tmp_path / "ion.sp").write_text(
        "on-current of sg13g2_buf_4's output PMOS\n.lib cornerMOSlv.lib mos_tt\n.temp 25\n"
        "vs s 0 1.2\nxp 0 0 s s sg13_lv_pmos w=4.48u l=0.13u ng=4\n"
        ".control\nop\nlet ion = -i(vs)\nprint ion\n.endc\n.end\n")
    on_current = _ngspice(tmp_path, "ion.sp")["ion"]
    _, result = buf4
    assert result.peak["driver"] == pytest.approx(on_current, rel=0.2, abs=0)


def test_rise_and_fall_against_a_swapped_polarity_run(buf4):
    folder, result = buf4
    shutil.copy(CASES / "buf4_swapped_polarity.sp", folder / "swapped.sp")
    second = _ngspice(folder, "swapped.sp")
    rise, fall = result.edge_delay("l", "rise"), result.edge_delay("l", "fall")
    # the edges differ by more than the tolerance, so a swap would show
    assert abs(rise - fall) > 0.1 * min(rise, fall)
    assert second["a_rise"] == pytest.approx(rise, rel=0.03, abs=0)
    assert second["a_fall"] == pytest.approx(fall, rel=0.03, abs=0)


def test_first_bit_and_swing_against_a_second_run(buf4):
    folder, result = buf4
    shutil.copy(CASES / "buf4_swapped_polarity.sp", folder / "swapped.sp")
    second = _ngspice(folder, "swapped.sp")
    lone_fall = next(bit for bit in result.bits if bit.copy == "h" and bit.slot == benchmark.LONE)
    assert lone_fall.edge == "fall"
    assert second["first_fall"] == pytest.approx(lone_fall.delay, rel=0.03, abs=0)
    eye = min(second["high_1"], second["high_2"]) - max(second["low_1"], second["low_2"])
    assert result.swing == pytest.approx(eye, rel=0.02, abs=0)


def test_static_power_against_an_operating_point(netlists, pdiff, tmp_path):
    # lsdrv_lv_2 alone at both input levels, with no wire or receiver
    result, _, _ = pdiff
    shutil.copy(benchmark.kit_file(benchmark.MODELS / ".spiceinit"), tmp_path / ".spiceinit")
    rows = ["leakage of lsdrv_lv_2 at both input levels", ".lib cornerMOSlv.lib mos_tt", ".temp 25",
            f".include {netlists['lsdrv_lv_2']}"]
    for name, level in (("low", 0), ("high", 1.2)):
        rows += [f"va_{name} a_{name} 0 {level}", f"vdd_{name} vdd_{name} 0 1.2", f"vddl_{name} vddl_{name} 0 0.3",
                 f"x{name} a_{name} y_{name} vddl_{name} vdd_{name} 0 lsdrv_lv_2"]
    rows += [".control", "op", "let leak = -(1.2 * (i(vdd_low) + i(vdd_high)) + 0.3 * (i(vddl_low) + i(vddl_high))) / 2",
             "print leak", ".endc", ".end", ""]
    (tmp_path / "leak.sp").write_text("\n".join(rows))
    leak = _ngspice(tmp_path, "leak.sp")["leak"]
    assert leak > 0
    assert result.static["driver"] == pytest.approx(leak, rel=0.05, abs=0)


# the SSDLC pair's DC study against the hand level

@pytest.fixture(scope="module")
def ssdlc_levels(builds, tmp_path_factory):
    from nimbleswing import study
    first, _ = builds
    netlists = extract.extract([study.DRIVER, study.RECEIVER], tmp_path_factory.mktemp("ssdlc_extract"),
                               layout=str(first / "gds" / "{cell}.gds"),
                               schematic=str(first / "cells" / "{cell}" / "{cell}.cdl"))
    return study.run_corner(TT, netlists, tmp_path_factory.mktemp("ssdlc_study"), study.follower_finger())


def test_ssdlc_high_level_against_the_hand_level(ssdlc_levels):
    assert ssdlc_levels.hand_agrees, ssdlc_levels


def test_ssdlc_thresholds_lie_inside_the_levels_at_tt(ssdlc_levels):
    # the margin that doc/ssdlc.rst states for tt
    assert ssdlc_levels.margin >= 0.05, ssdlc_levels
