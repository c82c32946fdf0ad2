"""The dynamic-mode ngspice runs of one cell, and the kit chain beside dml_dly4.

A run is a row of clock phases, each half the period long, starting in precharge. The mode pin
sits at its static level while the cell evaluates and at the other level while it precharges.
An input of a footless or headless cell moves after the evaluating clock edge, and one of a
footed or headed cell before it.
"""

import dataclasses
from pathlib import Path

from cotter.char import measure as wave_io
from cotter.char import spice
from cotter.char.errors import CharError
from cotter.char.runs import ramp

from . import measure

NS = 1e-9

# the phases of a cycle run
PRECHARGE, SWITCHED, RETURN, HELD, LAST = range(5)


def simulate(folder, deck, probes, end):
    """Runs deck in folder and gives its wave, which must reach end (s)."""
    spice.run(folder, deck, stale=["wave.txt"])
    wave = wave_io.read_wrdata(Path(folder) / "wave.txt", probes, end)
    (Path(folder) / "wave.txt").unlink()
    return wave


@dataclasses.dataclass(frozen=True)
class Bench:
    """What every run of one cell at one corner shares."""

    cell: object
    precharge: object
    corner: object
    setup: object
    plan: object
    load: float
    netlist: Path
    leakage_limit: float
    footed: bool
    # ((pin, level), ...) of the select pins, held through every run
    state: tuple = ()
    # a footless cell that also holds a footed or headed gate, whose foot or head floats while it precharges
    floating: bool = False

    @property
    def data_inputs(self):
        """The inputs that a run may switch: all but the select pins."""
        return tuple(pin for pin in self.cell.inputs if pin not in self.precharge.select)

    @property
    def phase(self):
        return self.plan.period / 2

    @property
    def launch(self):
        """ns from the clock's 50 % point to the input's in a cycle run."""
        if not self.footed:
            return self.plan.launch
        if self.plan.setup < self.plan.settle + self.ramp:
            raise CharError(f"the input's ramp, set {self.plan.setup:g} ns ahead of the clock, ends inside the last "
                            f"{self.plan.settle:g} ns of precharge, where the settled current is taken")
        return -self.plan.setup

    @property
    def ramp(self):
        return ramp(self.setup, self.setup.slews[self.setup.reference_slew])

    def clock50(self, phase):
        """Time (s) of the mode pin's 50 % point at the start of phase."""
        return (phase * self.phase + self.ramp / 2) * NS

    def mode_points(self, phases):
        """(ns, level) of the mode pin over phases, starting in precharge."""
        static = self.cell.level
        points, level = [(0, 1 - static)], 1 - static
        for phase in range(1, phases):
            other = static if phase % 2 else 1 - static
            points += [(phase * self.phase, level), (phase * self.phase + self.ramp, other)]
            level = other
        return points

    def nodes(self):
        return self.precharge.nodes(self.cell.output)

    def deck(self, title, sources, phases, probes, end=None):
        """A deck of phases clock phases, or of end ns when given."""
        cell, vdd = self.cell, self.corner.vdd
        if not self.netlist.is_file():
            raise CharError(f"extracted netlist {self.netlist} not found")
        lines = [f"* {title}", *spice.kit_lines(self.corner), spice.options(self.setup), f".include {self.netlist}",
                 f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0"]
        for pin, points in sources.items():
            lines.append(f"V{pin} {pin} 0 " + spice.pwl([(time * NS, level * vdd) for time, level in points]))
        lines += [f"CLOAD {cell.output} 0 {self.load:.9g}p", f"XDUT {' '.join(cell.ports)} {cell.name}"]
        length = phases * self.phase if end is None else end
        lines += spice.transient(self.plan.time_step_ps * 1e-12, length * NS, probes)
        return "\n".join(lines)

    def input_points(self, pin, switched, launch, phases):
        """(ns, level) of an input: at its precharge level, and when switched, leaving it launch ns after the
        clock's 50 % point in phase 1 (negative: before it) and coming back as phase 2 starts."""
        rest = self.precharge.inputs
        if pin in dict(self.state):
            return [(0, dict(self.state)[pin])]
        if pin != switched:
            return [(0, rest)]
        start = self.phase + launch
        points = [(0, rest), (start, rest), (start + self.ramp, 1 - rest)]
        if phases > RETURN:
            points += [(RETURN * self.phase, 1 - rest), (RETURN * self.phase + self.ramp, rest)]
        return points

    def sources(self, switched, launch, phases):
        sources = {self.cell.mode_pin: self.mode_points(phases)}
        for pin in self.cell.inputs:
            sources[pin] = self.input_points(pin, switched, launch, phases)
        return sources

    def probes(self, pin):
        return [*self.nodes(), f"v({pin})", f"v({self.cell.mode_pin})", "i(VVDD)", f"i(V{self.cell.mode_pin})", f"i(V{pin})"]

    def run(self, folder, title, pin, launch, phases):
        probes = self.probes(pin)
        return simulate(folder, self.deck(title, self.sources(pin, launch, phases), phases, probes), probes, phases * self.phase * NS)

    def rising(self, points, start, end):
        """Intervals (s) inside [start, end] during which a source of points (ns, level) rises or stays high."""
        intervals = []
        for (t0, v0), (t1, v1) in zip(points, points[1:] + [(end / NS, points[-1][1])]):
            if v1 > v0 or (v0 == v1 == 1):
                intervals.append((max(t0 * NS, start), min(t1 * NS, end)))
        return [(a, b) for a, b in intervals if b > a]


@dataclasses.dataclass(frozen=True)
class Cycle:
    """One input switched through a whole cycle, then a cycle with it held: evaluate delay, precharge time,
    settled precharge current, held level and energy per cycle."""

    bench: Bench
    pin: str
    folder: Path

    def describe(self):
        bench = self.bench
        return f"{bench.cell.name} at {bench.corner.name}, {bench.cell.mode_pin} clocked with {self.pin} switched, run folder {self.folder}"

    def run(self):
        what = self.describe()
        try:
            return self.measure(self.bench.run(self.folder, what, self.pin, self.bench.launch, LAST + 1), what)
        except CharError as error:
            raise CharError(f"{what}: {error}") from None

    def windows(self):
        """(name, start s, end s) of the switched and the held cycle of the energy figures. A footed cell's cycle
        starts with the input's edge, ahead of the clock."""
        phase = self.bench.phase * NS
        early = max(0, -self.bench.launch) * NS
        return [(name, start * phase - early, (start + 2) * phase - early)
                for name, start in (("switched", SWITCHED), ("held", HELD))]

    def measure(self, wave, what):
        bench, cell, vdd = self.bench, self.bench.cell, self.bench.corner.vdd
        phase, share, nodes = bench.phase * NS, bench.plan.rail_share, bench.nodes()
        output = f"v({cell.output})"
        level = bench.precharge.output

        # settled precharge; a footed cell's phase ends are still settling and are judged by its Hold run, and
        # those of a footless cell with a footed stage are judged by the caller
        limit = float("inf") if bench.footed or bench.floating else bench.leakage_limit
        currents = []
        for end in (SWITCHED, HELD, LAST + 1):
            for node, at in nodes.items():
                measure.require_near(wave, node, at, vdd, share, end * phase, what)
            currents.append(measure.settled_current(wave, "i(VVDD)", end * phase - bench.plan.settle * NS, end * phase,
                                                    limit, what))

        # evaluation with the input switched
        rest = bench.precharge.inputs
        if bench.footed:
            evaluate = measure.delay(wave, f"v({cell.mode_pin})", output, bool(cell.level), not level, vdd / 2, phase,
                                     RETURN * phase, what)
        else:
            evaluate = measure.delay(wave, f"v({self.pin})", output, not rest, not level, vdd / 2, phase, RETURN * phase, what)
        for node, at in nodes.items():
            measure.require_near(wave, node, 1 - at, vdd, share, RETURN * phase, what)

        # precharge after it
        node, precharge = measure.precharge_time(wave, nodes, vdd, share, bench.clock50(RETURN), HELD * phase, what)

        # evaluation with the input held
        held = measure.held_level(wave, output, level, vdd, share, HELD * phase, LAST * phase, what)

        # energy per cycle
        energy = {}
        for name, *window in self.windows():
            supply = measure.delivered(wave, "i(VVDD)", [window])
            mode = measure.delivered(wave, f"i(V{cell.mode_pin})", bench.rising(bench.mode_points(LAST + 1), *window))
            points = bench.input_points(self.pin, self.pin if name == "switched" else None, bench.launch, LAST + 1)
            data = measure.delivered(wave, f"i(V{self.pin})", bench.rising(points, *window))
            energy[name] = {"supply": vdd * supply, "mode": vdd * mode, "input": vdd * data}
        # A footed cell's first phase starts from the DC point and ends 1 ns after its input was set, so only the
        # precharges that follow an evaluation say what a clocked cell draws.
        current = max(currents[1:]) if bench.footed else max(currents)
        return {"evaluate": evaluate, "precharge": precharge, "precharge_node": node, "current": current,
                "held": held, "energy": energy}


@dataclasses.dataclass(frozen=True)
class Hold:
    """A footed or headed cell: one evaluation with the input set, then a precharge held for the plan's hold_ns with
    the input at rest and as long again with it at its evaluating level. Gives VDD's mean current over the last
    settle_ns of each, which must be at leakage level. A footless input may not move during precharge, so a
    footless cell with a footed stage holds the first precharge only (rest_only)."""

    bench: Bench
    pin: str
    folder: Path
    rest_only: bool = False

    def describe(self):
        bench = self.bench
        held = "at rest" if self.rest_only else "at rest and set"
        state = f" in state {' '.join(f'{pin}={level}' for pin, level in bench.state)}" if bench.state else ""
        return (f"{bench.cell.name} at {bench.corner.name}{state}, precharge held {bench.plan.hold:g} ns with {self.pin} "
                f"{held}, run folder {self.folder}")

    def ends(self):
        """(name, ns) of the end of each held precharge: with the input at rest, then set."""
        start = RETURN * self.bench.phase
        ends = (("rest", start + self.bench.plan.hold), ("set", start + 2 * self.bench.plan.hold))
        return ends[:1] if self.rest_only else ends

    def sources(self):
        """A cycle run's first three phases, the third held on and the input set again halfway."""
        bench, rest = self.bench, self.bench.precharge.inputs
        sources = bench.sources(self.pin, bench.launch, RETURN + 1)
        if not self.rest_only:
            again = self.ends()[0][1]
            sources[self.pin] += [(again, rest), (again + bench.ramp, 1 - rest)]
        return sources

    def phases(self):
        return RETURN + len(self.ends()) * round(self.bench.plan.hold / self.bench.phase)

    def run(self):
        what = self.describe()
        bench = self.bench
        probes = [*bench.nodes(), "i(VVDD)"]
        try:
            wave = simulate(self.folder, bench.deck(what, self.sources(), self.phases(), probes), probes,
                            self.phases() * bench.phase * NS)
            return self.measure(wave, what)
        except CharError as error:
            raise CharError(f"{what}: {error}") from None

    def measure(self, wave, what):
        bench, vdd = self.bench, self.bench.corner.vdd
        found = {}
        for name, end in self.ends():
            for node, level in bench.nodes().items():
                measure.require_near(wave, node, level, vdd, bench.plan.rail_share, end * NS, what)
            found[name] = measure.settled_current(wave, "i(VVDD)", (end - bench.plan.settle) * NS, end * NS,
                                                  bench.leakage_limit, what)
        return found


@dataclasses.dataclass(frozen=True)
class Launch:
    """One precharge and one evaluation, the input leaving its precharge level launch ns after the clock's
    50 % point: VDD charge over the run, whether every node stayed precharged until that point, and the
    evaluate delay."""

    bench: Bench
    pin: str
    launch: float
    folder: Path

    def describe(self):
        bench = self.bench
        return (f"{bench.cell.name} at {bench.corner.name}, {self.pin} launched {self.launch * 1000:+.1f} ps from "
                f"{bench.cell.mode_pin}, run folder {self.folder}")

    def run(self):
        what = self.describe()
        try:
            return self.measure(self.bench.run(self.folder, what, self.pin, self.launch, RETURN), what)
        except CharError as error:
            raise CharError(f"{what}: {error}") from None

    def measure(self, wave, what):
        bench, vdd = self.bench, self.bench.corner.vdd
        phase, share = bench.phase * NS, bench.plan.rail_share
        clock = bench.clock50(SWITCHED)
        for node, level in bench.nodes().items():
            measure.require_near(wave, node, level, vdd, share, min(clock, (bench.phase + self.launch) * NS), what)
        quiet = all(measure.stays_near(wave, node, level, vdd, share, phase, clock) for node, level in bench.nodes().items())
        charge = measure.delivered(wave, "i(VVDD)", [(0, RETURN * phase)])
        output = f"v({bench.cell.output})"
        evaluate = measure.delay(wave, f"v({self.pin})", output, not bench.precharge.inputs, not bench.precharge.output,
                                 vdd / 2, phase + min(0, self.launch * NS), RETURN * phase, what)
        return {"charge": charge, "quiet": quiet, "evaluate": evaluate}


@dataclasses.dataclass(frozen=True)
class SelectChange:
    """A precharge from the DC point in the bench's select state, then an evaluation during which select pin
    flips with its 50 % point at ns from the clock's. The clock's edge begins the plan's lead_ns into the run.

    With launch None every data input stays at its precharge level, and the run gives the output's worst level
    and whether it stayed within rail_pct of VDD of its precharge rail. With launch, data leaves its precharge
    level launch ns after the clock's 50 % point and the run gives the evaluate delay. The run ends observe_ns
    after the clock's 50 % point, or with whole at the end of the evaluation phase."""

    bench: Bench
    pin: str
    at: float
    data: str
    folder: Path
    launch: float | None = None
    whole: bool = False

    def describe(self):
        bench, levels = self.bench, dict(self.bench.state)
        moved = f"{self.data} launched {self.launch * 1000:+.1f} ps" if self.launch is not None else f"{self.data} held"
        return (f"{bench.cell.name} at {bench.corner.name}, {self.pin} flipping from {levels[self.pin]} "
                f"{self.at * 1000:+.1f} ps from {bench.cell.mode_pin} in state {' '.join(f'{pin}={level}' for pin, level in bench.state)}, "
                f"{moved}, run folder {self.folder}")

    @property
    def clock50(self):
        """ns from the run's start to the clock's 50 % point."""
        return self.bench.plan.select.lead + self.bench.ramp / 2

    @property
    def end(self):
        """ns from the run's start to its end."""
        select = self.bench.plan.select
        return select.lead + self.bench.phase if self.whole else self.clock50 + select.observe

    def sources(self):
        bench, lead, ramp = self.bench, self.bench.plan.select.lead, self.bench.ramp
        levels = dict(bench.state)
        if self.pin not in levels:
            raise CharError(f"{self.pin} is no select pin of {bench.cell.name}")
        static, rest = bench.cell.level, bench.precharge.inputs
        sources = {bench.cell.mode_pin: [(0, 1 - static), (lead, 1 - static), (lead + ramp, static)]}
        for pin in bench.cell.inputs:
            if pin == self.pin:
                old = levels[pin]
                sources[pin] = [(0, old), (lead + self.at, old), (lead + self.at + ramp, 1 - old)]
            elif pin in levels:
                sources[pin] = [(0, levels[pin])]
            elif pin == self.data and self.launch is not None:
                sources[pin] = [(0, rest), (lead + self.launch, rest), (lead + self.launch + ramp, 1 - rest)]
            else:
                sources[pin] = [(0, rest)]
        if lead + self.at < 0 or (self.launch is not None and lead + self.launch < 0):
            raise CharError(f"a source would move before the run starts, {lead:g} ns ahead of the clock's edge")
        return sources

    def probes(self):
        return [f"v({self.bench.cell.output})", f"v({self.data})"]

    def run(self):
        what = self.describe()
        bench = self.bench
        try:
            wave = simulate(self.folder, bench.deck(what, self.sources(), 0, self.probes(), self.end), self.probes(),
                            self.end * NS)
            return self.measure(wave, what)
        except CharError as error:
            raise CharError(f"{what}: {error}") from None

    def measure(self, wave, what):
        bench, vdd, share = self.bench, self.bench.corner.vdd, self.bench.plan.rail_share
        output, level = f"v({bench.cell.output})", bench.precharge.output
        if self.launch is not None:
            start = (self.clock50 + min(0, self.launch)) * NS
            return {"evaluate": measure.delay(wave, f"v({self.data})", output, not bench.precharge.inputs, not level,
                                              vdd / 2, start, self.end * NS, what)}
        worst = measure.worst_level(wave, output, level, 0, self.end * NS, what)
        low, high = measure.band(level, vdd, share)
        found = {"worst": worst, "passed": low <= worst <= high}
        if self.whole:
            found["end_level"] = measure.value_at(wave.time, wave[output], self.end * NS)
            found["recovered"] = low <= found["end_level"] <= high
        return found


def fight_free(bench, found, nominal):
    """A launch passes when no node left its precharge band before the clock's 50 % point and the VDD charge
    exceeds the nominal launch's by at most the fight share of the load's C x VDD."""
    allowed = bench.plan.fight_share * bench.load * 1e-12 * bench.corner.vdd
    return found["quiet"] and found["charge"] - nominal["charge"] <= allowed


@dataclasses.dataclass(frozen=True)
class Chain:
    """Cells in series, each with its inputs tied, the last one loaded: input to output delay on each edge.
    stages holds (cell, ports, inputs, output) for each, ports in the order of its subcircuit."""

    title: str
    corner: object
    setup: object
    plan: object
    stages: tuple
    netlists: tuple
    load: float
    folder: Path

    HALF = 5.0
    PROBES = ("v(A)", "v(X)")

    def describe(self):
        return f"{self.title} at {self.corner.name}, run folder {self.folder}"

    def deck(self):
        vdd, setup = self.corner.vdd, self.setup
        edge = ramp(setup, setup.slews[setup.reference_slew])
        points = [(0, 0), (1, 0), (1 + edge, 1), (1 + self.HALF, 1), (1 + self.HALF + edge, 0)]
        lines = [f"* {self.title}", *spice.kit_lines(self.corner), spice.options(setup)]
        for netlist in self.netlists:
            if not Path(netlist).is_file():
                raise CharError(f"extracted netlist {netlist} not found")
            lines.append(f".include {netlist}")
        lines += [f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0", "VA A 0 " + spice.pwl([(t * NS, v * vdd) for t, v in points])]
        net = "A"
        for number, (cell, ports, inputs, output) in enumerate(self.stages, 1):
            out = "X" if number == len(self.stages) else f"n{number}"
            pins = {output: out, "VDD": "VDD", "VSS": "VSS"} | {pin: net for pin in inputs}
            if set(pins) != set(ports):
                raise CharError(f"{cell}: ports {' '.join(ports)} are not its inputs, output and supplies")
            lines.append(f"X{number} {' '.join(pins[port] for port in ports)} {cell}")
            net = out
        lines.append(f"CLOAD X 0 {self.load:.9g}p")
        lines += spice.transient(self.plan.time_step_ps * 1e-12, self.end() * NS, self.PROBES)
        return "\n".join(lines)

    def end(self):
        return 1 + 2 * self.HALF

    def run(self):
        what = self.describe()
        try:
            wave = simulate(self.folder, self.deck(), self.PROBES, self.end() * NS)
            middle, split = self.corner.vdd / 2, (1 + self.HALF) * NS
            rise = measure.delay(wave, "v(A)", "v(X)", True, True, middle, 0, split, what)
            fall = measure.delay(wave, "v(A)", "v(X)", False, False, middle, split, self.end() * NS, what)
        except CharError as error:
            raise CharError(f"{what}: {error}") from None
        return {"rise": rise, "fall": fall}
