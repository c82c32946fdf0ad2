"""Gate-level Verilog models of the library's cells, from the typical Liberty."""

import argparse
import itertools
import re
import sys
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function
from sympy.logic import boolalg

from cotter import files
from cotter.files import text

SUPPLIES = ("VDD", "VSS")

# variable of a delay table -> (kind, unit attribute)
TABLE_VARIABLES = {
    "input_net_transition": "slew",
    "total_output_net_capacitance": "load",
}
CAPACITANCE_UNITS = {"pf": "pF", "ff": "fF"}


class VerilogError(Exception):
    pass


def load_toml(path, what):
    return files.load_toml(path, what, VerilogError)


# rules

def read_cells(path):
    cells = load_toml(path, "cell rules")
    if not cells:
        raise VerilogError(f"{path} describes no cell")

    described = {}
    for name, entry in cells.items():
        if not isinstance(entry, dict):
            raise VerilogError(f"{path}: {name} is not a table")
        output = entry.get("output")
        inputs = entry.get("inputs")
        mode_pin = entry.get("mode_pin")
        level = entry.get("level")
        if not isinstance(output, str) or not isinstance(inputs, list) \
                or not all(isinstance(pin, str) for pin in inputs):
            raise VerilogError(f"{path}: [{name}] needs output and a list of inputs")
        if not isinstance(mode_pin, str) or level not in (0, 1) or isinstance(level, bool):
            raise VerilogError(f"{path}: [{name}] needs mode_pin and a level of 0 or 1")
        pins = [output, *inputs, mode_pin]
        repeated = sorted({pin for pin in pins if pins.count(pin) > 1})
        if repeated:
            raise VerilogError(f"{path}: [{name}] names {', '.join(repeated)} more than once")
        described[name] = {"output": output, "inputs": inputs, "mode_pin": mode_pin, "level": level}
    return described


def read_reference(path):
    return files.read_reference(path, VerilogError)


def read_subckt_ports(path, cell):
    """Ports of the cell's .SUBCKT line, in order, without the supplies."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise VerilogError(f"cannot read schematic {path}: {error.strerror}")

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    headers = [line.split() for line in joined]
    headers = [words for words in headers
               if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell]
    if not headers:
        raise VerilogError(f"{path}: no .SUBCKT {cell}")
    if len(headers) > 1:
        raise VerilogError(f"{path}: .SUBCKT {cell} appears {len(headers)} times")

    ports = [word for word in headers[0][2:] if "=" not in word]
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise VerilogError(f"{path}: .SUBCKT {cell} has no {', '.join(missing)}")
    return [port for port in ports if port not in SUPPLIES]


# Liberty

def read_liberty(path):
    library = files.read_liberty(path, VerilogError)

    time_unit = text(library.get("time_unit", ""))
    if time_unit != "1ns":
        raise VerilogError(f"{path}: time_unit is {time_unit!r}, the models need \"1ns\"")
    load_unit = library.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2 or load_unit[0] != 1 \
            or text(load_unit[1]).lower() not in CAPACITANCE_UNITS:
        raise VerilogError(f"{path}: capacitive_load_unit {load_unit!r} is not (1,pf) or (1,ff)")

    names = [text(group.args[0]) for group in library.get_groups("lu_table_template") if group.args]
    templates = {name: find_group(library, "lu_table_template", name, path) for name in names}
    return {
        "path": str(path),
        "library": library,
        "templates": templates,
        "units": {"slew": "ns", "load": CAPACITANCE_UNITS[text(load_unit[1]).lower()]},
    }


def find_group(parent, kind, name, where):
    groups = [group for group in parent.get_groups(kind) if group.args and text(group.args[0]) == name]
    if not groups:
        return None
    if len(groups) > 1:
        raise VerilogError(f"{where}: {kind} {name} appears {len(groups)} times")
    return groups[0]


def number_list(value, where):
    """Comma-separated Liberty numbers, kept as their text."""
    words = [word.strip() for word in text(value).replace("\\\n", "").split(",")]
    for word in words:
        try:
            float(word)
        except ValueError:
            raise VerilogError(f"{where}: {word!r} is not a number")
    return words


def read_table(liberty, timing, kind, where):
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        count = "no" if not tables else f"{len(tables)}"
        raise VerilogError(f"{where}: {count} {kind} table{'s' if len(tables) != 1 else ''}")
    table = tables[0]
    where = f"{where} {kind}"

    template_name = text(table.args[0]) if table.args else ""
    template = liberty["templates"].get(template_name)
    if template is None:
        raise VerilogError(f"{where}: table template {template_name!r} is not in the library")

    variables = []
    indices = []
    for number in (1, 2):
        variable = text(template.get(f"variable_{number}", ""))
        if variable not in TABLE_VARIABLES:
            raise VerilogError(f"{where}: template {template_name} variable_{number} "
                               f"{variable!r} is neither input slew nor output load")
        variables.append(TABLE_VARIABLES[variable])
        own = table.get_attributes(f"index_{number}") or template.get_attributes(f"index_{number}")
        if len(own) != 1 or len(own[0]) != 1:
            raise VerilogError(f"{where}: index_{number} missing")
        indices.append(number_list(own[0][0], f"{where} index_{number}"))
    if sorted(variables) != ["load", "slew"]:
        raise VerilogError(f"{where}: template {template_name} does not index slew by load")

    rows = table.get("values")
    if not isinstance(rows, list):
        raise VerilogError(f"{where}: values missing")
    values = [number_list(row, f"{where} values") for row in rows]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise VerilogError(f"{where}: values are not {len(indices[0])} x {len(indices[1])} "
                           f"as the indices give")
    return {"kind": kind, "variables": variables, "indices": indices, "values": values}


def reference_entry(table, reference, units, where):
    """Delay at the reference point, with the comment naming its table entry."""
    position = [reference[variable] for variable in table["variables"]]
    for number, (index, wanted) in enumerate(zip(table["indices"], position), start=1):
        if wanted >= len(index):
            raise VerilogError(f"{where} {table['kind']}: index_{number} has {len(index)} entries, "
                               f"too few for reference index {wanted}")
    first, second = position
    delay = table["values"][first][second]
    if float(delay) < 0:
        raise VerilogError(f"{where} {table['kind']}: negative delay {delay} at [{first}][{second}]")

    labels = [f"{index[wanted]} {units[variable]}"
              for index, wanted, variable in zip(table["indices"], position, table["variables"])]
    comment = f"{table['kind']}[{first}][{second}], {labels[0]}, {labels[1]}"
    return delay, comment


# Boolean functions

class Netlist:
    """Verilog primitives for a sympy Boolean expression."""

    GATES = {boolalg.And: "and", boolalg.Or: "or", boolalg.Xor: "xor", boolalg.Not: "not"}

    def __init__(self):
        self.wires = []
        self.lines = []

    def signal(self, expression):
        if isinstance(expression, sympy.Symbol):
            return expression.name
        if expression is sympy.true:
            return "1'b1"
        if expression is sympy.false:
            return "1'b0"
        gate = self.GATES.get(type(expression))
        if gate is None:
            raise VerilogError(f"cannot map {expression} to primitives")
        inputs = [self.signal(argument) for argument in expression.args]
        wire = f"int_fwire_{len(self.wires)}"
        self.wires.append(wire)
        self.lines.append(f"{gate} ({wire}, {', '.join(inputs)});")
        return wire


def condition(expression, where, source=""):
    """Verilog condition of a Liberty `when`, in the kit's style, with the pins in the order source names them."""
    if isinstance(expression, sympy.Symbol):
        return f"{expression.name} == 1'b1"
    if isinstance(expression, boolalg.Not) and isinstance(expression.args[0], sympy.Symbol):
        return f"{expression.args[0].name} == 1'b0"
    if isinstance(expression, boolalg.Not):
        return f"!({condition(expression.args[0], where, source)})"
    joins = {boolalg.And: " && ", boolalg.Or: " || ", boolalg.Xor: " ^ "}
    join = joins.get(type(expression))
    if join is None:
        raise VerilogError(f"{where}: cannot write condition {expression}")

    # sympy sorts the operands, so they are put back in the Liberty's order
    def named_at(argument):
        places = [match.start() for symbol in argument.free_symbols
                  for match in [re.search(rf"\b{re.escape(symbol.name)}\b", source)] if match]
        return min(places, default=len(source))

    return join.join(f"({condition(argument, where, source)})" if len(argument.args) > 1
                     else condition(argument, where, source)
                     for argument in sorted(expression.args, key=named_at))


def levels_text(levels):
    return " ".join(f"{symbol.name}={int(bool(value))}" for symbol, value in sorted(levels.items(), key=lambda item: item[0].name))


def moves_output(function, pin, state, others):
    """True when pin changes the function at state for some levels of the other symbols."""
    for values in itertools.product((False, True), repeat=len(others)):
        levels = state | dict(zip(others, values))
        if bool(function.subs(levels | {pin: False})) != bool(function.subs(levels | {pin: True})):
            return True
    return False


def check_conditions(function, paths, inputs, where):
    """The state-dependent arcs of each input must not overlap, and together they must hold in every state of
    their pins in which that input moves the output; an input may not have both kinds."""
    for pin in dict.fromkeys(path["from"] for path in paths):
        mine = [path for path in paths if path["from"] == pin]
        if all(path["when"] is None for path in mine):
            continue
        if any(path["when"] is None for path in mine):
            raise VerilogError(f"{where} arc {pin}: an arc with a when and one without")
        pins = sorted({symbol for path in mine for symbol in path["when"].free_symbols}, key=lambda symbol: symbol.name)
        others = [sympy.Symbol(name) for name in inputs if name != pin and sympy.Symbol(name) not in pins]
        for bits in itertools.product((False, True), repeat=len(pins)):
            state = dict(zip(pins, bits))
            holding = [path for path in mine if bool(path["when"].subs(state))]
            if len(holding) > 1:
                raise VerilogError(f"{where} arc {pin}: {len(holding)} arcs hold at {levels_text(state)}")
            if not holding and moves_output(function, sympy.Symbol(pin), state, others):
                raise VerilogError(f"{where} arc {pin}: no arc holds at {levels_text(state)}, where {pin} moves the output")


def parse_function(source, where):
    try:
        return parse_boolean_function(source)
    except Exception as error:
        raise VerilogError(f"{where}: cannot parse {source!r}: {error}")


# one cell

def cell_model(liberty, name, rules, reference, ports):
    where = f"{liberty['path']}: cell {name}"
    cell = find_group(liberty["library"], "cell", name, liberty["path"])
    if cell is None:
        raise VerilogError(f"{liberty['path']}: cell {name} missing")

    output = rules["output"]
    mode_pin = rules["mode_pin"]
    expected = {output, mode_pin, *rules["inputs"]}
    if set(ports) != expected or len(ports) != len(expected):
        raise VerilogError(f"{name}: schematic ports {ports} differ from the rules' "
                           f"{sorted(expected)}")

    pins = {}
    for pin in cell.get_groups("pin"):
        if not pin.args:
            raise VerilogError(f"{where}: pin without a name")
        pin_name = text(pin.args[0])
        if pin_name in pins:
            raise VerilogError(f"{where}: pin {pin_name} appears twice")
        pins[pin_name] = pin
    if set(pins) != expected:
        raise VerilogError(f"{where}: pins {sorted(pins)} differ from the ports {sorted(expected)}")
    for port in ports:
        direction = text(pins[port].get("direction", ""))
        wanted = "output" if port == output else "input"
        if direction != wanted:
            raise VerilogError(f"{where}: pin {port} is {direction or 'without direction'}, "
                               f"expected {wanted}")

    function_text = pins[output].get("function")
    if function_text is None:
        raise VerilogError(f"{where}: output {output} has no function")
    function = parse_function(text(function_text), f"{where} function")
    unknown = sorted(symbol.name for symbol in function.free_symbols
                     if symbol.name not in rules["inputs"])
    if unknown:
        raise VerilogError(f"{where}: function {text(function_text)!r} uses {', '.join(unknown)}, "
                           f"which are not data inputs")

    paths = []
    seen = set()
    for timing in pins[output].get_groups("timing"):
        related = text(timing.get("related_pin", "")).split()
        if not related:
            raise VerilogError(f"{where}: timing group of {output} without related_pin")
        timing_type = text(timing.get("timing_type", "combinational"))
        if timing_type != "combinational":
            raise VerilogError(f"{where}: timing_type {timing_type} is not modelled")
        when = timing.get("when")
        state = expression = None
        if when is not None:
            expression = parse_function(text(when), f"{where} when")
            state = condition(expression, f"{where} when", text(when))
            for symbol in sorted(expression.free_symbols, key=lambda symbol: symbol.name):
                if symbol.name not in rules["inputs"]:
                    raise VerilogError(f"{where} when {text(when)!r}: {symbol.name} is not a data input of the cell")
                if symbol.name in related:
                    raise VerilogError(f"{where} when {text(when)!r}: {symbol.name} is the arc's own related pin")

        for pin in related:
            arc = f"{where} arc {pin} -> {output}" + (f" when {text(when)}" if when is not None else "")
            if pin not in ports or pin == output:
                raise VerilogError(f"{arc}: {pin} is not an input of the cell")
            if (pin, state) in seen:
                raise VerilogError(f"{arc}: arc appears twice")
            seen.add((pin, state))
            delays = [reference_entry(read_table(liberty, timing, kind, arc), reference,
                                      liberty["units"], arc)
                      for kind in ("cell_rise", "cell_fall")]
            paths.append({"from": pin, "state": state, "when": expression, "delays": delays})

    # Pins that only select among arcs, named in their when, need no arc of their own.
    timed = {path["from"] for path in paths}
    selecting = {symbol.name for path in paths if path["when"] is not None for symbol in path["when"].free_symbols}
    untimed = [pin for pin in rules["inputs"] if pin not in timed and pin not in selecting]
    if untimed:
        raise VerilogError(f"{where}: no arc from {', '.join(untimed)} to {output}")
    check_conditions(function, paths, rules["inputs"], where)

    netlist = Netlist()
    value = netlist.signal(function)
    return {
        "name": name,
        "ports": ports,
        "output": output,
        "mode_pin": mode_pin,
        "level": rules["level"],
        "function": text(function_text),
        "netlist": netlist,
        "value": value,
        "paths": paths,
    }


def format_model(model, source):
    name = model["name"]
    output = model["output"]
    mode_pin = model["mode_pin"]
    level = model["level"]
    gate = f"{name}_static"
    inputs = [port for port in model["ports"] if port != output]
    netlist = model["netlist"]

    # 1 fs precision keeps six decimals of a ns delay, where the kit's 10 ps would
    # round 0.0966 to 0.10 in simulation
    lines = [
        f"// Generated by cotter/verilog.py from {source}",
        "`timescale 1ns/1fs",
        "",
        f"// {output} follows its function while {mode_pin} = {level}, and is x otherwise",
        f"primitive {gate} ({output}, value, {mode_pin});",
        f"\toutput {output};",
        f"\tinput value, {mode_pin};",
        "\ttable",
        f"\t//  value {mode_pin} : {output}",
        f"\t\t0 {level} : 0;",
        f"\t\t1 {level} : 1;",
        "\tendtable",
        "endprimitive",
        "",
        "`celldefine",
        f"module {name} ({', '.join(model['ports'])});",
        "",
        f"\toutput {output};",
        f"\tinput {', '.join(inputs)};",
        "",
        f"\t// Function: {output} = {model['function']}",
    ]
    if netlist.wires:
        lines.append(f"\twire {', '.join(netlist.wires)};")
    lines += [f"\t{line}" for line in netlist.lines]
    lines += [
        "",
        "\t// Static mode",
        f"\t{gate} mode_gate ({output}, {model['value']}, {mode_pin});",
        "",
        "\t// Timing",
        "\tspecify",
    ]
    for path in model["paths"]:
        (rise, rise_comment), (fall, fall_comment) = path["delays"]
        indent = "\t\t"
        if path["state"] is not None:
            lines.append(f"\t\tif ({path['state']})")
            indent = "\t\t\t"
        lines += [
            f"{indent}({path['from']} => {output}) = (",
            f"{indent}\t{rise},  // {rise_comment}",
            f"{indent}\t{fall}   // {fall_comment}",
            f"{indent});",
        ]
    lines += [
        "\tendspecify",
        "",
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cotter.verilog", description=__doc__)
    parser.add_argument("--lib", required=True, help="typical Liberty file")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    parser.add_argument("--cells", default="rules/dml_cells.toml")
    parser.add_argument("--char", default="rules/char.toml")
    parser.add_argument("--cdl", default="cdl", help="folder of CELL.cdl")
    parser.add_argument("--cell", action="append", help="write only this cell (repeatable)")
    args = parser.parse_args(argv)

    try:
        cells = read_cells(args.cells)
        if args.cell:
            unknown = [name for name in args.cell if name not in cells]
            if unknown:
                raise VerilogError(f"{', '.join(unknown)} not described in {args.cells}")
            cells = {name: cells[name] for name in args.cell}
        reference = read_reference(args.char)
        liberty = read_liberty(args.lib)
        models = []
        for name, rules in cells.items():
            ports = read_subckt_ports(Path(args.cdl) / f"{name}.cdl", name)
            models.append(cell_model(liberty, name, rules, reference, ports))
    except VerilogError as error:
        print(f"cotter.verilog: error: {error}", file=sys.stderr)
        return 1

    # every model is built before any file is written, so a failure leaves no partial set
    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for model in models:
            (out / f"{model['name']}.v").write_text(format_model(model, args.lib))
    except OSError as error:
        print(f"cotter.verilog: error: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
