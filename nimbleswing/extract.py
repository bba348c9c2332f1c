"""Extracted netlists from `signoff extract`, each run in a folder of its own."""

import json
import shutil
import subprocess
from pathlib import Path

from . import ROOT

LIMITS = ROOT / "signoff" / "lowswing.limits.toml"


class ExtractError(RuntimeError):
    pass


def extract(cells, work, layout="build/gds/{cell}.gds", schematic="cells/{cell}/{cell}.cdl",
            signoff="signoff", timeout=600):
    """Extract CELLS into WORK/build/extracted and return {cell: path}.

    signoff writes build/extracted/CELL.spice under the folder it runs in, so
    every caller gets a project root of its own in WORK, with a configuration
    whose layout and schematic patterns point back at absolute paths.
    """
    work = Path(work).resolve()
    (work / "signoff").mkdir(parents=True, exist_ok=True)
    shutil.copy(LIMITS, work / "signoff" / LIMITS.name)
    ours = [cell for cell in cells if not cell.startswith("sg13g2_")]
    config = work / "signoff" / "extract.toml"
    config.write_text(
        f'include = "signoff/{LIMITS.name}"\n'
        "[library]\n"
        f"cells = {json.dumps(ours)}\n"
        f'layout = "{_absolute(layout)}"\n'
        f'schematic = "{_absolute(schematic)}"\n')
    done = subprocess.run([signoff, "extract", "signoff/extract.toml", *cells], cwd=work,
                          capture_output=True, text=True, timeout=timeout)
    paths = {cell: work / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if done.returncode != 0 or missing:
        raise ExtractError(f"signoff extract failed for {missing or cells} in {work}:\n"
                           f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return paths


def _absolute(pattern):
    path = Path(pattern)
    return str(path if path.is_absolute() else ROOT / path)
