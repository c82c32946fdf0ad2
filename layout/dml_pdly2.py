"""dml_pdly2: programmable DML delay, four stage pairs and a tap mux; floor plan in doc/design.rst."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import Strip, draw_strips, read_cdl  # noqa: E402
from row import ACTIV, CONT, CONT_SIZE, GATPOLY, ROOT, CellLayout, run_generator  # noqa: E402

CELL = "dml_pdly2"
SITES = 46

VIA1 = (19, 0)
METAL2 = (10, 0)

# kit rules used for the drawing, nm
GATE_HALF = 65
PAD_HALF = 150
CUT_HALF = CONT_SIZE // 2
ENDCAP = 50
POLY_SPACE = 180
METAL_SPACE = 180
VIA_HALF = 95
VIA_END = 50            # Metal1 and Metal2 endcap over Via1
VIA_SIDE = 10           # Metal1 side enclosure of Via1
LINE = 130              # width of a poly line above or below the rows

# rows: the lines outside the rows leave the Activ between these heights
NMOS_Y = 710            # above the bottom line
PMOS_TOP = 3070         # below the top line
BOTTOM_LINE = (220, 220 + LINE)
TOP_LINE = (3430, 3430 + LINE)

# chain channel: contacts on the through gate columns, and the wires to them
CHAIN_CUT = 1650
STUB_TOP = 1070         # top of the chain's NMOS contacts
PAIR_PITCH = 2040

# mux rows and the Metal1 levels between them, bottom to top. The NMOS keep only their lowest
# contact row and the PMOS their lowest (drains) or highest (supplies), so LOW runs over the NMOS
# and HIGH over the PMOS; a wire at HIGH crosses every mux stage.
QUIET = (400, 560)      # above the VSS rail, over the bottom line
N_ROW = (780, 940)      # NMOS contacts
LOW = (1120, 1280)
BAND = 1650             # poly contacts between the rows
D_ROW = (2150, 2310)    # PMOS drain contacts
HIGH = (2490, 2650)
P_TOP_ROW = (2830, 2990)

# core of a tri-state pair, relative to its entry column: the second NMOS gate (dB), the
# jogged input's PMOS and NMOS gates (dA), the second PMOS gate (dB) and the exit column
CORE_B_N, CORE_A_P, CORE_A_N, CORE_B_P, CORE_EXIT = 395, 790, 960, 1380, 1775
CORE_OUT_N, CORE_OUT_P = 680, 1125     # output contacts on each row
SUPPLY_OUT = 390        # exit supply diffusion beyond the exit column
RISER = 735


class Placed:
    """A transistor strip copied onto the cell: its gates' x and its Activ box."""

    def __init__(self, activ, gates):
        self.activ = activ
        self.gates = gates
        self.bottom, self.top = activ.bottom, activ.top


def place(cell, gds, x0, y0, contacts=None):
    """Copy Activ and gates of a Magic strip with its Activ corner at (x0, y0).

    contacts maps a diffusion index to the contact rows kept there: None (an internal node
    without contact) or the (bottom, top) heights that the kept rows lie within. Diffusions not
    named keep all of Magic's rows. Metal1 covers the kept rows only.
    """
    source = db.Layout()
    source.read(str(gds))
    top = source.top_cell()
    activ = db.Region(top.begin_shapes_rec(source.layer(*ACTIV)))
    box = activ.bbox()
    shift = db.Trans(x0 - box.left, y0 - box.bottom)
    activ.transform(shift)
    poly = db.Region(top.begin_shapes_rec(source.layer(*GATPOLY))).transformed(shift)
    cuts = db.Region(top.begin_shapes_rec(source.layer(*CONT))).transformed(shift)
    cell.top.shapes(cell.layer(ACTIV)).insert(activ)
    cell.top.shapes(cell.layer(GATPOLY)).insert(poly)

    gates = sorted(polygon.bbox().center().x for polygon in (poly & activ).merged().each())
    columns = {}
    for cut in cuts.each():
        box = cut.bbox()
        columns.setdefault(box.center().x, []).append(box)
    contacts = contacts or {}
    for index, x in enumerate(sorted(columns)):
        rows = columns[x]
        if index in contacts:
            if contacts[index] is None:
                continue
            low, high = contacts[index]
            rows = [box for box in rows if box.bottom >= low and box.top <= high]
            if not rows:
                raise ValueError(f"{gds}: no contact row of diffusion {index} lies within {contacts[index]}")
        for box in rows:
            cell.box(CONT, box.left, box.bottom, box.right, box.top)
        cell.metal(x - 130, min(box.bottom for box in rows), x + 130, max(box.top for box in rows))
    return Placed(activ.bbox(), gates)


def column(cell, x, bottom, top):
    cell.poly(x - GATE_HALF, bottom, x + GATE_HALF, top)


def wire(cell, x, bottom, top, half=80):
    cell.metal(x - half, bottom, x + half, top)


def contact(cell, x, y, flat=True):
    """Poly contact with its pad and Metal1 over the cut, endcaps left and right (flat) or up and down."""
    cell.poly_contact(x, y)
    if flat:
        cell.metal(x - CUT_HALF - ENDCAP, y - CUT_HALF, x + CUT_HALF + ENDCAP, y + CUT_HALF)
    else:
        cell.metal(x - CUT_HALF, y - CUT_HALF - ENDCAP, x + CUT_HALF, y + CUT_HALF + ENDCAP)


def via1(cell, x, y, upright=False):
    """Via1 with its Metal1 landing; Metal2 is drawn by the caller."""
    cell.box(VIA1, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
    if upright:
        cell.metal(x - VIA_HALF - VIA_SIDE, y - VIA_HALF - VIA_END, x + VIA_HALF + VIA_SIDE, y + VIA_HALF + VIA_END)
    else:
        cell.metal(x - VIA_HALF - VIA_END, y - VIA_HALF - VIA_SIDE, x + VIA_HALF + VIA_END, y + VIA_HALF + VIA_SIDE)


def metal2(cell, x0, x1, y):
    """A horizontal Metal2 wire, 0.20 um wide, whose ends cover a via at x0 and at x1 with the endcap."""
    cell.box(METAL2, x0 - VIA_HALF - VIA_END, y - 100, x1 + VIA_HALF + VIA_END, y + 100)


# Strips

def chain_strips(devices):
    def pick(*names):
        return tuple(devices[name] for name in names)

    table = {"inv_n": (pick("MN0"), "CLK"), "inv_p": (pick("MP0"), "CLK")}
    names = {1: ("MN1", "MN2", "MN3", "MP1", "MP2", "MP3", "A", "b1"),
             2: ("MN4", "MN5", "MN6", "MP4", "MP5", "MP6", "t1", "b2"),
             3: ("MN7", "MN8", "MN9", "MP7", "MP8", "MP9", "t2", "b3"),
             4: ("MN10", "MN11", "MN12", "MP10", "MP11", "MP12", "t3", "b4")}
    for pair, (n_in, n_clkb, n_eval, p_eval, p_restore, p_clk, net_in, net_b) in names.items():
        table[f"b{pair}_n"] = (pick(n_in, n_clkb), f"{net_in} CLKB")
        table[f"a{pair}_n"] = (pick(n_eval), f"{net_b} {net_b}")
        table[f"b{pair}_p"] = (pick(p_eval), f"{net_in} {net_in}")
        table[f"a{pair}_p"] = (pick(p_restore, p_clk), f"{net_b} CLK")
    found = {}
    for name, (chosen, gates) in table.items():
        found[name] = Strip(f"{CELL}_{name}", chosen)
        found[name].require_gates(gates)
    return found


def pmos_y(strip):
    return PMOS_TOP - round(strip.size()[0] * 1000)


# Chain

def draw_chain(cell, gds, strips, x_first):
    """The four stage pairs from x_first on; returns each pair's first diffusion and strips."""
    height = cell.height
    pairs = {}
    for pair in range(1, 5):
        d0 = x_first + (pair - 1) * PAIR_PITCH
        # a shared diffusion keeps the contact of the shorter strip, which both Activs enclose
        shared = {2: None} if pair == 1 else {0: None, 2: None}
        b_n = place(cell, gds[strips[f"b{pair}_n"].name], d0 - 150, NMOS_Y, shared)
        a_n = place(cell, gds[strips[f"a{pair}_n"].name], d0 + 1020 - 150, NMOS_Y)
        b_p = place(cell, gds[strips[f"b{pair}_p"].name], d0 - 150, pmos_y(strips[f"b{pair}_p"]), shared)
        a_p = place(cell, gds[strips[f"a{pair}_p"].name], d0 + 1020 - 150, pmos_y(strips[f"a{pair}_p"]))
        pairs[pair] = (d0, b_n, a_n, b_p, a_p)

    for pair, (d0, b_n, a_n, b_p, a_p) in pairs.items():
        g1, g2 = b_n.gates
        g3, g4 = a_n.gates
        # supplies; the VSS stubs stop at their contacts, clear of the t2 run above them
        for x in (d0, d0 + 1020):
            cell.metal(x - 130, 0, x + 130, STUB_TOP)
            cell.metal(x - 130, b_p.bottom + 70, x + 130, height)
        if pair == 4:
            x = d0 + PAIR_PITCH
            cell.metal(x - 130, 0, x + 130, STUB_TOP)
            cell.metal(x - 130, a_p.bottom + 70, x + 130, height)

        # gates: g1 and g3 run through both rows; g2 is CLKB below and the input above, g4 is b
        # below and CLK above
        column(cell, g1, b_n.top, b_p.bottom)
        column(cell, g3, a_n.top, a_p.bottom)
        column(cell, g2, BOTTOM_LINE[0], b_n.bottom)
        column(cell, g4, a_p.top, TOP_LINE[1])
        bridge_n = (a_n.top + 70, a_n.top + 70 + LINE)
        cell.poly(g3 - GATE_HALF, bridge_n[0], g4 + GATE_HALF, bridge_n[1])
        column(cell, g4, a_n.top, bridge_n[1])
        bridge_p = (b_p.bottom - 70 - LINE, b_p.bottom - 70)
        cell.poly(g1 - GATE_HALF, bridge_p[0], g2 + GATE_HALF, bridge_p[1])
        column(cell, g2, bridge_p[0], b_p.bottom)

        # b: drains linked, a contact on g3
        link_b = d0 + 510
        wire(cell, link_b, b_n.bottom + 70, b_p.top - 70)
        contact(cell, d0 + 1190, CHAIN_CUT, flat=False)
        cell.metal(link_b, CHAIN_CUT - CUT_HALF, d0 + 1190 + CUT_HALF, CHAIN_CUT + CUT_HALF)

        # t: drains linked
        link_t = d0 + 1530
        wire(cell, link_t, a_n.bottom + 70, a_p.top - 70)

        # input contact on g1, tied to the previous t link
        contact(cell, d0 + 170, CHAIN_CUT, flat=False)
        if pair > 1:
            cell.metal(d0 - 510, CHAIN_CUT - CUT_HALF, d0 + 170 + CUT_HALF, CHAIN_CUT + CUT_HALF)

    # Where a strip meets a shorter one on a shared diffusion, its Activ beyond the contact
    # is cut back to the shorter height, so the next gate column keeps its space to Activ.
    notches = []
    for pair, (d0, b_n, a_n, b_p, a_p) in pairs.items():
        shared = d0 + 1020
        notches.append(db.Box(shared + 120, a_n.top, shared + 150, b_n.top))
        notches.append(db.Box(shared + 120, b_p.bottom, shared + 150, a_p.bottom))
        if pair > 1:
            notches.append(db.Box(d0 - 150, pairs[pair - 1][2].top, d0 - 120, b_n.top))
            notches.append(db.Box(d0 - 150, b_p.bottom, d0 - 120, pairs[pair - 1][4].bottom))
    cut_activ(cell, notches)
    return pairs


def cut_activ(cell, boxes):
    layer = cell.layer(ACTIV)
    region = db.Region(cell.top.shapes(layer))
    for box in boxes:
        region -= db.Region(box)
    cell.top.shapes(layer).clear()
    cell.top.shapes(layer).insert(region)


# Mux

def mux_strips(devices):
    names = [f"MN{i}" for i in range(13, 28)] + [f"MP{i}" for i in range(13, 27)] + ["MP27"]
    found = {name: Strip(f"{CELL}_{name.lower()}", (devices[name],)) for name in names}
    found["out_n"] = Strip(f"{CELL}_out_n", (devices["MN28"], devices["MN29"]))
    found["out_n"].require_gates("CLK CLK m")
    found["out_p"] = Strip(f"{CELL}_out_p", (devices["MP28"], devices["MP29"]))
    found["out_p"].require_gates("CLK m")
    return found


def device(cell, gds, gate_x, y0):
    """A Magic device whose first gate lies at gate_x, without its contacts."""
    return place(cell, gds, gate_x - 405, y0, {index: None for index in range(8)})


def diff_contact(cell, x, row):
    cell.box(CONT, x - CUT_HALF, row[0], x + CUT_HALF, row[1])
    cell.metal(x - 130, row[0], x + 130, row[1])


def draw_core(cell, gds, strips, x0, names, shared_entry=False):
    """Tri-state pair with select columns at both ends; names lists the NMOS (entry, dB, dA, exit)
    and PMOS (entry, dA, dB, exit) devices. Returns the positions the wiring needs.

    With shared_entry the entry supply is the last diffusion of a shorter strip on its left, which
    brings its own contacts; the core's Activ then starts where that strip's last gate keeps its
    space to Activ.
    """
    height = cell.height
    entry, b_n, a_n, exit_ = x0, x0 + CORE_B_N, x0 + CORE_A_N, x0 + CORE_EXIT
    a_p, b_p = x0 + CORE_A_P, x0 + CORE_B_P
    n_names, p_names = names
    for name, x in zip(n_names, (entry, b_n, a_n, exit_)):
        nmos = device(cell, gds[strips[name].name], x, NMOS_Y)
    for name, x in zip(p_names, (entry, a_p, b_p, exit_)):
        pmos = device(cell, gds[strips[name].name], x, pmos_y(strips[name]))
    n_top, p_bottom = nmos.top, pmos.bottom

    # one diffusion per row from the entry supply to the exit supply; the inner nodes have no contact
    supply_in, supply_out = entry - 255, exit_ + SUPPLY_OUT
    left = supply_in - (120 if shared_entry else 150)
    cell.box(ACTIV, left, NMOS_Y, supply_out + 150, n_top)
    cell.box(ACTIV, left, p_bottom, supply_out + 150, PMOS_TOP)
    for x in (supply_out,) if shared_entry else (supply_in, supply_out):
        diff_contact(cell, x, N_ROW)
        cell.metal(x - 130, 0, x + 130, N_ROW[1])
        diff_contact(cell, x, P_TOP_ROW)
        cell.metal(x - 130, P_TOP_ROW[0], x + 130, height)
    out_n, out_p = x0 + CORE_OUT_N, x0 + CORE_OUT_P
    diff_contact(cell, out_n, N_ROW)
    diff_contact(cell, out_p, D_ROW)

    # select columns run through; dB gets a pad on each row, dA a jog with one contact
    column(cell, entry, n_top, p_bottom)
    column(cell, exit_, n_top, p_bottom)
    contact(cell, b_n, BAND, flat=False)
    contact(cell, b_p, BAND, flat=False)
    column(cell, b_p, BAND, p_bottom)
    cell.poly(a_p - GATE_HALF, BAND - PAD_HALF, a_n + GATE_HALF, BAND + PAD_HALF)
    column(cell, a_p, BAND, p_bottom)
    jog = (a_p + a_n) // 2
    contact(cell, jog, BAND, flat=True)

    # dB: the two pads joined below, over the NMOS
    top = BAND + CUT_HALF + ENDCAP
    wire(cell, b_n, LOW[0], top)
    wire(cell, b_p, LOW[0], top)
    cell.metal(b_n - 80, LOW[0], b_p + 80, LOW[1])

    # dA: a riser from the jog's contact to the PMOS drain row, for a wire that comes in there
    riser = x0 + RISER
    cell.metal(riser - 80, BAND - CUT_HALF, jog, BAND + CUT_HALF)
    wire(cell, riser, BAND - CUT_HALF, D_ROW[1])

    # output: NMOS drain, a wire below to the exit column, up over it, back to the PMOS drain
    cell.metal(out_n - 130, N_ROW[0], exit_ + 80, N_ROW[1])
    wire(cell, exit_, N_ROW[0], D_ROW[1])
    cell.metal(out_p - 130, D_ROW[0], exit_ + 80, D_ROW[1])
    return {"entry": entry, "exit": exit_, "b_n": b_n, "b_p": b_p, "riser": riser, "jog": jog,
            "supply_in": supply_in, "supply_out": supply_out, "n_top": n_top, "p_bottom": p_bottom}


def draw_junction(cell, gds, strips, core, n_name, p_name):
    """Select inverter beside a core's exit supply, which is its source; returns its gate and drain x.

    The source diffusion is widened so that the supply keeps its PMOS contact above HIGH while the
    inverter's gate stays clear of the core's taller Activ.
    """
    gate = core["supply_out"] + 400
    nmos = device(cell, gds[strips[n_name].name], gate, NMOS_Y)
    pmos = device(cell, gds[strips[p_name].name], gate, core["p_bottom"])
    cell.box(ACTIV, core["supply_out"], NMOS_Y, gate, nmos.top)
    cell.box(ACTIV, core["supply_out"], pmos.bottom, gate, pmos.top)
    drain = gate + 255
    diff_contact(cell, drain, N_ROW)
    diff_contact(cell, drain, D_ROW)
    wire(cell, drain, N_ROW[0], D_ROW[1])
    column(cell, gate, nmos.top, pmos.bottom)
    return gate, drain


def quiet_contact(cell, x):
    """Contact from the QUIET level down onto the bottom line, its pad standing on the line."""
    cell.box(CONT, x - CUT_HALF, QUIET[0], x + CUT_HALF, QUIET[1])
    middle = (QUIET[0] + QUIET[1]) // 2
    cell.poly(x - PAD_HALF, BOTTOM_LINE[0], x + PAD_HALF, middle + PAD_HALF)
    cell.metal(x - CUT_HALF - ENDCAP, QUIET[0], x + CUT_HALF + ENDCAP, QUIET[1])


def build(out, work, row):
    ports, devices = read_cdl(ROOT / f"cdl/{CELL}.cdl", CELL)
    strips = chain_strips(devices)
    strips.update(mux_strips(devices))
    gds = draw_strips(list(strips.values()), work)

    cell = CellLayout(CELL, SITES, row)
    height = cell.height

    # left end: the CLKB inverter
    inv_gate = 515
    inv_n = place(cell, gds[strips["inv_n"].name], inv_gate - 405, NMOS_Y)
    inv_p = place(cell, gds[strips["inv_p"].name], inv_gate - 405, pmos_y(strips["inv_p"]))
    source, drain = inv_gate - 255, inv_gate + 255
    cell.metal(source - 130, 0, source + 130, inv_n.top - 70)
    cell.metal(source - 130, inv_p.bottom + 70, source + 130, height)
    column(cell, inv_gate, inv_n.top, inv_p.bottom)
    column(cell, inv_gate, inv_p.top, TOP_LINE[1])
    # CLKB: the drains joined right of the CLK pin, and down to the bottom line
    clkb = drain + 80
    wire(cell, clkb, QUIET[0], inv_p.top - 70)
    clkb_line = inv_gate + GATE_HALF + POLY_SPACE + PAD_HALF
    cell.metal(clkb - 80, QUIET[0], clkb_line + CUT_HALF + ENDCAP, QUIET[1])
    quiet_contact(cell, clkb_line)

    # the chain
    x_first = 1350
    pairs = draw_chain(cell, gds, strips, x_first)
    pair4 = pairs[4][0]
    cell.poly(clkb_line, BOTTOM_LINE[0], pair4 + 765 + GATE_HALF, BOTTOM_LINE[1])

    # u23, the S0 inverter, u01, v, the S1 inverter
    # u23 takes the chain's last VSS and VDD diffusion as its entry supply, and v takes u01's exit
    # supply; u01's place puts both select pins' landings on a vertical track
    u23 = draw_core(cell, gds, strips, pair4 + PAIR_PITCH + 255,
                    (("MN20", "MN19", "MN21", "MN22"), ("MP22", "MP21", "MP19", "MP20")), shared_entry=True)
    d4, last_n, last_p = pair4 + PAIR_PITCH, pairs[4][2], pairs[4][4]
    cut_activ(cell, [db.Box(d4 - 150, last_n.top, d4 - 120, u23["n_top"]),
                     db.Box(d4 - 150, u23["p_bottom"], d4 - 120, last_p.bottom)])
    i0_gate, i0_drain = draw_junction(cell, gds, strips, u23, "MN13", "MP13")
    u01 = draw_core(cell, gds, strips, u23["exit"] + 1885,
                    (("MN18", "MN17", "MN15", "MN16"), ("MP16", "MP15", "MP17", "MP18")))
    v = draw_core(cell, gds, strips, u01["supply_out"] + 255,
                  (("MN24", "MN23", "MN25", "MN26"), ("MP26", "MP25", "MP23", "MP24")))
    i1_gate, i1_drain = draw_junction(cell, gds, strips, v, "MN14", "MP14")

    # select lines and bridges
    bridge = (u23["n_top"] + 70, u23["n_top"] + 70 + LINE)
    cell.poly(u23["exit"] - GATE_HALF, bridge[0], u01["entry"] + GATE_HALF, bridge[1])
    cell.poly(v["exit"] - GATE_HALF, bridge[0], i1_gate + GATE_HALF, bridge[1])
    for x in (u23["entry"], u01["exit"], v["entry"]):
        column(cell, x, BOTTOM_LINE[0], NMOS_Y)
    cell.poly(u23["entry"] - GATE_HALF, BOTTOM_LINE[0], u01["exit"] + GATE_HALF, BOTTOM_LINE[1])
    s0b_tap = i0_gate + GATE_HALF + POLY_SPACE + PAD_HALF
    cell.metal(i0_drain - 80, QUIET[0], s0b_tap, QUIET[1])
    wire(cell, i0_drain, QUIET[0], N_ROW[1])
    quiet_contact(cell, s0b_tap)
    s1b_tap = i1_gate + GATE_HALF + POLY_SPACE + PAD_HALF
    cell.poly(v["entry"] - GATE_HALF, BOTTOM_LINE[0], s1b_tap + PAD_HALF, BOTTOM_LINE[1])
    cell.metal(i1_drain - 80, QUIET[0], s1b_tap, QUIET[1])
    wire(cell, i1_drain, QUIET[0], N_ROW[1])
    quiet_contact(cell, s1b_tap)

    # m inverter: v comes along HIGH over its first VDD diffusion, whose contact sits on the top
    # row for that, and down onto its gate; its drains meet in one link
    im_gate = i1_drain + 130 + METAL_SPACE + 130 + 395
    descent = im_gate - 100
    im_n = place(cell, gds[strips["MN27"].name], im_gate - 405, 480)
    im_p = place(cell, gds[strips["MP27"].name], im_gate - 405, pmos_y(strips["MP27"]), {0: None, 1: None})
    cell.metal(im_gate - 255 - 130, 0, im_gate - 255 + 130, im_n.top - 70)
    diff_contact(cell, im_gate - 255, P_TOP_ROW)
    cell.box(CONT, im_gate + 255 - CUT_HALF, im_p.bottom + 200, im_gate + 255 + CUT_HALF, im_p.bottom + 360)
    cell.metal(im_gate + 255 - CUT_HALF, im_p.bottom + 150, im_gate + 255 + CUT_HALF, im_p.bottom + 410)
    cell.metal(im_gate - 255 - 130, P_TOP_ROW[0], im_gate - 255 + 130, height)
    cell.metal(im_gate + 765 - 130, im_p.bottom + 70, im_gate + 765 + 130, height)
    wire(cell, im_gate + 255, im_n.bottom + 70, im_p.bottom + 410)
    column(cell, im_gate, im_n.top, im_p.bottom)
    im_bar = (im_p.bottom - 70 - LINE, im_p.bottom - 70)
    cell.poly(im_gate - GATE_HALF, im_bar[0], im_gate + 510 + GATE_HALF, im_bar[1])
    column(cell, im_gate + 510, im_bar[0], im_p.bottom)
    contact(cell, im_gate - 100, BAND, flat=False)

    # output stage, as dml_inva_ft: CLK on the first two NMOS columns and the first PMOS one
    out_gate = im_gate + 1020
    out_n = place(cell, gds[strips["out_n"].name], out_gate - 405, 480, {1: (0, 480 + 300)})
    out_p = place(cell, gds[strips["out_p"].name], out_gate + 510 - 405, pmos_y(strips["out_p"]))
    width = cell.width
    if out_gate + 1425 + 105 > width:
        raise ValueError(f"{CELL}: the output stage ends at {out_gate + 1425 + 105} nm, past the width {width}")
    cell.metal(out_gate + 255 - 130, 0, out_gate + 255 + 130, N_ROW[0])
    for x in (out_gate + 255, out_gate + 1275):
        cell.metal(x - 130, out_p.bottom + 70, x + 130, height)
    clk_bridge = (out_n.top + 70, out_n.top + 70 + LINE)
    cell.poly(out_gate - GATE_HALF, clk_bridge[0], out_gate + 510 + GATE_HALF, clk_bridge[1])
    column(cell, out_gate, out_n.top, clk_bridge[1])
    column(cell, out_gate + 510, out_n.top, out_p.bottom)
    column(cell, out_gate + 510, out_p.top, TOP_LINE[1])
    column(cell, out_gate + 1020, out_n.top, out_p.bottom)
    m_cut = out_gate + 920
    contact(cell, m_cut, BAND, flat=False)
    # foot: both foot diffusions joined at LOW, over the VSS diffusion's lowered contact
    cell.metal(out_gate - 255 - 130, LOW[0], out_gate + 765 + 130, LOW[1])
    for x in (out_gate - 255, out_gate + 765):
        cell.metal(x - 130, out_n.bottom + 70, x + 130, LOW[1])
    # m: from the link to the output stage's contact
    cell.metal(im_gate + 255 - 80, BAND - CUT_HALF, m_cut, BAND + CUT_HALF)
    # X: PMOS drain down, across above the m contact, down into the NMOS drain
    x_high = (1995, 2205)
    wire(cell, out_gate + 765, x_high[0], out_p.top - 70)
    cell.metal(out_gate + 765 - 80, x_high[0], out_gate + 1275 + 130, x_high[1])
    wire(cell, out_gate + 1275, out_n.bottom + 70, x_high[1])

    # t4: from pair 4's link along the PMOS drain row into u23's riser
    link_t4 = pair4 + 1530
    cell.metal(link_t4 - 80, D_ROW[0], u23["riser"] + 80, D_ROW[1])
    # u23: up over its exit column to HIGH, across I0 and u01, down into v's riser row
    wire(cell, u23["exit"], D_ROW[0], HIGH[1])
    cell.metal(u23["exit"] - 80, HIGH[0], v["entry"] + 80, HIGH[1])
    wire(cell, v["entry"], D_ROW[0], HIGH[1])
    cell.metal(v["entry"] - 80, D_ROW[0], v["riser"] + 80, D_ROW[1])
    # u01: from its exit column along LOW into v's dB link
    cell.metal(u01["exit"], LOW[0], v["b_n"], LOW[1])
    # v: up over its exit column to HIGH, across I1, down to the band and into the m inverter
    wire(cell, v["exit"], D_ROW[0], HIGH[1])
    cell.metal(v["exit"] - 80, HIGH[0], descent + 80, HIGH[1])
    wire(cell, descent, BAND - CUT_HALF, HIGH[1])

    # taps on Metal2: t1 and t2 rise at their pairs' links, t3 just right of its link
    t_y = {"t1": 2100, "t2": 1260, "t3": 1680}
    rise = {"t1": pairs[1][0] + 1530, "t2": pairs[2][0] + 1530, "t3": pairs[3][0] + 1800}
    land = {"t1": u01["riser"] - 80 - 145, "t2": u01["b_p"] - 215, "t3": u23["b_n"] - 40}
    for net in ("t1", "t2", "t3"):
        via1(cell, rise[net], t_y[net], upright=net == "t3")
        via1(cell, land[net], t_y[net], upright=net == "t3")
        metal2(cell, rise[net], land[net], t_y[net])
    # t3's landing is filled up to its link, leaving no notch
    cell.metal(pairs[3][0] + 1530, t_y["t3"] - 145, rise["t3"], t_y["t3"] + 145)

    # pins, each holding an upright Via1 landing on a track crossing, between the Metal2 taps
    pin_y = (1400, 1950)
    cell.pin("CLK", 375, pin_y[0], 585, pin_y[1], label_at=(480, 1680))
    contact(cell, 480, BAND, flat=False)
    a_contact = x_first + 170
    cell.pin("A", 1335, pin_y[0], a_contact + CUT_HALF, pin_y[1], label_at=(1440, 1680))
    for name, core, gate in (("S0", u23, i0_gate), ("S1", v, i1_gate)):
        # the contact keeps the Metal1 space to the inverter's drain link, the landing to the
        # core's output over its exit column
        cut = gate - 85
        contact(cell, cut, BAND, flat=False)
        track = (core["exit"] + 80 + METAL_SPACE + 105 + 479) // 480 * 480
        if track + 105 > cut + CUT_HALF:
            raise ValueError(f"{CELL}: no vertical track between {core['exit']} and {cut} for pin {name}")
        cell.pin(name, track - 105, pin_y[0], cut + CUT_HALF, pin_y[1], label_at=(track, 1680))
    x_pin = (out_gate + 765 + 479) // 480 * 480
    cell.pin("X", out_gate + 765 - 80, x_high[0], out_gate + 1275 + 130, x_high[1], label_at=(x_pin, 2100))

    cell.poly(inv_gate - GATE_HALF, TOP_LINE[0], out_gate + 510 + GATE_HALF, TOP_LINE[1])
    cell.write(out)


if __name__ == "__main__":
    run_generator(CELL, build, __doc__)
