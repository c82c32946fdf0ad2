"""Hold-fix cells against the kit's delay cells: the faster static edge at the reference point, after extraction."""

import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path

from cotter import files
from cotter.char import flow, liberty, spice
from cotter.char.errors import CharError
from cotter.char.setup import kit_liberty, kit_pin_capacitance, load_index, read_cells, read_corners, read_setup, reference_load

EDGES = flow.EDGES
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class HoldError(Exception):
    """A hold check that cannot give a verdict."""


@dataclasses.dataclass(frozen=True)
class Limit:
    corner: str
    below_pct: float
    reason: str


@dataclasses.dataclass(frozen=True)
class Figures:
    """One cell at the reference point: delays in ns and internal energies in pJ, by output edge."""

    name: str
    area: float
    delay: dict
    energy: dict

    def faster(self):
        return faster_edge(self.delay)

    def slower(self):
        edge, _ = self.faster()
        other = EDGES[1 - EDGES.index(edge)]
        return other, self.delay[other]

    def mean_energy(self):
        return (self.energy["rise"] + self.energy["fall"]) / 2


# Judgement

def faster_edge(delays):
    """(edge, delay) of the smaller of the rise and fall delay; rise on a tie."""
    edge = min(EDGES, key=lambda edge: delays[edge])
    return edge, delays[edge]


def nearest(cell, neighbours):
    """The kit cell whose faster edge lies nearest the cell's own."""
    if not neighbours:
        raise HoldError(f"{cell.name}: no kit cell to compare with")
    _, delay = cell.faster()
    return min(neighbours, key=lambda kit: abs(kit.faster()[1] - delay))


def below_pct(delay, neighbour):
    """How far delay lies below neighbour, in percent of neighbour."""
    if not neighbour > 0:
        raise HoldError(f"the neighbour's faster edge {neighbour} ns is not positive")
    return (neighbour - delay) / neighbour * 100


def judge(delay, neighbour, limit_pct):
    """(passed, why) for a faster edge against the neighbour's: at or below it, and at most limit_pct below."""
    below = below_pct(delay, neighbour)
    if delay > neighbour:
        return False, f"slower than its neighbour by {-below:.2f} %"
    if below > limit_pct:
        return False, f"more than {limit_pct:g} % faster than its neighbour ({below:.2f} % below it)"
    return True, f"{below:.2f} % below its neighbour, within {limit_pct:g} %"


# Set-up

def read_limit(path):
    table = files.load_toml(path, "hold rules", HoldError)
    corner = table.get("corner")
    limit = table.get("limit")
    if not isinstance(corner, str):
        raise HoldError(f"{path}: corner must name a corner, found {corner!r}")
    if not isinstance(limit, dict):
        raise HoldError(f"{path}: [limit] is missing")
    below = limit.get("below_pct")
    reason = limit.get("reason")
    if isinstance(below, bool) or not isinstance(below, (int, float)) or not 0 <= below < 100:
        raise HoldError(f"{path}: [limit] below_pct must be a number from 0 to under 100, found {below!r}")
    if not isinstance(reason, str) or not reason.strip():
        raise HoldError(f"{path}: [limit] reason must give the limit's reason, found {reason!r}")
    return Limit(corner, float(below), reason.strip())


def kit_neighbours(path, name):
    table = files.load_toml(path, "cell descriptions", HoldError)
    entry = table.get(name)
    if not isinstance(entry, dict):
        raise HoldError(f"{path}: no table [{name}]")
    found = entry.get("kit_neighbour")
    if isinstance(found, str):
        found = [found]
    if not isinstance(found, list) or not found:
        raise HoldError(f"{path}: [{name}] kit_neighbour must list the kit delay cells to compare with, found {found!r}")
    if not all(isinstance(kit, str) and kit for kit in found) or len(set(found)) != len(found) or name in found:
        raise HoldError(f"{path}: [{name}] kit_neighbour must be distinct kit cell names, found {found!r}")
    return found


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise HoldError(f"PDK_ROOT is not set, so the kit cells' area cannot be read from {KIT_LEF}")
    return Path(root) / KIT_LEF


def reference_point(setup, reference):
    """(slew, load) of the Liberty's reference entry, which must be the reference load itself."""
    loads = load_index(setup, reference, setup.search_ceiling)
    if setup.reference_load >= len(loads) or loads[setup.reference_load] != reference:
        raise HoldError(f"the reference point's load_index {setup.reference_load} does not name the reference load {reference:g} pF")
    return setup.slews[setup.reference_slew], reference


# Measurement

def measure(cells, corner, setup, slew, load, work, jobs):
    """[Figures] of each cell at (slew, load), from cotter/char's tables over a one-point index."""
    # max_capacitance only reaches the Liberty text, which is not written here
    indices = {cell.name: flow.Index((slew,), (load,), load) for cell in cells}
    results = flow.characterise(cells, [corner], setup, indices, load, work, jobs)
    return [figures(cell, results[cell.name][corner.name]) for cell in cells]


def measure_row(cells, corner, setup, slew, loads, work, jobs):
    """{cell: [Figures at each load]} at one slew, from cotter/char's tables over a one-row index."""
    indices = {cell.name: flow.Index((slew,), tuple(loads), max(loads)) for cell in cells}
    results = flow.characterise(cells, [corner], setup, indices, max(loads), work, jobs)
    return {cell.name: [figures(cell, results[cell.name][corner.name], column) for column in range(len(loads))]
            for cell in cells}


def load_row(cell_row, kit_row, loads, limit_pct):
    """The cell's faster edge against the kit cell's at each load of the row, with each point's verdict."""
    if not len(cell_row) == len(kit_row) == len(loads):
        raise HoldError(f"{len(cell_row)} and {len(kit_row)} points for {len(loads)} loads")
    row = []
    for load, ours, theirs in zip(loads, cell_row, kit_row):
        (edge, delay), (kit_edge, kit_delay) = ours.faster(), theirs.faster()
        passed, _ = judge(delay, kit_delay, limit_pct)
        row.append({"load_pf": load, "faster": {"edge": edge, "delay_ns": delay},
                    "kit_faster": {"edge": kit_edge, "delay_ns": kit_delay},
                    "below_neighbour_pct": round(below_pct(delay, kit_delay), 3), "inside": passed})
    return row


def figures(cell, result, column=0):
    if len(result.tables) != 1:
        raise HoldError(f"{cell.name}: {len(result.tables)} inputs with a timing arc, a delay cell has one")
    (tables,) = result.tables.values()
    delay = {edge: liberty.rounded(tables[edge]["delay"][0][column]) for edge in EDGES}
    energy = {edge: liberty.rounded(tables[edge]["power"][0][column]) for edge in EDGES}
    if not min(delay.values()) > 0:
        raise HoldError(f"{cell.name}: delays {delay} ns are not positive")
    return Figures(cell.name, cell.area, delay, energy)


# Report

def entry(found):
    faster, slower = found.faster(), found.slower()
    return {"area_um2": liberty.rounded(found.area),
            "delay_ns": dict(found.delay),
            "faster": {"edge": faster[0], "delay_ns": faster[1]},
            "slower": {"edge": slower[0], "delay_ns": slower[1]},
            "internal_energy_pj": dict(found.energy) | {"mean": liberty.rounded(found.mean_energy())}}


def report(cell, kits, chosen, limit, corner, slew, load, version, passed, why):
    below = below_pct(cell.faster()[1], chosen.faster()[1])
    return {"generated_by": "cotter/hold", "ngspice": version, "cell": cell.name,
            "corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp},
            "reference": {"slew_ns": slew, "load_pf": load},
            "cells": {found.name: entry(found) for found in [cell, *kits]},
            "kit_neighbour": [kit.name for kit in kits], "nearest": chosen.name,
            "limit": {"below_pct": limit.below_pct, "reason": limit.reason},
            "below_neighbour_pct": round(below, 3), "verdict": "pass" if passed else "fail", "why": why}


def table(cell, kits, chosen):
    lines = [f"{'cell':<22} {'rise ns':>8} {'fall ns':>8}  {'faster':<12} {'mean pJ':>10} {'area um2':>9}"]
    for found in [cell, *kits]:
        edge, delay = found.faster()
        mark = " <" if found is chosen else ""
        lines.append(f"{found.name:<22} {found.delay['rise']:>8.4f} {found.delay['fall']:>8.4f}  {edge + f' {delay:.4f}':<12} "
                     f"{found.mean_energy():>10.5f} {found.area:>9.4g}{mark}")
    return "\n".join(lines)


def check_drive(cells, load, liberties):
    """Stops unless every cell's max_capacitance, from the Liberty that liberties names for it, holds load (pF).
    Gives {cell: max_capacitance}."""
    parsed, found = {}, {}
    for cell in cells:
        path = liberties[cell.name]
        if path not in parsed:
            parsed[path] = files.read_liberty(path, HoldError)
        try:
            found[cell.name] = files.check_load(parsed[path], cell.name, cell.output, load, HoldError)
        except HoldError as error:
            raise HoldError(f"{error}, in {path}") from None
    return found


# Command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m cotter.hold", description="A hold-fix cell's faster static edge against the nearest kit delay cell.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=Path, required=True, help="JSON of the figures and the verdict")
    parser.add_argument("--work", type=Path, required=True, help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--describe", default="rules/dml_cells.toml", help="the cell's description and kit_neighbour")
    parser.add_argument("--kit-describe", default="rules/kit_delay_cells.toml")
    parser.add_argument("--hold-rules", default="rules/hold.toml")
    parser.add_argument("--rules", default="rules/char.toml")
    parser.add_argument("--limits", default="signoff/dml.limits.toml", help="corners")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--kit-netlist", default="build/extracted/kit/{cell}.spice")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    parser.add_argument("--lib", default="build/lib/{library}.lib", help="the library's Liberty, for the cell's max_capacitance")
    return parser.parse_args(argv)


def check(args):
    """(passed, report) of the cell; raises HoldError or CharError where it cannot run."""
    limit = read_limit(args.hold_rules)
    setup = read_setup(args.rules)
    corners = [corner for corner in read_corners(args.limits) if corner.name == limit.corner]
    if len(corners) != 1:
        raise HoldError(f"{args.limits}: {len(corners)} corners named {limit.corner}, the corner of {args.hold_rules}")
    names = kit_neighbours(args.describe, args.cell)
    cells = read_cells(args.describe, [args.cell], args.netlist, args.lef)
    cells += read_cells(args.kit_describe, names, args.kit_netlist, kit_lef())
    slew, load = reference_point(setup, reference_load(setup, kit_pin_capacitance(kit_liberty())))
    drives = check_drive(cells, load, {cells[0].name: args.lib.format(library=corners[0].library("dml")),
                                       **{kit.name: kit_liberty(corners[0].library("sg13g2_stdcell")) for kit in cells[1:]}})
    version = spice.version()

    cell, *kits = measure(cells, corners[0], setup, slew, load, args.work.resolve(), args.jobs)
    chosen = nearest(cell, kits)
    passed, why = judge(cell.faster()[1], chosen.faster()[1], limit.below_pct)
    print(f"{cell.name} at {corners[0].name}, {corners[0].vdd:g} V, slew {slew:g} ns, load {load:g} pF")
    print(table(cell, kits, chosen))
    found = report(cell, kits, chosen, limit, corners[0], slew, load, version, passed, why)

    # the same comparison along the cell's own load index, which the verdict does not take in
    loads = load_index(setup, load, drives[cell.name])
    pair = [entry for entry in cells if entry.name in (cell.name, chosen.name)]
    row = measure_row(pair, corners[0], setup, slew, loads, args.work.resolve() / "row", args.jobs)
    found["load_row"] = load_row(row[cell.name], row[chosen.name], loads, limit.below_pct)
    return passed, found


def main(argv=None):
    args = arguments(argv)
    if args.jobs < 1:
        print("cotter.hold: --jobs must be at least 1", file=sys.stderr)
        return 2

    # A stale verdict must not outlive a run that fails.
    args.out.unlink(missing_ok=True)
    try:
        passed, found = check(args)
    except (HoldError, CharError) as error:
        print(f"cotter.hold: {args.cell}: {error}", file=sys.stderr)
        return 2

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(found, indent=2) + "\n")
    print(f"hold {found['cell']}: {found['verdict']}, {found['why']} ({found['nearest']})")
    print(f"wrote {args.out}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
