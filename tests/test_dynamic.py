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
