"""Lay out a cell: width vector, lclayout, klayout.db finishing, LEF."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, finish, netlist, proc, views
from .cells import TOPOLOGIES

TECH = ROOT / "tech" / "sg13g2_lclayout.py"
LCLAYOUT_KEYS = ("pythonhashseed", "placer", "signal_router", "route_max_iter", "place_max_candidates")


class LayoutError(RuntimeError):
    pass


class Verdict(LayoutError):
    """lclayout gave up on the cell itself: the same netlist, seed and placement fail again."""


class RouteLimit(Verdict):
    """lclayout stopped at its route_max_iter without a routing."""


# lclayout's pathfinder logs this when it gives up
ROUTE_LIMIT = "Failed to route: reached maximum iterations"
# lclayout logs the message of every exception raised while it places, routes
# and cleans the cell after this; its LVS of the result fails with the second
GAVE_UP = re.compile(r"ERROR: (failed to create layout: .*|LVS check failed!)$", re.MULTILINE)
RAISED = re.compile(r"^(\w+(?:Error|Exception))$", re.MULTILINE)


def failure(cell, returncode, log, route_max_iter):
    """The LayoutError for an lclayout run that wrote no GDS, from its exit and its log."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    if ROUTE_LIMIT in text:
        return RouteLimit(f"{cell}: lclayout found no routing within {route_max_iter} iterations, see {log}")
    said = GAVE_UP.findall(text)
    if returncode == 1 and said:
        message = said[-1].strip()
        # an exception without a message, such as a failed assert, is named by its type
        raised = RAISED.findall(text)
        if message.endswith(":") and raised:
            message += f" {raised[-1]}"
        return Verdict(f"{cell}: lclayout exit 1, {message}, see {log}")
    return LayoutError(f"{cell}: lclayout failed (exit {returncode}), see {log}")


def lclayout_command(cell, spice, out_dir, settings, placement=None, tech=TECH):
    missing = [k for k in LCLAYOUT_KEYS if k not in settings]
    if missing:
        raise LayoutError(f"{cell}: sizes.toml [layout] lacks {missing}")
    program = Path(sys.executable).parent / "lclayout"
    if not program.is_file():
        raise LayoutError(f"{program}: lclayout is not installed beside this Python")
    return [str(program), "--cell", cell, "--netlist", str(spice), "--tech", str(tech),
            "--output-dir", str(out_dir), "--placer", settings["placer"],
            "--signal-router", settings["signal_router"],
            "--route-max-iter", str(settings["route_max_iter"]),
            "--place-max-candidates", str(settings["place_max_candidates"])] + (
                ["--placement-file", str(placement)] if placement else [])


def build_cell(cell, sizes_path=None, build=None, name=None, record_placement=False, tech=TECH):
    """Rebuild one cell into build/; returns the step times in seconds."""
    sizes_path = Path(sizes_path or ROOT / "cells" / cell / "sizes.toml")
    # lclayout runs in the cell's folder, so every path it gets must be absolute
    build = Path(build or ROOT / "build").resolve()
    name = name or cell
    work = build / "cells" / name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for folder in ("gds", "lef"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    times = {}

    start = time.perf_counter()
    sizes = netlist.load_sizes(sizes_path)
    cdl, spice = netlist.build(cell, sizes_path, work, tech)
    times["netlist"] = time.perf_counter() - start

    settings = sizes.get("layout", {})
    placement = None
    if record_placement:
        placement = work / "placement.json"
    elif "placement" in settings:
        committed = sizes_path.parent / settings["placement"]
        if not committed.is_file():
            raise LayoutError(f"{cell}: placement file {committed} is missing")
        placement = work / "placement.json"
        shutil.copyfile(committed, placement)
    command = lclayout_command(cell, spice, work, settings, placement, tech)
    env = dict(os.environ, PYTHONHASHSEED=str(settings["pythonhashseed"]))
    start = time.perf_counter()
    with open(work / "lclayout.log", "w") as log:
        result = proc.run(command, env=env, stdout=log, stderr=subprocess.STDOUT, cwd=work)
    times["lclayout"] = time.perf_counter() - start
    raw = work / f"{cell}.gds"
    if result.returncode != 0 or not raw.is_file():
        raise failure(cell, result.returncode, work / "lclayout.log", settings.get("route_max_iter"))

    start = time.perf_counter()
    topology = TOPOLOGIES[cell]
    signals = [p for p in topology.ports if p not in ("VDD", "VSS") + topology.supplies]
    gds = build / "gds" / f"{name}.gds"
    finish.finish(raw, cell, gds, signals, supply_pins=topology.supplies)
    lef = build / "lef" / f"{name}.lef"
    views.write_lef(gds, cell, lef)
    views.write_verilog(cell, work / f"{cell}.v")
    times["finish"] = time.perf_counter() - start
    (work / "times.json").write_text(json.dumps(times, indent=1) + "\n")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="rebuild cells from their sizes.toml")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--jobs", type=int, default=1, help="cells built at once")
    args = parser.parse_args(argv)
    cells = args.cells or sorted(p.parent.name for p in (ROOT / "cells").glob("*/sizes.toml"))
    # lclayout runs as a subprocess, so threads are enough to fill the cores
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for cell, times in zip(cells, pool.map(build_cell, cells)):
            print(f"{cell}: " + ", ".join(f"{k} {v:.1f} s" for k, v in times.items()))


if __name__ == "__main__":
    main()
