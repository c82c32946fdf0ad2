"""Tests of cotter/linesheet on made-up netlists, a kept STA printout and synthetic waves; no simulator runs."""

import copy
import dataclasses
import json
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter.char import setup as char_setup  # noqa: E402
from cotter.char.errors import CharError  # noqa: E402
from cotter.char.logic import Function  # noqa: E402
from cotter.dynamic.setup import Precharge  # noqa: E402
from cotter.line import read_line  # noqa: E402
from cotter.linesheet import measure, runs, setup, sheet, sta  # noqa: E402
from cotter.linesheet.__main__ import corner_runs  # noqa: E402
from spicetools import sampled  # noqa: E402

CASES = ROOT / "tests" / "cases" / "linesheet"
PLAN = setup.read_plan(ROOT / "rules" / "line_runs.toml")
RULES = char_setup.read_setup(ROOT / "rules" / "char.toml")
CORNER = char_setup.Corner("tt", "tt", 1.2, 25.0)
VDD = 1.2
NS = 1e-9
OUTPUTS = {"dml_nand2b": "Y", "dml_nor2a": "Y", "dml_dly4": "X"}
INPUTS = {"dml_nand2b": ("A", "B"), "dml_nor2a": ("A", "B"), "dml_dly4": ("A",)}
FULL, RUNT, VANISHED = measure.FULL, measure.RUNT, measure.VANISHED


# The set-up

def test_the_repository_plan_reads():
    assert PLAN.bracket[0] < 0 < PLAN.bracket[1] and PLAN.steps >= 1


@pytest.mark.parametrize("change, says", [
    (("bracket_pct = [-2, 2]", "bracket_pct = [2, -2]"), "must rise"),
    (("bracket_pct = [-2, 2]", "bracket_pct = [-100, 2]"), "each above -100"),
    (("bracket_pct = [-2, 2]", "bracket_pct = [-2, 0, 2]"), "two numbers"),
    (("bracket_pct = [-2, 2]", "bracket_pct = [-2, \"2\"]"), "two numbers"),
    (("bracket_pct = [-2, 2]", "bracket = [-2, 2]"), "two numbers"),
    (("steps = 3", "steps = 0"), "1 or more"),
    (("steps = 3", "steps = 2.5"), "whole number"),
    (("steps = 3", "steps = true"), "whole number"),
    (("rail_pct = 10", "rail_pct = 50"), "between 0 and 50"),
    (("sta_pct = 10", "sta_pct = \"ten\""), "must be a float"),
    (("length_factor = 1.3", "length_factor = 0.9"), "1 or more"),
    (("S1 = 1", "S1 = 2"), r"\[select\] S1 must be 0 or 1"),
    (("S1 = 1", "S1 = true"), r"\[select\] S1 must be 0 or 1"),
    (("S0 = 1", "S0 = 0.5"), r"\[select\] S0 must be 0 or 1"),
    (("[select]", "[chosen]"), r"\[select\] must give the level"),
])
def test_a_bad_plan_fails(tmp_path, change, says):
    text = (ROOT / "rules" / "line_runs.toml").read_text()
    assert change[0] in text
    (tmp_path / "plan.toml").write_text(text.replace(*change))
    with pytest.raises(CharError, match=says):
        setup.read_plan(tmp_path / "plan.toml")


def test_a_missing_plan_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read line run set-up"):
        setup.read_plan(tmp_path / "absent.toml")


# The line's stages in the routed netlist

def test_stages_are_found_in_the_line_s_order():
    stages = setup.find_stages(CASES / "line3.v", "dml_line16", read_line(CASES / "line3.toml"), OUTPUTS)
    assert [(stage.instance, stage.input, stage.output) for stage in stages] == [
        ("first", "net1", "y1"), ("second", "y1", "y2"), ("third", "y2", "net2")]


@pytest.mark.parametrize("name", ["two_chains.v", "untied.v"])
def test_no_single_chain_fails(name):
    with pytest.raises(CharError, match=r"(2|0) chains of the line's 3 stages"):
        setup.find_stages(CASES / name, "dml_line16", read_line(CASES / "line3.toml"), OUTPUTS)


def test_each_stage_gets_its_wire_and_the_last_its_whole_net():
    stages = setup.find_stages(CASES / "line3.v", "dml_line16", read_line(CASES / "line3.toml"), OUTPUTS)
    capacitances = {"y1": {"pin": 0.005, "wire": 0.001, "total": 0.006}, "y2": {"pin": 0.004, "wire": 0.002, "total": 0.006},
                    "net2": {"pin": 0.003, "wire": 0.0005, "total": 0.0035}}
    assert setup.stage_loads(capacitances, stages) == [0.001, 0.002, 0.0035]
    del capacitances["y2"]
    with pytest.raises(CharError, match="no capacitance of net y2, the output of second"):
        setup.stage_loads(capacitances, stages)


@pytest.mark.parametrize("total, fails", [(0.0200, False), (0.02001, True)])
def test_a_net_just_past_its_cell_s_max_capacitance_fails(total, fails):
    stages = setup.find_stages(CASES / "line3.v", "dml_line16", read_line(CASES / "line3.toml"), OUTPUTS)
    capacitances = {"y1": {"pin": 0.005, "wire": 0.001, "total": 0.006}, "y2": {"pin": 0.004, "wire": 0.002, "total": total},
                    "net2": {"pin": 0.003, "wire": 0.0005, "total": 0.0035}}
    limits = {stage.cell: 0.02 for stage in stages}
    if fails:
        with pytest.raises(CharError, match=r"stage 2 \(second, \w+\) drives 20.01 fF on net y2, past its max_capacitance of 20.00 fF"):
            setup.check_drive(capacitances, stages, limits)
    else:
        setup.check_drive(capacitances, stages, limits)


@pytest.mark.parametrize("totals, closest", [((0.010, 0.004), "second"), ((0.004, 0.010), "third")])
def test_the_closest_drive_is_the_largest_share_in_both_orders(totals, closest):
    stages = setup.find_stages(CASES / "line3.v", "dml_line16", read_line(CASES / "line3.toml"), OUTPUTS)
    capacitances = {"y1": {"pin": 0.001, "wire": 0.001, "total": 0.002},
                    "y2": {"pin": 0.001, "wire": 0.001, "total": totals[0]},
                    "net2": {"pin": 0.001, "wire": 0.001, "total": totals[1]}}
    found = setup.check_drive(capacitances, stages, {stage.cell: 0.05 for stage in stages})
    assert found["instance"] == closest and found["total_pf"] == 0.010 and found["max_capacitance_pf"] == 0.05


def test_the_closest_drive_is_a_share_of_each_cell_s_own_limit():
    stages = setup.find_stages(CASES / "line3.v", "dml_line16", read_line(CASES / "line3.toml"), OUTPUTS)
    capacitances = {"y1": {"pin": 0.001, "wire": 0.001, "total": 0.002},
                    "y2": {"pin": 0.001, "wire": 0.001, "total": 0.010},
                    "net2": {"pin": 0.001, "wire": 0.001, "total": 0.008}}
    limits = {"dml_nand2b": 0.05, "dml_nor2a": 0.05, "dml_dly4": 0.02}
    assert setup.check_drive(capacitances, stages, limits)["instance"] == "third"


def test_a_cell_without_max_capacitance_fails():
    stages = setup.find_stages(CASES / "line3.v", "dml_line16", read_line(CASES / "line3.toml"), OUTPUTS)
    capacitances = {net: {"pin": 0.001, "wire": 0.001, "total": 0.002} for net in ("y1", "y2", "net2")}
    with pytest.raises(CharError, match="no max_capacitance of"):
        setup.check_drive(capacitances, stages, {})


def test_a_missing_netlist_fails():
    with pytest.raises(CharError, match="cannot read netlist"):
        setup.find_stages(CASES / "absent.v", "dml_line16", read_line(CASES / "line3.toml"), OUTPUTS)


# STA

LOG = (CASES / "sta_tt.txt").read_text()
NETS = ["entry_b", "entry_a", *(f"n{number:02d}" for number in range(1, 16)), "net2"]
LINE16 = [setup.Stage("entry_nand", "dml_nand2b", "net1", "entry_b"), setup.Stage("entry_nor", "dml_nor2a", "entry_b", "entry_a")]
LINE16 += [setup.Stage(f"stage{number:02d}", "dml_dly4", NETS[number], NETS[number + 1]) for number in range(1, 17)]


def read_log(log=LOG):
    return sta.read(log, NETS, "A", "X", "case")


def test_sta_printout_gives_paths_and_net_capacitances():
    found = read_log()
    assert found["paths"]["rise"].arrival == 10.795 and found["paths"]["fall"].arrival == 1.4162
    assert found["nets"]["n01"] == {"pin": 0.00564, "wire": 0.000253, "total": 0.005894}
    assert found["nets"]["net2"]["total"] == 0.002702


def test_line_delay_is_the_sum_of_the_stage_delays_by_hand():
    """The line figure from entry_nand/A to stage16/X, against the Delay column summed over those rows."""
    figures = sta.stage_figures(read_log(), LINE16, OUTPUTS, INPUTS, "case")
    for edge in ("rise", "fall"):
        text = LOG.split(f"== path {edge}")[1].split("data arrival time")[0].splitlines()
        first = next(at for at, row in enumerate(text) if "entry_nand/A " in row)
        last = next(at for at, row in enumerate(text) if "stage16/X " in row)
        # each row: numbers, the edge mark, the pin and its cell; the Delay column is the last number but one
        delays = [float(numbers[-2]) for numbers in (row.split("^")[0].split(" v ")[0].split() for row in text[first + 1:last + 1])]
        assert figures[edge]["line"] == pytest.approx(sum(delays), abs=6e-4), edge
    # the rising edge crosses the self-restore networks: far slower than the falling one, never swapped
    assert figures["rise"]["line"] > 5 * figures["fall"]["line"]
    assert figures["rise"]["stage_arrivals"][-1] == 10.6744


@pytest.mark.parametrize("change, says", [
    (("== path rise\n", "== path rise\nNo paths found.\n"), "no rise path"),
    (("== end", "== cut"), "stops before its end"),
    (("Found 0 unannotated drivers.", "Found 3 unannotated drivers."), "3 drivers unannotated"),
    (("Found 0 unannotated drivers.", ""), "no parasitic annotation count"),
    (("== net n07", "== nothing"), "no section for net n07"),
    (("Wire capacitance", "Wires capacitance"), "no pin, wire and total capacitance"),
    (("   10.7950   data arrival time", "   10.7950   data time"), "no data arrival time"),
])
def test_a_garbled_or_short_sta_printout_fails(change, says):
    assert change[0] in LOG
    with pytest.raises(CharError, match=says):
        read_log(LOG.replace(*change, 1))


def test_a_path_that_turns_the_edge_over_fails():
    rows = LOG.split("== path fall")
    rows[1] = rows[1].replace("v output2/X (sg13g2_buf_1)", "^ output2/X (sg13g2_buf_1)").replace("v X (out)", "^ X (out)")
    with pytest.raises(CharError, match="the line inverts"):
        sta.stage_figures(read_log("== path fall".join(rows)), LINE16, OUTPUTS, INPUTS, "case")


def test_a_path_that_skips_a_stage_fails():
    with pytest.raises(CharError, match="passes stage07/X 0 times"):
        sta.stage_figures(read_log(LOG.replace("stage07/X", "stage7x/X")), LINE16, OUTPUTS, INPUTS, "case")


def test_a_missing_spef_fails_before_sta_runs(tmp_path):
    for name in ("line.v", "line.sdc", "lib.lib"):
        (tmp_path / name).write_text("")
    with pytest.raises(CharError, match="SPEF .*absent.spef not found"):
        sta.run(tmp_path / "run", tmp_path / "line.v", "dml_line16", tmp_path / "line.sdc", tmp_path / "absent.spef",
                [tmp_path / "lib.lib"], NETS)
    assert not (tmp_path / "run").exists()


# Pulses

@pytest.mark.parametrize("peak, kind", [(0.9 * VDD, FULL), (0.9 * VDD * 0.999, RUNT), (0.1 * VDD, VANISHED),
                                        (0.1 * VDD * 1.001, RUNT)])
def test_a_peak_just_past_each_limit(peak, kind):
    assert measure.classify(peak, VDD, 0.1) == kind


def pulse_wave(peak, high_ns=2.0, end_level=0.0):
    """A 5 ns pulse at v(a) from 1 ns; v(x) ramps to peak from 3 ns, stays there for high_ns and comes back."""
    top = 3 + 0.2 + high_ns
    return sampled({"v(a)": [(0, 0), (1 * NS, 0), (1.1 * NS, VDD), (6 * NS, VDD), (6.1 * NS, 0), (12 * NS, 0)],
                    "v(x)": [(0, 0), (3 * NS, 0), (3.2 * NS, peak), (top * NS, peak), ((top + 0.2) * NS, end_level),
                             (12 * NS, end_level)]}, 12 * NS)


def test_a_full_pulse_and_its_width():
    found = measure.pulse(pulse_wave(VDD), "v(a)", "v(x)", VDD, 0.1, 12 * NS, "case")
    assert found["kind"] == FULL and found["peak"] == pytest.approx(VDD)
    assert found["width_out"] == pytest.approx(2.2 * NS, abs=2e-12)


def test_a_runt_that_crosses_half_has_a_width_and_one_that_does_not_has_none():
    crossing = measure.pulse(pulse_wave(0.7 * VDD), "v(a)", "v(x)", VDD, 0.1, 12 * NS, "case")
    assert crossing["kind"] == RUNT and crossing["width_out"] > 0
    low = measure.pulse(pulse_wave(0.4 * VDD), "v(a)", "v(x)", VDD, 0.1, 12 * NS, "case")
    assert low["kind"] == RUNT and low["width_out"] is None


def test_an_output_left_high_at_the_end_fails():
    with pytest.raises(CharError, match="not within 10% of VDD of 0 V"):
        measure.pulse(pulse_wave(VDD, end_level=0.5 * VDD), "v(a)", "v(x)", VDD, 0.1, 12 * NS, "case")


def kinds(pairs):
    return [{"width": width, "kind": kind} for width, kind in pairs]


BAND = [(9.0, VANISHED), (9.1, VANISHED), (9.2, RUNT), (9.3, RUNT), (9.4, FULL), (9.5, FULL)]


@pytest.mark.parametrize("order", [1, -1])
def test_the_band_in_both_orders(order):
    found = measure.pulse_band(kinds(BAND[::order]))
    assert found == {"min_width": 9.4, "vanish_width": 9.1, "widest_runt": 9.3}


@pytest.mark.parametrize("order", [1, -1])
def test_a_runt_above_a_full_pulse_moves_the_minimum_width_up(order):
    pairs = [(9.0, VANISHED), (9.2, FULL), (9.3, RUNT), (9.4, FULL)]
    assert measure.pulse_band(kinds(pairs[::order])) == {"min_width": 9.4, "vanish_width": 9.0, "widest_runt": 9.3}


def test_no_runt_between_vanished_and_full():
    assert measure.pulse_band(kinds([(9.0, VANISHED), (9.2, FULL)])) == {"min_width": 9.2, "vanish_width": 9.0,
                                                                         "widest_runt": None}


@pytest.mark.parametrize("pairs, says", [
    ([(9.0, RUNT), (9.2, FULL)], "narrowest pulse, 9.0000 ns, gives a runt"),
    ([(9.0, VANISHED), (9.2, RUNT)], "widest pulse, 9.2000 ns, gives a runt"),
    ([(9.0, VANISHED), (9.0, FULL)], "repeat"),
    ([], "no pulse runs"),
])
def test_a_band_the_widths_do_not_bracket_fails(pairs, says):
    with pytest.raises(CharError, match=says):
        measure.pulse_band(kinds(pairs))


# The band search

def kind_of(width, vanish_below, full_from):
    if width < vanish_below:
        return VANISHED
    return FULL if width >= full_from else RUNT


def searched(low, high, steps, vanish_below, full_from, order=1):
    """Drives measure.band_search with a line whose pulses vanish below vanish_below and reach VDD from full_from,
    sending each step's results in the given order; gives (the widths of each step, every result)."""
    search, steps_run = measure.band_search(low, high, steps), []
    widths = next(search)
    try:
        while True:
            steps_run.append(widths)
            widths = search.send(kinds([(width, kind_of(width, vanish_below, full_from)) for width in widths])[::order])
    except StopIteration as stop:
        return steps_run, stop.value


def test_the_search_halves_both_gaps_at_every_step():
    steps, results = searched(8.0, 10.0, 3, 8.7, 9.3)
    assert steps == [[8.0, 10.0], [9.0], [8.5, 9.5], pytest.approx([8.75, 9.25])]
    assert measure.pulse_band(results) == {"min_width": 9.5, "vanish_width": 8.5, "widest_runt": 9.25}


def test_the_search_runs_one_width_until_it_finds_a_runt():
    steps, results = searched(8.0, 10.0, 3, 9.6, 9.7)
    assert steps == [[8.0, 10.0], [9.0], [9.5], [9.75]]
    assert measure.pulse_band(results) == {"min_width": 9.75, "vanish_width": 9.5, "widest_runt": None}


@pytest.mark.parametrize("order", [1, -1])
def test_the_search_takes_its_results_in_either_order(order):
    steps, results = searched(8.0, 10.0, 3, 8.7, 9.3, order)
    assert steps == [[8.0, 10.0], [9.0], [8.5, 9.5], pytest.approx([8.75, 9.25])]
    assert measure.pulse_band(results)["min_width"] == 9.5


def test_a_band_just_inside_each_end_of_the_bracket():
    # 2 / 2^4 = 0.125 ns is the gap after four steps
    _, results = searched(8.0, 10.0, 4, 8.01, 9.99)
    band = measure.pulse_band(results)
    assert band["vanish_width"] == 8.0 and band["min_width"] == 10.0
    assert band["widest_runt"] == pytest.approx(9.875)
    _, results = searched(8.0, 10.0, 4, 8.01, 8.02)
    band = measure.pulse_band(results)
    assert band["vanish_width"] == 8.0 and band["min_width"] == pytest.approx(8.125)


@pytest.mark.parametrize("vanish_below, full_from, says", [
    (7.99, 9.0, "narrowest pulse, 8.0000 ns, gives a runt"),
    (7.0, 7.5, "narrowest pulse, 8.0000 ns, gives a full"),
    (9.0, 10.01, "widest pulse, 10.0000 ns, gives a runt"),
    (10.5, 11.0, "widest pulse, 10.0000 ns, gives a vanished"),
])
def test_a_bracket_that_misses_the_band_fails(vanish_below, full_from, says):
    with pytest.raises(CharError, match=says):
        searched(8.0, 10.0, 3, vanish_below, full_from)


@pytest.mark.parametrize("low, high", [(10.0, 8.0), (9.0, 9.0), (0.0, 9.0)])
def test_a_search_without_a_bracket_fails(low, high):
    with pytest.raises(CharError, match="0 < low < high"):
        next(measure.band_search(low, high, 3))


def test_a_search_sent_no_results_fails():
    search = measure.band_search(8.0, 10.0, 3)
    next(search)
    with pytest.raises(CharError, match="no pulse runs"):
        search.send([])


def test_a_search_whose_gaps_fall_below_a_picosecond_fails():
    # 4 ns / 2^12 is below 1 ps, so the twelfth step after the bracket (the search's step 13) cannot be placed
    with pytest.raises(CharError, match="step 13 of the band search would place a width 0.98 ps from one"):
        searched(8.0, 12.0, 12, 9.0, 11.0)
    steps, _ = searched(8.0, 12.0, 11, 9.0, 11.0)
    assert len(steps) == 12


# Steps of parallel runs

@dataclasses.dataclass(frozen=True)
class Doubling:
    """A stand-in for a run: gives twice its value, or fails on a negative one."""

    value: float

    def run(self):
        if self.value < 0:
            raise CharError(f"run of {self.value} failed")
        return 2 * self.value


def doubler(values, rounds):
    total = 0.0
    for _ in range(rounds):
        answers = yield [Doubling(value) for value in values]
        total += sum(answers)
        values = answers
    return total


@pytest.mark.parametrize("workers", [1, 2])
def test_each_task_steps_on_its_own_answers(workers):
    tasks = {"short": doubler([1.0], 1), "long": doubler([1.0, 2.0], 3), "alone": doubler([5.0], 2)}
    assert runs.run_steps(tasks, workers) == {"short": 2.0, "long": 6.0 + 12.0 + 24.0, "alone": 10.0 + 20.0}


@pytest.mark.parametrize("workers", [1, 2])
def test_a_failed_run_stops_the_tasks(workers):
    tasks = {"good": doubler([1.0], 2), "bad": doubler([1.0, -1.0], 1)}
    with pytest.raises(CharError, match="run of -1.0 failed"):
        runs.run_steps(tasks, workers)


@dataclasses.dataclass(frozen=True)
class Slow:
    """A stand-in for a run that takes value / 20 s and gives value, so that later runs come back first."""

    value: float

    def run(self):
        time.sleep(self.value / 20)
        return self.value


def echo(values):
    answers = yield [Slow(value) for value in values]
    return answers


@pytest.mark.parametrize("workers", [1, 2])
def test_answers_keep_the_order_of_their_runs(workers):
    assert runs.run_steps({"echo": echo([3, 1, 2])}, workers) == {"echo": [3, 1, 2]}


@dataclasses.dataclass(frozen=True)
class Marking:
    """A stand-in for a long run: writes its file after a while, or fails at once without one."""

    path: Path

    def run(self):
        if self.path is None:
            raise CharError("run failed at once")
        time.sleep(5)
        self.path.write_text("done")


def marking(path):
    yield [Marking(path)]


def test_a_failed_run_does_not_wait_for_the_runs_in_flight(tmp_path):
    tasks = {"long": marking(tmp_path / "long"), "bad": marking(None)}
    with pytest.raises(CharError, match="run failed at once"):
        runs.run_steps(tasks, 2)
    assert not (tmp_path / "long").exists()


def test_a_task_that_asks_for_nothing_fails():
    with pytest.raises(CharError, match="asked for no runs"):
        runs.run_steps({"empty": doubler([], 1)}, 1)


def test_a_corner_keeps_each_edge_and_places_the_band_from_them(tmp_path):
    line = runs.Line(CORNER, RULES, PLAN, PAIR, CELLS, PRECHARGE, (0.0003, 0.0027))
    timing = {"edges": {"rise": {"line": 10.1}, "fall": {"line": 0.99}}}
    task = corner_runs(line, timing, PLAN, tmp_path, "case")
    jobs = next(task)
    assert [job.edge for job in jobs] == ["rise", "fall"]
    jobs = task.send([{"delay": 10e-9}, {"delay": 1e-9}])
    # D = 9 ns, and the bracket lies 2 % either side
    assert [job.width for job in jobs] == pytest.approx([8.82, 9.18])
    assert {(job.rise, job.fall) for job in jobs} == {(10.0, 1.0)}
    try:
        while True:
            jobs = task.send([{"width": job.width, "kind": kind_of(job.width, 8.95, 9.05)} for job in jobs])
    except StopIteration as stop:
        found = stop.value
    assert found["transistor"]["rise"]["delay"] == 10e-9 and found["transistor"]["fall"]["delay"] == 1e-9
    assert timing["ratios"] == pytest.approx((1.01, 0.99))
    assert len(found["pulses"]) == 7
    assert measure.pulse_band(found["pulses"]) == {"min_width": pytest.approx(9.09), "vanish_width": pytest.approx(8.91),
                                                   "widest_runt": pytest.approx(9.045)}


def test_widths_are_placed_from_rise_less_fall():
    assert measure.placed_widths(10.0, 1.0, (-10, 0, 10)) == pytest.approx([8.1, 9.0, 9.9])
    with pytest.raises(CharError, match="not longer than its fall delay"):
        measure.placed_widths(1.0, 1.0, (0,))


# STA against the transistors

def test_sta_just_inside_and_just_past_its_share_on_each_edge():
    assert measure.agree((10.99, 1.099), (10.0, 1.0), 0.1, "case") == pytest.approx((1.099, 1.099))
    for sta_delays in ((11.01, 1.0), (10.0, 0.899)):
        with pytest.raises(CharError, match="differ by more than 10%"):
            measure.agree(sta_delays, (10.0, 1.0), 0.1, "case")


@pytest.mark.parametrize("sta_delays", [(1.0, 10.0), (20.0, 2.0), (5.0, 0.5)])
def test_swapped_edges_or_a_factor_of_two_fail(sta_delays):
    with pytest.raises(CharError, match="differ by more than"):
        measure.agree(sta_delays, (10.0, 1.0), 0.1, "case")


# The line's decks and its precharge

NAND2B = char_setup.Cell("dml_nand2b", "Y", ("A", "B"), Function("!(A & B)", ["A", "B"]), "CLKB", 0,
                         ("Y", "A", "B", "CLKB", "VDD", "VSS"), Path("nowhere/dml_nand2b.spice"), 1.0)
NOR2A = char_setup.Cell("dml_nor2a", "Y", ("A", "B"), Function("!(A | B)", ["A", "B"]), "CLK", 1,
                        ("Y", "A", "B", "CLK", "VDD", "VSS"), Path("nowhere/dml_nor2a.spice"), 1.0)
CELLS = {"dml_nand2b": NAND2B, "dml_nor2a": NOR2A}
PRECHARGE = {"dml_nand2b": Precharge(1, (), 0), "dml_nor2a": Precharge(0, (), 1)}
PAIR = (setup.Stage("first", "dml_nand2b", "A", "y1"), setup.Stage("second", "dml_nor2a", "y1", "y2"))


def pair(stages=PAIR, loads=(0.0003, 0.0027)):
    return runs.Line(CORNER, RULES, PLAN, stages, CELLS, PRECHARGE, loads)


def test_the_deck_wires_each_mode_pin_by_its_static_level(tmp_path):
    for cell in CELLS.values():
        netlist = tmp_path / f"{cell.name}.spice"
        netlist.write_text(f".subckt {cell.name} {' '.join(cell.ports)}\n.ends\n")
    cells = {name: dataclasses.replace(cell, netlist=tmp_path / f"{name}.spice") for name, cell in CELLS.items()}
    line = runs.Line(CORNER, RULES, PLAN, PAIR, cells, PRECHARGE, (0.0003, 0.0027))
    deck = line.deck("case", [(0, 0)], [(0, 1)], 10, ["v(n2)"]).splitlines()
    assert "X1 n1 n0 n0 CLKB VDD VSS dml_nand2b" in deck
    assert "X2 n2 n1 n1 CLK VDD VSS dml_nor2a" in deck
    assert "C1 n1 0 0.0003p" in deck and "C2 n2 0 0.0027p" in deck
    assert any(row.startswith("VCLKB CLKB 0 PWL(0 0)") for row in deck)


def test_select_pins_sit_on_the_rails_the_plan_gives(tmp_path):
    """A stage with select pins ties only its other inputs to the net before it."""
    select = char_setup.Cell("case_sel", "X", ("A", "S0", "S1"), Function("A", ["A", "S0", "S1"]), "CLK", 1,
                             ("X", "A", "S0", "S1", "CLK", "VDD", "VSS"), tmp_path / "case_sel.spice", 1.0)
    select.netlist.write_text(f".subckt case_sel {' '.join(select.ports)}\n.ends\n")
    stages = (setup.Stage("only", "case_sel", "A", "y1"),)
    for levels, rails in (((("S1", 1), ("S0", 0)), "VDD VSS"), ((("S1", 0), ("S0", 1)), "VSS VDD")):
        plan = dataclasses.replace(PLAN, select=levels)
        line = runs.Line(CORNER, RULES, plan, stages, {"case_sel": select}, {"case_sel": Precharge(1, (), 1)}, (0.001,))
        deck = line.deck("case", [(0, 0)], [(0, 1)], 10, ["v(n1)"]).splitlines()
        s1, s0 = rails.split()
        assert f"X1 n1 n0 {s0} {s1} CLK VDD VSS case_sel" in deck


def test_each_stage_ties_its_inputs_but_the_select_pins():
    select = char_setup.Cell("case_sel", "X", ("A", "S0", "S1"), Function("A", ["A", "S0", "S1"]), "CLK", 1,
                             ("X", "A", "S0", "S1", "CLK", "VDD", "VSS"), Path("nowhere/case_sel.spice"), 1.0)
    cells = {"case_sel": select, "dml_nand2b": NAND2B}
    held = (("S1", 1), ("S0", 1))
    setup.check_ties([("dml_nand2b", ("A", "B")), ("case_sel", ("A",))], cells, held, "case")
    for line, levels in (([("case_sel", ("A",))], (("S1", 1),)), ([("case_sel", ("A", "S0"))], held),
                         ([("dml_nand2b", ("A",))], held)):
        with pytest.raises(CharError, match="but its inputs less the select pins are"):
            setup.check_ties(line, cells, levels, "case")


def test_sta_holds_the_select_ports_by_case_analysis():
    text = sta.script("line.v", "dml_line16", "line.sdc", "line.spef", ["a.lib"], [], "A", "X", (("S1", 1), ("S0", 0)))
    rows = text.splitlines()
    assert "set_case_analysis 1 [get_ports S1]" in rows and "set_case_analysis 0 [get_ports S0]" in rows
    assert rows.index("set_case_analysis 1 [get_ports S1]") > rows.index("read_sdc {line.sdc}")


def test_a_same_type_cascade_has_no_precharge_level():
    stages = (PAIR[1], setup.Stage("third", "dml_nor2a", "y2", "y3"))
    with pytest.raises(CharError, match="stage 2 \\(third, dml_nor2a\\) needs its input at 0"):
        pair(stages, (0.0, 0.0)).input_level()


def precharge_wave(job, first_ps, second_ps):
    """The pair precharged, evaluated from A's fall, then back: y1 reaches its band first_ps after the clock's
    50 % point and y2 second_ps after it."""
    rise, fall, end = job.times()
    inputs, clock = job.points()
    clock50 = fall + job.line.ramp / 2
    band = 0.1 * VDD

    def node(level, settle_ps):
        at = clock50 + settle_ps / 1000
        start = (1 - level) * VDD
        reached = level * VDD + (band if level == 0 else -band)
        return [(0, level * VDD), (rise + 0.8, level * VDD), (rise + 0.9, start), (clock50, start), (at * NS / NS, reached),
                (at + 0.05, level * VDD), (end, level * VDD)]

    return sampled({"v(n0)": [(time * NS, level * VDD) for time, level in inputs] + [(end * NS, VDD)],
                    "v(clk)": [(time * NS, level * VDD) for time, level in clock] + [(end * NS, 0)],
                    "v(n1)": [(time * NS, volts) for time, volts in node(0, first_ps)],
                    "v(n2)": [(time * NS, volts) for time, volts in node(1, second_ps)]}, end * NS)


@pytest.mark.parametrize("first_ps, second_ps, node", [(100, 300, "v(n2)"), (300, 100, "v(n1)")])
def test_the_precharge_is_the_slowest_node_in_both_orders(first_ps, second_ps, node):
    job = runs.PrechargeRun(pair(), 0.2, Path("case"))
    found = job.measure(precharge_wave(job, first_ps, second_ps), "case")
    assert found["precharge_node"] == node
    assert found["precharge"] == pytest.approx(max(first_ps, second_ps) * 1e-12, abs=1.5e-12)


def test_a_node_not_precharged_by_the_end_fails():
    job = runs.PrechargeRun(pair(), 0.2, Path("case"))
    with pytest.raises(CharError, match="v\\(n2\\) is at"):
        job.measure(precharge_wave(job, 100, PLAN.precharge_phase * 1000 + 500), "case")


def test_an_edge_run_whose_output_never_crosses_half_fails():
    job = runs.EdgeRun(pair(), "rise", 1.0, Path("case"))
    end = job.end()
    wave = sampled({"v(n0)": [(0, 0), (1 * NS, 0), (1.2 * NS, VDD), (end * NS, VDD)],
                    "v(n2)": [(0, 0), (end * NS, 0.45 * VDD)]}, end * NS)
    with pytest.raises(CharError, match="v\\(n2\\) never passes 0.6 V rising"):
        job.measure(wave, "case")


# The datasheet

def corner_figures(widths):
    pulses = [{"width": width, "peak": peak, "kind": kind, "width_out": out, "run": f"build/line/run/tt/pulse_{width}ns"}
              for width, peak, kind, out in widths]
    edges = {edge: {"port_to_port": 2.0, "line": 1.9, "stage_arrivals": [1.0, 1.9], "input_slew": 0.03} for edge in ("rise", "fall")}
    return {"vdd": VDD, "loads_pf": [0.0003, 0.0027],
            "sta": {"edges": edges, "ratios": [1.0, 1.0], "run": "build/line/run/tt/sta", "nets": {}, "libraries": [],
                    "drive": {"stage": 2, "instance": "second", "cell": "dml_nor2a", "total_pf": 0.0027, "max_capacitance_pf": 0.0643}},
            "transistor": {"rise": {"delay": 1.9e-9, "run": "r"}, "fall": {"delay": 0.2e-9, "run": "f"}},
            "precharge": {"evaluate": 2e-10, "precharge": 3e-10, "precharge_node": "v(x2.n3)", "run": "p"},
            "pulses": pulses, "band": measure.pulse_band(pulses)}


FIGURES = {"line": "dml_pair", "simulator": "ngspice-45", "block": "build/block/6_final", "slew_ns": 0.0966, "rail_pct": 10,
           "sta_pct": 10, "bracket_pct": [-1, 1], "search_steps": 1, "launch_ns": 0.5, "precharge_phase_ns": 10,
           "select": {"S1": 1, "S0": 0},
           "stages": [{"instance": "first", "cell": "dml_nand2b", "output": "y1"},
                      {"instance": "second", "cell": "dml_nor2a", "output": "y2"}],
           "corners": {name: corner_figures([(1.6, 0.01, VANISHED, None), (1.7, 0.5, RUNT, None), (1.8, 1.2, FULL, 1e-10)])
                       for name in ("tt", "ss")}}


def test_the_sheet_says_what_a_pulse_without_a_width_is(tmp_path):
    (tmp_path / "figures.json").write_text(json.dumps(FIGURES))
    text = sheet.write(sheet.read_figures(tmp_path / "figures.json"), "figures.json")
    rows = text.split("Pulse runs at tt")[1].split("Pulse runs at ss")[0]
    assert rows.count("does not pass 50 %") == 2 and "0.100" in rows
    assert "at least 1.800 ns wide" in text and "1.600 to 1.800" in text
    assert "inner node n3 of second (dml_nor2a)" in text
    assert "The closest is at tt stage 2 (second, dml_nor2a) with 2.70 fF of its 64.3 fF" in " ".join(text.split())
    assert "entry, dml_nand2b (first), is footless or headless" in " ".join(text.split())
    assert "with the select ports at S1 = 1, S0 = 0" in " ".join(text.split())


def test_the_sheet_refuses_figures_without_a_select_state():
    data = copy.deepcopy(FIGURES)
    data["select"] = {}
    with pytest.raises(sheet.SheetError, match="at which select state"):
        sheet.write(data, "figures.json")


def test_the_sheet_refuses_figures_without_the_closest_drive(tmp_path):
    data = copy.deepcopy(FIGURES)
    data["corners"]["ss"]["sta"].pop("drive")
    with pytest.raises(sheet.SheetError, match="at ss do not say which stage comes closest"):
        sheet.write(data, "figures.json")


def test_the_sheet_tells_a_headed_entry_from_a_headless_one(tmp_path):
    data = json.loads(json.dumps(FIGURES))
    data["stages"][0] = {"instance": "first", "cell": "dml_invb_hd", "output": "y1"}
    text = " ".join(sheet.write(data, "figures.json").split())
    assert "entry, dml_invb_hd (first), is footed or headed, so A may as well sit low" in text
    data["stages"][0]["cell"] = "nokit_inv"
    with pytest.raises(sheet.SheetError, match="no \\[nokit_inv\\]"):
        sheet.write(data, "figures.json")


@pytest.mark.parametrize("change, says", [
    (lambda data: data["corners"].pop("ss"), "needs tt and ss"),
    (lambda data: data["corners"]["tt"].pop("band"), "corner tt has no band"),
    (lambda data: data.pop("stages"), "no stages"),
    (lambda data: data.pop("select"), "no select"),
])
def test_the_sheet_refuses_short_figures(tmp_path, change, says):
    data = copy.deepcopy(FIGURES)
    change(data)
    (tmp_path / "figures.json").write_text(json.dumps(data))
    with pytest.raises(sheet.SheetError, match=says):
        sheet.read_figures(tmp_path / "figures.json")


def test_the_sheet_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(sheet.SheetError, match="not found"):
        sheet.read_figures(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(sheet.SheetError, match="cannot parse"):
        sheet.read_figures(tmp_path / "garbled.json")
