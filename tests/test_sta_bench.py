import numpy as np
import pytest

from nimbleswing import ROOT, benchmark, measure, stacheck

LIBRARY = ROOT / "lib" / "lowswing_tt.lib"
PDIFF = benchmark.PAIRS["pdiff"]

ANNOTATION = """annotation
Found 4 unannotated drivers.
 clk
 in
 inv/Y
 rx/Q
Found 0 partially unannotated drivers.
"""

PATH = """path {edge}
Startpoint: in (input port clocked by bench)
Endpoint: rx (rising edge-triggered flip-flop)
Path Group: unconstrained
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000 {start} input external delay
   0.0000    0.0000 {start} in (in)
   0.0000    0.0000 {start} inv/A (sg13g2_inv_1)
   0.0363    0.0363 {end} inv/Y (sg13g2_inv_1)
   0.0000    0.0363 {end} drv/A (lsdrv_lv_2)
   0.5000    0.5363 {end} drv/Y (lsdrv_lv_2)
   0.3554    {arrival} {end} rx/D (lsrx_pdiff_1)
             {arrival}   data arrival time
-------------------------------------------------------------
(Path is unconstrained)

"""


def report(rise_arrival, fall_arrival):
    return (ANNOTATION + PATH.format(edge="rise", start="^", end="v", arrival=rise_arrival)
            + PATH.format(edge="fall", start="v", end="^", arrival=fall_arrival))


# OpenSTA's report

def test_arrivals_keep_their_edges_in_both_orders():
    first = stacheck.parse_report(report("0.8917", "1.1209"), "rx/D")
    assert first["rise"][0] == "fall" and first["fall"][0] == "rise"
    assert first["rise"][1] * 1e9 == pytest.approx(0.8917, abs=1e-9)
    assert first["fall"][1] * 1e9 == pytest.approx(1.1209, abs=1e-9)
    second = stacheck.parse_report(report("1.1209", "0.8917"), "rx/D")
    assert second["rise"][1] * 1e9 == pytest.approx(1.1209, abs=1e-9)
    assert second["fall"][1] * 1e9 == pytest.approx(0.8917, abs=1e-9)


def test_a_missing_arrival_line_fails():
    text = report("0.8917", "1.1209")
    lines = text.splitlines()
    dropped = next(index for index, line in enumerate(lines) if line.endswith("rx/D (lsrx_pdiff_1)"))
    with pytest.raises(stacheck.StaCheckError, match="0 lines for rx/D"):
        stacheck.parse_report("\n".join(lines[:dropped] + lines[dropped + 1:]), "rx/D")


def test_a_garbled_arrival_line_fails():
    with pytest.raises(stacheck.StaCheckError, match="cannot read"):
        stacheck.parse_report(report("0.89x7", "1.1209"), "rx/D")


def test_a_missing_path_fails():
    text = report("0.8917", "1.1209")
    with pytest.raises(stacheck.StaCheckError, match="no fall path"):
        stacheck.parse_report(text[:text.index("path fall")], "rx/D")


def test_a_path_from_the_wrong_edge_fails():
    text = (ANNOTATION + PATH.format(edge="rise", start="v", end="^", arrival="1.1209")
            + PATH.format(edge="fall", start="v", end="^", arrival="1.1209"))
    with pytest.raises(stacheck.StaCheckError, match="rise path starts with a fall edge"):
        stacheck.parse_report(text, "rx/D")


def test_an_unannotated_wire_fails():
    text = report("0.8917", "1.1209").replace(" rx/Q\n", " drv/Y\n")
    with pytest.raises(stacheck.StaCheckError, match="without parasitics"):
        stacheck.parse_report(text, "rx/D")


def test_a_warning_fails():
    text = "Warning: line.spef line 18, pin rx:D not found.\n" + report("0.8917", "1.1209")
    with pytest.raises(stacheck.StaCheckError, match="not found"):
        stacheck.parse_report(text, "rx/D")


def test_a_missing_tool_or_library_fails(tmp_path):
    with pytest.raises(stacheck.StaCheckError, match="missing"):
        stacheck.run_sta(PDIFF, tmp_path / "none.lib")
    (tmp_path / "empty.lib").write_text("")
    with pytest.raises(stacheck.StaCheckError, match="not found"):
        stacheck.run_sta(PDIFF, tmp_path / "empty.lib", work=tmp_path / "sta", command=str(tmp_path / "no_sta"))


def test_the_wire_as_spef():
    text = stacheck.spef(PDIFF, 1.0)
    _, resistance = benchmark.wire(1e-12)
    caps = [float(line.split()[2]) for line in text.split("*CAP\n")[1].split("*RES")[0].splitlines()]
    assert caps == pytest.approx([1 / 6, 1 / 3, 1 / 3, 1 / 6], rel=1e-5, abs=0)
    ohms = [float(line.split()[3]) for line in text.split("*RES\n")[1].split("*END")[0].splitlines()]
    assert ohms == pytest.approx([resistance / 3] * 3, rel=1e-5, abs=0)
    assert "*I rx:D I" in text


# the bench's crossings

def waves(rise_delay, fall_delay, inverted=False):
    """Copy l of the bench over the last period: the input's edges and the far end's, 0 to VDDL."""
    tbit = PDIFF.bit_time(1.0)
    first, last = benchmark.last_period()
    time = np.linspace((first - 1) * tbit, (last + 1) * tbit, 4001)
    # the source falls at the first slot of the period, so A and the far end rise
    source = np.interp(time, [first * tbit - 50e-12, first * tbit + 50e-12, last * tbit - 50e-12,
                              last * tbit + 50e-12], [1.2, 0, 0, 1.2])
    rise_at, fall_at = first * tbit + rise_delay, last * tbit + fall_delay
    far = np.interp(time, [rise_at - 0.2e-9, rise_at + 0.2e-9, fall_at - 0.2e-9, fall_at + 0.2e-9],
                    [0, 0.3, 0.3, 0])
    if inverted:
        far = 0.3 - far
    columns = {"v(l_in)": source, "v(l_far)": far, "v(l_vout)": np.full_like(time, 1.2),
               "v(l_dvddl)": np.full_like(time, 0.3)}
    return measure.Waves(time, columns)


def test_bench_edges_in_both_orders():
    first = stacheck.bench_edges(waves(1.12e-9, 0.89e-9), PDIFF)
    assert first["fall"][0] == "rise" and first["rise"][0] == "fall"
    assert first["fall"][1] * 1e9 == pytest.approx(1.12, rel=1e-3, abs=0)
    assert first["rise"][1] * 1e9 == pytest.approx(0.89, rel=1e-3, abs=0)
    second = stacheck.bench_edges(waves(0.89e-9, 1.12e-9), PDIFF)
    assert second["fall"][1] * 1e9 == pytest.approx(0.89, rel=1e-3, abs=0)
    assert second["rise"][1] * 1e9 == pytest.approx(1.12, rel=1e-3, abs=0)


def test_an_inverting_line_shows_as_swapped_edges():
    spice = stacheck.bench_edges(waves(1.0e-9, 1.0e-9, inverted=True), PDIFF)
    sta = {"rise": ("fall", 1.0e-9), "fall": ("rise", 1.0e-9)}
    assert spice["rise"][0] == "rise"
    assert not any(row.agrees for row in stacheck.compare(sta, spice))


def test_a_far_end_that_stays_short_of_the_middle_fails():
    short = waves(1.0e-9, 1.0e-9)
    short.columns["v(l_far)"] = short.columns["v(l_far)"] * 0.4
    with pytest.raises(stacheck.StaCheckError, match="does not cross"):
        stacheck.bench_edges(short, PDIFF)


# the 10% limit

def test_the_limit_just_inside_and_just_past():
    spice = {"rise": ("fall", 1.0e-9), "fall": ("rise", 2.0e-9)}
    for factor, agrees in ((1.099, True), (1.101, False), (0.901, True), (0.899, False)):
        sta = {"rise": ("fall", factor * 1.0e-9), "fall": ("rise", factor * 2.0e-9)}
        assert [row.agrees for row in stacheck.compare(sta, spice)] == [agrees, agrees], factor


def test_one_edge_past_the_limit_fails_in_both_orders():
    spice = {"rise": ("fall", 1.0e-9), "fall": ("rise", 2.0e-9)}
    late_rise = stacheck.compare({"rise": ("fall", 1.2e-9), "fall": ("rise", 2.0e-9)}, spice)
    late_fall = stacheck.compare({"rise": ("fall", 1.0e-9), "fall": ("rise", 2.4e-9)}, spice)
    assert [row.agrees for row in late_rise] == [False, True]
    assert [row.agrees for row in late_fall] == [True, False]


def test_swapped_values_fail():
    spice = {"rise": ("fall", 0.89e-9), "fall": ("rise", 1.12e-9)}
    sta = {"rise": ("fall", 1.12e-9), "fall": ("rise", 0.89e-9)}
    assert not any(row.agrees for row in stacheck.compare(sta, spice))


def test_a_missing_edge_fails():
    spice = {"rise": ("fall", 1.0e-9), "fall": ("rise", 2.0e-9)}
    with pytest.raises(stacheck.StaCheckError, match="no fall edge from OpenSTA"):
        stacheck.compare({"rise": ("fall", 1.0e-9)}, spice)


# OpenSTA on the PDIFF line against the bench run

def _against_the_bench(pdiff_folder, work, calculator):
    spice = stacheck.bench_folder_edges(pdiff_folder, PDIFF, 1.0)
    # the two edges differ by more than the limit, so a swap would show
    rise, fall = spice["fall"][1], spice["rise"][1]
    assert abs(rise - fall) > stacheck.LIMIT * min(rise, fall), spice
    rows = stacheck.compare(stacheck.run_sta(PDIFF, LIBRARY, 1.0, work=work, calculator=calculator), spice)
    assert all(row.agrees for row in rows), "\n".join(str(row) for row in rows)


def test_sta_arrival_at_d_against_the_bench(pdiff_folder, tmp_path):
    # arnoldi reduces the wire's RC network by its moments, as the block's timing must
    _against_the_bench(pdiff_folder, tmp_path, "arnoldi")


@pytest.mark.xfail(strict=True, reason="listed miss nimble:sta:default_calculator in signoff/pending: "
                   "OpenSTA's default dmp_ceff_elmore puts D's rise 13.5% early on the 1.0 pF wire")
def test_sta_arrival_at_d_with_the_default_calculator(pdiff_folder, tmp_path):
    _against_the_bench(pdiff_folder, tmp_path, None)
