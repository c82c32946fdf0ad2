"""Set-up of the line's datasheet: rules/line_runs.toml, and the line's stages found in the routed netlist."""

import dataclasses

from cotter import files
from cotter.char.errors import CharError
from cotter.dynamic.setup import read_number
from cotter.line import LineError, netlist_instances


@dataclasses.dataclass(frozen=True)
class Plan:
    start: float
    length_factor: float
    margin: float
    bracket: tuple
    steps: int
    rail_share: float
    launch: float
    precharge_phase: float
    sta_share: float
    time_step_ps: float
    select: tuple


def read_plan(path):
    table = files.load_toml(path, "line run set-up", CharError)
    pulse = table.get("pulse") if isinstance(table.get("pulse"), dict) else {}
    bracket, steps = pulse.get("bracket_pct"), pulse.get("steps")
    if (not isinstance(bracket, list) or len(bracket) != 2
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in bracket)):
        raise CharError(f"{path}: [pulse] bracket_pct must list two numbers, found {bracket!r}")
    if not -100 < bracket[0] < bracket[1]:
        raise CharError(f"{path}: [pulse] bracket_pct must rise, each above -100")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise CharError(f"{path}: [pulse] steps must be a whole number of 1 or more, found {steps!r}")
    select = table.get("select")
    if not isinstance(select, dict):
        raise CharError(f"{path}: [select] must give the level of each select pin of the line's cells")
    for pin, level in select.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise CharError(f"{path}: [select] {pin} must be 0 or 1, found {level!r}")
    plan = Plan(
        start=read_number(table, path, "runs", "start_ns"),
        length_factor=read_number(table, path, "runs", "length_factor"),
        margin=read_number(table, path, "runs", "margin_ns"),
        bracket=tuple(float(value) for value in bracket),
        steps=steps,
        rail_share=read_number(table, path, "levels", "rail_pct") / 100,
        launch=read_number(table, path, "precharge", "launch_ns"),
        precharge_phase=read_number(table, path, "precharge", "phase_ns"),
        sta_share=read_number(table, path, "check", "sta_pct") / 100,
        time_step_ps=read_number(table, path, "simulator", "time_step_ps"),
        select=tuple(select.items()),
    )
    if min(plan.start, plan.margin, plan.launch, plan.precharge_phase, plan.time_step_ps) <= 0:
        raise CharError(f"{path}: start_ns, margin_ns, launch_ns, phase_ns and time_step_ps must be positive")
    if plan.length_factor < 1:
        raise CharError(f"{path}: [runs] length_factor must be 1 or more")
    if not 0 < plan.sta_share < 1:
        raise CharError(f"{path}: [check] sta_pct must lie between 0 and 100")
    if not 0 < plan.rail_share < 0.5:
        raise CharError(f"{path}: [levels] rail_pct must lie between 0 and 50")
    return plan


@dataclasses.dataclass(frozen=True)
class Stage:
    """One stage of the line in the routed netlist: its instance, cell, input net and output net."""

    instance: str
    cell: str
    input: str
    output: str


def find_stages(netlist, module, line, outputs):
    """The stages of line [(cell, inputs)] in the routed netlist, entry first, each fed by the one before
    with all its inputs tied. outputs maps each cell to its output pin. Exactly one such chain must exist."""
    try:
        instances = netlist_instances(netlist, module)
    except LineError as error:
        raise CharError(str(error)) from None
    for cell, _ in line:
        if cell not in outputs:
            raise CharError(f"the line's cell {cell} has no output pin in the cell descriptions")

    def fed(net, cell, inputs):
        return [(name, pins) for name, (kind, pins) in sorted(instances.items())
                if kind == cell and all(pins.get(pin) == net for pin in inputs)]

    cell, inputs = line[0]
    starts = {pins.get(inputs[0]) for kind, pins in instances.values() if kind == cell}
    chains = []
    for net in sorted(start for start in starts if start):
        chain = []
        for cell, inputs in line:
            found = fed(net, cell, inputs)
            if len(found) != 1:
                break
            name, pins = found[0]
            output = pins.get(outputs[cell])
            if not output:
                break
            chain.append(Stage(name, cell, net, output))
            net = output
        if len(chain) == len(line):
            chains.append(chain)
    if len(chains) != 1:
        raise CharError(f"{netlist}: {len(chains)} chains of the line's {len(line)} stages in {module}, one expected")
    return chains[0]


def check_ties(line, cells, select, where):
    """Each stage of line [(cell, inputs)] must tie exactly its cell's inputs that no select pin (pin, level) holds."""
    held = {pin for pin, _ in select}
    for cell, inputs in line:
        tied = set(cells[cell].inputs) - held
        if set(inputs) != tied:
            raise CharError(f"{where}: {cell} ties {', '.join(inputs)}, but its inputs less the select pins are "
                            f"{', '.join(sorted(tied)) or 'none'}")


def stage_loads(capacitances, stages):
    """Each stage output's capacitance to ground in the runs (pF): the routed wire of every net that a next stage
    loads with its own pins, and the whole net, wire and pins, at the last stage. capacitances is STA's
    {net: {"pin", "wire", "total"}}."""
    loads = []
    for number, stage in enumerate(stages, 1):
        if stage.output not in capacitances:
            raise CharError(f"STA gives no capacitance of net {stage.output}, the output of {stage.instance}")
        loads.append(capacitances[stage.output]["total" if number == len(stages) else "wire"])
    return loads


def check_drive(capacitances, stages, limits):
    """Each stage's whole output net, wire and pins, must lie within its cell's max_capacitance (pF), which
    limits gives by cell. Gives the stage that comes closest, as the largest share of its limit."""
    closest = None
    for number, stage in enumerate(stages, 1):
        if stage.output not in capacitances:
            raise CharError(f"STA gives no capacitance of net {stage.output}, the output of {stage.instance}")
        if stage.cell not in limits:
            raise CharError(f"no max_capacitance of {stage.cell}, the cell of {stage.instance}")
        total, limit = capacitances[stage.output]["total"], limits[stage.cell]
        if total > limit:
            raise CharError(f"stage {number} ({stage.instance}, {stage.cell}) drives {total * 1000:.2f} fF on net "
                            f"{stage.output}, past its max_capacitance of {limit * 1000:.2f} fF")
        if closest is None or total / limit > closest["total_pf"] / closest["max_capacitance_pf"]:
            closest = {"stage": number, "instance": stage.instance, "cell": stage.cell, "total_pf": total,
                       "max_capacitance_pf": limit}
    return closest
