"""Waveforms from ngspice's wrdata, and the delay, slew, charge and energy read from them."""

import bisect
import dataclasses
import math
from pathlib import Path

from .errors import CharError


@dataclasses.dataclass(frozen=True)
class Wave:
    time: list
    columns: dict

    def __getitem__(self, name):
        return self.columns[name.lower()]


@dataclasses.dataclass(frozen=True)
class Edge:
    delay: float
    slew: float
    energy: float


def read_wrdata(path, names, until):
    """Reads a file written with wr_singlescale and wr_vecnames, which must run to the time until."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CharError(f"{path}: ngspice wrote no data") from None
    expected = ["time", *(name.lower() for name in names)]
    if not lines or [word.lower() for word in lines[0].split()] != expected:
        raise CharError(f"{path}: header {lines[0] if lines else '(empty file)'!r} is not {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CharError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(row) != len(expected):
            raise CharError(f"{path}:{number}: {len(row)} values, not {len(expected)}")
        if not all(map(math.isfinite, row)):
            raise CharError(f"{path}:{number}: {line.strip()!r} is not finite")
        if rows and row[0] < rows[-1][0]:
            raise CharError(f"{path}:{number}: time runs backwards")
        rows.append(row)
    if len(rows) < 2:
        raise CharError(f"{path}: fewer than two time points")
    if rows[-1][0] < until * (1 - 1e-8):
        raise CharError(f"{path}: data end at {rows[-1][0]:.6g} s, short of the run's {until:.6g} s (truncated)")
    columns = list(zip(*rows))
    return Wave(list(columns[0]), {name: list(values) for name, values in zip(expected[1:], columns[1:])})


def inside(time, at):
    """at, moved onto the wave's ends when it misses them by rounding only (wrdata prints nine digits)."""
    slack = 1e-8 * abs(time[-1])
    if not time[0] - slack <= at <= time[-1] + slack:
        raise CharError(f"time {at:.6g} s lies outside the wave ({time[0]:.6g} to {time[-1]:.6g} s)")
    return min(max(at, time[0]), time[-1])


def value_at(time, values, at):
    """Linear interpolation; at must lie within the wave."""
    at = inside(time, at)
    right = min(max(bisect.bisect_left(time, at), 1), len(time) - 1)
    t0, t1 = time[right - 1], time[right]
    if t1 == t0:
        return values[right]
    return values[right - 1] + (values[right] - values[right - 1]) * (at - t0) / (t1 - t0)


def crossings(time, values, level, rising, start, end):
    """Times in [start, end] at which values pass level in the given direction."""
    first = max(bisect.bisect_left(time, start) - 1, 0)
    last = min(bisect.bisect_right(time, end) + 1, len(time))
    found = []
    for at in range(first + 1, last):
        before, after = values[at - 1], values[at]
        passed = before < level <= after if rising else before > level >= after
        if passed:
            crossing = time[at - 1] + (time[at] - time[at - 1]) * (level - before) / (after - before)
            if start <= crossing <= end:
                found.append(crossing)
    return found


def last_crossing(wave, name, level, rising, start, end, what):
    found = crossings(wave.time, wave[name], level, rising, start, end)
    if not found:
        direction = "rising" if rising else "falling"
        raise CharError(f"{what}: {name} never passes {level:.4g} V {direction} between {start:.6g} and {end:.6g} s")
    return found[-1]


def require_settled(wave, name, level, vdd, at, share, what):
    """The pin at `at` lies within share of vdd of its rail (level 0 or 1)."""
    volts = value_at(wave.time, wave[name], at)
    if abs(volts - level * vdd) > share * vdd:
        raise CharError(f"{what}: {name} is at {volts:.4g} V at {at:.6g} s, not within {share:.0%} of {level * vdd:g} V")


def edge(wave, related, output, start, end, vdd, input_rising, output_rising, thresholds, what):
    """Delay and slew of one output edge inside the half window [start, end], each by the last crossing of its threshold.

    thresholds are (slew lower, delay, slew upper) in percent of vdd.
    """
    lower, middle, upper = (vdd * pct / 100 for pct in thresholds)
    cause = last_crossing(wave, related, middle, input_rising, start, end, what)
    effect = last_crossing(wave, output, middle, output_rising, start, end, what)
    first, second = (lower, upper) if output_rising else (upper, lower)
    slew = last_crossing(wave, output, second, output_rising, start, end, what) - last_crossing(wave, output, first, output_rising, start, end, what)
    if slew <= 0:
        raise CharError(f"{what}: {output} passes {second:.4g} V before {first:.4g} V")
    return Edge(effect - cause, slew, None)


def integral(time, values, start, end):
    """Trapezoidal integral over [start, end], with the ends interpolated."""
    start, end = inside(time, start), inside(time, end)
    if not start < end:
        raise CharError(f"window {start:.6g} to {end:.6g} s is empty")
    inner = range(bisect.bisect_right(time, start), bisect.bisect_left(time, end))
    points = [(start, value_at(time, values, start)), *((time[at], values[at]) for at in inner), (end, value_at(time, values, end))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def delivered(wave, source, start, end, settled, share, scale, what):
    """Charge that a voltage source delivers into the circuit over [start, end], less its standing current at end.

    settled is the source's current at the DC operating point of the state that ends the window. The
    current at end may exceed it by so much that the excess, over the whole window, stays within share
    of the delivered charge plus scale (C). A larger excess means the circuit has not settled.
    ngspice gives a source's current as flowing into its positive terminal, hence the sign.
    """
    current = wave[source]
    total = -integral(wave.time, current, start, end)
    standing = -value_at(wave.time, current, end)
    excess = abs(standing + settled) * (end - start)
    allowed = share * (abs(total) + scale)
    if not excess <= allowed:
        raise CharError(f"{what}: {source} is {-standing:.4g} A at {end:.6g} s, not settled to its DC {settled:.4g} A "
                        f"(the excess moves the charge by {excess:.4g} C, more than {allowed:.4g} C)")
    return total - standing * (end - start)


def slowest(candidates):
    """The (label, Edge) with the largest delay; on a tie, the first."""
    if not candidates:
        raise CharError("no side state to choose from")
    for label, found in candidates:
        if not math.isfinite(found.delay):
            raise CharError(f"side state {label}: delay {found.delay} is not finite")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1].delay > best[1].delay:
            best = candidate
    return best
