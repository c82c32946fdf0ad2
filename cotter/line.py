"""Delays of a delay line summed from the library's Liberty at its reference point: the worked example
of doc/design.rst, and what the gate-level models give. The routed block's own figures come from
cotter/linesheet.

A line is a list of stages, each a cell with its inputs tied together, as blocks/dml_line16/line.toml
writes it. An edge at the line's input passes every stage in turn; each stage adds its arc's delay
at the Liberty's reference point (rules/char.toml), and an inverting stage turns the edge over.
Where a stage has several tied inputs, their arcs start together, and the stage adds the shortest
of them, which is the delay a Verilog simulator gives for simultaneous path inputs.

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


def arc(library, cell, pin, edge, point):
    """(output edge, delay in ns) of cell for an edge at input pin, at the table entry point."""
    groups = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if not groups:
        raise LineError(f"the Liberty has no cell {cell}")
    timings = [timing for output in groups[0].get_groups("pin") for timing in output.get_groups("timing")
               if text(timing["related_pin"]) == pin]
    if len(timings) != 1:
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


def line_delay(library, line, edge, point):
    """Delay in ns from an edge at the line's input to the output's edge, and that edge."""
    total = 0.0
    for cell, inputs in line:
        arcs = [arc(library, cell, pin, edge, point) for pin in inputs]
        if len({out for out, _ in arcs}) != 1:
            raise LineError(f"{cell}: its tied inputs {', '.join(inputs)} do not share a sense")
        edge = arcs[0][0]
        total += min(delay for _, delay in arcs)
    return total, edge


def line_figures(library, line, point):
    """{"rise": ns, "fall": ns, "min_high_pulse": ns}: delays for each input edge, and the minimum high
    pulse width. The line must not invert."""
    rise, rise_out = line_delay(library, line, "rise", point)
    fall, fall_out = line_delay(library, line, "fall", point)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--line", required=True, help="the line's stages (TOML)")
    parser.add_argument("--lib", required=True, action="append", help="a Liberty file; may repeat")
    args = parser.parse_args(argv)
    try:
        line = read_line(args.line)
        point = reference_point()
        print(f"{args.line}: {len(line)} stages, Liberty entry [{point[0]}][{point[1]}]")
        print(f"{'library':<28} {'rise ns':>10} {'fall ns':>10} {'rise less fall ns':>18}")
        for path in args.lib:
            figures = line_figures(read_liberty(path), line, point)
            print(f"{Path(path).stem:<28} {figures['rise']:>10.4f} {figures['fall']:>10.4f} "
                  f"{figures['min_high_pulse']:>18.4f}")
    except LineError as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
