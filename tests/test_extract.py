import pytest

from nimbleswing import extract

STUB = """#!/bin/sh
# stands in for signoff: writes {what} for every cell named after the configuration
mkdir -p build/extracted
shift 2
for cell in "$@"; do {write}; done
"""


def _stub(tmp_path, what, write):
    path = tmp_path / "stub"
    path.write_text(STUB.format(what=what, write=write))
    path.chmod(0o755)
    return str(path)


def test_a_netlist_left_by_an_earlier_run_fails(tmp_path):
    work = tmp_path / "work"
    (work / "build" / "extracted").mkdir(parents=True)
    (work / "build" / "extracted" / "lsdrv_lv_2.spice").write_text(".subckt lsdrv_lv_2 A Y\n.ends\n")
    with pytest.raises(extract.ExtractError):
        extract.extract(["lsdrv_lv_2"], work, signoff=_stub(tmp_path, "nothing", "true"))


def test_a_netlist_without_the_cell_fails(tmp_path):
    stub = _stub(tmp_path, "an empty file", 'echo "* empty" > build/extracted/$cell.spice')
    with pytest.raises(extract.ExtractError):
        extract.extract(["lsdrv_lv_2"], tmp_path / "work", signoff=stub)


def test_a_fresh_netlist_of_every_cell_passes(tmp_path):
    stub = _stub(tmp_path, "a subcircuit", 'printf ".SUBCKT $cell A Y\\n.ENDS\\n" > build/extracted/$cell.spice')
    paths = extract.extract(["lsdrv_lv_2", "lsrx_pdiff_1"], tmp_path / "work", signoff=stub)
    assert sorted(paths) == ["lsdrv_lv_2", "lsrx_pdiff_1"]
