"""Points of the layout yield whose failures are listed in signoff/pending, each laid out again."""

from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from nimbleswing import ROOT, extract, finish, layout_yield, loop

from test_loop_candidate import devices, expected_devices

# (cell, widths as in runs/loop/yield.md, point); each is laid out with the
# loop's first attempt: the committed placement and seed of each cell
CASES = {
    "gat_b": ("lsdrv_lv_2", (1.58, 1.58, 1.48), "p000"),
    "gatd_contact": ("lsdrv_lv_2", (1.39, 2.20, 1.44), "p001"),
    "supply_track": ("lsdrv_lv_2", (1.22, 1.46, 1.28), "p010"),
    "gate_cut": ("lsrx_slc_1", (0.67, 0.54, 0.50, 1.18), "p008"),
    "receiver": ("lsrx_pdiff_1", (2.04, 0.68, 0.84, 0.73), "p000"),
}


@pytest.fixture(scope="module")
def laid_out(tmp_path_factory):
    """Each case laid out, finished and checked as the yield does, two at a time."""
    work = tmp_path_factory.mktemp("cases")

    def one(name):
        cell, vector, ident = CASES[name]
        folder = work / name
        cells = ROOT / "cells" / cell
        record = layout_yield.run_point(cell, ident, vector, folder, cells / "ranges.toml", cells / "sizes.toml")
        return name, (record, folder)

    # the receiver takes longest, so it starts first
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, ["receiver", "gat_b", "gatd_contact", "supply_track", "gate_cut"]))


def test_the_cases_are_points_of_the_yield_draw():
    for cell, vector, ident in CASES.values():
        drawn = dict(layout_yield.points(loop.load_ranges(cell), 32))
        assert tuple(drawn[ident]) == vector


def _poly_spacing_errors(gds, cell):
    shapes = db.Layout()
    shapes.read(str(gds))
    poly = db.Region(shapes.cell(cell).shapes(shapes.layer(*finish.GATPOLY))).merged()
    return poly.space_check(finish.RULES["Gat.b"], False, db.Metrics.Euclidian)


@pytest.mark.xfail(strict=True, reason="listed miss nimble:layout:gat_b in signoff/pending: lclayout spaces a poly "
                                       "contact from other layers only, so its pad comes 0.04 um from the gate beside it")
def test_a_poly_contact_keeps_gat_b_from_the_gate_beside_it(laid_out):
    record, folder = laid_out["gat_b"]
    assert "error" not in record["attempt"], record["attempt"]
    # run_drc.py marked Gat.b between the pad's left edge at x = 1.125 um and the gate's right edge at 1.085 um
    errors = _poly_spacing_errors(folder / "gds" / "lsdrv_lv_2__p000.gds", "lsdrv_lv_2__p000")
    assert errors.count() == 0, [str(pair) for pair in errors.each()]


def test_a_gat_d_cut_beside_a_contact_finishes_clean(laid_out):
    # before the contact could slide, finish.py stopped here with the contact's Cnt.c
    record, _ = laid_out["gatd_contact"]
    assert record["attempt"].get("drc") == {}, record["attempt"]


@pytest.mark.xfail(strict=True, reason="listed miss nimble:layout:finish:gate_cut in signoff/pending: the cut that "
                                       "brings a diffusion step to Gat.d overlaps a gate")
def test_a_gat_d_cut_that_would_narrow_a_gate_finishes(laid_out):
    record, _ = laid_out["gate_cut"]
    assert not record["attempt"].get("error", "").startswith("FinishError"), record["attempt"]


@pytest.mark.xfail(strict=True, reason="listed miss nimble:layout:finish:supply_track in signoff/pending: "
                                       "lclayout's Metal1 and Metal2 leave VDDL no Metal2 track with a via site")
def test_vddl_finds_a_metal2_track(laid_out):
    record, _ = laid_out["supply_track"]
    assert not record["attempt"].get("error", "").startswith("FinishError"), record["attempt"]


@pytest.mark.xfail(strict=True, reason="listed miss nimble:yield:lsrx_pdiff_1 in signoff/pending: away from its "
                                       "committed widths lclayout finds no routing of the receiver within 40 iterations")
def test_a_receiver_at_other_widths_lays_out_clean_and_carries_them(laid_out, tmp_path):
    record, folder = laid_out["receiver"]
    attempt = record["attempt"]
    assert attempt.get("drc") == {} and attempt.get("unreachable") == {}, attempt
    name = "lsrx_pdiff_1__p000"
    extracted = extract.extract([name], tmp_path, layout=str(folder / "gds" / "{cell}.gds"),
                                schematic=str(folder / "{cell}.cdl"))[name]
    assert devices(extracted.read_text(), name) == expected_devices(CASES["receiver"][1], "lsrx_pdiff_1")
