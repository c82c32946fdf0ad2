"""dml_nand2b: Type-B headless DML NAND2 on five sites."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Strip, draw_strips, read_cdl  # noqa: E402
from row import ROOT, CellLayout, gate_input, run_generator, stub_to_rail  # noqa: E402

CELL = "dml_nand2b"
SITES = 5

# gate columns (A, B, CLKB) and Activ corners, nm; the NMOS Activ starts as low as pSD.i and
# pSD.j let it (as in dml_dly4)
COLUMNS = (600, 1110, 1620)
NMOS_Y = 480
PMOS_Y = 2160
# Y jog below the PMOS, and the band that holds the input pins, a Metal1 space from the NMOS
# Metal1 below and from the jog above
JOG = (1870, 2050)
BAND = (1150, 1690)
PAD_Y = 1440
# Each input strip is 0.29 um wide about its vertical track, so that a Via1 lands on the crossing
# at y = 1.26 um lengthwise (0.29 by 0.21 um); Y's strip holds one (0.21 um wide) on x = 1.44 um.
Y_STRIP = (1285, 1545)
PIN_STRIPS = {"A": (335, 625), "B": (815, 1105), "CLKB": (1775, 2065)}
PAD_X = {"A": 480, "B": 995, "CLKB": 1920}


def build(out, work, row):
    ports, devices = read_cdl(ROOT / f"cdl/{CELL}.cdl", CELL)
    nmos = Strip(f"{CELL}_n", (devices["MN0"], devices["MN1"], devices["MN2"]))
    pmos = Strip(f"{CELL}_p", (devices["MP0"], devices["MP1"]))
    for strip, gates in ((nmos, "A B CLKB"), (pmos, "A B")):
        strip.require_gates(gates)
    gds = draw_strips([nmos, pmos], work)

    cell = CellLayout(CELL, SITES, row)
    lower = cell.place_strip(gds[nmos.name], COLUMNS[0] - 405, NMOS_Y)
    upper = cell.place_strip(gds[pmos.name], COLUMNS[0] - 405, PMOS_Y)
    height = cell.height

    # supplies
    stub_to_rail(cell, lower.diffusion(0), 0)
    stub_to_rail(cell, lower.diffusion(3), 0)
    stub_to_rail(cell, upper.diffusion(0), height)
    stub_to_rail(cell, upper.diffusion(2), height)

    # output: NMOS drain, strip up to the jog, PMOS drain down to it
    drain = upper.diffusion(1)
    cell.metal(Y_STRIP[0], lower.diffusion(2).bottom, Y_STRIP[1], JOG[1])
    cell.metal(drain.left, JOG[0], Y_STRIP[1], JOG[1])
    cell.metal(drain.left, JOG[0], drain.right, drain.top)
    cell.pin("Y", Y_STRIP[0], lower.diffusion(2).top, Y_STRIP[1], JOG[1])

    # inputs; A and B gates run through from NMOS to PMOS, CLKB only on the NMOS
    for net, column in zip(("A", "B"), COLUMNS):
        gate_input(cell, net, column, PAD_X[net], PAD_Y, PIN_STRIPS[net], BAND, (lower.top, upper.bottom))
    gate_input(cell, "CLKB", COLUMNS[2], PAD_X["CLKB"], PAD_Y, PIN_STRIPS["CLKB"], BAND, (lower.top, PAD_Y))

    cell.write(out)


if __name__ == "__main__":
    run_generator(CELL, build, __doc__)
