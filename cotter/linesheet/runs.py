"""Transistor-level runs of the line: its extracted cells in series, as the routed block connects them.

Stage k drives net n<k> and stage k + 1; the line's input is n0. Each net carries its routed wire's
capacitance, and the last one the whole load of the block's output net (wire and pins). A cell whose
mode pin is high in static mode takes CLK, and one whose mode pin is low takes CLKB, both ideal sources.
Select pins (dml_pdly2's S0 and S1) sit on the rail that the plan's [select] gives them.
"""

import dataclasses
import multiprocessing
import queue
from pathlib import Path

from cotter.char import spice
from cotter.char.errors import CharError
from cotter.char.runs import execute, ramp
from cotter.dynamic import measure as dynamic_measure
from cotter.dynamic.runs import simulate

from . import measure

NS = 1e-9


@dataclasses.dataclass(frozen=True)
class Line:
    """What every run of the line at one corner shares. cells maps each cell's name to its cotter.char Cell,
    precharge to its cotter.dynamic Precharge; loads holds each stage output's capacitance to ground (pF)."""

    corner: object
    setup: object
    plan: object
    stages: tuple
    cells: dict
    precharge: dict
    loads: tuple

    @property
    def ramp(self):
        return ramp(self.setup, self.setup.slews[self.setup.reference_slew])

    @property
    def output(self):
        return f"v(n{len(self.stages)})"

    def net(self, number):
        return f"n{number}"

    def mode_net(self, cell):
        return "CLK" if cell.level else "CLKB"

    def deck(self, title, input_points, clock_points, end, probes):
        """A deck of the line: input_points and clock_points are (ns, level) of n0 and of CLK; CLKB is CLK's
        complement."""
        vdd = self.corner.vdd
        if len(self.loads) != len(self.stages):
            raise CharError(f"{len(self.loads)} stage loads for {len(self.stages)} stages")
        lines = [f"* {title}", *spice.kit_lines(self.corner), spice.options(self.setup)]
        for name in sorted({stage.cell for stage in self.stages}):
            netlist = self.cells[name].netlist
            if not Path(netlist).is_file():
                raise CharError(f"extracted netlist {netlist} not found")
            lines.append(f".include {netlist}")
        lines += [f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0",
                  "VA n0 0 " + spice.pwl([(time * NS, level * vdd) for time, level in input_points]),
                  "VCLK CLK 0 " + spice.pwl([(time * NS, level * vdd) for time, level in clock_points]),
                  "VCLKB CLKB 0 " + spice.pwl([(time * NS, (1 - level) * vdd) for time, level in clock_points])]
        for number, (stage, load) in enumerate(zip(self.stages, self.loads), 1):
            cell = self.cells[stage.cell]
            held = {pin: "VDD" if level else "VSS" for pin, level in self.plan.select if pin in cell.inputs}
            pins = {cell.output: self.net(number), "VDD": "VDD", "VSS": "VSS"}
            pins |= {pin: held.get(pin, self.net(number - 1)) for pin in cell.inputs}
            if cell.mode_pin:
                pins[cell.mode_pin] = self.mode_net(cell)
            if set(pins) != set(cell.ports):
                raise CharError(f"{cell.name}: ports {' '.join(cell.ports)} are not its inputs, output, mode pin and supplies")
            lines.append(f"X{number} {' '.join(pins[port] for port in cell.ports)} {cell.name}")
            if load < 0:
                raise CharError(f"stage {number} ({stage.instance}): load {load} pF is negative")
            lines.append(f"C{number} {self.net(number)} 0 {load:.9g}p")
        lines += spice.transient(self.plan.time_step_ps * 1e-12, end * NS, probes)
        return "\n".join(lines)

    def static_clock(self):
        return [(0, 1)]

    def precharge_nodes(self):
        """{probe: precharge level} of every stage output and every inner stage node."""
        nodes = {}
        for number, stage in enumerate(self.stages, 1):
            precharge = self.precharge[stage.cell]
            for node, level in precharge.stages:
                nodes[f"v(x{number}.{node})"] = level
            nodes[f"v({self.net(number)})"] = precharge.output
        return nodes

    def input_level(self):
        """The level the line's input holds while it precharges: the first stage's need. Each later stage must
        get its need from the stage before it."""
        need = self.precharge[self.stages[0].cell].inputs
        for number, (before, stage) in enumerate(zip(self.stages, self.stages[1:]), 2):
            given, wanted = self.precharge[before.cell].output, self.precharge[stage.cell].inputs
            if given != wanted:
                raise CharError(f"stage {number} ({stage.instance}, {stage.cell}) needs its input at {wanted} while it "
                                f"precharges, and stage {number - 1} ({before.instance}) gives {given}")
        return need


def run_and_measure(job, inputs, clock, end, probes):
    """Runs job's deck of its line with inputs and clock (ns, level) until end (ns) and gives job.measure() of
    the wave; a failure names the run."""
    what = job.describe()
    try:
        wave = simulate(job.folder, job.line.deck(what, inputs, clock, end, probes), probes, end * NS)
        return job.measure(wave, what)
    except CharError as error:
        raise CharError(f"{what}: {error}") from None


@dataclasses.dataclass(frozen=True)
class EdgeRun:
    """One edge at the line's input, in static mode: the delay to the output's same edge."""

    line: Line
    edge: str
    expected: float
    folder: Path

    def describe(self):
        return f"line at {self.line.corner.name}, {self.edge} input edge, run folder {self.folder}"

    def end(self):
        plan = self.line.plan
        return plan.start + self.line.ramp + plan.length_factor * self.expected + plan.margin

    def run(self):
        line, plan, rising = self.line, self.line.plan, self.edge == "rise"
        points = [(0, 1 - rising), (plan.start, 1 - rising), (plan.start + line.ramp, int(rising))]
        return run_and_measure(self, points, line.static_clock(), self.end(), ["v(n0)", line.output])

    def measure(self, wave, what):
        """{"delay": s} from the input's 50 % point to the output's; the output must end at its rail."""
        line, rising = self.line, self.edge == "rise"
        vdd, end = line.corner.vdd, self.end() * NS
        delay = dynamic_measure.delay(wave, "v(n0)", line.output, rising, rising, vdd / 2, 0, end, what)
        dynamic_measure.require_near(wave, line.output, int(rising), vdd, line.plan.rail_share, end, what)
        return {"delay": delay}


@dataclasses.dataclass(frozen=True)
class PulseRun:
    """A high pulse of width ns at the line's input, 50 % to 50 %, in static mode: how X answers."""

    line: Line
    width: float
    rise: float
    fall: float
    folder: Path

    def describe(self):
        return f"line at {self.line.corner.name}, high pulse of {self.width:.4f} ns, run folder {self.folder}"

    def end(self):
        plan = self.line.plan
        return plan.start + self.line.ramp + max(self.rise, self.width + self.fall) + plan.margin

    def run(self):
        line, plan = self.line, self.line.plan
        up, down = plan.start, plan.start + self.width
        points = [(0, 0), (up, 0), (up + line.ramp, 1), (down, 1), (down + line.ramp, 0)]
        return run_and_measure(self, points, line.static_clock(), self.end(), ["v(n0)", line.output])

    def measure(self, wave, what):
        line = self.line
        found = measure.pulse(wave, "v(n0)", line.output, line.corner.vdd, line.plan.rail_share, self.end() * NS, what)
        return found | {"width": self.width}


@dataclasses.dataclass(frozen=True)
class PrechargeRun:
    """Dynamic mode: a precharge, an evaluation with the input switched, then the precharge that is timed, with
    the input back at its precharge level as the clock turns. Gives the line's evaluate delay and the time from
    the clock's 50 % point until the last node is within the rail share of its precharge level."""

    line: Line
    expected: float
    folder: Path

    def describe(self):
        return f"line at {self.line.corner.name}, dynamic mode, precharge after a full evaluation, run folder {self.folder}"

    def times(self):
        """(clock rise, clock fall, end) in ns."""
        plan, edge = self.line.plan, self.line.ramp
        rise = plan.start
        fall = rise + edge + plan.launch + edge + plan.length_factor * self.expected + plan.margin
        return rise, fall, fall + plan.precharge_phase

    def points(self):
        line, plan, edge = self.line, self.line.plan, self.line.ramp
        rise, fall, _ = self.times()
        rest = line.input_level()
        # both ramps last edge, so the input's 50 % point lies plan.launch after the clock's
        launch = rise + plan.launch
        inputs = [(0, rest), (launch, rest), (launch + edge, 1 - rest), (fall, 1 - rest), (fall + edge, rest)]
        clock = [(0, 0), (rise, 0), (rise + edge, 1), (fall, 1), (fall + edge, 0)]
        return inputs, clock

    def run(self):
        _, _, end = self.times()
        inputs, clock = self.points()
        return run_and_measure(self, inputs, clock, end, ["v(n0)", "v(CLK)", *self.line.precharge_nodes()])

    def measure(self, wave, what):
        """Every node precharged before the clock rises and evaluated before it falls; the evaluate delay from the
        input's 50 % point to the output's, and the precharge time of the slowest node."""
        line = self.line
        vdd, share = line.corner.vdd, line.plan.rail_share
        rise, fall, end = self.times()
        nodes = line.precharge_nodes()
        for node, level in nodes.items():
            dynamic_measure.require_near(wave, node, level, vdd, share, rise * NS, what)
            dynamic_measure.require_near(wave, node, 1 - level, vdd, share, fall * NS, what)
        rest = line.input_level()
        evaluate = dynamic_measure.delay(wave, "v(n0)", line.output, not rest, not nodes[line.output], vdd / 2,
                                         rise * NS, fall * NS, what)
        clock50 = (fall + line.ramp / 2) * NS
        node, precharge = dynamic_measure.precharge_time(wave, nodes, vdd, share, clock50, end * NS, what)
        return {"evaluate": evaluate, "precharge": precharge, "precharge_node": node}


def run_steps(tasks, workers):
    """Runs tasks {key: generator}, each of which yields a list of jobs, is sent the list of their results and
    returns its figures. A task's next jobs go into the one pool as soon as its own jobs are back, so no task waits
    for another. Gives {key: figures}; the first failure stops the pool and raises."""
    found, answers, waiting = {}, {}, object()

    def step(key, sent):
        try:
            jobs = tasks[key].send(sent)
        except StopIteration as stop:
            found[key] = stop.value
            return []
        if not jobs:
            raise CharError(f"task {key} asked for no runs")
        answers[key] = [waiting] * len(jobs)
        return [(key, number, job) for number, job in enumerate(jobs)]

    if workers <= 1:
        pending = [item for key in tasks for item in step(key, None)]
        while pending:
            key, number, job = pending.pop(0)
            answers[key][number] = job.run()
            if waiting not in answers[key]:
                pending += step(key, answers[key])
        return found

    # Leaving the pool's block terminates its workers, so a failure does not wait for the runs in flight.
    done = queue.SimpleQueue()
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        def submit(items):
            for key, number, job in items:
                pool.apply_async(execute, (job,), callback=lambda answer, key=key, number=number: done.put((key, number, answer)),
                                 error_callback=lambda error: done.put((None, None, error)))
            return len(items)

        running = sum(submit(step(key, None)) for key in tasks)
        while running:
            key, number, answer = done.get()
            running -= 1
            if key is None:
                raise answer
            answers[key][number] = answer
            if waiting not in answers[key]:
                running += submit(step(key, answers[key]))
    return found
