"""Delays of a delay line summed from the library's Liberty at its reference point: the worked example
of doc/design.rst, and what the gate-level models give. The routed block's own figures come from
cotter/linesheet.

A line is a list of stages, each a cell with its inputs tied together, as blocks/dml_line16/line.toml
writes it. An edge at the line's input passes every stage in turn; each stage adds its arc's delay
at the Liberty's reference point (rules/char.toml), and an inverting stage turns the edge over.
Where a stage has several tied inputs, their arcs start together, and the stage adds the shortest
of them, which is the delay a Verilog simulator gives for simultaneous path inputs. A cell whose arcs
depend on a state of other pins (Liberty's `when`, as dml_pdly2's select pins) takes the arc of the
state that the line is given.

A high pulse at the input comes out narrower by the rising delay less the falling delay; in the
models that difference is the narrowest pulse that can pass (min_high_pulse).

    python -m cotter.line --line blocks/dml_line16/line.toml --lib lib/dml_typ_1p20V_25C.lib
"""

import argparse
import re
import sys
from pathlib import Path

from cotter import files
from cotter.files import text

ROOT = Path(__file__).resolve().parents[1]
SENSES = {"positive_unate": 1, "negative_unate": -1}
FLIP = {"rise": "fall", "fall": "rise"}


class LineError(Exception):
    pass


def load_toml(path, what):
    return files.load_toml(path, what, LineError)


def read_line(path):
    """[(cell, inputs)] of the line in path, one entry for each stage, entry first."""
    stages = load_toml(path, "line").get("stage")
    if not stages:
        raise LineError(f"{path}: no [[stage]] entries")
    line = []
    for number, stage in enumerate(stages, 1):
        try:
            cell, inputs, count = stage["cell"], stage["inputs"], stage.get("count", 1)
        except KeyError as error:
            raise LineError(f"{path}: stage {number} has no {error.args[0]}")
        if not inputs or not isinstance(count, int) or count < 1:
            raise LineError(f"{path}: stage {number} needs inputs and a count of 1 or more")
        line += [(cell, tuple(inputs))] * count
    return line


def read_liberty(path):
    return files.read_liberty(path, LineError)


def reference_point(path=ROOT / "rules" / "char.toml"):
    """(slew index, load index) of the reference point."""
    reference = files.read_reference(path, LineError)
    return reference["slew"], reference["load"]


WHEN_TERM = re.compile(r"\s*(!?)\s*([A-Za-z_]\w*)\s*")


def holds(condition, state, where):
    """Whether a Liberty `when` of the form !S1&S0 holds in state {pin: level}."""
    for term in condition.split("&"):
        found = WHEN_TERM.fullmatch(term)
        if not found:
            raise LineError(f"{where}: cannot read the condition '{condition}'")
        negated, pin = found.groups()
        if pin not in state:
            raise LineError(f"{where}: the arc depends on {pin}, and the line gives it no level")
        if state[pin] != (0 if negated else 1):
            return False
    return True


def arc(library, cell, pin, edge, point, state=None):
    """(output edge, delay in ns) of cell for an edge at input pin, at the table entry point. Where the cell has
    one arc for each state of other pins, state {pin: level} picks it."""
    groups = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if not groups:
        raise LineError(f"the Liberty has no cell {cell}")
    timings = [timing for output in groups[0].get_groups("pin") for timing in output.get_groups("timing")
               if text(timing["related_pin"]) == pin]
    conditioned = [timing for timing in timings if timing.get("when") is not None]
    if conditioned:
        if len(conditioned) != len(timings):
            raise LineError(f"{cell}: some timing groups from {pin} have a when and some do not")
        timings = [timing for timing in timings if holds(text(timing.get("when")), state or {}, f"{cell} arc from {pin}")]
        if len(timings) != 1:
            raise LineError(f"{cell}: {len(timings)} timing groups from {pin} hold in state {state}, one expected")
    elif len(timings) != 1:
        raise LineError(f"{cell}: {len(timings)} timing groups from {pin}, one expected")
    sense = SENSES.get(text(timings[0]["timing_sense"]))
    if sense is None:
        raise LineError(f"{cell}: the arc from {pin} is not unate")
    out = edge if sense > 0 else FLIP[edge]
    tables = timings[0].get_groups(f"cell_{out}")
    if len(tables) != 1:
        raise LineError(f"{cell}: no cell_{out} table from {pin}")
    values = tables[0].get_array("values")
    row, column = point
    if row >= len(values) or column >= len(values[row]):
        raise LineError(f"{cell}: cell_{out} from {pin} has no entry [{row}][{column}]")
    return out, float(values[row][column])


def line_delay(library, line, edge, point, state=None):
    """Delay in ns from an edge at the line's input to the output's edge, and that edge."""
    total = 0.0
    for cell, inputs in line:
        arcs = [arc(library, cell, pin, edge, point, state) for pin in inputs]
        if len({out for out, _ in arcs}) != 1:
            raise LineError(f"{cell}: its tied inputs {', '.join(inputs)} do not share a sense")
        edge = arcs[0][0]
        total += min(delay for _, delay in arcs)
    return total, edge


def line_figures(library, line, point, state=None):
    """{"rise": ns, "fall": ns, "min_high_pulse": ns}: delays for each input edge, and the minimum high
    pulse width, with the select pins at state {pin: level}. The line must not invert."""
    rise, rise_out = line_delay(library, line, "rise", point, state)
    fall, fall_out = line_delay(library, line, "fall", point, state)
    if (rise_out, fall_out) != ("rise", "fall"):
        raise LineError("the line inverts; its high pulse comes out low")
    return {"rise": rise, "fall": fall, "min_high_pulse": rise - fall}


COMMENTS = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", re.S)
INSTANCE = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w*)\s*\)")
KEYWORDS = {"input", "output", "inout", "wire", "reg", "assign", "module", "endmodule"}


def netlist_instances(path, module):
    """{instance: (cell, {pin: net})} of module in the structural Verilog file path, whose instances
    connect by name."""
    try:
        source = COMMENTS.sub("", Path(path).read_text())
    except OSError as error:
        raise LineError(f"cannot read netlist {path}: {error.strerror}")
    bodies = [body for name, _, body in MODULE.findall(source) if name == module]
    if len(bodies) != 1:
        raise LineError(f"{path}: {len(bodies)} modules named {module}, one expected")
    instances = {}
    for statement in bodies[0].split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in KEYWORDS:
            continue
        found = INSTANCE.match(statement)
        if not found:
            raise LineError(f"{path}: cannot read the statement '{statement[:60]}'")
        cell, name, pins = found.groups()
        if name in instances:
            raise LineError(f"{path}: instance {name} appears twice")
        connections = CONNECTION.findall(pins)
        if len(connections) != pins.count("."):
            raise LineError(f"{path}: cannot read the pins of {name}")
        instances[name] = (cell, dict(connections))
    return instances


def read_state(words):
    """{pin: level} from words such as S1=1."""
    state = {}
    for word in words:
        pin, equals, level = word.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", pin) or level not in ("0", "1") or pin in state:
            raise LineError(f"cannot read the state '{word}': give each pin once, as PIN=0 or PIN=1")
        state[pin] = int(level)
    return state


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--line", required=True, help="the line's stages (TOML)")
    parser.add_argument("--lib", required=True, action="append", help="a Liberty file; may repeat")
    parser.add_argument("--state", action="append", default=[], metavar="PIN=LEVEL",
                        help="level of a select pin, such as S1=1; may repeat")
    args = parser.parse_args(argv)
    try:
        state = read_state(args.state)
        line = read_line(args.line)
        point = reference_point()
        print(f"{args.line}: {len(line)} stages, Liberty entry [{point[0]}][{point[1]}]"
              + "".join(f", {pin} = {level}" for pin, level in state.items()))
        print(f"{'library':<28} {'rise ns':>10} {'fall ns':>10} {'rise less fall ns':>18}")
        for path in args.lib:
            figures = line_figures(read_liberty(path), line, point, state)
            print(f"{Path(path).stem:<28} {figures['rise']:>10.4f} {figures['fall']:>10.4f} "
                  f"{figures['min_high_pulse']:>18.4f}")
    except LineError as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
