"""row_qa: each cell's GDS and LEF held to the row template, rules ROW.1 to ROW.6.

    klayout -b -r decks/row_qa.py -rd gds=CELL.gds -rd lef=CELL.lef -rd report=CELL.lyrdb
        [-rd cells=NAME,NAME] [-rd row=rules/sg13g2_row.toml] [-rd figures=1]

Without cells, every CLASS CORE macro of the LEF is checked, and each must be a cell of the GDS.
figures=1 also prints each cell's rails and the track crossings where a Via1 lands on each pin.
The same keys work as KEY=VALUE arguments to a Python that has the klayout module.
Exit status: 0 silent, 1 findings, 2 an input that cannot be read.
"""

import sys
from collections import Counter
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

KEYS = ("gds", "lef", "report", "cells", "row", "figures")
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cotter.files import load_toml  # noqa: E402
from decks import command  # noqa: E402
from cotter.rowviews import (  # noqa: E402
    ACTIV, METAL1, NWELL, PSD, Shape, Units, ViewError, crossings, describe_regions,
    full_width_band, lef_region, read_cell_lef, region_of, shapes_of, via_room)

RULES = {
    "ROW.1": "height: the boundary and the LEF SIZE are the template's row height",
    "ROW.2": "site multiple: the width is a whole number of sites in the GDS and in the LEF",
    "ROW.3": "rails: VDD and VSS on Metal1, full width, at the template's width and centre, labelled",
    "ROW.4": "pin on track: each signal pin shape holds a track crossing with room for a Via1 landing",
    "ROW.5": "LEF pin equal to its shape: each PORT equals its net's Metal1, OBS covers the rest and no pin",
    "ROW.6": "wells and implants: NWell, pSD and the tie strips have the template's edges",
}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
# the only routing layer that the template's pins and rails may use, and its GDS layer
PIN_LAYER = "Metal1"
# markers kept for one finding in the report
MARKERS = 20


class DeckError(Exception):
    pass


# inputs

def read_options(given):
    options = {key: given[key] for key in KEYS if given.get(key) not in (None, "")}
    for key in ("gds", "lef", "report"):
        if key not in options:
            raise DeckError(f"-rd {key}=... is required")
    options.setdefault("row", str(ROOT / "rules/sg13g2_row.toml"))
    return options


def number(table, key, where, positive=False):
    value = table.get(key) if isinstance(table, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or (positive and value <= 0):
        raise DeckError(f"{where}: {key} must be a{' positive' if positive else ''} number, found {value!r}")
    return Decimal(str(value))


def layer_pair(table, key, where):
    value = table.get(key)
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(item, int) and not isinstance(item, bool) for item in value)):
        raise DeckError(f"{where}: [layers] {key} must be a pair of integers, found {value!r}")
    return tuple(value)


def read_template(path):
    """The row figures in um, as Decimal, and the layers."""
    row = load_toml(path, "row template", DeckError)
    tables = {}
    for name in ("site", "rails", "nwell", "tracks", "via1", "layers"):
        if not isinstance(row.get(name), dict):
            raise DeckError(f"{path}: [{name}] missing")
        tables[name] = row[name]
    for name in ("psd", "tie"):
        if not isinstance(row.get(name), list) or not row[name] \
                or not all(isinstance(item, dict) for item in row[name]):
            raise DeckError(f"{path}: [[{name}]] missing")
    site, rails, tracks = tables["site"], tables["rails"], tables["tracks"]
    if not isinstance(site.get("name"), str) or not site["name"]:
        raise DeckError(f"{path}: [site] name missing")
    for table, key in ((rails, "layer"), (tracks, "horizontal_layer")):
        if table.get(key) != PIN_LAYER:
            raise DeckError(f"{path}: {key} is {table.get(key)!r}; the deck knows the GDS layer of {PIN_LAYER} only")

    landings = tables["via1"].get("landings")
    if (not isinstance(landings, list) or not landings
            or not all(isinstance(rect, list) and len(rect) == 4 for rect in landings)):
        raise DeckError(f"{path}: [via1] landings must be a list of [x0, y0, x1, y1]")
    template = {
        "site": site["name"],
        "site_width": number(site, "width", f"{path} [site]", True),
        "height": number(site, "height", f"{path} [site]", True),
        "rail_width": number(rails, "width", f"{path} [rails]", True),
        "rails": {"VSS": number(rails, "vss_y", f"{path} [rails]"), "VDD": number(rails, "vdd_y", f"{path} [rails]")},
        "nwell": region_figures(tables["nwell"], f"{path} [nwell]"),
        "psd": sorted(region_figures(item, f"{path} [[psd]]") for item in row["psd"]),
        "ties": [],
        "tracks": tuple(number(tracks, key, f"{path} [tracks]", key.endswith("pitch")) for key in
                        ("vertical_offset", "vertical_pitch", "horizontal_offset", "horizontal_pitch")),
        "landings": [tuple(number({"v": value}, "v", f"{path} [via1] landings") for value in rect)
                     for rect in landings],
        "boundary": layer_pair(tables["layers"], "boundary", path),
        "pin": layer_pair(tables["layers"], "pin", path),
        "label": layer_pair(tables["layers"], "label", path),
    }
    for tie in row["tie"]:
        if tie.get("net") not in SUPPLIES:
            raise DeckError(f"{path}: [[tie]] net must be VDD or VSS, found {tie.get('net')!r}")
        template["ties"].append((tie["net"], number(tie, "y_bottom", f"{path} [[tie]]"),
                                 number(tie, "y_top", f"{path} [[tie]]"), number(tie, "contact_y", f"{path} [[tie]]")))
    for x0, y0, x1, y1 in template["landings"]:
        if not (x0 < 0 < x1 and y0 < 0 < y1):
            raise DeckError(f"{path}: [via1] landing {[float(value) for value in (x0, y0, x1, y1)]} "
                            "does not hold its cut's centre")
    return template


def region_figures(table, where):
    return (number(table, "y_bottom", where), number(table, "y_top", where), number(table, "x_overhang", where))


def in_dbu(template, units, where):
    """The template in integer database units of the GDS."""
    def dbu(value):
        try:
            return units.to_dbu(value, where)
        except ViewError as error:
            raise DeckError(str(error))
    figures = dict(template)
    for key in ("site_width", "height", "rail_width"):
        figures[key] = dbu(template[key])
    if figures["rail_width"] % 2:
        raise DeckError(f"{where}: rail width {template['rail_width']} um is an odd count of database units")
    figures["rails"] = {net: dbu(value) for net, value in template["rails"].items()}
    figures["nwell"] = tuple(dbu(value) for value in template["nwell"])
    figures["psd"] = [tuple(dbu(value) for value in region) for region in template["psd"]]
    figures["ties"] = [(net, *(dbu(value) for value in values)) for net, *values in template["ties"]]
    figures["tracks"] = tuple(dbu(value) for value in template["tracks"])
    figures["landings"] = [tuple(dbu(value) for value in rect) for rect in template["landings"]]
    return figures


def read_gds(path):
    if not Path(path).is_file():
        raise DeckError(f"GDS {path} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeckError(f"cannot read GDS {path}: {str(error).splitlines()[0]}")
    if layout.cells() == 0:
        raise DeckError(f"GDS {path} holds no cell")
    ghosts = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if ghosts:
        raise DeckError(f"GDS {path} places {', '.join(ghosts)} but does not define it")
    return layout


def read_lef(path):
    if not Path(path).is_file():
        raise DeckError(f"LEF {path} not found")
    try:
        return read_cell_lef(path)
    except ViewError as error:
        raise DeckError(str(error))


def chosen_cells(options, macros, layout):
    if "cells" in options:
        names = [name.strip() for name in options["cells"].split(",") if name.strip()]
        unknown = [name for name in names if name not in macros]
        if not names or unknown:
            raise DeckError(f"cells: {', '.join(unknown) or 'none given'} not in LEF {options['lef']}")
    else:
        names = sorted(name for name, macro in macros.items() if macro.classes[:1] == ["CORE"])
        if not names:
            raise DeckError(f"LEF {options['lef']} holds no CLASS CORE macro")
    missing = [name for name in names if not layout.has_cell(name)]
    if missing:
        raise DeckError(f"{', '.join(missing)} in LEF {options['lef']} but not in GDS {options['gds']}")
    return names


# one cell

class Cell:
    """The GDS and LEF of one cell, and its findings."""

    def __init__(self, layout, macro, sites, template, units, lef_path):
        self.name = macro.name
        self.sites = sites
        self.layout = layout
        self.cell = layout.cell(macro.name)
        self.macro = macro
        self.t = template
        self.units = units
        self.lef_path = lef_path
        self.findings = []
        self.um = units.um

        # LEF numbers off the database grid are rounded, and ROW.5 reports their lines
        self.off_grid = []
        try:
            self.lef_size = tuple(self.lef_length(value, macro.line) for value in macro.size)
            self.lef_origin = tuple(self.lef_length(value, macro.line) for value in macro.origin)
            self.obstruction = lef_region(macro.obstruction, units, PIN_LAYER, lef_path, self.off_grid)
            self.other_obstruction = {
                layer: lef_region(macro.obstruction, units, layer, lef_path, self.off_grid)
                for layer in sorted({layer for layer, _, _ in macro.obstruction} - {PIN_LAYER})}
            self.ports = {pin.name: lef_region(pin.shapes, units, PIN_LAYER, lef_path, self.off_grid)
                          for pin in macro.pins}
        except ViewError as error:
            raise DeckError(str(error))
        # drawn Metal1 only: a pin-purpose shape marks a pin and carries no current
        self.metal = region_of(layout, self.cell, METAL1)
        self.pin_shapes = region_of(layout, self.cell, template["pin"])
        self.figures = []
        self.labels = self.read_labels()

    def lef_length(self, value, line):
        return self.units.snapped(value, f"{self.lef_path}:{line}", self.off_grid, line)

    def on_pin_shape(self, point):
        return any(polygon.inside(point) for polygon in self.pin_shapes.each())

    def add(self, rule, text, markers=None):
        self.findings.append((rule, text, markers))

    def read_labels(self):
        labels = []
        index = self.layout.find_layer(*self.t["label"])
        if index is None:
            return labels
        shapes = self.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                labels.append((text.string, kdb.Point(text.x, text.y)))
            shapes.next()
        return labels

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)})"

    def box(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)})"

    # ROW.1 and ROW.2

    def check_size(self):
        t, um = self.t, self.um
        layer = f"{t['boundary'][0]}/{t['boundary'][1]}"
        region = region_of(self.layout, self.cell, t["boundary"])
        width = None
        if region.is_empty():
            self.add("ROW.1", f"no boundary on {layer}")
        elif region.count() != 1 or not region.is_box():
            self.add("ROW.1", f"boundary on {layer} is not one rectangle", region)
        else:
            box = region.bbox()
            width = box.width()
            if (box.left, box.bottom) != (0, 0):
                self.add("ROW.1", f"boundary starts at {self.point(box.p1)}, not at the origin", region)
            if box.height() != t["height"]:
                self.add("ROW.1", f"boundary is {um(box.height())} um high, the row {um(t['height'])} um", region)
            if box.width() <= 0 or box.width() % t["site_width"]:
                self.add("ROW.2", f"boundary is {um(box.width())} um wide, not a whole number of "
                                  f"{um(t['site_width'])} um sites", region)
        lef_width, lef_height = self.lef_size
        if lef_height != t["height"]:
            self.add("ROW.1", f"LEF SIZE height is {um(lef_height)} um, the row {um(t['height'])} um")
        if lef_width <= 0 or lef_width % t["site_width"]:
            self.add("ROW.2", f"LEF SIZE width is {um(lef_width)} um, not a whole number of "
                              f"{um(t['site_width'])} um sites")
        if self.macro.site != t["site"]:
            self.add("ROW.2", f"LEF SITE is {self.macro.site or 'not given'}, the template's {t['site']}")
        elif self.macro.site in self.sites:
            defined = tuple(self.units.on_grid(value) for value in self.sites[self.macro.site])
            if defined != (t["site_width"], t["height"]):
                site_width, site_height = self.sites[self.macro.site]
                self.add("ROW.2", f"LEF defines SITE {self.macro.site} as {site_width} BY {site_height} um, the template's "
                                  f"{um(t['site_width'])} BY {um(t['height'])} um")
        if width is not None and width != lef_width:
            self.add("ROW.5", f"LEF SIZE width {um(lef_width)} um differs from the boundary's {um(width)} um", region)
        if self.lef_origin != (0, 0):
            self.add("ROW.5", f"LEF ORIGIN is {um(self.lef_origin[0])} {um(self.lef_origin[1])}, not 0 0")
        if self.macro.foreign is not None:
            name, offset, orientation = self.macro.foreign
            if name != self.name:
                self.add("ROW.5", f"LEF FOREIGN names the GDS cell {name}, not {self.name}")
            if any(value != 0 for value in offset) or orientation != "N":
                self.add("ROW.5", f"LEF FOREIGN places the GDS cell at {offset[0]} {offset[1]} {orientation}, "
                                  "not at 0 0 N")
        for line in sorted(set(self.off_grid)):
            self.add("ROW.5", f"LEF line {line} gives a coordinate off the {um(1)} um database grid of the GDS")
        # later rules take the boundary's width, or the LEF's where the boundary cannot give one
        self.width = width if width is not None else lef_width

    # ROW.3

    def check_rails(self):
        t, um, width = self.t, self.um, self.width
        half = t["rail_width"] // 2
        pins = {pin.name: pin for pin in self.macro.pins}
        for net, use in SUPPLIES.items():
            y = t["rails"][net]
            expected = (y - half, y + half)
            band = full_width_band(self.metal, width, y)
            where = kdb.Region(kdb.Box(0, expected[0], width, expected[1]))
            if band is None:
                self.add("ROW.3", f"{net} rail: no {PIN_LAYER} runs the full width (0 to {um(width)} um) "
                                  f"at y = {um(y)} um", where)
                continue
            if band != expected:
                self.add("ROW.3", f"{net} rail spans y {um(band[0])} to {um(band[1])} um ({um(band[1] - band[0])} um "
                                  f"wide); the template's spans {um(expected[0])} to {um(expected[1])} um "
                                  f"({um(t['rail_width'])} um)", where ^ kdb.Region(kdb.Box(0, band[0], width, band[1])))
            self.figures.append(f"{net} rail: y {um(band[0])} to {um(band[1])} um, {um(band[1] - band[0])} um wide, "
                                f"x 0 to {um(width)} um")
            rail = kdb.Box(0, band[0], width, band[1])
            joined = self.metal.interacting(kdb.Region(rail))
            outside = (joined & kdb.Region(kdb.Box(joined.bbox().left, band[0], joined.bbox().right, band[1]))
                       - kdb.Region(rail))
            if not outside.is_empty():
                self.add("ROW.3", f"{net} rail reaches past the cell's sides within {self.box(outside.bbox())}", outside)
            labels = [point for name, point in self.labels if name == net and rail.contains(point)]
            if not labels:
                self.add("ROW.3", f"{net} rail carries no {net} label on {t['label'][0]}/{t['label'][1]}",
                         kdb.Region(rail))
            elif not any(self.on_pin_shape(point) for point in labels):
                self.add("ROW.3", f"{net} label at {self.point(labels[0])} is not on a "
                                  f"{t['pin'][0]}/{t['pin'][1]} pin shape", kdb.Region(rail))
            pin = pins.get(net)
            if pin is None or pin.use != use:
                self.add("ROW.3", f"LEF has no PIN {net} of USE {use}"
                         + (f" (its USE is {pin.use})" if pin is not None else ""))

    # ROW.5

    def label_metal(self, name):
        """The Metal1 polygons under the labels of name, and the labels that sit on none."""
        found, loose = kdb.Region(), []
        for label, point in self.labels:
            if label != name:
                continue
            polygons = [polygon for polygon in self.metal.each() if polygon.inside(point)]
            if not polygons:
                loose.append(point)
            for polygon in polygons:
                found.insert(polygon)
        return found.merged(), loose

    def check_lef_pins(self):
        t, um = self.t, self.um
        lef_names = {pin.name for pin in self.macro.pins}
        self.gds_pins = {}
        for pin in self.macro.pins:
            others = sorted({layer for layer, _, _ in pin.shapes if layer != PIN_LAYER})
            if others:
                self.add("ROW.5", f"PIN {pin.name} has PORT shapes on {', '.join(others)}; "
                                  f"the template's pins are on {PIN_LAYER} and the deck compares {PIN_LAYER} only")
            metal, loose = self.label_metal(pin.name)
            for point in loose:
                self.add("ROW.5", f"label {pin.name} at {self.point(point)} has no {PIN_LAYER} under it",
                         kdb.Region(kdb.Box(point, point).enlarged(50, 50)))
            if metal.is_empty():
                if not loose:
                    self.add("ROW.5", f"PIN {pin.name} has no label on {t['label'][0]}/{t['label'][1]} in the GDS",
                             self.ports[pin.name])
                continue
            self.gds_pins[pin.name] = metal
            if metal.count() > 1:
                self.add("ROW.5", f"PIN {pin.name}: its labels sit on {metal.count()} pieces of {PIN_LAYER} that "
                                  f"{PIN_LAYER} does not join", metal)
            difference = (metal ^ self.ports[pin.name]).merged()
            if not difference.is_empty():
                self.add("ROW.5", f"PIN {pin.name}: the LEF PORT and the GDS {PIN_LAYER} of its net differ by "
                                  f"{um_area(difference.area(), self.units)} um2 within {self.box(difference.bbox())}",
                         difference)
            if pin.use not in SUPPLIES.values():
                for name, point in self.labels:
                    if name == pin.name and not self.on_pin_shape(point):
                        self.add("ROW.5", f"label {name} at {self.point(point)} is not on a "
                                          f"{t['pin'][0]}/{t['pin'][1]} pin shape")
        for name in sorted({name for name, _ in self.labels} - lef_names):
            self.add("ROW.5", f"label {name} in the GDS names no PIN of the LEF")

        pins_gds = kdb.Region()
        for metal in self.gds_pins.values():
            pins_gds += metal
        rest = (self.metal - pins_gds).merged()
        uncovered = (rest - self.obstruction).merged()
        if not uncovered.is_empty():
            self.add("ROW.5", f"OBS leaves {um_area(uncovered.area(), self.units)} um2 of {PIN_LAYER} without a pin "
                              f"uncovered within {self.box(uncovered.bbox())}", uncovered)
        for pin in self.macro.pins:
            over = (self.obstruction & self.ports[pin.name]).merged()
            if not over.is_empty():
                self.add("ROW.5", f"OBS covers {um_area(over.area(), self.units)} um2 of PIN {pin.name} "
                                  f"within {self.box(over.bbox())}", over)
            # an OBS above the pin blocks the via down to it
            for layer, shapes in self.other_obstruction.items():
                over = (shapes & self.ports[pin.name]).merged()
                if not over.is_empty():
                    self.add("ROW.5", f"OBS on {layer} lies over {um_area(over.area(), self.units)} um2 of PIN "
                                      f"{pin.name} within {self.box(over.bbox())}", over)

    # ROW.4

    def check_tracks(self):
        x_offset, x_pitch, y_offset, y_pitch = self.t["tracks"]
        landings = self.t["landings"]
        for pin in self.macro.pins:
            if pin.use in SUPPLIES.values() or pin.name in SUPPLIES:
                continue
            lef = self.ports[pin.name]
            gds = self.gds_pins.get(pin.name)
            views = [("LEF PORT", lef)]
            if gds is not None:
                views = [("GDS and LEF", lef)] if (gds ^ lef).is_empty() else [("GDS", gds), ("LEF PORT", lef)]
            for view, region in views:
                for polygon in sorted(region.each(), key=lambda polygon: polygon.bbox().to_s()):
                    points = list(crossings(polygon, x_offset, x_pitch, y_offset, y_pitch))
                    fitting = [(x, y) for x, y in points if via_room(polygon, x, y, landings)]
                    if fitting:
                        self.figures.append(f"pin {pin.name} ({view}): Via1 lands at "
                                            + ", ".join(self.point(kdb.Point(x, y)) for x, y in fitting))
                    if not points:
                        self.add("ROW.4", f"pin {pin.name} ({view}) shape {self.box(polygon.bbox())} holds no "
                                          "track crossing", kdb.Region(polygon))
                    elif not fitting:
                        shown = ", ".join(self.point(kdb.Point(x, y)) for x, y in points[:4])
                        self.add("ROW.4", f"pin {pin.name} ({view}) shape {self.box(polygon.bbox())}: no Via1 "
                                          f"landing fits at its track crossings {shown}", kdb.Region(polygon))

    # ROW.6

    def check_wells(self):
        t, um, width = self.t, self.um, self.width
        for name, layer, figures in (("NWell", NWELL, [t["nwell"]]), ("pSD", PSD, t["psd"])):
            drawn = region_of(self.layout, self.cell, layer)
            found = shapes_of(drawn, width)
            expected = sorted(Shape(bottom, top, over, over, True, 0) for bottom, top, over in figures)
            if found != expected:
                template = kdb.Region()
                for bottom, top, over in figures:
                    template.insert(kdb.Box(-over, bottom, width + over, top))
                self.add("ROW.6", f"{name}: {describe_regions(found, expected, self.units)}; the template's: "
                         + " and ".join(f"y {um(bottom)} to {um(top)} beyond the sides by {um(over)}"
                                        for bottom, top, over in figures),
                         (drawn ^ template).merged())
        # A tie strip is the Activ band that runs the full width; device Activ may join it inside the cell.
        activ = region_of(self.layout, self.cell, ACTIV)
        for net, bottom, top, middle in t["ties"]:
            template = kdb.Region(kdb.Box(0, bottom, width, top))
            band = full_width_band(activ, width, middle)
            if band is None:
                self.add("ROW.6", f"{net} tie: no Activ runs the full width at y = {um(middle)} um", template)
                continue
            strip = kdb.Region(kdb.Box(0, band[0], width, band[1]))
            if band != (bottom, top):
                self.add("ROW.6", f"{net} tie strip spans y {um(band[0])} to {um(band[1])} um; the template's "
                                  f"{um(bottom)} to {um(top)} um", (strip ^ template).merged())
            outside = activ.interacting(strip) - kdb.Region(kdb.Box(0, band[0] - self.t["height"], width,
                                                                     band[1] + self.t["height"]))
            if not outside.is_empty():
                self.add("ROW.6", f"{net} tie: Activ joined to the strip reaches past the cell's side edges "
                                  f"within {self.box(outside.bbox())}", outside)

    def check(self):
        self.check_size()
        self.check_rails()
        self.check_lef_pins()
        self.check_tracks()
        self.check_wells()
        order = list(RULES)
        self.findings.sort(key=lambda finding: order.index(finding[0]))
        return self.findings


def um_area(area, units):
    return format((Decimal(area) / units.per_micron ** 2).normalize(), "f")


# report

def write_report(path, gds_path, results, dbu):
    report = krdb.ReportDatabase("row_qa")
    report.description = "Row template deck"
    report.original_file = str(gds_path)
    categories = {}
    for name, description in RULES.items():
        categories[name] = report.create_category(name)
        categories[name].description = description
    for cell_name, findings in results:
        cell = report.create_cell(cell_name)
        for rule, text, markers in findings:
            item = report.create_item(cell.rdb_id(), categories[rule].rdb_id())
            item.add_value(text)
            for polygon in list((markers or kdb.Region()).each())[:MARKERS]:
                item.add_value(polygon.to_dtype(dbu))
    command.save_report(report, path, DeckError)


def run(given, out=sys.stdout):
    options = read_options(given)
    template = read_template(options["row"])
    sites, macros = read_lef(options["lef"])
    layout = read_gds(options["gds"])
    try:
        units = Units(layout.dbu, options["gds"])
    except ViewError as error:
        raise DeckError(str(error))
    figures = in_dbu(template, units, options["row"])
    names = chosen_cells(options, macros, layout)

    if options.get("figures", "0") not in ("0", "1"):
        raise DeckError(f"figures must be 0 or 1, found {options['figures']!r}")
    results, measured = [], []
    for name in names:
        cell = Cell(layout, macros[name], sites, figures, units, options["lef"])
        results.append((name, cell.check()))
        measured.append((name, cell.figures))
    write_report(options["report"], options["gds"], results, layout.dbu)

    if options.get("figures") == "1":
        for name, lines in measured:
            for line in lines:
                print(f"figure: {name}: {line}", file=out)
    counts = Counter()
    for name, findings in results:
        for rule, text, _ in findings:
            counts[rule] += 1
            print(f"{rule}: {name}: {text}", file=out)
    total = sum(counts.values())
    flagged = sum(1 for _, findings in results if findings)
    print(f"row_qa {Path(options['lef']).name}: {len(names)} cells, {flagged} with findings; "
          + ", ".join(f"{rule} {counts[rule]}" for rule in RULES)
          + (": silent" if total == 0 else f": {total} findings"), file=out)
    return 0 if total == 0 else 1


if __name__ == "__main__":
    command.main("row_qa", run, DeckError, KEYS, globals())
