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
from cotter.char.setup import kit_liberty, kit_pin_capacitance, read_cells, read_corners, read_setup, reference_load, subckt_ports

from . import measure
from .runs import Bench, Chain, Cycle, Hold, Launch, fight_free
from .setup import leakage_limit, read_footed, read_plan, read_precharge

# the same four stages as dml_dly4, in the kit's static CMOS
KIT_CHAIN = (("sg13g2_nand2_1", ("A", "B"), "Y"), ("sg13g2_nor2_1", ("A", "B"), "Y"),
             ("sg13g2_nand2_1", ("A", "B"), "Y"), ("sg13g2_nor2_1", ("A", "B"), "Y"))
CHAIN_BESIDE = "dml_dly4"


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m cotter.dynamic", description="Dynamic-mode figures of the cells, from their extracted netlists.")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True, help="folder of CELL.json")
    parser.add_argument("--work", type=Path, required=True, help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--plan", default="rules/dynamic.toml")
    parser.add_argument("--describe", default="rules/dml_cells.toml")
    parser.add_argument("--rules", default="rules/char.toml")
    parser.add_argument("--limits", default="signoff/dml.limits.toml", help="corners")
    parser.add_argument("--lib", default="build/lib/{library}.lib", help="Liberty of each corner")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--kit-netlist", default="build/extracted/kit/{cell}.spice")
    parser.add_argument("--rc-netlist", default="build/extracted/rc/{cell}.spice",
                        help="the RC extraction, compared with the C-only one at one point")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    return parser.parse_args(argv)


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def bench_for(cell, corner, library, path, setup, plan, precharge, load, work, footed):
    """The runs' set-up of cell at corner, with its leakage limit from the parsed Liberty at path."""
    where = f"{cell.name} at {corner.name}, run folder {relative(work / cell.name / corner.name)}, Liberty {path}"
    limit = leakage_limit(library, cell.name, corner.vdd, plan.leakage_factor, where)
    try:
        files.check_load(library, cell.name, cell.output, load, CharError)
    except CharError as error:
        raise CharError(f"{where}: {error}") from None
    return Bench(cell, precharge, corner, setup, plan, load, cell.netlist, limit, footed)


def requirements(benches, work, jobs):
    """{(cell, corner, pin): (requirement ns, Launch result at the plan's launch, folder of the run that found it)}
    of the footless and headless benches. A launch already run, such as the plan's own at the top of the search,
    is not run again."""
    keys = [(bench, pin) for bench in benches if not bench.footed for pin in bench.cell.inputs]
    if not keys:
        return {}
    plan = keys[0][0].plan
    results = {}

    def folder(bench, pin, launch):
        return work / bench.cell.name / bench.corner.name / f"launch_{pin}_{launch * 1000:+.1f}ps"

    def launch_all(wanted):
        todo = [(key, launch) for key, launch in dict.fromkeys(wanted) if (key, launch) not in results]
        runs = [Launch(bench, pin, launch, folder(bench, pin, launch)) for (bench, pin), launch in todo]
        results.update(zip(todo, run_all(runs, jobs)))

    launch_all([(key, plan.launch) for key in keys])
    searches = {key: measure.search_launch(plan.search_from, plan.launch, plan.search_steps) for key in keys}
    pending = {key: next(search) for key, search in searches.items()}
    found = {}
    while pending:
        launch_all([(key, launch) for key, launches in pending.items() for launch in launches])
        for key, launches in list(pending.items()):
            bench, pin = key
            answers = [fight_free(bench, results[key, launch], results[key, plan.launch]) for launch in launches]
            try:
                pending[key] = searches[key].send(answers)
            except StopIteration as stop:
                found[key] = stop.value
                del pending[key]
            except CharError as error:
                raise CharError(f"{bench.cell.name} at {bench.corner.name}, input {pin}: {error}, runs in "
                                f"{relative(work / bench.cell.name / bench.corner.name)}") from None
    return {(bench.cell.name, bench.corner.name, pin): (found[bench, pin], results[(bench, pin), plan.launch],
                                                        folder(bench, pin, found[bench, pin]))
            for bench, pin in keys}


def build(args):
    started = time.monotonic()
    setup = read_setup(args.rules)
    plan = read_plan(args.plan)
    corners = read_corners(args.limits)
    cells = read_cells(args.describe, args.cells, args.netlist, args.lef)
    footed = {cell.name: read_footed(args.describe, cell.name) for cell in cells}
    load = reference_load(setup, kit_pin_capacitance(kit_liberty()))
    version = spice.version()
    work = args.work.resolve()

    benches = []
    for corner in corners:
        path = args.lib.format(library=corner.library("dml"))
        library = files.read_liberty(path, CharError)
        for cell in cells:
            benches.append(bench_for(cell, corner, library, path, setup, plan, read_precharge(args.plan, cell), load, work,
                                     footed[cell.name]))

    # cycles, with the held precharges of footed and headed cells, then the input requirement of each footless
    # or headless input
    cycles = [Cycle(bench, pin, work / bench.cell.name / bench.corner.name / f"cycle_{pin}") for bench in benches for pin in bench.cell.inputs]
    # A footed cell's input may still make the edge an opposite-type output makes after the clock, as the one
    # into dml_inva_ft in dml_line16 does; its late launch gives that delay.
    extra = {(bench.cell.name, bench.corner.name, pin): (
                 Hold(bench, pin, work / bench.cell.name / bench.corner.name / f"hold_{pin}"),
                 Launch(bench, pin, plan.launch, work / bench.cell.name / bench.corner.name / f"late_{pin}"))
             for bench in benches if bench.footed for pin in bench.cell.inputs}
    done = run_all(cycles + [job for pair in extra.values() for job in pair], args.jobs)
    found, later = done[:len(cycles)], iter(done[len(cycles):])
    held = {key: (hold, next(later), late, next(later)) for key, (hold, late) in extra.items()}
    print(f"cycle runs: {len(cycles)}, held precharges and late launches: {len(extra)} each ({time.monotonic() - started:.0f} s)")
    needs = requirements(benches, work, args.jobs)
    if needs:
        print(f"requirement search: {plan.search_steps} steps ({time.monotonic() - started:.0f} s)")

    # the kit chain, and the RC extraction at one point
    extra = []
    if CHAIN_BESIDE in args.cells:
        netlists = tuple(Path(args.kit_netlist.format(cell=name)).resolve() for name in sorted({stage[0] for stage in KIT_CHAIN}))
        stages = []
        for name, inputs, output in KIT_CHAIN:
            netlist = Path(args.kit_netlist.format(cell=name))
            stages.append((name, subckt_ports(netlist, name), inputs, output))
        extra += [Chain("kit chain nand2, nor2, nand2, nor2", corner, setup, plan, tuple(stages), netlists, load,
                        work / "kit_chain" / corner.name) for corner in corners]
        bench = next(bench for bench in benches if bench.cell.name == CHAIN_BESIDE)
        rc = Bench(bench.cell, bench.precharge, bench.corner, setup, plan, load,
                   Path(args.rc_netlist.format(cell=CHAIN_BESIDE)).resolve(), bench.leakage_limit, bench.footed)
        extra.append(Launch(rc, bench.cell.inputs[0], plan.launch, work / CHAIN_BESIDE / bench.corner.name / "rc"))
    extras = run_all(extra, args.jobs)

    # one file for each cell
    args.out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        data = {"cell": cell.name, "simulator": version, "netlist": relative(cell.netlist), "load_pf": load,
                "slew_ns": setup.slews[setup.reference_slew], "period_ns": plan.period, "footed": footed[cell.name],
                "input_level": read_precharge(args.plan, cell).inputs, "rail_pct": plan.rail_share * 100,
                "settle_ns": plan.settle, "leakage_factor": plan.leakage_factor, "corners": {}}
        if footed[cell.name]:
            data |= {"setup_ns": plan.setup, "hold_ns": plan.hold, "launch_ns": plan.launch}
        else:
            data |= {"launch_ns": plan.launch, "fight_pct": plan.fight_share * 100,
                     "search": {"from_ns": plan.search_from, "steps": plan.search_steps,
                                "resolution_ns": (plan.launch - plan.search_from) / 2 ** plan.search_steps}}
        for cycle, result in zip(cycles, found):
            if cycle.bench.cell.name != cell.name:
                continue
            corner = cycle.bench.corner.name
            entry = data["corners"].setdefault(corner, {"vdd": cycle.bench.corner.vdd, "leakage_limit_a": cycle.bench.leakage_limit, "inputs": {}})
            entry["inputs"][cycle.pin] = result | {"run": relative(cycle.folder)}
            if cycle.bench.footed:
                hold, currents, late, launched = held[cell.name, corner, cycle.pin]
                entry["inputs"][cycle.pin] |= {"phase_end_current": result["current"], "current": max(currents.values()),
                                               "hold_currents": currents, "hold_run": relative(hold.folder),
                                               "late_evaluate": launched["evaluate"], "late_run": relative(late.folder)}
            else:
                requirement, nominal, folder = needs[cell.name, corner, cycle.pin]
                entry["inputs"][cycle.pin] |= {"requirement": requirement, "requirement_run": relative(folder),
                                               "launch_evaluate": nominal["evaluate"]}
        if cell.name == CHAIN_BESIDE:
            for job, result in zip(extra, extras):
                if isinstance(job, Chain):
                    data["corners"][job.corner.name]["kit_chain"] = result | {"run": relative(job.folder)}
                else:
                    data["corners"][job.bench.corner.name]["rc"] = {"evaluate": result["evaluate"], "run": relative(job.folder),
                                                                    "netlist": relative(job.bench.netlist)}
        path = args.out / f"{cell.name}.json"
        path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
        print(f"wrote {path}")
    print(f"dynamic runs: {time.monotonic() - started:.0f} s, {args.jobs} jobs")


def main(argv=None):
    args = arguments(argv)
    if args.jobs < 1:
        print("cotter.dynamic: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        build(args)
    except CharError as error:
        print(f"cotter.dynamic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
