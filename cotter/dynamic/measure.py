"""Figures of the dynamic-mode runs, read from their waves."""

from cotter.char.errors import CharError
from cotter.char.measure import crossings, integral, last_crossing, value_at


def band(level, vdd, share):
    """(low, high) volts within share of vdd of the rail at level (0 or 1)."""
    rail = level * vdd
    return rail - share * vdd, rail + share * vdd


def require_near(wave, node, level, vdd, share, at, what):
    volts = value_at(wave.time, wave[node], at)
    low, high = band(level, vdd, share)
    if not low <= volts <= high:
        raise CharError(f"{what}: {node} is at {volts:.4g} V at {at:.6g} s, not within {share:.0%} of VDD of {level * vdd:g} V")


def entered(wave, node, level, vdd, share, start, end, what):
    """Time in [start, end] at which node last comes within share of vdd of its rail at level, having been outside
    it at start; the node must stay inside from then until end."""
    threshold = (1 - share) * vdd if level else share * vdd
    require_near(wave, node, level, vdd, share, end, what)
    volts = value_at(wave.time, wave[node], start)
    if (volts >= threshold) if level else (volts <= threshold):
        raise CharError(f"{what}: {node} is already within {share:.0%} of VDD of its rail at {start:.6g} s")
    return last_crossing(wave, node, threshold, bool(level), start, end, what)


def precharge_time(wave, nodes, vdd, share, clock, end, what):
    """(node, seconds) of the slowest of nodes {name: precharge level} to come within share of vdd of its rail,
    counted from the clock's 50 % point; on a tie, the first."""
    slowest = None
    for node, level in nodes.items():
        found = entered(wave, node, level, vdd, share, clock, end, what) - clock
        if slowest is None or found > slowest[1]:
            slowest = (node, found)
    if slowest is None:
        raise CharError(f"{what}: no node to precharge")
    return slowest


def worst_level(wave, node, level, start, end, what):
    """The level of node farthest from its rail (level 0 or 1) over [start, end], in volts."""
    values = [value for time, value in zip(wave.time, wave[node]) if start <= time <= end]
    values += [value_at(wave.time, wave[node], start), value_at(wave.time, wave[node], end)]
    if not values:
        raise CharError(f"{what}: no point of {node} between {start:.6g} and {end:.6g} s")
    return min(values) if level else max(values)


def held_level(wave, node, level, vdd, share, start, end, what):
    """Worst level of a node held through evaluation, which must stay within share of vdd of its rail."""
    worst = worst_level(wave, node, level, start, end, what)
    low, high = band(level, vdd, share)
    if not low <= worst <= high:
        raise CharError(f"{what}: {node} reaches {worst:.4g} V while held, more than {share:.0%} of VDD from {level * vdd:g} V")
    return worst


def settled_current(wave, source, start, end, limit, what):
    """Mean current that source delivers over [start, end]; more than limit (A) is a fight or an unsettled node, not a figure."""
    mean = -integral(wave.time, wave[source], start, end) / (end - start)
    if not mean <= limit:
        raise CharError(f"{what}: {source} delivers {mean:.4g} A in the settled precharge phase, above the leakage "
                        f"limit of {limit:.4g} A, so the cell fights its clocked device or an inner node has not settled")
    return mean


def delay(wave, cause, effect, cause_rising, effect_rising, level, start, end, what):
    """Time from cause's first pass of level to effect's first pass after it, inside [start, end]."""
    found = crossings(wave.time, wave[cause], level, cause_rising, start, end)
    if not found:
        direction = "rising" if cause_rising else "falling"
        raise CharError(f"{what}: {cause} never passes {level:.4g} V {direction} between {start:.6g} and {end:.6g} s")
    after = crossings(wave.time, wave[effect], level, effect_rising, found[0], end)
    if not after:
        direction = "rising" if effect_rising else "falling"
        raise CharError(f"{what}: {effect} never passes {level:.4g} V {direction} between {found[0]:.6g} and {end:.6g} s")
    return after[0] - found[0]


def delivered(wave, source, intervals):
    """Charge that source delivers into the circuit over the intervals [(start, end)] (C)."""
    return sum(-integral(wave.time, wave[source], start, end) for start, end in intervals)


def stays_near(wave, node, level, vdd, share, start, end):
    """True when node stays within share of vdd of its rail over [start, end]."""
    low, high = band(level, vdd, share)
    return low <= worst_level(wave, node, level, start, end, node) <= high


def search_launch(low, high, steps):
    """Yields launches to try and is sent whether each passed; returns the earliest launch found to pass.

    low must fail and high must pass; each step halves the interval between them."""
    passed_low, passed_high = yield (low, high)
    if passed_low or not passed_high:
        raise CharError(f"the launch at {low:g} ns {'passes' if passed_low else 'fails'} and at {high:g} ns "
                        f"{'passes' if passed_high else 'fails'}, so the requirement does not lie between them")
    for _ in range(steps):
        middle = (low + high) / 2
        (passed,) = yield (middle,)
        if passed:
            high = middle
        else:
            low = middle
    return high


def search_select(low, high, steps):
    """Yields select-change times to try and is sent whether each passed; returns (the latest time found to
    pass, True when the change at high passes too, so that none in the bracket disturbs the output).

    low must pass; each step halves the interval between the latest pass and the earliest failure."""
    passed_low, passed_high = yield (low, high)
    if not passed_low:
        raise CharError(f"the change at {low:g} ns already disturbs the output, so the window does not start "
                        f"inside the bracket")
    if passed_high:
        return high, True
    for _ in range(steps):
        middle = (low + high) / 2
        (passed,) = yield (middle,)
        if passed:
            low = middle
        else:
            high = middle
    return low, False


def worst_transition(found):
    """Index of the binding select change in found, a list of {"latest": ns, "worst": V, "level": 0 or 1}: the
    one with the earliest latest passing time, then the one whose output strayed farthest from its rail; on a
    tie, the first."""
    if not found:
        raise CharError("no select change to choose from")

    def badness(entry):
        return (-entry["latest"], entry["worst"] if not entry["level"] else -entry["worst"])

    best = 0
    for index, entry in enumerate(found):
        if badness(entry) > badness(found[best]):
            best = index
    return best
