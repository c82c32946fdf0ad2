"""Second checks of figures that sign-off does not simulate, by plain ngspice decks under tests/cases/char/second."""

import bisect
import copy
import itertools
import math
import sys
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter.char import flow, liberty, setup, spice  # noqa: E402
import spicetools  # noqa: E402
from spicetools import kit  # noqa: E402

DECKS = ROOT / "tests" / "cases" / "char" / "second"
RULES = ROOT / "rules" / "char.toml"
LIMITS = ROOT / "signoff" / "dml.limits.toml"
DESCRIBE = ROOT / "rules" / "dml_cells.toml"
NETLIST = ROOT / "build" / "extracted" / "{cell}.spice"
LEF = ROOT / "build" / "lef" / "{cell}.lef"
BUILT = ROOT / "build" / "lib"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss"}
WORKERS = spicetools.workers()

# Internal energy, pJ. At the reference point the deck gives 5.769 fJ rise and 0.031 fJ fall,
# and cotter/char 5.661 and 0.032 (its 20 ps time step costs the rise about 0.11 fJ). Swapped
# edges would be off by 5.7 fJ, a doubled rise by 5.8 fJ, and the load's C VDD^2 on the wrong
# edge by 16.6 fJ on both. 0.25 fJ passes the time step's error and stops all three.
ENERGY_TOLERANCE = 2.5e-4
# The deck's own result may move this much between its two window ends (0.015 fJ seen, from
# the slow tail of the node between the series NMOS once A has turned off)
WINDOW_TOLERANCE = 5e-5
# The built library should follow the deck within 1 % of the rise energy on both edges, since
# the fall is close to zero. It does not yet, see miss:char:energy_time_step in signoff/pending.
BUILT_SHARE = 0.01

# Leakage, relative. The DC runs agree to six digits, and the closest two states of
# dml_nand2b (53.3 and 61.4 pW) lie 13 % apart.
LEAKAGE_TOLERANCE = 0.01

# max_capacitance: the bisection runs search_steps steps from the reference load to 1 pF,
# and the result is rounded down to 0.0001 pF, so the limit lies less than one bisection
# step plus one rounding step above the found load.
SEARCH_CEILING = 1.0
ROUNDING = 0.0001
TRANSITION_SHARE = 0.01

# dml_dly4 with A driven by sg13g2_buf_1 at the reference load, against cell_rise and cell_fall
# read along slew at the slew measured at A. The deck's delays come out slower than the tables:
#   tt rise 706.5 ps against 688.8 ps at 99.8 ps, +17.6 ps (+2.6 %)
#   tt fall 105.6 ps against 102.4 ps at 80.1 ps, +3.2 ps (+3.1 %)
#   ss rise 1145.1 ps against 1115.1 ps at 152.9 ps, +30.0 ps (+2.7 %)
#   ss fall 174.5 ps against 169.8 ps at 130.4 ps, +4.7 ps (+2.8 %)
# A straight ramp at the reference slew in the same deck lands within 0.1 % of the tables, so
# the 3 % comes from the shape of the buffer's edge, not from the simulator settings. We allow
# 10 %, about three times the largest difference seen. A doubled or halved delay is 50 % or
# more off, and swapped edges are off by a factor of six or more.
DRIVEN_TOLERANCE = 0.10
# Side load on A, pF. buf_1 alone moves A in under 30 ps. At tt, 12 fF gives 75 ps rise and
# 62 ps fall, 22 fF gives 116 and 92 ps, and 18 fF brackets the reference slew.
SIDE_LOAD = 0.018


def table(path):
    with open(path, "rb") as file:
        return tomllib.load(file)


def corner(name):
    found = [entry for entry in table(LIMITS)["corner"] if entry["name"] == name]
    assert len(found) == 1, f"{LIMITS}: {len(found)} corners named {name}"
    return found[0]


def check_cell(cell, ports, mode_pin, level):
    """The decks hold the mode pin at a fixed level and connect the cell by position, so the
    description and the extracted port order must be the ones they assume."""
    entry = table(DESCRIBE)[cell]
    assert (entry.get("mode_pin"), entry.get("level")) == (mode_pin, level), f"{DESCRIBE}: {cell} no longer has {mode_pin} at {level}"
    netlist = Path(str(NETLIST).format(cell=cell))
    lines = [line.split() for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt")]
    found = [words[2:] for words in lines if words[1] == cell]
    assert found == [ports], f"{netlist}: ports of {cell} are {found}, the decks assume {ports}"
    return netlist


def simulate(folder, name, values, measures):
    return spicetools.simulate(folder, DECKS / name, values, measures)


def kit_values(name):
    entry = corner(name)
    return {"corner": name, "section": SECTIONS[entry["process"]], "temp": f"{entry['temp']:g}", "vdd": f"{entry['vdd']:g}"}


@pytest.fixture(scope="module")
def rules():
    return table(RULES)


@pytest.fixture(scope="module")
def reference():
    return setup.reference_load(setup.read_setup(RULES), setup.kit_pin_capacitance(setup.kit_liberty()))


@pytest.fixture(scope="module")
def point(rules, reference):
    """The reference point: slew (ns) and load (pF)."""
    return rules["index"]["slew_ns"][rules["reference"]["slew_index"]], reference


def characterised(work, cell, corner_name, slew, load, max_capacitance, reference):
    """cotter/char on one cell at one corner and one table point, through to its Liberty."""
    kit()
    rules = setup.read_setup(RULES)
    corners = [entry for entry in setup.read_corners(LIMITS) if entry.name == corner_name]
    assert len(corners) == 1, f"{LIMITS}: {len(corners)} corners named {corner_name}"
    cells = setup.read_cells(DESCRIBE, [cell], NETLIST, LEF)
    indices = {cell: flow.Index((slew,), (load,), max_capacitance)}
    results = flow.characterise(cells, corners, rules, indices, reference, work, WORKERS)
    text = liberty.library_text(f"second_{corner_name}", corners[0], cells, indices, results, rules, spice.version(), "extracted/*.spice")
    return parse_liberty(text)


def cell_group(library, name):
    found = [cell for cell in library.get_groups("cell") if cell.args == [name]]
    assert len(found) == 1, f"{len(found)} cells named {name}"
    return found[0]


def output_pin(cell, name="Y"):
    found = [pin for pin in cell.get_groups("pin") if pin.args == [name]]
    assert len(found) == 1, f"{len(found)} pins named {name}"
    return found[0]


def arc_power(cell, related, slew, load):
    """(rise_power, fall_power) of arc related to Y at the table point (slew, load), pJ."""
    groups = [group for group in output_pin(cell).get_groups("internal_power") if group["related_pin"].value == related]
    assert len(groups) == 1, f"{len(groups)} internal_power groups for {related}"
    found = []
    for edge in ("rise_power", "fall_power"):
        tables = groups[0].get_groups(edge)
        assert len(tables) == 1, f"{len(tables)} {edge} tables for {related}"
        found.append(spicetools.table_entry(tables[0], slew, load, f"{edge} of {related}"))
    return tuple(found)


def leakage_groups(cell):
    """{(A, B): value in pW} from the leakage_power groups."""
    found = {}
    for group in cell.get_groups("leakage_power"):
        levels = {}
        for term in group["when"].value.split("&"):
            term = term.strip()
            levels[term.lstrip("!")] = 0 if term.startswith("!") else 1
        assert sorted(levels) == ["A", "B"], f"when {group['when'].value!r} does not name A and B once each"
        state = levels["A"], levels["B"]
        assert state not in found, f"state {group['when'].value} has two leakage_power groups"
        found[state] = float(group["value"])
    return found


# Energy and leakage of dml_nand2b at tt

@pytest.fixture(scope="module")
def nand2b(tmp_path_factory, point, reference):
    slew, load = point
    library = characterised(tmp_path_factory.mktemp("char_nand2b"), "dml_nand2b", "tt", slew, load, load, reference)
    return cell_group(library, "dml_nand2b")


@pytest.fixture(scope="module")
def energy_deck(tmp_path_factory, point):
    slew, load = point
    netlist = check_cell("dml_nand2b", ["Y", "A", "B", "CLKB", "VDD", "VSS"], "CLKB", 0)
    values = kit_values("tt") | {"netlist": netlist, "slew": f"{slew:g}", "load": f"{load:g}"}
    names = ["energy_rise", "energy_rise_short", "energy_fall", "energy_fall_short", "y_high", "y_low"]
    found = simulate(tmp_path_factory.mktemp("energy") / "run", "energy_nand2b.sp", values, names)
    return {name: value * 1e12 if name.startswith("energy") else value for name, value in found.items()}


def test_deck_energy_does_not_depend_on_its_window(energy_deck):
    vdd = corner("tt")["vdd"]
    assert energy_deck["y_high"] == pytest.approx(vdd, abs=0.001 * vdd)
    assert energy_deck["y_low"] == pytest.approx(0, abs=0.001 * vdd)
    for edge in ("rise", "fall"):
        assert energy_deck[f"energy_{edge}_short"] == pytest.approx(energy_deck[f"energy_{edge}"], abs=WINDOW_TOLERANCE)


def test_energy_split_matches_the_deck(nand2b, energy_deck, point):
    rise, fall = arc_power(nand2b, "A", *point)
    assert rise == pytest.approx(energy_deck["energy_rise"], abs=ENERGY_TOLERANCE), f"rise_power {rise} pJ"
    assert fall == pytest.approx(energy_deck["energy_fall"], abs=ENERGY_TOLERANCE), f"fall_power {fall} pJ"


@pytest.mark.xfail(strict=True, reason="miss:char:energy_time_step, the 20 ps step puts rise_power 1.9 % low")
def test_built_library_energy_near_the_deck(energy_deck, point):
    path = BUILT / "dml_typ_1p20V_25C.lib"
    assert path.exists(), f"{path} is missing; run make first"
    rise, fall = arc_power(cell_group(parse_liberty(path.read_text()), "dml_nand2b"), "A", *point)
    allowed = BUILT_SHARE * abs(energy_deck["energy_rise"])
    assert rise == pytest.approx(energy_deck["energy_rise"], abs=allowed), f"{path}: rise_power {rise} pJ"
    assert fall == pytest.approx(energy_deck["energy_fall"], abs=allowed), f"{path}: fall_power {fall} pJ"


@pytest.fixture(scope="module")
def leakage_deck(tmp_path_factory):
    netlist = check_cell("dml_nand2b", ["Y", "A", "B", "CLKB", "VDD", "VSS"], "CLKB", 0)
    states = list(itertools.product((0, 1), repeat=2))
    names = [f"power{a}{b}" for a, b in states]
    found = simulate(tmp_path_factory.mktemp("leakage") / "run", "leakage_nand2b.sp", kit_values("tt") | {"netlist": netlist}, names)
    return {state: found[name] * 1e12 for state, name in zip(states, names)}


def test_leakage_by_state_matches_a_dc_run(nand2b, leakage_deck):
    found = leakage_groups(nand2b)
    assert sorted(found) == sorted(leakage_deck)
    for state, value in found.items():
        assert value == pytest.approx(leakage_deck[state], rel=LEAKAGE_TOLERANCE), f"A={state[0]} B={state[1]}: {value} pW"


def test_leakage_states_lie_apart(leakage_deck):
    for (first, one), (second, other) in itertools.combinations(leakage_deck.items(), 2):
        assert abs(one - other) > LEAKAGE_TOLERANCE * max(one, other), f"states {first} and {second} differ too little to tell a swap"


# max_capacitance of dml_nor2a at ss

@pytest.fixture(scope="module")
def nor2a(tmp_path_factory, rules, reference):
    """(searched max_capacitance, the value in its Liberty)"""
    kit()
    name = rules["limits"]["max_capacitance_corner"]
    corners = [entry for entry in setup.read_corners(LIMITS) if entry.name == name]
    assert len(corners) == 1
    cells = setup.read_cells(DESCRIBE, ["dml_nor2a"], NETLIST, LEF)
    searched = flow.search_max_capacitance(cells, corners[0], setup.read_setup(RULES), reference, tmp_path_factory.mktemp("search"), WORKERS)
    found = searched["dml_nor2a"]
    library = characterised(tmp_path_factory.mktemp("char_nor2a"), "dml_nor2a", name, max(rules["index"]["slew_ns"]), found, found, reference)
    return found, float(output_pin(cell_group(library, "dml_nor2a"))["max_capacitance"])


@pytest.fixture(scope="module")
def step(rules, reference):
    """0.000341 pF with the rules of this release: (1 - 0.0115) / 2^12 + 0.0001."""
    return (SEARCH_CEILING - reference) / 2 ** rules["limits"]["search_steps"] + ROUNDING


@pytest.fixture(scope="module")
def transition_deck(tmp_path_factory, rules, nor2a, step):
    _, found = nor2a
    netlist = check_cell("dml_nor2a", ["Y", "A", "B", "CLK", "VDD", "VSS"], "CLK", 1)
    name = rules["limits"]["max_capacitance_corner"]
    values = kit_values(name) | {"netlist": netlist, "slew": f"{max(rules['index']['slew_ns']):g}",
                                 "found": f"{found:.6g}", "past": f"{found + step:.6g}"}
    edges = [f"{arc}_{edge}" for arc in ("a", "b") for edge in ("fall", "rise")]
    names = [f"{load}_{kind}{edge}" for load in ("found", "past") for kind in ("", "end_") for edge in edges]
    results = simulate(tmp_path_factory.mktemp("transition") / "run", "transition_nor2a.sp", values, names)
    vdd = corner(name)["vdd"]
    for load in ("found", "past"):
        for edge in edges:
            level = vdd if edge.endswith("rise") else 0
            assert results[f"{load}_end_{edge}"] == pytest.approx(level, abs=0.01 * vdd), f"{load} {edge} has not settled"
    return {load: max(results[f"{load}_{edge}"] for edge in edges) * 1e9 for load in ("found", "past")}


def test_liberty_holds_the_searched_max_capacitance(nor2a):
    searched, written = nor2a
    assert written == pytest.approx(searched, abs=1e-9)


def test_max_capacitance_reaches_max_transition(rules, transition_deck):
    limit = rules["limits"]["max_transition_ns"]
    assert transition_deck["found"] == pytest.approx(limit, rel=TRANSITION_SHARE), f"slowest transition {transition_deck['found']:.5g} ns"


def test_a_step_past_max_capacitance_exceeds_max_transition(rules, transition_deck, step):
    limit = rules["limits"]["max_transition_ns"]
    assert transition_deck["past"] > limit, f"slowest transition {transition_deck['past']:.5g} ns a step of {step:.6g} pF past"


def test_built_library_max_capacitance_near_the_search(nor2a, step):
    path = BUILT / "dml_slow_1p08V_125C.lib"
    assert path.exists(), f"{path} is missing; run make first"
    built = float(output_pin(cell_group(parse_liberty(path.read_text()), "dml_nor2a"))["max_capacitance"])
    _, written = nor2a
    assert abs(built - written) < step, f"{path}: max_capacitance {built} pF, the search gives {written} pF"


# Arc A to X of dml_dly4, A driven by a kit buffer

def thresholds(library):
    """(slew lower, delay, slew upper) in percent of VDD from the library header, which must use
    the same value on both edges, and the delay threshold at input and output alike."""
    found = {}
    for name in ("slew_lower_threshold_pct", "input_threshold_pct", "output_threshold_pct", "slew_upper_threshold_pct"):
        values = [library[f"{name}_{edge}"] for edge in ("rise", "fall")]
        assert None not in values, f"the library header lacks {name}_rise or {name}_fall"
        assert values[0] == values[1], f"{name} is {values[0]} on rise and {values[1]} on fall"
        found[name] = float(values[0])
    assert found["input_threshold_pct"] == found["output_threshold_pct"], "input and output delay thresholds differ"
    assert library["slew_derate_from_library"] is not None and float(library["slew_derate_from_library"]) == 1, \
        "slew_derate_from_library is not 1, so the tables' slews are not the times measured between the thresholds"
    return found["slew_lower_threshold_pct"], found["input_threshold_pct"], found["slew_upper_threshold_pct"]


def arc_timing(cell, output, related):
    groups = [group for group in output_pin(cell, output).get_groups("timing") if group["related_pin"].value == related]
    assert len(groups) == 1, f"{len(groups)} timing groups of {output} related to {related}"
    return groups[0]


def table_delay(timing, kind, slew, load):
    """Table kind (cell_rise or cell_fall) in the column of load, which must be an index_2
    entry, interpolated linearly along slew inside index_1, in ns."""
    tables = timing.get_groups(kind)
    assert len(tables) == 1, f"{len(tables)} {kind} tables"
    lacking = [name for name in ("index_1", "index_2", "values") if tables[0][name] is None]
    assert not lacking, f"{kind} lacks {lacking}"
    slews = [value for row in tables[0].get_array("index_1") for value in row]
    loads = [value for row in tables[0].get_array("index_2") for value in row]
    values = tables[0].get_array("values")
    assert len(values) == len(slews) and all(len(row) == len(loads) for row in values), f"{kind} is not {len(slews)} by {len(loads)}"
    assert all(first < second for first, second in zip(slews, slews[1:])), f"{kind}: index_1 does not rise"
    columns = [at for at, value in enumerate(loads) if value == pytest.approx(load, abs=1e-9)]
    assert len(columns) == 1, f"{kind}: {load} pF is not one column of index_2 {loads}"
    assert slews[0] <= slew <= slews[-1], f"{kind}: slew {slew} ns lies outside index_1 {slews}"
    above = min(max(bisect.bisect_left(slews, slew), 1), len(slews) - 1)
    below = above - 1
    share = (slew - slews[below]) / (slews[above] - slews[below])
    column = columns[0]
    return values[below][column] + share * (values[above][column] - values[below][column])


def driven_comparison(results, timing, load):
    """{edge: (table delay, deck delay, slew at A)} in ns, from the deck's results in seconds."""
    found = {}
    for edge in ("rise", "fall"):
        for name in (f"slew_{edge}", f"delay_{edge}"):
            assert name in results, f"the deck gave no {name}"
            assert math.isfinite(results[name]) and results[name] > 0, f"the deck gave {name} = {results[name]}"
        slew = results[f"slew_{edge}"] * 1e9
        found[edge] = table_delay(timing, f"cell_{edge}", slew, load), results[f"delay_{edge}"] * 1e9, slew
    return found


def built_library(name):
    corners = [entry for entry in setup.read_corners(LIMITS) if entry.name == name]
    assert len(corners) == 1, f"{LIMITS}: {len(corners)} corners named {name}"
    path = BUILT / f"{corners[0].library('dml')}.lib"
    assert path.exists(), f"{path} is missing; run make first"
    return parse_liberty(path.read_text())


@pytest.fixture(scope="module", params=["tt", "ss"])
def driven(request, tmp_path_factory, point):
    """(corner, {edge: (table delay, deck delay, slew at A)}) for dml_dly4 in the built library."""
    name = request.param
    slew, load = point
    library = built_library(name)
    lower, delay, upper = thresholds(library)
    netlist = check_cell("dml_dly4", ["X", "A", "CLK", "VDD", "VSS"], "CLK", 1)
    values = kit_values(name) | {"netlist": netlist, "stdcells": kit() / STDCELLS, "slew": f"{slew:g}", "load": f"{load:g}",
                                 "side": f"{SIDE_LOAD:g}", "lower": f"{lower:g}", "delay": f"{delay:g}", "upper": f"{upper:g}"}
    names = ["slew_rise", "delay_rise", "slew_fall", "delay_fall", "a_high", "x_high", "a_low", "x_low"]
    results = simulate(tmp_path_factory.mktemp(f"driven_{name}") / "run", "driven_dly4.sp", values, names)
    vdd = corner(name)["vdd"]
    for node in ("a", "x"):
        assert results[f"{node}_high"] == pytest.approx(vdd, abs=0.01 * vdd), f"{node.upper()} has not settled high"
        assert results[f"{node}_low"] == pytest.approx(0, abs=0.01 * vdd), f"{node.upper()} has not settled low"
    return name, driven_comparison(results, arc_timing(cell_group(library, "dml_dly4"), "X", "A"), load)


def test_buffer_drives_a_near_the_reference_slew(driven, rules):
    name, found = driven
    slews = rules["index"]["slew_ns"]
    at = rules["reference"]["slew_index"]
    for edge, (_, _, slew) in found.items():
        assert slews[at - 1] < slew < slews[at + 1], f"{name} {edge}: A moves in {slew * 1000:.1f} ps"


def test_buffer_driven_delay_follows_the_table(driven):
    name, found = driven
    for edge, (table, deck, slew) in found.items():
        assert deck == pytest.approx(table, rel=DRIVEN_TOLERANCE), \
            f"{name} {edge}: deck {deck * 1000:.1f} ps, cell_{edge} {table * 1000:.1f} ps at {slew * 1000:.1f} ps"


def test_tolerance_stops_doubled_and_swapped_delays(driven):
    name, found = driven
    rise, fall = found["rise"][0], found["fall"][0]
    for edge, (table, deck, _) in found.items():
        other = fall if edge == "rise" else rise
        for wrong in (2 * table, table / 2, other):
            assert deck != pytest.approx(wrong, rel=DRIVEN_TOLERANCE), f"{name} {edge}: {wrong * 1000:.1f} ps would pass"


@pytest.fixture(scope="module")
def typical():
    return built_library("tt")


@pytest.fixture(scope="module")
def dly4_timing(typical):
    return arc_timing(cell_group(typical, "dml_dly4"), "X", "A")


def test_thresholds_fail_on_a_missing_or_uneven_header(typical):
    assert thresholds(typical) == (20, 50, 80)

    def changed(name, value):
        library = copy.deepcopy(typical)
        if value is None:
            library.attributes = [attribute for attribute in library.attributes if attribute.name != name]
        else:
            library[name] = value
        return library

    cases = [("slew_upper_threshold_pct_fall", None, "lacks slew_upper_threshold_pct"),
             ("slew_lower_threshold_pct_rise", 30, "slew_lower_threshold_pct is 30 on rise and 20 on fall"),
             ("input_threshold_pct_rise", 40, "input_threshold_pct is 40 on rise"),
             ("output_threshold_pct_fall", 45, "output_threshold_pct is 50 on rise and 45 on fall"),
             ("slew_derate_from_library", 0.5, "slew_derate_from_library"),
             ("slew_derate_from_library", None, "slew_derate_from_library")]
    for name, value, says in cases:
        with pytest.raises(AssertionError, match=says):
            thresholds(changed(name, value))
    both = changed("input_threshold_pct_rise", 45)
    both["input_threshold_pct_fall"] = 45
    with pytest.raises(AssertionError, match="input and output delay thresholds differ"):
        thresholds(both)


def test_comparison_fails_on_a_missing_or_garbled_result(dly4_timing, point):
    _, load = point
    good = {"slew_rise": 1e-10, "delay_rise": 7e-10, "slew_fall": 8e-11, "delay_fall": 1e-10}
    assert set(driven_comparison(good, dly4_timing, load)) == {"rise", "fall"}
    for name in good:
        missing = {key: value for key, value in good.items() if key != name}
        with pytest.raises(AssertionError, match=f"no {name}"):
            driven_comparison(missing, dly4_timing, load)
        for garbled in (math.nan, math.inf, 0.0, -good[name]):
            with pytest.raises(AssertionError, match=f"{name} = "):
                driven_comparison(good | {name: garbled}, dly4_timing, load)


def test_table_lookup_fails_off_the_table(dly4_timing, point, rules):
    slew, load = point
    slews = rules["index"]["slew_ns"]
    assert table_delay(dly4_timing, "cell_rise", slew, load) > 0
    with pytest.raises(AssertionError, match="not one column"):
        table_delay(dly4_timing, "cell_rise", slew, load + 0.0001)
    for outside in (slews[0] * 0.99, slews[-1] * 1.01):
        with pytest.raises(AssertionError, match="outside index_1"):
            table_delay(dly4_timing, "cell_fall", outside, load)
    with pytest.raises(AssertionError, match="0 rise_constraint tables"):
        table_delay(dly4_timing, "rise_constraint", slew, load)


def test_table_lookup_interpolates_between_index_points(dly4_timing, point, rules):
    _, load = point
    slews = rules["index"]["slew_ns"]
    at = rules["reference"]["slew_index"]
    for kind in ("cell_rise", "cell_fall"):
        first, second = (table_delay(dly4_timing, kind, slew, load) for slew in slews[at:at + 2])
        middle = table_delay(dly4_timing, kind, (slews[at] + slews[at + 1]) / 2, load)
        assert middle == pytest.approx((first + second) / 2, rel=1e-12)
        assert first != pytest.approx(second, rel=1e-3)
