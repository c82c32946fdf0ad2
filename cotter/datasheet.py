"""One-page datasheet of a cell, from its Liberty files, its LEF and its dynamic-mode runs.

    python -m cotter.datasheet --cell dml_dly4 --dynamic build/dynamic/dml_dly4.json --out build/datasheets/dml_dly4.rst
"""

import argparse
import json
import sys
from pathlib import Path

from cotter import files
from cotter.char.errors import CharError
from cotter.char.setup import read_corners
from cotter.dynamic.setup import footed as is_footed
from cotter.files import text

SIZES = {"type_a_footless": "Type-A footless", "type_a_footed": "Type-A footed",
         "type_b_headless": "Type-B headless", "type_b_headed": "Type-B headed"}
WORDS = {1: "one", 2: "two", 3: "three", 4: "four"}


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


# Liberty

def liberty_cell(library, cell, path):
    groups = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if len(groups) != 1:
        fail(f"{path}: {len(groups)} cells named {cell}, one expected")
    return groups[0]


def pins(group):
    return {text(pin.args[0]): pin for pin in group.get_groups("pin")}


def number(group, key, where):
    value = group[key]
    if value is None:
        fail(f"{where}: no {key}")
    try:
        return float(text(value))
    except ValueError:
        fail(f"{where}: {key} {text(value)!r} is no number")


def entry(timing, table, point, where):
    groups = timing.get_groups(table)
    if len(groups) != 1:
        fail(f"{where}: {len(groups)} {table} tables, one expected")
    values = groups[0].get_array("values")
    row, column = point
    if row >= len(values) or column >= len(values[row]):
        fail(f"{where}: {table} has no entry [{row}][{column}]")
    return float(values[row][column])


def static_figures(library, cell, point, path):
    """{"pins": {pin: (direction, capacitance pF)}, "arcs": {(related, output): {table: ns}}, "leakage": pW,
    "max_capacitance": pF} of cell at the reference point."""
    group = liberty_cell(library, cell, path)
    found = {"pins": {}, "arcs": {}}
    for name, pin in pins(group).items():
        where = f"{path}: {cell} pin {name}"
        direction = text(pin["direction"]).strip('"')
        if direction == "input":
            found["pins"][name] = (direction, number(pin, "capacitance", where))
            continue
        found["pins"][name] = (direction, None)
        found["max_capacitance"] = number(pin, "max_capacitance", where)
        for timing in pin.get_groups("timing"):
            related = text(timing["related_pin"]).strip('"')
            arc = f"{where} from {related}"
            found["arcs"][related, name] = {table: entry(timing, table, point, arc)
                                            for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    if not found["arcs"]:
        fail(f"{path}: {cell} has no timing arcs")
    found["leakage"] = number(group, "cell_leakage_power", f"{path}: {cell}")
    return found


def slower_static_edge(arc):
    """The slower of an arc's two delays (ns), and its edge; on a tie, the rising one."""
    rise, fall = arc["cell_rise"], arc["cell_fall"]
    return (rise, "rise") if rise >= fall else (fall, "fall")


def latest(requirements):
    """The latest of {label: ns} input requirements, with its label; on a tie, the first."""
    if not requirements:
        fail("no input requirement to choose from")
    label = None
    for key, value in requirements.items():
        if label is None or value > requirements[label]:
            label = key
    return label, requirements[label]


# text helpers

def ps(seconds):
    return f"{seconds * 1e12:.1f}"


def fj(joules):
    return f"{joules * 1e15:.2f}"


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def node_name(probe):
    return probe.removeprefix("v(").removesuffix(")").removeprefix("xdut.")


def describe(cell, entry):
    """"is a Type-A footless DML gate" or "holds two Type-A footless and two Type-B headless DML gates"."""
    gates = {kind: count for kind, count in entry.get("gates", {}).items() if kind in SIZES}
    if not gates:
        fail(f"{cell}: its description gives no DML gates")
    if sum(gates.values()) == 1:
        return f"is a {SIZES[next(iter(gates))]} DML gate"
    return "holds " + " and ".join(f"{WORDS.get(count, count)} {SIZES[kind]}" for kind, count in gates.items()) + " DML gates"


def clocked_devices(gates):
    """("footed", "footer") and the like for a cell whose gates are all footed or headed."""
    kinds = {kind for kind, count in gates.items() if count}
    if kinds == {"type_a_footed"}:
        return "footed", "footer"
    if kinds == {"type_b_headed"}:
        return "headed", "header"
    return "footed and headed", "footers and headers"


def read_report(path, cell, what):
    """The JSON report at path, which must be a table for cell."""
    try:
        found = json.loads(Path(path).read_text())
    except OSError as error:
        fail(f"cannot read the {what} {path} of {cell}: {error.strerror}")
    except json.JSONDecodeError as error:
        fail(f"{path}: cannot parse the {what} of {cell}: {error}")
    if not isinstance(found, dict) or found.get("cell") != cell:
        fail(f"{path}: holds no {what} of {cell}")
    return found


def read_json(path, cell):
    data = read_report(path, cell, "dynamic-mode figures")
    if not isinstance(data.get("corners"), dict):
        fail(f"{path}: holds no dynamic-mode figures of {cell}")
    return data


def read_hold(path, cell):
    return read_report(path, cell, "hold report")


def lef_size(path, cell):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        fail(f"cannot read LEF {path}: {error.strerror}")
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["SIZE"] and len(words) >= 4:
            return float(words[1]), float(words[3].rstrip(";"))
    fail(f"{path}: no SIZE of MACRO {cell}")


# the page

def page(cell, description, data, statics, corners, size, libs, hold=None):
    dynamic = data["corners"]
    for corner in corners:
        if corner.name not in dynamic:
            fail(f"{cell}: no dynamic-mode figures at corner {corner.name}")
    output, inputs = description["output"], description["inputs"]
    mode, level = description["mode_pin"], description["level"]
    static_word, precharge_word = ("high", "low") if level else ("low", "high")
    rest_word = "high" if data["input_level"] else "low"
    footed = is_footed(description.get("gates"), f"{cell}: its description's gates")
    if data.get("footed", False) != footed:
        fail(f"{cell}: its description makes it {'footed or headed' if footed else 'footless or headless'}, "
             f"but the dynamic-mode runs did not treat it so")
    load_ff = data["load_pf"] * 1000
    sources = f"cotter/dynamic ({data['simulator']}, build/dynamic/{cell}.json)"
    if hold is not None:
        sources = f"cotter/dynamic and cotter/hold ({data['simulator']}, build/dynamic/{cell}.json, build/hold/{cell}.json)"
    lines = [f".. Generated by cotter/datasheet.py from the Liberty files in lib/, lef/{cell}.lef and the runs of",
             f"   {sources}. Do not edit.", "",
             cell, "=" * len(cell), ""]

    # design
    lines += [f"{cell} {describe(cell, description)}, with {output} = {description['function']} in static mode, where "
              f"{mode} is held {static_word}. With {mode} clocked it is dynamic logic. While {mode} is {precharge_word} "
              f"the cell precharges and {output} goes {static_word}, and when {mode} turns {static_word} it evaluates. "
              f"The cell is {size[0]:.2f} um wide and {size[1]:.2f} um tall.", "",
              f".. figure:: {cell}.png", "", f"   Layout of {cell}, rendered by cotter/layout_png.py from build/gds/{cell}.gds", ""]

    # pins
    lines += ["Pins", "----", ""]
    rows = []
    if footed:
        roles = {pin: f"data input, set before {mode} turns {static_word}" for pin in inputs}
    else:
        roles = {pin: f"data input, {rest_word} while precharging" for pin in inputs}
    roles |= {output: "output", mode: f"mode pin, {level} for static mode"}
    for pin in [*inputs, mode, output]:
        caps = []
        for corner in corners:
            direction, capacitance = statics[corner.name]["pins"].get(pin, (None, None))
            if direction is None:
                fail(f"lib/{libs[corner.name]}: {cell} has no pin {pin}")
            caps.append("" if capacitance is None else f"{capacitance * 1000:.2f}")
        rows.append([pin, roles[pin], *caps])
    rows += [["VDD", "supply", *[""] * len(corners)], ["VSS", "ground", *[""] * len(corners)]]
    lines += table(["pin", "use", *(f"capacitance at {corner.name} (fF)" for corner in corners)], rows)
    if any("max_capacitance" not in statics[corner.name] for corner in corners):
        fail(f"{cell}: the Liberty gives {output} no max_capacitance")
    limits = [f"{statics[corner.name]['max_capacitance'] * 1000:.1f} fF at {corner.name}" for corner in corners]
    lines += [f"{output} drives at most its max_capacitance, {' and '.join(limits)}: the load at which its slowest "
              f"transition, with the index's largest input slew, reaches the pins' max_transition (rules/char.toml).", ""]

    # static mode
    lines += ["Static mode", "-----------", "",
              f"Delays and slews at the reference point, an input slew of {data['slew_ns'] * 1000:.1f} ps (20 % to 80 %) and "
              f"a load of {load_ff:.1f} fF, are read from the Liberty files "
              + " and ".join(f"lib/{libs[corner.name]}" for corner in corners)
              + f", which cotter/char made from build/extracted/{cell}.spice.", ""]
    rows = []
    for corner in corners:
        for (related, out), arc in statics[corner.name]["arcs"].items():
            rows.append([corner.name, f"{related} to {out}", *(f"{arc[key] * 1000:.1f}" for key in
                                                                 ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))])
    rows = [[*row, f"{statics[row[0]]['leakage']:.1f}"] for row in rows]
    lines += table(["corner", "arc", "rise delay (ps)", "fall delay (ps)", "rise slew (ps)", "fall slew (ps)",
                    "leakage (pW)"], rows)

    # dynamic mode
    if footed:
        evaluate_text = (f"The evaluate delay runs from {mode}'s 50 % point, as it turns {static_word}, to {output}'s "
                         f"50 % point. The input is set before that edge, with its 50 % point "
                         f"{data['setup_ns'] * 1000:.0f} ps ahead of {mode}'s, and holds its level until the next "
                         f"precharge starts.")
    else:
        evaluate_text = (f"The evaluate delay runs from the input's 50 % point to {output}'s, with the input leaving its "
                         f"precharge level {data['launch_ns'] * 1000:.0f} ps after {mode}'s 50 % point.")
    if footed:
        inner = clocked_devices(description["gates"])[1].removesuffix("er")
        current_where = (f"a precharge held {data['hold_ns']:g} ns after an evaluation, once with the input at rest and "
                         f"once at its evaluating level, the larger of the two")
        recovery = (f" The {inner} node floats while the cell precharges. The clock edge kicks it past its rail, and "
                    f"an input set to its evaluating level charges it through the evaluation device. It settles over "
                    f"tens of nanoseconds, so at the end of a {data['period_ns'] / 2:g} ns precharge phase that follows "
                    f"an evaluation VDD may still deliver more than leakage, as the column at the phase's end gives. "
                    f"This is no fight, and the held precharge shows it settling.")
    else:
        current_where, recovery = "each precharge phase", ""
    lines += ["Dynamic mode", "------------", "",
              f"Each run of cotter/dynamic starts in precharge, with every input {rest_word}, which is the level an "
              f"opposite-type stage gives while it precharges. Clock and inputs ramp at the reference slew, and "
              f"{output} drives the reference load. The clock period is {data['period_ns']:g} ns, half of it precharge.", "",
              f"{evaluate_text} The precharge time runs from {mode}'s "
              f"50 % point until the slowest node is within {data['rail_pct']:g} % of VDD of its precharge rail. The held "
              f"level is {output}'s worst level through an evaluation with the inputs held, and the precharge current "
              f"is VDD's mean current over the last {data['settle_ns'] * 1000:.0f} ps of {current_where}. A run "
              f"fails when the held level leaves the {data['rail_pct']:g} % band or the precharge current exceeds "
              f"{data['leakage_factor']:g} times the cell's largest static leakage.{recovery}", ""]
    rows = []
    for corner in corners:
        for pin in inputs:
            found = dynamic[corner.name]["inputs"].get(pin)
            if found is None:
                fail(f"{cell}: no dynamic-mode figures of input {pin} at {corner.name}")
            row = [corner.name, pin, ps(found["evaluate"]), f"{ps(found['precharge'])} ({node_name(found['precharge_node'])})",
                   f"{found['held']:.3f}", f"{found['current'] * 1e12:.1f}"]
            if footed:
                row += [f"{found['phase_end_current'] * 1e12:.1f}", f"{found['run']}, {found['hold_run']}"]
            else:
                row.append(found["run"])
            rows.append(row)
    evaluate_header = f"evaluate delay from {mode} (ps)" if footed else "evaluate delay (ps)"
    currents = ["precharge current (pA)", "at the phase's end (pA)"] if footed else ["precharge current (pA)"]
    lines += table(["corner", "input", evaluate_header, "precharge time (ps), slowest node", f"held {output} (V)",
                    *currents, "runs" if footed else "run"], rows)

    # energy
    if footed:
        cycle_text = (f"On a switching cycle the input moves to its evaluating level {data['setup_ns'] * 1000:.0f} ps "
                      f"ahead of {mode}'s 50 % point and returns as the next precharge starts. Both cycles are counted "
                      f"from the start of that input edge, one period long, and VDD's share holds")
    else:
        cycle_text = ("On a switching cycle the input leaves its precharge level in the evaluation and returns as the "
                      "next precharge starts, and VDD's share holds")
    lines += [f"Energy per clock cycle at {data['period_ns']:g} ns comes from the same runs. {cycle_text} "
              f"the load's C x VDD^2 ({data['load_pf'] * 1e3 * data_vdd(data, corners[0]) ** 2:.2f} fJ at "
              f"{corners[0].name}). The mode pin's and the input's shares are VDD times the charge that their sources "
              f"deliver while they rise and stay high, which a CMOS driver would draw from its supply. The charge that "
              f"they take back on their falling edges is not credited.", ""]
    rows = []
    for corner in corners:
        for pin in inputs:
            found = dynamic[corner.name]["inputs"][pin]["energy"]
            for name in ("switched", "held"):
                shares = found[name]
                total = shares["supply"] + shares["mode"] + shares["input"]
                rows.append([corner.name, pin, "switching" if name == "switched" else "held",
                             fj(shares["supply"]), fj(shares["mode"]), fj(shares["input"]), fj(total)])
    lines += table(["corner", "input", "input in the cycle", "VDD (fJ)", f"{mode} (fJ)", "input (fJ)", "total (fJ)"], rows)

    # requirements
    lines += ["Input requirements in dynamic mode", "----------------------------------", ""]
    if footed:
        lines += footed_inputs(cell, description, data, static_word, precharge_word, corners, inputs)
    else:
        lines += searched_inputs(data, corners, inputs, mode, precharge_word, rest_word)

    # against static mode and the kit
    if any("kit_chain" in dynamic[corner.name] for corner in corners):
        lines += against_kit(cell, data, statics, corners, inputs, output)
    if hold is not None:
        lines += hold_fixing(cell, hold, statics, corners, inputs[0], output)
    return "\n".join(lines)


def footed_inputs(cell, description, data, static_word, precharge_word, corners, inputs):
    mode = description["mode_pin"]
    kind, device = clocked_devices(description["gates"])
    edge = "low to high" if data["input_level"] == 0 else "high to low"
    lines = [f"{cell} is {kind}, so its {device} is off while {mode} is {precharge_word}, and an input may move during "
             f"precharge without a fight. Every input must be at its level before {mode} turns {static_word} and must "
             f"then hold it until the next precharge starts, but for the one late change below. The runs above set each input with its 50 % point "
             f"{data['setup_ns'] * 1000:.0f} ps before {mode}'s 50 % point, and their figures are for that set-up time. "
             f"No input requirement search is run, because a {kind} gate does not fight its precharge.", "",
             f"The one change an input may make during evaluation is {edge}, the edge of an opposite-type output, "
             f"because it only starts the evaluation late. A run with the input making that edge "
             f"{data['launch_ns'] * 1000:.0f} ps after {mode}'s 50 % point gives the delay from the input's 50 % point "
             f"to {description['output']}'s.", ""]
    rows = [[corner.name, pin, ps(data["corners"][corner.name]["inputs"][pin]["late_evaluate"]),
             data["corners"][corner.name]["inputs"][pin]["late_run"]] for corner in corners for pin in inputs]
    return lines + table(["corner", "input", f"input to {description['output']} (ps)", "run"], rows)


def searched_inputs(data, corners, inputs, mode, precharge_word, rest_word):
    dynamic = data["corners"]
    requirements = {(corner.name, pin): dynamic[corner.name]["inputs"][pin]["requirement"] for corner in corners for pin in inputs}
    (binding_corner, binding_pin), binding = latest(requirements)
    search = data["search"]
    lines = [f"While {mode} is {precharge_word}, every input must be {rest_word}, so it must come from an opposite-type "
             f"stage or from logic that holds it there. An input may leave that level once in each evaluation, and "
             f"its 50 % point must come no earlier than the time below, counted from {mode}'s 50 % point (negative "
             f"means before it). An earlier edge makes the evaluation network fight the clocked device. The search "
             f"counts a fight when VDD delivers more than {data['fight_pct']:g} % of the load's C x VDD beyond a launch "
             f"at {data['launch_ns'] * 1000:.0f} ps, or when a node leaves its precharge band before the clock's 50 % "
             f"point. It bisects {search['steps']} times between {search['from_ns'] * 1000:.0f} ps and "
             f"{data['launch_ns'] * 1000:.0f} ps, so each figure lies at most {search['resolution_ns'] * 1000:.1f} ps "
             f"after the true one.", ""]
    rows = [[name, pin, f"{value * 1000:+.1f}", dynamic[name]["inputs"][pin]["requirement_run"]]
            for (name, pin), value in requirements.items()]
    lines += table(["corner", "input", "earliest input edge (ps)", "run"], rows)
    return lines + [f"The binding figure is {binding * 1000:+.1f} ps, for {binding_pin} at {binding_corner}.", ""]


def data_vdd(data, corner):
    return data["corners"][corner.name]["vdd"]


def against_kit(cell, data, statics, corners, inputs, output):
    dynamic = data["corners"]
    pin = inputs[0]
    lines = ["What dynamic mode buys", "----------------------", "",
             f"The speed-up is the slower static edge from {pin} to {output} over the dynamic evaluate delay; the "
             f"specification asks for at least 2 at tt and ss, and signoff measures it again with its bench "
             f"dynamic_dly4. The kit chain is the same four stages in the kit's static CMOS (sg13g2_nand2_1, "
             f"sg13g2_nor2_1, sg13g2_nand2_1, sg13g2_nor2_1, inputs tied, extracted by signoff) at the same slew and "
             f"load, and each ratio is {cell}'s evaluate delay over the chain's delay on that edge.", ""]
    rows = []
    for corner in corners:
        found = dynamic[corner.name]
        if "kit_chain" not in found:
            fail(f"{cell}: no kit chain run at {corner.name}")
        evaluate = found["inputs"][pin]["evaluate"]
        slower, edge = slower_static_edge(statics[corner.name]["arcs"][pin, output])
        chain = found["kit_chain"]
        rows.append([corner.name, ps(evaluate), f"{slower * 1000:.1f} ({edge})", f"{slower * 1e-9 / evaluate:.2f}",
                     ps(chain["rise"]), ps(chain["fall"]), f"{evaluate / chain['rise']:.2f}", f"{evaluate / chain['fall']:.2f}",
                     found["kit_chain"]["run"]])
    lines += table(["corner", "evaluate delay (ps)", "slower static edge (ps)", "speed-up", "kit chain rise (ps)",
                    "kit chain fall (ps)", "over kit rise", "over kit fall", "kit run"], rows)
    rc = [(corner, dynamic[corner.name]["rc"]) for corner in corners if "rc" in dynamic[corner.name]]
    if len(rc) != 1:
        fail(f"{cell}: {len(rc)} RC extraction runs, one expected")
    corner, found = rc[0]
    evaluate = dynamic[corner.name]["inputs"][pin]["launch_evaluate"]
    lines += [f"The clock lines of {cell} run in GatPoly. Every figure above comes from the C-only extraction that "
              f"signoff simulates (parasitics = \"c\"). At {corner.name}, with {pin} launched {data['launch_ns'] * 1000:.0f} ps "
              f"after the clock, the RC extraction ({found['netlist']}) gives an evaluate delay of {ps(found['evaluate'])} ps "
              f"against {ps(evaluate)} ps, {(found['evaluate'] / evaluate - 1) * 100:+.1f} % (run {found['run']}).", ""]
    return lines


def hold_fixing(cell, hold, statics, corners, pin, output):
    """The hold-fix section from cotter/hold's report."""
    if hold.get("cell") != cell or hold.get("verdict") not in ("pass", "fail"):
        fail(f"{cell}: the hold report is for {hold.get('cell')!r} or has no verdict")
    lines = ["Hold fixing", "-----------", "",
             "A hold fix adds the faster of the cell's two static edges to the hold slack, because STA checks hold on "
             "rising and falling data alike. The slower edge is what the cell costs in setup time.", ""]
    rows = []
    for corner in corners:
        arc = statics[corner.name]["arcs"][pin, output]
        slower, edge = slower_static_edge(arc)
        other = "fall" if edge == "rise" else "rise"
        rows.append([corner.name, f"{arc[f'cell_{other}'] * 1000:.1f} ({output} {other})", f"{slower * 1000:.1f} ({output} {edge})"])
    lines += table(["corner", "hold delay, faster edge (ps)", "setup cost, slower edge (ps)"], rows)
    try:
        found, nearest, limit = hold["cells"], hold["nearest"], hold["limit"]["below_pct"]
        reference, where = hold["reference"], hold["corner"]
        rows = []
        for name in [cell, *hold["kit_neighbour"]]:
            figures = found[name]
            rows.append([name + (" (nearest)" if name == nearest else ""), f"{figures['delay_ns']['rise'] * 1000:.1f}",
                         f"{figures['delay_ns']['fall'] * 1000:.1f}", f"{figures['faster']['delay_ns'] * 1000:.1f} ({figures['faster']['edge']})",
                         f"{figures['internal_energy_pj']['mean'] * 1000:.2f}", f"{figures['area_um2']:.2f}"])
        below = hold["below_neighbour_pct"]
    except (KeyError, TypeError) as error:
        fail(f"{cell}: the hold report lacks {error}")
    lines += [f"cotter/hold runs {cell} and the kit's delay cells, all extracted by signoff, through cotter/char at "
              f"{where['name']}, {where['vdd']:g} V, an input slew of {reference['slew_ns'] * 1000:.1f} ps and a load of "
              f"{reference['load_pf'] * 1000:.1f} fF. The energy is the internal energy of the Liberty's rise_power and "
              f"fall_power, the mean of the two edges.", ""]
    lines += table(["cell", "rise (ps)", "fall (ps)", "faster edge (ps)", "internal energy (fJ)", "area (um2)"], rows)
    verdict = "within" if hold["verdict"] == "pass" else "outside"
    lines += [f"The nearest kit delay cell on the faster edge is {nearest}. {cell}'s faster edge lies {below:.1f} % below "
              f"it, {verdict} the 0 to {limit:g} % that rules/hold.toml allows.", ""]
    try:
        rows = [[f"{point['load_pf'] * 1000:.1f}", f"{point['faster']['delay_ns'] * 1000:.1f} ({point['faster']['edge']})",
                 f"{point['kit_faster']['delay_ns'] * 1000:.1f} ({point['kit_faster']['edge']})",
                 f"{point['below_neighbour_pct']:.1f}", "yes" if point["inside"] else "no"] for point in hold["load_row"]]
    except (KeyError, TypeError) as error:
        fail(f"{cell}: the hold report's load row lacks {error}")
    if not rows:
        fail(f"{cell}: the hold report's load row is empty")
    lines += [f"The verdict is taken at the reference load only. Along {cell}'s own load index, at the same slew, the "
              f"two faster edges compare as follows, and the match holds where the last column says so.", ""]
    lines += table(["load (fF)", f"{cell} faster edge (ps)", f"{nearest} faster edge (ps)", "below (%)",
                    f"within 0 to {limit:g} %"], rows)
    return lines


def write(args):
    corners = read_corners(args.limits)
    description = files.load_toml(args.describe, "cell descriptions", DatasheetError).get(args.cell)
    if not isinstance(description, dict):
        fail(f"{args.describe}: no [{args.cell}]")
    hold = None
    if description.get("hold_fix", False):
        if args.hold is None:
            fail(f"{args.cell} is a hold-fix cell, and its datasheet needs cotter/hold's report (--hold)")
        hold = read_hold(args.hold, args.cell)
    elif args.hold is not None:
        fail(f"{args.cell} is no hold-fix cell in {args.describe}, but --hold was given")
    data = read_json(args.dynamic, args.cell)
    point = files.read_reference(args.rules, DatasheetError)
    statics, libs = {}, {}
    for corner in corners:
        libs[corner.name] = f"{corner.library('dml')}.lib"
        path = args.lib.format(library=corner.library("dml"))
        statics[corner.name] = static_figures(files.read_liberty(path, DatasheetError), args.cell,
                                              (point["slew"], point["load"]), path)
    size = lef_size(args.lef.format(cell=args.cell), args.cell)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(page(args.cell, description, data, statics, corners, size, libs, hold))
    return f"wrote {args.out}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--cell", required=True)
    parser.add_argument("--dynamic", required=True, help="the cell's dynamic-mode figures (JSON from cotter.dynamic)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--lib", default="build/lib/{library}.lib")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    parser.add_argument("--describe", default="rules/dml_cells.toml")
    parser.add_argument("--limits", default="signoff/dml.limits.toml")
    parser.add_argument("--rules", default="rules/char.toml")
    parser.add_argument("--hold", type=Path, help="a hold-fix cell's report (JSON from cotter.hold)")
    args = parser.parse_args(argv)
    try:
        print(write(args))
    except (DatasheetError, CharError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
