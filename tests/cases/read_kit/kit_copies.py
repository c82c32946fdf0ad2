#!/usr/bin/env python3
"""Altered copies of the kit's sg13g2_stdcell LEF and GDS for tests/test_read_kit.py.

Run by hand as `python3 tests/cases/read_kit/kit_copies.py CASE DEST`; DEST then
serves as --pdk-root for rules/read_kit.py.
"""

import os
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db

LIBRARY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
CELL_LEF = LIBRARY / "lef/sg13g2_stdcell.lef"
TECH_LEF = LIBRARY / "lef/sg13g2_tech.lef"
CELL_GDS = LIBRARY / "gds/sg13g2_stdcell.gds"
FILES = (CELL_LEF, TECH_LEF, CELL_GDS)

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

_kit_layouts = {}


def kit_layout(pdk_root):
    """A fresh copy of the kit's GDS; the file is read once per process."""
    path = Path(pdk_root) / CELL_GDS
    if path not in _kit_layouts:
        layout = db.Layout()
        layout.read(str(path))
        _kit_layouts[path] = layout
    return _kit_layouts[path].dup()


def make_copy(pdk_root, root, gds_edits=(), lef_edits=(), tech_edits=(), remove=()):
    """Copy the three kit files under root, apply the edits and drop the files in remove."""
    pdk_root, root = Path(pdk_root), Path(root)
    for relative in FILES:
        (root / relative).parent.mkdir(parents=True, exist_ok=True)

    if gds_edits:
        layout = kit_layout(pdk_root)
        for edit in gds_edits:
            edit(layout)
        layout.write(str(root / CELL_GDS))
    else:
        shutil.copyfile(pdk_root / CELL_GDS, root / CELL_GDS)

    for relative, edits in ((CELL_LEF, lef_edits), (TECH_LEF, tech_edits)):
        text = (pdk_root / relative).read_text()
        for edit in edits:
            text = edit(text)
        (root / relative).write_text(text)

    for relative in remove:
        (root / relative).unlink()
    return root


# GDS edits

def cell_size(layout, cell):
    box = db.Region(cell.shapes(layout.layer(*BOUNDARY))).bbox()
    return box.width(), box.height()


def edit_layer(cell_name, layer, change):
    """Replace the merged shapes of layer in the cell by change(region, width, height)."""
    def edit(layout):
        cell = layout.cell(cell_name)
        if cell is None:
            raise ValueError(f"no cell {cell_name} in the kit GDS")
        width, height = cell_size(layout, cell)
        shapes = cell.shapes(layout.layer(*layer))
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        region = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(change(region, width, height))
        for text in texts:
            shapes.insert(text)
    return edit


def single_box(region, what):
    polygons = list(region.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise ValueError(f"{what} is not one box in the kit GDS")
    return polygons[0].bbox()


def move_nwell_bottom(cell, delta):
    def change(region, width, height):
        box = single_box(region, f"NWell of {cell}")
        return db.Region(db.Box(box.left, box.bottom + delta, box.right, box.top))
    return edit_layer(cell, NWELL, change)


def move_psd_right(cell, delta):
    def change(region, width, height):
        moved = db.Region()
        for polygon in region.each():
            box = single_box(db.Region(polygon), f"pSD of {cell}")
            moved.insert(db.Box(box.left, box.bottom, box.right + delta, box.top))
        return moved
    return edit_layer(cell, PSD, change)


def move_lower_psd_top(cell, delta):
    def change(region, width, height):
        polygons = sorted(region.each(), key=lambda polygon: polygon.bbox().bottom)
        box = polygons[0].bbox()
        moved = db.Region([polygon for polygon in polygons[1:]])
        moved.insert(db.Box(box.left, box.bottom, box.right, box.top + delta))
        return moved
    return edit_layer(cell, PSD, change)


def move_upper_tie_bottom(cell, delta):
    def change(region, width, height):
        kept = db.Region()
        for polygon in region.each():
            box = polygon.bbox()
            if polygon.is_box() and box.left == 0 and box.right == width and box.top > height:
                kept.insert(db.Box(0, box.bottom + delta, width, box.top))
            else:
                kept.insert(polygon)
        return kept
    return edit_layer(cell, ACTIV, change)


def move_first_lower_contact(cell, delta):
    def change(region, width, height):
        polygons = list(region.each())
        lower = min((polygon for polygon in polygons if polygon.bbox().top <= 200),
                    key=lambda polygon: polygon.bbox().left)
        moved = db.Region([polygon for polygon in polygons if polygon != lower])
        moved.insert(lower.moved(delta, 0))
        return moved
    return edit_layer(cell, CONT, change)


def move_lower_rail(cell, bottom=0, top=0):
    """Move the bottom and top edges of the full-width part of the VSS rail (positive is up)."""
    def edit(layout):
        target = layout.cell(cell)
        width, _ = cell_size(layout, target)
        pins = db.Region(target.shapes(layout.layer(*METAL1_PIN)))
        rails = [polygon.bbox() for polygon in pins.each()
                 if polygon.bbox().left == 0 and polygon.bbox().right == width and polygon.bbox().bottom < 0]
        if len(rails) != 1:
            raise ValueError(f"no VSS rail pin box in {cell}")
        rail = rails[0]

        def change(region, width, height):
            old = db.Region(db.Box(0, rail.bottom, width, rail.top))
            new = db.Region(db.Box(0, rail.bottom + bottom, width, rail.top + top))
            return (region - old) + new
        edit_layer(cell, METAL1, change)(layout)
    return edit


def move_pin_label(cell, label, dx, dy):
    def edit(layout):
        shapes = layout.cell(cell).shapes(layout.layer(*METAL1_LABEL))
        texts = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == label]
        if len(texts) != 1:
            raise ValueError(f"label {label} is not once in {cell}")
        texts[0].text = texts[0].text.moved(dx, dy)
    return edit


def delete_cell(cell):
    def edit(layout):
        layout.delete_cell(layout.cell(cell).cell_index())
    return edit


def move_boundary_right(cell, delta):
    def change(region, width, height):
        return db.Region(db.Box(0, 0, width + delta, height))
    return edit_layer(cell, BOUNDARY, change)


def copy_wells(source, keep=()):
    """Give every other cell with a boundary the NWell and pSD boxes of source.

    Each box keeps its overhang past the left and right cell edges, so it fits any width.
    """
    def edit(layout):
        model = layout.cell(source)
        if model is None:
            raise ValueError(f"no cell {source} in the kit GDS")
        model_width, _ = cell_size(layout, model)
        boxes = {}
        for layer in (NWELL, PSD):
            region = db.Region(model.shapes(layout.layer(*layer))).merged()
            boxes[layer] = [single_box(db.Region(polygon), f"{layer} of {source}")
                            for polygon in region.each()]

        for cell in layout.each_cell():
            if cell.name == source or cell.name in keep:
                continue
            if cell.shapes(layout.layer(*BOUNDARY)).is_empty():
                continue
            width, _ = cell_size(layout, cell)
            for layer, model_boxes in boxes.items():
                shapes = cell.shapes(layout.layer(*layer))
                shapes.clear()
                for box in model_boxes:
                    shapes.insert(db.Box(box.left, box.bottom, box.right - model_width + width, box.top))
    return edit


def drop_top_tie_contacts(cell):
    """Remove the contacts centred on the top edge, which is the VDD tie row."""
    def change(region, width, height):
        kept = db.Region()
        for polygon in region.each():
            box = polygon.bbox()
            if box.bottom + box.top != 2 * height:
                kept.insert(polygon)
        if kept.count() == region.count():
            raise ValueError(f"no contact on the top edge of {cell}")
        return kept
    return edit_layer(cell, CONT, change)


# LEF edits

def macro_span(text, cell):
    match = re.search(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}\n", text, re.S | re.M)
    if not match:
        raise ValueError(f"no MACRO {cell} in the LEF")
    return match.span()


def replace_in_macro(cell, old, new):
    def edit(text):
        start, end = macro_span(text, cell)
        block = text[start:end]
        if block.count(old) != 1:
            raise ValueError(f"{old!r} is not once in MACRO {cell}")
        return text[:start] + block.replace(old, new) + text[end:]
    return edit


def replace_once(old, new):
    def edit(text):
        if text.count(old) != 1:
            raise ValueError(f"{old!r} is not once in the file")
        return text.replace(old, new)
    return edit


def truncate_after(cell, line_start):
    """Cut the file just after the first line of MACRO cell that starts with line_start."""
    def edit(text):
        start, end = macro_span(text, cell)
        block = text[start:end]
        at = block.index(line_start)
        return text[:start] + block[:block.index("\n", at) + 1]
    return edit


def drop_layer_statement(layer, statement):
    def edit(text):
        match = re.search(rf"^LAYER {layer}\n.*?^END {layer}\n", text, re.S | re.M)
        block = match.group()
        lines = [line for line in block.splitlines(keepends=True) if line.split()[:1] != [statement]]
        if len(lines) != len(block.splitlines()) - 1:
            raise ValueError(f"{statement} is not once in LAYER {layer}")
        return text[:match.start()] + "".join(lines) + text[match.end():]
    return edit


def replace_layer_statement(layer, statement, new):
    def edit(text):
        match = re.search(rf"^LAYER {layer}\n.*?^END {layer}\n", text, re.S | re.M)
        block = match.group()
        lines = [new + "\n" if line.split()[:1] == [statement] else line
                 for line in block.splitlines(keepends=True)]
        if sum(line.split()[:1] == [statement] for line in block.splitlines()) != 1:
            raise ValueError(f"{statement} is not once in LAYER {layer}")
        return text[:match.start()] + "".join(lines) + text[match.end():]
    return edit


# Named cases for running by hand

CASES = {
    "kit": {},
    "reference_nwell": {"gds_edits": [move_nwell_bottom("sg13g2_nor2_1", 10)]},
    "variant_psd": {"gds_edits": [move_lower_psd_top("sg13g2_a21o_1", 5)]},
    "rail_narrow": {"gds_edits": [move_lower_rail("sg13g2_a21o_1", top=-5)]},
    "height": {"lef_edits": [replace_in_macro("sg13g2_a21o_1", "SIZE 3.36 BY 3.78 ;",
                                              "SIZE 3.36 BY 3.785 ;")]},
    "boundary": {"gds_edits": [move_boundary_right("sg13g2_a21o_1", 5)]},
    "no_lef": {"remove": [CELL_LEF]},
    "no_gds": {"remove": [CELL_GDS]},
    "truncated_lef": {"lef_edits": [truncate_after("sg13g2_nand2_1", "  SIZE")]},
    "garbled_size": {"lef_edits": [replace_in_macro("sg13g2_nand2_1", "SIZE 1.92 BY 3.78 ;",
                                                    "SIZE 1.92 BY 3,78 ;")]},
}


def main(argv):
    if len(argv) != 3 or argv[1] not in CASES:
        print(f"usage: {argv[0]} CASE DEST (CASE one of {', '.join(CASES)})", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 2
    make_copy(pdk_root, argv[2], **CASES[argv[1]])
    print(f"wrote {argv[1]} under {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
