import os
import re
import shutil
import subprocess

import pytest

from nimbleswing import ROOT, benchmark, characterise, liberty

# The grid points at which signoff's arcs check reads lsdrv_ssd_2's delay at
# 50% of VDD and its slew between Y's own first and last values in its run,
# not at the follower levels (signoff/pending). Each is run again here in a
# deck of its own, measured by ngspice's meas at the levels.
POINTS = [("tt", True, 1.263, 0.5), ("ss", False, 0.3294, 2.0), ("ss", True, 1.263, 0.2)]


def _table(corner, name, slew, load):
    text = (ROOT / "lib" / f"lowswing_{corner}.lib").read_text()
    root = liberty.parse(text)
    (library,) = liberty.children(root, "library")
    (cell,) = [group for group in liberty.children(library, "cell") if group[1] == "lsdrv_ssd_2"]
    (pin,) = [group for group in liberty.children(cell, "pin") if group[1] == "Y"]
    (timing,) = liberty.children(pin, "timing")
    (table,) = [group for group in timing[3] if group[0] == name]
    index, values = liberty.table_values(table)
    return values[index[0].index(slew)][index[1].index(load)]


def _deck(corner, rising, slew, load, netlist):
    vdd = corner["vdd"]
    low, high = characterise.swing("lsdrv_ssd_2", "Y", corner)
    ramp = slew * 1e-9 / 0.6
    first, last = (0, vdd) if rising else (vdd, 0)
    sense = "rise" if rising else "fall"
    at20, at80 = low + 0.2 * (high - low), low + 0.8 * (high - low)
    return "\n".join([
        "lsdrv_ssd_2 from its DC point into a lumped load",
        f".lib cornerMOSlv.lib mos_{corner['process']}", f".temp {corner['temp']}",
        f".include {netlist}",
        f"xdut a y vdd 0 lsdrv_ssd_2", f"vvdd vdd 0 {vdd}",
        f"va a 0 pwl(0 {first} 1n {first} {1e-9 + ramp:.6g} {last})",
        f"cy y 0 {load}p",
        ".control", "set num_threads=1", "tran 2p 120n 0 20p",
        f"meas tran delay trig v(a) val={vdd / 2} {sense}=1 targ v(y) val={(low + high) / 2} {sense}=1",
        f"meas tran t20 when v(y)={at20} {sense}=1", f"meas tran t80 when v(y)={at80} {sense}=1",
        "let slew = abs(t80 - t20)", "print delay slew", ".endc", ".end", ""])


@pytest.mark.parametrize("point", POINTS, ids=lambda point: "-".join(map(str, point)))
def test_follower_driver_against_its_table(point, netlists, tmp_path):
    name, rising, slew, load = point
    corner = benchmark.corners()[name]
    shutil.copy(benchmark.kit_file(benchmark.MODELS / ".spiceinit"), tmp_path / ".spiceinit")
    (tmp_path / "point.sp").write_text(_deck(corner, rising, slew, load, netlists["lsdrv_ssd_2"]))
    done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    assert done.returncode == 0 and "timestep too small" not in done.stdout.lower(), done.stdout[-2000:]
    found = dict(re.findall(r"^(delay|slew)\s+=\s+(\S+)", done.stdout, re.MULTILINE))
    assert set(found) == {"delay", "slew"}, done.stdout[-2000:]
    edge = "rise" if rising else "fall"
    assert float(found["delay"]) * 1e9 == pytest.approx(_table(name, f"cell_{edge}", slew, load), rel=0.05)
    assert float(found["slew"]) * 1e9 == pytest.approx(_table(name, f"{edge}_transition", slew, load), rel=0.05)
