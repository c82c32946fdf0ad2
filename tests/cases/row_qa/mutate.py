"""Broken copies of a built cell's GDS and LEF for row_qa's cases, written at test time.

Each case in cases.toml names a built cell and lists small edits to its GDS (gds = [...]) and to
its LEF (lef = [...]). Lengths are in database units (1 nm). An edit that finds nothing to change
raises CaseError, so that a case cannot pass on a copy that was never broken.
"""

import os
from pathlib import Path

import klayout.db as db

METAL1 = (8, 0)
PIN = (8, 2)
LABEL = (8, 25)
BOUNDARY = (189, 4)


class CaseError(Exception):
    pass


# GDS

def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def put(layout, cell, layer, shapes):
    index = layout.layer(*layer)
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


def labels(layout, cell):
    index = layout.find_layer(*LABEL)
    return [] if index is None else [shape for shape in cell.shapes(index).each() if shape.is_text()]


def move_pin(layout, cell, net, dx, dy):
    """Move the Metal1 under the net's label, the pin shapes on it, and the label."""
    texts = [shape for shape in labels(layout, cell) if shape.text.string == net]
    if not texts:
        raise CaseError(f"no label {net}")
    point = db.Point(texts[0].text.x, texts[0].text.y)
    metal = region(layout, cell, METAL1)
    moving = db.Region([polygon for polygon in metal.each() if polygon.inside(point)])
    if moving.is_empty():
        raise CaseError(f"no Metal1 under label {net}")
    pins = region(layout, cell, PIN)
    pin_moving = pins & moving
    put(layout, cell, METAL1, (metal - moving) + moving.moved(dx, dy))
    put(layout, cell, PIN, (pins - pin_moving) + pin_moving.moved(dx, dy))
    for shape in texts:
        shape.text = shape.text.moved(dx, dy)


def narrow_rail(layout, cell, net, by, width, height, half):
    """Move the rail's inner edge (top of VSS, bottom of VDD) by `by` towards its centre, except in the
    columns of the straps that leave the rail there; a negative `by` moves it outwards, widening it."""
    metal = region(layout, cell, METAL1)
    if net == "VSS":
        edge = half
        beyond = db.Box(0, edge, width, edge + 1)
        band = db.Box(0, edge - by, width, edge) if by > 0 else db.Box(0, edge, width, edge - by)
    else:
        edge = height - half
        beyond = db.Box(0, edge - 1, width, edge)
        band = db.Box(0, edge, width, edge + by) if by > 0 else db.Box(0, edge + by, width, edge)
    if by > 0:
        columns = db.Region([db.Box(polygon.bbox().left, band.bottom, polygon.bbox().right, band.top)
                             for polygon in (metal & db.Region(beyond)).each()])
        changed = metal - (db.Region(band) - columns)
    else:
        changed = metal + db.Region(band)
    if (changed ^ metal).is_empty():
        raise CaseError(f"narrowing the {net} rail by {by} changed nothing")
    put(layout, cell, METAL1, changed)


def rail_to_layer(layout, cell, net, to, width, height, half):
    """Move the Metal1 of the rail's band (full width) to another layer."""
    y = 0 if net == "VSS" else height
    metal = region(layout, cell, METAL1)
    band = metal & db.Region(db.Box(0, y - half, width, y + half))
    if band.is_empty():
        raise CaseError(f"no Metal1 in the {net} rail's band")
    put(layout, cell, METAL1, metal - band)
    layer = layout.layer(*to)
    cell.shapes(layer).insert(band)


def move_edge(layout, cell, layer, edge, by):
    """Move one edge of the layer's single rectangle outwards by `by`."""
    shapes = region(layout, cell, layer)
    if shapes.count() != 1 or not shapes.is_box():
        raise CaseError(f"layer {layer} is not one rectangle")
    box = shapes.bbox()
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    if edge == "top":
        top += by
    elif edge == "bottom":
        bottom -= by
    elif edge == "right":
        right += by
    elif edge == "left":
        left -= by
    else:
        raise CaseError(f"unknown edge {edge}")
    put(layout, cell, layer, db.Region(db.Box(left, bottom, right, top)))


def delete_label(layout, cell, net):
    texts = [shape for shape in labels(layout, cell) if shape.text.string == net]
    if not texts:
        raise CaseError(f"no label {net}")
    for shape in texts:
        shape.delete()


def add_box(layout, cell, layer, box, label=None):
    cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    if label is not None:
        x0, y0, x1, y1 = box
        cell.shapes(layout.layer(*LABEL)).insert(db.Text(label, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))


def scale_dbu(layout, divide):
    """The same cell on a database unit `divide` times finer."""
    layout.transform(db.ICplxTrans(divide))
    layout.dbu = layout.dbu / divide


def gds_records(data):
    position = 0
    while position + 4 <= len(data):
        length, kind = int.from_bytes(data[position:position + 2], "big"), data[position + 2]
        yield position, length, kind
        if length == 0:
            break
        position += length


def drop_structure(path, name):
    """Remove the definition (BGNSTR to ENDSTR) of the structure name from a written GDS."""
    data = Path(path).read_bytes()
    records = list(gds_records(data))
    for index, (start, _, kind) in enumerate(records):
        if kind != 0x05:
            continue
        position, length, _ = records[index + 1]
        if data[position + 4:position + length].rstrip(b"\0") == name.encode():
            end = next(position + length for position, length, kind in records[index:] if kind == 0x07)
            Path(path).write_bytes(data[:start] + data[end:])
            return
    raise CaseError(f"structure {name} not in {path}")


def edit_gds(source, target, edits, half_rail):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    frame = region(layout, cell, BOUNDARY).bbox()
    width, height = frame.width(), frame.height()
    for edit in edits:
        kind = edit["op"]
        if kind == "move_pin":
            move_pin(layout, cell, edit["net"], edit.get("dx", 0), edit.get("dy", 0))
        elif kind == "narrow_rail":
            narrow_rail(layout, cell, edit["net"], edit["by"], width, height, half_rail)
        elif kind == "rail_to_layer":
            rail_to_layer(layout, cell, edit["net"], tuple(edit["to"]), width, height, half_rail)
        elif kind == "move_edge":
            move_edge(layout, cell, tuple(edit["layer"]), edit["edge"], edit["by"])
        elif kind == "delete_label":
            delete_label(layout, cell, edit["net"])
        elif kind == "add_box":
            add_box(layout, cell, tuple(edit["layer"]), edit["box"], edit.get("label"))
        elif kind == "scale_dbu":
            scale_dbu(layout, edit["divide"])
        elif kind == "place_undefined":
            child = layout.create_cell(edit["name"])
            child.shapes(layout.layer(5, 0)).insert(db.Box(*edit["box"]))
            cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))
        else:
            raise CaseError(f"unknown GDS edit {kind}")
    layout.write(str(target))
    for edit in edits:
        if edit["op"] == "place_undefined":
            drop_structure(target, edit["name"])


# LEF

def move_lef_pin(text, net, dx, dy):
    """Shift every RECT of PIN net by (dx, dy) database units."""
    lines = text.splitlines(keepends=True)
    inside, moved = False, 0
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == ["PIN", net]:
            inside = True
        elif words[:2] == ["END", net]:
            inside = False
        elif inside and words[:1] == ["RECT"]:
            values = [int(round(float(word) * 1000)) for word in words[1:5]]
            values = [values[0] + dx, values[1] + dy, values[2] + dx, values[3] + dy]
            indent = line[:len(line) - len(line.lstrip())]
            lines[number] = indent + "RECT " + " ".join(f"{value / 1000:g}" for value in values) + " ;\n"
            moved += 1
    if not moved:
        raise CaseError(f"no RECT in PIN {net}")
    return "".join(lines)


def edit_lef(source, target, edits):
    text = Path(source).read_text()
    for edit in edits:
        kind = edit["op"]
        if kind == "replace":
            if text.count(edit["old"]) != 1:
                raise CaseError(f"{edit['old']!r} occurs {text.count(edit['old'])} times in {source}")
            text = text.replace(edit["old"], edit["new"])
        elif kind == "move_pin":
            text = move_lef_pin(text, edit["net"], edit.get("dx", 0), edit.get("dy", 0))
        else:
            raise CaseError(f"unknown LEF edit {kind}")
    Path(target).write_text(text)


def damage(path, how):
    """Leave the file out, or write a garbled one in its place."""
    if how == "missing":
        if os.path.exists(path):
            os.remove(path)
    elif how == "garbled":
        data = Path(path).read_bytes()
        Path(path).write_bytes(data[: len(data) // 3])
    else:
        raise CaseError(f"unknown damage {how}")


def make_case(case, build, out, half_rail):
    """The case's GDS and LEF under out, from build/gds and build/lef."""
    cell = case["cell"]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds, lef = out / f"{cell}.gds", out / f"{cell}.lef"
    source_gds, source_lef = Path(build) / "gds" / f"{cell}.gds", Path(build) / "lef" / f"{cell}.lef"
    for path in (source_gds, source_lef):
        if not path.is_file():
            raise CaseError(f"{path} is missing; run make")
    edit_gds(source_gds, gds, case.get("gds", []), half_rail)
    edit_lef(source_lef, lef, case.get("lef", []))
    for key, path in (("gds_damage", gds), ("lef_damage", lef)):
        if key in case:
            damage(path, case[key])
    return gds, lef
