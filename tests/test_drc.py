import klayout.db as db
import klayout.rdb as rdb
import pytest

from nimbleswing import drc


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
    assert drc.read_drc(path) == {"Gat.d": 2, "M1.b": 1}


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(drc.DrcError):
        drc.read_drc(tmp_path / "none.lyrdb")
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><categories><category>\n")
    with pytest.raises(Exception):
        drc.read_drc(garbled)


def test_a_run_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(drc.DrcError):
        drc.run_drc(tmp_path / "cell.gds", "cell", tmp_path / "drc")
