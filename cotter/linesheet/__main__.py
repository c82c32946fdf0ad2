"""The line's datasheet figures: OpenSTA on the routed block at each corner, then transistor-level runs of
its extracted cells in series, loaded with the routed wires.

    python -m cotter.linesheet --out build/line/dml_line16.json --work build/line/run --jobs 6

The runs come in two parallel batches: the delay runs and the dynamic-mode precharge run of each corner,
then the pulse runs, whose widths are placed from the delay runs (rules/line_runs.toml).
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
from cotter.char.runs import run_all
from cotter.char.setup import kit_liberty, read_cells, read_corners, read_setup
from cotter.dynamic.__main__ import relative
from cotter.dynamic.setup import read_precharge
from cotter.line import LineError, read_line

from . import measure, sta
from .runs import EdgeRun, Line, PrechargeRun, PulseRun
from .setup import check_drive, find_stages, read_plan, stage_loads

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
    for cell, inputs in line:
        if set(inputs) != set(cells[cell].inputs):
            raise CharError(f"{args.line}: {cell} ties {', '.join(inputs)}, but its inputs are {', '.join(cells[cell].inputs)}")
    precharge = {name: read_precharge(args.dynamic, cell) for name, cell in cells.items()}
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
        log = sta.run(work / corner.name / "sta", netlist, args.module, sdc, spef, libraries, nets)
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

    # delay and precharge runs, one batch
    first = {}
    for corner in corners:
        line_at, edges = lines[corner.name], timing[corner.name]["edges"]
        folder = work / corner.name
        for edge in EDGES:
            first[corner.name, edge] = EdgeRun(line_at, edge, edges[edge]["line"], folder / edge)
        first[corner.name, "precharge"] = PrechargeRun(line_at, edges["fall"]["line"], folder / "precharge")
    done = dict(zip(first, run_all(list(first.values()), args.jobs)))
    print(f"delay and precharge runs: {len(first)} ({time.monotonic() - started:.0f} s)")

    # STA against the transistors, then the pulse runs placed from the delay runs, one batch
    pulses = []
    for corner in corners:
        name = corner.name
        transistor = [done[name, edge]["delay"] / 1e-9 for edge in EDGES]
        sta_delays = [timing[name]["edges"][edge]["line"] for edge in EDGES]
        timing[name]["ratios"] = measure.agree(sta_delays, transistor, plan.sta_share, f"{args.module} at {name}")
        for width in measure.placed_widths(*transistor, plan.offsets):
            pulses.append(PulseRun(lines[name], width, *transistor, work / name / f"pulse_{width:.4f}ns"))
    answers = run_all(pulses, args.jobs)
    print(f"pulse runs: {len(pulses)} ({time.monotonic() - started:.0f} s)")

    data = {"line": args.module, "simulator": spice.version(), "plan": relative(args.plan), "block": relative(args.block),
            "slew_ns": setup.slews[setup.reference_slew], "rail_pct": plan.rail_share * 100, "sta_pct": plan.sta_share * 100,
            "offsets_pct": list(plan.offsets), "launch_ns": plan.launch, "precharge_phase_ns": plan.precharge_phase,
            "stages": [{"instance": stage.instance, "cell": stage.cell, "output": stage.output} for stage in stages],
            "corners": {}}
    for corner in corners:
        name = corner.name
        runs = [(job, answer) for job, answer in zip(pulses, answers) if job.line.corner.name == name]
        results = [answer | {"run": relative(job.folder)} for job, answer in runs]
        data["corners"][name] = {
            "vdd": corner.vdd,
            "loads_pf": list(lines[name].loads),
            "sta": timing[name],
            "transistor": {edge: done[name, edge] | {"run": relative(work / name / edge)} for edge in EDGES},
            "precharge": done[name, "precharge"] | {"run": relative(work / name / "precharge")},
            "pulses": results,
            "band": measure.pulse_band(results),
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
