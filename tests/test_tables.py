from types import SimpleNamespace

from nimbleswing import tables


def _misses(text):
    return text.split("## Misses")[1]


def test_hand_agreement_just_past_the_bar():
    text = tables.hand_table([("tt", "inside", 1.099e-13, 1e-13), ("tt", "past", 1.101e-13, 1e-13),
                              ("ss", "under", 0.899e-13, 1e-13)], "make bench", "abc1234")
    misses = _misses(text)
    assert "past at tt" in misses and "under at ss" in misses
    assert "inside" not in misses


def test_a_cell_that_draws_nothing_is_a_miss():
    misses = _misses(tables.hand_table([("tt", "idle", 1e-16, -2e-17)], "make bench", "abc1234"))
    assert "idle at tt" in misses


def test_working_needs_every_bit_and_an_open_eye():
    good = dict(received=True, first_bit=True, swing=0.01)
    assert tables.working(SimpleNamespace(**good))
    for change in (dict(received=False), dict(first_bit=False), dict(swing=-0.01), dict(swing=0.0)):
        assert not tables.working(SimpleNamespace(**(good | change)))


def test_area_reads_the_lef_width():
    # sg13g2_buf_4 is eight 0.48 um sites wide in the kit's LEF, and so is lsdrv_lv_2 in ours
    assert tables.width_um("sg13g2_buf_4") == 3.84
    assert tables.width_um("lsdrv_lv_2") * tables.HEIGHT_UM == 3.84 * 3.78
