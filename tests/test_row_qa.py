"""row_qa: the broken copies of built cells, the deck's own limits, and its runs on the built cells and the kit."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests/cases/row_qa"))

import mutate  # noqa: E402
from cotter import rowviews  # noqa: E402
import decktools  # noqa: E402
from decks import row_qa as deck  # noqa: E402

CASES = ROOT / "tests/cases/row_qa"
TABLE = tomllib.loads((CASES / "cases.toml").read_text())
BUILD = ROOT / "build"
ROW = ROOT / "rules/sg13g2_row.toml"
TEMPLATE = tomllib.loads(ROW.read_text())
HALF_RAIL = round(TEMPLATE["rails"]["width"] * 1000) // 2
CELLS = list(tomllib.loads((ROOT / "rules/dml_cells.toml").read_text()))
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def run_deck(options, tmp_path):
    return decktools.run_deck(deck, options, tmp_path)


def fired(text):
    return decktools.fired(text, "ROW")



def built(cell):
    gds, lef = BUILD / "gds" / f"{cell}.gds", BUILD / "lef" / f"{cell}.lef"
    for path in (gds, lef):
        assert path.is_file(), f"{path} is missing; run make"
    return {"gds": str(gds), "lef": str(lef)}


def case_files(name, tmp_path, case=None):
    gds, lef = mutate.make_case(case or TABLE[name], BUILD, tmp_path / "case", HALF_RAIL)
    return {"gds": str(gds), "lef": str(lef)}


def kit_files():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    gds = Path(root) / KIT_LIBRARY / "gds/sg13g2_stdcell.gds"
    lef = Path(root) / KIT_LIBRARY / "lef/sg13g2_stdcell.lef"
    for path in (gds, lef):
        assert path.is_file(), f"kit file {path} is missing"
    return {"gds": str(gds), "lef": str(lef)}


# cases

@pytest.mark.parametrize("name", sorted(TABLE))
def test_case_verdict(name, tmp_path):
    case = TABLE[name]
    status, text = run_deck(case_files(name, tmp_path), tmp_path)
    assert status == case["status"], text
    if status != 2:
        assert fired(text) == case.get("fires", {}), text
        items = decktools.report_items(tmp_path / "report.lyrdb")
        assert {rule: items[rule] for rule in deck.RULES if items[rule]} == case.get("fires", {})
    assert case.get("says", "") in text, text


def test_every_case_edits_something(tmp_path):
    """An edit that finds nothing to change fails the case instead of leaving a clean copy."""
    case = {"cell": "dml_nor2a", "lef": [{"op": "replace", "old": "SIZE 9.9 BY 3.78 ;", "new": "x"}]}
    with pytest.raises(mutate.CaseError):
        case_files("", tmp_path, case)
    case = {"cell": "dml_nor2a", "gds": [{"op": "move_pin", "net": "nokit", "dx": 1}]}
    with pytest.raises(mutate.CaseError):
        case_files("", tmp_path, case)


# the deck's limits

def test_template_comes_from_the_rules_file(tmp_path):
    """A template with 0.43 um rails makes both rails of a built cell 10 nm too wide."""
    text = ROW.read_text().replace("[rails]\nlayer = \"Metal1\"\nwidth = 0.44", "[rails]\nlayer = \"Metal1\"\nwidth = 0.43")
    assert text != ROW.read_text()
    row = tmp_path / "row.toml"
    row.write_text(text)
    status, printed = run_deck({**built("dml_nor2a"), "row": str(row)}, tmp_path)
    assert status == 1 and fired(printed) == {"ROW.3": 2}, printed
    assert "the template's spans -0.215 to 0.215 um (0.43 um)" in printed


@pytest.mark.parametrize("name", ["pin_at_track_limit", "pin_off_track"])
def test_landing_order_does_not_matter(name, tmp_path):
    """The verdict is the same with the template's landings in the other order."""
    landings = TEMPLATE["via1"]["landings"]
    text = ROW.read_text()
    listed = "landings = [" + ", ".join("[" + ", ".join(f"{value:g}" for value in rect) + "]" for rect in landings) + "]"
    assert listed in text
    row = tmp_path / "row.toml"
    row.write_text(text.replace(listed, "landings = [" + ", ".join(
        "[" + ", ".join(f"{value:g}" for value in rect) + "]" for rect in reversed(landings)) + "]"))
    files = case_files(name, tmp_path)
    forward = run_deck(files, tmp_path)
    backward = run_deck({**files, "row": str(row)}, tmp_path)
    assert forward[0] == backward[0] == TABLE[name]["status"], (forward, backward)
    assert fired(forward[1]) == fired(backward[1])


def test_via_room_one_unit_inside_and_outside():
    """The upright landing (0.21 by 0.29 um) on (480, 2100): a strip reaching 1 nm short fails."""
    upright = [(-105, -145, 105, 145)]
    at_limit = db.Polygon(db.Box(375, 1955, 585, 2245))
    assert rowviews.via_room(at_limit, 480, 2100, upright)
    for box in (db.Box(376, 1955, 585, 2245), db.Box(375, 1955, 584, 2245),
                db.Box(375, 1956, 585, 2245), db.Box(375, 1955, 585, 2244)):
        assert not rowviews.via_room(db.Polygon(box), 480, 2100, upright)
    # the flat landing fits a strip that the upright one does not, and the other way round
    flat = [(-145, -105, 145, 105)]
    wide = db.Polygon(db.Box(335, 1995, 625, 2205))
    assert rowviews.via_room(wide, 480, 2100, flat) and not rowviews.via_room(wide, 480, 2100, upright)
    assert rowviews.via_room(wide, 480, 2100, upright + flat) and rowviews.via_room(wide, 480, 2100, flat + upright)


def test_crossing_must_lie_in_the_shape():
    # an L whose bounding box holds the crossing (480, 420) while the L itself does not
    corner = db.Polygon([db.Point(*point) for point in
                         [(300, 300), (700, 300), (700, 380), (380, 380), (380, 600), (300, 600)]])
    assert not rowviews.holds_crossing(corner, 0, 480, 0, 420)
    assert rowviews.holds_crossing(corner.moved(100, 40), 0, 480, 0, 420)
    assert list(rowviews.crossings(db.Polygon(db.Box(480, 420, 481, 421)), 0, 480, 0, 420)) == [(480, 420)]
    assert list(rowviews.crossings(db.Polygon(db.Box(481, 420, 960, 839)), 0, 480, 0, 420)) == [(960, 420)]


def test_band_needs_full_width():
    rail = db.Region(db.Box(0, -220, 1000, 220)) + db.Region(db.Box(300, 0, 500, 1000))
    assert rowviews.full_width_band(rail, 1000, 0) == (-220, 220)
    assert rowviews.full_width_band(rail, 1001, 0) is None
    assert rowviews.full_width_band(rail, 1000, 500) is None


# inputs that cannot be read

@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("[via1]", "[via_one]"), "[via1] missing"),
    (lambda text: text.replace('layer = "Metal1"', 'layer = "Metal2"', 1), "knows the GDS layer of Metal1 only"),
    (lambda text: text.replace("width = 0.44", "width = 0.4405"), "off the 0.001 um database grid"),
    (lambda text: text.replace("[[psd]]", "[psd_regions]", 1).replace("[[psd]]", "[psd_more]"), "[[psd]] missing"),
    (lambda text: text + "\n[site\n", "cannot parse row template"),
    (lambda text: text.replace("landings = [[", "landings = [[0.1, 0.1, 0.2, 0.2], [", 1), "does not hold its cut's centre"),
])
def test_unreadable_template_fails(edit, says, tmp_path):
    row = tmp_path / "row.toml"
    row.write_text(edit(ROW.read_text()))
    status, text = run_deck({**built("dml_nor2a"), "row": str(row)}, tmp_path)
    assert status == 2 and says in text, text


def test_options_fail_when_wrong(tmp_path):
    files = built("dml_nor2a")
    assert run_deck({"gds": files["gds"]}, tmp_path)[0] == 2
    status, text = run_deck({**files, "row": str(tmp_path / "none.toml")}, tmp_path)
    assert status == 2 and "cannot read row template" in text
    status, text = run_deck({**files, "cells": "nokit_inv"}, tmp_path)
    assert status == 2 and "nokit_inv" in text
    status, text = run_deck({**files, "figures": "yes"}, tmp_path)
    assert status == 2 and "figures must be 0 or 1" in text
    status, text = run_deck({**files, "report": str(tmp_path / "none" / "report.lyrdb")}, tmp_path)
    assert status == 2 and "cannot write report" in text
    # a LEF macro that the GDS does not hold
    status, text = run_deck({"gds": files["gds"], "lef": built("dml_nand2b")["lef"]}, tmp_path)
    assert status == 2 and "dml_nand2b in LEF" in text


def test_obs_path_is_not_read(tmp_path):
    lef = Path(built("dml_nor2a")["lef"]).read_text()
    broken = tmp_path / "dml_nor2a.lef"
    broken.write_text(lef.replace("      RECT 0.725 2.88 0.985 3.38 ;", "      PATH 0.855 2.88 0.855 3.38 ;"))
    status, text = run_deck({"gds": built("dml_nor2a")["gds"], "lef": str(broken)}, tmp_path)
    assert status == 2 and "PATH in OBS is not read" in text


def test_metal2_obs_is_read_against_the_pins(tmp_path):
    """An OBS on Metal2 is read with the cell's pins: clear of them it stays silent, over one it is a finding."""
    files = built("dml_nor2a")
    lef = Path(files["lef"]).read_text()
    obs = "      RECT 0.725 2.88 0.985 3.38 ;\n"
    assert obs in lef
    for name, rect, verdict in (("clear", "0.65 2.95 1.05 3.3", 0), ("over", "0.2 2.3 1.2 2.5", 1)):
        copy = tmp_path / name / "dml_nor2a.lef"
        copy.parent.mkdir()
        copy.write_text(lef.replace(obs, obs + f"    LAYER Metal2 ;\n      RECT {rect} ;\n"))
        status, text = run_deck({"gds": files["gds"], "lef": str(copy)}, tmp_path / name)
        assert status == verdict, text
    assert fired(text) == {"ROW.5": 2}, text
    assert "OBS on Metal2 lies over" in text and "PIN A" in text and "PIN B" in text, text


def test_klayout_command_line(tmp_path):
    files = built("dml_nor2a")
    command = ["klayout", "-b", "-r", str(ROOT / "decks/row_qa.py"), "-rd", f"gds={files['gds']}",
               "-rd", f"lef={files['lef']}", "-rd", f"report={tmp_path / 'r.lyrdb'}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and result.stdout.strip().endswith(": silent"), result.stdout + result.stderr
    missing = [word.replace(files["gds"], str(tmp_path / "none.gds")) for word in command]
    result = subprocess.run(missing, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2 and "not found" in result.stderr, result.stdout + result.stderr
    case = case_files("pin_off_track", tmp_path)
    result = subprocess.run(["klayout", "-b", "-r", str(ROOT / "decks/row_qa.py"), "-rd", f"gds={case['gds']}",
                             "-rd", f"lef={case['lef']}", "-rd", f"report={tmp_path / 'r.lyrdb'}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1 and "ROW.4: dml_nor2a: pin A" in result.stdout, result.stdout + result.stderr


# the built cells and the kit

@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_is_silent(cell, tmp_path):
    status, text = run_deck(built(cell), tmp_path)
    assert status == 0, text


def test_hand_check_of_dml_nor2a(tmp_path):
    """doc/decks.rst works out the rails and the Via1 landings of dml_nor2a from the template and its LEF."""
    doc = (ROOT / "doc/decks.rst").read_text()
    status, text = run_deck({**built("dml_nor2a"), "figures": "1"}, tmp_path)
    assert status == 0, text
    figures = [line.split("dml_nor2a: ", 1)[1] for line in text.splitlines() if line.startswith("figure: ")]
    assert len(figures) == 6, text
    for line in figures:
        assert f"``{line}``" in doc, line


def kit_table():
    """{(rule, cause): (cells, count)} from the kit findings table of doc/decks.rst."""
    doc = (ROOT / "doc/decks.rst").read_text()
    section = doc.split(".. kit row_qa table start", 1)[1].split(".. kit row_qa table end", 1)[0]
    rows = {}
    for row in re.findall(r"^   \* - (ROW\.\d)\n     - (\d+)\n     - (\d+)\n     - (.+?)\n     - ", section, re.M):
        rows[row[0], row[3]] = (int(row[1]), int(row[2]))
    return rows


def test_kit_run_matches_the_table(tmp_path):
    """Cells and findings for each rule in doc/decks.rst, against a run of the deck over the kit."""
    status, text = run_deck(kit_files(), tmp_path)
    assert status == 1, text
    findings = [re.match(r"(ROW\.\d): (\S+): ", line).groups() for line in text.splitlines()
                if re.match(r"ROW\.\d: ", line)]
    table = kit_table()
    assert table, "no kit findings table in doc/decks.rst"
    for rule in deck.RULES:
        counted = [(cells, count) for (row_rule, _), (cells, count) in table.items() if row_rule == rule]
        found = [cell for found_rule, cell in findings if found_rule == rule]
        assert sum(count for _, count in counted) == len(found), rule
        assert sum(cells for cells, _ in counted) >= len(set(found)), rule
    summary = text.strip().splitlines()[-1]
    assert re.search(r"84 cells, \d+ with findings", summary), summary
    assert f"{len({cell for _, cell in findings})} with findings" in summary
