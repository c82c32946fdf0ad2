"""LEF macro of one cell, written from its GDS."""

import argparse
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from cotter import files

# kit drawing layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)

GRID_UM = Decimal("0.005")
SUPPLIES = [("VDD", "POWER"), ("VSS", "GROUND")]


class LefError(Exception):
    pass


def load_toml(path, what):
    return files.load_toml(path, what, LefError)


def layer_pair(table, key, path):
    value = table.get(key)
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(number, int) and not isinstance(number, bool) for number in value)):
        raise LefError(f"{path}: [layers] {key} must be a pair of integers, found {value!r}")
    return tuple(value)


def read_row(path):
    row = load_toml(path, "row file")
    site = row.get("site")
    layers = row.get("layers")
    if not isinstance(site, dict) or not isinstance(layers, dict):
        raise LefError(f"{path}: [site] or [layers] table missing")
    name = site.get("name")
    if not isinstance(name, str) or not name:
        raise LefError(f"{path}: [site] name missing")
    return {
        "site": name,
        "boundary": layer_pair(layers, "boundary", path),
        "pin": layer_pair(layers, "pin", path),
        "label": layer_pair(layers, "label", path),
    }


def read_ports(path, cell):
    """(name, direction, use) of every port, output first and supplies last."""
    cells = load_toml(path, "cell rules")
    entry = cells.get(cell)
    if not isinstance(entry, dict):
        raise LefError(f"cell {cell} is not described in {path}")

    output = entry.get("output")
    inputs = entry.get("inputs")
    mode_pin = entry.get("mode_pin")
    if not isinstance(output, str) or not isinstance(inputs, list) \
            or not all(isinstance(name, str) for name in inputs):
        raise LefError(f"{path}: [{cell}] needs output and a list of inputs")
    if mode_pin is not None and not isinstance(mode_pin, str):
        raise LefError(f"{path}: [{cell}] mode_pin must be a pin name")

    ports = [(output, "OUTPUT", "SIGNAL")]
    ports += [(name, "INPUT", "SIGNAL") for name in inputs]
    if mode_pin is not None:
        ports.append((mode_pin, "INPUT", "SIGNAL"))
    ports += [(name, "INOUT", use) for name, use in SUPPLIES]

    names = [name for name, _, _ in ports]
    if len(set(names)) != len(names):
        raise LefError(f"{path}: [{cell}] names a port twice: {names}")
    return ports


def read_layout(path):
    if not Path(path).is_file():
        raise LefError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"cannot read GDS {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path} must hold exactly one top cell, found {len(tops)}")
    return layout, tops[0]


class Extraction:
    """Nets of a flat cell, on Metal1 alone or joined through contacts, poly and diffusion."""

    def __init__(self, layout, top, pin_layer, through_devices):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def layer(pair, name):
            return self.l2n.make_polygon_layer(layout.layer(*pair), name)

        # pin purpose counts as drawn Metal1, so a pin shape alone still carries its net
        self.metal1 = layer(METAL1, "metal1_drawing") + layer(pin_layer, "metal1_pin")
        self.l2n.register(self.metal1, "metal1")
        self.l2n.connect(self.metal1)

        if through_devices:
            self.activ = layer(ACTIV, "activ")
            self.poly = layer(GATPOLY, "gatpoly")
            self.cont = layer(CONT, "cont")
            self.diffusion = self.activ - self.poly
            self.l2n.register(self.diffusion, "diffusion")
            for conductor in (self.cont, self.poly, self.diffusion):
                self.l2n.connect(conductor)
            self.l2n.connect(self.metal1, self.cont)
            self.l2n.connect(self.cont, self.poly)
            self.l2n.connect(self.cont, self.diffusion)
        self.l2n.extract_netlist()

        circuits = list(self.l2n.netlist().each_circuit_top_down())
        if len(circuits) != 1:
            raise LefError(f"expected one circuit from the flat cell, found {len(circuits)}")
        self.circuit = circuits[0]

    def metal(self, net):
        return self.l2n.shapes_of_net(net, self.metal1, True).merged()

    def gate_area(self, net):
        return (self.l2n.shapes_of_net(net, self.poly, True) & self.activ).merged().area()

    def diffusion_area(self, net):
        return self.l2n.shapes_of_net(net, self.diffusion, True).merged().area()

    def net_at(self, point):
        return self.l2n.probe_net(self.metal1, point)


def boundary_box(layout, top, layer, path):
    region = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    if region.is_empty():
        raise LefError(f"{path}: no boundary on layer {layer[0]}/{layer[1]}")
    if region.count() != 1 or not region.is_box():
        raise LefError(f"{path}: boundary on layer {layer[0]}/{layer[1]} is not one rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{path}: boundary starts at ({box.left}, {box.bottom}) dbu, not at the origin")
    return box


def pin_labels(extraction, layout, top, label_layer, ports, path):
    """Net and label point of every port."""
    port_names = {name for name, _, _ in ports}
    by_name = {}
    by_net = {}

    iterator = top.begin_shapes_rec(layout.layer(*label_layer))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            name = text.string
            where = f"label {name} at ({text.x}, {text.y}) dbu"
            if name not in port_names:
                raise LefError(f"{path}: {where} is not a port of {top.name} (ports: {sorted(port_names)})")
            net = extraction.net_at(db.Point(text.x, text.y))
            if net is None:
                raise LefError(f"{path}: {where} has no Metal1 under it")
            if net.cluster_id in by_net:
                raise LefError(f"{path}: {by_net[net.cluster_id]} and {where} sit on one net")
            if name in by_name:
                raise LefError(f"{path}: {where} names a second net")
            by_net[net.cluster_id] = where
            by_name[name] = (net, db.Point(text.x, text.y))
        iterator.next()

    missing = [name for name, _, _ in ports if name not in by_name]
    if missing:
        raise LefError(f"{path}: no label for port {', '.join(missing)}")
    return by_name


def rectangles(region, grid, what, layer="Metal1"):
    """Merged Manhattan region as boxes, sorted."""
    merged = region.merged()
    if not merged.grid_check(grid, grid).is_empty():
        raise LefError(f"{what}: {layer} off the {GRID_UM} um grid")

    boxes = []
    for polygon in merged.each():
        if not polygon.is_rectilinear():
            raise LefError(f"{what}: non-Manhattan {layer} at {polygon.bbox()}")
        # take the cut direction that gives fewer rectangles, horizontal on a tie
        horizontal = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
        vertical = polygon.decompose_trapezoids(db.Polygon.TD_vtrapezoids)
        pieces = vertical if len(vertical) < len(horizontal) else horizontal
        for piece in pieces:
            if not piece.is_box():
                raise LefError(f"{what}: {layer} piece {piece} is not a rectangle")
            boxes.append(piece.bbox())
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def metal2_obstruction(layout, top, pin_layer, labels, grid, path):
    """Every Metal2 shape as OBS rectangles.

    A PORT here holds Metal1 only, so Metal2 that Via1 joins to a pin's Metal1 would belong
    in that PORT and be hidden by an OBS; such a cell fails instead.
    """
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*METAL2))).merged()
    if metal2.is_empty():
        return []

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal1 = (l2n.make_polygon_layer(layout.layer(*METAL1), "metal1_drawing")
              + l2n.make_polygon_layer(layout.layer(*pin_layer), "metal1_pin"))
    via1 = l2n.make_polygon_layer(layout.layer(*VIA1), "via1")
    upper = l2n.make_polygon_layer(layout.layer(*METAL2), "metal2")
    l2n.register(metal1, "metal1")
    for conductor in (metal1, via1, upper):
        l2n.connect(conductor)
    l2n.connect(metal1, via1)
    l2n.connect(via1, upper)
    l2n.extract_netlist()
    for name, (_, point) in sorted(labels.items()):
        net = l2n.probe_net(metal1, point)
        if net is not None and not l2n.shapes_of_net(net, upper, True).is_empty():
            raise LefError(f"{path}: Metal2 joined to pin {name} through Via1; a PORT holds Metal1 only")
    return rectangles(metal2, grid, f"{path} obstruction", "Metal2")


class Formatter:
    def __init__(self, dbu):
        self.dbu = Decimal(str(dbu))

    @staticmethod
    def plain(value):
        text = format(value.normalize(), "f")
        return "0" if text in ("-0", "0") else text

    def length(self, value):
        return self.plain(Decimal(value) * self.dbu)

    def area(self, value):
        return self.plain(Decimal(value) * self.dbu * self.dbu)

    def rect(self, box):
        return "RECT " + " ".join(self.length(value) for value in box) + " ;"


def build_macro(layout, top, gds_path, row, ports):
    grid = GRID_UM / Decimal(str(layout.dbu))
    if grid != grid.to_integral_value():
        raise LefError(f"{gds_path}: database unit {layout.dbu} um does not divide the {GRID_UM} um grid")
    grid = int(grid)

    box = boundary_box(layout, top, row["boundary"], gds_path)
    wired = Extraction(layout, top, row["pin"], through_devices=True)
    drawn = Extraction(layout, top, row["pin"], through_devices=False)
    labels = pin_labels(wired, layout, top, row["label"], ports, gds_path)

    # A port holds only the Metal1 joined to its label through Metal1, as in the kit's
    # own LEF. Metal of the same net reached through poly or diffusion is left to OBS,
    # while the antenna areas still cover the whole net.
    pins = []
    pin_metal = db.Region()
    port_ids = set()
    for name, direction, use in ports:
        net, point = labels[name]
        port_net = drawn.net_at(point)
        port_ids.add(port_net.cluster_id)
        metal = drawn.metal(port_net)
        pin_metal += metal
        antenna = None
        if direction == "INPUT":
            antenna = ("ANTENNAGATEAREA", wired.gate_area(net))
        elif direction == "OUTPUT":
            antenna = ("ANTENNADIFFAREA", wired.diffusion_area(net))
        pins.append({
            "name": name,
            "direction": direction,
            "use": use,
            "antenna": antenna,
            "rects": rectangles(metal, grid, f"{gds_path} pin {name}"),
        })

    obstruction = db.Region()
    for net in drawn.circuit.each_net():
        if net.cluster_id not in port_ids:
            obstruction += drawn.metal(net)
    obstruction.merge()
    if not (obstruction & pin_metal).is_empty():
        raise LefError(f"{gds_path}: obstruction metal overlaps pin metal")

    return {
        "name": top.name,
        "dbu": layout.dbu,
        "size": (box.width(), box.height()),
        "pins": pins,
        "obstruction": rectangles(obstruction, grid, f"{gds_path} obstruction"),
        "obstruction_metal2": metal2_obstruction(layout, top, row["pin"], labels, grid, gds_path),
    }


def format_lef(macro, site, source):
    number = Formatter(macro["dbu"])
    name = macro["name"]
    width, height = macro["size"]
    lines = [
        f"# Generated by cotter/lef.py from {source}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number.length(width)} BY {number.length(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]

    for pin in macro["pins"]:
        lines += [
            f"  PIN {pin['name']}",
            f"    DIRECTION {pin['direction']} ;",
            f"    USE {pin['use']} ;",
        ]
        if pin["use"] != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        if pin["antenna"] is not None:
            keyword, area = pin["antenna"]
            if keyword == "ANTENNAGATEAREA":
                lines.append("    ANTENNAMODEL OXIDE1 ;")
                lines.append(f"      {keyword} {number.area(area)} LAYER Metal1 ;")
            else:
                lines.append(f"    {keyword} {number.area(area)} LAYER Metal1 ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        {number.rect(box)}" for box in pin["rects"]]
        lines += ["    END", f"  END {pin['name']}"]

    layers = [(layer, macro[key]) for layer, key in (("Metal1", "obstruction"), ("Metal2", "obstruction_metal2"))
              if macro.get(key)]
    if layers:
        lines.append("  OBS")
        for layer, boxes in layers:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {number.rect(box)}" for box in boxes]
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cotter.lef", description=__doc__)
    parser.add_argument("gds", help="cell GDS with one flat top cell")
    parser.add_argument("-o", "--output", required=True, help="LEF file to write")
    parser.add_argument("--row", default="rules/sg13g2_row.toml")
    parser.add_argument("--cells", default="rules/dml_cells.toml")
    args = parser.parse_args(argv)

    try:
        row = read_row(args.row)
        layout, top = read_layout(args.gds)
        ports = read_ports(args.cells, top.name)
        macro = build_macro(layout, top, args.gds, row, ports)
        text = format_lef(macro, row["site"], args.gds)
        output = Path(args.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except LefError as error:
        print(f"cotter.lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
