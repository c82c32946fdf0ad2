"""Figures of the line's runs: how X answers a pulse, the narrowest pulse that reaches the rail, the band of
widths that gives a runt, and STA set against the transistors."""

from cotter.char.errors import CharError
from cotter.char.measure import crossings, value_at
from cotter.dynamic.measure import require_near

FULL, RUNT, VANISHED = "full", "runt", "vanished"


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


def pulse_band(results):
    """From pulse runs [{"width": ns, "kind": ...}] in any order: {"min_width": the narrowest placed width from
    which every wider one reaches the rail, "vanish_width": the widest placed width that vanishes below every
    width that does not, "widest_runt": the widest width that gave a runt, or None}. Widths between
    vanish_width and min_width are the forbidden band. The placed widths must bracket the band."""
    if not results:
        raise CharError("no pulse runs to read")
    ordered = sorted(results, key=lambda result: result["width"])
    widths = [result["width"] for result in ordered]
    if len(set(widths)) != len(widths):
        raise CharError(f"pulse widths {widths} repeat")
    if ordered[-1]["kind"] != FULL:
        raise CharError(f"the widest pulse, {widths[-1]:.4f} ns, gives a {ordered[-1]['kind']} output, so no placed "
                        f"width is known to pass")
    at = len(ordered)
    while at > 0 and ordered[at - 1]["kind"] == FULL:
        at -= 1
    min_width = ordered[at]["width"]
    if ordered[0]["kind"] != VANISHED:
        raise CharError(f"the narrowest pulse, {widths[0]:.4f} ns, gives a {ordered[0]['kind']} output, so the band "
                        f"of runts may reach below the placed widths")
    first_kept = next(number for number, result in enumerate(ordered) if result["kind"] != VANISHED)
    runts = [result["width"] for result in ordered if result["kind"] == RUNT]
    return {"min_width": min_width, "vanish_width": ordered[first_kept - 1]["width"],
            "widest_runt": max(runts) if runts else None}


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
