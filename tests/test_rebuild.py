import subprocess
import sys

import pytest

from conftest import CELLS
from nimbleswing import ROOT, layout, views


@pytest.mark.parametrize("cell", CELLS)
def test_two_rebuilds_are_identical(builds, cell):
    first, second = builds
    for kind in ("gds", "lef"):
        a = (first / kind / f"{cell}.{kind}").read_bytes()
        b = (second / kind / f"{cell}.{kind}").read_bytes()
        assert a == b, f"{cell}.{kind} differs between two rebuilds"


def test_lef_refuses_a_label_off_its_pin(builds, tmp_path):
    import klayout.db as db

    first, _ = builds
    layout_db = db.Layout()
    layout_db.read(str(first / "gds" / "lsdrv_ssd_2.gds"))
    cell = layout_db.cell("lsdrv_ssd_2")
    cell.shapes(layout_db.layer(8, 25)).insert(db.Text("A", db.Trans(db.Vector(-5000, -5000))))
    broken = tmp_path / "lsdrv_ssd_2.gds"
    layout_db.write(str(broken))
    with pytest.raises(views.ViewError):
        views.write_lef(broken, "lsdrv_ssd_2", tmp_path / "out.lef")


def _metal(gds, cell_name, spec):
    import klayout.db as db
    layout_db = db.Layout()
    layout_db.read(str(gds))
    index = layout_db.find_layer(*spec)
    return db.Region(layout_db.cell(cell_name).shapes(index)) if index is not None else db.Region()


@pytest.mark.parametrize("cell", CELLS)
def test_metal2_stays_inside_for_the_mirrored_row(builds, cell):
    # half of Mn.b inside every edge, so that a mirrored neighbour above or
    # below keeps the full spacing
    import klayout.db as db
    first, _ = builds
    metal2 = _metal(first / "gds" / f"{cell}.gds", cell, (10, 0))
    boundary = _metal(first / "gds" / f"{cell}.gds", cell, (189, 4)).bbox()
    assert (metal2 - db.Region(boundary.enlarged(-105, -105))).is_empty()


def test_supply_enters_on_a_metal2_pin(builds):
    first, _ = builds
    lef = (first / "lef" / "lsdrv_lv_2.lef").read_text()
    pin = lef[lef.index("  PIN VDDL"):lef.index("  END VDDL")]
    assert "USE POWER ;" in pin
    # the pin shape on 10/2 lies in the port's Metal2, beside the rest of VDDL's metal
    import klayout.db as db
    pin_shape = _metal(first / "gds" / "lsdrv_lv_2.gds", "lsdrv_lv_2", (10, 2))
    assert not pin_shape.is_empty()

    def rects(text):
        found = db.Region()
        for line in text.splitlines():
            if "RECT" in line:
                left, bottom, right, top = (round(float(v) * 1000) for v in line.split()[1:5])
                found.insert(db.Box(left, bottom, right, top))
        return found

    assert (pin_shape - rects(pin[pin.index("LAYER Metal2 ;"):])).is_empty()
    obs = lef[lef.index("  OBS"):]
    obs_metal2 = obs[obs.index("LAYER Metal2 ;"):] if "LAYER Metal2 ;" in obs else ""
    assert (rects(obs_metal2) & pin_shape).is_empty()


def test_missing_sizes_file_stops_the_build(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.build_cell("lsdrv_ssd_2", sizes_path=tmp_path / "sizes.toml", build=tmp_path)


def test_template_matches_the_kit():
    result = subprocess.run([sys.executable, str(ROOT / "tech" / "measure_kit.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
