"""dml_topology: the hand-written cases, the deck's own limits, and its runs on the built cells and block."""

import io
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import decktools  # noqa: E402
from decks import dml_topology as deck  # noqa: E402

CASES = ROOT / "tests/cases/dml_topology"
DECKS = ROOT / "build/decks"
TABLE = tomllib.loads((CASES / "cases.toml").read_text())
BLOCK_OPTIONS = {"mode": "CLK:1", "scope": "block"}
CELLS = list(tomllib.loads((ROOT / "rules/dml_cells.toml").read_text()))


def run_deck(options, tmp_path):
    return decktools.run_deck(deck, options, tmp_path)


def case_options(name, tmp_path, netlist=None):
    case = TABLE[name]
    options = {key: case[key] for key in ("mode", "scope") if key in case}
    options["netlist"] = str(netlist or CASES / case.get("netlist", f"{name}.cir"))
    if "cells" in case:
        options["cells"] = str(CASES / case["cells"])
    return options


def fired(text):
    return decktools.fired(text, "DML")



def pending_rows():
    return [line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()]


# cases

@pytest.mark.parametrize("name", sorted(TABLE))
def test_case_verdict(name, tmp_path, request):
    case = TABLE[name]
    if case.get("miss") in pending_rows():
        request.applymarker(pytest.mark.xfail(strict=True, reason=case["miss"]))
    status, text = run_deck(case_options(name, tmp_path), tmp_path)
    assert status == case["status"], text
    if status != 2:
        assert fired(text) == case.get("fires", {}), text
        items = decktools.report_items(tmp_path / "report.lyrdb")
        assert {rule: items[rule] for rule in deck.RULES if items[rule]} == case.get("fires", {})
    assert case.get("says", "").lower() in text.lower(), text


@pytest.mark.parametrize("name", sorted(name for name in TABLE if TABLE[name]["status"] != 2))
def test_verdict_does_not_follow_device_order(name, tmp_path):
    """The same case with the devices of every circuit in reverse order gives the same findings."""
    options = case_options(name, tmp_path)
    lines = Path(options["netlist"]).read_text().splitlines()
    swapped, block = [], []
    for line in lines:
        if line.startswith("M"):
            block.append(line)
            continue
        swapped.extend(reversed(block))
        block = []
        swapped.append(line)
    swapped.extend(reversed(block))
    assert swapped != lines
    netlist = tmp_path / "swapped.cir"
    netlist.write_text("\n".join(swapped) + "\n")
    status, text = run_deck(case_options(name, tmp_path, netlist), tmp_path)
    first_status, first = run_deck(options, tmp_path)
    assert status == first_status
    findings = sorted(line for line in text.splitlines() if re.match(r"DML\.\d: |requirement: ", line))
    assert findings == sorted(line for line in first.splitlines() if re.match(r"DML\.\d: |requirement: ", line))


# limits of the deck itself

def test_fraction_comes_from_the_rules_file(tmp_path):
    """The widened case is 0.745 / 1.48 = 0.503378: a limit just below fires, one just above is silent."""
    rules = tmp_path / "dml.toml"
    options = {**case_options("restore_past_limit", tmp_path), "rules": str(rules)}
    for limit, status in (("0.50337", 1), ("0.50338", 0)):
        rules.write_text(f"[sizing]\nself_restore_max_fraction = {limit}\n")
        assert run_deck(options, tmp_path)[0] == status, limit


@pytest.mark.parametrize("option, case, text, says", [
    ("rules", "restore_at_limit", "", "self_restore_max_fraction must be a number"),
    ("rules", "restore_at_limit", "[sizing]\nself_restore_max_fraction = 'half'\n",
     "self_restore_max_fraction must be a number"),
    ("rules", "restore_at_limit", "[sizing\n", "cannot parse sizing rules"),
    ("cells", "count_exact", "[count_exact]\nmode_pin = 'CLK'\nlevel = 1\ngates = { type_a_footless = 1.5 }\n",
     "whole numbers"),
    ("cells", "count_exact", "[count_exact]\nmode_pin = 'CLK'\nlevel = 1\ngates = { type_c = 1 }\n",
     "gates must be a table"),
    ("cells", "count_exact", "[count_exact]\nmode_pin = 'CLK'\nlevel = 2\ngates = { type_a_footless = 1 }\n",
     "a level of 0 or 1"),
])
def test_unreadable_rules_or_cell_table_fail(option, case, text, says, tmp_path):
    path = tmp_path / f"{option}.toml"
    path.write_text(text)
    status, message = run_deck({**case_options(case, tmp_path), option: str(path)}, tmp_path)
    assert status == 2 and says in message


def test_report_and_netlist_are_required(tmp_path):
    with pytest.raises(deck.DeckError, match="netlist"):
        deck.run({"report": str(tmp_path / "r.lyrdb")}, io.StringIO())
    with pytest.raises(deck.DeckError, match="report"):
        deck.run({"netlist": str(CASES / "restore_at_limit.cir")}, io.StringIO())


# the command line under KLayout

def klayout(options, tmp_path):
    command = ["klayout", "-b", "-r", str(ROOT / "decks/dml_topology.py")]
    for key, value in {"report": str(tmp_path / "cli.lyrdb"), **options}.items():
        command += ["-rd", f"{key}={value}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name", ["restore_at_limit", "footed_after_type_a", "garbled"])
def test_klayout_command_line(name, tmp_path):
    result = klayout(case_options(name, tmp_path), tmp_path)
    assert result.returncode == TABLE[name]["status"], result.stdout + result.stderr
    assert TABLE[name]["says"].lower() in (result.stdout + result.stderr).lower()
    if TABLE[name]["status"] < 2:
        assert result.stdout.splitlines()[-1].startswith("dml_topology ")


def test_klayout_command_line_fails_on_a_missing_netlist(tmp_path):
    result = klayout(case_options("missing", tmp_path), tmp_path)
    assert result.returncode == 2 and "not found" in result.stderr
    assert not (tmp_path / "cli.lyrdb").exists()


# the built cells and block

def built(name):
    netlist = DECKS / f"netlists/{name}.cir"
    assert netlist.is_file(), f"{netlist} is missing; run make decks"
    return netlist


@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_is_silent(cell, tmp_path):
    status, text = run_deck({"netlist": str(built(cell)), "scope": "cell"}, tmp_path)
    assert status == 0, text


def block_findings(tmp_path):
    status, text = run_deck({"netlist": str(built("dml_line16")), **BLOCK_OPTIONS}, tmp_path)
    assert status in (0, 1), text
    return [line for line in text.splitlines() if re.match(r"DML\.\d: ", line)], text


def test_block_verdict(tmp_path):
    findings = block_findings(tmp_path)[0]
    assert not findings, "\n".join(findings)


def test_block_gate_count(tmp_path):
    """Four entry gates, two in dml_dlyhold, nine in dml_pdly2 and four in each of the sixteen dml_dly4."""
    text = block_findings(tmp_path)[1]
    assert "79 DML gates, 38 type_a_footless, 2 type_a_footed, 38 type_b_headless, 1 type_b_headed" in text


def test_hand_check_of_the_fraction(tmp_path):
    """doc/decks.rst works out the fraction of dml_nor2a and dml_nand2b from the schematic."""
    doc = (ROOT / "doc/decks.rst").read_text()
    for cell in ("dml_nor2a", "dml_nand2b"):
        text = run_deck({"netlist": str(built(cell)), "scope": "cell"}, tmp_path)[1]
        printed = re.search(r"largest self-restore fraction (\d\.\d{4})", text).group(1)
        stated = re.search(rf"{cell}: .*?fraction [\d.]+ / [\d.]+ = (\d\.\d{{4}})", doc, re.S)
        assert stated and stated.group(1) == printed, (cell, printed)


def test_kit_netlist_needs_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run(["bash", str(ROOT / "decks/kit_netlist.sh"), str(CASES / "garbled.cir"), "x",
                             str(tmp_path / "run"), str(tmp_path / "x.cir")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 2 and "PDK_ROOT is not set" in result.stderr
