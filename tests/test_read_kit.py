"""Tests of rules/read_kit.py on the installed kit and on altered copies of it."""

import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules/read_kit.py"
CASES = ROOT / "tests/cases/read_kit/kit_copies.py"
RUN_SECONDS = 120


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


copies = load("read_kit_copies", CASES)


@pytest.fixture(scope="session")
def read_kit():
    if not SCRIPT.is_file():
        pytest.fail(f"{SCRIPT} is missing")
    return load("read_kit", SCRIPT)


@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    for relative in copies.FILES:
        if not (Path(root) / relative).is_file():
            pytest.fail(f"kit file {Path(root) / relative} is missing")
    return Path(root)


def run(pdk, output, environment=None):
    if not SCRIPT.is_file():
        pytest.fail(f"{SCRIPT} is missing")
    command = [sys.executable, str(SCRIPT), "-o", str(output)]
    if pdk is not None:
        command += ["--pdk-root", str(pdk)]
    return subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS,
                          env=environment)


def run_copy(pdk_root, tmp_path, **edits):
    copy = copies.make_copy(pdk_root, tmp_path / "pdk", **edits)
    output = tmp_path / "row.toml"
    return run(copy, output), output


def assert_fails(result, output, *words):
    assert result.returncode != 0, result.stdout
    assert not output.exists()
    for word in words:
        assert word in result.stderr, f"{word!r} not in:\n{result.stderr}"


@pytest.fixture(scope="session")
def kit_macros(pdk_root):
    """Name -> text of every MACRO in the installed cell LEF."""
    text = (pdk_root / copies.CELL_LEF).read_text()
    return dict(re.findall(r"^MACRO (\S+)\n(.*?)^END \1\n", text, re.S | re.M))


def core_cells(macros):
    cells = []
    for name, text in macros.items():
        header = text.split("\n  PIN ")[0]
        if any(line.split()[:2] == ["CLASS", "CORE"] for line in header.splitlines()):
            cells.append(name)
    return sorted(cells)


def signal_pin_shapes(macros, cells):
    """(cell, pin, merged Metal1 polygon in nm) of every signal pin."""
    shapes = []
    for cell in cells:
        pins = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", macros[cell], re.S | re.M)
        for pin, text in pins:
            # the kit writes one statement a line and only RECT shapes
            lines = [line.split() for line in text.splitlines()]
            assert not any(words[:1] == ["POLYGON"] for words in lines), f"{cell} {pin}"
            uses = [words[1] for words in lines if words[:1] == ["USE"]]
            if pin in ("VDD", "VSS") or uses in (["POWER"], ["GROUND"]):
                continue
            region = db.Region()
            layer = None
            for words in lines:
                if words[:1] == ["LAYER"]:
                    layer = words[1]
                elif words[:1] == ["RECT"] and layer == "Metal1":
                    assert len(words) == 6 and words[5] == ";", f"{cell} {pin}: {words}"
                    region.insert(db.Box(*(round(Decimal(word) * 1000) for word in words[1:5])))
            for polygon in region.merged().each():
                shapes.append((cell, pin, polygon))
    return shapes


def has_crossing(polygon, x_pitch, y_pitch):
    box = polygon.bbox()
    xs = range(-(-box.left // x_pitch) * x_pitch, box.right + 1, x_pitch)
    ys = range(-(-box.bottom // y_pitch) * y_pitch, box.top + 1, y_pitch)
    return any(polygon.inside(db.Point(x, y)) for x in xs for y in ys)


@pytest.fixture(scope="session")
def installed(pdk_root, tmp_path_factory):
    output = tmp_path_factory.mktemp("installed") / "row.toml"
    result = run(pdk_root, output)
    assert result.returncode == 0, result.stderr
    return output.read_text()


# Installed kit

def test_installed_kit_figures(installed):
    row = tomllib.loads(installed)
    assert row["site"] == {"name": "CoreSite", "width": 0.48, "height": 3.78}
    assert row["rails"] == {"layer": "Metal1", "width": 0.44, "vss_y": 0.0, "vdd_y": 3.78}
    assert row["nwell"] == {"y_bottom": 1.75, "y_top": 4.17, "x_overhang": 0.24}
    assert row["psd"] == [{"y_bottom": -0.18, "y_top": 0.18, "x_overhang": 0.07},
                          {"y_bottom": 1.76, "y_top": 3.6, "x_overhang": 0.07}]
    assert row["tie"] == [{"net": "VSS", "y_bottom": -0.15, "y_top": 0.15, "contact_y": 0.0},
                          {"net": "VDD", "y_bottom": 3.63, "y_top": 3.93, "contact_y": 3.78}]
    assert row["tie_contacts"] == {"size": 0.16, "pitch": 0.48, "x_first": 0.16}
    tracks = dict(row["tracks"])
    assert isinstance(tracks.pop("pins_on_grid"), int)
    assert isinstance(tracks.pop("pins_read"), int)
    assert tracks == {
        "vertical_layer": "Metal2", "vertical_pitch": 0.48, "vertical_offset": 0.0,
        "horizontal_layer": "Metal1", "horizontal_pitch": 0.42, "horizontal_offset": 0.0,
    }
    assert row["layers"] == {"boundary": [189, 4], "pin": [8, 2], "label": [8, 25]}
    # Metal1 of Via1_s, of Via1_XX and Via1_XY, and of Via1_YX and Via1_YY, each in the tech LEF
    assert row["via1"] == {"landings": [[-0.145, -0.145, 0.145, 0.145], [-0.145, -0.105, 0.145, 0.105],
                                        [-0.105, -0.145, 0.105, 0.145]]}


def test_installed_kit_comments(installed, kit_macros):
    lines = installed.splitlines()
    assert lines[0] == ("# Generated by rules/read_kit.py from sg13g2_stdcell.lef, sg13g2_tech.lef "
                        "and sg13g2_stdcell.gds (ihp-sg13g2); do not edit.")
    cells = core_cells(kit_macros)
    assert "sg13g2_inv_1" in cells
    assert lines[1].startswith(f"# {len(cells)} core cells read.")
    variants = lines[lines.index("# Variants in other core cells (not used)") + 1:]
    assert variants and all(line.startswith("# ") for line in variants)


def test_pins_on_grid_match_own_count(installed, kit_macros):
    # pitches 0.48 (Metal2) and 0.42 (Metal1) at offset 0, as checked above
    shapes = signal_pin_shapes(kit_macros, core_cells(kit_macros))
    off_grid = [(cell, pin) for cell, pin, polygon in shapes if not has_crossing(polygon, 480, 420)]
    assert shapes

    tracks = tomllib.loads(installed)["tracks"]
    assert tracks["pins_read"] == len(shapes)
    assert tracks["pins_on_grid"] == len(shapes) - len(off_grid)

    prefix = "# Pin shapes without a track crossing: "
    listed = [line[len(prefix):].split(", ") for line in installed.splitlines() if line.startswith(prefix)]
    if off_grid:
        assert len(listed) == 1
        assert sorted(listed[0]) == sorted(f"{cell} {pin}" for cell, pin in off_grid)
    else:
        assert listed == []


def test_known_variants_are_counted(pdk_root, kit_macros, tmp_path):
    # Every other cell takes the wells of sg13g2_inv_1, so only the edits below
    # differ from the reference: two NWell and three pSD descriptions.
    edits = [
        copies.copy_wells("sg13g2_inv_1", keep=("sg13g2_nand2_1", "sg13g2_nor2_1")),
        copies.move_nwell_bottom("sg13g2_a21o_1", 5),
        copies.move_nwell_bottom("sg13g2_and2_1", 5),
        copies.move_nwell_bottom("sg13g2_or2_1", 10),
        copies.move_lower_psd_top("sg13g2_a21o_1", 5),
        copies.move_lower_psd_top("sg13g2_xor2_1", -5),
        copies.move_psd_right("sg13g2_buf_4", 5),
        copies.drop_top_tie_contacts("sg13g2_or2_1"),
    ]
    result, output = run_copy(pdk_root, tmp_path, gds_edits=edits)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    variants = lines[lines.index("# Variants in other core cells (not used)") + 1:]

    assert sum(line.startswith("# nwell ") for line in variants) == 2
    assert "# nwell y_bottom = 1.755: 2 cells (sg13g2_a21o_1, sg13g2_and2_1)" in variants
    assert "# nwell y_bottom = 1.76: 1 cell (sg13g2_or2_1)" in variants

    assert sum(line.startswith("# psd ") for line in variants) == 3
    assert "# psd region 1 y_top = 0.185: 1 cell (sg13g2_a21o_1)" in variants
    assert "# psd region 1 y_top = 0.175: 1 cell (sg13g2_xor2_1)" in variants
    assert ("# psd region 1 x_overhang = 0.07/0.075 (left/right), region 2 x_overhang = "
            "0.07/0.075 (left/right): 1 cell (sg13g2_buf_4)") in variants

    # tie contacts 0.16 wide on a 0.48 pitch, the first and last 0.16 in from the cell edges
    width = Decimal(re.search(r"SIZE (\S+) BY", kit_macros["sg13g2_or2_1"]).group(1))
    contacts = int((width - Decimal("0.48")) // Decimal("0.48")) + 1
    assert f"# tie VDD contacts 0 of {contacts}: 1 cell (sg13g2_or2_1)" in variants


def test_output_repeats(pdk_root, installed, tmp_path):
    result = run(pdk_root, tmp_path / "again.toml")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "again.toml").read_text() == installed


def test_rewritten_gds_gives_same_file(pdk_root, installed, tmp_path):
    # the GDS cases below go through KLayout's writer, so it must not change any figure
    result, output = run_copy(pdk_root, tmp_path, gds_edits=[lambda layout: None])
    assert result.returncode == 0, result.stderr
    assert output.read_text() == installed


# Reference set

@pytest.mark.parametrize("edit, words", [
    (copies.move_nwell_bottom("sg13g2_nor2_1", 5), ["nwell y_bottom", "sg13g2_nor2_1 1.755"]),
    (copies.move_nwell_bottom("sg13g2_nor2_1", -5), ["nwell y_bottom", "sg13g2_nor2_1 1.745"]),
    (copies.move_nwell_bottom("sg13g2_inv_1", 10), ["nwell y_bottom", "sg13g2_inv_1 1.76"]),
    (copies.move_lower_psd_top("sg13g2_nand2_1", 5), ["psd region 1 y_top", "sg13g2_nand2_1 0.185"]),
    (copies.move_upper_tie_bottom("sg13g2_nor2_1", -5), ["tie VDD y_bottom", "sg13g2_nor2_1 3.625"]),
    (copies.move_first_lower_contact("sg13g2_nand2_1", 5), ["tie VSS contact x_first",
                                                            "sg13g2_nand2_1 0.165"]),
], ids=["nwell_up", "nwell_down", "nwell_first_cell", "psd", "tie", "contact"])
def test_reference_disagreement_fails(pdk_root, tmp_path, edit, words):
    result, output = run_copy(pdk_root, tmp_path, gds_edits=[edit])
    assert_fails(result, output, "reference cells disagree", *words)


def test_variant_outside_reference_is_listed(pdk_root, installed, tmp_path):
    result, output = run_copy(pdk_root, tmp_path,
                              gds_edits=[copies.move_lower_psd_top("sg13g2_a21o_1", 5)])
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert tomllib.loads(text) == tomllib.loads(installed)
    assert "# psd region 1 y_top = 0.185: 1 cell (sg13g2_a21o_1)" in text.splitlines()


# Core cells

@pytest.mark.parametrize("delta, width", [(-5, "0.435"), (5, "0.445")])
def test_rail_width_fails(pdk_root, tmp_path, delta, width):
    result, output = run_copy(pdk_root, tmp_path,
                              gds_edits=[copies.move_lower_rail("sg13g2_a21o_1", top=delta)])
    assert_fails(result, output, "VSS rail width", f"{width} (1 cell: sg13g2_a21o_1)")


@pytest.mark.parametrize("delta, span", [(-5, "-0.225 to 0.215"), (5, "-0.215 to 0.225")])
def test_rail_off_centre_fails(pdk_root, tmp_path, delta, span):
    edit = copies.move_lower_rail("sg13g2_a21o_1", bottom=delta, top=delta)
    result, output = run_copy(pdk_root, tmp_path, gds_edits=[edit])
    assert_fails(result, output, f"sg13g2_a21o_1: VSS rail runs from y = {span}, not centred on y = 0.0")
    assert "rail width" not in result.stderr


def test_supply_pin_off_rail_fails(pdk_root, tmp_path):
    edit = copies.replace_in_macro("sg13g2_a21o_1", "RECT 0 -0.22 3.36 0.22 ;", "RECT 0 -0.22 3.3 0.22 ;")
    result, output = run_copy(pdk_root, tmp_path, lef_edits=[edit])
    assert_fails(result, output, "the supply pin over the bottom rail", "none (1 cell: sg13g2_a21o_1)")


def test_cell_height_fails(pdk_root, tmp_path):
    edit = copies.replace_in_macro("sg13g2_a21o_1", "SIZE 3.36 BY 3.78 ;", "SIZE 3.36 BY 3.785 ;")
    result, output = run_copy(pdk_root, tmp_path, lef_edits=[edit])
    assert_fails(result, output, "row height", "3.785 (1 cell: sg13g2_a21o_1)")


@pytest.mark.parametrize("delta, found", [(-5, "0.0 0.0 3.355 3.78"), (5, "0.0 0.0 3.365 3.78")])
def test_boundary_off_size_fails(pdk_root, tmp_path, delta, found):
    result, output = run_copy(pdk_root, tmp_path,
                              gds_edits=[copies.move_boundary_right("sg13g2_a21o_1", delta)])
    assert_fails(result, output, f"sg13g2_a21o_1: boundary 189/4 is {found}, LEF SIZE is 3.36 BY 3.78")


def test_site_height_differs_fails(pdk_root, tmp_path):
    edit = copies.replace_once("SIZE        0.48 BY 3.78 ;", "SIZE        0.48 BY 3.785 ;")
    result, output = run_copy(pdk_root, tmp_path, lef_edits=[edit])
    assert_fails(result, output, "sg13g2_inv_1: height 3.78 differs from SITE CoreSite height 3.785")


def test_width_off_site_grid_fails(pdk_root, tmp_path):
    edit = copies.replace_in_macro("sg13g2_a21o_1", "SIZE 3.36 BY 3.78 ;", "SIZE 3.365 BY 3.78 ;")
    result, output = run_copy(pdk_root, tmp_path, lef_edits=[edit])
    assert_fails(result, output, "sg13g2_a21o_1: width 3.365 is not a whole number of 0.48 sites")


def test_origin_off_zero_fails(pdk_root, tmp_path):
    edit = copies.replace_in_macro("sg13g2_a21o_1", "ORIGIN 0 0 ;", "ORIGIN 0.005 0 ;")
    result, output = run_copy(pdk_root, tmp_path, lef_edits=[edit])
    assert_fails(result, output, "sg13g2_a21o_1 has ORIGIN 0.005 0, expected 0 0")


def test_cell_missing_from_gds_fails(pdk_root, tmp_path):
    result, output = run_copy(pdk_root, tmp_path, gds_edits=[copies.delete_cell("sg13g2_a21o_1")])
    assert_fails(result, output, "sg13g2_a21o_1: in sg13g2_stdcell.lef but not in sg13g2_stdcell.gds")


def test_reference_label_off_pin_fails(pdk_root, tmp_path):
    result, output = run_copy(pdk_root, tmp_path,
                              gds_edits=[copies.move_pin_label("sg13g2_inv_1", "A", 0, 400)])
    assert_fails(result, output, "sg13g2_inv_1: label A is not on a 8/2 pin shape")


def test_reference_psd_overhang_unequal_fails(pdk_root, tmp_path):
    # the same change in all three cells, so that they still agree
    edits = [copies.move_psd_right(cell, 5) for cell in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1")]
    result, output = run_copy(pdk_root, tmp_path, gds_edits=edits)
    assert_fails(result, output, "x_overhang = 0.07/0.075 (left/right)", "cannot hold")


# Missing and garbled input

@pytest.mark.parametrize("relative", copies.FILES, ids=lambda path: path.name)
def test_missing_file_fails(pdk_root, tmp_path, relative):
    result, output = run_copy(pdk_root, tmp_path, remove=[relative])
    assert_fails(result, output, "missing kit file", relative.name)


def test_pdk_root_unset_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run(None, tmp_path / "row.toml", environment)
    assert_fails(result, tmp_path / "row.toml", "PDK_ROOT is not set")


def test_truncated_lef_fails(pdk_root, tmp_path):
    edit = copies.truncate_after("sg13g2_nand2_1", "  SIZE")
    result, output = run_copy(pdk_root, tmp_path, lef_edits=[edit])
    assert_fails(result, output, "sg13g2_stdcell.lef", "file ends inside MACRO sg13g2_nand2_1")


@pytest.mark.parametrize("size", ["SIZE 1.92 BY 3,78 ;", "SIZE 1.92 3.78 ;", "SIZE 1.92 BY"])
def test_garbled_size_fails(pdk_root, tmp_path, size):
    edit = copies.replace_in_macro("sg13g2_nand2_1", "SIZE 1.92 BY 3.78 ;", size)
    result, output = run_copy(pdk_root, tmp_path, lef_edits=[edit])
    assert_fails(result, output, "sg13g2_stdcell.lef:")
    assert "SIZE" in result.stderr


def test_unknown_macro_statement_fails(pdk_root, tmp_path):
    edit = copies.replace_in_macro("sg13g2_nand2_1", "  SYMMETRY X Y ;\n",
                                   "  SYMMETRY X Y ;\n  TRACKOFFSET 0.1 ;\n")
    result, output = run_copy(pdk_root, tmp_path, lef_edits=[edit])
    assert_fails(result, output, "unknown statement 'TRACKOFFSET' in MACRO sg13g2_nand2_1")


def test_tech_lef_without_pitch_fails(pdk_root, tmp_path):
    result, output = run_copy(pdk_root, tmp_path,
                              tech_edits=[copies.drop_layer_statement("Metal2", "PITCH")])
    assert_fails(result, output, "LAYER Metal2 has no PITCH")


def test_truncated_gds_fails(pdk_root, tmp_path):
    copy = copies.make_copy(pdk_root, tmp_path / "pdk")
    gds = copy / copies.CELL_GDS
    gds.write_bytes(gds.read_bytes()[:len(gds.read_bytes()) // 2])
    result = run(copy, tmp_path / "row.toml")
    assert_fails(result, tmp_path / "row.toml", "sg13g2_stdcell.gds: cannot read")


# Track offsets and geometry helpers

def test_offsets_come_from_the_tech_lef(pdk_root, installed, tmp_path):
    result, output = run_copy(pdk_root, tmp_path,
                              tech_edits=[copies.replace_layer_statement("Metal2", "OFFSET", "OFFSET 0.24 ;")])
    assert result.returncode == 0, result.stderr
    tracks = tomllib.loads(output.read_text())["tracks"]
    assert tracks["vertical_offset"] == 0.24
    assert tracks["horizontal_offset"] == 0.0
    assert tracks["pins_on_grid"] < tomllib.loads(installed)["tracks"]["pins_on_grid"]


def test_missing_offset_fails(pdk_root, tmp_path):
    result, output = run_copy(pdk_root, tmp_path,
                              tech_edits=[copies.drop_layer_statement("Metal1", "OFFSET")])
    assert_fails(result, output, "LAYER Metal1 has no OFFSET")


def test_no_default_via1_fails(pdk_root, tmp_path):
    result, output = run_copy(pdk_root, tmp_path, tech_edits=[lambda text: text.replace(" DEFAULT\n", "\n")])
    assert_fails(result, output, "no DEFAULT single-cut VIA on Via1 with a Metal1 landing")


def test_via_cut_off_its_origin_fails(pdk_root, tmp_path):
    moved = copies.replace_once("Via  Via1_XX DEFAULT\n  RESISTANCE  20.00 ;\n  LAYER Metal1 ;\n"
                                "      RECT -0.145 -0.105 0.145 0.105 ;\n    LAYER Via1 ;\n"
                                "      RECT -0.095 -0.095 0.095 0.095 ;",
                                "Via  Via1_XX DEFAULT\n  RESISTANCE  20.00 ;\n  LAYER Metal1 ;\n"
                                "      RECT -0.145 -0.105 0.145 0.105 ;\n    LAYER Via1 ;\n"
                                "      RECT -0.095 -0.095 0.095 0.1 ;")
    result, output = run_copy(pdk_root, tmp_path, tech_edits=[moved])
    assert_fails(result, output, "VIA Via1_XX has its cut off its origin")
