import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# pitch_search and sg13g2_rules
sys.path.insert(0, str(ROOT / "tech"))

from concurrent.futures import ThreadPoolExecutor

import pytest

CELLS = ["lsdrv_ssd_2", "lsrx_slc_1", "lsdrv_lv_2", "lsrx_pdiff_1"]


@pytest.fixture(scope="session")
def builds(tmp_path_factory):
    """Every cell built twice from its committed sources, outside build/."""
    from nimbleswing import layout

    first = tmp_path_factory.mktemp("first")
    second = tmp_path_factory.mktemp("second")
    # lclayout runs as a subprocess, so two threads keep two cores busy
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(layout.build_cell, cell, build=build) for cell in CELLS for build in (first, second)]
        for job in jobs:
            job.result()
    return first, second
