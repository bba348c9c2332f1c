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


@pytest.fixture(scope="session")
def netlists(builds, tmp_path_factory):
    from nimbleswing import benchmark, extract

    first, _ = builds
    return extract.extract(["lsdrv_lv_2", "lsrx_pdiff_1", "lsdrv_ssd_2", benchmark.REFERENCE],
                           tmp_path_factory.mktemp("extract"),
                           layout=str(first / "gds" / "{cell}.gds"),
                           schematic=str(first / "cells" / "{cell}" / "{cell}.cdl"))


@pytest.fixture(scope="session")
def pdiff_folder(netlists, tmp_path_factory):
    """The PDIFF pair's bench run at tt and 1.0 pF."""
    from nimbleswing import bench, benchmark

    pair = benchmark.PAIRS["pdiff"]
    return bench.run_corner(pair, benchmark.corners()["tt"], [netlists[cell] for cell in pair.cells],
                            tmp_path_factory.mktemp("pdiff"), loads=(1.0,))


@pytest.fixture(scope="session")
def pdiff(pdiff_folder):
    from nimbleswing import bench, benchmark, measure

    pair = benchmark.PAIRS["pdiff"]
    result = measure.measure_run(measure.read_wrdata(pdiff_folder / "bench_1p0.txt"), pair, 1.0)
    charges, hand = bench.hand_run(pdiff_folder, pair, result, benchmark.corners()["tt"])
    return result, charges, hand
