"""Figures of the line's runs: how X answers a pulse, the narrowest pulse that reaches the rail, the band of
widths that gives a runt, and STA set against the transistors."""

from cotter.char.errors import CharError
from cotter.char.measure import crossings, value_at
from cotter.dynamic.measure import require_near

FULL, RUNT, VANISHED = "full", "runt", "vanished"
# the datasheet gives pulse widths to the picosecond
CLOSEST_NS = 0.001


def classify(peak, vdd, share):
    """full when the peak comes within share of vdd of VDD, vanished when it stays within share of vdd of 0 V,
    a runt in between."""
    if peak >= (1 - share) * vdd:
        return FULL
    if peak <= share * vdd:
        return VANISHED
    return RUNT


def pulse(wave, cause, effect, vdd, share, end, what):
    """{"peak": V, "kind": full, runt or vanished, "width_out": s or None} of effect's answer to a high pulse
    at cause. width_out is effect's time above 50 %, None when it does not pass 50 % both ways; effect must be
    back within share of vdd of 0 V at end."""
    rises = crossings(wave.time, wave[cause], vdd / 2, True, 0, end)
    if not rises:
        raise CharError(f"{what}: {cause} never rises through {vdd / 2:.4g} V")
    start = rises[0]
    values = [value for time, value in zip(wave.time, wave[effect]) if start <= time <= end]
    peak = max(values + [value_at(wave.time, wave[effect], start)])
    require_near(wave, effect, 0, vdd, share, end, what)
    up = crossings(wave.time, wave[effect], vdd / 2, True, start, end)
    down = crossings(wave.time, wave[effect], vdd / 2, False, up[0], end) if up else []
    width = down[-1] - up[0] if down else None
    return {"peak": peak, "kind": classify(peak, vdd, share), "width_out": width}


def bracketed(results):
    """Pulse runs [{"width": ns, "kind": ...}] in any order, sorted by width, with the index of the narrowest width
    that does not vanish and the index from which every wider width reaches the rail. The narrowest must vanish and
    the widest must reach the rail."""
    if not results:
        raise CharError("no pulse runs to read")
    ordered = sorted(results, key=lambda result: result["width"])
    widths = [result["width"] for result in ordered]
    if len(set(widths)) != len(widths):
        raise CharError(f"pulse widths {widths} repeat")
    if ordered[-1]["kind"] != FULL:
        raise CharError(f"the widest pulse, {widths[-1]:.4f} ns, gives a {ordered[-1]['kind']} output, so no placed "
                        f"width is known to pass")
    full = len(ordered)
    while full > 0 and ordered[full - 1]["kind"] == FULL:
        full -= 1
    if ordered[0]["kind"] != VANISHED:
        raise CharError(f"the narrowest pulse, {widths[0]:.4f} ns, gives a {ordered[0]['kind']} output, so the band "
                        f"of runts may reach below the placed widths")
    kept = next(number for number, result in enumerate(ordered) if result["kind"] != VANISHED)
    return ordered, kept, full


def pulse_band(results):
    """From pulse runs [{"width": ns, "kind": ...}] in any order: {"min_width": the narrowest placed width from
    which every wider one reaches the rail, "vanish_width": the widest placed width that vanishes below every
    width that does not, "widest_runt": the widest width that gave a runt, or None}. Widths between
    vanish_width and min_width are the forbidden band. The placed widths must bracket the band."""
    ordered, kept, full = bracketed(results)
    runts = [result["width"] for result in ordered if result["kind"] == RUNT]
    return {"min_width": ordered[full]["width"], "vanish_width": ordered[kept - 1]["width"],
            "widest_runt": max(runts) if runts else None}


def next_widths(results):
    """The widths that the band search runs next: the middle of the gap above vanish_width and the middle of the
    gap below min_width, rising. While no runt has been found the two gaps are one, and so is the width."""
    ordered, kept, full = bracketed(results)
    gaps = {(ordered[kept - 1]["width"], ordered[kept]["width"]), (ordered[full - 1]["width"], ordered[full]["width"])}
    return sorted((low + high) / 2 for low, high in gaps)


def band_search(low, high, steps):
    """The search for the band, with a fixed count of steps. It yields the widths (ns) of each step and is sent
    the results of their runs [{"width": ns, "kind": ...}, ...]; it returns every result. The first step runs
    low and high, which must vanish and reach the rail, and each of the steps after it runs next_widths, so
    each gap halves at every step."""
    if not 0 < low < high:
        raise CharError(f"the band search needs 0 < low < high, got {low} and {high} ns")
    results = list((yield [low, high]))
    for step in range(steps):
        widths = next_widths(results)
        closest = min(abs(width - result["width"]) for width in widths for result in results)
        if closest < CLOSEST_NS:
            raise CharError(f"step {step + 2} of the band search would place a width {closest * 1000:.2f} ps from one "
                            f"already run, below the {CLOSEST_NS * 1000:g} ps that the datasheet tells apart; "
                            f"use fewer steps")
        results += (yield widths)
    bracketed(results)
    return results


def placed_widths(rise, fall, offsets):
    """Pulse widths (ns) placed from the delay runs: D = rise - fall, times 1 + offset / 100 for each offset."""
    spread = rise - fall
    if not spread > 0:
        raise CharError(f"the line's rise delay {rise:.4f} ns is not longer than its fall delay {fall:.4f} ns, so "
                        f"no pulse narrows in it")
    return [spread * (1 + offset / 100) for offset in offsets]


def agree(sta, transistor, share, what):
    """STA's delay against the transistor level's, each (rise, fall) in ns: each edge within share of the
    transistor figure. Gives the two ratios, STA over transistor."""
    ratios = []
    for edge, ours, theirs in zip(("rise", "fall"), sta, transistor):
        if not theirs > 0 or not ours > 0:
            raise CharError(f"{what}: {edge} delays {ours} ns (STA) and {theirs} ns (transistors) must be positive")
        ratio = ours / theirs
        if abs(ratio - 1) > share:
            raise CharError(f"{what}: STA gives {ours:.4f} ns on the {edge} edge and the transistor-level run "
                            f"{theirs:.4f} ns; they differ by more than {share:.0%}")
        ratios.append(ratio)
    return tuple(ratios)
