"""The kit's run_drc.py on one cell, every rule but the density rules."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import proc


class DrcError(RuntimeError):
    pass


def read_drc(lyrdb):
    """Violation counts by rule from a run_drc.py report."""
    import klayout.rdb as rdb

    if not Path(lyrdb).is_file():
        raise DrcError(f"{lyrdb}: no DRC report")
    report = rdb.ReportDatabase("drc")
    report.load(str(lyrdb))
    counts = {}
    for category in report.each_category():
        if category.num_items():
            counts[category.name()] = category.num_items()
    return counts


def kit_script():
    """The kit's run_drc.py under PDK_ROOT, which may be missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrcError("PDK_ROOT must be set")
    return Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def run_drc(gds, cell, folder, timeout=900):
    """Counts by rule for CELL in GDS; the run's files go to FOLDER, its log beside it."""
    root = os.environ.get("PDK_ROOT")
    python = os.environ.get("PYTHON_EXE")
    if not root or not python:
        raise DrcError("PDK_ROOT and PYTHON_EXE must be set")
    script = kit_script()
    if not script.is_file():
        raise DrcError(f"{script}: missing")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    # run_drc.py makes only the last folder of the path
    folder.parent.mkdir(parents=True, exist_ok=True)
    # One process: in its parallel mode run_drc.py logs a rule table that crashed and
    # still exits 0 with the other tables' report. Its --density_thr sets klayout's
    # threads for every table, and it is the core count unless given.
    command = [python, str(script), f"--path={gds}", f"--topcell={cell}", "--no_density", "--antenna",
               "--mp=1", "--density_thr=1", f"--run_dir={folder}"]
    log = folder.parent / f"{cell}.drc.txt"
    with open(log, "w") as handle:
        try:
            done = proc.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise DrcError(f"run_drc.py ran past {timeout} s, see {log}") from None
    # run_drc.py exits 1 when it finds violations, and 0 on a clean cell
    reports = sorted(folder.glob("*_full.lyrdb"))
    if done.returncode not in (0, 1) or len(reports) != 1:
        raise DrcError(f"run_drc.py exit {done.returncode} with {len(reports)} *_full.lyrdb in {folder}, see {log}")
    if "generated an exception" in log.read_text(errors="replace"):
        raise DrcError(f"a rule table of run_drc.py crashed, see {log}")
    counts = read_drc(reports[0])
    if bool(counts) != (done.returncode == 1):
        raise DrcError(f"run_drc.py exit {done.returncode} disagrees with its report of {len(counts)} rules, see {log}")
    return counts


if __name__ == "__main__":
    print(run_drc(sys.argv[1], sys.argv[2], Path(sys.argv[3])))
