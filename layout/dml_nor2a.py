"""dml_nor2a: Type-A footless DML NOR2 on five sites."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Strip, draw_strips, read_cdl  # noqa: E402
from row import ROOT, CellLayout, gate_input, run_generator, stub_to_rail  # noqa: E402

CELL = "dml_nor2a"
SITES = 5

# gate columns (A, B, CLK) and Activ corners, nm
COLUMNS = (600, 1110, 1620)
NMOS_Y = 590
PMOS_Y = 2810
# Y jog above the NMOS, and the band that holds the input pins
JOG = (1460, 1640)
BAND = (1820, 2620)
PAD_Y = 2000
# Y's strip holds a Via1 landing (0.21 um wide) on the vertical track at x = 1.44 um
Y_STRIP = (1285, 1545)
PIN_STRIPS = {"A": (350, 610), "B": (830, 1090), "CLK": (1790, 2050)}
PAD_X = {"A": 480, "B": 995, "CLK": 1920}


def build(out, work, row):
    ports, devices = read_cdl(ROOT / f"cdl/{CELL}.cdl", CELL)
    nmos = Strip(f"{CELL}_n", (devices["MN0"], devices["MN1"]))
    pmos = Strip(f"{CELL}_p", (devices["MP0"], devices["MP1"], devices["MP2"]))
    for strip, gates in ((nmos, "A B"), (pmos, "A B CLK")):
        strip.require_gates(gates)
    gds = draw_strips([nmos, pmos], work)

    cell = CellLayout(CELL, SITES, row)
    lower = cell.place_strip(gds[nmos.name], COLUMNS[0] - 405, NMOS_Y)
    upper = cell.place_strip(gds[pmos.name], COLUMNS[0] - 405, PMOS_Y)
    height = cell.height

    # supplies
    stub_to_rail(cell, lower.diffusion(0), 0)
    stub_to_rail(cell, lower.diffusion(2), 0)
    stub_to_rail(cell, upper.diffusion(0), height)
    stub_to_rail(cell, upper.diffusion(3), height)

    # series node between the pull-up devices, grown to the Metal1 minimum area
    inner = upper.diffusion(1)
    cell.metal(inner.left, inner.bottom, inner.right, height - 220 - 180)

    # output: NMOS drain, jog, strip up to the PMOS drain
    drain = lower.diffusion(1)
    cell.metal(drain.left, drain.bottom, drain.right, JOG[1])
    cell.metal(drain.left, JOG[0], Y_STRIP[1], JOG[1])
    cell.metal(Y_STRIP[0], JOG[0], Y_STRIP[1], upper.diffusion(2).top)
    cell.pin("Y", Y_STRIP[0], JOG[0], Y_STRIP[1], upper.diffusion(2).bottom)

    # inputs; A and B gates run through from NMOS to PMOS, CLK only on the PMOS
    for net, column in zip(("A", "B"), COLUMNS):
        gate_input(cell, net, column, PAD_X[net], PAD_Y, PIN_STRIPS[net], BAND, (lower.top, upper.bottom))
    gate_input(cell, "CLK", COLUMNS[2], PAD_X["CLK"], PAD_Y, PIN_STRIPS["CLK"], BAND, (PAD_Y, upper.bottom))

    cell.write(out)


if __name__ == "__main__":
    run_generator(CELL, build, __doc__)
