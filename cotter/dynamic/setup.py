"""Set-up of the dynamic-mode runs: rules/dynamic.toml, the cells' precharge levels, topologies and leakage limits."""

import dataclasses
import itertools

from cotter import files
from cotter.char.errors import CharError
from cotter.files import text


@dataclasses.dataclass(frozen=True)
class Plan:
    period: float
    launch: float
    setup: float
    search_from: float
    search_steps: int
    fight_share: float
    rail_share: float
    settle: float
    hold: float
    leakage_factor: float
    time_step_ps: float
    select: object = None


@dataclasses.dataclass(frozen=True)
class Select:
    """The select-window search of cells with select pins, from [select] of the plan."""

    search_from: float
    search_to: float
    steps: int
    lead: float
    observe: float
    late: float
    late_corner: str
    confirm_share: float

    @property
    def resolution(self):
        return (self.search_to - self.search_from) / 2 ** self.steps


@dataclasses.dataclass(frozen=True)
class Precharge:
    """Levels of a cell while it precharges: each input, each inner stage output and the output. Select pins
    take no precharge level; they hold a state through the whole run. input_gate names the DML gate that the
    other inputs drive, in a cell that mixes footed and footless gates."""

    inputs: int
    stages: tuple
    output: int
    select: tuple = ()
    input_gate: str | None = None

    def nodes(self, output):
        """{node: level} of the output and every inner stage, inner ones as probes of XDUT."""
        return {f"v(xdut.{node})": level for node, level in self.stages} | {f"v({output})": self.output}


def read_number(table, path, section, key, kind=float):
    """table[section][key] as a kind; anything else fails, naming path."""
    value = table.get(section, {}).get(key) if isinstance(table.get(section), dict) else None
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise CharError(f"{path}: [{section}] {key} must be a {kind.__name__}, found {value!r}")
    return value


def read_plan(path):
    table = files.load_toml(path, "dynamic-mode set-up", CharError)
    plan = Plan(
        period=read_number(table, path, "clock", "period_ns"),
        launch=read_number(table, path, "evaluate", "launch_ns"),
        setup=read_number(table, path, "evaluate", "setup_ns"),
        search_from=read_number(table, path, "requirement", "search_from_ns"),
        search_steps=read_number(table, path, "requirement", "search_steps", int),
        fight_share=read_number(table, path, "requirement", "fight_pct") / 100,
        rail_share=read_number(table, path, "levels", "rail_pct") / 100,
        settle=read_number(table, path, "levels", "settle_ns"),
        hold=read_number(table, path, "levels", "hold_ns"),
        leakage_factor=read_number(table, path, "levels", "leakage_factor"),
        time_step_ps=read_number(table, path, "simulator", "time_step_ps"),
    )
    if min(plan.period, plan.settle, plan.leakage_factor, plan.time_step_ps, plan.fight_share) <= 0 or plan.search_steps < 1:
        raise CharError(f"{path}: period_ns, settle_ns, leakage_factor, time_step_ps, fight_pct and search_steps must be positive")
    if not plan.search_from < plan.launch < plan.period / 2:
        raise CharError(f"{path}: search_from_ns must lie before launch_ns, and launch_ns inside the evaluation phase")
    if not 0 < plan.rail_share < 0.5 or plan.settle >= plan.period / 2:
        raise CharError(f"{path}: rail_pct must lie between 0 and 50, and settle_ns inside a phase")
    if not plan.hold > plan.period / 2 or not (plan.hold / (plan.period / 2)).is_integer():
        raise CharError(f"{path}: hold_ns must be a whole count of phases, longer than one")
    if not plan.settle < plan.setup < plan.period / 2:
        raise CharError(f"{path}: setup_ns must lie between settle_ns and half the period")
    return dataclasses.replace(plan, select=read_select(table, path, plan))


def read_select(table, path, plan):
    def number(key, kind=float):
        return read_number(table, path, "select", key, kind)

    corner = table.get("select", {}).get("late_corner") if isinstance(table.get("select"), dict) else None
    if not isinstance(corner, str) or not corner:
        raise CharError(f"{path}: [select] late_corner must be a corner name, found {corner!r}")
    select = Select(search_from=number("search_from_ns"), search_to=number("search_to_ns"), steps=number("search_steps", int),
                    lead=number("lead_ns"), observe=number("observe_ns"), late=number("late_ns"), late_corner=corner,
                    confirm_share=number("confirm_pct") / 100)
    if not select.search_from < 0 < select.search_to:
        raise CharError(f"{path}: [select] search_from_ns must lie before the clock edge and search_to_ns after it")
    if select.steps < 0 or not 0 < select.confirm_share < 1:
        raise CharError(f"{path}: [select] search_steps must not be negative, and confirm_pct must lie between 0 and 100")
    if not -select.search_from < select.lead:
        raise CharError(f"{path}: [select] lead_ns must leave room for the change at search_from_ns after the run starts")
    if not select.search_to < select.observe <= plan.period / 2:
        raise CharError(f"{path}: [select] observe_ns must lie after search_to_ns and inside the evaluation phase")
    if not 0 < select.late < plan.period / 2 - plan.settle:
        raise CharError(f"{path}: [select] late_ns must lie inside the evaluation phase, before its last settle_ns")
    return select


FOOTED = ("type_a_footed", "type_b_headed")
FOOTLESS = ("type_a_footless", "type_b_headless")


def check_gates(gates, where):
    """gates must be a table {kind: count} with at least one DML gate."""
    if not isinstance(gates, dict):
        raise CharError(f"{where}: gates must be a table of counts, found {gates!r}")
    unknown = set(gates) - set(FOOTED) - set(FOOTLESS)
    if unknown:
        raise CharError(f"{where}: unknown gate kinds {', '.join(sorted(unknown))}")
    if any(not isinstance(count, int) or isinstance(count, bool) or count < 0 for count in gates.values()):
        raise CharError(f"{where}: each gate count must be a whole number")
    if not any(gates.values()):
        raise CharError(f"{where}: no DML gates, so the cell has no dynamic mode")


def footed(gates, where, input_gate=None):
    """True when every DML gate of a cell ({kind: count}, as in rules/dml_cells.toml) is footed or headed,
    False when every one is footless or headless. A cell that mixes the two is run as the gate its inputs
    drive, input_gate, which must be one of its gates."""
    check_gates(gates, where)
    kinds = {kind in FOOTED for kind, count in gates.items() if count}
    if input_gate is not None:
        if not gates.get(input_gate):
            raise CharError(f"{where}: the inputs drive a {input_gate} gate, which the cell does not hold")
        return input_gate in FOOTED

    # Which gate an input drives is not known here, so a cell that mixes the two cannot be run.
    if len(kinds) > 1:
        raise CharError(f"{where}: footed or headed gates mixed with footless or headless ones")
    return kinds.pop()


def describe_entry(path, name):
    entry = files.load_toml(path, "cell descriptions", CharError).get(name)
    if not isinstance(entry, dict):
        raise CharError(f"{path}: no [{name}]")
    return entry


def read_gates(path, name):
    """{kind: count} of the DML gates of cell name in the cell descriptions at path."""
    gates = describe_entry(path, name).get("gates")
    check_gates(gates, f"{path}: [{name}] gates")
    return gates


def read_footed(path, name, input_gate=None):
    """Whether cell name is footed or headed, from its gates in the cell descriptions at path."""
    return footed(describe_entry(path, name).get("gates"), f"{path}: [{name}] gates", input_gate)


def read_when(path, name):
    """The select pins of cell name, most significant first: its description's `when`, or none."""
    entry = describe_entry(path, name)
    pins = entry.get("when", [])
    inputs = entry.get("inputs", [])
    if not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins) or len(set(pins)) != len(pins):
        raise CharError(f"{path}: [{name}] when must be a list of distinct pin names, found {pins!r}")
    if not set(pins) <= set(inputs if isinstance(inputs, list) else []):
        raise CharError(f"{path}: [{name}] when names {', '.join(sorted(set(pins) - set(inputs)))}, which are not inputs")
    if pins and len(pins) == len(inputs):
        raise CharError(f"{path}: [{name}] when holds every input, so no input is left to switch")
    return tuple(pins)


def read_precharge(path, cell, when=()):
    """Precharge levels of cell (a cotter.char Cell with a mode pin). when holds the select pins of its
    description, which the entry must name as its select pins, in the same order."""
    table = files.load_toml(path, "dynamic-mode set-up", CharError)
    entry = table.get("cell", {}).get(cell.name)
    if not isinstance(entry, dict):
        raise CharError(f"{path}: no [cell.{cell.name}]")
    if cell.mode_pin is None:
        raise CharError(f"{path}: {cell.name} has no mode pin, so it has no dynamic mode")
    level = entry.get("inputs")
    stages = entry.get("stages", {})
    if level not in (0, 1) or isinstance(level, bool):
        raise CharError(f"{path}: [cell.{cell.name}] inputs must be 0 or 1, found {level!r}")
    if not isinstance(stages, dict) or any(value not in (0, 1) or isinstance(value, bool) for value in stages.values()):
        raise CharError(f"{path}: [cell.{cell.name}] stages must give each node 0 or 1")
    unknown = set(entry) - {"inputs", "stages", "select", "input_gate"}
    if unknown:
        raise CharError(f"{path}: [cell.{cell.name}] has unknown keys {', '.join(sorted(unknown))}")
    select = entry.get("select", [])
    if select != list(when):
        raise CharError(f"{path}: [cell.{cell.name}] select must be {list(when)!r}, the select pins of its description "
                        f"in the same order, found {select!r}")
    input_gate = entry.get("input_gate")
    if input_gate is not None and input_gate not in FOOTED + FOOTLESS:
        raise CharError(f"{path}: [cell.{cell.name}] input_gate must be one of {', '.join(FOOTED + FOOTLESS)}, "
                        f"found {input_gate!r}")
    return Precharge(level, tuple(stages.items()), cell.level, tuple(select), input_gate)


def select_states(pins):
    """Every state of the select pins, ((pin, level), ...), counting up with the first pin the most significant."""
    return [tuple(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def state_label(state):
    """A state as a name for folders and JSON keys: the pins, then their levels, such as S1S0_10."""
    return "".join(pin for pin, _ in state) + "_" + "".join(str(level) for _, level in state)


def leakage_limit(library, cell, vdd, factor, where):
    """factor times the cell's largest static leakage current (A) in the parsed Liberty library."""
    groups = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if len(groups) != 1:
        raise CharError(f"{where}: the Liberty has {len(groups)} cells named {cell}, one expected")
    values = [group["value"] for group in groups[0].get_groups("leakage_power")]
    if not values or any(value is None for value in values):
        raise CharError(f"{where}: the Liberty gives {cell} no leakage_power values")
    unit = text(library["leakage_power_unit"] or "")
    scales = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}
    if unit.strip('"') not in scales:
        raise CharError(f"{where}: leakage_power_unit {unit!r} is not one of {', '.join(scales)}")
    try:
        largest = max(float(value) for value in values)
    except (TypeError, ValueError):
        raise CharError(f"{where}: a leakage_power value of {cell} is no number") from None
    if not largest > 0:
        raise CharError(f"{where}: the largest leakage_power of {cell} is not positive")
    return factor * largest * scales[unit.strip('"')] / vdd
