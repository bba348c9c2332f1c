#!/usr/bin/env python3
# Schematic runs behind the options of doc/ssdlc.rst; writes runs/ssdlc/options.md.
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from nimbleswing.benchmark import SLOTS, pattern, wire  # noqa: E402

CORNERS = {"tt": ("tt", 1.2, 25), "ss": ("ss", 1.08, 125)}

# the first pair's driver, the redesigned one, and the receivers compared
FIRST_DRIVER = {"wn": 1.92, "wp": 2.40}
DRIVER = {"wn": 2.88, "wp": 3.60}
FEEDBACK = {"kind": "feedback", "n3": 1.92, "p3": 2.40, "p2": 1.12, "n2": 0.74, "stack": 6}
DIRECT = {"kind": "direct", "p2": 0.50, "n2": 0.30, "stack": 1}
CHOSEN = {"kind": "direct", "p2": 0.50, "n2": 0.30, "stack": 2}
KEEPER = {"kind": "direct", "p2": 0.50, "n2": 0.30, "stack": 2, "keeper": 4}
SCHMITT = {"kind": "schmitt", "p2": 1.00, "n2": 0.60, "feedback": 2}


def mos(name, drain, gate, source, bulk, kind, width, stack=1):
    nodes = [drain] + [f"{name}_{index}" for index in range(1, stack)] + [source]
    return [f"x{name}_{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} sg13_lv_{kind} w={width}u l=0.13u"
            for index in range(stack)]


def driver(sizes, own_well=False):
    rows = [".subckt drv A Y VDD VSS"]
    rows += mos("n1", "n1", "A", "VSS", "VSS", "nmos", 0.5) + mos("p1", "n1", "A", "VDD", "VDD", "pmos", 0.74)
    rows += mos("n2", "g", "n1", "VSS", "VSS", "nmos", 0.74) + mos("p2", "g", "n1", "VDD", "VDD", "pmos", 1.12)
    rows += mos("nf", "VDD", "g", "Y", "VSS", "nmos", sizes["wn"])
    rows += mos("pf", "VSS", "g", "Y", "Y" if own_well else "VDD", "pmos", sizes["wp"])
    return rows + [".ends"]


def receiver(sizes):
    rows = [".subckt rx A X VDD VSS"]
    kind = sizes["kind"]
    if kind == "feedback":
        rows += mos("n3", "na", "VDD", "A", "VSS", "nmos", sizes["n3"])
        rows += mos("p3", "nb", "VSS", "A", "VDD", "pmos", sizes["p3"])
        rows += mos("p2", "xb", "na", "VDD", "VDD", "pmos", sizes["p2"])
        rows += mos("n2", "xb", "nb", "VSS", "VSS", "nmos", sizes["n2"])
        rows += mos("p1", "na", "xb", "VDD", "VDD", "pmos", 0.3, sizes["stack"])
        rows += mos("n1", "nb", "xb", "VSS", "VSS", "nmos", 0.3, sizes["stack"])
    elif kind == "direct":
        rows += mos("p2", "xb", "A", "VDD", "VDD", "pmos", sizes["p2"], sizes["stack"])
        rows += mos("n2", "xb", "A", "VSS", "VSS", "nmos", sizes["n2"], sizes["stack"])
        if sizes.get("keeper"):
            rows += mos("nk", "xb", "X", "VSS", "VSS", "nmos", 0.3, sizes["keeper"])
            rows += mos("pk", "xb", "X", "VDD", "VDD", "pmos", 0.3, sizes["keeper"])
    else:
        rows += mos("pa", "pm", "A", "VDD", "VDD", "pmos", sizes["p2"])
        rows += mos("pb", "xb", "A", "pm", "VDD", "pmos", sizes["p2"])
        rows += mos("nb", "xb", "A", "nm", "VSS", "nmos", sizes["n2"])
        rows += mos("na", "nm", "A", "VSS", "VSS", "nmos", sizes["n2"])
        rows += mos("nf", "VDD", "xb", "nm", "VSS", "nmos", 0.3, sizes["feedback"])
        rows += mos("pf", "VSS", "xb", "pm", "VDD", "pmos", 0.3, sizes["feedback"])
    rows += mos("nx", "X", "xb", "VSS", "VSS", "nmos", 0.74) + mos("px", "X", "xb", "VDD", "VDD", "pmos", 1.12)
    return rows + [".ends"]


def simulate(corner, body, control):
    process, vdd, temp = CORNERS[corner]
    work = Path(tempfile.mkdtemp(prefix="ssdlc_options_"))
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work)
    deck = ["ssdlc options study", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f".param vdd={vdd}",
            *body, "vdd vdd 0 {vdd}", ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    (work / "run.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=900)
    if done.returncode != 0 or "timestep too small" in done.stdout.lower():
        sys.exit(f"ngspice failed in {work}")
    shutil.rmtree(work)
    return done.stdout


def figure(text, name):
    match = re.search(rf"^{name}\s+=\s+(\S+)", text, re.MULTILINE)
    if not match:
        sys.exit(f"no {name} in the run")
    return float(match.group(1))


def input_current(corner, sizes):
    """Largest current that the receiver draws from a slow ramp of A, rising and falling, in uA."""
    vdd = CORNERS[corner][1]
    text = simulate(corner, receiver(sizes) + [f"vin a 0 pwl(0 0 1u {vdd} 2u 0)", "xr a x vdd 0 rx"],
                    ["tran 1n 2u", "let drawn = -i(vin)", "meas tran rising max drawn from=0 to=1u",
                     "meas tran falling min drawn from=1u to=2u"])
    return figure(text, "rising") * 1e6, -figure(text, "falling") * 1e6


def follower_current(corner, sizes, level):
    """Current in uA that the driver sources into Y held at LEVEL with A high."""
    text = simulate(corner, driver(sizes) + ["va a 0 {vdd}", "xd a y vdd 0 drv", f"vy y 0 {level}"],
                    ["op", "print i(vy)"])
    return figure(text, r"i\(vy\)") * 1e6


def settled_low(corner, sizes, own_well):
    """Y 20 ns after A falls, into 1.0 pF, from the DC point with A high."""
    text = simulate(corner, driver(sizes, own_well) +
                    ["va a 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)", "xd a y vdd 0 drv", "cy y 0 1p"],
                    ["tran 10p 21n", "meas tran low find v(y) at=21n"])
    return figure(text, "low")


def thresholds(corner, sizes):
    """A at which X crosses VDD/2 on 20 us ramps up and down."""
    vdd = CORNERS[corner][1]
    text = simulate(corner, receiver(sizes) + [f"vin a 0 pwl(0 0 20u {vdd} 40u 0)", "xr a x vdd 0 rx"],
                    ["tran 5n 40u", f"meas tran up when v(x)={vdd / 2} rise=1",
                     f"meas tran down when v(x)={vdd / 2} fall=1"])
    return (40e-6 - figure(text, "down")) / 20e-6 * vdd, figure(text, "up") / 20e-6 * vdd


def pair(corner, drive, sizes, load_pf, tbit):
    """(bits lost of 22, receiver energy of the last period in fJ) on the review's line, both DC starts."""
    vdd = CORNERS[corner][1]
    cap = load_pf * 1e-12
    res = wire(cap)[1]
    body = driver(drive) + receiver(sizes)
    control = [f"tran {tbit / 100:g} {SLOTS * tbit:g}"]
    for idle in (0, 1):
        bits = pattern(idle)
        points = [f"0 {bits[0] * vdd}"]
        for slot in range(1, SLOTS):
            if bits[slot] != bits[slot - 1]:
                points += [f"{slot * tbit - 50e-12:g} {bits[slot - 1] * vdd}", f"{slot * tbit + 50e-12:g} {bits[slot] * vdd}"]
        k = f"c{idle}"
        body += [f"v{k} {k}a 0 pwl({' '.join(points)})", f"xd{k} {k}a {k}y vdd 0 drv",
                 f"c{k}0 {k}y 0 {cap / 6:g}", f"r{k}1 {k}y {k}w1 {res / 3:g}", f"c{k}1 {k}w1 0 {cap / 3:g}",
                 f"r{k}2 {k}w1 {k}w2 {res / 3:g}", f"c{k}2 {k}w2 0 {cap / 3:g}", f"r{k}3 {k}w2 {k}f {res / 3:g}",
                 f"c{k}3 {k}f 0 {cap / 6:g}", f"vr{k} vr{k} 0 {{vdd}}", f"xr{k} {k}f {k}x vr{k} 0 rx"]
        control += [f"meas tran x{idle}_{slot} find v({k}x) at={(slot + 1) * tbit:g}" for slot in range(1, SLOTS - 1)]
    control.append(f"meas tran drawn integ i(vrc0) from={8 * tbit:g} to={10 * tbit:g}")
    text = simulate(corner, body, control)
    lost = sum((figure(text, f"x{idle}_{slot}") > vdd / 2) != bool(pattern(idle)[slot])
               for idle in (0, 1) for slot in range(1, SLOTS - 1))
    return lost, -vdd * figure(text, "drawn") * 1e15


def main():
    jobs = {
        "feedback_current": [(input_current, (corner, FEEDBACK)) for corner in CORNERS],
        "follower_current": [(follower_current, ("ss", DRIVER, level)) for level in (0.60, 0.65)],
        "own_well": [(settled_low, ("tt", FIRST_DRIVER, well)) for well in (False, True)],
        "schmitt": [(thresholds, (corner, SCHMITT)) for corner in CORNERS],
        "energy": [(pair, ("tt", DRIVER, sizes, 1.0, 20e-9)) for sizes in (DIRECT, CHOSEN)],
        "keeper": [(pair, (corner, DRIVER, KEEPER, 1.0, 20e-9)) for corner in CORNERS],
    }
    flat = [job for group in jobs.values() for job in group]
    with ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "4"))) as pool:
        results = iter(list(pool.map(lambda job: job[0](*job[1]), flat)))
    found = {name: [next(results) for _ in group] for name, group in jobs.items()}

    (tt_up, tt_down), (ss_up, ss_down) = found["feedback_current"]
    lines = ["<!-- generated by benches/study/ssdlc_options.py; edit the generator, not this file -->",
             "# Schematic runs behind the options of the SSDLC redesign", "",
             "Made by `python3 benches/study/ssdlc_options.py` on schematic netlists with the kit's models.", "",
             "| case | corner | figure |", "|---|---|---|",
             f"| first converter, six-segment feedback, largest current from a slow ramp of A | tt | {tt_up:.1f} uA rising, {tt_down:.1f} uA falling |",
             f"| the same | ss | {ss_up:.1f} uA rising, {ss_down:.1f} uA falling |"]
    for level, current in zip((0.60, 0.65), found["follower_current"]):
        lines.append(f"| 2.88 um follower, current into Y held at {level:.2f} V | ss | {current:.1f} uA |")
    shared, own = found["own_well"]
    lines.append(f"| first driver, Y 20 ns after A falls into 1.0 pF, PMOS follower in the common NWell | tt | {shared:.3f} V |")
    lines.append(f"| the same, PMOS follower in an NWell tied to Y | tt | {own:.3f} V |")
    for corner, (down, up) in zip(CORNERS, found["schmitt"]):
        lines.append(f"| Schmitt first stage, 1.00/0.60 um inputs, two-segment 0.3 um feedback | {corner} | "
                     f"falling {down:.3f} V, rising {up:.3f} V, hysteresis {up - down:.3f} V |")
    for label, (lost, energy) in zip(("one-segment", "two-segment"), found["energy"]):
        lines.append(f"| pair at 1.0 pF and 20 ns, {label} P2/N2 | tt | {lost} of 22 bits lost, receiver "
                     f"{energy:.0f} fJ for one rise and one fall |")
    for corner, (lost, _) in zip(CORNERS, found["keeper"]):
        lines.append(f"| pair at 1.0 pF and 20 ns, two-segment P2/N2 with a four-segment 0.3 um keeper | {corner} | "
                     f"{lost} of 22 bits lost |")
    out = ROOT / "runs" / "ssdlc" / "options.md"
    out.write_text("\n".join(lines) + "\n")
    print(out.read_text())


if __name__ == "__main__":
    main()
