"""The line's datasheet figures: OpenSTA on the routed block at each corner, then transistor-level runs of
its extracted cells in series, loaded with the routed wires.

    python -m cotter.linesheet --out build/line/dml_line16.json --work build/line/run --jobs 6

Each corner has a rise and a fall run, then a search for its pulse band placed from their delays, and a
dynamic-mode precharge run (rules/line_runs.toml). All of them share one pool of --jobs workers.
"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from cotter import files
from cotter.char import spice
from cotter.char.errors import CharError
from cotter.char.setup import kit_liberty, read_cells, read_corners, read_setup
from cotter.dynamic.__main__ import relative
from cotter.dynamic.setup import read_precharge
from cotter.line import LineError, read_line

from . import measure, sta
from .runs import EdgeRun, Line, PrechargeRun, PulseRun, run_steps
from .setup import check_drive, check_ties, find_stages, read_plan, stage_loads

EDGES = ("rise", "fall")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m cotter.linesheet", description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", type=Path, required=True, help="the figures (JSON)")
    parser.add_argument("--work", type=Path, required=True, help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--line", default="blocks/dml_line16/line.toml")
    parser.add_argument("--module", default="dml_line16")
    parser.add_argument("--block", default="build/block/6_final", help="routed netlist, SDC and SPEF: this plus .v, .sdc, .spef")
    parser.add_argument("--plan", default="rules/line_runs.toml")
    parser.add_argument("--dynamic", default="rules/dynamic.toml", help="precharge levels of each cell")
    parser.add_argument("--describe", default="rules/dml_cells.toml")
    parser.add_argument("--rules", default="rules/char.toml")
    parser.add_argument("--limits", default="signoff/dml.limits.toml", help="corners")
    parser.add_argument("--lib", default="build/lib/{library}.lib", help="the library's Liberty at each corner")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    return parser.parse_args(argv)


def corner_runs(line, timing, plan, folder, what):
    """A task of run_steps: the rise and fall runs of one corner, STA set against them, then the band search placed
    from their rise less fall. Returns {"transistor": {edge: figures}, "pulses": [results in the order run]}."""
    edges = timing["edges"]
    answers = yield [EdgeRun(line, edge, edges[edge]["line"], folder / edge) for edge in EDGES]
    transistor = {edge: answer | {"run": relative(folder / edge)} for edge, answer in zip(EDGES, answers)}
    delays = [transistor[edge]["delay"] / 1e-9 for edge in EDGES]
    timing["ratios"] = measure.agree([edges[edge]["line"] for edge in EDGES], delays, plan.sta_share, what)

    search = measure.band_search(*measure.placed_widths(*delays, plan.bracket), plan.steps)
    pulses, widths = [], next(search)
    while True:
        jobs = [PulseRun(line, width, *delays, folder / f"pulse_{width:.4f}ns") for width in widths]
        answers = yield jobs
        results = [answer | {"run": relative(job.folder)} for job, answer in zip(jobs, answers)]
        pulses += results
        try:
            widths = search.send(results)
        except StopIteration:
            return {"transistor": transistor, "pulses": pulses}


def one_run(job):
    """A task of run_steps that runs job alone and returns its figures."""
    (answer,) = yield [job]
    return answer


def build(args):
    started = time.monotonic()
    plan = read_plan(args.plan)
    setup = read_setup(args.rules)
    corners = read_corners(args.limits)
    try:
        line = read_line(args.line)
    except LineError as error:
        raise CharError(str(error)) from None
    names = list(dict.fromkeys(cell for cell, _ in line))
    cells = {cell.name: cell for cell in read_cells(args.describe, names, args.netlist, args.lef)}
    check_ties(line, cells, plan.select, f"{args.line} with the select pins of {args.plan}")
    precharge = {name: read_precharge(args.dynamic, cell, cell.when) for name, cell in cells.items()}
    outputs = {name: cell.output for name, cell in cells.items()}
    netlist, sdc, spef = (Path(f"{args.block}.{suffix}") for suffix in ("v", "sdc", "spef"))
    stages = find_stages(netlist, args.module, line, outputs)
    work = args.work.resolve()
    nets = [stage.output for stage in stages]

    # STA at each corner, which also gives each net's routed capacitance
    timing, lines = {}, {}
    for corner in corners:
        where = f"STA of {args.module} at {corner.name}, run folder {relative(work / corner.name / 'sta')}"
        libraries = [kit_liberty(corner.library("sg13g2_stdcell")), Path(args.lib.format(library=corner.library("dml")))]
        log = sta.run(work / corner.name / "sta", netlist, args.module, sdc, spef, libraries, nets, held=plan.select)
        found = sta.read(log, nets, "A", "X", where)
        timing[corner.name] = {"edges": sta.stage_figures(found, stages, outputs, {name: cell.inputs for name, cell in cells.items()}, where),
                               "nets": found["nets"], "libraries": [relative(path) for path in libraries],
                               "run": relative(work / corner.name / "sta")}
        library = files.read_liberty(libraries[1], CharError)
        limits = {name: files.max_capacitance(library, name, cell.output, CharError) for name, cell in cells.items()}
        timing[corner.name]["drive"] = check_drive(found["nets"], stages, limits)
        loads = stage_loads(found["nets"], stages)
        lines[corner.name] = Line(corner, setup, plan, tuple(stages), cells, precharge, tuple(loads))
    print(f"STA: {len(corners)} corners ({time.monotonic() - started:.0f} s)")

    # Each corner's delay runs, then its pulse search; the precharge runs fill the pool beside them. The corner
    # with the slowest line starts first, since its chain of steps is the longest.
    slowest = sorted(corners, key=lambda corner: -timing[corner.name]["edges"]["rise"]["line"])
    tasks = {(corner.name, "pulses"): corner_runs(lines[corner.name], timing[corner.name], plan, work / corner.name,
                                                  f"{args.module} at {corner.name}") for corner in slowest}
    for corner in slowest:
        tasks[corner.name, "precharge"] = one_run(PrechargeRun(lines[corner.name], timing[corner.name]["edges"]["fall"]["line"],
                                                               work / corner.name / "precharge"))
    done = run_steps(tasks, args.jobs)
    count = sum(len(done[corner.name, "pulses"]["pulses"]) + len(EDGES) + 1 for corner in corners)
    print(f"line runs: {count} ({time.monotonic() - started:.0f} s)")

    data = {"line": args.module, "simulator": spice.version(), "plan": relative(args.plan), "block": relative(args.block),
            "slew_ns": setup.slews[setup.reference_slew], "rail_pct": plan.rail_share * 100, "sta_pct": plan.sta_share * 100,
            "bracket_pct": list(plan.bracket), "search_steps": plan.steps, "select": dict(plan.select), "launch_ns": plan.launch, "precharge_phase_ns": plan.precharge_phase,
            "stages": [{"instance": stage.instance, "cell": stage.cell, "output": stage.output} for stage in stages],
            "corners": {}}
    for corner in corners:
        name = corner.name
        found = done[name, "pulses"]
        data["corners"][name] = {
            "vdd": corner.vdd,
            "loads_pf": list(lines[name].loads),
            "sta": timing[name],
            "transistor": found["transistor"],
            "precharge": done[name, "precharge"] | {"run": relative(work / name / "precharge")},
            "pulses": found["pulses"],
            "band": measure.pulse_band(found["pulses"]),
        }
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    print(f"wrote {args.out}; line runs: {time.monotonic() - started:.0f} s, {args.jobs} jobs")


def main(argv=None):
    args = arguments(argv)
    if args.jobs < 1:
        print("cotter.linesheet: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        build(args)
    except CharError as error:
        print(f"cotter.linesheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
