import sys
from pathlib import Path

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


FAKE = '''import os, subprocess, sys
import time

import klayout.db as db
import klayout.rdb as rdb
args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if "=" in a)
os.makedirs(args["run_dir"])
open(os.path.join(args["run_dir"], "argv.txt"), "w").write(" ".join(sys.argv[1:]))
print(os.environ.get("FAKE_LOG", ""))
if os.environ.get("FAKE_HANG"):
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(60)"])
    open(os.path.join(args["run_dir"], "child.pid"), "w").write(str(child.pid))
    time.sleep(60)
if os.environ.get("FAKE_REPORT", "1") == "1":
    report = rdb.ReportDatabase("drc")
    cell = report.create_cell("top")
    category = report.create_category("M1.b")
    for index in range(int(os.environ.get("FAKE_COUNT", "0"))):
        item = report.create_item(cell.rdb_id(), category.rdb_id())
        item.add_value(db.DBox(0, 0, 1, 1))
    report.save(os.path.join(args["run_dir"], "top_full.lyrdb"))
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
'''


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    script = tmp_path / "kit" / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    script.parent.mkdir(parents=True)
    script.write_text(FAKE)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    return tmp_path


@pytest.mark.parametrize("code, count, found", [(0, 0, {}), (1, 2, {"M1.b": 2}), (1, 1, {"M1.b": 1})])
def test_run_drc_reads_the_report_and_asks_for_every_rule_but_density(fake_kit, monkeypatch, code, count, found):
    monkeypatch.setenv("FAKE_EXIT", str(code))
    monkeypatch.setenv("FAKE_COUNT", str(count))
    counts = drc.run_drc(fake_kit / "cell.gds", "cell", fake_kit / "drc")
    assert counts == found
    argv = (fake_kit / "drc" / "argv.txt").read_text().split()
    # one process and one klayout thread
    assert {"--no_density", "--antenna", "--mp=1", "--density_thr=1", "--topcell=cell"} <= set(argv)


@pytest.mark.parametrize("code, count, report, log", [
    (1, 0, "1", ""),           # violations claimed, none in the report
    (0, 1, "1", ""),           # a clean exit with violations in the report
    (2, 0, "1", ""),           # a crash
    (0, 0, "0", ""),           # no report
    (0, 0, "1", "main generated an exception: boom"),
])
def test_run_drc_that_cannot_be_trusted_fails(fake_kit, monkeypatch, code, count, report, log):
    for name, value in (("FAKE_EXIT", code), ("FAKE_COUNT", count), ("FAKE_REPORT", report), ("FAKE_LOG", log)):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(drc.DrcError):
        drc.run_drc(fake_kit / "cell.gds", "cell", fake_kit / "drc")


def test_a_run_past_its_time_fails_and_ends_its_children(fake_kit, monkeypatch):
    monkeypatch.setenv("FAKE_HANG", "1")
    with pytest.raises(drc.DrcError, match="ran past 2 s"):
        drc.run_drc(fake_kit / "cell.gds", "cell", fake_kit / "drc", timeout=2)
    child = int((fake_kit / "drc" / "child.pid").read_text())
    assert gone_after(child, 5.0), f"the child {child} of the timed-out run is still there"


def gone_after(pid, seconds):
    """True once PID has ended (a zombie counts as ended) within SECONDS."""
    import time

    for _ in range(int(seconds * 10)):
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except FileNotFoundError:
            return True
        if state == "Z":
            return True
        time.sleep(0.1)
    return False
