"""The built Verilog models against the built typical Liberty and rules/dml_cells.toml."""

import itertools
import re
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter.char.logic import Function  # noqa: E402

VERILOG = ROOT / "build" / "verilog"
LIBERTY = ROOT / "build" / "lib" / "dml_typ_1p20V_25C.lib"

with open(ROOT / "rules" / "dml_cells.toml", "rb") as handle:
    CELLS = tomllib.load(handle)
with open(ROOT / "rules" / "char.toml", "rb") as handle:
    REFERENCE = tomllib.load(handle)["reference"]

DELAY = re.compile(r"(?:if \(([^\n]*)\)\s*)?\((\w+) => (\w+)\) = \(\s*([0-9.]+),\s*// cell_rise\[(\d+)\]\[(\d+)\][^\n]*\n"
                   r"\s*([0-9.]+)\s*// cell_fall\[(\d+)\]\[(\d+)\]")


def model(cell):
    path = VERILOG / f"{cell}.v"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


def simulate(tmp_path, cell, body, prints=()):
    """Runs the model of cell under body, the lines of a testbench's initial block; returns the
    words of each line it prints that starts with y."""
    entry = CELLS[cell]
    pins = [*entry["inputs"], entry["mode_pin"]]
    lines = ["`timescale 1ns/1fs", "module bench;",
             f"\treg {', '.join(pin.lower() for pin in pins)};", "\twire y;",
             f"\t{cell} dut ({', '.join(f'.{pin}({pin.lower()})' for pin in pins)}, .{entry['output']}(y));",
             *prints, "\tinitial begin", *body, "\t\t$finish;", "\tend", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    binary = tmp_path / "bench.vvp"
    built = subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(bench), str(model(cell))],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("y ")]


def gate_level(tmp_path, cell, rows):
    """Drive the model with rows of {pin: value} 1 ns apart; returns the output seen 0.9 ns after each."""
    body = []
    for row in rows:
        body += [f"\t\t{pin.lower()} = 1'b{value};" for pin, value in row.items()]
        body += ["\t\t#0.9 $display(\"y %b\", y);", "\t\t#0.1;"]
    seen = [words[0] for words in simulate(tmp_path, cell, body)]
    assert len(seen) == len(rows), seen
    return seen


@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("mode", ["wrong", "x", "z"])
def test_output_is_unknown_off_the_static_level(tmp_path, cell, mode):
    entry = CELLS[cell]
    value = {"wrong": str(1 - entry["level"]), "x": "x", "z": "z"}[mode]
    rows = [{**dict(zip(entry["inputs"], values)), entry["mode_pin"]: value}
            for values in itertools.product((0, 1), repeat=len(entry["inputs"]))]
    assert gate_level(tmp_path, cell, rows) == ["x"] * len(rows)


def liberty_state(when):
    """The pin levels of a Liberty when such as !S1&S0, as frozenset of (pin, level); None for no when."""
    if when is None:
        return None
    levels = {}
    for term in when.split("&"):
        term = term.strip()
        assert re.fullmatch(r"!?\w+", term), f"cannot read when {when!r}"
        levels[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return frozenset(levels.items())


def verilog_state(condition):
    """The pin levels of a specify condition such as S1 == 1'b0 && S0 == 1'b1, as liberty_state gives them."""
    if not condition:
        return None
    levels = {}
    for term in condition.split("&&"):
        found = re.fullmatch(r"\s*(\w+) == 1'b([01])\s*", term)
        assert found, f"cannot read condition {condition!r}"
        levels[found[1]] = int(found[2])
    return frozenset(levels.items())


def delay_tables(cell):
    """{(related pin, state of its when or None, cell_rise or cell_fall): values} of cell in the built typical Liberty."""
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing; run make first")
    library = parse_liberty(LIBERTY.read_text())
    groups = [group for group in library.get_groups("cell") if group.args[0] == cell]
    if len(groups) != 1:
        pytest.fail(f"{LIBERTY} holds {len(groups)} cells named {cell}, one expected")
    tables = {}
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = timing["when"]
            state = liberty_state(None if when is None else str(when.value))
            for kind in ("cell_rise", "cell_fall"):
                key = str(timing["related_pin"].value), state, kind
                assert key not in tables, f"{cell}: two arcs {key}"
                tables[key] = timing.get_groups(kind)[0].get_array("values")
    return tables


def arc_pins(cell):
    """The inputs with an arc: those that do not only select among the arcs of the others."""
    return [pin for pin in CELLS[cell]["inputs"] if pin not in CELLS[cell].get("when", [])]


def select_states(cell):
    """Every state of the cell's when pins, as liberty_state gives them, in binary order (first pin most significant);
    [None] for a cell without when."""
    pins = CELLS[cell].get("when", [])
    if not pins:
        return [None]
    return [frozenset(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_specify_delays_are_the_named_liberty_entries(cell):
    tables = delay_tables(cell)

    paths = DELAY.findall(model(cell).read_text())
    found = sorted((path[1], sorted(verilog_state(path[0]) or ())) for path in paths)
    assert found == sorted((pin, sorted(state or ())) for pin in arc_pins(cell) for state in select_states(cell))
    for condition, related, output, rise, rise_i, rise_j, fall, fall_i, fall_j in paths:
        assert output == CELLS[cell]["output"]
        state = verilog_state(condition)
        reference = (REFERENCE["slew_index"], REFERENCE["load_index"])
        assert (int(rise_i), int(rise_j)) == reference and (int(fall_i), int(fall_j)) == reference
        assert float(rise) == tables[related, state, "cell_rise"][reference[0]][reference[1]]
        assert float(fall) == tables[related, state, "cell_fall"][reference[0]][reference[1]]


def output_events(tmp_path, cell, held, pin):
    """Output changes, (time in ns, value), with held on the other pins and pin raised at 10 ns and
    lowered at 20 ns."""
    entry = CELLS[cell]
    levels = held | {entry["mode_pin"]: entry["level"], pin: 0}
    body = [f"\t\t{name.lower()} = 1'b{level};" for name, level in levels.items()]
    body += [f"\t\t#10 {pin.lower()} = 1'b1;", f"\t\t#10 {pin.lower()} = 1'b0;", "\t\t#10;"]
    prints = ['\talways @(y) $display("y %0.6f %b", $realtime, y);']
    events = [(Decimal(time), value) for time, value in simulate(tmp_path, cell, body, prints)]
    return [event for event in events if event[0] >= 5]


@pytest.mark.parametrize("cell, pin", [(cell, pin) for cell in sorted(CELLS) for pin in arc_pins(cell)])
def test_output_follows_each_input_after_the_liberty_delay(tmp_path, cell, pin):
    entry = CELLS[cell]
    function = Function(entry["function"], entry["inputs"])
    states = function.side_states(pin)
    assert states, f"{cell}: {pin} has no arc"
    held, sense = states[0]
    tables = delay_tables(cell)
    row, column = REFERENCE["slew_index"], REFERENCE["load_index"]
    selected = frozenset((name, held[name]) for name in entry["when"]) if entry.get("when") else None

    def delay(kind):
        return Decimal(str(float(tables[pin, selected, kind][row][column])))

    if sense > 0:
        expected = [(10 + delay("cell_rise"), "1"), (20 + delay("cell_fall"), "0")]
    else:
        expected = [(10 + delay("cell_fall"), "0"), (20 + delay("cell_rise"), "1")]
    seen = output_events(tmp_path, cell, held, pin)
    assert [value for _, value in seen] == [value for _, value in expected]
    # the simulator rounds each delay to its 1 fs resolution
    for (time, _), (want, _) in zip(seen, expected):
        assert abs(time - want) <= Decimal("0.000001"), f"{cell}: {pin} gives {time} ns, the Liberty {want} ns"


def test_pdly2_delay_follows_each_select_state(tmp_path):
    """X follows A in each state of S1 S0 after that state's own Liberty delays, which must differ between
    states, so that a model that mixes up the states is caught."""
    cell = "dml_pdly2"
    if cell not in CELLS:
        pytest.fail(f"{cell} is not described in rules/dml_cells.toml")
    entry = CELLS[cell]
    assert entry.get("when"), f"{cell}: no when pins in rules/dml_cells.toml"
    tables = delay_tables(cell)
    row, column = REFERENCE["slew_index"], REFERENCE["load_index"]
    states = select_states(cell)

    def delay(state, kind):
        key = "A", state, kind
        assert key in tables, f"{cell}: no arc from A when {dict(state)} in {LIBERTY}"
        return Decimal(str(float(tables[key][row][column])))

    for kind in ("cell_rise", "cell_fall"):
        delays = [delay(state, kind) for state in states]
        assert len(set(delays)) == len(delays), f"{cell}: {kind} {delays} ns do not tell the select states apart"

    # each state: select, then A up and down, 10 ns apart
    levels = {entry["mode_pin"]: entry["level"], "A": 0} | {pin: 0 for pin in entry["when"]}
    body = [f"\t\t{name.lower()} = 1'b{level};" for name, level in levels.items()]
    expected = []
    for number, state in enumerate(states):
        start = 30 * number
        select = " ".join(f"{pin.lower()} = 1'b{level};" for pin, level in sorted(state))
        body += [f"\t\t#10 {select}", "\t\t#10 a = 1'b1;", "\t\t#10 a = 1'b0;"]
        expected += [(start + 20 + delay(state, "cell_rise"), "1"), (start + 30 + delay(state, "cell_fall"), "0")]
    body.append("\t\t#10;")
    prints = ['\talways @(y) $display("y %0.6f %b", $realtime, y);']
    seen = [(Decimal(time), value) for time, value in simulate(tmp_path, cell, body, prints)]
    seen = [event for event in seen if event[0] >= 5]
    assert [value for _, value in seen] == [value for _, value in expected]
    # the simulator rounds each delay to its 1 fs resolution
    for (time, _), (want, _), state in zip(seen, expected, [state for state in states for _ in range(2)]):
        assert abs(time - want) <= Decimal("0.000001"), f"{cell}: with {dict(state)} X moves at {time} ns, the Liberty at {want} ns"
