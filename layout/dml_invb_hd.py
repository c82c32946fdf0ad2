"""dml_invb_hd: Type-B headed DML inverter on five sites."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Strip, draw_strips, read_cdl  # noqa: E402
from row import ROOT, CellLayout, gate_input, run_generator, stub_to_rail  # noqa: E402

CELL = "dml_invb_hd"
SITES = 5

# gate columns (CLKB, CLKB, A) and Activ corners, nm; the NMOS gates (CLKB, A) sit on the last
# two. The NMOS Activ starts as low as pSD.i and pSD.j let it, and the PMOS Activ ends as high.
COLUMNS = (600, 1110, 1620)
NMOS_Y = 480
PMOS_Y = 2160
# channel, top to bottom: the bar that joins both head diffusions, a Metal1 space below the VDD
# diffusion between them, then Y's jog, then the band that holds the input pins, a Metal1 space
# above the NMOS. Every gap is exactly one Metal1 space.
HEAD_BAR = (1890, 2050)
JOG = (1550, 1710)
BAND = (1150, 1370)
# The CLKB pad's poly clears the NMOS Activ by Gat.d (70 nm), and so does A's.
PAD_Y = 1260
# Input strips are 0.29 um wide about their vertical track, so that a Via1 lands on the crossing
# at y = 1.26 um lengthwise (0.29 by 0.21 um). A's strip reaches right to the Metal1 minimum
# area, and CLKB's up to a space below the head bar. Y's strip holds a Via1 landing (0.21 um wide)
# on x = 1.44 um.
Y_STRIP = (1285, 1545)
PIN_STRIPS = {"CLKB": (335, 625), "A": (1725, 2185)}
PIN_BANDS = {"CLKB": (BAND[0], JOG[1]), "A": BAND}
PAD_X = {"CLKB": 480, "A": 1920}


def build(out, work, row):
    ports, devices = read_cdl(ROOT / f"cdl/{CELL}.cdl", CELL)
    nmos = Strip(f"{CELL}_n", (devices["MN0"], devices["MN1"]))
    pmos = Strip(f"{CELL}_p", (devices["MP0"], devices["MP1"]))
    for strip, gates in ((nmos, "CLKB A"), (pmos, "CLKB CLKB A")):
        strip.require_gates(gates)
    gds = draw_strips([nmos, pmos], work)

    cell = CellLayout(CELL, SITES, row)
    lower = cell.place_strip(gds[nmos.name], COLUMNS[1] - 405, NMOS_Y)
    upper = cell.place_strip(gds[pmos.name], COLUMNS[0] - 405, PMOS_Y)
    height = cell.height

    # supplies: both outer NMOS diffusions, and the header's shared source
    stub_to_rail(cell, lower.diffusion(0), 0)
    stub_to_rail(cell, lower.diffusion(2), 0)
    stub_to_rail(cell, upper.diffusion(1), height)

    # head: both header drains down to one bar under the VDD diffusion
    left, right = upper.diffusion(0), upper.diffusion(2)
    cell.metal(left.left, HEAD_BAR[0], left.right, left.top)
    cell.metal(right.left, HEAD_BAR[0], right.right, right.top)
    cell.metal(left.left, HEAD_BAR[0], right.right, HEAD_BAR[1])

    # output: NMOS drain, strip up to the jog, PMOS drain down to it
    drain = upper.diffusion(3)
    cell.metal(Y_STRIP[0], lower.diffusion(1).bottom, Y_STRIP[1], JOG[1])
    cell.metal(Y_STRIP[0], JOG[0], drain.right, JOG[1])
    cell.metal(drain.left, JOG[0], drain.right, drain.top)
    cell.pin("Y", Y_STRIP[0], lower.diffusion(1).top, Y_STRIP[1], JOG[1])

    # CLKB: contact left of the NMOS, bridged to both header gates; the second runs on down to the NMOS
    gate_input(cell, "CLKB", COLUMNS[1], PAD_X["CLKB"], PAD_Y, PIN_STRIPS["CLKB"], PIN_BANDS["CLKB"],
               (lower.top, upper.bottom))
    cell.poly(COLUMNS[0] - 65, PAD_Y, COLUMNS[0] + 65, upper.bottom)

    # A: contact right of its gate column, below the jog
    gate_input(cell, "A", COLUMNS[2], PAD_X["A"], PAD_Y, PIN_STRIPS["A"], PIN_BANDS["A"],
               (lower.top, upper.bottom))

    cell.write(out)


if __name__ == "__main__":
    run_generator(CELL, build, __doc__)
