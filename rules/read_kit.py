#!/usr/bin/env python3
"""Write the row template (rules/sg13g2_row.toml) from the kit's sg13g2_stdcell views."""

import argparse
import os
import sys
from collections import defaultdict, namedtuple
from decimal import Decimal
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cotter.rowviews import (  # noqa: E402
    LefReader, Shape, Units, ViewError as KitError, decimal, describe_activ, describe_region, describe_regions,
    describe_shape, holds_crossing, lef_region, measure_cell, one_statement, read_cell_lef, region_of)

KIT = "ihp-sg13g2"
LIBRARY = Path(KIT) / "libs.ref/sg13g2_stdcell"
CELL_LEF = LIBRARY / "lef/sg13g2_stdcell.lef"
TECH_LEF = LIBRARY / "lef/sg13g2_tech.lef"
CELL_GDS = LIBRARY / "gds/sg13g2_stdcell.gds"

REFERENCE_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1")

# GDS layers of the kit beside those of cotter/rowviews.py
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
BOUNDARY = (189, 4)

RAIL_LAYER = "Metal1"
VERTICAL_LAYER = "Metal2"
HORIZONTAL_LAYER = "Metal1"
VIA_LAYER = "Via1"
SUPPLY_USES = ("POWER", "GROUND")
SUPPLY_NAMES = ("VDD", "VSS")

NAMES_SHOWN = 4


Tech = namedtuple("Tech", "grid pitches offsets landings")


def read_tech_lef(path):
    library = LefReader(path).read()
    grid_statement = one_statement(library, "MANUFACTURINGGRID", path)
    if len(grid_statement.words) != 2:
        raise KitError(f"{path}:{grid_statement.line}: cannot read MANUFACTURINGGRID")
    grid = decimal(grid_statement.words[1], grid_statement, path)

    pitches, offsets, directions = {}, {}, {}
    layers = {block.name: block for block in library.blocks if block.keyword == "LAYER"}
    for name in (VERTICAL_LAYER, HORIZONTAL_LAYER):
        if name not in layers:
            raise KitError(f"{path}: no LAYER {name}")
        pitch = one_statement(layers[name], "PITCH", path)
        if len(pitch.words) != 2:
            raise KitError(f"{path}:{pitch.line}: cannot read '{' '.join(pitch.words)} ;' "
                           "(one pitch expected)")
        pitches[name] = decimal(pitch.words[1], pitch, path)
        offset = one_statement(layers[name], "OFFSET", path)
        if len(offset.words) != 2:
            raise KitError(f"{path}:{offset.line}: cannot read '{' '.join(offset.words)} ;' "
                           "(one offset expected)")
        offsets[name] = decimal(offset.words[1], offset, path)
        direction = one_statement(layers[name], "DIRECTION", path)
        directions[name] = direction.words[1].upper() if len(direction.words) > 1 else None
    if directions[VERTICAL_LAYER] != "VERTICAL" or directions[HORIZONTAL_LAYER] != "HORIZONTAL":
        raise KitError(f"{path}: {VERTICAL_LAYER} runs {directions[VERTICAL_LAYER]} and "
                       f"{HORIZONTAL_LAYER} {directions[HORIZONTAL_LAYER]}, "
                       "expected VERTICAL and HORIZONTAL")
    return Tech(grid, pitches, offsets, via_landings(library, path))


def via_landings(library, path):
    """Distinct Metal1 rectangles, about the cut's centre, of the DEFAULT single-cut Via1 vias."""
    landings = set()
    for block in library.blocks:
        if block.keyword != "VIA" or "DEFAULT" not in (word.upper() for word in block.header):
            continue
        rects, layer = {}, None
        for statement in block.statements:
            keyword = statement.words[0].upper()
            if keyword == "LAYER":
                layer = statement.words[1] if len(statement.words) > 1 else None
            elif keyword == "RECT":
                if layer is None or len(statement.words) != 5:
                    raise KitError(f"{path}:{statement.line}: cannot read '{' '.join(statement.words)} ;'")
                rects.setdefault(layer, []).append(
                    tuple(decimal(word, statement, path) for word in statement.words[1:]))
        cuts = rects.get(VIA_LAYER, [])
        if len(cuts) != 1 or len(rects.get(HORIZONTAL_LAYER, [])) != 1:
            continue
        cut = cuts[0]
        if (cut[0] + cut[2], cut[1] + cut[3]) != (0, 0):
            raise KitError(f"{path}:{block.line}: VIA {block.name} has its cut off its origin")
        landings.add(rects[HORIZONTAL_LAYER][0])
    if not landings:
        raise KitError(f"{path}: no DEFAULT single-cut VIA on {VIA_LAYER} with a {HORIZONTAL_LAYER} landing")
    return sorted(landings)


def boundary_error(layout, cell, width, height, units):
    region = region_of(layout, cell, BOUNDARY)
    expected = db.Box(0, 0, width, height)
    polygons = list(region.each())
    if len(polygons) == 1 and polygons[0].is_box() and polygons[0].bbox() == expected:
        return None
    found = []
    for polygon in polygons:
        box = polygon.bbox()
        found.append(f"{units.um(box.left)} {units.um(box.bottom)} {units.um(box.right)} {units.um(box.top)}"
                     + ("" if polygon.is_box() else " (not a box)"))
    found = "; ".join(found) or "none"
    return (f"{cell.name}: boundary {BOUNDARY[0]}/{BOUNDARY[1]} is {found}, LEF SIZE is "
            f"{units.um(width)} BY {units.um(height)}")


def label_errors(layout, cell, pin_names):
    errors = []
    pins = region_of(layout, cell, METAL1_PIN)
    labels = {}
    index = layout.find_layer(*METAL1_LABEL)
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                labels.setdefault(text.string, []).append(db.Point(text.x, text.y))
            shapes.next()
    if set(labels) != set(pin_names):
        errors.append(f"{cell.name}: labels on {METAL1_LABEL[0]}/{METAL1_LABEL[1]} are "
                      f"{', '.join(sorted(labels)) or 'none'}, LEF pins are {', '.join(sorted(pin_names))}")
    for name, points in sorted(labels.items()):
        for point in points:
            if not any(polygon.inside(point) for polygon in pins.each()):
                errors.append(f"{cell.name}: label {name} is not on a "
                              f"{METAL1_PIN[0]}/{METAL1_PIN[1]} pin shape")
    return errors


# Reference figures and variants

def contact_row(tie, width):
    """Size, pitch, first x, bottom y and count of a tie's contact row (None where irregular)."""
    boxes = tie.contacts
    if not boxes or not all(box[4] for box in boxes):
        return None
    sizes = {(box[2] - box[0], box[3] - box[1]) for box in boxes}
    bottoms = {box[1] for box in boxes}
    xs = [box[0] for box in boxes]
    steps = {right - left for left, right in zip(xs, xs[1:])}
    pitch = steps.pop() if len(steps) == 1 else None
    size = sizes.pop() if len(sizes) == 1 else None
    if size and size[0] != size[1]:
        size = None
    return {
        "size": size[0] if size else None,
        "pitch": pitch if pitch and pitch > 0 else None,
        "x_first": xs[0],
        "y_bottom": bottoms.pop() if len(bottoms) == 1 else None,
        "count": len(boxes),
    }


def expected_contacts(rule, width, net):
    size, pitch, first = rule["size"], rule["pitch"], rule["x_first"]
    bottom = rule["y_bottom"][net]
    count = max(0, (width - 2 * first - size) // pitch + 1)
    return [(first + index * pitch, bottom, first + index * pitch + size, bottom + size, True)
            for index in range(count)]


def reference_figures(measure, width, units):
    """Flat figure name -> printable value of one reference cell."""
    figures = {}

    def region(prefix, shape):
        figures[f"{prefix} y_bottom"] = units.um(shape.y_bottom)
        figures[f"{prefix} y_top"] = units.um(shape.y_top)
        figures[f"{prefix} x_overhang left"] = units.um(shape.left)
        figures[f"{prefix} x_overhang right"] = units.um(shape.right)
        figures[f"{prefix} shape"] = describe_shape(shape)

    figures["nwell regions"] = str(len(measure["nwell"]))
    for shape in measure["nwell"][:1]:
        region("nwell", shape)
    figures["psd regions"] = str(len(measure["psd"]))
    for number, shape in enumerate(measure["psd"], 1):
        region(f"psd region {number}", shape)
    for tie in measure["ties"]:
        prefix = f"tie {tie.net}"
        if tie.strip is None:
            figures[f"{prefix} strip"] = "no full-width Activ"
            continue
        figures[f"{prefix} y_bottom"] = units.um(tie.strip[0])
        figures[f"{prefix} y_top"] = units.um(tie.strip[1])
        plain = tie.activ == [Shape(tie.strip[0], tie.strip[1], 0, 0, True, 0)]
        figures[f"{prefix} Activ"] = "strip only" if plain else describe_activ(tie.activ, units)
        row = contact_row(tie, width)
        if row is None:
            figures[f"{prefix} contacts"] = "none or not boxes"
            continue
        for key in ("size", "pitch", "x_first", "y_bottom"):
            value = row[key]
            figures[f"{prefix} contact {key}"] = "irregular" if value is None else units.um(value)
        if None not in row.values():
            own = dict(row, y_bottom={tie.net: row["y_bottom"]})
            filled = tie.contacts == expected_contacts(own, width, tie.net)
            figures[f"{prefix} contact row"] = "fills the width" if filled else "gaps or extra contacts"
    return figures


def describe_tie(tie, rule, width, units):
    strip = rule["strip"][tie.net]
    if tie.strip is None:
        parts = ["no full-width Activ"]
    else:
        parts = []
        if tie.strip[0] != strip[0]:
            parts.append(f"y_bottom = {units.um(tie.strip[0])}")
        if tie.strip[1] != strip[1]:
            parts.append(f"y_top = {units.um(tie.strip[1])}")
        if tie.activ != [Shape(tie.strip[0], tie.strip[1], 0, 0, True, 0)]:
            parts.append(describe_activ(tie.activ, units))

    expected = expected_contacts(rule["contacts"], width, tie.net)
    if tie.contacts != expected:
        row = contact_row(tie, width)
        text = f"contacts {len(tie.contacts)} of {len(expected)}"
        if row is None:
            text += ", not all boxes" if tie.contacts else ""
        else:
            for key in ("x_first", "pitch", "size"):
                value = row[key]
                if key == "pitch" and row["count"] < 2:
                    continue
                if value != rule["contacts"][key]:
                    text += f", {key} = {'irregular' if value is None else units.um(value)}"
            if row["y_bottom"] != rule["contacts"]["y_bottom"][tie.net]:
                text += ", y moved"
        parts.append(text)
    return ", ".join(parts)


# Pin shapes and tracks

def pin_shapes(macros, core, units, path):
    """(macro, pin, polygon) of every signal pin's Metal1 port geometry, one per connected shape."""
    shapes = []
    for name in core:
        for pin in macros[name].pins:
            if pin.use in SUPPLY_USES or pin.name in SUPPLY_NAMES:
                continue
            region = lef_region(pin.shapes, units, HORIZONTAL_LAYER, path)
            for polygon in sorted(region.each(), key=lambda polygon: polygon.bbox().to_s()):
                shapes.append((name, pin.name, polygon))
    return shapes


# Checks over all core cells

def group_cells(values):
    """value -> sorted cell names, from cell -> value."""
    groups = defaultdict(list)
    for cell, value in sorted(values.items()):
        groups[value].append(cell)
    return groups


def disagreement(what, values, show):
    """Message naming every cell off the most common value, or None if all agree."""
    groups = group_cells(values)
    if len(groups) < 2:
        return None
    ordered = sorted(groups.items(), key=lambda item: (-len(item[1]), str(item[0])))
    parts = []
    for rank, (value, cells) in enumerate(ordered):
        if rank == 0 and len(cells) > NAMES_SHOWN:
            names = ", ".join(cells[:NAMES_SHOWN]) + ", ..."
        else:
            names = ", ".join(cells)
        parts.append(f"{show(value)} ({len(cells)} cell{'s' if len(cells) > 1 else ''}: {names})")
    return f"core cells disagree on {what}: " + "; ".join(parts)


def check_pdk(pdk_root):
    if not pdk_root:
        raise KitError("PDK_ROOT is not set and --pdk-root was not given")
    paths = {key: Path(pdk_root) / relative for key, relative in
             (("cells", CELL_LEF), ("tech", TECH_LEF), ("gds", CELL_GDS))}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise KitError([f"missing kit file {path}" for path in missing])
    return paths


def build(pdk_root):
    paths = check_pdk(pdk_root)
    sites, macros = read_cell_lef(paths["cells"])
    tech = read_tech_lef(paths["tech"])
    layout = db.Layout()
    try:
        layout.read(str(paths["gds"]))
    except RuntimeError as error:
        raise KitError(f"{paths['gds']}: cannot read ({str(error).splitlines()[0]})")
    units = Units(layout.dbu, paths["gds"])
    lef = paths["cells"]
    errors = []

    # core cells and site
    core = sorted(name for name, macro in macros.items() if macro.classes[:1] == ["CORE"])
    if not core:
        raise KitError(f"{lef}: no CLASS CORE macros")
    missing = [name for name in REFERENCE_CELLS if name not in core]
    if missing:
        raise KitError(f"{lef}: reference cells {', '.join(missing)} are not CLASS CORE macros")
    site_names = {name: macros[name].site for name in core}
    message = disagreement("SITE", site_names, str)
    if message:
        raise KitError(message)
    site_name = site_names[core[0]]
    if site_name not in sites:
        raise KitError(f"{lef}: SITE {site_name} of the core cells is not defined")
    site_width, site_height = (units.to_dbu(value, f"{lef}: SITE {site_name}") for value in sites[site_name])

    # sizes and boundaries
    sizes = {}
    for name in core:
        macro = macros[name]
        if macro.origin != (0, 0):
            errors.append(f"{lef}:{macro.line}: {name} has ORIGIN {macro.origin[0]} {macro.origin[1]}, "
                          "expected 0 0")
        sizes[name] = tuple(units.to_dbu(value, f"{lef}:{macro.line}") for value in macro.size)
    message = disagreement("row height (LEF SIZE)", {name: size[1] for name, size in sizes.items()},
                           units.um)
    if message:
        errors.append(message)
    for name in core:
        width, height = sizes[name]
        if height != site_height:
            errors.append(f"{name}: height {units.um(height)} differs from SITE {site_name} "
                          f"height {units.um(site_height)}")
        if width <= 0 or width % site_width:
            errors.append(f"{name}: width {units.um(width)} is not a whole number of "
                          f"{units.um(site_width)} sites")

    cells = {}
    for name in core:
        cell = layout.cell(name)
        if cell is None:
            errors.append(f"{name}: in {lef.name} but not in {paths['gds'].name}")
            continue
        cells[name] = cell
        message = boundary_error(layout, cell, *sizes[name], units)
        if message:
            errors.append(message)

    # supply nets of the rails, from the LEF pins
    rail_nets = []
    for side in ("bottom", "top"):
        nets = {}
        for name in core:
            width, height = sizes[name]
            y = 0 if side == "bottom" else height
            nets[name] = "none"
            for pin in macros[name].pins:
                if pin.use not in SUPPLY_USES:
                    continue
                for layer, points, _ in pin.shapes:
                    xs = [units.to_dbu(x, lef) for x, _ in points]
                    ys = [units.to_dbu(y_value, lef) for _, y_value in points]
                    if layer == RAIL_LAYER and min(xs) <= 0 and max(xs) >= width and min(ys) < y < max(ys):
                        nets[name] = pin.name
        message = disagreement(f"the supply pin over the {side} rail", nets, str)
        if message:
            raise KitError(errors + [message])
        rail_nets.append(nets[core[0]])
    if "none" in rail_nets:
        raise KitError(errors + [f"{lef}: no supply pin covers the "
                                 f"{'bottom' if rail_nets[0] == 'none' else 'top'} rail"])

    measures = {name: measure_cell(layout, cells[name], *sizes[name], rail_nets) for name in cells}

    # rails
    rail_figures = {}
    for name, measure in measures.items():
        height = sizes[name][1]
        for net, centre in zip(rail_nets, (0, height)):
            rail = measure["rails"][net]
            if rail is None:
                errors.append(f"{name}: no {RAIL_LAYER} rail spans the cell at y = {units.um(centre)}")
                continue
            rail_figures.setdefault(net, {})[name] = rail[1] - rail[0]
            if rail[0] + rail[1] != 2 * centre:
                errors.append(f"{name}: {net} rail runs from y = {units.um(rail[0])} to "
                              f"{units.um(rail[1])}, not centred on y = {units.um(centre)}")
    split = False
    for net in rail_nets:
        message = disagreement(f"{net} rail width", rail_figures.get(net, {}), units.um)
        if message:
            errors.append(message)
            split = True
    widths = {value for figures in rail_figures.values() for value in figures.values()}
    if len(widths) > 1 and not split:
        errors.append(f"{' and '.join(rail_nets)} rails differ in width: "
                      f"{', '.join(units.um(value) for value in sorted(widths))}")

    # reference set
    for name in REFERENCE_CELLS:
        if name in cells:
            errors.extend(label_errors(layout, cells[name], [pin.name for pin in macros[name].pins]))
    if errors or not all(name in measures for name in REFERENCE_CELLS):
        raise KitError(errors)
    rule, rule_errors = reference_rule(measures, sizes, units)
    if rule_errors:
        raise KitError(rule_errors)

    # variants in the other cells
    variants = defaultdict(list)
    for name in core:
        if name in REFERENCE_CELLS:
            continue
        width = sizes[name][0]
        measure = measures[name]
        for group, expected in (("nwell", [rule["nwell"]]), ("psd", rule["psd"])):
            expected = [Shape(shape.y_bottom, shape.y_top, shape.left, shape.right, True, 0)
                        for shape in expected]
            if measure[group] != expected:
                variants[(group, describe_regions(measure[group], expected, units))].append(name)
        for tie in measure["ties"]:
            description = describe_tie(tie, rule, width, units)
            if description:
                variants[(f"tie {tie.net}", description)].append(name)

    # tracks
    pitch_x = units.to_dbu(tech.pitches[VERTICAL_LAYER], paths["tech"])
    pitch_y = units.to_dbu(tech.pitches[HORIZONTAL_LAYER], paths["tech"])
    step = units.to_dbu(tech.grid, paths["tech"])
    for pitch in (pitch_x, pitch_y):
        if step <= 0 or pitch <= 0 or pitch % step:
            raise KitError(f"{paths['tech']}: pitch {units.um(pitch)} is not a whole number of "
                           f"{units.um(step)} grid steps")
    shapes = pin_shapes(macros, core, units, lef)
    if not shapes:
        raise KitError(f"{lef}: no signal pin shapes on {HORIZONTAL_LAYER}")
    # Tracks lie where the router puts them, at the tech LEF's offsets; the kit's
    # pin shapes only tell how many of them hold a crossing there.
    offset_x = units.to_dbu(tech.offsets[VERTICAL_LAYER], paths["tech"])
    offset_y = units.to_dbu(tech.offsets[HORIZONTAL_LAYER], paths["tech"])
    off_grid = [(cell, pin) for cell, pin, polygon in shapes
                if not holds_crossing(polygon, offset_x, pitch_x, offset_y, pitch_y)]

    first = measures[core[0]]["rails"]
    rails = {net: Decimal(first[net][0] + first[net][1]) / 2 for net in rail_nets}
    return write_row(
        core=core, site=(site_name, site_width, site_height), rails=rails,
        rail_width=next(iter(widths)), rule=rule, variants=variants,
        tracks=(pitch_x, offset_x, pitch_y, offset_y, len(shapes) - len(off_grid), len(shapes)),
        landings=[tuple(units.to_dbu(value, paths["tech"]) for value in rect) for rect in tech.landings],
        off_grid=off_grid, units=units)


def reference_rule(measures, sizes, units):
    figures = {name: reference_figures(measures[name], sizes[name][0], units) for name in REFERENCE_CELLS}
    errors = []
    for key in sorted(set().union(*figures.values())):
        values = {name: figures[name].get(key, "none") for name in REFERENCE_CELLS}
        if len(set(values.values())) > 1:
            errors.append(f"reference cells disagree on {key}: "
                          + ", ".join(f"{name} {value}" for name, value in values.items()))
    if errors:
        return None, errors

    first = measures[REFERENCE_CELLS[0]]
    width = sizes[REFERENCE_CELLS[0]][0]
    where = f"reference cells ({', '.join(REFERENCE_CELLS)})"
    if len(first["nwell"]) != 1:
        errors.append(f"{where}: NWell is {len(first['nwell'])} regions, expected one box")
    if not first["psd"]:
        errors.append(f"{where}: no pSD")
    for group in ("nwell", "psd"):
        for shape in first[group]:
            if not shape.box or shape.left != shape.right:
                errors.append(f"{where}: {group} region {describe_region(shape, units)} is not a box "
                              "with equal overhangs, which the row file cannot hold")

    rows = {}
    for tie in first["ties"]:
        if tie.strip is None:
            errors.append(f"{where}: no full-width Activ tie under the {tie.net} rail")
            continue
        if tie.activ != [Shape(tie.strip[0], tie.strip[1], 0, 0, True, 0)]:
            errors.append(f"{where}: the {tie.net} tie Activ is not a plain strip from x = 0 to the width "
                          f"({describe_activ(tie.activ, units)})")
        row = contact_row(tie, width)
        if row is None or None in row.values() or row["count"] < 2:
            errors.append(f"{where}: the {tie.net} tie contacts are not one row of equal squares "
                          "on one pitch")
            continue
        rows[tie.net] = row
    if errors:
        return None, errors

    common = {}
    for key in ("size", "pitch", "x_first"):
        values = {row[key] for row in rows.values()}
        if len(values) > 1:
            errors.append(f"{where}: tie contact {key} differs between the rails: "
                          + ", ".join(f"{net} {units.um(row[key])}" for net, row in rows.items()))
        common[key] = values.pop()
    if errors:
        return None, errors
    common["y_bottom"] = {net: row["y_bottom"] for net, row in rows.items()}
    rule = {
        "nwell": first["nwell"][0],
        "psd": first["psd"],
        "strip": {tie.net: tie.strip for tie in first["ties"]},
        "contacts": common,
    }
    for tie in first["ties"]:
        if tie.contacts != expected_contacts(common, width, tie.net):
            errors.append(f"{where}: the {tie.net} tie contacts do not fill the width "
                          f"({len(tie.contacts)} contacts)")
    return (None, errors) if errors else (rule, [])


# Output

def write_row(core, site, rails, rail_width, rule, variants, tracks, landings, off_grid, units):
    um = units.um
    rail_nets = list(rails)
    site_name, site_width, site_height = site
    contacts = rule["contacts"]
    pitch_x, offset_x, pitch_y, offset_y, on_grid, read = tracks
    references = ", ".join(REFERENCE_CELLS[:-1]) + f" and {REFERENCE_CELLS[-1]}"
    lines = [
        f"# Generated by rules/read_kit.py from {CELL_LEF.name}, {TECH_LEF.name} and "
        f"{CELL_GDS.name} ({KIT}); do not edit.",
        f"# {len(core)} core cells read. NWell, pSD and tie figures come from {references}.",
        "",
        "[site]",
        f'name = "{site_name}"',
        f"width = {um(site_width)}",
        f"height = {um(site_height)}",
        "",
        "[rails]",
        f'layer = "{RAIL_LAYER}"',
        f"width = {um(rail_width)}",
        *(f"{net.lower()}_y = {um(centre)}" for net, centre in rails.items()),
        "",
        "[nwell]",
        f"y_bottom = {um(rule['nwell'].y_bottom)}",
        f"y_top = {um(rule['nwell'].y_top)}",
        f"x_overhang = {um(rule['nwell'].left)}",
    ]
    for shape in rule["psd"]:
        lines += ["", "[[psd]]", f"y_bottom = {um(shape.y_bottom)}", f"y_top = {um(shape.y_top)}",
                  f"x_overhang = {um(shape.left)}"]
    for net in rail_nets:
        bottom, top = rule["strip"][net]
        centre = Decimal(2 * contacts["y_bottom"][net] + contacts["size"]) / 2
        lines += ["", "[[tie]]", f'net = "{net}"', f"y_bottom = {um(bottom)}", f"y_top = {um(top)}",
                  f"contact_y = {um(centre)}"]
    lines += [
        "",
        "[tie_contacts]",
        f"size = {um(contacts['size'])}",
        f"pitch = {um(contacts['pitch'])}",
        f"x_first = {um(contacts['x_first'])}",
        "",
        "[tracks]",
        f'vertical_layer = "{VERTICAL_LAYER}"',
        f"vertical_pitch = {um(pitch_x)}",
        f"vertical_offset = {um(offset_x)}",
        f'horizontal_layer = "{HORIZONTAL_LAYER}"',
        f"horizontal_pitch = {um(pitch_y)}",
        f"horizontal_offset = {um(offset_y)}",
        f"pins_on_grid = {on_grid}",
        f"pins_read = {read}",
    ]
    if off_grid:
        lines.append("# Pin shapes without a track crossing: "
                     + ", ".join(f"{cell} {pin}" for cell, pin in off_grid))
    lines += [
        "",
        "[via1]",
        f"# {HORIZONTAL_LAYER} of each DEFAULT single-cut {VIA_LAYER} in {TECH_LEF.name}, about the cut's centre",
        "landings = [" + ", ".join("[" + ", ".join(um(value) for value in rect) + "]" for rect in landings) + "]",
        "",
        "[layers]",
        f"boundary = [{BOUNDARY[0]}, {BOUNDARY[1]}]",
        f"pin = [{METAL1_PIN[0]}, {METAL1_PIN[1]}]",
        f"label = [{METAL1_LABEL[0]}, {METAL1_LABEL[1]}]",
        "",
        "# Variants in other core cells (not used)",
    ]
    order = ["nwell", "psd"] + [f"tie {net}" for net in rail_nets]
    for (group, description), names in sorted(
            variants.items(), key=lambda item: (order.index(item[0][0]), -len(item[1]), item[0][1])):
        shown = ", ".join(names[:NAMES_SHOWN]) + (", ..." if len(names) > NAMES_SHOWN else "")
        lines.append(f"# {group} {description}: {len(names)} cell{'s' if len(names) > 1 else ''} ({shown})")
    if not variants:
        lines.append("# none")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", required=True, help="row file to write")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"),
                        help="folder holding ihp-sg13g2 (default: $PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.pdk_root)
    except KitError as error:
        for message in error.messages:
            print(f"read_kit: error: {message}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"read_kit: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
