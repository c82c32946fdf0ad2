"""dml_inva_ft: Type-A footed DML inverter on five sites."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Strip, draw_strips, read_cdl  # noqa: E402
from row import ROOT, CellLayout, gate_input, run_generator, stub_to_rail  # noqa: E402

CELL = "dml_inva_ft"
SITES = 5

# gate columns (CLK, CLK, A) and Activ corners, nm; the PMOS gates (CLK, A) sit on the last two
COLUMNS = (600, 1110, 1620)
NMOS_Y = 480
PMOS_Y = 2810
# channel, bottom to top: the bar that joins both foot diffusions, a Metal1 space above the
# VSS diffusion between them, then Y's jog, then the band that holds the input pins
FOOT_BAR = (1330, 1490)
JOG = (1670, 1830)
BAND = (2010, 2700)
PAD_Y = 2400
# Y's strip holds a Via1 landing (0.21 um wide) on the vertical track at x = 1.44 um
Y_STRIP = (1285, 1545)
PIN_STRIPS = {"CLK": (350, 610), "A": (1790, 2050)}
PAD_X = {"CLK": 480, "A": 1920}


def build(out, work, row):
    ports, devices = read_cdl(ROOT / f"cdl/{CELL}.cdl", CELL)
    nmos = Strip(f"{CELL}_n", (devices["MN0"], devices["MN1"]))
    pmos = Strip(f"{CELL}_p", (devices["MP0"], devices["MP1"]))
    for strip, gates in ((nmos, "CLK CLK A"), (pmos, "CLK A")):
        strip.require_gates(gates)
    gds = draw_strips([nmos, pmos], work)

    cell = CellLayout(CELL, SITES, row)
    lower = cell.place_strip(gds[nmos.name], COLUMNS[0] - 405, NMOS_Y)
    upper = cell.place_strip(gds[pmos.name], COLUMNS[1] - 405, PMOS_Y)
    height = cell.height

    # supplies: the footer's shared source, and both outer PMOS diffusions
    stub_to_rail(cell, lower.diffusion(1), 0)
    stub_to_rail(cell, upper.diffusion(0), height)
    stub_to_rail(cell, upper.diffusion(2), height)

    # foot: both footer drains up to one bar over the VSS diffusion
    left, right = lower.diffusion(0), lower.diffusion(2)
    cell.metal(left.left, left.bottom, left.right, FOOT_BAR[1])
    cell.metal(right.left, right.bottom, right.right, FOOT_BAR[1])
    cell.metal(left.left, FOOT_BAR[0], right.right, FOOT_BAR[1])

    # output: NMOS drain, jog, strip up to the PMOS drain
    drain = lower.diffusion(3)
    cell.metal(drain.left, drain.bottom, drain.right, JOG[1])
    cell.metal(Y_STRIP[0], JOG[0], drain.right, JOG[1])
    cell.metal(Y_STRIP[0], JOG[0], Y_STRIP[1], upper.diffusion(1).top)
    cell.pin("Y", Y_STRIP[0], JOG[0], Y_STRIP[1], upper.diffusion(1).bottom)

    # CLK: contact left of the footer, bridged to both footer gates; the second runs on to the PMOS
    gate_input(cell, "CLK", COLUMNS[1], PAD_X["CLK"], PAD_Y, PIN_STRIPS["CLK"], BAND,
               (lower.top, upper.bottom))
    cell.poly(COLUMNS[0] - 65, lower.top, COLUMNS[0] + 65, PAD_Y)

    # A: contact right of its gate column, above the jog
    gate_input(cell, "A", COLUMNS[2], PAD_X["A"], PAD_Y, PIN_STRIPS["A"], BAND,
               (lower.top, upper.bottom))

    cell.write(out)


if __name__ == "__main__":
    run_generator(CELL, build, __doc__)
