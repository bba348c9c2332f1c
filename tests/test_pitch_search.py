import pytest

import pitch_search


def test_variant_sets_the_pitch_and_keeps_the_rules(tmp_path):
    tech = pitch_search.variant_tech(540, tmp_path)
    text = tech.read_text()
    assert "\nunit_cell_width = 540\n" in text
    assert (tmp_path / "sg13g2_rules.py").is_file()


def test_setting_needs_exactly_one_line():
    with pytest.raises(pitch_search.SearchError):
        pitch_search._setting("unit_cell_height = 3780\n", "unit_cell_width", 510)
    with pytest.raises(pitch_search.SearchError):
        pitch_search._setting("unit_cell_width = 1\nunit_cell_width = 2\n", "unit_cell_width", 510)
