import csv
import importlib.util

import pytest

from nimbleswing import ROOT, benchmark, netlist

SPEC = importlib.util.spec_from_file_location("ssdlc_options", ROOT / "benches" / "study" / "ssdlc_options.py")
options = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(options)


def test_pattern_is_the_benchmark_pattern():
    for idle in (0, 1):
        assert options.pattern(idle) == benchmark.pattern(idle)


def test_a_stack_chains_its_segments():
    rows = options.mos("n1", "nb", "xb", "VSS", "VSS", "nmos", 0.3, 3)
    assert [row.split()[1:4] for row in rows] == [["nb", "xb", "n1_1"], ["n1_1", "xb", "n1_2"],
                                                   ["n1_2", "xb", "VSS"]]


def test_the_chosen_receiver_is_where_the_sizing_loop_started():
    rows = options.receiver(options.CHOSEN)
    assert sum("sg13_lv_pmos w=0.5u" in row and " A " in row for row in rows) == 2
    assert sum("sg13_lv_nmos w=0.3u" in row and " A " in row for row in rows) == 2
    # the loop's c000 holds the widths drawn after this study, and the loop
    # moved only the widths, so the first stage keeps its two segments
    with (ROOT / "runs" / "loop" / "lsrx_slc_1.csv").open() as handle:
        start = next(row for row in csv.DictReader(handle) if row["id"] == "c000")
    assert (float(start["MP2_um"]), float(start["MN2_um"])) == (0.50, 0.30)
    committed = netlist.load_sizes(ROOT / "cells" / "lsrx_slc_1" / "sizes.toml")["devices"]
    assert committed["MP2"]["l"] == 0.26 and committed["MN2"]["l"] == 0.26


def test_the_own_well_puts_the_pmos_follower_body_on_y():
    shared = [row for row in options.driver(options.DRIVER) if row.startswith("xpf")]
    own = [row for row in options.driver(options.DRIVER, own_well=True) if row.startswith("xpf")]
    assert shared[0].split()[4] == "VDD" and own[0].split()[4] == "Y"


def test_a_missing_figure_stops_the_study():
    with pytest.raises(SystemExit):
        options.figure("rising = 1.0\n", "falling")


def test_a_garbled_figure_stops_the_study():
    with pytest.raises(ValueError):
        options.figure("rising = n/a\n", "rising")
