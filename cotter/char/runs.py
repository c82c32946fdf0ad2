"""The two kinds of ngspice run: a pin toggled up and back in one transient, and a DC operating point."""

import dataclasses
import multiprocessing
from pathlib import Path

from . import measure, spice
from .errors import CharError
from .logic import when

NS = 1e-9


def half_window(setup, slew, load, reference):
    """Length of each half of a toggle run (ns): lead, ramp, then room for a transition of up to
    max_transition_ns at the reference load, growing in proportion to the load above it."""
    lead = setup.time_step_ps / 1000
    settle = setup.window_factor * setup.max_transition * max(1.0, load / reference)
    return lead + ramp(setup, slew) + settle


def ramp(setup, slew):
    """A full-swing straight ramp whose 20 % to 80 % time is the table slew."""
    return slew * 100 / (setup.slew_upper_pct - setup.slew_lower_pct)


def state_key(levels):
    return tuple(sorted(levels.items()))


@dataclasses.dataclass(frozen=True)
class Half:
    input_rising: bool
    output_rising: bool | None
    delay: float | None
    slew: float | None
    energy: float | None
    charge: float | None


@dataclasses.dataclass(frozen=True)
class Toggle:
    """pin starts at level start, ramps over at the start of the first half and back at the start of the second.
    held gives every other input and the mode pin. settled holds the DC currents of the state that ends
    each half, by source; without it the run measures delay and slew only."""

    cell: object
    corner: object
    setup: object
    pin: str
    start: int
    held: tuple
    slew: float
    load: float
    half: float
    folder: Path
    settled: tuple | None = None
    # Pin runs give a capacitance only. A footed cell's foot floats while its mode pin is off and
    # recovers over microseconds, so their supply current never settles within the window.
    supply: bool = True

    def levels(self, level):
        return dict(self.held) | {self.pin: level}

    def end_levels(self):
        """Levels of every pin at the end of each half."""
        return self.levels(1 - self.start), self.levels(self.start)

    def output_level(self, level):
        levels = self.levels(level)
        return self.cell.function.value({pin: levels[pin] for pin in self.cell.inputs})

    def describe(self):
        state = " ".join(f"{pin}={level}" for pin, level in self.held)
        return (f"{self.cell.name} at {self.corner.name}, {self.pin} toggled with {state or 'no other pin'}, "
                f"slew {self.slew:g} ns, load {self.load:g} pF, run folder {self.folder}")

    def deck(self):
        cell, corner, vdd = self.cell, self.corner, self.corner.vdd
        lead, edge = self.setup.time_step_ps / 1000, ramp(self.setup, self.slew)
        other = 1 - self.start
        points = [(0, self.start), (lead, self.start), (lead + edge, other),
                  (self.half + lead, other), (self.half + lead + edge, self.start)]
        lines = [f"* {cell.name}: {self.pin} toggled at {corner.name}", *spice.kit_lines(corner), spice.options(self.setup),
                 f".include {cell.netlist}", f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0",
                 f"V{self.pin} {self.pin} 0 " + spice.pwl([(time * NS, level * vdd) for time, level in points])]
        lines += [f"V{pin} {pin} 0 {level * vdd:g}" for pin, level in self.held]
        lines += [f"CLOAD {cell.output} 0 {self.load:.9g}p", f"XDUT {' '.join(cell.ports)} {cell.name}"]
        step = self.setup.time_step_ps * 1e-12
        lines += spice.transient(step, 2 * self.half * NS, self.probes())
        return "\n".join(lines)

    def probes(self):
        return [f"v({self.cell.output})", f"v({self.pin})", "i(VVDD)", f"i(V{self.pin})"]

    def run(self):
        what = self.describe()
        try:
            spice.run(self.folder, self.deck(), stale=["wave.txt"])
            wave = measure.read_wrdata(self.folder / "wave.txt", self.probes(), 2 * self.half * NS)
            halves = [self.measure_half(wave, at, what) for at in (0, 1)]
        except CharError as error:
            raise CharError(f"{what}: {error}") from None
        (self.folder / "wave.txt").unlink()
        return halves

    def measure_half(self, wave, at, what):
        vdd, share = self.corner.vdd, self.setup.settled_pct / 100
        start, end = at * self.half * NS, (at + 1) * self.half * NS
        before, after = (self.start, 1 - self.start) if at == 0 else (1 - self.start, self.start)
        output, related = f"v({self.cell.output})", f"v({self.pin})"
        low, high = self.output_level(before), self.output_level(after)
        measure.require_settled(wave, output, low, vdd, start, share, what)
        measure.require_settled(wave, output, high, vdd, end, share, what)

        energy = charge = None
        if self.settled is not None:
            currents, allowed = self.settled[at], self.setup.standing_pct / 100
            for source in ("VDD", self.pin):
                if source not in currents:
                    raise CharError(f"{what}: no DC current of V{source} for the end of half {at}")
            scale = self.load * 1e-12 * vdd
            if self.supply:
                energy = vdd * measure.delivered(wave, "i(VVDD)", start, end, currents["VDD"], allowed, scale, what)
            charge = measure.delivered(wave, f"i(V{self.pin})", start, end, currents[self.pin], allowed, 0.0, what)

        if low == high:
            return Half(bool(after), None, None, None, energy, charge)
        thresholds = (self.setup.slew_lower_pct, self.setup.delay_pct, self.setup.slew_upper_pct)
        found = measure.edge(wave, related, output, start, end, vdd, bool(after), bool(high), thresholds, what)
        return Half(bool(after), bool(high), found.delay / NS, found.slew / NS, energy, charge)


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    """Every pin held at a level; gives the current of each source in ngspice's sense (into its + terminal)."""

    cell: object
    corner: object
    setup: object
    levels: tuple
    folder: Path

    def sources(self):
        return {"VDD": self.corner.vdd, "VSS": 0.0} | {pin: level * self.corner.vdd for pin, level in self.levels}

    def run(self):
        cell, corner, sources = self.cell, self.corner, self.sources()
        state = " ".join(f"{pin}={level}" for pin, level in self.levels)
        what = f"{cell.name} at {corner.name}, operating point {state}, run folder {self.folder}"
        lines = [f"* {cell.name}: operating point at {corner.name}, {state}", *spice.kit_lines(corner), spice.options(self.setup),
                 f".include {cell.netlist}", *(f"V{pin} {pin} 0 {volts:g}" for pin, volts in sources.items()),
                 f"XDUT {' '.join(cell.ports)} {cell.name}"]
        try:
            log = spice.run(self.folder, "\n".join(spice.operating_point(lines, sources)))
            return spice.read_currents(log, sources, what)
        except CharError as error:
            raise CharError(f"{what}: {error}") from None


def power(point, currents):
    """Power delivered by every source of an operating point, supplies and inputs alike (W)."""
    return -sum(volts * currents[pin] for pin, volts in point.sources().items())


def execute(job):
    return job.run()


def run_all(jobs, workers):
    """Results in the order of jobs; the first failure stops the pool and raises."""
    if not jobs:
        return []
    if workers <= 1:
        return [job.run() for job in jobs]
    with multiprocessing.get_context("fork").Pool(min(workers, len(jobs))) as pool:
        return list(pool.imap(execute, jobs, chunksize=1))


def toggle_folder(work, cell, corner, kind, pin, held, slew, load):
    state = "_".join(f"{name}{level}" for name, level in held) or "none"
    return Path(work) / cell.name / corner.name / kind / f"{pin}_{state}_s{slew:g}_l{load:.6g}"


def point_folder(work, cell, corner, levels):
    state = "_".join(f"{name}{level}" for name, level in state_key(levels))
    return Path(work) / cell.name / corner.name / "dc" / state


def mode_state(cell):
    """The first input state whose output already sits where the clocked device pulls it.

    In all four DML topologies the clocked device, once on, pulls the output to the level that
    the mode pin has in static mode (Type-A: CLK = 1 and the output precharged high)."""
    for state in cell.function.states():
        if cell.function.value(state) == cell.level:
            return state
    raise CharError(f"{cell.name}: no input state gives output {cell.level}, so {cell.mode_pin} cannot be toggled without a fight")


def state_label(state):
    """Liberty's condition for a side or input state, 1 where it holds no pin."""
    return when(state) or "1"
