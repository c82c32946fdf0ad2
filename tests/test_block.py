"""dml_line16: its netlist's cells, its gate-level function and delays in Icarus, and cotter/line.py."""

import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter.line import (LineError, line_figures, main, netlist_instances, read_liberty,  # noqa: E402
                         read_line, read_state, reference_point)

BLOCK = ROOT / "blocks" / "dml_line16"
NETLIST = BLOCK / "dml_line16.v"
# the flow's final netlist, with its port buffers; the kit's models give them no delay
NETLISTS = {"source": NETLIST, "routed": ROOT / "build" / "block" / "6_final.v"}
BENCH = BLOCK / "tb_dml_line16.v"
LINE = BLOCK / "line.toml"
# the committed views: verilog/*.v holds the typical Liberty's delays at the reference point
TYPICAL = ROOT / "lib" / "dml_typ_1p20V_25C.lib"
SLOW = ROOT / "lib" / "dml_slow_1p08V_125C.lib"
CASES = ROOT / "tests" / "cases" / "block"
KIT_VERILOG = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_stdcell.v")

# the line's datasheet figures, from transistor-level runs of the routed block (make line)
FIGURES = ROOT / "build" / "line" / "dml_line16.json"

# each delay is rounded to the simulator's 1 fs, and the line has 22 stages
SUM_TOLERANCE_NS = 2e-5
# dml_pdly2's select states, S1 S0 binary; the line's datasheet gives its transistor-level figures at the last
SELECTS = {0: {"S1": 0, "S0": 0}, 1: {"S1": 0, "S0": 1}, 2: {"S1": 1, "S0": 0}, 3: {"S1": 1, "S0": 1}}
SHEET_SELECT = 3
# The passing pulse is 1.2 times the minimum high pulse width at ss, transistor level, the wider of the two
# corners' widths (finding R12); the vanishing one is 0.8 times the models' own width, the typical Liberty's
# rise less fall.
PULSE = 1.2
SHORT = 0.8


def kit_modules(cells):
    """The kit's own Verilog modules of cells, for a run-time file: Icarus with -gspecify refuses
    other modules of sg13g2_stdcell.v (ifnone with edge-sensitive paths)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    text = (Path(root) / KIT_VERILOG).read_text()
    timescale = re.search(r"^`timescale[^\n]*", text, re.M)
    modules = []
    for cell in sorted(cells):
        found = re.search(rf"^module {cell} \(.*?^endmodule", text, re.M | re.S)
        if not found or not timescale:
            pytest.fail(f"{KIT_VERILOG} has no module {cell}")
        modules.append(found.group(0))
    return "\n".join([timescale.group(0), "`celldefine", *modules, "`endcelldefine", ""])


def simulate(tmp_path, netlist, pulse, short, select):
    """Events of X, [(time in ns, value)], from the bench on netlist in select state select."""
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    kit = {cell for cell, _ in netlist_instances(netlist, "dml_line16").values() if cell.startswith("sg13g2_")}
    kit_file = tmp_path / "kit_cells.v"
    kit_file.write_text(kit_modules(kit))
    binary = tmp_path / "line.vvp"
    models = sorted((ROOT / "verilog").glob("*.v"))
    built = subprocess.run(["iverilog", "-gspecify", "-o", str(binary), str(BENCH), str(netlist),
                            *map(str, models), str(kit_file)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(binary), f"+pulse={pulse:.6f}", f"+short={short:.6f}", f"+select={select}"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    events, end = [], None
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["x"]:
            events.append((float(words[1]), words[2]))
        elif words[:1] == ["end"]:
            end = float(words[1])
    assert end == 600.0, run.stdout
    return events


@pytest.fixture(scope="module")
def typical_states():
    """The typical Liberty's line figures in each select state."""
    library, line, point = read_liberty(TYPICAL), read_line(LINE), reference_point()
    return {select: line_figures(library, line, point, state) for select, state in SELECTS.items()}


@pytest.fixture(scope="module")
def typical(typical_states):
    return typical_states[SHEET_SELECT]


@pytest.fixture(scope="module")
def slow_width():
    """The line's minimum high pulse width at ss (ns), from its transistor-level runs."""
    if not FIGURES.is_file():
        pytest.fail(f"{FIGURES} is missing; run make line first")
    return json.loads(FIGURES.read_text())["corners"]["ss"]["band"]["min_width"]


def test_netlist_uses_every_library_cell():
    with open(ROOT / "signoff" / "dml.toml", "rb") as handle:
        library = tomllib.load(handle)["library"]["cells"]
    used = {cell for cell, _ in netlist_instances(NETLIST, "dml_line16").values()}
    assert set(library) <= used, f"dml_line16 leaves out {sorted(set(library) - used)}"


def test_netlist_holds_the_line_in_order():
    """The stages of line.toml, each driving the next, from A to X, with every input tied."""
    with open(ROOT / "rules" / "dml_cells.toml", "rb") as handle:
        outputs = {cell: entry["output"] for cell, entry in tomllib.load(handle).items()}
    instances = netlist_instances(NETLIST, "dml_line16")
    net = "A"
    for cell, inputs in read_line(LINE):
        driven = [pins for kind, pins in instances.values()
                  if kind == cell and all(pins.get(pin) == net for pin in inputs)]
        assert len(driven) == 1, f"{net} drives {len(driven)} {cell} on all of {', '.join(inputs)}"
        net = driven[0][outputs[cell]]
    assert net == "X"


@pytest.mark.parametrize("select", sorted(SELECTS))
@pytest.mark.parametrize("netlist", sorted(NETLISTS))
def test_static_function_delays_and_pulses(tmp_path, typical_states, slow_width, netlist, select):
    """Each select state's delays are that state's Liberty sum, so a model that mixes up the select pins fails."""
    figures = typical_states[select]
    rise, fall, width = figures["rise"], figures["fall"], figures["min_high_pulse"]
    assert slow_width > width, "the ss width no longer binds over the models' own"
    events = simulate(tmp_path, NETLISTS[netlist], PULSE * slow_width, SHORT * width, select)
    settled = [value for time, value in events if time < 100]
    assert settled[-1:] == ["0"], f"X before A rises: {events}"
    expected = [(100 + rise, "1"), (200 + fall, "0"),
                (300 + rise, "1"), (300 + PULSE * slow_width + fall, "0"),  # the short pulse at 400 vanishes
                (500, "x")]
    seen = [event for event in events if 100 <= event[0] < 550]
    assert [value for _, value in seen] == [value for _, value in expected], seen
    for (time, _), (want, _) in zip(seen, expected):
        assert abs(time - want) <= SUM_TOLERANCE_NS, f"X at {time} ns, the Liberty sum gives {want} ns"
    assert [value for time, value in events if time >= 550] == ["0"]


def test_select_states_differ_in_each_delay(typical_states):
    """Every select state has its own rising and falling line delay, so the gate-level test tells them apart."""
    for edge in ("rise", "fall"):
        delays = [typical_states[select][edge] for select in sorted(SELECTS)]
        assert delays == sorted(delays) and len(set(delays)) == len(delays), f"{edge}: {delays}"


def test_worked_example_states_the_liberty_sums(typical):
    """doc/design.rst's worked example gives the same figures as cotter/line.py for the typical and slow Liberty."""
    slow = line_figures(read_liberty(SLOW), read_line(LINE), reference_point(), SELECTS[SHEET_SELECT])
    text = (ROOT / "doc" / "design.rst").read_text()
    section = text[text.index("Worked example: the Liberty sum"):]
    for figures in (typical, slow):
        for key in ("rise", "fall", "min_high_pulse"):
            assert f"{figures[key]:.3f} ns" in section, f"{key} {figures[key]:.3f} ns is not in the worked example"


# cotter/line.py on hand-made cases: tied_ab's A arc is the shorter, tied_ba's B arc

def figures(cells, inputs=("A", "B")):
    """Figures of a line of cells, whose tied inputs are inputs, but A alone for buf_p."""
    line = [(cell, ("A",) if cell == "buf_p" else inputs) for cell in cells]
    return line_figures(read_liberty(CASES / "tied.lib"), line, (1, 2))


@pytest.mark.parametrize("cell", ["tied_ab", "tied_ba"])
def test_tied_inputs_take_the_shorter_arc_in_both_orders(cell):
    # two inverting stages: a rising input comes out rising after fall + rise
    assert figures([cell, cell]) == pytest.approx({"rise": 1.1, "fall": 1.1, "min_high_pulse": 0.0})


def test_sense_turns_the_edge_over():
    result = figures(["tied_ab", "buf_p", "tied_ab"])
    # rise: A rise -> Y fall 0.1, buffer fall 0.05, -> Y rise 1.0; fall: 1.0 + 0.5 + 0.1
    assert result == pytest.approx({"rise": 1.15, "fall": 1.6, "min_high_pulse": -0.45})


def test_an_inverting_line_is_refused():
    with pytest.raises(LineError, match="inverts"):
        figures(["tied_ab"])


@pytest.mark.parametrize("cells, inputs, says", [
    (["tied_ab", "odd_x"], ("A",), "not unate"),
    (["tied_ab"], ("C",), "0 timing groups"),
    (["nokit_cell"], ("A",), "no cell nokit_cell"),
    (["mixed"], ("A", "B"), "do not share a sense"),
])
def test_a_missing_or_odd_arc_fails(cells, inputs, says):
    with pytest.raises(LineError, match=says):
        figures(cells, inputs)


# a cell with one arc for each state of its select pin S

def selected(cell, state):
    return line_figures(read_liberty(CASES / "selected.lib"), [(cell, ("A",))], (1, 2), state)


@pytest.mark.parametrize("cell, slow", [("sel_up", 1), ("sel_down", 0)])
def test_the_state_picks_its_own_arc_in_both_orders(cell, slow):
    assert selected(cell, {"S": slow}) == pytest.approx({"rise": 0.9, "fall": 0.09, "min_high_pulse": 0.81})
    assert selected(cell, {"S": 1 - slow}) == pytest.approx({"rise": 0.5, "fall": 0.05, "min_high_pulse": 0.45})


@pytest.mark.parametrize("cell, state, says", [
    ("sel_up", None, "gives it no level"),
    ("sel_up", {"T": 1}, "gives it no level"),
    ("half_when", {"S": 1}, "some timing groups from A have a when"),
    ("bad_when", {"S": 1, "T": 0}, "cannot read the condition 'S|T'"),
    ("both_when", {"S": 1}, "2 timing groups from A hold"),
    ("both_when", {"S": 0}, "0 timing groups from A hold"),
])
def test_a_state_that_picks_no_single_arc_fails(cell, state, says):
    with pytest.raises(LineError, match=says):
        selected(cell, state)


@pytest.mark.parametrize("words", [["S1"], ["S1=2"], ["S1=1", "S1=0"], ["1S=0"]])
def test_a_garbled_state_fails(words):
    with pytest.raises(LineError, match="cannot read the state"):
        read_state(words)


def test_a_reference_point_off_the_table_fails():
    with pytest.raises(LineError, match=r"no entry \[1\]\[3\]"):
        line_figures(read_liberty(CASES / "tied.lib"), [("buf_p", ("A",))], (1, 3))


@pytest.mark.parametrize("name, says", [("garbled.lib", "cannot parse"), ("absent.lib", "not found")])
def test_a_garbled_or_missing_liberty_fails(name, says):
    with pytest.raises(LineError, match=says):
        read_liberty(CASES / name)


@pytest.mark.parametrize("name, says", [("no_stage.toml", "no \\[\\[stage\\]\\]"), ("absent.toml", "cannot read"),
                                        ("tied.lib", "cannot parse")])
def test_a_bad_line_file_fails(name, says):
    with pytest.raises(LineError, match=says):
        read_line(CASES / name)


@pytest.mark.parametrize("name, says", [("no_module.v", "0 modules"), ("odd_statement.v", "cannot read the statement"),
                                        ("twice.v", "appears twice"), ("absent.v", "cannot read netlist")])
def test_a_bad_netlist_fails(name, says):
    with pytest.raises(LineError, match=says):
        netlist_instances(CASES / name, "dml_line16")


def test_the_command_prints_each_library_and_fails_on_a_bad_one(capsys):
    state = ["--state", "S1=1", "--state", "S0=1"]
    assert main(["--line", str(LINE), "--lib", str(TYPICAL), *state]) == 0
    assert "dml_typ_1p20V_25C" in capsys.readouterr().out
    assert main(["--line", str(LINE), "--lib", str(TYPICAL), "--lib", str(CASES / "garbled.lib"), *state]) == 1
    assert "cannot parse Liberty" in capsys.readouterr().err
    assert main(["--line", str(LINE), "--lib", str(TYPICAL)]) == 1
    assert "the line gives it no level" in capsys.readouterr().err


def test_a_reference_point_missing_from_the_set_up_fails(tmp_path):
    char = tmp_path / "char.toml"
    char.write_text("[thresholds]\ndelay_pct = 50\n")
    with pytest.raises(LineError, match=r"\[reference\] missing"):
        reference_point(char)
