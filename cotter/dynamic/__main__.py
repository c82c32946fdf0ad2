import argparse
import dataclasses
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
from .runs import Bench, Chain, Cycle, Hold, Launch, SelectChange, fight_free
from .setup import (FOOTED, leakage_limit, read_footed, read_gates, read_plan, read_precharge, read_when, select_states,
                    state_label)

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


def cycle_folder(work, bench, pin):
    name = f"cycle_{pin}" + (f"_{state_label(bench.state)}" if bench.state else "")
    return work / bench.cell.name / bench.corner.name / name


def longest_states(found):
    """{(cell, corner): bench} of the select state whose evaluate delay is the longest at each corner, from
    found {(bench, pin): Cycle result}; on a tie, the first."""
    longest = {}
    for (bench, pin), result in found.items():
        key = bench.cell.name, bench.corner.name
        if key not in longest or result["evaluate"] > longest[key][1]:
            longest[key] = (bench, result["evaluate"])
    return {key: bench for key, (bench, _) in longest.items()}


def confirmed(found, expected, share):
    """Whether an evaluate delay found lies within share of the one expected."""
    return abs(found - expected) <= share * expected


def settled_currents(benches, cycles, found, longest, work):
    """The settled precharge current of each footless cell with a footed stage at each corner: {(cell, corner):
    {"phase_end_current": A, "limit": A, "held": bool}} and the Hold runs {(cell, corner): Hold} of those whose
    largest phase-end current lies above the leakage limit."""
    settled, holds = {}, {}
    for bench in benches:
        if not bench.floating:
            continue
        key = bench.cell.name, bench.corner.name
        currents = [result["current"] for cycle, result in zip(cycles, found) if cycle.bench is bench]
        entry = settled.setdefault(key, {"phase_end_current": 0.0, "limit": bench.leakage_limit, "held": False})
        entry["phase_end_current"] = max(entry["phase_end_current"], *currents)
    for key, entry in settled.items():
        if entry["phase_end_current"] > entry["limit"]:
            cell, corner = key
            bench = longest.get(key) or next(bench for bench in benches if (bench.cell.name, bench.corner.name) == key)
            pin = bench.data_inputs[0]
            state = f"_{state_label(bench.state)}" if bench.state else ""
            holds[key] = Hold(bench, pin, work / cell / corner / f"hold_{pin}{state}", rest_only=True)
            entry |= {"held": True, "hold_state": state_label(bench.state), "hold_levels": dict(bench.state)}
    return settled, holds


def transitions(pins):
    """Every single-pin change of the select, [(state before, pin)], the states counting up."""
    return [(state, pin) for state in select_states(pins) for pin in pins]


def flipped(state, pin):
    return tuple((name, 1 - level if name == pin else level) for name, level in state)


def select_windows(benches, evaluates, needs, work, jobs, more=()):
    """The select window of every cell with select pins at every corner.

    benches maps (cell, corner, state) to its Bench, evaluates (cell, corner, state) to the cycle's evaluate
    delay (s) and needs (cell, corner, pin) to the data input's requirement (ns) and what launching there adds
    to the evaluate delay (s). Each change is searched with the data input held; at the latest passing time a
    run with the input launched at its requirement must give the new state's evaluate delay, plus that shift,
    within the plan's confirm_pct. One more run, at the plan's late_corner, makes the binding change late_ns
    after the clock edge and follows the output through the evaluation. The jobs in more join the last batch.
    Gives the windows {(cell, corner): ...} and the results of more."""
    first = next(iter(benches.values()), None)
    if first is None:
        return {}, run_all(list(more), jobs)
    select = first.plan.select
    keys = []
    for (cell, corner, state), bench in benches.items():
        if state == select_states(bench.precharge.select)[0]:
            keys += [(cell, corner, start, pin) for start, pin in transitions(bench.precharge.select)]
    results = {}

    def folder(key, at, kind="select"):
        cell, corner, start, pin = key
        return work / cell / corner / f"{kind}_{pin}_{state_label(start)}_{at * 1000:+.1f}ps"

    def data_pin(bench):
        if len(bench.data_inputs) != 1:
            raise CharError(f"{bench.cell.name}: a select window needs exactly one data input, found "
                            f"{', '.join(bench.data_inputs) or 'none'}")
        return bench.data_inputs[0]

    def change(key, at, kind="select", **options):
        cell, corner, start, pin = key
        bench = benches[cell, corner, start]
        return SelectChange(bench, pin, at, data_pin(bench), folder(key, at, kind), **options)

    # the searches, with the data input held
    searches = {key: measure.search_select(select.search_from, select.search_to, select.steps) for key in keys}
    pending = {key: next(search) for key, search in searches.items()}
    latest = {}
    while pending:
        todo = [(key, at) for key, times in pending.items() for at in times if (key, at) not in results]
        results.update(zip(todo, run_all([change(key, at) for key, at in todo], jobs)))
        for key, times in list(pending.items()):
            try:
                pending[key] = searches[key].send([results[key, at]["passed"] for at in times])
            except StopIteration as stop:
                latest[key] = stop.value
                del pending[key]
            except CharError as error:
                cell, corner, start, pin = key
                raise CharError(f"{cell} at {corner}, {pin} flipping in state {state_label(start)}: {error}, runs in "
                                f"{relative(work / cell / corner)}") from None

    # the new state's evaluate delay at the latest passing change, and the binding change late in the evaluation
    confirms = []
    for key in keys:
        cell, corner, start, pin = key
        bench = benches[cell, corner, start]
        launch = needs[cell, corner, data_pin(bench)][0]
        confirms.append(change(key, latest[key][0], "confirm", launch=launch))
    found, changes = {}, {}
    for key in keys:
        cell, corner, start, pin = key
        runs = [result for (other, _), result in results.items() if other == key]
        level = benches[cell, corner, start].precharge.output
        worst = min(result["worst"] for result in runs) if level else max(result["worst"] for result in runs)
        found.setdefault((cell, corner), []).append(
            {"pin": pin, "from": state_label(start), "to": state_label(flipped(start, pin)), "from_levels": dict(start),
             "to_levels": dict(flipped(start, pin)), "latest": latest[key][0],
             "undisturbed": latest[key][1], "worst": worst, "level": level, "runs": len(runs),
             "run": relative(folder(key, latest[key][0]))})
        changes.setdefault((cell, corner), []).append(key)
    late = []
    for (cell, corner), entries in found.items():
        if corner == select.late_corner:
            key = changes[cell, corner][measure.worst_transition(entries)]
            late.append((cell, change(key, select.late, "late", whole=True)))
    done = run_all(confirms + [job for _, job in late] + list(more), jobs)

    windows = {}
    for key, job, result in zip(keys, confirms, done):
        cell, corner, start, pin = key
        shift = needs[cell, corner, job.data][1]
        expected = evaluates[cell, corner, flipped(start, pin)] + shift
        entry = found[cell, corner][changes[cell, corner].index(key)]
        entry |= {"confirm_evaluate": result["evaluate"], "expected_evaluate": expected, "launch_shift": shift,
                  "confirm_launch_ns": job.launch, "confirm_run": relative(job.folder)}
        if not confirmed(result["evaluate"], expected, select.confirm_share):
            raise CharError(f"{job.describe()}: the evaluate delay is {result['evaluate'] * 1e12:.1f} ps, not within "
                            f"{select.confirm_share:.0%} of the new state's {expected * 1e12:.1f} ps, so the select "
                            f"window found ({latest[key][0] * 1000:+.1f} ps) does not hold")
    for (cell, corner), entries in found.items():
        binding = measure.worst_transition(entries)
        windows[cell, corner] = {"transitions": entries, "binding": binding, "latest_ns": entries[binding]["latest"]}
    for (cell, job), result in zip(late, done[len(confirms):len(confirms) + len(late)]):
        corner = job.bench.corner.name
        windows[cell, corner]["late"] = result | {"pin": job.pin, "from": state_label(job.bench.state),
                                                  "to": state_label(flipped(job.bench.state, job.pin)),
                                                  "from_levels": dict(job.bench.state),
                                                  "to_levels": dict(flipped(job.bench.state, job.pin)), "at_ns": job.at,
                                                  "run": relative(job.folder)}
    return windows, done[len(confirms) + len(late):]


def requirements(benches, work, jobs):
    """{(cell, corner, pin): (requirement ns, Launch result at the plan's launch, folder of the run that found it,
    Launch result at the requirement)} of the footless and headless benches. A launch already run, such as the
    plan's own at the top of the search, is not run again."""
    keys = [(bench, pin) for bench in benches if not bench.footed for pin in bench.data_inputs]
    if not keys:
        return {}
    plan = keys[0][0].plan
    results = {}

    def folder(bench, pin, launch):
        state = f"_{state_label(bench.state)}" if bench.state else ""
        return work / bench.cell.name / bench.corner.name / f"launch_{pin}{state}_{launch * 1000:+.1f}ps"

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
                                                        folder(bench, pin, found[bench, pin]),
                                                        results[(bench, pin), found[bench, pin]])
            for bench, pin in keys}


def build(args):
    started = time.monotonic()
    setup = read_setup(args.rules)
    plan = read_plan(args.plan)
    corners = read_corners(args.limits)
    cells = read_cells(args.describe, args.cells, args.netlist, args.lef)
    precharges = {cell.name: read_precharge(args.plan, cell, read_when(args.describe, cell.name)) for cell in cells}
    footed = {cell.name: read_footed(args.describe, cell.name, precharges[cell.name].input_gate) for cell in cells}
    floating = {cell.name: not footed[cell.name] and any(read_gates(args.describe, cell.name).get(kind) for kind in FOOTED)
                for cell in cells}
    load = reference_load(setup, kit_pin_capacitance(kit_liberty()))
    version = spice.version()
    work = args.work.resolve()

    # one bench for each cell and corner, or for each select state of a cell with select pins
    benches = []
    for corner in corners:
        path = args.lib.format(library=corner.library("dml"))
        library = files.read_liberty(path, CharError)
        for cell in cells:
            precharge = precharges[cell.name]
            bench = bench_for(cell, corner, library, path, setup, plan, precharge, load, work, footed[cell.name])
            bench = dataclasses.replace(bench, floating=floating[cell.name])
            if precharge.select and bench.footed:
                raise CharError(f"{args.plan}: [cell.{cell.name}] has select pins and footed inputs, which have no "
                                f"select window here")
            benches += [dataclasses.replace(bench, state=state) for state in select_states(precharge.select)] \
                if precharge.select else [bench]

    # cycles, with the held precharges of footed and headed cells, then the input requirement of each footless
    # or headless input
    cycles = [Cycle(bench, pin, cycle_folder(work, bench, pin)) for bench in benches for pin in bench.data_inputs]
    # A footed cell's input may still make the edge an opposite-type output makes after the clock, as the one
    # into dml_inva_ft in dml_line16 does; its late launch gives that delay.
    extra = {(bench.cell.name, bench.corner.name, pin): (
                 Hold(bench, pin, work / bench.cell.name / bench.corner.name / f"hold_{pin}"),
                 Launch(bench, pin, plan.launch, work / bench.cell.name / bench.corner.name / f"late_{pin}"))
             for bench in benches if bench.footed for pin in bench.data_inputs}
    done = run_all(cycles + [job for pair in extra.values() for job in pair], args.jobs)
    found, later = done[:len(cycles)], iter(done[len(cycles):])
    held = {key: (hold, next(later), late, next(later)) for key, (hold, late) in extra.items()}
    print(f"cycle runs: {len(cycles)}, held precharges and late launches: {len(extra)} each ({time.monotonic() - started:.0f} s)")

    # A select cell's requirement is searched in the state of its longest chain only.
    selected = {(cycle.bench, cycle.pin): result for cycle, result in zip(cycles, found) if cycle.bench.state}
    longest = longest_states(selected)
    needs = requirements([bench for bench in benches if not bench.state] + list(longest.values()), work, args.jobs)
    if needs:
        print(f"requirement search: {plan.search_steps} steps ({time.monotonic() - started:.0f} s)")

    # A footless cell with a footed stage: where a cycle's phase-end current lies above the leakage limit, the
    # footed stage's foot may still be settling, and a precharge held hold_ns in the longest state decides.
    settled, holds = settled_currents(benches, cycles, found, longest, work)

    # select windows, with the held precharges in the last batch
    states = {(bench.cell.name, bench.corner.name, bench.state): bench for bench in benches if bench.state}
    evaluates = {(bench.cell.name, bench.corner.name, bench.state): result["evaluate"] for (bench, _), result in selected.items()}
    shifts = {key: (value[0], value[3]["evaluate"] - value[1]["evaluate"]) for key, value in needs.items()}
    windows, currents = select_windows(states, evaluates, shifts, work, args.jobs, holds.values())
    for key, hold, result in zip(holds, holds.values(), currents):
        settled[key] |= {"hold_current": result["rest"], "hold_run": relative(hold.folder)}
    if windows or holds:
        print(f"select windows: {plan.select.steps} steps at most, held precharges: {len(holds)} "
              f"({time.monotonic() - started:.0f} s)")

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
        precharge = precharges[cell.name]
        data = {"cell": cell.name, "simulator": version, "netlist": relative(cell.netlist), "load_pf": load,
                "slew_ns": setup.slews[setup.reference_slew], "period_ns": plan.period, "footed": footed[cell.name],
                "input_level": precharge.inputs, "rail_pct": plan.rail_share * 100,
                "settle_ns": plan.settle, "leakage_factor": plan.leakage_factor, "corners": {}}
        if footed[cell.name]:
            data |= {"setup_ns": plan.setup, "hold_ns": plan.hold, "launch_ns": plan.launch}
        else:
            data |= {"launch_ns": plan.launch, "fight_pct": plan.fight_share * 100,
                     "search": {"from_ns": plan.search_from, "steps": plan.search_steps,
                                "resolution_ns": (plan.launch - plan.search_from) / 2 ** plan.search_steps}}
        if floating[cell.name]:
            data["hold_ns"] = plan.hold
        if precharge.select:
            select = plan.select
            data |= {"input_gate": precharge.input_gate,
                     "select": {"pins": list(precharge.select), "from_ns": select.search_from, "to_ns": select.search_to,
                                "steps": select.steps, "resolution_ns": select.resolution, "lead_ns": select.lead,
                                "observe_ns": select.observe, "late_ns": select.late, "late_corner": select.late_corner,
                                "confirm_pct": select.confirm_share * 100}}
        for cycle, result in zip(cycles, found):
            if cycle.bench.cell.name != cell.name:
                continue
            corner = cycle.bench.corner.name
            entry = data["corners"].setdefault(corner, {"vdd": cycle.bench.corner.vdd, "leakage_limit_a": cycle.bench.leakage_limit})
            if cycle.bench.state:
                label = state_label(cycle.bench.state)
                state = entry.setdefault("states", {}).setdefault(label, {"levels": dict(cycle.bench.state), "inputs": {}})
                state["inputs"][cycle.pin] = result | {"run": relative(cycle.folder)}
                continue
            entry.setdefault("inputs", {})[cycle.pin] = result | {"run": relative(cycle.folder)}
            if cycle.bench.footed:
                hold, currents, late, launched = held[cell.name, corner, cycle.pin]
                entry["inputs"][cycle.pin] |= {"phase_end_current": result["current"], "current": max(currents.values()),
                                               "hold_currents": currents, "hold_run": relative(hold.folder),
                                               "late_evaluate": launched["evaluate"], "late_run": relative(late.folder)}
            else:
                requirement, nominal, folder, _ = needs[cell.name, corner, cycle.pin]
                entry["inputs"][cycle.pin] |= {"requirement": requirement, "requirement_run": relative(folder),
                                               "launch_evaluate": nominal["evaluate"]}
        if precharge.select:
            for corner in corners:
                bench = longest[cell.name, corner.name]
                pin = bench.data_inputs[0]
                requirement, nominal, folder, early = needs[cell.name, corner.name, pin]
                data["corners"][corner.name] |= {
                    "requirement": {"pin": pin, "state": state_label(bench.state), "levels": dict(bench.state),
                                    "requirement": requirement,
                                    "requirement_run": relative(folder), "launch_evaluate": nominal["evaluate"],
                                    "requirement_evaluate": early["evaluate"]},
                    "select_window": windows[cell.name, corner.name]}
        for corner in corners:
            if (cell.name, corner.name) in settled:
                data["corners"][corner.name]["settled"] = settled[cell.name, corner.name]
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
