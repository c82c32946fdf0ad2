"""Tests of cotter/lef.py on kit cells copied at test time."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
ROW = CASES / "row.toml"
CELLS = CASES / "cells.toml"

sys.path.insert(0, str(ROOT))
from cotter import lef  # noqa: E402

spec = importlib.util.spec_from_file_location("kit_copy", CASES / "kit_copy.py")
kit_copy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_copy)


def run_lef(gds, output, row=ROW, cells=CELLS):
    return subprocess.run(
        [sys.executable, "-m", "cotter.lef", str(gds), "-o", str(output),
         "--row", str(row), "--cells", str(cells)],
        cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def build(tmp_path):
    def make(case):
        gds = tmp_path / f"{case}.gds"
        kit_copy.write_case(case, gds)
        return gds
    return make


def made_lef(build, tmp_path, case):
    gds = build(case)
    output = tmp_path / f"{case}.lef"
    result = run_lef(gds, output)
    assert result.returncode == 0, result.stderr
    return gds, output.read_text()


# LEF reading

def parse_lef(text):
    """SIZE, pins and OBS of the one macro in text, lengths in dbu of 1 nm."""
    def dbu(word):
        return round(float(word) * 1000)

    macro = {"pins": {}, "obs": db.Region(), "lines": text.splitlines()}
    target = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            macro["size"] = (dbu(words[1]), dbu(words[3]))
        elif words[0] == "PIN":
            target = {"region": db.Region(), "rects": 0}
            macro["pins"][words[1]] = target
        elif words[0] == "OBS":
            target = {"region": macro["obs"], "rects": 0}
        elif words[0] in ("DIRECTION", "USE", "SHAPE") and target is not None:
            target[words[0].lower()] = words[1]
        elif words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            target[words[0]] = round(float(words[1]) * 1e6)
        elif words[0] == "RECT":
            x1, y1, x2, y2 = (dbu(word) for word in words[1:5])
            target["region"].insert(db.Box(x1, y1, x2, y2))
            target["rects"] += 1
    return macro


# reference nets, built from plain region operations

def reference(gds):
    """Port metal, gate area and diffusion area of every labelled net, and the Metal1 outside ports.

    A port is the Metal1 piece under the label. Other pieces of the net, joined only
    through poly or diffusion, are counted in "pieces" and belong to the obstruction.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    metal = (region((8, 0)) + region((8, 2))).merged()
    poly = region((5, 0))
    activ = region((1, 0))
    diffusion = (activ - poly).merged()
    contacts = region((6, 0))

    pieces = [("metal", p) for p in metal.each()] + [("poly", p) for p in poly.each()] \
        + [("diffusion", p) for p in diffusion.each()]
    parent = list(range(len(pieces)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for contact in contacts.each():
        touched = [i for i, (_, polygon) in enumerate(pieces)
                   if not (db.Region(polygon) & db.Region(contact)).is_empty()]
        for index in touched[1:]:
            parent[find(index)] = find(touched[0])

    labels = {}
    labelled = set()
    for shape in top.shapes(layout.layer(8, 25)).each():
        point = db.Point(shape.text.x, shape.text.y)
        for index, (kind, polygon) in enumerate(pieces):
            if kind == "metal" and polygon.inside(point):
                labels[find(index)] = shape.text.string
                labelled.add(index)

    nets = {}
    obstruction = db.Region()
    for index, (kind, polygon) in enumerate(pieces):
        if kind == "metal" and index not in labelled:
            obstruction.insert(polygon)
        name = labels.get(find(index))
        if name is None:
            continue
        net = nets.setdefault(name, {"port": db.Region(), "metal": db.Region(), "poly": db.Region(),
                                     "diffusion": db.Region(), "pieces": 0})
        net[kind].insert(polygon)
        if kind == "metal":
            net["pieces"] += 1
        if index in labelled:
            net["port"].insert(polygon)
    for net in nets.values():
        net["gate_area"] = (net["poly"] & activ).area()
        net["diffusion_area"] = net["diffusion"].area()
    boundary = region((189, 4)).bbox()
    return nets, obstruction.merged(), metal, boundary


def same(first, second):
    return (first ^ second).is_empty() and first.merged().area() == second.merged().area()


# ports and obstruction

@pytest.mark.parametrize("case", ["nand2", "dfrbpq", "joined", "pinless"])
def test_every_port_is_the_metal_under_its_label(build, tmp_path, case):
    gds, text = made_lef(build, tmp_path, case)
    macro = parse_lef(text)
    nets, obstruction, metal, _ = reference(gds)

    assert sorted(macro["pins"]) == sorted(nets)
    for name, pin in macro["pins"].items():
        assert same(pin["region"], nets[name]["port"]), name
        # rectangles of one pin never overlap
        assert pin["region"].area() == pin["region"].merged().area(), name

    assert same(macro["obs"], obstruction)
    everything = macro["obs"].dup()
    for pin in macro["pins"].values():
        everything += pin["region"]
    assert same(everything, metal)


@pytest.mark.parametrize("case", ["dfrbpq", "pinless", "joined"])
def test_no_obstruction_over_a_pin(build, tmp_path, case):
    _, text = made_lef(build, tmp_path, case)
    macro = parse_lef(text)
    assert not macro["obs"].is_empty()
    for name, pin in macro["pins"].items():
        assert (macro["obs"] & pin["region"]).is_empty(), name
        assert macro["obs"].interacting(pin["region"]).is_empty(), name


def test_pinless_net_becomes_obstruction(build, tmp_path):
    _, text = made_lef(build, tmp_path, "pinless")
    macro = parse_lef(text)
    added = db.Region(db.Box(800, 640, 1120, 1000))
    assert same(macro["obs"], added)


def test_piece_joined_through_diffusion_or_poly_is_obstruction(build, tmp_path):
    gds, text = made_lef(build, tmp_path, "joined")
    macro = parse_lef(text)
    nets, _, metal, _ = reference(gds)
    kit_port = parse_lef(kit_copy.kit_macro("sg13g2_nand2_1"))["pins"]

    for name, box in (("Y", (1360, 300, 1580, 540)), ("A", (1130, 3240, 1300, 3480))):
        piece = db.Region(db.Box(*box))
        port = macro["pins"][name]["region"]
        # the piece touches no other Metal1, so only the contact joins it to the pin
        assert same(metal.interacting(piece), piece), name
        assert nets[name]["pieces"] == 2, name
        assert (piece & port).is_empty(), name
        assert (piece - macro["obs"]).is_empty(), name
        assert same(port, kit_port[name]["region"]), name


def test_kit_multi_piece_net(build, tmp_path):
    gds, text = made_lef(build, tmp_path, "dfrbpq")
    macro = parse_lef(text)
    nets, _, _, _ = reference(gds)

    # RESET_B of sg13g2_dfrbpq_1 has a second Metal1 piece joined through poly
    assert nets["RESET_B"]["pieces"] == 2
    port = macro["pins"]["RESET_B"]["region"]
    assert port.merged().count() == 1
    assert same(port, nets["RESET_B"]["port"])
    assert (nets["RESET_B"]["metal"] - port - macro["obs"]).is_empty()


@pytest.mark.parametrize("case", ["nand2", "dfrbpq"])
def test_ports_and_obstruction_match_kit_lef(build, tmp_path, case):
    _, text = made_lef(build, tmp_path, case)
    macro = parse_lef(text)
    kit = parse_lef(kit_copy.kit_macro(kit_copy.CASES[case][0]))

    assert sorted(macro["pins"]) == sorted(kit["pins"])
    for name, pin in macro["pins"].items():
        assert same(pin["region"], kit["pins"][name]["region"]), name
    assert same(macro["obs"], kit["obs"])


# macro header and pins

def test_size_equals_boundary(build, tmp_path):
    gds, text = made_lef(build, tmp_path, "nand2")
    macro = parse_lef(text)
    _, _, _, boundary = reference(gds)
    assert macro["size"] == (boundary.width(), boundary.height())
    assert "  SIZE 1.92 BY 3.78 ;" in macro["lines"]
    for line in ("  CLASS CORE ;", "  ORIGIN 0 0 ;", "  FOREIGN case_nand2 0 0 ;",
                 "  SYMMETRY X Y ;", "  SITE CoreSite ;", "END case_nand2"):
        assert line in macro["lines"]


def test_first_line_names_generator(build, tmp_path):
    gds, text = made_lef(build, tmp_path, "nand2")
    first = text.splitlines()[0]
    assert first.startswith("# ") and "generated by cotter/lef.py" in first.lower()
    assert str(gds) in first


def test_directions_uses_and_antenna(build, tmp_path):
    for case in ("nand2", "joined"):
        gds, text = made_lef(build, tmp_path, case)
        pins = parse_lef(text)["pins"]
        nets, _, _, _ = reference(gds)

        assert pins["Y"]["direction"] == "OUTPUT" and pins["Y"]["use"] == "SIGNAL"
        assert pins["Y"]["ANTENNADIFFAREA"] == nets["Y"]["diffusion_area"]
        for name in ("A", "B"):
            assert pins[name]["direction"] == "INPUT" and pins[name]["use"] == "SIGNAL"
            assert pins[name]["ANTENNAGATEAREA"] == nets[name]["gate_area"]
            assert "ANTENNADIFFAREA" not in pins[name]
        for name, use in (("VDD", "POWER"), ("VSS", "GROUND")):
            assert pins[name]["direction"] == "INOUT"
            assert pins[name]["use"] == use
            assert pins[name]["shape"] == "ABUTMENT"

    # the kit's own figures for sg13g2_nand2_1
    pins = parse_lef(made_lef(build, tmp_path, "nand2")[1])["pins"]
    assert pins["A"]["ANTENNAGATEAREA"] == 241800
    assert pins["Y"]["ANTENNADIFFAREA"] == 677200


def test_output_is_repeatable(build, tmp_path):
    gds = build("dfrbpq")
    texts = []
    for name in ("first.lef", "second.lef"):
        assert run_lef(gds, tmp_path / name).returncode == 0
        texts.append((tmp_path / name).read_text())
    assert texts[0] == texts[1]

    lines = texts[0].splitlines()
    start = lines.index("  OBS")
    rects = [line for line in lines[start:] if line.strip().startswith("RECT")]
    keys = [tuple(float(word) for word in line.split()[1:5]) for line in rects]
    assert keys == sorted(keys)


def test_grid_limit(build, tmp_path):
    assert run_lef(build("on_grid"), tmp_path / "on.lef").returncode == 0
    result = run_lef(build("off_grid"), tmp_path / "off.lef")
    assert result.returncode != 0
    assert "grid" in result.stderr
    assert not (tmp_path / "off.lef").exists()


# rectangle cut

@pytest.mark.parametrize("angle", [0, 1])
def test_rectangle_cut_takes_the_fewer(angle):
    # an I shape cut across its stem gives three rectangles, along it five
    shape = db.Region()
    shape.insert(db.Box(0, 0, 100, 20))
    shape.insert(db.Box(40, 20, 60, 200))
    shape.insert(db.Box(0, 200, 100, 220))
    shape.transform(db.Trans(angle, False, 0, 0))
    boxes = lef.rectangles(shape, 5, "I shape")
    assert len(boxes) == 3
    cover = db.Region()
    for box in boxes:
        cover.insert(db.Box(*box))
    assert same(cover, shape)
    assert boxes == sorted(boxes)


# failures

@pytest.mark.parametrize("case, message", [
    ("label_off_metal", "no Metal1 under it"),
    ("label_missing", "no label for port B"),
    ("label_twice", "sit on one net"),
    ("label_two_nets", "names a second net"),
    ("label_not_port", "is not a port"),
    ("no_boundary", "no boundary"),
])
def test_broken_cell_fails(build, tmp_path, case, message):
    output = tmp_path / "out.lef"
    result = run_lef(build(case), output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_gds_fails(tmp_path):
    result = run_lef(tmp_path / "absent.gds", tmp_path / "out.lef")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file\n" * 20)
    result = run_lef(gds, tmp_path / "out.lef")
    assert result.returncode != 0
    assert "cannot read GDS" in result.stderr


def test_cell_without_rules_fails(build, tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text('[other]\noutput = "Y"\ninputs = ["A"]\n')
    result = run_lef(build("nand2"), tmp_path / "out.lef", cells=cells)
    assert result.returncode != 0
    assert "not described" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("", "[site] or [layers] table missing"),
    ('[site]\nname = "CoreSite"\n', "[site] or [layers] table missing"),
    ('[site]\nname = "CoreSite"\n[layers]\nboundary = [189]\npin = [8, 2]\nlabel = [8, 25]\n',
     "[layers] boundary must be a pair of integers"),
    ("[site\nname = ", "cannot parse row file"),
])
def test_garbled_row_file_fails(build, tmp_path, text, message):
    row = tmp_path / "row.toml"
    row.write_text(text)
    result = run_lef(build("nand2"), tmp_path / "out.lef", row=row)
    assert result.returncode != 0
    assert message in result.stderr


def test_garbled_cell_rules_fail(build, tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text('[case_nand2]\noutput = "Y"\ninputs = "A"\n')
    result = run_lef(build("nand2"), tmp_path / "out.lef", cells=cells)
    assert result.returncode != 0
    assert "needs output and a list of inputs" in result.stderr


def test_missing_row_file_fails(build, tmp_path):
    result = run_lef(build("nand2"), tmp_path / "out.lef", row=tmp_path / "absent.toml")
    assert result.returncode != 0
    assert "cannot read row file" in result.stderr


# Metal2: written as OBS, never as part of a pin

METAL2 = (10, 0)
VIA1 = (19, 0)


def with_metal2(gds, *shapes, via=None):
    """Add Metal2 shapes (boxes or polygons, dbu) and one Via1 box to a case's GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for shape in shapes:
        top.shapes(layout.layer(*METAL2)).insert(shape)
    if via is not None:
        top.shapes(layout.layer(*VIA1)).insert(db.Box(*via))
    layout.write(str(gds))
    return gds


def obs_layers(text):
    """{layer: Region} of the OBS block, lengths in dbu of 1 nm."""
    layers, layer, inside = {}, None, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["OBS"]:
            inside = True
        elif inside and words[:1] == ["END"]:
            break
        elif inside and words[:1] == ["LAYER"]:
            layer = words[1]
            layers[layer] = db.Region()
        elif inside and words[:1] == ["RECT"]:
            layers[layer].insert(db.Box(*(round(float(word) * 1000) for word in words[1:5])))
    return layers


def test_metal2_wire_becomes_obstruction(build, tmp_path):
    _, plain = made_lef(build, tmp_path, "pinless")
    wire = db.Box(800, 700, 1900, 920)
    gds = with_metal2(build("pinless"), wire, via=(865, 725, 1055, 915))
    result = run_lef(gds, tmp_path / "metal2.lef")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "metal2.lef").read_text()

    layers = obs_layers(text)
    assert list(layers) == ["Metal1", "Metal2"]
    assert same(layers["Metal2"], db.Region(wire))
    assert same(layers["Metal1"], obs_layers(plain)["Metal1"])
    # the pins keep their Metal1 alone
    assert parse_lef(text)["pins"].keys() == parse_lef(plain)["pins"].keys()
    for name, pin in parse_lef(text)["pins"].items():
        assert same(pin["region"], parse_lef(plain)["pins"][name]["region"]), name


def test_metal2_alone_opens_its_own_obstruction(build, tmp_path):
    wire = db.Box(200, 2400, 1700, 2600)
    gds = with_metal2(build("nand2"), wire)
    assert run_lef(gds, tmp_path / "metal2.lef").returncode == 0
    text = (tmp_path / "metal2.lef").read_text()
    assert list(obs_layers(text)) == ["Metal2"]
    assert same(obs_layers(text)["Metal2"], db.Region(wire))
    assert "    LAYER Metal2 ;" in text.splitlines()


def test_metal2_over_another_pin_is_written(build, tmp_path):
    # Metal2 of a pinless net may pass over pin A; row_qa, not the writer, judges the pin's access
    wire = db.Box(800, 1500, 1700, 1700)
    gds = with_metal2(build("pinless"), wire, via=(865, 725, 1055, 915))
    gds = with_metal2(gds, db.Box(800, 700, 1000, 1700))
    assert run_lef(gds, tmp_path / "over.lef").returncode == 0
    text = (tmp_path / "over.lef").read_text()
    assert not (obs_layers(text)["Metal2"] & parse_lef(text)["pins"]["A"]["region"]).is_empty()


def test_metal2_on_a_pin_net_fails(build, tmp_path):
    # Via1 on pin A's Metal1, and Metal2 over it
    gds = with_metal2(build("nand2"), db.Box(1300, 1560, 1800, 1810), via=(1340, 1590, 1530, 1780))
    output = tmp_path / "out.lef"
    result = run_lef(gds, output)
    assert result.returncode != 0
    assert "Metal2 joined to pin A through Via1" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("shape, message", [
    (db.Polygon([db.Point(200, 2400), db.Point(1700, 2400), db.Point(1500, 2600), db.Point(200, 2600)]),
     "non-Manhattan Metal2"),
    (db.Box(200, 2400, 1701, 2600), "Metal2 off the 0.005 um grid"),
])
def test_broken_metal2_fails(build, tmp_path, shape, message):
    gds = with_metal2(build("nand2"), shape)
    output = tmp_path / "out.lef"
    result = run_lef(gds, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
