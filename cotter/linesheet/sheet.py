"""One-page datasheet of the delay line, from the figures of python -m cotter.linesheet.

    python -m cotter.linesheet.sheet --figures build/line/dml_line16.json --out build/datasheets/dml_line16.rst
"""

import argparse
import json
import sys
from pathlib import Path

from cotter.char.errors import CharError
from cotter.datasheet import node_name, table
from cotter.dynamic.setup import read_footed

ROOT = Path(__file__).resolve().parents[2]
NS = 1e-9
KINDS = {"full": "reaches VDD", "runt": "runt", "vanished": "vanishes"}
ORDER = ("tt", "ss")


class SheetError(Exception):
    pass


def read_figures(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SheetError(f"{path}: not found; run python -m cotter.linesheet first") from None
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: cannot parse ({error})") from None
    missing = {"line", "simulator", "stages", "corners", "slew_ns", "rail_pct", "bracket_pct",
               "search_steps", "select"} - set(data)
    if missing:
        raise SheetError(f"{path}: no {', '.join(sorted(missing))}")
    corners = [name for name in ORDER if name in data["corners"]]
    if corners != list(ORDER) or set(data["corners"]) != set(ORDER):
        raise SheetError(f"{path}: corners {', '.join(sorted(data['corners']))}, the datasheet needs tt and ss")
    for name in ORDER:
        missing = {"sta", "transistor", "precharge", "pulses", "band", "loads_pf"} - set(data["corners"][name])
        if missing:
            raise SheetError(f"{path}: corner {name} has no {', '.join(sorted(missing))}")
    return data


def ns(value):
    return f"{value:.3f}"


def stage_rows(data):
    """One row for each run of consecutive stages of one cell, entry first."""
    loads = data["corners"]["tt"]["loads_pf"]
    if len(loads) != len(data["stages"]):
        raise SheetError(f"{len(loads)} loads for {len(data['stages'])} stages")
    groups = []
    for number, (stage, load) in enumerate(zip(data["stages"], loads), 1):
        if groups and groups[-1][0]["cell"] == stage["cell"]:
            groups[-1][1].append((number, stage, load))
        else:
            groups.append((stage, [(number, stage, load)]))
    rows = []
    for _, members in groups:
        (first, start, _), (last, end, _) = members[0], members[-1]
        least, most = min(load for *_, load in members), max(load for *_, load in members)
        span = lambda a, b: a if a == b else f"{a} to {b}"  # noqa: E731
        rows.append([span(str(first), str(last)), span(start["instance"], end["instance"]), start["cell"],
                     span(start["output"], end["output"]), span(f"{least * 1000:.2f}", f"{most * 1000:.2f}")])
    return rows


def delay_rows(data):
    rows = []
    for name in ORDER:
        corner = data["corners"][name]
        for edge, ratio in zip(("rise", "fall"), corner["sta"]["ratios"]):
            found = corner["sta"]["edges"][edge]
            rows.append([name, f"A {edge}s", ns(found["port_to_port"]), ns(found["line"]),
                         ns(corner["transistor"][edge]["delay"] / NS), f"{ratio:.3f}"])
    return rows


def pulse_rows(data, name):
    rows = []
    for result in sorted(data["corners"][name]["pulses"], key=lambda found: found["width"]):
        width = result["width_out"]
        rows.append([f"{result['width']:.3f}", f"{result['peak']:.3f}",
                     ns(width / NS) if width is not None else "does not pass 50 %", KINDS[result["kind"]]])
    return rows


def band_rows(data):
    rows = []
    for name in ORDER:
        corner = data["corners"][name]
        band = corner["band"]
        spread = (corner["transistor"]["rise"]["delay"] - corner["transistor"]["fall"]["delay"]) / NS
        runt = ns(band["widest_runt"]) if band["widest_runt"] is not None else "none placed"
        rows.append([name, ns(spread), ns(band["min_width"]), f"{ns(band['vanish_width'])} to {ns(band['min_width'])}",
                     runt])
    return rows


def precharge_rows(data):
    rows = []
    for name in ORDER:
        found = data["corners"][name]["precharge"]
        node = node_name(found["precharge_node"])
        rows.append([name, f"{found['evaluate'] * 1e12:.1f}", f"{found['precharge'] * 1e12:.1f}", node, found["run"]])
    return rows


def stage_node(data, node):
    """The stage instance that a probe name of the runs, n<k> or x<k>.<node>, belongs to."""
    if node.startswith("n") and node[1:].isdigit():
        number, inner = int(node[1:]), None
    elif node.startswith("x") and "." in node:
        head, inner = node[1:].split(".", 1)
        number = int(head)
    else:
        raise SheetError(f"cannot tell the stage of node {node}")
    if not 1 <= number <= len(data["stages"]):
        raise SheetError(f"node {node} names stage {number}, and the line has {len(data['stages'])}")
    stage = data["stages"][number - 1]
    return (f"inner node {inner} of " if inner else "the output of ") + f"{stage['instance']} ({stage['cell']})"


def entry_text(entry):
    """What the precharge run's A says about the line's first stage, whose topology comes from rules/dml_cells.toml."""
    try:
        footed = read_footed(ROOT / "rules" / "dml_cells.toml", entry["cell"])
    except CharError as error:
        raise SheetError(str(error)) from None
    name = f"{entry['cell']} ({entry['instance']})"
    if footed:
        return (f"The run holds A high through every precharge phase. The line's entry, {name}, is footed or headed, "
                "so A may as well sit low while the line precharges, as a port may, provided it holds its level from "
                "before CLK rises. benches/design/line_entry_tt.sp and line_entry_ss.sp run the entry and the first "
                "dml_dly4 that way (make benches).")
    return (f"The run holds A high through every precharge phase, as a Type-A stage before the line would. The line's "
            f"entry, {name}, is footless or headless and takes A straight from the port, so A must hold that level "
            "whenever the line precharges.")


def select_text(data):
    """Which select state the sheet's figures hold."""
    select = data["select"]
    if not isinstance(select, dict) or not select:
        raise SheetError("the figures do not say at which select state they were taken")
    levels = ", ".join(f"{pin} = {level}" for pin, level in select.items())
    return (f"Every figure on this sheet is taken with the select ports at {levels}, held on the rails in the "
            "transistor-level runs and by case analysis in STA. tests/test_block.py runs the gate-level models in all "
            "four select states.")


def drive_text(data):
    """Which stage comes closest to its cell's max_capacitance, at each corner."""
    parts = []
    for name in ("tt", "ss"):
        try:
            drive = data["corners"][name]["sta"]["drive"]
            parts.append(f"at {name} stage {drive['stage']} ({drive['instance']}, {drive['cell']}) with "
                         f"{drive['total_pf'] * 1000:.2f} fF of its {drive['max_capacitance_pf'] * 1000:.1f} fF")
        except (KeyError, TypeError):
            raise SheetError(f"the figures at {name} do not say which stage comes closest to its max_capacitance") from None
    return ("Every stage drives its whole output net, wire and pins, within its cell's max_capacitance in the Liberty "
            "of each corner, or the line's runs stop. The closest is " + ", and ".join(parts) + ".")


def write(data, figures_path):
    line, ss, tt = data["line"], data["corners"]["ss"], data["corners"]["tt"]
    cells = sorted({stage["cell"] for stage in data["stages"]})
    rail = f"{data['rail_pct']:g} %"
    low, high = (f"{offset:g}" for offset in data["bracket_pct"])
    out = [f".. Generated by cotter/linesheet/sheet.py from {figures_path}, which python -m cotter.linesheet wrote",
           f"   with OpenSTA and {data['simulator']}. Do not edit.", "",
           line, "=" * len(line), "",
           f"{line} is a delay line of {len(data['stages'])} DML stages ({', '.join(cells)}), each with its data inputs tied, "
           f"placed and routed by OpenROAD-flow-scripts (make block). In static mode, CLK = 1, X follows A. The design and its "
           f"worked example are in doc/design.rst; this sheet gives the routed block's figures.", "",
           select_text(data), "",
           f".. figure:: {line}.png", "",
           f"   Routed layout of {line}: cell outlines and Metal1 to TopMetal1, rendered by cotter/layout_png.py --block "
           f"from build/block/6_final.gds", "",
           "Stages", "------", "",
           "Each stage drives the next. The load is the routed wire's capacitance from the flow's SPEF, and for the last "
           "stage the whole output net, wire and the output buffer's pin, at tt.", "",
           *table(["stage", "instance", "cell", "output net", "load (fF)"], stage_rows(data)),
           "Loads stage by stage (fF): " + ", ".join(f"{load * 1000:.2f}" for load in tt["loads_pf"]) + ".", "",
           drive_text(data), "",
           "Static-mode delays", "------------------", "",
           f"STA is OpenSTA on the routed netlist with the flow's SDC and SPEF ({data['block']}.v, .sdc, .spef; the SPEF is "
           "extracted at the typical corner only), the kit's sg13g2_stdcell Liberty and the library's Liberty of each corner. "
           "A to X runs port to port through the two port buffers. The line's own span runs from the first stage's input pin "
           "to the last stage's output pin. The transistor-level runs cover the same span: the extracted cells in series, "
           f"each loaded as above, with the input ramped over the reference slew of {data['slew_ns'] * 1000:.1f} ps "
           f"(20 % to 80 %). STA must lie within {data['sta_pct']:g} % of the transistor level on each edge.", "",
           *table(["corner", "edge", "STA, A to X (ns)", "STA, line span (ns)", "transistor level, line span (ns)",
                   "STA over transistor level"], delay_rows(data)), "",
           f"STA runs: {tt['sta']['run']}, {ss['sta']['run']}. Transistor-level runs: "
           f"{', '.join(tt['transistor'][edge]['run'] for edge in ('rise', 'fall'))}, "
           f"{', '.join(ss['transistor'][edge]['run'] for edge in ('rise', 'fall'))}.", "",
           "Minimum high pulse width", "------------------------", "",
           "A rising A passes every stage's self-restore network and a falling A every evaluation network, so a high "
           "pulse comes out narrower by the rise delay less the fall delay. Pulse runs, transistor level, search for the "
           f"band of input widths that give a runt. The first two place the width at that difference times 1 + p / 100 "
           f"for p = {low} and {high}, and the narrower must vanish and the wider reach VDD. Each of "
           f"{data['search_steps']} further steps runs the middle of the gap where X stops vanishing and the middle of "
           "the gap where it starts to reach VDD, one width while the two gaps are the same. X reaches VDD when it comes "
           f"within {rail} of VDD of it and vanishes when it stays within {rail} of VDD of 0 V; between the two it is a "
           "runt, which stops short of the rail.", "",
           *table(["corner", "rise less fall (ns)", "minimum high pulse width (ns)", "forbidden input widths (ns)",
                   "widest runt placed (ns)"], band_rows(data)), "",
           f"**Of the two corners, ss binds: a high pulse on A must be at least {ns(ss['band']['min_width'])} ns wide** "
           f"({ns(tt['band']['min_width'])} ns at tt). These widths hold at tt and ss only. On slow silicon at 1.08 V "
           f"and -40 C a {ns(ss['band']['min_width'])} ns pulse vanishes at X, and the minimum width there is not "
           "measured. Widths inside the forbidden band give a runt at X, or lie between "
           "two placed widths of which the narrower vanished and the wider reached VDD. The narrowest placed width "
           "vanished at each corner; narrower pulses were not run. A low pulse widens by the same difference.", ""]
    for name in ORDER:
        out += [f"Pulse runs at {name}, in {str(Path(data['corners'][name]['pulses'][0]['run']).parent)}:", "",
                *table(["input width (ns)", "peak of X (V)", "X above 50 % (ns)", "X"], pulse_rows(data, name)), ""]
    out += ["Peaks above VDD come from the last gate of the last stage: its input edge kicks X up through the gate's "
            "capacitance just before X falls. The X column gives the verdict.", "",
            "The gate-level models (verilog/) hold the typical Liberty's delays at its reference point. In them a pulse "
            "either vanishes or comes out whole, never as a runt, and one a little wider than the Liberty's rise less "
            "fall still vanishes (doc/design.rst). They pass pulses that the transistors at ss lose, so "
            "tests/test_block.py drives its passing pulse at 1.2 times the ss minimum width above.", "",
            "Dynamic-mode precharge", "----------------------", "",
            "In dynamic mode each stage of the line can precharge only once its input has reached its own precharge "
            "level, and that input is the previous stage's output, so the precharge ripples along the line. The run "
            "precharges the line, lets it evaluate with A falling "
            f"{data['launch_ns'] * 1000:.0f} ps after CLK rises, and then precharges it with A back high as CLK falls. "
            "The precharge time runs from CLK's 50 % point until the last stage output or inner node of a dml_dly4 is "
            f"within {rail} of VDD of its precharge level with CLK held low. It is no minimum low phase, and a CLK low "
            "phase of this length fails: CLK's rising ramp ends the precharge before its 50 % point, and in the block, "
            "where CLK comes through a port buffer and clkb_inv makes CLKB, X then starts an evaluation with A held "
            "high at 0 V. The block's minimum low phase is not measured. CLK and CLKB are ideal sources in this run.",
            "",
            *table(["corner", "evaluate delay, A falling to X falling (ps)", "precharge time, CLK held low (ps)",
                    "slowest node", "run"], precharge_rows(data)), "",
            f"The slowest node at tt is {stage_node(data, node_name(tt['precharge']['precharge_node']))}, and at ss "
            f"{stage_node(data, node_name(ss['precharge']['precharge_node']))}.", "",
            entry_text(data["stages"][0]), ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--figures", required=True, help="the figures of python -m cotter.linesheet (JSON)")
    parser.add_argument("--out", required=True, help="the datasheet to write (reStructuredText)")
    args = parser.parse_args(argv)
    try:
        text = write(read_figures(args.figures), args.figures)
    except SheetError as error:
        print(f"cotter.linesheet.sheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
