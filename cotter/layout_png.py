"""Layout picture of one cell or of a routed block for its datasheet, rendered from the GDS.

A cell shows its devices, Metal1 and Metal2 with its pin labels; a block (--block) shows the cell
outlines and the routing metals, without labels."""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# shown layers
SHOWN = {
    (1, 0),     # Activ
    (5, 0),     # GatPoly
    (6, 0),     # Cont
    (8, 0),     # Metal1
    (8, 25),    # Metal1 pin labels
    (19, 0),    # Via1
    (10, 0),    # Metal2
    (31, 0),    # NWell
    (14, 0),    # pSD
    (189, 0),   # prBoundary
    (189, 4),
}

# shown layers of a block: cell outlines and routing, Metal1 to TopMetal1
BLOCK_SHOWN = {
    (8, 0),     # Metal1
    (10, 0),    # Metal2
    (30, 0),    # Metal3
    (50, 0),    # Metal4
    (67, 0),    # Metal5
    (126, 0),   # TopMetal1
    (189, 0),   # prBoundary
    (189, 4),
}

# Pictures are 480 pixels wide. Wide cells would shrink below legibility at
# that width, so we hold them at a minimum scale and let the picture grow up
# to a cap.
TARGET_WIDTH = 480
MAX_WIDTH = 960
MIN_PIXELS_PER_UM = 80
MAX_PIXELS_PER_UM = 200
MARGIN_UM = 0.1

CONFIG = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "grid-show-ruler": "false",
    "text-visible": "true",
    "text-color": "#000000",
    "text-lazy-rendering": "false",
    "apply-text-trans": "true",
    "markers-visible": "false",
    "bitmap-oversampling": "1",
    "text-font": "0",
    "default-font-size": "2",
}

# wells and implants drawn hollow
OUTLINED = {(31, 0), (14, 0)}
HOLLOW = 1

# The kit colors of Via1 and Metal2 are meant for a black background and
# nearly vanish on white, so we darken them.
DARKENED = {(19, 0), (10, 0)}
DARKER = -128

# PNG chunks that carry nothing but the writer's own notes
VOLATILE_CHUNKS = {b"tIME", b"tEXt", b"zTXt", b"iTXt"}


class LayoutPngError(Exception):
    pass


def kit_layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutPngError("PDK_ROOT is not set, it must point at the folder holding ihp-sg13g2")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise LayoutPngError(f"layer properties not found: {path}")
    return path


def read_top_cell(gds):
    path = Path(gds)
    if not path.is_file():
        raise LayoutPngError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutPngError(f"{path}: cannot read GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutPngError(f"{path}: expected one top cell, found {names}")
    if tops[0].bbox().empty():
        raise LayoutPngError(f"{path}: top cell {tops[0].name} is empty")
    return layout, tops[0]


def image_size(box):
    width_um = box.width()
    scale = min(max(TARGET_WIDTH / width_um, MIN_PIXELS_PER_UM), MAX_PIXELS_PER_UM)
    width = min(MAX_WIDTH, round(width_um * scale))
    scale = width / width_um
    return width, round(box.height() * scale)


def strip_volatile_chunks(data):
    signature = data[:8]
    if signature != b"\x89PNG\r\n\x1a\n":
        raise LayoutPngError("KLayout did not write a PNG image")
    kept = [signature]
    offset = 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        end = offset + 12 + length
        if kind not in VOLATILE_CHUNKS:
            kept.append(data[offset:end])
        offset = end
    return b"".join(kept)


def with_note(data, note):
    """data with a tEXt chunk holding note right after the IHDR chunk."""
    body = b"Comment\0" + note.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    return data[:header_end] + chunk + data[header_end:]


def render(gds, output, block=False):
    properties = kit_layer_properties()
    layout, top = read_top_cell(gds)
    cell_name = top.name
    shown = BLOCK_SHOWN if block else SHOWN

    view = lay.LayoutView()
    for name, value in (CONFIG | ({"text-visible": "false"} if block else {})).items():
        view.set_config(name, value)
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(properties))
    view.max_hier()

    # visible layers
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = (node.source_layer, node.source_datatype)
        node.visible = source in shown
        if source in OUTLINED:
            node.dither_pattern = HOLLOW
            node.width = 2
        if source in DARKENED:
            node.fill_brightness = DARKER
            node.frame_brightness = DARKER
        layers.next()

    box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    width, height = image_size(box)
    pixels = view.get_pixels_with_options(width, height, 1, 1, 1, box)
    view.erase_cellview(index)
    data = strip_volatile_chunks(bytes(pixels.to_png_data()))
    data = with_note(data, f"Generated by cotter/layout_png.py from the GDS of {cell_name}")

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_bytes(data)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the layout of one cell or block to a PNG picture.")
    parser.add_argument("gds", help="cell or block GDS, its top cell is drawn")
    parser.add_argument("-o", "--output", required=True, help="PNG file to write")
    parser.add_argument("--block", action="store_true", help="draw outlines and routing metals, without labels")
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.output, args.block)
    except LayoutPngError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
