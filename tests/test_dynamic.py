"""Tests of cotter/dynamic and cotter/datasheet on synthetic waves and made-up inputs; no simulator is needed."""

import dataclasses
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


INVA_FT = char_setup.Cell("dml_inva_ft", "Y", ("A",), Function("!A", ["A"]), "CLK", 1, ("Y", "A", "CLK", "VDD", "VSS"),
                          Path("nowhere/dml_inva_ft.spice"), 1.0)
INVB_HD = char_setup.Cell("dml_invb_hd", "Y", ("A",), Function("!A", ["A"]), "CLKB", 0, ("Y", "A", "CLKB", "VDD", "VSS"),
                          Path("nowhere/dml_invb_hd.spice"), 1.0)
FOOTED = {INVA_FT: 0, INVB_HD: 1}


def bench(limit=LIMIT, netlist=None, cell=NOR2A, inputs=0, footed=False):
    precharge = setup.Precharge(inputs, (), cell.level)
    return runs.Bench(cell, precharge, CORNER, RULES, PLAN, LOAD, Path(netlist or cell.netlist), limit, footed)


def footed_bench(cell):
    return bench(cell=cell, inputs=FOOTED[cell], footed=True)


def volts(points):
    return [(time * NS, level * VDD) for time, level in points]


def ramp_current(points, charge, ramp, end):
    """Current of a source whose level follows points (s, V): it delivers charge on each rising ramp and takes it
    back on each falling one."""
    pulse = charge / ramp
    current = [(0, 0)]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 != v0:
            sign = -1 if v1 > v0 else 1
            current += [(t0, 0), (t0 + 1e-15, sign * pulse), (t1 - 1e-15, sign * pulse), (t1, 0)]
    return current + [(end, 0)]


def cycle_wave(test_bench, evaluate=80 * PS, precharge=200 * PS, current=0.5e-9, droop=0.0, clock_charge=0.0,
               input_charge=0.0):
    """A cycle as cotter.dynamic.runs.Cycle drives it, with A switched: Y leaves its precharge rail evaluate after
    A's 50 % point (a footed bench: the clock's), or never when evaluate is None, comes within 10 % of VDD of its
    rail precharge after the clock's 50 % point in the third phase, and moves by droop towards the other rail in
    the held evaluation. VDD's current is -current throughout; the clock's and A's sources deliver clock_charge
    and input_charge on each rising ramp and take it back on each falling one."""
    phase, ramp = test_bench.phase * NS, test_bench.ramp * NS
    end = (runs.LAST + 1) * phase
    if test_bench.footed:
        cause = test_bench.clock50(runs.SWITCHED)
    else:
        cause = phase + test_bench.launch * NS + ramp / 2
    clock_50 = test_bench.clock50(runs.RETURN)
    band = (1 - PLAN.rail_share) * VDD
    output = [(0, VDD)]
    if evaluate is not None:
        output += [(cause + evaluate - 10 * PS, VDD), (cause + evaluate + 10 * PS, 0), (clock_50, 0),
                   (clock_50 + precharge, band), (clock_50 + precharge + 50 * PS, VDD)]
    held = runs.HELD * phase
    output += [(held + 1 * NS, VDD), (held + 1.2 * NS, VDD - droop), (held + 1.4 * NS, VDD), (end, VDD)]
    if not test_bench.precharge.output:
        output = [(time, VDD - level) for time, level in output]
    mode = volts(test_bench.mode_points(runs.LAST + 1))
    mode.append((end, mode[-1][1]))
    data = volts(test_bench.input_points("A", "A", test_bench.launch, runs.LAST + 1))
    data.append((end, data[-1][1]))
    pin = test_bench.cell.mode_pin.lower()
    return sampled({"v(y)": output, "v(a)": data, f"v({pin})": mode, "i(vvdd)": [(0, -current), (end, -current)],
                    f"i(v{pin})": ramp_current(mode, clock_charge, ramp, end),
                    "i(va)": ramp_current(data, input_charge, ramp, end)}, end)


def cycle(test_bench=None):
    test_bench = test_bench or bench()
    return runs.Cycle(test_bench, "A", Path(f"build/dynamic/run/{test_bench.cell.name}/tt/cycle_A"))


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


# footed and headed cells

@pytest.mark.parametrize("cell", FOOTED, ids=lambda cell: cell.name)
def test_footed_evaluate_delay_runs_from_the_clock_edge(cell):
    """A is set 1 ns ahead of the clock, so a delay from A's edge would read 1 ns longer."""
    test_bench = footed_bench(cell)
    for evaluate in (60 * PS, 120 * PS):
        wave = cycle_wave(test_bench, evaluate=evaluate)
        found = cycle(test_bench).measure(wave, "case")
        assert found["evaluate"] == pytest.approx(evaluate, abs=0.01 * PS)
        from_input = measure.delay(wave, "v(A)", "v(Y)", not FOOTED[cell], not cell.level, VDD / 2, 0, 2 * test_bench.phase * NS, "case")
        assert from_input - found["evaluate"] == pytest.approx(PLAN.setup * NS, abs=0.01 * PS)


@pytest.mark.parametrize("cell", FOOTED, ids=lambda cell: cell.name)
def test_footed_cycle_figures_of_a_synthetic_wave(cell):
    test_bench = footed_bench(cell)
    found = cycle(test_bench).measure(cycle_wave(test_bench, droop=0.05 * VDD), "case")
    assert found["precharge"] == pytest.approx(200 * PS, abs=0.5 * PS)
    assert found["precharge_node"] == "v(Y)"
    assert found["current"] == pytest.approx(0.5e-9, rel=1e-6, abs=0)
    assert found["held"] == pytest.approx(VDD * (0.95 if cell.level else 0.05), abs=1e-6)


@pytest.mark.parametrize("cell", FOOTED, ids=lambda cell: cell.name)
def test_footed_cycle_counts_the_input_edge_ahead_of_the_clock(cell):
    """A moves 1 ns before the evaluating clock edge, so a cycle counted from that edge would miss a rising A.
    Sampled every 1 ps, each pulse's trapezoids lose 1 ps of its ramp."""
    test_bench = footed_bench(cell)
    found = cycle(test_bench).measure(cycle_wave(test_bench, input_charge=1e-15), "case")
    ramp = test_bench.ramp * NS
    assert found["energy"]["switched"]["input"] == pytest.approx(VDD * 1e-15 * (ramp - 1 * PS) / ramp, rel=1e-3, abs=0)
    assert found["energy"]["held"]["input"] == pytest.approx(0, abs=1e-21)
    supply = 0.5e-9 * 2 * test_bench.phase * NS * VDD
    assert found["energy"]["switched"]["supply"] == pytest.approx(supply, rel=1e-6, abs=0)


@pytest.mark.parametrize("cell", FOOTED, ids=lambda cell: cell.name)
def test_footed_cycle_reports_a_still_settling_phase_end(cell):
    """A footed cell's foot recovers for tens of ns after each clock edge; its Hold run judges the settled current."""
    test_bench = footed_bench(cell)
    found = cycle(test_bench).measure(cycle_wave(test_bench, current=LIMIT * 200), "case")
    assert found["current"] == pytest.approx(LIMIT * 200, rel=1e-6, abs=0)


def first_precharge_drawing(test_bench, current):
    """A cycle wave whose VDD delivers current over the last ns of the first precharge, and half the limit elsewhere."""
    wave = cycle_wave(test_bench, current=LIMIT * 0.5)
    phase = test_bench.phase * NS
    values = wave["i(VVDD)"]
    for index, time in enumerate(wave.time):
        if phase - 1 * NS <= time <= phase:
            values[index] = -current
    return wave


@pytest.mark.parametrize("cell", FOOTED, ids=lambda cell: cell.name)
def test_footed_phase_end_current_leaves_out_the_first_precharge(cell):
    """The first precharge starts from the DC point and ends 1 ns after the input was set."""
    test_bench = footed_bench(cell)
    found = cycle(test_bench).measure(first_precharge_drawing(test_bench, LIMIT * 300), "case")
    assert found["current"] == pytest.approx(LIMIT * 0.5, rel=1e-6, abs=0)


def test_footless_cycle_judges_the_first_precharge_too():
    test_bench = bench()
    with pytest.raises(CharError, match="above the leakage limit"):
        cycle(test_bench).measure(first_precharge_drawing(test_bench, LIMIT * 1.001), "case")


def hold(cell):
    test_bench = footed_bench(cell)
    return runs.Hold(test_bench, "A", Path(f"build/dynamic/run/{cell.name}/tt/hold_A"))


def hold_wave(found, rest, at_set, level):
    """The Hold run's wave: every node at its precharge level, VDD delivering rest until the input is set, then
    at_set."""
    bench = found.bench
    switch = (2 * bench.phase + bench.plan.hold) * NS
    end = found.phases() * bench.phase * NS
    output = [(0, level * VDD), (end, level * VDD)]
    return sampled({"v(y)": output, "i(vvdd)": [(0, -rest), (switch, -rest), (switch + 1 * PS, -at_set), (end, -at_set)]},
                   end, step=10 * PS)


@pytest.mark.parametrize("cell", FOOTED, ids=lambda cell: cell.name)
def test_held_precharge_gives_both_currents_and_fails_just_past_the_limit_in_either(cell):
    found = hold(cell)
    level = cell.level
    figures = found.measure(hold_wave(found, LIMIT * 0.5, LIMIT * 0.999, level), "case")
    assert figures["rest"] == pytest.approx(LIMIT * 0.5, rel=1e-6) and figures["set"] == pytest.approx(LIMIT * 0.999, rel=1e-6)
    figures = found.measure(hold_wave(found, LIMIT * 0.999, LIMIT * 0.5, level), "case")
    assert figures["rest"] == pytest.approx(LIMIT * 0.999, rel=1e-6) and figures["set"] == pytest.approx(LIMIT * 0.5, rel=1e-6)
    for rest, at_set in ((LIMIT * 1.001, LIMIT * 0.5), (LIMIT * 0.5, LIMIT * 1.001)):
        with pytest.raises(CharError, match="above the leakage limit"):
            found.measure(hold_wave(found, rest, at_set, level), "case")


@pytest.mark.parametrize("cell", FOOTED, ids=lambda cell: cell.name)
def test_held_precharge_with_the_output_off_its_rail_fails(cell):
    found = hold(cell)
    with pytest.raises(CharError, match="not within 10%"):
        found.measure(hold_wave(found, LIMIT * 0.5, LIMIT * 0.5, 1 - cell.level), "case")


@pytest.mark.parametrize("cell", FOOTED, ids=lambda cell: cell.name)
def test_held_precharge_sets_the_input_ahead_of_the_clock_and_holds_each_state(cell):
    found = hold(cell)
    bench, rest = found.bench, FOOTED[cell]
    sources = found.sources()
    mode, data = sources[cell.mode_pin], sources["A"]
    ramp = bench.ramp
    clock = next(time for time, level in mode if time > 0 and level == cell.level) - ramp / 2
    first = next(time for time, level in data if level == 1 - rest) - ramp / 2
    assert clock - first == pytest.approx(PLAN.setup, abs=1e-9)
    assert mode[-1] == (2 * bench.phase + ramp, 1 - cell.level)
    assert data[-1] == (2 * bench.phase + PLAN.hold + ramp, 1 - rest)
    assert found.phases() * bench.phase == pytest.approx(2 * bench.phase + 2 * PLAN.hold)


@pytest.mark.parametrize("cell", FOOTED, ids=lambda cell: cell.name)
def test_footed_output_that_never_evaluates_names_cell_corner_and_folder(cell, monkeypatch):
    test_bench = footed_bench(cell)
    flat = cycle_wave(test_bench, evaluate=None)
    monkeypatch.setattr(runs.Bench, "run", lambda self, *args: flat)
    folder = f"build/dynamic/run/{cell.name}/tt/cycle_A"
    with pytest.raises(CharError, match=rf"{cell.name} at tt.*run folder {folder}.*v\(Y\) never passes"):
        cycle(test_bench).run()


def test_footed_input_ramp_inside_the_settled_window_fails():
    late = dataclasses.replace(PLAN, setup=PLAN.settle + 0.05)
    test_bench = dataclasses.replace(footed_bench(INVA_FT), plan=late)
    with pytest.raises(CharError, match="settled current"):
        test_bench.launch


@pytest.mark.parametrize("gates, footed", [({"type_a_footed": 1}, True), ({"type_b_headed": 1}, True),
                                           ({"type_a_footless": 2, "type_b_headless": 2}, False),
                                           ({"type_a_footed": 1, "type_a_footless": 0}, True)])
def test_topology_from_the_gates(gates, footed):
    assert setup.footed(gates, "case") is footed


@pytest.mark.parametrize("gates, message", [({"type_a_footed": 1, "type_b_headless": 1}, "mixed"), ({}, "no DML gates"),
                                            ({"type_a_footer": 1}, "unknown gate kinds"), (None, "table of counts")])
def test_topology_that_cannot_be_run_fails(gates, message):
    with pytest.raises(CharError, match=message):
        setup.footed(gates, "case")


def test_topology_of_the_library_cells():
    path = ROOT / "rules" / "dml_cells.toml"
    assert [setup.read_footed(path, name) for name in ("dml_nor2a", "dml_nand2b", "dml_dly4", "dml_inva_ft", "dml_invb_hd")] == \
        [False, False, False, True, True]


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
        bench_for(NOR2A, CORNER, library, "nowhere.lib", RULES, PLAN, setup.Precharge(0, (), 1), LOAD, Path("build/dynamic/run"),
                  False)


def liberty_with_drive(max_capacitance="0.0115", unit="(1,pf)"):
    from liberty.parser import parse_liberty

    attribute = f"max_capacitance : {max_capacitance};" if max_capacitance else ""
    return parse_liberty(f'library (drive) {{ leakage_power_unit : "1pW"; capacitive_load_unit {unit}; '
                         f'cell (dml_nor2a) {{ leakage_power () {{ value : 10.0; }} pin (Y) {{ direction : output; {attribute} }} }} }}')


@pytest.mark.parametrize("largest, fails", [("0.0115", False), ("0.01149", True)])
def test_a_reference_load_just_past_the_cell_s_max_capacitance_is_refused(largest, fails):
    arguments = (NOR2A, CORNER, liberty_with_drive(largest), "drive.lib", RULES, PLAN, setup.Precharge(0, (), 1), LOAD,
                 Path("build/dynamic/run"), False)
    if fails:
        with pytest.raises(CharError, match=r"dml_nor2a at tt.*dml_nor2a: the load of 0.0115 pF lies past its max_capacitance of 0.01149 pF"):
            bench_for(*arguments)
    else:
        assert bench_for(*arguments).load == LOAD


@pytest.mark.parametrize("largest, unit, says", [(None, "(1,pf)", "pin Y has no max_capacitance"),
                                                 ("0.02", "(1,ff)", "capacitive_load_unit"),
                                                 ("-0.02", "(1,pf)", "max_capacitance of pin Y is not positive")])
def test_a_missing_or_garbled_max_capacitance_is_refused(largest, unit, says):
    with pytest.raises(CharError, match=says):
        bench_for(NOR2A, CORNER, liberty_with_drive(largest, unit), "drive.lib", RULES, PLAN, setup.Precharge(0, (), 1), LOAD,
                  Path("build/dynamic/run"), False)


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


def footed_page_inputs(footed=True):
    corners = [char_setup.Corner("tt", "tt", 1.2, 25.0), char_setup.Corner("ss", "ss", 1.08, 125.0)]
    figures = {"evaluate": 40e-12, "precharge": 30e-12, "precharge_node": "v(Y)", "held": 1.19, "current": 20e-12,
               "phase_end_current": 3e-9, "hold_run": "run/hold_A", "late_evaluate": 86e-12, "late_run": "run/late_A",
               "run": "run/cycle_A", "energy": {name: {"supply": 1e-15, "mode": 2e-15, "input": 3e-15} for name in ("switched", "held")}}
    data = {"cell": "dml_inva_ft", "simulator": "ngspice-45", "load_pf": 0.0115, "slew_ns": 0.0966, "period_ns": 10,
            "input_level": 0, "rail_pct": 10, "settle_ns": 0.5, "leakage_factor": 10, "footed": footed, "setup_ns": 1.0,
            "hold_ns": 200, "launch_ns": 0.5,
            "corners": {corner.name: {"vdd": corner.vdd, "inputs": {"A": figures}} for corner in corners}}
    description = {"output": "Y", "inputs": ["A"], "mode_pin": "CLK", "level": 1, "function": "!A", "gates": {"type_a_footed": 1}}
    arc = {"cell_rise": 0.05, "cell_fall": 0.04, "rise_transition": 0.06, "fall_transition": 0.05}
    statics = {corner.name: {"pins": {"A": ("input", 0.002), "CLK": ("input", 0.003), "Y": ("output", None)},
                             "arcs": {("A", "Y"): arc}, "leakage": 5.0, "max_capacitance": 0.1328} for corner in corners}
    return description, data, statics, corners


def test_datasheet_of_a_footed_cell_states_its_set_up_time():
    description, data, statics, corners = footed_page_inputs()
    libs = {"tt": "dml_typ_1p20V_25C.lib", "ss": "dml_slow_1p08V_125C.lib"}
    text = " ".join(datasheet.page("dml_inva_ft", description, data, statics, corners, (2.4, 3.78), libs).split())
    assert "The evaluate delay runs from CLK's 50 % point, as it turns high, to Y's 50 % point." in text
    assert "its 50 % point 1000 ps before CLK's 50 % point" in text
    assert "evaluate delay from CLK (ps)" in text
    assert "a precharge held 200 ns after an evaluation" in text and "The foot node floats" in text
    assert "at the phase's end (pA)" in text and "- 20.0 - 3000.0 -" in text
    assert "The one change an input may make during evaluation is low to high" in text
    assert "making that edge 500 ps after CLK's 50 % point" in text and "- A - 86.0 - run/late_A" in text
    assert "requirement" in text and "earliest input edge" not in text
    assert "Y drives at most its max_capacitance, 132.8 fF at tt and 132.8 fF at ss: the load at which" in text


def test_datasheet_without_max_capacitance_fails():
    description, data, statics, corners = footed_page_inputs()
    statics["ss"].pop("max_capacitance")
    with pytest.raises(datasheet.DatasheetError, match="gives Y no max_capacitance"):
        datasheet.page("dml_inva_ft", description, data, statics, corners, (2.4, 3.78), {"tt": "a.lib", "ss": "b.lib"})


def test_datasheet_of_runs_that_disagree_with_the_gates_fails():
    description, data, statics, corners = footed_page_inputs(footed=False)
    with pytest.raises(datasheet.DatasheetError, match="did not treat it so"):
        datasheet.page("dml_inva_ft", description, data, statics, corners, (2.4, 3.78), {})
    data.pop("footed")
    with pytest.raises(datasheet.DatasheetError, match="did not treat it so"):
        datasheet.page("dml_inva_ft", description, data, statics, corners, (2.4, 3.78), {})


# the hold-fix section

def hold_inputs():
    corners = [char_setup.Corner("tt", "tt", 1.2, 25.0), char_setup.Corner("ss", "ss", 1.08, 125.0)]
    arcs = {"tt": {"cell_rise": 0.2300, "cell_fall": 0.2200}, "ss": {"cell_rise": 0.3400, "cell_fall": 0.3500}}
    statics = {name: {"arcs": {("A", "X"): arc}} for name, arc in arcs.items()}

    def kit(rise, fall, energy, area):
        faster = min((rise, "rise"), (fall, "fall"))
        return {"delay_ns": {"rise": rise, "fall": fall}, "faster": {"edge": faster[1], "delay_ns": faster[0]},
                "internal_energy_pj": {"mean": energy}, "area_um2": area}

    hold = {"cell": "dml_dlyhold", "verdict": "pass", "nearest": "sg13g2_dlygate4sd2_1", "below_neighbour_pct": 5.0,
            "limit": {"below_pct": 10}, "reference": {"slew_ns": 0.0966, "load_pf": 0.0115},
            "corner": {"name": "tt", "vdd": 1.2, "temp": 25},
            "kit_neighbour": ["sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1"],
            "cells": {"dml_dlyhold": kit(0.2300, 0.2200, 0.0021, 6.80), "sg13g2_dlygate4sd1_1": kit(0.1779, 0.1958, 0.0126, 14.52),
                      "sg13g2_dlygate4sd2_1": kit(0.2315, 0.2551, 0.0150, 14.52)},
            "load_row": [{"load_pf": 0.001, "faster": {"edge": "rise", "delay_ns": 0.1264}, "kit_faster": {"edge": "rise", "delay_ns": 0.1983},
                          "below_neighbour_pct": 36.2, "inside": False},
                         {"load_pf": 0.0115, "faster": {"edge": "fall", "delay_ns": 0.2200}, "kit_faster": {"edge": "rise", "delay_ns": 0.2315},
                          "below_neighbour_pct": 5.0, "inside": True}]}
    return hold, statics, corners


def test_hold_section_takes_the_faster_edge_at_each_corner_in_both_orders():
    hold, statics, corners = hold_inputs()
    text = " ".join(" ".join(datasheet.hold_fixing("dml_dlyhold", hold, statics, corners, "A", "X")).split())
    assert "- tt - 220.0 (X fall) - 230.0 (X rise)" in text
    assert "- ss - 340.0 (X rise) - 350.0 (X fall)" in text
    assert "- sg13g2_dlygate4sd2_1 (nearest) - 231.5 - 255.1 - 231.5 (rise) - 15.00 - 14.52" in text
    assert "- dml_dlyhold - 230.0 - 220.0 - 220.0 (fall) - 2.10 - 6.80" in text
    assert "lies 5.0 % below it, within the 0 to 10 %" in text
    assert "- 1.0 - 126.4 (rise) - 198.3 (rise) - 36.2 - no" in text and "- 11.5 - 220.0 (fall) - 231.5 (rise) - 5.0 - yes" in text


def test_hold_section_says_outside_on_a_failed_verdict():
    hold, statics, corners = hold_inputs()
    hold["verdict"] = "fail"
    assert "outside the 0 to 10 %" in " ".join(datasheet.hold_fixing("dml_dlyhold", hold, statics, corners, "A", "X"))


@pytest.mark.parametrize("change, says", [(lambda hold: hold.update(cell="dml_dly4"), "hold report is for"),
                                          (lambda hold: hold.pop("verdict"), "no verdict"),
                                          (lambda hold: hold["cells"].pop("sg13g2_dlygate4sd1_1"), "lacks"),
                                          (lambda hold: hold.pop("nearest"), "lacks"),
                                          (lambda hold: hold.pop("load_row"), "load row lacks"),
                                          (lambda hold: hold.update(load_row=[]), "load row is empty")])
def test_hold_section_refuses_a_wrong_or_short_report(change, says):
    hold, statics, corners = hold_inputs()
    change(hold)
    with pytest.raises(datasheet.DatasheetError, match=says):
        datasheet.hold_fixing("dml_dlyhold", hold, statics, corners, "A", "X")


def test_datasheet_of_a_hold_cell_needs_its_report_and_another_cell_refuses_one(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert datasheet.main(datasheet_args(tmp_path, cell="dml_dlyhold")) == 1
    assert "needs cotter/hold's report" in capsys.readouterr().err
    (tmp_path / "hold.json").write_text("{not json")
    assert datasheet.main(datasheet_args(tmp_path, cell="dml_dlyhold") + ["--hold", str(tmp_path / "hold.json")]) == 1
    assert "cannot parse the hold report" in capsys.readouterr().err
    assert datasheet.main(datasheet_args(tmp_path) + ["--hold", str(tmp_path / "hold.json")]) == 1
    assert "no hold-fix cell" in capsys.readouterr().err


# dml_pdly2: select pins held through each run, and the select window

PDLY2 = char_setup.Cell("dml_pdly2", "X", ("A", "S0", "S1"), Function("A", ["A", "S0", "S1"]), "CLK", 1,
                        ("X", "A", "S0", "S1", "CLK", "VDD", "VSS"), Path("nowhere/dml_pdly2.spice"), 1.0)
STAGES = (("b1", 0), ("t1", 1), ("b2", 0), ("t2", 1), ("b3", 0), ("t3", 1), ("b4", 0), ("t4", 1))
SELECT = PLAN.select


def pdly2_bench(state=(("S1", 1), ("S0", 0)), limit=LIMIT):
    precharge = setup.Precharge(1, STAGES, 1, ("S1", "S0"), "type_b_headless")
    return runs.Bench(PDLY2, precharge, CORNER, RULES, PLAN, LOAD, PDLY2.netlist, limit, False, state, True)


def test_select_pins_hold_their_state_and_only_a_switches():
    test_bench = pdly2_bench()
    assert test_bench.data_inputs == ("A",)
    sources = test_bench.sources("A", PLAN.launch, runs.LAST + 1)
    assert sources["S1"] == [(0, 1)] and sources["S0"] == [(0, 0)]
    assert sources["A"][0] == (0, 1) and sources["A"][2][1] == 0


def test_select_states_count_up_with_the_first_pin_most_significant():
    assert setup.select_states(("S1", "S0")) == [(("S1", 0), ("S0", 0)), (("S1", 0), ("S0", 1)),
                                                 (("S1", 1), ("S0", 0)), (("S1", 1), ("S0", 1))]
    assert setup.state_label((("S1", 1), ("S0", 0))) == "S1S0_10"


def change(at, launch=None, whole=False, state=(("S1", 1), ("S0", 0)), pin="S0"):
    return runs.SelectChange(pdly2_bench(state), pin, at, "A", Path("build/dynamic/run/dml_pdly2/tt/select"), launch, whole)


def test_select_change_sources_put_the_change_at_its_time_from_the_clock():
    found = change(-0.2)
    sources = found.sources()
    ramp = found.bench.ramp
    clock = sources["CLK"][1][0] + ramp / 2
    flip = sources["S0"][1][0] + ramp / 2
    assert flip - clock == pytest.approx(-0.2, abs=1e-12)
    assert sources["S0"][0][1] == 0 and sources["S0"][-1][1] == 1
    assert sources["S1"] == [(0, 1)] and sources["A"] == [(0, 1)]
    assert found.end == pytest.approx(found.clock50 + SELECT.observe)
    assert change(SELECT.late, whole=True).end == pytest.approx(SELECT.lead + PLAN.period / 2)


def test_select_change_with_a_launch_moves_a_after_the_clock():
    found = change(SELECT.search_to, launch=0.03)
    sources, ramp = found.sources(), found.bench.ramp
    clock = sources["CLK"][1][0] + ramp / 2
    assert sources["A"][1][0] + ramp / 2 - clock == pytest.approx(0.03, abs=1e-12)


def test_select_change_starting_before_the_run_fails():
    with pytest.raises(CharError, match="before the run starts"):
        change(-SELECT.lead - 0.01).sources()


def held_wave(found, droop, back=True):
    """X of a held run: at VDD, dipping by droop 200 ps after the clock's 50 % point, back at VDD or not."""
    clock, end = found.clock50 * NS, found.end * NS
    bottom = VDD - droop
    points = [(0, VDD), (clock + 200 * PS, VDD), (clock + 300 * PS, bottom), (clock + 500 * PS, VDD if back else bottom),
              (end + 10 * PS, VDD if back else bottom)]
    return sampled({"v(x)": points, "v(a)": [(0, VDD), (end + 10 * PS, VDD)]}, end + 10 * PS, step=0.5 * PS)


@pytest.mark.parametrize("droop, passed", [(0.0999 * VDD, True), (0.1001 * VDD, False)])
def test_held_select_change_passes_just_inside_ten_percent_and_fails_just_past(droop, passed):
    found = change(0.0)
    result = found.measure(held_wave(found, droop), "case")
    assert result["passed"] is passed
    assert result["worst"] == pytest.approx(VDD - droop, abs=1e-6)


@pytest.mark.parametrize("back", [True, False])
def test_late_select_change_tells_whether_x_recovers(back):
    found = change(SELECT.late, whole=True)
    result = found.measure(held_wave(found, 0.3, back), "case")
    assert result["recovered"] is back and result["passed"] is False


def test_launched_select_change_gives_the_evaluate_delay():
    found = change(SELECT.search_to, launch=0.03)
    clock, end = found.clock50 * NS, found.end * NS
    a50 = clock + 30 * PS
    wave = sampled({"v(a)": [(0, VDD), (a50 - 10 * PS, VDD), (a50 + 10 * PS, 0), (end + 10 * PS, 0)],
                    "v(x)": [(0, VDD), (a50 + 370 * PS, VDD), (a50 + 390 * PS, 0), (end + 10 * PS, 0)]}, end + 10 * PS)
    assert found.measure(wave, "case")["evaluate"] == pytest.approx(380 * PS, abs=0.01 * PS)


def run_select_search(true, low=-0.5, high=0.05, steps=4):
    """The search against a change that passes up to true (ns)."""
    search = measure.search_select(low, high, steps)
    times = next(search)
    try:
        while True:
            times = search.send([at <= true for at in times])
    except StopIteration as stop:
        return stop.value


@pytest.mark.parametrize("true", [-0.49, 0.049, -0.1234])
def test_select_search_finds_the_latest_passing_change_inside_its_bracket(true):
    latest, undisturbed = run_select_search(true)
    assert not undisturbed
    assert true - 0.55 / 16 <= latest <= true


def test_select_search_just_past_its_late_end_reports_no_disturbance():
    assert run_select_search(0.051) == (0.05, True)


def test_select_search_just_past_its_early_end_fails():
    with pytest.raises(CharError, match="already disturbs"):
        run_select_search(-0.51)


def entry(latest, worst, level=1):
    return {"latest": latest, "worst": worst, "level": level}


@pytest.mark.parametrize("found, binding", [
    ([entry(0.05, 1.2), entry(-0.1, 1.2)], 1), ([entry(-0.1, 1.2), entry(0.05, 1.2)], 0),
    ([entry(0.05, 1.19), entry(0.05, 1.15)], 1), ([entry(0.05, 1.15), entry(0.05, 1.19)], 0),
    ([entry(0.05, 0.01, 0), entry(0.05, 0.05, 0)], 1), ([entry(0.05, 0.05, 0), entry(0.05, 0.01, 0)], 0),
    ([entry(0.05, 1.2), entry(0.05, 1.2)], 0)])
def test_binding_select_change_in_both_orders(found, binding):
    assert measure.worst_transition(found) == binding


def test_binding_select_change_of_nothing_fails():
    with pytest.raises(CharError, match="no select change"):
        measure.worst_transition([])


def fake_cycle(bench, evaluate, current=LIMIT * 0.5):
    return runs.Cycle(bench, "A", Path("run")), {"evaluate": evaluate, "current": current}


@pytest.mark.parametrize("delays, longest", [((300, 400), "S1S0_11"), ((400, 300), "S1S0_10")])
def test_longest_state_in_both_orders(delays, longest):
    from cotter.dynamic.__main__ import longest_states

    found = {}
    for state, delay in zip(((("S1", 1), ("S0", 0)), (("S1", 1), ("S0", 1))), delays):
        found[pdly2_bench(state), "A"] = {"evaluate": delay * PS}
    chosen = longest_states(found)[("dml_pdly2", "tt")]
    assert setup.state_label(chosen.state) == longest


@pytest.mark.parametrize("current, held", [(LIMIT * 0.999, False), (LIMIT * 1.001, True)])
def test_footed_output_stage_is_held_only_past_the_leakage_limit(current, held):
    from cotter.dynamic.__main__ import settled_currents

    bench = pdly2_bench()
    cycle, result = fake_cycle(bench, 400 * PS, current)
    settled, holds = settled_currents([bench], [cycle], [result], {("dml_pdly2", "tt"): bench}, Path("work"))
    assert settled["dml_pdly2", "tt"]["held"] is held
    assert bool(holds) is held
    if held:
        assert holds["dml_pdly2", "tt"].rest_only and holds["dml_pdly2", "tt"].folder == Path("work/dml_pdly2/tt/hold_A_S1S0_10")


def test_held_precharge_of_a_footless_input_stays_at_rest():
    found = runs.Hold(pdly2_bench(), "A", Path("hold"), rest_only=True)
    assert [name for name, _ in found.ends()] == ["rest"]
    assert found.sources()["A"][-1][1] == 1
    assert found.phases() * found.bench.phase == pytest.approx(2 * found.bench.phase + PLAN.hold)


@pytest.mark.parametrize("found, passed", [(103.0, True), (103.01, False), (97.0, True), (96.99, False)])
def test_confirm_just_inside_and_past_its_tolerance(found, passed):
    from cotter.dynamic.__main__ import confirmed

    assert confirmed(found, 100.0, 0.03) is passed


# the set-up of select cells

def plan_with(tmp_path, old, new):
    path = tmp_path / "dynamic.toml"
    text = (ROOT / "rules" / "dynamic.toml").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, says", [
    ("search_steps = 4", "steps = 4", r"\[select\] search_steps must be a int"),
    ("search_to_ns = 0.05", "search_to_ns = -0.05", r"\[select\] search_from_ns must lie before"),
    ('late_corner = "tt"', "late_corner = 3", r"\[select\] late_corner must be a corner name"),
    ("confirm_pct = 3", 'confirm_pct = "3"', r"\[select\] confirm_pct must be a float"),
    ("observe_ns = 1.5", "observe_ns = 0.01", r"\[select\] observe_ns must lie after"),
    ("lead_ns = 0.7", "lead_ns = 0.4", r"\[select\] lead_ns must leave room")])
def test_missing_or_garbled_select_entry_names_file_and_key(tmp_path, old, new, says):
    path = plan_with(tmp_path, old, new)
    with pytest.raises(CharError, match=rf"{path}: {says}"):
        setup.read_plan(path)


@pytest.mark.parametrize("old, new, says", [
    ('select = ["S1", "S0"]', 'select = ["S0", "S1"]', r"\[cell.dml_pdly2\] select must be \['S1', 'S0'\]"),
    ('select = ["S1", "S0"]\n', "", r"\[cell.dml_pdly2\] select must be \['S1', 'S0'\].*found \[\]"),
    ('input_gate = "type_b_headless"', 'input_gate = "type_b_headles"', r"\[cell.dml_pdly2\] input_gate must be one of"),
    ("inputs = 1\nselect", 'inputs = "high"\nselect', r"\[cell.dml_pdly2\] inputs must be 0 or 1"),
    ("[cell.dml_pdly2]", "[cell.dml_pdly3]", r"no \[cell.dml_pdly2\]")])
def test_missing_or_garbled_pdly2_entry_names_file_and_key(tmp_path, old, new, says):
    path = plan_with(tmp_path, old, new)
    with pytest.raises(CharError, match=rf"{path}: {says}"):
        setup.read_precharge(path, PDLY2, ("S1", "S0"))


def test_pdly2_entry_of_the_plan():
    precharge = setup.read_precharge(ROOT / "rules" / "dynamic.toml", PDLY2, ("S1", "S0"))
    assert precharge.inputs == 1 and precharge.select == ("S1", "S0") and precharge.input_gate == "type_b_headless"
    assert dict(precharge.stages) == dict(STAGES)


def test_a_cell_without_select_pins_must_not_name_any(tmp_path):
    path = plan_with(tmp_path, "[cell.dml_dly4]\ninputs = 1\n", '[cell.dml_dly4]\ninputs = 1\nselect = ["A"]\n')
    dly4 = char_setup.Cell("dml_dly4", "X", ("A",), Function("A", ["A"]), "CLK", 1, ("X", "A", "CLK", "VDD", "VSS"), Path("x"), 1.0)
    with pytest.raises(CharError, match=r"\[cell.dml_dly4\] select must be \[\]"):
        setup.read_precharge(path, dly4)


MIXED = {"type_a_footless": 4, "type_b_headless": 4, "type_a_footed": 1}


def test_a_mixed_cell_runs_as_the_gate_its_inputs_drive():
    assert setup.footed(MIXED, "case", "type_b_headless") is False
    assert setup.footed(MIXED, "case", "type_a_footed") is True
    with pytest.raises(CharError, match="mixed"):
        setup.footed(MIXED, "case")
    with pytest.raises(CharError, match="does not hold"):
        setup.footed(MIXED, "case", "type_b_headed")


def describe_file(tmp_path, when):
    path = tmp_path / "cells.toml"
    path.write_text(f'[dml_pdly2]\ninputs = ["A", "S0", "S1"]\nwhen = {when}\n')
    return path


@pytest.mark.parametrize("when, says", [('["S1", "S1"]', "distinct pin names"), ('"S1"', "distinct pin names"),
                                        ('["S2", "S0"]', "names S2, which are not inputs"),
                                        ('["S1", "S0", "A"]', "when holds every input")])
def test_garbled_when_names_file_and_cell(tmp_path, when, says):
    path = describe_file(tmp_path, when)
    with pytest.raises(CharError, match=rf"{path}: \[dml_pdly2\] .*{says}"):
        setup.read_when(path, "dml_pdly2")


def test_when_of_the_description(tmp_path):
    assert setup.read_when(describe_file(tmp_path, '["S1", "S0"]'), "dml_pdly2") == ("S1", "S0")


# the select-window searches of cotter/dynamic, on made-up run results

DELAYS = {(("S1", 0), ("S0", 0)): 275e-12, (("S1", 0), ("S0", 1)): 308e-12, (("S1", 1), ("S0", 0)): 354e-12,
          (("S1", 1), ("S0", 1)): 377e-12}
SHIFT = 9e-12


def fake_runs(disturbs=None, off=1.0):
    """run_all for select changes: a held change passes unless disturbs (pin, state before) gives the latest time that
    passes; a launched one gives the new state's delay plus the shift, times off."""
    from cotter.dynamic.__main__ import flipped

    def respond(job):
        if isinstance(job, runs.Hold):
            return {"rest": 1e-9}
        limit = (disturbs or {}).get((job.pin, job.bench.state), float("inf"))
        passed = job.at <= limit
        if job.launch is not None:
            return {"evaluate": (DELAYS[flipped(job.bench.state, job.pin)] + SHIFT) * off}
        found = {"passed": passed, "worst": VDD if passed else 0.5}
        if job.whole:
            found |= {"recovered": passed, "end_level": VDD if passed else 0.5}
        return found

    return lambda jobs, workers: [respond(job) for job in jobs]


def select_windows(monkeypatch, tmp_path, **fake):
    from cotter.dynamic import __main__ as main

    monkeypatch.setattr(main, "run_all", fake_runs(**fake))
    benches = {("dml_pdly2", "tt", state): pdly2_bench(state) for state in DELAYS}
    evaluates = {("dml_pdly2", "tt", state): delay for state, delay in DELAYS.items()}
    hold = runs.Hold(pdly2_bench(), "A", tmp_path / "hold", rest_only=True)
    return main.select_windows(benches, evaluates, {("dml_pdly2", "tt", "A"): (0.02, SHIFT)}, tmp_path, 1, [hold])


def test_select_windows_without_a_disturbance_end_at_the_bracket(monkeypatch, tmp_path):
    windows, more = select_windows(monkeypatch, tmp_path)
    window = windows["dml_pdly2", "tt"]
    assert len(window["transitions"]) == 8 and more == [{"rest": 1e-9}]
    assert all(entry["latest"] == SELECT.search_to and entry["undisturbed"] and entry["runs"] == 2
               for entry in window["transitions"])
    first = window["transitions"][0]
    assert (first["pin"], first["from"], first["to"]) == ("S1", "S1S0_00", "S1S0_10")
    assert first["expected_evaluate"] == pytest.approx(DELAYS[("S1", 1), ("S0", 0)] + SHIFT)
    assert window["late"]["pin"] == "S1" and window["late"]["from"] == "S1S0_00" and window["late"]["at_ns"] == SELECT.late


def test_select_windows_bind_on_the_change_that_disturbs_earliest(monkeypatch, tmp_path):
    disturbs = {("S0", (("S1", 1), ("S0", 1))): -0.1, ("S1", (("S1", 0), ("S0", 1))): 0.0}
    window = select_windows(monkeypatch, tmp_path, disturbs=disturbs)[0]["dml_pdly2", "tt"]
    binding = window["transitions"][window["binding"]]
    assert (binding["pin"], binding["from"]) == ("S0", "S1S0_11") and not binding["undisturbed"]
    assert -0.1 - SELECT.resolution <= window["latest_ns"] <= -0.1
    assert binding["runs"] == 2 + SELECT.steps
    assert window["late"]["pin"] == "S0" and window["late"]["from"] == "S1S0_11" and not window["late"]["recovered"]


@pytest.mark.parametrize("off", [1.031, 0.969])
def test_select_window_whose_confirm_misses_the_new_state_fails(monkeypatch, tmp_path, off):
    with pytest.raises(CharError, match=r"dml_pdly2 at tt, S1 flipping from 0 \+50.0 ps .*does not hold"):
        select_windows(monkeypatch, tmp_path, off=off)


def test_select_window_whose_change_disturbs_at_the_bracket_start_fails(monkeypatch, tmp_path):
    with pytest.raises(CharError, match=r"dml_pdly2 at tt, S0 flipping in state S1S0_10: the change at -0.5 ns already"):
        select_windows(monkeypatch, tmp_path, disturbs={("S0", (("S1", 1), ("S0", 0))): -0.6})
