"""The two kinds of ngspice run: a pin toggled up and back in one transient, and a DC operating point."""

import dataclasses
import multiprocessing
from pathlib import Path

from . import measure, spice
from .errors import CharError
from .logic import when

NS = 1e-9
# Room after the ramp, in units of the transition bound. An RC-like output reaches 90 % of its
# swing about 1.7 slews (20 % to 80 %) after its input has settled, so 4 leaves a wide margin.
SETTLE_FACTOR = 4


def half_window(setup, slew, load, reference):
    """Length of each half of a toggle run (ns): lead, ramp, then room for a transition of up to
    max_transition_ns at the reference load, growing in proportion to the load above it."""
    lead = setup.time_step_ps / 1000
    settle = SETTLE_FACTOR * setup.max_transition * max(1.0, load / reference)
    return lead + ramp(setup, slew) + settle


def ramp(setup, slew):
    """A full-swing straight ramp whose 20 % to 80 % time is the table slew."""
    return slew * 100 / (setup.slew_upper_pct - setup.slew_lower_pct)


@dataclasses.dataclass(frozen=True)
class Half:
    input_rising: bool
    output_rising: bool | None
    delay: float | None
    slew: float | None
    energy: float
    charge: float


@dataclasses.dataclass(frozen=True)
class Toggle:
    """pin starts at level start, ramps over at the start of the first half and back at the start of the second.
    held gives every other input and the mode pin."""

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

    def levels(self, level):
        return dict(self.held) | {self.pin: level}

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
        lines = [f"* {cell.name}: {self.pin} toggled at {corner.name}", *spice.kit_lines(corner), spice.OPTIONS,
                 f".include {cell.netlist}", f"VVDD VDD 0 {vdd:g}", "VVSS VSS 0 0",
                 f"V{self.pin} {self.pin} 0 " + spice.pwl([(time * NS, level * vdd) for time, level in points])]
        lines += [f"V{pin} {pin} 0 {level * vdd:g}" for pin, level in self.held]
        lines += [f"CLOAD {cell.output} 0 {self.load:.9g}p", f"XDUT {' '.join(cell.ports)} {cell.name}"]
        step = self.setup.time_step_ps * 1e-12
        lines += [f".tran {step:.6g} {2 * self.half * NS:.12g} 0 {step:.6g}", ".control", "set wr_singlescale", "set wr_vecnames",
                  "run", f"wrdata wave.txt {' '.join(self.probes())}", "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def probes(self):
        return [f"v({self.cell.output})", f"v({self.pin})", "i(VVDD)", f"i(V{self.pin})"]

    def run(self):
        what = self.describe()
        try:
            spice.run(self.folder, self.deck(), stale=["wave.txt"])
            wave = measure.read_wrdata(self.folder / "wave.txt", self.probes(), 2 * self.half * NS)
            halves = [self._half(wave, at, what) for at in (0, 1)]
        except CharError as error:
            raise CharError(f"{what}: {error}") from None
        (self.folder / "wave.txt").unlink()
        return halves

    def _half(self, wave, at, what):
        vdd = self.corner.vdd
        start, end = at * self.half * NS, (at + 1) * self.half * NS
        before, after = (self.start, 1 - self.start) if at == 0 else (1 - self.start, self.start)
        output, related = f"v({self.cell.output})", f"v({self.pin})"
        energy = vdd * measure.delivered(wave, "i(VVDD)", start, end)
        charge = measure.delivered(wave, f"i(V{self.pin})", start, end)
        low, high = self.output_level(before), self.output_level(after)
        measure.require_settled(wave, output, low, vdd, start, what)
        if low == high:
            measure.require_settled(wave, output, high, vdd, end, what)
            return Half(bool(after), None, None, None, energy, charge)
        thresholds = (self.setup.slew_lower_pct, self.setup.delay_pct, self.setup.slew_upper_pct)
        found = measure.edge(wave, related, output, start, end, vdd, bool(after), bool(high), thresholds, what)
        return Half(bool(after), bool(high), found.delay / NS, found.slew / NS, energy, charge)


@dataclasses.dataclass(frozen=True)
class Leakage:
    cell: object
    corner: object
    state: tuple
    folder: Path

    def run(self):
        cell, corner = self.cell, self.corner
        levels = dict(self.state) | cell.static_levels()
        sources = {"VDD": corner.vdd, "VSS": 0.0} | {pin: level * corner.vdd for pin, level in levels.items()}
        lines = [f"* {cell.name}: leakage at {corner.name}, {when(dict(self.state))}", *spice.kit_lines(corner), spice.OPTIONS,
                 f".include {cell.netlist}", *(f"V{pin} {pin} 0 {volts:g}" for pin, volts in sources.items()),
                 f"XDUT {' '.join(cell.ports)} {cell.name}"]
        what = f"{cell.name} at {corner.name}, leakage in state {when(dict(self.state))}, run folder {self.folder}"
        try:
            log = spice.run(self.folder, "\n".join(spice.operating_point(lines, sources)))
            currents = spice.read_currents(log, sources, what)
        except CharError as error:
            raise CharError(f"{what}: {error}") from None
        # Power delivered by every source, supplies and inputs alike.
        return -sum(volts * currents[pin] for pin, volts in sources.items())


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


def mode_state(cell):
    """The first input state whose output already sits where the clocked device pulls it."""
    for state in cell.function.states():
        if cell.function.value(state) == cell.level:
            return state
    raise CharError(f"{cell.name}: no input state gives output {cell.level}, so {cell.mode_pin} cannot be toggled without a fight")

