"""Extracted netlists from `signoff extract`, each run in a folder of its own."""

import json
import re
import shutil
import subprocess
from pathlib import Path

from . import ROOT, proc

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
    # a netlist left by an earlier run in a reused folder must not pass for this one
    paths = {cell: work / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    for path in paths.values():
        path.unlink(missing_ok=True)
    try:
        done = proc.run([signoff, "extract", "signoff/extract.toml", *cells], cwd=work,
                        capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"signoff extract ran past {timeout} s in {work}") from None
    missing = [cell for cell, path in paths.items() if not _defines(path, cell)]
    if done.returncode != 0 or missing:
        raise ExtractError(f"signoff extract failed for {missing or cells} in {work}:\n"
                           f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return paths


def _defines(path, cell):
    """True when PATH is a netlist that holds a .subckt of CELL."""
    if not path.is_file():
        return False
    pattern = rf"^\.subckt\s+{re.escape(cell)}\s"
    return re.search(pattern, path.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE) is not None


def _absolute(pattern):
    path = Path(pattern)
    return str(path if path.is_absolute() else ROOT / path)
