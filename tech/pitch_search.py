"""Build cells at trial gate pitches and run the kit's DRC on each.

Run: .venv/bin/python tech/pitch_search.py --pitch 510 570 720 --jobs 6
"""

import argparse
import re
import shutil
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from nimbleswing.drc import run_drc  # noqa: E402

OUT = ROOT / "build" / "pitch_search"
CELLS = ["lsdrv_ssd_2", "lsrx_slc_1"]


class SearchError(RuntimeError):
    pass


def _setting(text, name, value):
    text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
    if count != 1:
        raise SearchError(f"sg13g2_lclayout.py has no single '{name} = ...' line")
    return text


def variant_tech(pitch, folder):
    """A copy of the technology file at another gate pitch, in nm."""
    text = _setting((HERE / "sg13g2_lclayout.py").read_text(), "unit_cell_width", pitch)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sg13g2_lclayout.py").write_text(text)
    shutil.copyfile(HERE / "sg13g2_rules.py", folder / "sg13g2_rules.py")
    return folder / "sg13g2_lclayout.py"


def trial(pitch, cell, placement):
    """One cell at one pitch: its width in um and DRC counts, or why it failed."""
    from nimbleswing import layout

    folder = OUT / str(pitch)
    tech = variant_tech(pitch, folder / "tech")
    sizes = ROOT / "cells" / cell / "sizes.toml"
    build = folder / placement
    try:
        layout.build_cell(cell, sizes_path=sizes, build=build, tech=tech,
                          record_placement=placement == "placer")
    except Exception as error:  # every failure is a row of the table
        first = str(error).splitlines()[0]
        return {"pitch": pitch, "cell": cell, "placement": placement, "width": None,
                "result": f"{type(error).__name__}: {first}"}
    gds = build / "gds" / f"{cell}.gds"
    import klayout.db as db

    shapes = db.Layout()
    shapes.read(str(gds))
    width = shapes.top_cell().bbox_per_layer(shapes.layer(189, 4)).width() / 1000
    counts = run_drc(gds, cell, build / f"drc_{cell}")
    result = "clean" if not counts else ", ".join(f"{k} {v}" for k, v in sorted(counts.items()))
    return {"pitch": pitch, "cell": cell, "placement": placement, "width": width, "result": result}


def safe_trial(args):
    try:
        return trial(*args)
    except Exception:
        return {"pitch": args[0], "cell": args[1], "placement": args[2], "width": None,
                "result": "crash: " + traceback.format_exc().splitlines()[-1]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="trial gate pitches for the lclayout technology file")
    parser.add_argument("--pitch", type=int, nargs="+", required=True, help="gate pitches in nm")
    parser.add_argument("--cells", nargs="+", default=CELLS)
    parser.add_argument("--placement", choices=["committed", "placer"], default="committed",
                        help="the cell's placement.json, or a new one from lclayout's placer")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    jobs = [(pitch, cell, args.placement) for pitch in args.pitch for cell in args.cells]
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(safe_trial, jobs))
    print("| pitch (um) | cell | placement | width (um) | result |")
    print("|---|---|---|---|---|")
    for row in rows:
        width = "" if row["width"] is None else f"{row['width']:.2f}"
        print(f"| {row['pitch'] / 1000:.2f} | {row['cell']} | {row['placement']} | {width} | {row['result']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
