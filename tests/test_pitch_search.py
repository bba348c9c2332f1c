import klayout.db as db
import klayout.rdb as rdb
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


def test_drc_counts_by_rule(tmp_path):
    report = rdb.ReportDatabase("drc")
    cell = report.create_cell("top")
    for name, count in (("Gat.d", 2), ("M1.b", 1), ("Act.b", 0)):
        category = report.create_category(name)
        for index in range(count):
            item = report.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(db.DBox(0, 0, index + 1, 1))
    path = tmp_path / "top_full.lyrdb"
    report.save(str(path))
    assert pitch_search.read_drc(path) == {"Gat.d": 2, "M1.b": 1}


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(pitch_search.SearchError):
        pitch_search.read_drc(tmp_path / "none.lyrdb")
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories><category>\n")
    with pytest.raises(Exception):
        pitch_search.read_drc(garbled)
