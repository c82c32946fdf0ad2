"""Kit cells copied into GDS files of their own for the LEF tests, whole or with one edit."""

import argparse
import os
import re
import sys

import klayout.db as db

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
LABEL = (8, 25)
BOUNDARY = (189, 4)


def add_boxes(layout, cell, layer, *boxes):
    shapes = cell.shapes(layout.layer(*layer))
    for box in boxes:
        shapes.insert(db.Box(*box))


def relabel(layout, cell, name, point=None, new_name=None):
    """Move or rename the label `name`, or drop it when neither is given."""
    shapes = cell.shapes(layout.layer(*LABEL))
    for shape in shapes.each():
        if shape.is_text() and shape.text.string == name:
            if point is None and new_name is None:
                shapes.erase(shape)
                return
            text = shape.text
            if point is not None:
                text.trans = db.Trans(db.Vector(*point))
            if new_name is not None:
                text.string = new_name
            shape.text = text
            return
    raise KeyError(f"no label {name}")


def add_label(layout, cell, name, point):
    cell.shapes(layout.layer(*LABEL)).insert(db.Text(name, db.Trans(db.Vector(*point))))


# nand2 edits, in dbu of the kit's sg13g2_nand2_1

def joined(layout, cell):
    # Y drain diffusion drawn down to y = 300, with its own contact and Metal1
    add_boxes(layout, cell, ACTIV, (1280, 300, 1620, 590))
    add_boxes(layout, cell, CONT, (1390, 340, 1550, 500))
    add_boxes(layout, cell, METAL1, (1360, 300, 1580, 540))

    # A poly widened at its top end, with its own contact and Metal1
    add_boxes(layout, cell, GATPOLY, (1130, 3240, 1300, 3480))
    add_boxes(layout, cell, CONT, (1135, 3280, 1295, 3440))
    add_boxes(layout, cell, METAL1, (1130, 3240, 1300, 3480))


def pinless(layout, cell):
    # Metal1 on the NMOS series node between the two gates, which carries no label
    add_boxes(layout, cell, CONT, (880, 700, 1040, 860))
    add_boxes(layout, cell, METAL1, (800, 640, 1120, 1000))


def label_off_metal(layout, cell):
    relabel(layout, cell, "A", point=(1900, 2000))


def label_missing(layout, cell):
    relabel(layout, cell, "B")


def label_twice(layout, cell):
    add_label(layout, cell, "Y", (1470, 800))


def label_two_nets(layout, cell):
    relabel(layout, cell, "B", new_name="A")


def label_not_port(layout, cell):
    pinless(layout, cell)
    add_label(layout, cell, "Z", (960, 780))


def no_boundary(layout, cell):
    cell.shapes(layout.layer(*BOUNDARY)).clear()


def off_grid(layout, cell):
    # just off the 5 nm grid, on pin A
    add_boxes(layout, cell, METAL1, (1270, 1470, 1601, 1900))


def on_grid(layout, cell):
    add_boxes(layout, cell, METAL1, (1270, 1470, 1605, 1900))


CASES = {
    "nand2": ("sg13g2_nand2_1", "case_nand2", None),
    "dfrbpq": ("sg13g2_dfrbpq_1", "case_dfrbpq", None),
    "joined": ("sg13g2_nand2_1", "case_nand2", joined),
    "pinless": ("sg13g2_nand2_1", "case_nand2", pinless),
    "label_off_metal": ("sg13g2_nand2_1", "case_nand2", label_off_metal),
    "label_missing": ("sg13g2_nand2_1", "case_nand2", label_missing),
    "label_twice": ("sg13g2_nand2_1", "case_nand2", label_twice),
    "label_two_nets": ("sg13g2_nand2_1", "case_nand2", label_two_nets),
    "label_not_port": ("sg13g2_nand2_1", "case_nand2", label_not_port),
    "no_boundary": ("sg13g2_nand2_1", "case_nand2", no_boundary),
    "off_grid": ("sg13g2_nand2_1", "case_nand2", off_grid),
    "on_grid": ("sg13g2_nand2_1", "case_nand2", on_grid),
}


def kit_file(relative, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, relative)
    if not os.path.isfile(path):
        raise RuntimeError(f"kit {what} {path} not found")
    return path


def kit_gds():
    return kit_file(KIT_GDS, "GDS")


def kit_macro(cell):
    """The MACRO block of cell in the kit's own LEF."""
    with open(kit_file(KIT_LEF, "LEF")) as handle:
        text = handle.read()
    match = re.search(rf"^MACRO {re.escape(cell)}\n.*?^END {re.escape(cell)}\n", text, re.S | re.M)
    if not match:
        raise RuntimeError(f"no MACRO {cell} in the kit LEF")
    return match.group()


def write_case(case, path):
    """Write the case's GDS to path and return its top cell name."""
    kit_cell, name, edit = CASES[case]
    kit = db.Layout()
    kit.read(kit_gds())

    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(kit_cell))
    cell.flatten(True)
    if edit is not None:
        edit(layout, cell)
    layout.write(str(path))
    return name


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("gds")
    args = parser.parse_args()
    print(write_case(args.case, args.gds))
    sys.exit(0)
