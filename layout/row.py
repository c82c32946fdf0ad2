"""Row template and drawing helpers shared by the cell generators.

Coordinates are in nm (the GDS database unit is 1 nm).  Every row figure
comes from rules/sg13g2_row.toml.
"""

import argparse
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
ROW_RULES = ROOT / "rules/sg13g2_row.toml"

# kit layers (IHP SG13G2 layer map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

# front-end and Metal1 rules of the kit's DRC deck, in nm
CONT_SIZE = 160
CONT_POLY_ENCLOSURE = 70
METAL1_WIDTH = 160
METAL1_SPACE = 180


def nm(um):
    return int(round(um * 1000))


def read_row(path=ROW_RULES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def run_generator(cell, build, description):
    """Command line of a cell generator: build(out, work, row)."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("-o", "--out", default=str(ROOT / f"build/gds/{cell}.gds"))
    parser.add_argument("--work", default=str(ROOT / f"build/cells/{cell}"))
    parser.add_argument("--row", default=str(ROW_RULES))
    args = parser.parse_args()
    build(args.out, args.work, read_row(args.row))


class CellLayout:
    """One flat cell on the row template."""

    def __init__(self, name, sites, row=None):
        self.row = row or read_row()
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.width = sites * nm(self.row["site"]["width"])
        self.height = nm(self.row["site"]["height"])
        self._layers = {}
        self._template()

    def layer(self, spec):
        spec = tuple(spec)
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty box on {spec}: {x0} {y0} {x1} {y1}")
        self.top.shapes(self.layer(spec)).insert(db.Box(x0, y0, x1, y1))

    # Template: rails, wells, implants, ties, boundary

    def _template(self):
        row, width = self.row, self.width
        rails = row["rails"]
        half = nm(rails["width"]) // 2
        for net, y in (("VSS", nm(rails["vss_y"])), ("VDD", nm(rails["vdd_y"]))):
            self.pin(net, 0, y - half, width, y + half, label_at=(width // 2, y))

        well = row["nwell"]
        over = nm(well["x_overhang"])
        self.box(NWELL, -over, nm(well["y_bottom"]), width + over, nm(well["y_top"]))
        for region in row["psd"]:
            over = nm(region["x_overhang"])
            self.box(PSD, -over, nm(region["y_bottom"]), width + over, nm(region["y_top"]))

        contacts = row["tie_contacts"]
        size, pitch, first = nm(contacts["size"]), nm(contacts["pitch"]), nm(contacts["x_first"])
        for tie in row["tie"]:
            y0, y1 = nm(tie["y_bottom"]), nm(tie["y_top"])
            self.box(ACTIV, 0, y0, width, y1)
            middle = nm(tie["contact_y"])
            x = first
            while x + size <= width:
                self.box(CONT, x, middle - size // 2, x + size, middle + size // 2)
                x += pitch

        self.box(tuple(row["layers"]["boundary"]), 0, 0, width, self.height)

    # Pins and wiring

    def pin(self, net, x0, y0, x1, y1, label_at=None):
        """Metal1 with the pin purpose over it and a label."""
        layers = self.row["layers"]
        self.pin_shape(x0, y0, x1, y1)
        x, y = label_at or ((x0 + x1) // 2, (y0 + y1) // 2)
        self.top.shapes(self.layer(layers["label"])).insert(db.Text(net, db.Trans(x, y)))

    def pin_shape(self, x0, y0, x1, y1):
        """More Metal1 with the pin purpose over it, for a pin labelled elsewhere."""
        self.box(METAL1, x0, y0, x1, y1)
        self.box(tuple(self.row["layers"]["pin"]), x0, y0, x1, y1)

    def metal(self, x0, y0, x1, y1):
        self.box(METAL1, x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        self.box(GATPOLY, x0, y0, x1, y1)

    def poly_contact(self, x, y):
        """Contact centred on (x, y) with its poly pad; Metal1 is drawn by the caller."""
        half = CONT_SIZE // 2
        pad = half + CONT_POLY_ENCLOSURE
        self.box(CONT, x - half, y - half, x + half, y + half)
        self.poly(x - pad, y - pad, x + pad, y + pad)

    # Devices

    def place_strip(self, gds, activ_x0, activ_y0):
        """Copy a Magic strip so that its Activ starts at (activ_x0, activ_y0).

        Only Activ, GatPoly, Cont and Metal1 are taken.  Wells and implants come
        from the template, and Magic's port labels would name nets wrongly.
        """
        source = db.Layout()
        source.read(str(gds))
        cell = source.top_cell()
        activ = db.Region(cell.begin_shapes_rec(source.layer(*ACTIV)))
        if activ.is_empty():
            raise ValueError(f"{gds}: no Activ")
        if abs(source.dbu - 0.001) > 1e-9:
            raise ValueError(f"{gds}: database unit {source.dbu}, expected 0.001")
        bbox = activ.bbox()
        shift = db.Trans(activ_x0 - bbox.left, activ_y0 - bbox.bottom)
        placed = {}
        for spec in (ACTIV, GATPOLY, CONT, METAL1):
            region = db.Region(cell.begin_shapes_rec(source.layer(*spec))).transformed(shift)
            self.top.shapes(self.layer(spec)).insert(region)
            placed[spec] = region
        return Strip(placed)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        for index in list(self._layers.values()):
            merged = db.Region(self.top.shapes(index)).merged()
            if merged.is_empty():
                continue
            texts = [shape.text for shape in self.top.shapes(index).each() if shape.is_text()]
            self.top.shapes(index).clear()
            self.top.shapes(index).insert(merged)
            for text in texts:
                self.top.shapes(index).insert(text)
        self.layout.write(str(path))


class Strip:
    """A placed transistor strip: where its gates and diffusions ended up."""

    def __init__(self, placed):
        self.placed = placed
        activ = placed[ACTIV].bbox()
        self.bottom, self.top = activ.bottom, activ.top
        self.left, self.right = activ.left, activ.right
        gates = (placed[GATPOLY] & placed[ACTIV]).merged()
        self.gates = sorted(((box.left + box.right) // 2 for box in (poly.bbox() for poly in gates.each())))
        wires = sorted((poly.bbox() for poly in placed[METAL1].merged().each()), key=lambda box: box.left)
        self.diffusions = [((box.left + box.right) // 2, box) for box in wires]

    def diffusion(self, index):
        """Metal1 box of the index-th diffusion from the left."""
        return self.diffusions[index][1]


# Wiring patterns shared by the gates

def stub_to_rail(cell, wire, rail_y):
    """Extend a diffusion's Metal1 to the rail at rail_y."""
    cell.metal(wire.left, min(wire.bottom, rail_y), wire.right, max(wire.top, rail_y))


def gate_input(cell, net, column, pad_x, pad_y, strip_x, band, poly_to=None):
    """Gate contact at (pad_x, pad_y), tied to the gate column at x = column, under a pin strip.

    strip_x is the pin strip's (left, right), band its (bottom, top).  poly_to,
    if given, is the (bottom, top) that the gate column must span.
    """
    half = 65
    if poly_to:
        cell.poly(column - half, poly_to[0], column + half, poly_to[1])
    cell.poly_contact(pad_x, pad_y)
    pad = CONT_SIZE // 2 + CONT_POLY_ENCLOSURE
    cell.poly(min(column - half, pad_x - pad), pad_y - pad, max(column + half, pad_x + pad), pad_y + pad)
    cell.pin(net, strip_x[0], band[0], strip_x[1], band[1])
