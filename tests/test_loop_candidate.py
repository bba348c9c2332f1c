"""One candidate of lsrx_slc_1 through every step of the loop, from an empty loop folder."""

import csv
import json
from pathlib import Path

import pytest

from nimbleswing import extract, loop, netlist

CELL = "lsrx_slc_1"
# r001 of the loop run at efc2898, which scored there: no committed width
OTHER = (0.92, 0.67, 0.63, 1.04)


@pytest.fixture(scope="module")
def ran(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    results = loop.run(CELL, 1, jobs=1, build=folder / "build", runs_dir=folder / "runs",
                       cells_dir=folder / "cells", command="pytest tests/test_loop_candidate.py")
    return folder, results


def test_the_candidate_is_scored_and_reported(ran):
    folder, results = ran
    # a count of one runs the committed widths
    assert [r["id"] for r in results] == ["c000"]
    result = results[0]
    assert result["status"] == "scored", result.get("reason")
    # the committed cell works, so it passes the screen and runs both corners
    assert set(result["runs"]) == {"screen", "tt", "ss"} and result["works"]
    assert [len(result["runs"][label]["loads"]) for label in ("screen", "tt", "ss")] == [1, 3, 3]
    assert result["attempts"] == [{"placement": "committed placement", "seed": result["seed"], "drc": {},
                                   "unreachable": {}}]
    for name in (f"{CELL}.md", f"{CELL}.csv", f"{CELL}.dropped.md", f"{CELL}.png"):
        assert (folder / "runs" / name).is_file()
    times = result["times"]
    for step in ("netlist", "lclayout", "finish", "drc", "pinaccess", "extract", "screen", "tt", "ss"):
        assert times[step] > 0


def test_the_only_working_candidate_is_chosen_and_adopted(ran):
    folder, results = ran
    figures = results[0]["figures"]
    assert set(figures) == set(loop.FIGURES) and all(value > 0 for value in figures.values())
    assert "c000 (chosen)" in (folder / "runs" / f"{CELL}.md").read_text()
    adopted = loop.netlist.load_sizes(folder / "cells" / CELL / "sizes.toml")
    committed = loop.netlist.load_sizes(loop.ROOT / "cells" / CELL / "sizes.toml")
    assert adopted["devices"] == committed["devices"]
    assert adopted["layout"]["placement"] == "placement.json"
    assert (folder / "cells" / CELL / "placement.json").read_text() == \
        (loop.ROOT / "cells" / CELL / "placement.json").read_text()


def test_the_scored_netlist_is_the_extraction_of_the_candidates_layout(ran, tmp_path):
    folder, results = ran
    result = results[0]
    name = f"{CELL}__{result['id']}"
    candidate = folder / "build" / CELL / result["id"]
    # extracted again from the candidate's GDS and CDL, in a folder the loop never saw
    path = extract.extract([name], tmp_path / "again", layout=str(candidate / "gds" / "{cell}.gds"),
                           schematic=str(candidate / "{cell}.cdl"))[name]
    expected = loop.netlist_record(path.read_text(), name)
    assert expected["parasitic_fF"] > 0
    rows = list(csv.DictReader((folder / "runs" / f"{CELL}.csv").open()))
    claims = [(f"{label} run", run["netlist"]) for label, run in result["runs"].items()]
    claims += [(f"csv row {row['id']}", {"digest": row["netlist_sha256"], "parasitic_fF": float(row["parasitic_fF"])})
               for row in rows]
    saved = json.loads((candidate / "result.json").read_text())
    claims += [(f"result.json {label} run", run["netlist"]) for label, run in saved["runs"].items()]
    for where, claim in claims:
        assert claim["digest"] == expected["digest"], \
            f"{where}: the netlist digest differs from the extraction of its layout"
        assert claim["parasitic_fF"] == pytest.approx(expected["parasitic_fF"], rel=1e-6, abs=0), \
            f"{where}: the parasitic sum differs from the extraction of its layout"


@pytest.fixture(scope="module")
def other(ran):
    """A second candidate, away from the committed widths, against the partner that the first run built."""
    folder, _ = ran
    build = folder / "build" / CELL
    partner = next((build / "partner").rglob(f"{loop.FAMILIES[CELL].partner}.spice"))
    job = loop.Job(CELL, "s900", OTHER, str(build / "s900"), "other", str(partner),
                   str(loop.ROOT / "cells" / CELL / "ranges.toml"), str(loop.ROOT / "cells" / CELL / "sizes.toml"))
    return build, loop.run_candidate(job)


def devices(text, name):
    """(model, gate, w, l) of every transistor of NAME in an extracted netlist, in um."""
    found = []
    for line in loop.benchmark.subckt_text(text, name).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and fields[5].startswith("sg13_lv_"):
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            found.append((fields[5], fields[2], round(loop.spice_number(values["w"]) * 1e6, 3),
                          round(loop.spice_number(values["l"]) * 1e6, 3)))
    return sorted(found)


def expected_devices(vector, cell=CELL):
    sizes = loop.candidate_sizes(loop.load_ranges(cell),
                                 netlist.load_sizes(loop.ROOT / "cells" / cell / "sizes.toml"), vector)
    return sorted((netlist.MODELS[f.kind], f.gate, round(f.w, 3), round(f.l, 3)) for f in netlist.fold(cell, sizes))


def scored_netlist(build, result):
    name = f"{CELL}__{result['id']}"
    return name, (Path(build) / result["id"] / "screen" / "cells.spice").read_text()


def test_the_extracted_candidate_has_the_candidates_widths(ran):
    folder, results = ran
    name, text = scored_netlist(folder / "build" / CELL, results[0])
    assert devices(text, name) == expected_devices(results[0]["vector"])


def test_a_candidate_away_from_the_committed_widths_is_laid_out_and_scored_at_them(other):
    build, result = other
    assert result["status"] == "scored", result.get("reason")
    name, text = scored_netlist(build, result)
    found = devices(text, name)
    assert found == expected_devices(OTHER)
    assert found != expected_devices(loop.committed_vector(
        loop.load_ranges(CELL), netlist.load_sizes(loop.ROOT / "cells" / CELL / "sizes.toml")))
    assert {run["netlist"]["digest"] for run in result["runs"].values()} == \
        {loop.netlist_record(text, name)["digest"]}
