"""One-page datasheet of a cell, from its Liberty files, its LEF and its dynamic-mode runs.

    python -m cotter.datasheet --cell dml_dly4 --dynamic build/dynamic/dml_dly4.json --out build/datasheets/dml_dly4.rst
"""

import argparse
import json
import os
import sys
from pathlib import Path

from cotter import files
from cotter.char.errors import CharError
from cotter.char.logic import Function
from cotter.char.setup import read_corners
from cotter.dynamic.setup import footed as is_footed
from cotter.files import text

SIZES = {"type_a_footless": "Type-A footless", "type_a_footed": "Type-A footed",
         "type_b_headless": "Type-B headless", "type_b_headed": "Type-B headed"}
WORDS = {1: "one", 2: "two", 3: "three", 4: "four"}
# cells set beside another cell's width: our own from lef/, the kit's from its LEF
BESIDE = {"dml_pdly2": (("dml_dly4", 2), ("sg13g2_mux4_1", 1))}
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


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
    "max_capacitance": pF} of cell at the reference point. An arc with a `when` is keyed (related, output, when)."""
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
            when = timing["when"]
            key = (related, name) if when is None else (related, name, text(when).strip('"'))
            arc = f"{where} from {related}" + ("" if when is None else f" when {key[2]}")
            if key in found["arcs"]:
                fail(f"{arc}: more than one timing group")
            found["arcs"][key] = {table: entry(timing, table, point, arc)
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
    gates = {kind: count for kind, count in entry.get("gates", {}).items() if kind in SIZES and count}
    if not gates:
        fail(f"{cell}: its description gives no DML gates")
    if sum(gates.values()) == 1:
        return f"is a {SIZES[next(iter(gates))]} DML gate"
    kinds = [f"{WORDS.get(count, count)} {SIZES[kind]}" for kind, count in gates.items()]
    listed = kinds[0] if len(kinds) == 1 else ", ".join(kinds[:-1]) + " and " + kinds[-1]
    return f"holds {listed} DML gates"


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
        elif inside and words[:2] == ["END", cell]:
            break
        elif inside and words[:1] == ["SIZE"] and len(words) >= 4:
            return float(words[1]), float(words[3].rstrip(";"))
    fail(f"{path}: no SIZE of MACRO {cell}")


# the page

def page(cell, description, data, statics, corners, size, libs, hold=None, beside=None):
    dynamic = data["corners"]
    for corner in corners:
        if corner.name not in dynamic:
            fail(f"{cell}: no dynamic-mode figures at corner {corner.name}")
    output, inputs = description["output"], description["inputs"]
    mode, level = description["mode_pin"], description["level"]
    static_word, precharge_word = ("high", "low") if level else ("low", "high")
    rest_word = "high" if data["input_level"] else "low"
    select = select_pins(cell, description, data)
    data_pins = [pin for pin in inputs if pin not in select]
    footed = is_footed(description.get("gates"), f"{cell}: its description's gates", data.get("input_gate"))
    if data.get("footed", False) != footed:
        fail(f"{cell}: its description makes it {'footed or headed' if footed else 'footless or headless'}, "
             f"but the dynamic-mode runs did not treat it so")
    load_ff = data["load_pf"] * 1000
    sources = f"cotter/dynamic ({data['simulator']}, build/dynamic/{cell}.json)"
    if hold is not None:
        sources = f"cotter/dynamic and cotter/hold ({data['simulator']}, build/dynamic/{cell}.json, build/hold/{cell}.json)"
    views = f"lef/{cell}.lef"
    if beside:
        ours = [f"lef/{name}.lef" for name, _, _ in beside if not name.startswith("sg13g2_")]
        views = ", ".join([views, *ours]) + ", the kit's sg13g2_stdcell.lef"
    lines = [f".. Generated by cotter/datasheet.py from the Liberty files in lib/, {views} and the runs of",
             f"   {sources}. Do not edit.", "",
             cell, "=" * len(cell), ""]

    # design
    lines += [f"{cell} {describe(cell, description)}, with {output} = {description['function']} in static mode, where "
              f"{mode} is held {static_word}. With {mode} clocked it is dynamic logic. While {mode} is {precharge_word} "
              f"the cell precharges and {output} goes {static_word}, and when {mode} turns {static_word} it evaluates. "
              f"The cell is {size[0]:.2f} um wide and {size[1]:.2f} um tall."
              + (f" {select_sentence(select, data_pins[0], output)}" if select else ""), "",
              f".. figure:: {cell}.png", "", f"   Layout of {cell}, rendered by cotter/layout_png.py from build/gds/{cell}.gds", ""]

    # pins
    lines += ["Pins", "----", ""]
    rows = []
    if footed:
        roles = {pin: f"data input, set before {mode} turns {static_word}" for pin in inputs}
    else:
        roles = {pin: f"data input, {rest_word} while precharging" for pin in inputs}
    roles |= {pin: f"select input, bit {len(select) - 1 - place} of the state, held through evaluation"
              for place, pin in enumerate(select)}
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
        for name, arc in arcs_by_state(cell, statics[corner.name]["arcs"], select, f"lib/{libs.get(corner.name)}"):
            related, out = name[:2]
            label = f"{related} to {out}" + (f", {' '.join(select)} = {state_bits(name[2])}" if select else "")
            rows.append([corner.name, label, *(f"{arc[key] * 1000:.1f}" for key in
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
    if select:
        recovery = " " + settled_text(cell, data, corners, description, mode)
    held_inputs = f"every input {rest_word}, which is the level an opposite-type stage gives while it precharges"
    if select:
        held_inputs = (f"{' and '.join(data_pins)} {rest_word}, which is the level an opposite-type stage gives while it "
                       f"precharges, and {' and '.join(select)} held at the run's select state throughout")
    lines += ["Dynamic mode", "------------", "",
              f"Each run of cotter/dynamic starts in precharge, with {held_inputs}. Clock and inputs ramp at the reference slew, and "
              f"{output} drives the reference load. The clock period is {data['period_ns']:g} ns, half of it precharge.", "",
              f"{evaluate_text} The precharge time runs from {mode}'s "
              f"50 % point until the slowest node is within {data['rail_pct']:g} % of VDD of its precharge rail. The held "
              f"level is {output}'s worst level through an evaluation with the inputs held, and the precharge current "
              f"is VDD's mean current over the last {data['settle_ns'] * 1000:.0f} ps of {current_where}. A run "
              f"fails when the held level leaves the {data['rail_pct']:g} % band or the precharge current exceeds "
              f"{data['leakage_factor']:g} times the cell's largest static leakage.{recovery}", ""]
    rows = []
    for corner in corners:
        for bits, pin, found in figures_of(cell, dynamic, corner.name, data_pins, select):
            row = [corner.name, *([bits] if select else []), pin, ps(found["evaluate"]),
                   f"{ps(found['precharge'])} ({node_name(found['precharge_node'])})",
                   f"{found['held']:.3f}", f"{found['current'] * 1e12:.1f}"]
            if footed:
                row += [f"{found['phase_end_current'] * 1e12:.1f}", f"{found['run']}, {found['hold_run']}"]
            else:
                row.append(found["run"])
            rows.append(row)
    evaluate_header = f"evaluate delay from {mode} (ps)" if footed else "evaluate delay (ps)"
    currents = ["precharge current (pA)", "at the phase's end (pA)"] if footed else ["precharge current (pA)"]
    state_header = [" ".join(select)] if select else []
    lines += table(["corner", *state_header, "input", evaluate_header, "precharge time (ps), slowest node", f"held {output} (V)",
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
        for bits, pin, figures in figures_of(cell, dynamic, corner.name, data_pins, select):
            found = figures["energy"]
            for name in ("switched", "held"):
                shares = found[name]
                total = shares["supply"] + shares["mode"] + shares["input"]
                rows.append([corner.name, *([bits] if select else []), pin, "switching" if name == "switched" else "held",
                             fj(shares["supply"]), fj(shares["mode"]), fj(shares["input"]), fj(total)])
    lines += table(["corner", *state_header, "input", "input in the cycle", "VDD (fJ)", f"{mode} (fJ)", "input (fJ)",
                    "total (fJ)"], rows)

    # requirements
    lines += ["Input requirements in dynamic mode", "----------------------------------", ""]
    if footed:
        lines += footed_inputs(cell, description, data, static_word, precharge_word, corners, inputs)
    elif select:
        lines += searched_inputs(select_requirements(cell, data, corners, data_pins), corners, data_pins, mode,
                                 precharge_word, rest_word, select)
        lines += select_window(cell, data, corners, select, data_pins[0], output, mode, precharge_word)
    else:
        lines += searched_inputs(data, corners, inputs, mode, precharge_word, rest_word)
    if beside:
        lines += width_beside(cell, size, beside)

    # against static mode and the kit
    if any("kit_chain" in dynamic[corner.name] for corner in corners):
        lines += against_kit(cell, data, statics, corners, inputs, output)
    if hold is not None:
        lines += hold_fixing(cell, hold, statics, corners, inputs[0], output)
    return "\n".join(lines)


# cells with select pins

def select_pins(cell, description, data):
    """The select pins of the description's `when`, most significant first, which the runs must have held."""
    pins = description.get("when", [])
    if not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins):
        fail(f"{cell}: its description's when must be a list of pin names, found {pins!r}")
    ran = data.get("select", {}).get("pins", []) if isinstance(data.get("select"), dict) else []
    if ran != pins:
        fail(f"{cell}: its description selects with {pins!r}, but the dynamic-mode runs held {ran!r}")
    return pins


def bits(levels, select):
    """A select state as its levels in the order of select, such as 01."""
    try:
        return "".join(str(levels[pin]) for pin in select)
    except (KeyError, TypeError):
        fail(f"the state {levels!r} does not give every select pin of {' '.join(select)}")


def state_bits(state):
    return "".join(str(level) for _, level in state)


def select_sentence(select, pin, output):
    names = " and ".join(select)
    return (f"{names} select the delay from {pin} to {output}, which has its own arc for each of their "
            f"{2 ** len(select)} states, and they hold their state through evaluation (see Select window).")


def arcs_by_state(cell, arcs, select, where):
    """[(key, arc)] of the static arcs, in the Liberty's order or, with select pins, as (related, output, state) in the
    order of the states, where each arc's `when` must name exactly one state and every state must have one arc."""
    if not select:
        return list(arcs.items())
    states = [tuple(zip(select, (int(bit) for bit in format(number, f"0{len(select)}b"))))
              for number in range(2 ** len(select))]
    found = {}
    for key, arc in arcs.items():
        if len(key) != 3:
            fail(f"{where}: {cell} arc {key[0]} to {key[1]} has no when, though {' '.join(select)} select its delay")
        related, output, when = key
        try:
            condition = Function(when, select)
        except CharError as error:
            fail(f"{where}: {cell} arc {related} to {output}: when {when!r}: {error}")
        matching = [state for state in states if condition.value(dict(state))]
        if len(matching) != 1:
            fail(f"{where}: {cell} arc {related} to {output} when {when!r} holds in {len(matching)} select states, one expected")
        if (related, output, matching[0]) in found:
            fail(f"{where}: {cell} has two arcs {related} to {output} in state {state_bits(matching[0])}")
        found[related, output, matching[0]] = arc
    for related, output in dict.fromkeys(key[:2] for key in found):
        missing = [state_bits(state) for state in states if (related, output, state) not in found]
        if missing:
            fail(f"{where}: {cell} has no arc {related} to {output} in state {', '.join(missing)} of {' '.join(select)}")
    return sorted(found.items(), key=lambda item: (item[0][:2], states.index(item[0][2])))


def figures_of(cell, dynamic, corner, pins, select):
    """[(state bits or None, pin, figures)] of each input at corner, for every select state when there are select pins."""
    entry = dynamic[corner]
    if not select:
        found = []
        for pin in pins:
            figures = entry.get("inputs", {}).get(pin)
            if figures is None:
                fail(f"{cell}: no dynamic-mode figures of input {pin} at {corner}")
            found.append((None, pin, figures))
        return found
    states = entry.get("states")
    if not isinstance(states, dict) or len(states) != 2 ** len(select):
        fail(f"{cell}: the dynamic-mode figures at {corner} do not hold all {2 ** len(select)} states of {' '.join(select)}")
    found = []
    for state in states.values():
        for pin in pins:
            figures = state.get("inputs", {}).get(pin)
            if figures is None:
                fail(f"{cell}: no dynamic-mode figures of input {pin} at {corner} in state {bits(state.get('levels'), select)}")
            found.append((bits(state.get("levels"), select), pin, figures))
    if len({state for state, _, _ in found}) != 2 ** len(select):
        fail(f"{cell}: the dynamic-mode figures at {corner} repeat a select state")
    return sorted(found, key=lambda item: item[0])


def settled_text(cell, data, corners, description, mode):
    """How the settled precharge current of a footless cell with a footed stage was judged at each corner."""
    kind, device = clocked_devices({kind: count for kind, count in description["gates"].items()
                                    if kind in ("type_a_footed", "type_b_headed")})
    inner = device.removesuffix("er")
    parts = []
    for corner in corners:
        found = data["corners"][corner.name].get("settled")
        if not isinstance(found, dict):
            fail(f"{cell}: no settled precharge current at {corner.name}")
        if found.get("held"):
            parts.append(f"At {corner.name} the largest, {found['phase_end_current'] * 1e9:.2f} nA, lies above the limit of "
                         f"{found['limit'] * 1e9:.2f} nA, so a precharge held {data['hold_ns']:g} ns after an evaluation, "
                         f"with the input at rest, in state {bits(found['hold_levels'], data['select']['pins'])}, decides: "
                         f"{found['hold_current'] * 1e9:.2f} nA at its end (run {found['hold_run']}).")
        else:
            parts.append(f"At {corner.name} the largest, {found['phase_end_current'] * 1e9:.2f} nA, lies within the limit of "
                         f"{found['limit'] * 1e9:.2f} nA.")
    return (f"The output stage is {kind}. Its {inner} node floats while the cell precharges and settles over tens of "
            f"nanoseconds after each edge of {mode}, so VDD may still deliver more than leakage at the end of a "
            f"{data['period_ns'] / 2:g} ns precharge phase. " + " ".join(parts))


def select_requirements(cell, data, corners, pins):
    """data with each corner's requirement of a cell with select pins, as searched_inputs reads it."""
    copied = dict(data, corners={})
    for corner in corners:
        found = data["corners"][corner.name].get("requirement")
        if not isinstance(found, dict) or found.get("pin") not in pins:
            fail(f"{cell}: no input requirement at {corner.name}")
        copied["corners"][corner.name] = {"inputs": {found["pin"]: found}}
    return copied


def change_label(entry, select):
    return f"{entry['pin']}, {bits(entry['from_levels'], select)} to {bits(entry['to_levels'], select)}"


def select_window(cell, data, corners, select, pin, output, mode, precharge_word):
    """The select window: the searches, the runs that confirm them and the late change."""
    search = data["select"]
    names = " and ".join(select)
    lines = ["Select window", "-------------", "",
             f"The chain evaluates through every stage pair whatever the select state, so with {pin} high every tap "
             f"stays high and a select change has no level to pass on to {output}. For each change of one select pin, "
             f"from each state, cotter/dynamic bisects the time of the change's 50 % point, counted from {mode}'s 50 % "
             f"point, with {pin} held high through the evaluation. A run passes while {output} stays within "
             f"{data['rail_pct']:g} % of VDD of its precharge rail. The search starts from a change at "
             f"{search['from_ns'] * 1000:+.0f} ps, which must pass, and one at {search['to_ns'] * 1000:+.0f} ps, which "
             f"must fail, or else the change does not disturb {output} anywhere in that bracket and the search stops. "
             f"Otherwise it bisects {search['steps']} times, to within {search['resolution_ns'] * 1000:.1f} ps.", "",
             f"At the latest passing time of each change, one more run launches {pin} at its input requirement, the "
             f"earliest edge allowed above, and {output} must then follow with the new state's evaluate delay within "
             f"{search['confirm_pct']:g} %, or the figure fails. The new state's delay is taken from the table above "
             f"and moved by what the early launch adds, which the requirement search gives in its own state (its run "
             f"at the requirement against the one at {data['launch_ns'] * 1000:.0f} ps).", ""]
    rows, latest = [], {}
    for corner in corners:
        window = data["corners"][corner.name].get("select_window")
        if not isinstance(window, dict) or not window.get("transitions"):
            fail(f"{cell}: no select window at {corner.name}")
        entries = window["transitions"]
        if len(entries) != len(select) * 2 ** len(select):
            fail(f"{cell}: {len(entries)} select changes at {corner.name}, {len(select) * 2 ** len(select)} expected")
        for entry in entries:
            rows.append([corner.name, change_label(entry, select), f"{entry['latest'] * 1000:+.1f}",
                         "no" if entry["undisturbed"] else "yes", f"{entry['worst']:.3f}", ps(entry["confirm_evaluate"]),
                         ps(entry["expected_evaluate"]), f"{entry['run']}, {entry['confirm_run']}"])
        binding = entries[window["binding"]]
        latest[corner.name] = (binding, all(entry["undisturbed"] for entry in entries))
    lines += table(["corner", "change", "latest passing change (ps)", f"{output} disturbed in the bracket",
                    f"lowest {output} (V)", f"evaluate delay at that change (ps)", "new state's, moved (ps)", "runs"], rows)

    # the window in words
    worst_corner = min(latest, key=lambda name: latest[name][0]["latest"])
    binding, undisturbed = latest[worst_corner]
    at = binding["latest"] * 1000
    if all(flag for _, flag in latest.values()):
        lines += [f"No change disturbed {output} at any corner, so the window given here ends at the search's bracket "
                  f"and not at a measured limit."]
    else:
        lines += [f"The binding change is {change_label(binding, select)} at {worst_corner}."]
    if at >= 0:
        when = f"may change at any time while {mode} is {precharge_word} and until {at:.0f} ps after {mode}'s 50 % point"
    else:
        when = f"must be stable from {-at:.0f} ps before {mode}'s 50 % point"
    lines[-1] += (f" {names} {when}, and must then hold until {mode} falls, because {pin} may leave its precharge "
                  f"level at any time during the evaluation.")
    lines.append("")

    # the late change
    found = [(corner, data["corners"][corner.name]["select_window"].get("late")) for corner in corners]
    found = [(corner, late) for corner, late in found if late]
    if len(found) != 1:
        fail(f"{cell}: {len(found)} runs of a late select change, one expected")
    corner, late = found[0]
    band = f"{data['rail_pct']:g} % of VDD"
    if late["passed"]:
        outcome = (f"{output}'s lowest level is {late['worst']:.3f} V, so it never leaves the band of {band}, and it is "
                   f"at {late['end_level']:.3f} V when {mode} falls")
    elif late["recovered"]:
        outcome = (f"{output} falls to {late['worst']:.3f} V and is back within {band} by the time {mode} falls, at "
                   f"{late['end_level']:.3f} V")
    else:
        outcome = (f"{output} falls to {late['worst']:.3f} V and is still at {late['end_level']:.3f} V when {mode} "
                   f"falls, outside {band}, so that evaluation is lost")
    lines += [f"One more run shows a change during evaluation: {change_label(late, select)} with its 50 % point "
              f"{late['at_ns'] * 1000:.0f} ps after {mode}'s at {corner.name}, with {pin} held high and the run followed "
              f"to the end of the evaluation. {outcome} (run {late['run']}). No run here moves a select pin after "
              f"{pin} has left its precharge level; once the taps fall, a change can move {output} past either "
              f"state's delay.", "",
              f"In static mode the select pins are quasi-static. The Liberty has no arc from them, and a change while "
              f"an edge of {pin} is in the chain can glitch {output}, so they must not change within the longest "
              f"delay of an edge of {pin}.", ""]
    return lines


def width_beside(cell, size, beside):
    """The cell's width against the cells it stands for, [(name, count, width um)], placed side by side."""
    total = sum(count * width for _, count, width in beside)
    rows = [[name, str(count), f"{width:.2f}", f"{count * width:.2f}"] for name, count, width in beside]
    rows.append([cell, "1", f"{size[0]:.2f}", f"{size[0]:.2f}"])
    words = " and ".join(f"{WORDS.get(count, count)} {name}" for name, count, _ in beside)
    lines = ["Size", "----", "",
             f"{cell} takes the place of {words} side by side. The widths come from the LEF files, and every cell is "
             f"one row tall.", ""]
    lines += table(["cell", "count", "width (um)", "side by side (um)"], rows)
    smaller = "narrower" if size[0] < total else "not narrower"
    return lines + [f"{cell} is {size[0] / total * 100:.0f} % of their width, so it is {smaller} than the cells it "
                    f"replaces.", ""]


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


def searched_inputs(data, corners, inputs, mode, precharge_word, rest_word, select=()):
    dynamic = data["corners"]
    inputs = [pin for pin in inputs if pin in dynamic[corners[0].name]["inputs"]] if select else inputs
    requirements = {(corner.name, pin): dynamic[corner.name]["inputs"][pin]["requirement"] for corner in corners for pin in inputs}
    (binding_corner, binding_pin), binding = latest(requirements)
    search = data["search"]
    subject, moving = ("every input", "An input") if not select else (" and ".join(inputs),) * 2
    lines = [f"While {mode} is {precharge_word}, {subject} must be {rest_word}, so it must come from an opposite-type "
             f"stage or from logic that holds it there. {moving} may leave that level once in each evaluation, and "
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
    if select:
        states = {bits(dynamic[corner.name]["inputs"][pin]["levels"], select) for corner in corners for pin in inputs}
        lines += [f"The requirement is a matter of the first stage, which every select state shares, so the search runs "
                  f"in the state of the longest evaluate delay only, {' '.join(select)} = {', '.join(sorted(states))}.", ""]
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


def lef_of(cell, args):
    """The LEF that holds cell: the kit's for an sg13g2 cell, else the library's own."""
    if not cell.startswith("sg13g2_"):
        return args.beside_lef.format(cell=cell)
    if args.kit_lef:
        return args.kit_lef
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail(f"PDK_ROOT is not set, so the kit's LEF with {cell} cannot be found")
    return str(Path(root) / KIT_LEF)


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
    beside = [(name, count, lef_size(lef_of(name, args), name)[0]) for name, count in BESIDE.get(args.cell, ())]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(page(args.cell, description, data, statics, corners, size, libs, hold, beside))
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
    parser.add_argument("--beside-lef", default="lef/{cell}.lef", help="LEF of the library's cells that a cell is set beside")
    parser.add_argument("--kit-lef", help="the kit's sg13g2_stdcell LEF (default: from PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        print(write(args))
    except (DatasheetError, CharError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
