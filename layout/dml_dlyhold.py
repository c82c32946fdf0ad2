"""dml_dlyhold: two-stage DML hold-fix delay cell on seven sites."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Strip, draw_strips, read_cdl  # noqa: E402
from row import (ACTIV, CONT_SIZE, GATPOLY, METAL1, METAL1_SPACE, ROOT, CellLayout, run_generator,  # noqa: E402
                 stub_to_rail)

CELL = "dml_dlyhold"
SITES = 7

# Every NMOS Activ starts at NMOS_Y and every PMOS Activ ends at PMOS_TOP (pSD.j and pSD.i).
# The NMOS strip fills the cell but for 0.105 um on each side, half the Activ space to a mirrored
# neighbour. The PMOS starts 5 nm further in, where the template's pSD still encloses it by 0.18 um.
NMOS_Y = 480
PMOS_TOP = 3280
NMOS_X = 105
PMOS_X = 110

GATE_HALF = 65
PAD_HALF = 150
CONTACT_HALF = CONT_SIZE // 2
ENDCAP = 50
WIRE_HALF = 80
POLY_SPACE = 180
# a contact's Metal1 reaches past the cut by the endcap on either side
CONTACT_METAL = CONTACT_HALF + ENDCAP

# channel, bottom to top, in nm
LOWER_CONTACT = 1000            # CLKB on MN2, n1 on both MN3 fingers
FINGER_BRIDGE = (850, 980)      # poly joining the two MN3 fingers, under the X wire
A_CONTACT = 1680                # on the horizontal track y = 1.68 um
X_BAND = (1995, 2205)           # flat Via1 landings fit at y = 2.10 um
UPPER_CONTACT = 2520            # CLK and n1 on MP2, on the horizontal track y = 2.52 um

# Via1 landings on track crossings (ROW.4): CLK upright at (0.96, 2.52), A flat at (1.92, 1.68);
# X holds flat ones on its horizontal at y = 2.10 um, from x = 1.44 to 2.40 um.
CLK_LANDING = (855, 2375, 1065, 2665)
A_LANDING = (1775, 1575, 2065, 1785)
A_PIN_RIGHT = 2100


def drawn_extent(gds):
    """Activ bounding box of a drawn strip, and the x of its first diffusion's Metal1 centre."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged()
    first = min((polygon.bbox() for polygon in metal.each()), key=lambda box: box.left)
    return activ, first.center().x


def column(cell, x, bottom, top):
    cell.poly(x - GATE_HALF, bottom, x + GATE_HALF, top)


def contact(cell, x, y, left=None, right=None):
    """Poly contact with its pad, and Metal1 over the cut reaching at least from left to right."""
    cell.poly_contact(x, y)
    x0 = x - CONTACT_METAL if left is None else min(left, x - CONTACT_METAL)
    x1 = x + CONTACT_METAL if right is None else max(right, x + CONTACT_METAL)
    cell.metal(x0, y - CONTACT_HALF, x1, y + CONTACT_HALF)


def center(box):
    return (box.left + box.right) // 2


def build(out, work, row):
    ports, devices = read_cdl(ROOT / f"cdl/{CELL}.cdl", CELL)
    strips = {
        "n": (Strip(f"{CELL}_n", tuple(devices[name] for name in ("MN0", "MN2", "MN1", "MN3"))),
              "CLK CLKB A n1 n1"),
        "p": (Strip(f"{CELL}_p", tuple(devices[name] for name in ("MP0", "MP3", "MP2"))), "CLK CLK n1"),
        "eval": (Strip(f"{CELL}_eval", (devices["MP1"],)), "A"),
    }
    for strip, gates in strips.values():
        strip.require_gates(gates)
    gds = draw_strips([strip for strip, _ in strips.values()], work)

    cell = CellLayout(CELL, SITES, row)
    height = cell.height
    p_box, _ = drawn_extent(gds[strips["p"][0].name])
    eval_box, eval_first = drawn_extent(gds[strips["eval"][0].name])
    n = cell.place_strip(gds[strips["n"][0].name], NMOS_X, NMOS_Y)
    p = cell.place_strip(gds[strips["p"][0].name], PMOS_X, PMOS_TOP - p_box.height())
    # MP1 shares the VDD diffusion at the right end of the PMOS strip: contact on contact
    shared = p.diffusions[-1][0]
    mp1 = cell.place_strip(gds[strips["eval"][0].name], shared - (eval_first - eval_box.left),
                           PMOS_TOP - eval_box.height())
    if mp1.diffusions[0][0] != shared:
        raise ValueError(f"{CELL}: MP1's source at x = {mp1.diffusions[0][0]} misses the shared diffusion at {shared}")
    gate_n, gate_p = n.gates, p.gates
    eval_gate = (mp1.placed[GATPOLY] & mp1.placed[ACTIV]).bbox()

    # supplies
    for index in (1, 3, 5):
        stub_to_rail(cell, n.diffusion(index), 0)
    for index in (1, 3):
        stub_to_rail(cell, p.diffusion(index), height)

    # inverter: the two CLK gates meet in the CLK bridge below, one CLKB vertical joins the drains
    column(cell, gate_n[0], n.top, UPPER_CONTACT)
    column(cell, gate_p[0], UPPER_CONTACT, p.bottom)
    lower, upper = n.diffusion(0), p.diffusion(0)
    cell.metal(min(lower.left, upper.left), lower.bottom, max(lower.right, upper.right), upper.top)

    # CLKB to MN2: contact left of its gate, clear of the n1 wire to the right
    clkb_x = gate_n[1] - PAD_HALF
    column(cell, gate_n[1], n.top, LOWER_CONTACT)
    contact(cell, clkb_x, LOWER_CONTACT, left=lower.left)

    # CLK to MP3 and the CLK pin: a bridge as tall as the contact's pad, which leaves no poly notch
    clk_x = (gate_p[0] + gate_p[1]) // 2
    cell.poly(min(gate_n[0], gate_p[0]) - GATE_HALF, UPPER_CONTACT - PAD_HALF, gate_p[1] + GATE_HALF,
              UPPER_CONTACT + PAD_HALF)
    column(cell, gate_p[1], UPPER_CONTACT, p.bottom)
    cell.poly_contact(clk_x, UPPER_CONTACT)
    x_wire = p.diffusion(2)
    cell.pin("CLK", clk_x - CONTACT_METAL, CLK_LANDING[1], x_wire.left - METAL1_SPACE, CLK_LANDING[3],
             label_at=((CLK_LANDING[0] + CLK_LANDING[2]) // 2, UPPER_CONTACT))

    # X: PMOS drain down to a horizontal band, which drops into the NMOS drain between the MN3 fingers
    drain = n.diffusion(4)
    descent = (center(drain) - WIRE_HALF, center(drain) + WIRE_HALF)
    cell.metal(x_wire.left, X_BAND[0], x_wire.right, x_wire.top)
    cell.metal(descent[0], drain.bottom, descent[1], X_BAND[1])
    cell.pin("X", x_wire.left, X_BAND[0], descent[1], X_BAND[1])

    # n1 from the NMOS: a wire up from the shared drain and along to the first MN3 finger
    source = n.diffusion(2)
    finger_a = descent[0] - METAL1_SPACE - CONTACT_METAL
    cell.metal(center(source) - WIRE_HALF, source.bottom, center(source) + WIRE_HALF, LOWER_CONTACT + CONTACT_HALF)
    contact(cell, finger_a, LOWER_CONTACT, left=center(source) - WIRE_HALF)
    column(cell, gate_n[3], n.top, FINGER_BRIDGE[1])

    # both MN3 fingers on one poly bridge under X; the second finger's contact lies right of X
    cell.poly(gate_n[3] - GATE_HALF, FINGER_BRIDGE[0], gate_n[4] + GATE_HALF, FINGER_BRIDGE[1])
    finger_b = descent[1] + METAL1_SPACE + CONTACT_METAL
    column(cell, gate_n[4], n.top, FINGER_BRIDGE[1])
    contact(cell, finger_b, LOWER_CONTACT)

    # n1 from MP1: its drain down to the second finger's contact
    mp1_drain = mp1.diffusion(1)
    right = (finger_b - CONTACT_METAL, finger_b + CONTACT_METAL)
    cell.metal(right[0], LOWER_CONTACT - CONTACT_HALF, right[1], mp1_drain.top)
    cell.metal(min(mp1_drain.left, right[0]), mp1_drain.bottom, max(mp1_drain.right, right[1]), mp1_drain.top)

    # n1 to MP2: contact right of its gate, clear of X, with a Metal1 line over the A column to the n1 wire
    mp2_x = x_wire.right + METAL1_SPACE + CONTACT_METAL
    column(cell, gate_p[2], UPPER_CONTACT, p.bottom)
    contact(cell, mp2_x, UPPER_CONTACT, right=right[1])

    # A: MP1's gate comes down a column clear of MP2's pad and joins MN1's gate at the A contact
    a_left = max(eval_gate.left, mp2_x + PAD_HALF + POLY_SPACE)
    if a_left + 2 * GATE_HALF > eval_gate.right:
        raise ValueError(f"{CELL}: MP1's gate ({eval_gate.left} to {eval_gate.right}) has no room for the A column")
    cell.poly(a_left, A_CONTACT - GATE_HALF, a_left + 2 * GATE_HALF, mp1.bottom)
    cell.poly(gate_n[2] - GATE_HALF, A_CONTACT - GATE_HALF, a_left + 2 * GATE_HALF, A_CONTACT + GATE_HALF)
    column(cell, gate_n[2], n.top, A_CONTACT)
    cell.poly_contact(gate_n[2], A_CONTACT)
    cell.pin("A", gate_n[2] - CONTACT_METAL, A_LANDING[1], A_PIN_RIGHT, A_LANDING[3],
             label_at=((A_LANDING[0] + A_LANDING[2]) // 2, A_CONTACT))

    cell.write(out)


if __name__ == "__main__":
    run_generator(CELL, build, __doc__)
