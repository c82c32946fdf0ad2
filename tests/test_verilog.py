"""Tests of cotter/verilog.py on a small Liberty of ours."""

import contextlib
import importlib.util
import io
import re
import shutil
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter import verilog  # noqa: E402

CASES = ROOT / "tests" / "cases" / "verilog"
CELLS = CASES / "cells.toml"
TESTBENCH = CASES / "testbench.v"
CHAR = ROOT / "rules" / "char.toml"

spec = importlib.util.spec_from_file_location("make_liberty", CASES / "make_liberty.py")
make_liberty = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_liberty)

with open(CHAR, "rb") as handle:
    REFERENCE = tomllib.load(handle)["reference"]

# cell -> mode pin, static level, non-controlling input level
BENCH = {
    "dml_nor2a": ("CLK", 1, 0),
    "dml_nand2b": ("CLKB", 0, 1),
}

PATH = re.compile(r"^\s*\((\w+) => (\w+)\) = \($")
DELAY = re.compile(r"^\s*([0-9.]+),?\s+// (cell_rise|cell_fall)\[(\d+)\]\[(\d+)\], (\S+) (ns|pF), (\S+) (ns|pF)$")


def verilog_arguments(liberty, out, cdl=ROOT / "cdl", cells=CELLS, char=CHAR, only=()):
    return (["--lib", str(liberty), "--out", str(out), "--cells", str(cells), "--char", str(char), "--cdl", str(cdl)]
            + [word for cell in only for word in ("--cell", cell)])


def run_verilog(tmp_path, liberty, cdl=ROOT / "cdl", cells=CELLS, char=CHAR, only=()):
    """cotter.verilog's main() in this process, with the arguments of its command line; a new interpreter for
    each call would spend most of the test in imports. test_command_line runs the command itself."""
    out = tmp_path / "verilog"
    arguments = verilog_arguments(liberty, out, cdl, cells, char, only)
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            status = verilog.main(arguments)
        except SystemExit as stop:
            status = stop.code
    return subprocess.CompletedProcess(arguments, status, stdout.getvalue(), stderr.getvalue()), out


def write_liberty(tmp_path, **options):
    path = tmp_path / "dml_typ_1p20V_25C.lib"
    path.write_text(make_liberty.liberty_text(**options))
    return path


def models(tmp_path, **options):
    liberty = write_liberty(tmp_path, **options)
    result, out = run_verilog(tmp_path, liberty)
    assert result.returncode == 0, result.stderr
    return liberty, out


def specify_paths(model_text):
    """(from, to, condition) -> {table: (delay, i, j, index 1 value, index 2 value)}"""
    lines = model_text.splitlines()
    paths = {}
    for number, line in enumerate(lines):
        match = PATH.match(line)
        if not match:
            continue
        previous = lines[number - 1].strip()
        state = previous[4:-1] if previous.startswith("if (") else None
        entries = {}
        # Verilog takes the rise delay first
        for kind, delay_line in zip(("cell_rise", "cell_fall"), lines[number + 1:number + 3]):
            delay = DELAY.match(delay_line)
            assert delay and delay.group(2) == kind, delay_line
            entries[delay.group(2)] = (delay.group(1), int(delay.group(3)), int(delay.group(4)),
                                       delay.group(5), delay.group(7))
        paths[(match.group(1), match.group(2), state)] = entries
    return paths


def liberty_tables(liberty):
    """cell -> related pin -> table -> (index_1, index_2, values), all as floats."""
    library = parse_liberty(Path(liberty).read_text())
    tables = {}
    for cell in library.get_groups("cell"):
        arcs = tables.setdefault(cell.args[0], {})
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"].value)
                for kind in ("cell_rise", "cell_fall"):
                    table = timing.get_groups(kind)[0]
                    arcs.setdefault(related, {})[kind] = (
                        table.get_array("index_1")[0], table.get_array("index_2")[0],
                        table.get_array("values"))
    return tables


def reference_delay(tables, cell, pin, kind):
    """Delay at the reference point, read straight from the Liberty text."""
    _, _, values = tables[cell][pin][kind]
    return values[REFERENCE["slew_index"]][REFERENCE["load_index"]]


# specify block

def test_delays_equal_the_named_liberty_entries(tmp_path):
    liberty, out = models(tmp_path)
    tables = liberty_tables(liberty)

    for cell in BENCH:
        paths = specify_paths((out / f"{cell}.v").read_text())
        assert sorted(paths) == [("A", "Y", None), ("B", "Y", None)]
        for (pin, _, _), entries in paths.items():
            assert sorted(entries) == ["cell_fall", "cell_rise"]
            for kind, (delay, first, second, slew, load) in entries.items():
                index_1, index_2, values = tables[cell][pin][kind]
                assert (first, second) == (REFERENCE["slew_index"], REFERENCE["load_index"])
                assert float(delay) == values[first][second]
                assert float(slew) == index_1[first]
                assert float(load) == index_2[second]


def test_delays_keep_the_liberty_digits(tmp_path):
    liberty, out = models(tmp_path)
    text = liberty.read_text()
    for cell in BENCH:
        for entries in specify_paths((out / f"{cell}.v").read_text()).values():
            for delay, *_ in entries.values():
                assert re.search(rf"[ \"]{re.escape(delay)}[,\"]", text), delay
                assert len(delay.split(".")[1]) == 6


def test_table_order_does_not_matter(tmp_path):
    # the same entries indexed load first must give the same delays
    for name in ("usual", "swapped"):
        (tmp_path / name).mkdir()
    _, out = models(tmp_path / "usual")
    _, swapped_out = models(tmp_path / "swapped", swapped=True)
    for cell in BENCH:
        usual = specify_paths((out / f"{cell}.v").read_text())
        swapped = specify_paths((swapped_out / f"{cell}.v").read_text())
        for key, entries in usual.items():
            for kind, (delay, first, second, slew, load) in entries.items():
                other = swapped[key][kind]
                assert other[0] == delay
                assert other[1:] == (second, first, load, slew)


def test_state_dependent_arc(tmp_path):
    _, out = models(tmp_path, when={("dml_nor2a", "A"): "!B"})
    paths = specify_paths((out / "dml_nor2a.v").read_text())
    assert sorted(paths) == [("A", "Y", "B == 1'b0"), ("B", "Y", None)]


# a cell with one arc for each select state

SELECT_CELLS = CASES / "select_cells.toml"
SELECT_PATHS = {"!S1&!S0": "S1 == 1'b0 && S0 == 1'b0", "!S1&S0": "S1 == 1'b0 && S0 == 1'b1",
                "S1&!S0": "S1 == 1'b1 && S0 == 1'b0", "S1&S0": "S1 == 1'b1 && S0 == 1'b1"}


def select_models(tmp_path, select=tuple(make_liberty.SELECT)):
    """cotter.verilog on dml_pdly2 of make_liberty.py, with the when of each arc from select."""
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    (cdl / "dml_pdly2.cdl").write_text(".SUBCKT dml_pdly2 X A S0 S1 CLK VDD VSS\n.ENDS\n")
    liberty = write_liberty(tmp_path, cells=[], select=list(select))
    result, out = run_verilog(tmp_path, liberty, cdl=cdl, cells=SELECT_CELLS)
    return liberty, result, out


def when_tables(liberty):
    """when -> table -> values of the arcs from A of dml_pdly2."""
    cell = next(cell for cell in parse_liberty(Path(liberty).read_text()).get_groups("cell") if cell.args[0] == "dml_pdly2")
    output = next(pin for pin in cell.get_groups("pin") if pin.args[0] == "X")
    return {str(timing["when"].value): {kind: timing.get_groups(kind)[0].get_array("values") for kind in ("cell_rise", "cell_fall")}
            for timing in output.get_groups("timing")}


def test_select_cell_has_one_path_for_each_state(tmp_path):
    liberty, result, out = select_models(tmp_path)
    assert result.returncode == 0, result.stderr
    paths = specify_paths((out / "dml_pdly2.v").read_text())
    assert sorted(paths) == sorted(("A", "X", state) for state in SELECT_PATHS.values())
    tables = when_tables(liberty)
    for when, state in SELECT_PATHS.items():
        for kind, (delay, first, second, _, _) in paths["A", "X", state].items():
            assert (first, second) == (REFERENCE["slew_index"], REFERENCE["load_index"])
            assert float(delay) == tables[when][kind][first][second]


def test_select_pins_are_inputs_outside_the_function(tmp_path):
    _, result, out = select_models(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (out / "dml_pdly2.v").read_text()
    assert "module dml_pdly2 (X, A, S0, S1, CLK);" in text and "\tinput A, S0, S1, CLK;" in text
    assert "\tdml_pdly2_static mode_gate (X, A, CLK);" in text


def select_events(tmp_path, out):
    """Output changes of the model with A raised and lowered in each select state, S = 0 to 3, 30 ns apart."""
    lines = ["`timescale 1ns/1fs", "module bench;", "\treg a, s0, s1, clk;", "\twire x;",
             "\tdml_pdly2 dut (.X(x), .A(a), .S0(s0), .S1(s1), .CLK(clk));",
             '\talways @(x) $display("x %0.6f %b", $realtime, x);', "\tinitial begin", "\t\tclk = 1; a = 0; s0 = 0; s1 = 0;"]
    for select in range(4):
        lines += [f"\t\t#10 s0 = {select % 2}; s1 = {select // 2};", "\t\t#10 a = 1;", "\t\t#10 a = 0;"]
    lines += ["\t\t#10 $finish;", "\tend", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    binary = tmp_path / "bench.vvp"
    built = subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(bench), str(out / "dml_pdly2.v")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return [(Decimal(words[1]), words[2]) for words in (line.split() for line in run.stdout.splitlines()) if words[:1] == ["x"]]


def test_gate_level_delay_follows_the_select_state(tmp_path):
    liberty, result, out = select_models(tmp_path)
    assert result.returncode == 0, result.stderr
    tables = when_tables(liberty)
    row, column = REFERENCE["slew_index"], REFERENCE["load_index"]
    expected = []
    for select, when in enumerate(make_liberty.SELECT):
        start = 30 * select + 20
        expected += [(start + Decimal(f"{tables[when]['cell_rise'][row][column]:.6f}"), "1"),
                     (start + 10 + Decimal(f"{tables[when]['cell_fall'][row][column]:.6f}"), "0")]
    assert [event for event in select_events(tmp_path, out) if event[0] >= 5] == expected


@pytest.mark.parametrize("select, message", [
    (make_liberty.SELECT[:3], "arc A: no arc holds at S0=1 S1=1, where A moves the output"),
    (["!S1", *make_liberty.SELECT[1:]], "arc A: 2 arcs hold at S0=1 S1=0"),
    ([None, *make_liberty.SELECT], "arc A: an arc with a when and one without"),
    (["!S1&!CLK", *make_liberty.SELECT[1:]], "when '!S1&!CLK': CLK is not a data input of the cell"),
    (["!S1&!S2", *make_liberty.SELECT[1:]], "when '!S1&!S2': S2 is not a data input of the cell"),
    (["!S1&!S0&A", *make_liberty.SELECT[1:]], "when '!S1&!S0&A': A is the arc's own related pin"),
    (["!S1", "S1"], "no arc from S0 to X"),
], ids=["state_missing", "states_overlap", "unconditional_beside", "mode_pin", "unknown_pin", "related_pin", "pin_unused"])
def test_broken_select_arcs_fail(tmp_path, select, message):
    liberty, result, out = select_models(tmp_path, select)
    assert_error(result, out, f"{liberty}: cell dml_pdly2")
    assert message in result.stderr, result.stderr


# model text

def test_header_and_ports(tmp_path):
    liberty, out = models(tmp_path)
    for cell in BENCH:
        lines = (out / f"{cell}.v").read_text().splitlines()
        assert lines[0].startswith("// ")
        assert "generated by cotter/verilog.py" in lines[0].lower()
        assert str(liberty) in lines[0]
        assert "`celldefine" in lines and "`endcelldefine" in lines
        assert any(line.startswith("`timescale 1ns/") for line in lines)
    text = (out / "dml_nor2a.v").read_text()
    assert "module dml_nor2a (Y, A, B, CLK);" in text
    assert "module dml_nand2b (Y, A, B, CLKB);" in (out / "dml_nand2b.v").read_text()


def test_ports_follow_the_schematic(tmp_path):
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    for cell in BENCH:
        shutil.copy(ROOT / "cdl" / f"{cell}.cdl", cdl)
    source = (cdl / "dml_nor2a.cdl").read_text()
    (cdl / "dml_nor2a.cdl").write_text(
        source.replace(".SUBCKT dml_nor2a Y A B CLK VDD VSS", ".SUBCKT dml_nor2a CLK B\n+ VDD A Y VSS"))
    result, out = run_verilog(tmp_path, write_liberty(tmp_path), cdl=cdl)
    assert result.returncode == 0, result.stderr
    assert "module dml_nor2a (CLK, B, A, Y);" in (out / "dml_nor2a.v").read_text()


def test_one_cell_only(tmp_path):
    # the other cell is missing from this Liberty, which only matters when it is asked for
    liberty = write_liberty(tmp_path, cells=["dml_nand2b"])
    result, out = run_verilog(tmp_path, liberty, only=["dml_nand2b"])
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == ["dml_nand2b.v"]

    result, _ = run_verilog(tmp_path, liberty, only=["dml_inv"])
    assert result.returncode != 0
    assert "dml_inv not described" in result.stderr


def test_command_line(tmp_path):
    """python -m cotter.verilog writes what main() writes, and exits non-zero on a failure."""
    liberty, out = models(tmp_path)
    command = [sys.executable, "-m", "cotter.verilog", *verilog_arguments(liberty, tmp_path / "command")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in BENCH:
        assert (tmp_path / "command" / f"{name}.v").read_text() == (out / f"{name}.v").read_text()
    command = [sys.executable, "-m", "cotter.verilog", *verilog_arguments(tmp_path / "absent.lib", tmp_path / "failed")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "cotter.verilog: error:" in done.stderr


def test_function_comes_from_liberty(tmp_path):
    _, out = models(tmp_path, functions={"dml_nor2a": "A ^ B'"})
    text = (out / "dml_nor2a.v").read_text()
    assert "xor (" in text and "not (" in text
    assert "or (" not in text.replace("xor (", "")


# gate-level simulation

def simulate(tmp_path, out, cell):
    mode_pin, level, quiet = BENCH[cell]
    binary = tmp_path / f"{cell}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-gspecify", f"-DCELL={cell}", f"-DMODE={mode_pin}", f"-DSTATIC={level}",
         f"-DQUIET={quiet}", "-o", str(binary), str(TESTBENCH), str(out / f"{cell}.v")],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    events = []
    for line in run.stdout.splitlines():
        words = line.split()
        if words and words[0] == "y":
            events.append((Decimal(words[1]), words[2]))
    return events


def expected_events(tables, cell):
    """Output changes from 5 ns on, for the stimulus of testbench.v."""
    _, _, quiet = BENCH[cell]
    idle = {"dml_nor2a": 1, "dml_nand2b": 0}[cell]
    moved = 1 - idle

    def delay(pin, value):
        kind = "cell_rise" if value == 1 else "cell_fall"
        return Decimal(f"{reference_delay(tables, cell, pin, kind):.6f}")

    events = []
    for start, pin in ((10, "A"), (30, "B")):
        events.append((start + delay(pin, moved), str(moved)))
        events.append((start + 10 + delay(pin, idle), str(idle)))
    # wrong level, X and Z on the mode pin, each restored 10 ns later
    for start in (50, 70, 90):
        events += [(Decimal(start), "x"), (Decimal(start + 10), str(idle))]
    events.append((Decimal(110), "x"))
    return events


@pytest.mark.parametrize("cell", sorted(BENCH))
def test_gate_level_delays_and_mode_pin(tmp_path, cell):
    liberty, out = models(tmp_path)
    tables = liberty_tables(liberty)
    events = simulate(tmp_path, out, cell)

    idle = {"dml_nor2a": "1", "dml_nand2b": "0"}[cell]
    assert [event for event in events if event[0] < 5][-1][1] == idle
    assert [event for event in events if event[0] >= 5] == expected_events(tables, cell)


def test_gate_level_state_dependent_arc(tmp_path):
    # A -> Y holds only while B = 0, which is the non-controlling level of dml_nor2a
    liberty, out = models(tmp_path, when={("dml_nor2a", "A"): "!B"})
    events = simulate(tmp_path, out, "dml_nor2a")
    assert [event for event in events if event[0] >= 5] == \
        expected_events(liberty_tables(liberty), "dml_nor2a")


# failures

def assert_error(result, out, message):
    """The run stopped with our own error line, not a traceback, and wrote no model."""
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    assert "cotter.verilog: error: " in result.stderr, result.stderr
    assert message in result.stderr, result.stderr
    assert not out.exists()


def assert_fails(tmp_path, message, **options):
    liberty = write_liberty(tmp_path, **options)
    result, out = run_verilog(tmp_path, liberty)
    assert_error(result, out, message)


@pytest.mark.parametrize("table", ["cell_fall", "cell_rise"])
@pytest.mark.parametrize("cell", sorted(BENCH))
def test_missing_table_fails(tmp_path, cell, table):
    assert_fails(tmp_path, f"no {table} table", drop=(cell, "B", table))


def test_missing_arc_fails(tmp_path):
    assert_fails(tmp_path, "no arc from A to Y", drop=("dml_nor2a", "A", "timing"))


def test_missing_liberty_fails(tmp_path):
    liberty = tmp_path / "absent.lib"
    result, out = run_verilog(tmp_path, liberty)
    assert_error(result, out, f"Liberty {liberty} not found")


def test_unreadable_liberty_fails(tmp_path):
    # a folder in place of the file, because root reads a file without read permission
    liberty = tmp_path / "dml_typ_1p20V_25C.lib"
    liberty.mkdir()
    result, out = run_verilog(tmp_path, liberty)
    assert_error(result, out, f"cannot read Liberty {liberty}: Is a directory")


def test_garbled_liberty_fails(tmp_path):
    liberty = tmp_path / "garbled.lib"
    liberty.write_text(make_liberty.liberty_text()[:-40])
    result, out = run_verilog(tmp_path, liberty)
    assert_error(result, out, f"cannot parse Liberty {liberty}: ")


@pytest.mark.parametrize("present", ["dml_nor2a", "dml_nand2b"])
def test_missing_cell_fails(tmp_path, present):
    missing = next(cell for cell in BENCH if cell != present)
    assert_fails(tmp_path, f"cell {missing} missing", cells=[present])


@pytest.mark.parametrize("number, key", [(1, "slew_index"), (2, "load_index")])
def test_index_length_limit(tmp_path, number, key):
    needed = REFERENCE[key] + 1
    inside = tmp_path / "inside"
    inside.mkdir()
    liberty = write_liberty(inside, short=("dml_nand2b", "A", number, needed))
    result, _ = run_verilog(inside, liberty)
    assert result.returncode == 0, result.stderr

    assert_fails(tmp_path, f"index_{number} has {needed - 1} entries",
                 short=("dml_nand2b", "A", number, needed - 1))


def test_garbled_function_fails(tmp_path):
    assert_fails(tmp_path, "cannot parse", functions={"dml_nand2b": "!(A &"})


def test_function_on_mode_pin_fails(tmp_path):
    assert_fails(tmp_path, "not data inputs", functions={"dml_nor2a": "!(A | CLK)"})


def test_wrong_time_unit_fails(tmp_path):
    liberty = tmp_path / "ps.lib"
    liberty.write_text(make_liberty.liberty_text().replace('"1ns"', '"1ps"'))
    result, _ = run_verilog(tmp_path, liberty)
    assert result.returncode != 0
    assert "time_unit" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("[thresholds]\ndelay_pct = 50\n", "[reference] missing"),
    ("[reference]\nslew_index = 1\nload_index = -2\n", "load_index must be a whole number"),
    ("[reference\n", "cannot parse characterisation set-up"),
])
def test_garbled_reference_fails(tmp_path, text, message):
    char = tmp_path / "char.toml"
    char.write_text(text)
    result, _ = run_verilog(tmp_path, write_liberty(tmp_path), char=char)
    assert result.returncode != 0
    assert message in result.stderr


def test_garbled_cell_rules_fail(tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text(CELLS.read_text().replace("level = 0", 'level = "low"'))
    result, _ = run_verilog(tmp_path, write_liberty(tmp_path), cells=cells)
    assert result.returncode != 0
    assert "needs mode_pin and a level of 0 or 1" in result.stderr


def reference_file(folder, reference):
    folder.mkdir()
    char = folder / "char.toml"
    char.write_text(f"[reference]\nslew_index = {reference['slew_index']}\n"
                    f"load_index = {reference['load_index']}\n")
    return char


@pytest.mark.parametrize("key", ["slew_index", "load_index"])
def test_reference_index_limit(tmp_path, key):
    # -1 must not slip through as Python's last entry
    first = {**REFERENCE, key: 0}
    char = reference_file(tmp_path / "first", first)
    result, out = run_verilog(char.parent, write_liberty(char.parent), char=char)
    assert result.returncode == 0, result.stderr
    for entries in specify_paths((out / "dml_nor2a.v").read_text()).values():
        for _, row, column, _, _ in entries.values():
            assert (row, column) == (first["slew_index"], first["load_index"])

    char = reference_file(tmp_path / "negative", {**REFERENCE, key: -1})
    result, out = run_verilog(char.parent, write_liberty(char.parent), char=char)
    assert_error(result, out, f"{char}: [reference] {key} must be a whole number, found -1")


# rules files

@pytest.mark.parametrize("option, what", [("cells", "cell rules"), ("char", "characterisation set-up")],
                         ids=["cells", "char"])
def test_missing_rules_file_fails(tmp_path, option, what):
    absent = tmp_path / "absent.toml"
    result, out = run_verilog(tmp_path, write_liberty(tmp_path), **{option: absent})
    assert_error(result, out, f"cannot read {what} {absent}: No such file or directory")


def test_empty_cell_rules_fail(tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text("# no cell yet\n")
    result, out = run_verilog(tmp_path, write_liberty(tmp_path), cells=cells)
    assert_error(result, out, f"{cells} describes no cell")


@pytest.mark.parametrize("old, new, message", [
    ('[dml_nor2a]\noutput = "Y"\ninputs = ["A", "B"]\nmode_pin = "CLK"\nlevel = 1\n',
     'dml_nor2a = "Y"\n', "dml_nor2a is not a table"),
    ('inputs = ["A", "B"]\nmode_pin = "CLK"', 'inputs = "A B"\nmode_pin = "CLK"',
     "[dml_nor2a] needs output and a list of inputs"),
    ('[dml_nor2a]\noutput = "Y"\n', "[dml_nor2a]\n", "[dml_nor2a] needs output and a list of inputs"),
    ('inputs = ["A", "B"]\nmode_pin = "CLK"', 'inputs = ["A", "CLK"]\nmode_pin = "CLK"',
     "[dml_nor2a] names CLK more than once"),
    ('inputs = ["A", "B"]\nmode_pin = "CLKB"', 'inputs = ["Y", "B"]\nmode_pin = "CLKB"',
     "[dml_nand2b] names Y more than once"),
], ids=["not_a_table", "inputs_not_a_list", "output_missing", "mode_pin_as_input", "output_as_input"])
def test_broken_cell_rules_fail(tmp_path, old, new, message):
    source = CELLS.read_text()
    assert source.count(old) == 1, old
    cells = tmp_path / "cells.toml"
    cells.write_text(source.replace(old, new))
    result, out = run_verilog(tmp_path, write_liberty(tmp_path), cells=cells)
    assert_error(result, out, f"{cells}: {message}")


# schematics

def schematics(tmp_path):
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    for name in BENCH:
        shutil.copy(ROOT / "cdl" / f"{name}.cdl", cdl)
    return cdl


def edited_schematics(tmp_path, cell, old, new):
    cdl = schematics(tmp_path)
    source = (cdl / f"{cell}.cdl").read_text()
    assert source.count(old) == 1, old
    (cdl / f"{cell}.cdl").write_text(source.replace(old, new))
    return cdl


@pytest.mark.parametrize("header", [
    ".SUBCKT dml_nand2b Y A B B CLKB VDD VSS",
    ".SUBCKT dml_nand2b Y A BN CLKB VDD VSS",
    ".SUBCKT dml_nand2b Y A B C CLKB VDD VSS",
    ".SUBCKT dml_nand2b Y A B VDD VSS",
], ids=["port_twice", "port_renamed", "port_added", "port_missing"])
def test_schematic_ports_must_match_the_rules(tmp_path, header):
    cdl = edited_schematics(tmp_path, "dml_nand2b", ".SUBCKT dml_nand2b Y A B CLKB VDD VSS", header)
    result, out = run_verilog(tmp_path, write_liberty(tmp_path), cdl=cdl)
    ports = [port for port in header.split()[2:] if port not in ("VDD", "VSS")]
    assert_error(result, out, f"dml_nand2b: schematic ports {ports} differ from the rules'")


def test_missing_schematic_fails(tmp_path):
    cdl = schematics(tmp_path)
    (cdl / "dml_nor2a.cdl").unlink()
    result, out = run_verilog(tmp_path, write_liberty(tmp_path), cdl=cdl)
    assert_error(result, out, f"cannot read schematic {cdl / 'dml_nor2a.cdl'}: No such file or directory")


@pytest.mark.parametrize("new, message", [
    (".SUBCKT dml_nor2 Y A B CLK VDD VSS", "no .SUBCKT dml_nor2a"),
    (".SUBCKT dml_nor2a Y A B CLK VDD VSS\n.ENDS\n.SUBCKT dml_nor2a Y A B CLK VDD VSS",
     ".SUBCKT dml_nor2a appears 2 times"),
    (".SUBCKT dml_nor2a Y A B CLK VDD", ".SUBCKT dml_nor2a has no VSS"),
    (".SUBCKT dml_nor2a Y A B CLK", ".SUBCKT dml_nor2a has no VDD, VSS"),
], ids=["subckt_missing", "subckt_twice", "ground_missing", "supplies_missing"])
def test_broken_schematic_fails(tmp_path, new, message):
    cdl = edited_schematics(tmp_path, "dml_nor2a", ".SUBCKT dml_nor2a Y A B CLK VDD VSS", new)
    result, out = run_verilog(tmp_path, write_liberty(tmp_path), cdl=cdl)
    assert_error(result, out, f"{cdl / 'dml_nor2a.cdl'}: {message}")


# Liberty contents

# dml_nor2a A -> Y cell_rise is the first table of the file
FIRST_ROW = ", ".join(make_liberty.value(1, 0, load) for load in range(len(make_liberty.LOAD)))
FIRST_ENTRY = make_liberty.value(1, 0, 0)
REFERENCE_ENTRY = make_liberty.value(1, REFERENCE["slew_index"], REFERENCE["load_index"])
SLEW_INDEX = f'index_1 ("{", ".join(make_liberty.SLEW)}");'
OTHER_TEMPLATE = """  lu_table_template (delay_7x7) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
"""
ARC = "cell dml_nor2a arc A -> Y"
SOURCE = make_liberty.liberty_text()
ARC_FROM_B = '      timing () {\n        related_pin : "B";'
ARC_FROM_A = SOURCE[SOURCE.index('      timing () {\n        related_pin : "A";'):SOURCE.index(ARC_FROM_B)]


def edited_liberty(tmp_path, old, new, count=1):
    assert old in SOURCE, old
    liberty = tmp_path / "dml_typ_1p20V_25C.lib"
    liberty.write_text(SOURCE.replace(old, new, count))
    return liberty


@pytest.mark.parametrize("old, new, count, message", [
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);", 1,
     "capacitive_load_unit [1, 'nf'] is not (1,pf) or (1,ff)"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (10,ff);", 1,
     "capacitive_load_unit [10, 'ff'] is not (1,pf) or (1,ff)"),
    ("  capacitive_load_unit (1,pf);\n", "", 1, "capacitive_load_unit None is not"),
    ("  cell (dml_nor2a) {", OTHER_TEMPLATE + "  cell (dml_nor2a) {", 1,
     "lu_table_template delay_7x7 appears 2 times"),
    ("cell_rise (delay_7x7)", "cell_rise (delay_5x5)", 1,
     f"{ARC} cell_rise: table template 'delay_5x5' is not in the library"),
    ("variable_1 : input_net_transition;", "variable_1 : input_transition_time;", 1,
     f"{ARC} cell_rise: template delay_7x7 variable_1 'input_transition_time' is neither"),
    ("variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;", 1,
     f"{ARC} cell_rise: template delay_7x7 does not index slew by load"),
    (SLEW_INDEX, "", -1, f"{ARC} cell_rise: index_1 missing"),
    ('          index_1 ("0.0186,', '          index_1 ("slow,', 1,
     f"{ARC} cell_rise index_1: 'slow' is not a number"),
    ("values ( \\", "numbers ( \\", 1, f"{ARC} cell_rise: values missing"),
    (f'            "{FIRST_ROW}", \\\n', "", 1, f"{ARC} cell_rise: values are not 7 x 7"),
    (f'"{FIRST_ENTRY}, ', '"', 1, f"{ARC} cell_rise: values are not 7 x 7"),
    (f'"{FIRST_ENTRY}, ', '"fast, ', 1, f"{ARC} cell_rise values: 'fast' is not a number"),
    (REFERENCE_ENTRY, "-0.000001", 1,
     f"{ARC} cell_rise: negative delay -0.000001 at [{REFERENCE['slew_index']}][{REFERENCE['load_index']}]"),
    ("rise_transition (delay_7x7)", "cell_rise (delay_7x7)", 1, f"{ARC}: 2 cell_rise tables"),
    ("pin (A) {", "pin () {", 1, "cell dml_nor2a: pin without a name"),
    ("    pin (B) {", '    pin (A) {\n      direction : "input";\n    }\n    pin (B) {', 1,
     "cell dml_nor2a: pin A appears twice"),
    ("pin (CLK) {", "pin (CK) {", 1,
     "cell dml_nor2a: pins ['A', 'B', 'CK', 'Y'] differ from the ports ['A', 'B', 'CLK', 'Y']"),
    ('direction : "input";', 'direction : "output";', 1, "cell dml_nor2a: pin A is output, expected input"),
    ('      direction : "input";\n', "", 1, "cell dml_nor2a: pin A is without direction, expected input"),
    ('      function : "!(A | B)";\n', "", 1, "cell dml_nor2a: output Y has no function"),
    ('        related_pin : "A";\n', "", 1, "cell dml_nor2a: timing group of Y without related_pin"),
    ("timing_type : combinational;", "timing_type : rising_edge;", 1,
     "cell dml_nor2a: timing_type rising_edge is not modelled"),
    ('related_pin : "A";', 'related_pin : "C";', 1, "cell dml_nor2a arc C -> Y: C is not an input of the cell"),
    ('related_pin : "A";', 'related_pin : "Y";', 1, "cell dml_nor2a arc Y -> Y: Y is not an input of the cell"),
    (ARC_FROM_B, ARC_FROM_A + ARC_FROM_B, 1, f"{ARC}: arc appears twice"),
    ('related_pin : "A";', 'related_pin : "A";\n        when : "1";', 1,
     "cell dml_nor2a when: cannot write condition True"),
    ('related_pin : "A";', 'related_pin : "A";\n        when : "!(B";', 1,
     "cell dml_nor2a when: cannot parse '!(B'"),
], ids=["load_unit_unknown", "load_unit_scaled", "load_unit_missing", "template_twice", "template_unknown",
        "template_variable_unknown", "template_variables_equal", "index_missing", "index_not_a_number",
        "values_missing", "values_row_missing", "values_entry_missing", "values_not_a_number",
        "negative_delay", "table_twice", "pin_without_name", "pin_twice", "pin_missing",
        "pin_direction_wrong", "pin_direction_missing", "function_missing", "related_pin_missing",
        "timing_type_sequential", "related_pin_unknown", "related_pin_output", "arc_twice",
        "when_constant", "when_garbled"])
def test_broken_liberty_fails(tmp_path, old, new, count, message):
    liberty = edited_liberty(tmp_path, old, new, count)
    result, out = run_verilog(tmp_path, liberty)
    assert_error(result, out, f"{liberty}: {message}")


def test_femtofarad_load_unit(tmp_path):
    liberty = edited_liberty(tmp_path, "capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")
    result, out = run_verilog(tmp_path, liberty)
    assert result.returncode == 0, result.stderr
    text = (out / "dml_nor2a.v").read_text()
    assert f", {make_liberty.LOAD[REFERENCE['load_index']]} fF" in text
    assert " pF" not in text


def test_zero_delay_is_kept(tmp_path):
    liberty = edited_liberty(tmp_path, REFERENCE_ENTRY, "0.000000")
    result, out = run_verilog(tmp_path, liberty)
    assert result.returncode == 0, result.stderr
    assert specify_paths((out / "dml_nor2a.v").read_text())[("A", "Y", None)]["cell_rise"][0] == "0.000000"


def test_cell_twice_fails(tmp_path):
    # the copies disagree on the function, so neither may be taken
    start = SOURCE.index("  cell (dml_nor2a) {")
    end = SOURCE.index("  cell (dml_nand2b) {")
    copy = make_liberty.liberty_text(cells=["dml_nor2a"], functions={"dml_nor2a": "!(B | A)"})
    copy = copy[copy.index("  cell (dml_nor2a) {"):copy.rindex("}")]
    assert copy != SOURCE[start:end]
    liberty = tmp_path / "twice.lib"
    liberty.write_text(SOURCE[:end] + copy + SOURCE[end:])
    result, out = run_verilog(tmp_path, liberty)
    assert_error(result, out, f"{liberty}: cell dml_nor2a appears 2 times")


def test_library_group_is_required(tmp_path):
    liberty = tmp_path / "cell.lib"
    liberty.write_text(SOURCE.replace("library (dml_typ_1p20V_25C) {", "cell (dml_typ_1p20V_25C) {", 1))
    result, out = run_verilog(tmp_path, liberty)
    assert_error(result, out, f"{liberty} holds no library group")


# output folder

def test_unwritable_output_fails(tmp_path):
    (tmp_path / "verilog").write_text("a file where the folder should be\n")
    result, _ = run_verilog(tmp_path, write_liberty(tmp_path))
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    assert f"cotter.verilog: error: cannot write {tmp_path / 'verilog'}: File exists" in result.stderr
