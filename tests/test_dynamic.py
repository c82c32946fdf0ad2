"""Tests of cotter/dynamic and cotter/datasheet on synthetic waves and made-up inputs; no simulator is needed."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter import datasheet  # noqa: E402
from cotter.char import setup as char_setup  # noqa: E402
from cotter.char import spice  # noqa: E402
from cotter.char.errors import CharError  # noqa: E402
from cotter.char.logic import Function  # noqa: E402
from cotter.dynamic import measure, runs, setup  # noqa: E402
from cotter.dynamic.__main__ import bench_for  # noqa: E402
from spicetools import sampled  # noqa: E402

VDD = 1.2
NS = 1e-9
PS = 1e-12
RULES = char_setup.read_setup(ROOT / "rules" / "char.toml")
PLAN = setup.read_plan(ROOT / "rules" / "dynamic.toml")
CORNER = char_setup.Corner("tt", "tt", VDD, 25.0)
LOAD = 0.0115
LIMIT = 1e-9
NOR2A = char_setup.Cell("dml_nor2a", "Y", ("A", "B"), Function("!(A | B)", ["A", "B"]), "CLK", 1,
                        ("Y", "A", "B", "CLK", "VDD", "VSS"), Path("nowhere/dml_nor2a.spice"), 1.0)


def bench(limit=LIMIT, netlist=None):
    precharge = setup.Precharge(0, (), 1)
    return runs.Bench(NOR2A, precharge, CORNER, RULES, PLAN, LOAD, Path(netlist or NOR2A.netlist), limit)


def volts(points):
    return [(time * NS, level * VDD) for time, level in points]


def cycle_wave(test_bench, evaluate=80 * PS, precharge=200 * PS, current=0.5e-9, droop=0.0, clock_charge=0.0):
    """A dml_nor2a cycle as cotter.dynamic.runs.Cycle drives it, with A switched: Y falls evaluate after A's 50 %
    point, comes within 10 % of VDD of its rail precharge after the clock's 50 % point in the third phase, and
    dips by droop in the held evaluation. VDD's current is -current throughout; the clock's source delivers
    clock_charge on each rising ramp and takes it back on each falling one."""
    phase, ramp = test_bench.phase * NS, test_bench.ramp * NS
    end = (runs.LAST + 1) * phase
    input_50 = phase + PLAN.launch * NS + ramp / 2
    clock_50 = test_bench.clock50(runs.RETURN)
    band = (1 - PLAN.rail_share) * VDD
    output = [(0, VDD), (input_50 + evaluate - 10 * PS, VDD), (input_50 + evaluate + 10 * PS, 0),
              (clock_50, 0), (clock_50 + precharge, band), (clock_50 + precharge + 50 * PS, VDD)]
    held = runs.HELD * phase
    output += [(held + 1 * NS, VDD), (held + 1.2 * NS, VDD - droop), (held + 1.4 * NS, VDD), (end, VDD)]
    mode = volts(test_bench.mode_points(runs.LAST + 1)) + [(end, VDD)]
    data = volts(test_bench.input_points("A", "A", PLAN.launch, runs.LAST + 1)) + [(end, 0)]
    pulse = clock_charge / ramp
    clock_current = [(0, 0)]
    for (t0, v0), (t1, v1) in zip(mode, mode[1:]):
        if v1 != v0:
            sign = -1 if v1 > v0 else 1
            clock_current += [(t0, 0), (t0 + 1e-15, sign * pulse), (t1 - 1e-15, sign * pulse), (t1, 0)]
    clock_current.append((end, 0))
    return sampled({"v(y)": output, "v(a)": data, "v(clk)": mode, "i(vvdd)": [(0, -current), (end, -current)],
                    "i(vclk)": clock_current, "i(va)": [(0, 0), (end, 0)]}, end)


def cycle(test_bench=None):
    return runs.Cycle(test_bench or bench(), "A", Path("build/dynamic/run/dml_nor2a/tt/cycle_A"))


# Cycle figures

def test_cycle_figures_of_a_synthetic_wave():
    test_bench = bench()
    found = cycle(test_bench).measure(cycle_wave(test_bench), "case")
    assert found["evaluate"] == pytest.approx(80 * PS, abs=0.01 * PS)
    assert found["precharge"] == pytest.approx(200 * PS, abs=0.5 * PS)
    assert found["precharge_node"] == "v(Y)"
    assert found["current"] == pytest.approx(0.5e-9, rel=1e-6, abs=0)
    assert found["held"] == pytest.approx(VDD)


def test_evaluate_delay_runs_from_the_input_edge():
    """The input leaves 500 ps after the clock; a delay from the clock's edge would read 580 ps."""
    test_bench = bench()
    for evaluate in (60 * PS, 120 * PS):
        found = cycle(test_bench).measure(cycle_wave(test_bench, evaluate=evaluate), "case")
        assert found["evaluate"] == pytest.approx(evaluate, abs=0.01 * PS)


def test_precharge_current_just_under_the_limit_passes_and_just_over_fails():
    test_bench = bench()
    cycle(test_bench).measure(cycle_wave(test_bench, current=LIMIT * 0.999), "case")
    with pytest.raises(CharError, match="above the leakage limit"):
        cycle(test_bench).measure(cycle_wave(test_bench, current=LIMIT * 1.001), "case")


def test_held_output_just_inside_ten_percent_passes_and_just_past_fails():
    test_bench = bench()
    found = cycle(test_bench).measure(cycle_wave(test_bench, droop=0.0999 * VDD), "case")
    assert found["held"] == pytest.approx(VDD * 0.9001, abs=1e-6)
    with pytest.raises(CharError, match="while held"):
        cycle(test_bench).measure(cycle_wave(test_bench, droop=0.1001 * VDD), "case")


def test_mode_pin_energy_counts_the_rising_edges_only():
    """The source gives 2 fC on each rise and takes it back on each fall, so the plain integral is zero.
    Sampled every 1 ps, each pulse's trapezoids lose half a step at either end: 1 ps of its ramp."""
    test_bench = bench()
    found = cycle(test_bench).measure(cycle_wave(test_bench, clock_charge=2e-15), "case")
    ramp = test_bench.ramp * NS
    for name in ("switched", "held"):
        assert found["energy"][name]["mode"] == pytest.approx(VDD * 2e-15 * (ramp - 1 * PS) / ramp, rel=1e-3, abs=0)
        assert found["energy"][name]["input"] == pytest.approx(0, abs=1e-21)
    supply = 0.5e-9 * 2 * test_bench.phase * NS * VDD
    assert found["energy"]["switched"]["supply"] == pytest.approx(supply, rel=1e-6, abs=0)


# worst, slowest and latest, in both orders

def two_nodes(first, second):
    clock = 1 * NS
    pieces = {}
    for name, after in (("v(p)", first), ("v(q)", second)):
        pieces[name] = [(0, 0), (clock, 0), (clock + after, 0.9 * VDD), (clock + after + 10 * PS, VDD), (3 * NS, VDD)]
    return sampled(pieces, 3 * NS), clock


@pytest.mark.parametrize("first, second, slowest", [(100 * PS, 300 * PS, "v(q)"), (300 * PS, 100 * PS, "v(p)")])
def test_slowest_node_to_precharge_in_both_orders(first, second, slowest):
    wave, clock = two_nodes(first, second)
    node, found = measure.precharge_time(wave, {"v(p)": 1, "v(q)": 1}, VDD, 0.1, clock, 3 * NS, "case")
    assert node == slowest
    assert found == pytest.approx(300 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("dips", [(0.05, 0.08), (0.08, 0.05)])
def test_worst_held_level_in_both_orders(dips):
    points = [(0, VDD), (1 * NS, VDD - dips[0] * VDD), (2 * NS, VDD), (3 * NS, VDD - dips[1] * VDD), (4 * NS, VDD)]
    wave = sampled({"v(y)": points}, 4 * NS)
    assert measure.worst_level(wave, "v(y)", 1, 0, 4 * NS, "case") == pytest.approx(VDD * 0.92)
    low = sampled({"v(y)": [(time, VDD - value) for time, value in points]}, 4 * NS)
    assert measure.worst_level(low, "v(y)", 0, 0, 4 * NS, "case") == pytest.approx(VDD * 0.08)


@pytest.mark.parametrize("rise, fall, edge", [(0.7, 0.1, "rise"), (0.1, 0.7, "fall")])
def test_slower_static_edge_in_both_orders(rise, fall, edge):
    assert datasheet.slower_static_edge({"cell_rise": rise, "cell_fall": fall}) == (0.7, edge)


@pytest.mark.parametrize("values, label", [((0.02, 0.04), "B"), ((0.04, 0.02), "A")])
def test_latest_requirement_in_both_orders(values, label):
    assert datasheet.latest(dict(zip("AB", values))) == (label, 0.04)


# the requirement search

def test_search_finds_the_earliest_passing_launch():
    true = 0.0321
    search = measure.search_launch(-0.5, 0.5, 10)
    launches = next(search)
    try:
        while True:
            launches = search.send([launch >= true for launch in launches])
    except StopIteration as stop:
        found = stop.value
    assert true <= found <= true + 1 / 1024


@pytest.mark.parametrize("low, high", [(True, True), (False, False)])
def test_search_without_a_bracket_fails(low, high):
    search = measure.search_launch(-0.5, 0.5, 4)
    next(search)
    with pytest.raises(CharError, match="does not lie between"):
        search.send([low, high])


def test_fight_just_over_the_share_fails():
    test_bench = bench()
    allowed = PLAN.fight_share * LOAD * 1e-12 * VDD
    nominal = {"charge": 10e-15, "quiet": True}
    assert runs.fight_free(test_bench, {"charge": 10e-15 + allowed * 0.999, "quiet": True}, nominal)
    assert not runs.fight_free(test_bench, {"charge": 10e-15 + allowed * 1.001, "quiet": True}, nominal)
    assert not runs.fight_free(test_bench, {"charge": 10e-15, "quiet": False}, nominal)


# failures name the cell, corner and run folder

def test_missing_netlist_names_cell_corner_and_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharError, match=r"dml_nor2a at tt.*run folder build/dynamic/run/dml_nor2a/tt/cycle_A.*netlist"):
        cycle(bench(netlist=tmp_path / "missing.spice")).run()


def test_measure_without_a_crossing_names_cell_corner_and_folder(monkeypatch):
    test_bench = bench()
    flat = cycle_wave(test_bench, evaluate=10 * NS)
    monkeypatch.setattr(runs.Bench, "run", lambda self, *args: flat)
    with pytest.raises(CharError, match=r"dml_nor2a at tt.*run folder build/dynamic/run/dml_nor2a/tt/cycle_A.*never passes"):
        cycle(test_bench).run()


def test_garbled_output_names_cell_corner_and_folder(tmp_path, monkeypatch):
    folder = tmp_path / "cycle_A"
    netlist = tmp_path / "dml_nor2a.spice"
    netlist.write_text("* empty\n")
    monkeypatch.setattr(spice, "kit_lines", lambda corner: ["* kit"])

    def garbled(where, deck, kit=True, stale=()):
        Path(where).mkdir(parents=True, exist_ok=True)
        (Path(where) / "wave.txt").write_text("time v(y)\n0 1.2 oops\n")
        return ""

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(CharError, match=rf"dml_nor2a at tt.*run folder {folder}.*header"):
        runs.Cycle(bench(netlist=netlist), "A", folder).run()


def test_missing_liberty_entry_names_cell_corner_and_folder(tmp_path):
    from liberty.parser import parse_liberty

    library = parse_liberty('library (empty) { leakage_power_unit : "1pW"; cell (other) { } }')
    with pytest.raises(CharError, match=r"dml_nor2a at tt, run folder build/dynamic/run/dml_nor2a/tt.*0 cells named dml_nor2a"):
        bench_for(NOR2A, CORNER, library, "nowhere.lib", RULES, PLAN, setup.Precharge(0, (), 1), LOAD, Path("build/dynamic/run"))


# set-up

def test_plan_with_a_missing_key_fails(tmp_path):
    path = tmp_path / "dynamic.toml"
    path.write_text((ROOT / "rules" / "dynamic.toml").read_text().replace("launch_ns", "launch"))
    with pytest.raises(CharError, match="launch_ns"):
        setup.read_plan(path)


def test_garbled_plan_fails(tmp_path):
    path = tmp_path / "dynamic.toml"
    path.write_text("[clock\n")
    with pytest.raises(CharError, match="cannot parse"):
        setup.read_plan(path)


def test_precharge_levels_of_an_unknown_cell_fail():
    other = char_setup.Cell("dml_other", "Y", ("A",), Function("!A", ["A"]), "CLK", 1, ("Y", "A", "CLK", "VDD", "VSS"), Path("x"), 1.0)
    with pytest.raises(CharError, match=r"no \[cell.dml_other\]"):
        setup.read_precharge(ROOT / "rules" / "dynamic.toml", other)


# the datasheet's inputs

def datasheet_args(tmp_path, **changes):
    args = ["--cell", "dml_nor2a", "--dynamic", str(tmp_path / "dml_nor2a.json"), "--out", str(tmp_path / "out.rst"),
            "--lib", str(tmp_path / "{library}.lib"), "--lef", str(tmp_path / "{cell}.lef")]
    for key, value in changes.items():
        args[args.index(f"--{key}") + 1] = value
    return args


def test_datasheet_without_dynamic_figures_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert datasheet.main(datasheet_args(tmp_path)) == 1
    assert "dml_nor2a.json" in capsys.readouterr().err


def test_datasheet_without_the_cell_in_the_liberty_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    (tmp_path / "dml_nor2a.json").write_text('{"cell": "dml_nor2a", "corners": {}}')
    for name in ("dml_typ_1p20V_25C", "dml_slow_1p08V_125C"):
        (tmp_path / f"{name}.lib").write_text(f'library ({name}) {{ cell (other) {{ }} }}')
    assert datasheet.main(datasheet_args(tmp_path)) == 1
    assert "0 cells named dml_nor2a" in capsys.readouterr().err


def test_datasheet_without_a_corner_fails(tmp_path):
    data = {"corners": {"tt": {}}, "input_level": 0, "load_pf": 0.0115, "simulator": "ngspice-45"}
    description = {"output": "Y", "inputs": ["A"], "mode_pin": "CLK", "level": 1, "function": "!A", "gates": {"type_a_footless": 1}}
    corners = [char_setup.Corner("tt", "tt", 1.2, 25.0), char_setup.Corner("ss", "ss", 1.08, 125.0)]
    with pytest.raises(datasheet.DatasheetError, match="no dynamic-mode figures at corner ss"):
        datasheet.page("dml_nor2a", description, data, {}, corners, (2.4, 3.78), {})
