"""dml_dly4: four-stage DML delay cell on 22 sites, floor plan in doc/design.rst."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Strip, draw_strips, read_cdl  # noqa: E402
from row import CONT_SIZE, METAL1_SPACE, ROOT, CellLayout, run_generator, stub_to_rail  # noqa: E402

CELL = "dml_dly4"
SITES = 22

# rows: every NMOS Activ starts at NMOS_Y and every PMOS Activ ends at PMOS_TOP, the
# limits that pSD.j and pSD.i leave beside the rails' pSD
NMOS_Y = 480
PMOS_TOP = 3280

# channel between the rows, bottom to top, in nm. A contact's pad sits over a Type-B NMOS or
# over field, never over a Type-A NMOS, whose 0.74 um Activ reaches higher.
LOWER_CONTACT = 1260
LOWER_BRIDGE = (1290, 1420)
JOG = (1330, 1490)
CLKB_LINE = (1600, 1760)
CLK_LINE = (1940, 2100)
BAR = (2420, 2580)
UPPER_CONTACT = 2500
UPPER_BRIDGE = (2520, 2650)

GATE_HALF = 65          # half the gate length
PAD_HALF = 150          # half a contacted poly pad
WIRE_HALF = 130         # half a Metal1 vertical; 50 nm past the contact on each side
POLY_SPACE = 180
# a contact pad beside a poly column of another net: pad half, space, gate half
BESIDE = PAD_HALF + POLY_SPACE + GATE_HALF

# Activ left edges of each strip
INVERTER_X = 195
STAGE_X = {1: (1255, 1255), 2: (3875, 3805), 3: (5405, 5845), 4: (7515, 8395)}   # (NMOS, PMOS)

# the A pin's vertical; the CLK pin and its contact
A_X = 1475
CLK_PIN = (270, 530)
CLK_PIN_Y = (1180, 2530)
CLK_CONTACT_X = 400
# Via1 landings on track crossings (ROW.4): the A pin reaches 105 nm left of the track at
# x = 1.44 um; the CLK pin widens to 105 nm right of the track at x = 0.48 um around y = 2.1 um,
# where the CLKB wire beside it narrows to keep a Metal1 space.
A_PIN_LEFT = 1335
CLK_LANDING = (270, 1955, 585, 2245)
CLKB_WIRE_LEFT = 765


def strips(devices):
    """The cell's strips, each checked against the gate nets it must hold from left to right."""
    def pick(*names):
        return tuple(devices[name] for name in names)

    table = {
        "inv_n": (pick("MN0"), "CLK"),
        "inv_p": (pick("MP0"), "CLK"),
        "s1_n": (pick("MN1", "MN2", "MN3"), "A A CLKB"),
        "s1_p": (pick("MP1", "MP2"), "A A A A"),
        "s2_n": (pick("MN4", "MN5"), "n1 n1"),
        "s2_p": (pick("MP3", "MP4", "MP5"), "n1 n1 CLK"),
        "s3_n": (pick("MN6", "MN7", "MN8"), "n2 n2 CLKB"),
        "s3_p": (pick("MP6", "MP7"), "n2 n2 n2 n2"),
        "s4_n": (pick("MN9", "MN10"), "n3 n3"),
        "s4_p": (pick("MP8", "MP9", "MP10"), "n3 n3 CLK"),
    }
    found = {}
    for name, (chosen, gates) in table.items():
        found[name] = Strip(f"{CELL}_{name}", chosen)
        found[name].require_gates(gates)
    return found


def pmos_y(strip):
    """Activ bottom of a PMOS strip, which ends at PMOS_TOP."""
    return PMOS_TOP - round(strip.size()[0] * 1000)


def column(cell, x, bottom, top):
    """A gate column of poly at x."""
    cell.poly(x - GATE_HALF, bottom, x + GATE_HALF, top)


def wire(cell, x, bottom, top):
    """A Metal1 vertical centred on x."""
    cell.metal(x - WIRE_HALF, bottom, x + WIRE_HALF, top)


def contact(cell, x, y):
    """Poly contact with its pad, under Metal1 that passes it by 50 nm on the left and right."""
    cell.poly_contact(x, y)
    half = CONT_SIZE // 2
    cell.metal(x - half - 50, y - half, x + half + 50, y + half)


def inputs(cell, nmos, pmos, gates_n, gates_p, lower_x, upper_x):
    """The stage's NMOS input gates bridged above the NMOS row and contacted at lower_x, and its
    PMOS input gates bridged below the PMOS row and contacted at upper_x."""
    for x in gates_n:
        column(cell, x, nmos.top, LOWER_BRIDGE[1])
    for x in gates_p:
        column(cell, x, UPPER_BRIDGE[0], pmos.bottom)
    cell.poly(min(*gates_n, lower_x), LOWER_BRIDGE[0], max(*gates_n, lower_x), LOWER_BRIDGE[1])
    cell.poly(min(*gates_p, upper_x), UPPER_BRIDGE[0], max(*gates_p, upper_x), UPPER_BRIDGE[1])
    contact(cell, lower_x, LOWER_CONTACT)
    contact(cell, upper_x, UPPER_CONTACT)


def supplies(cell, strip, indices, rail_y):
    for index in indices:
        stub_to_rail(cell, strip.diffusion(index), rail_y)


def build(out, work, row):
    ports, devices = read_cdl(ROOT / f"cdl/{CELL}.cdl", CELL)
    chosen = strips(devices)
    gds = draw_strips(list(chosen.values()), work)

    cell = CellLayout(CELL, SITES, row)
    height = cell.height
    placed = {"inv_n": cell.place_strip(gds[chosen["inv_n"].name], INVERTER_X, NMOS_Y),
              "inv_p": cell.place_strip(gds[chosen["inv_p"].name], INVERTER_X, pmos_y(chosen["inv_p"]))}
    for stage, (x_n, x_p) in STAGE_X.items():
        placed[f"s{stage}_n"] = cell.place_strip(gds[chosen[f"s{stage}_n"].name], x_n, NMOS_Y)
        placed[f"s{stage}_p"] = cell.place_strip(gds[chosen[f"s{stage}_p"].name], x_p, pmos_y(chosen[f"s{stage}_p"]))
    n = {stage: placed[f"s{stage}_n"] for stage in STAGE_X}
    p = {stage: placed[f"s{stage}_p"] for stage in STAGE_X}
    inv_n, inv_p = placed["inv_n"], placed["inv_p"]

    # supplies: the outer diffusions of every strip, and the middle one of the folded pull-ups
    supplies(cell, inv_n, [0], 0)
    supplies(cell, inv_p, [0], height)
    for stage in (1, 3):
        supplies(cell, n[stage], [0, 3], 0)
        supplies(cell, p[stage], [0, 2, 4], height)
    for stage in (2, 4):
        supplies(cell, n[stage], [0, 2], 0)
        supplies(cell, p[stage], [0, 3], height)
        # series node of the pull-ups, grown to the Metal1 minimum area
        inner = p[stage].diffusion(1)
        cell.metal(inner.left, inner.bottom, inner.right, height - 220 - 180)

    # inverter: CLK pin and gate, CLKB from both drains to its line
    gate = inv_n.gates[0]
    column(cell, gate, inv_n.top, inv_p.bottom)
    cell.poly_contact(CLK_CONTACT_X, LOWER_CONTACT)
    cell.poly(CLK_CONTACT_X, LOWER_BRIDGE[0], gate, LOWER_BRIDGE[1])
    cell.pin("CLK", CLK_PIN[0], CLK_PIN_Y[0], CLK_PIN[1], CLK_PIN_Y[1])
    cell.pin_shape(*CLK_LANDING)
    drain_n, drain_p = inv_n.diffusion(1), inv_p.diffusion(1)
    cell.metal(CLKB_WIRE_LEFT, drain_n.bottom, drain_n.right, drain_p.top)
    clkb_x = gate + BESIDE
    # the pad hangs below its line, to keep clear of the CLK line
    clkb_y = CLKB_LINE[1] - PAD_HALF
    cell.poly_contact(clkb_x, clkb_y)
    cell.metal(drain_n.left, clkb_y - CONT_SIZE // 2, clkb_x + CONT_SIZE // 2 + 50, clkb_y + CONT_SIZE // 2)

    # clock lines and the clocked gates
    clocked_b = {stage: n[stage].gates[2] for stage in (1, 3)}
    clocked_a = {stage: p[stage].gates[2] for stage in (2, 4)}
    cell.poly(clkb_x - PAD_HALF, CLKB_LINE[0], clocked_b[3] + GATE_HALF, CLKB_LINE[1])
    cell.poly(gate - GATE_HALF, CLK_LINE[0], clocked_a[4] + GATE_HALF, CLK_LINE[1])
    for stage, x in clocked_b.items():
        column(cell, x, n[stage].top, CLKB_LINE[1])
    for stage, x in clocked_a.items():
        column(cell, x, CLK_LINE[0], p[stage].bottom)

    # stage inputs: (lower contact x, upper contact x) on the net that drives the stage
    # (a pad beside a Type-A NMOS keeps its Metal1 a space away from the diffusion's Metal1)
    clear = n[2].diffusion(2).right + METAL1_SPACE + WIRE_HALF
    joint = {2: max(clocked_b[1], p[1].gates[3]) + BESIDE, 3: max(clear, clocked_a[2] + BESIDE)}
    contacts = {
        1: (A_X, A_X),
        2: (joint[2], joint[2]),
        3: (joint[3], joint[3]),
        4: (clocked_b[3] + BESIDE, p[3].gates[3] + BESIDE),
    }
    for stage in (1, 3):
        inputs(cell, n[stage], p[stage], n[stage].gates[:2], p[stage].gates, *contacts[stage])
    for stage in (2, 4):
        inputs(cell, n[stage], p[stage], n[stage].gates, p[stage].gates[:2], *contacts[stage])

    # A: one vertical over both contacts of stage 1
    half = CONT_SIZE // 2
    cell.pin("A", A_PIN_LEFT, LOWER_CONTACT - half, A_X + WIRE_HALF, UPPER_CONTACT + half)

    # n1, n2, n3: jog from the NMOS drain, bar from the PMOS drains, vertical at the next
    # stage's lower contact; the bar reaches the next stage's upper contact
    drains = {1: (n[1].diffusion(2), [p[1].diffusion(1), p[1].diffusion(3)]),
              2: (n[2].diffusion(1), [p[2].diffusion(2)]),
              3: (n[3].diffusion(2), [p[3].diffusion(1), p[3].diffusion(3)])}
    for stage, (drain, pulls) in drains.items():
        lower_x, upper_x = contacts[stage + 1]
        cell.metal(drain.left, drain.bottom, drain.right, JOG[1])
        cell.metal(min(drain.left, lower_x - WIRE_HALF), JOG[0], max(drain.right, lower_x + WIRE_HALF), JOG[1])
        for pull in pulls:
            cell.metal(pull.left, BAR[0], pull.right, pull.top)
        left = min(pull.left for pull in pulls)
        cell.metal(min(left, lower_x - WIRE_HALF), BAR[0], max(upper_x + WIRE_HALF, lower_x + WIRE_HALF), BAR[1])
        wire(cell, lower_x, LOWER_CONTACT - CONT_SIZE // 2, BAR[1])

    # X: jog from the NMOS drain to a vertical that rises into the PMOS drain
    drain, pull = n[4].diffusion(1), p[4].diffusion(2)
    cell.metal(drain.left, drain.bottom, drain.right, JOG[1])
    cell.metal(drain.left, JOG[0], pull.right, JOG[1])
    cell.metal(pull.left, JOG[0], pull.right, pull.top)
    cell.pin("X", pull.left, JOG[0], pull.right, pull.bottom)

    cell.write(out)


if __name__ == "__main__":
    run_generator(CELL, build, __doc__)
