"""Set-up of the dynamic-mode runs: rules/dynamic.toml, the cells' precharge levels, topologies and leakage limits."""

import dataclasses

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


@dataclasses.dataclass(frozen=True)
class Precharge:
    """Levels of a cell while it precharges: each input, each inner stage output and the output."""

    inputs: int
    stages: tuple
    output: int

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
    return plan


FOOTED = ("type_a_footed", "type_b_headed")
FOOTLESS = ("type_a_footless", "type_b_headless")


def footed(gates, where):
    """True when every DML gate of a cell ({kind: count}, as in rules/dml_cells.toml) is footed or headed,
    False when every one is footless or headless."""
    if not isinstance(gates, dict):
        raise CharError(f"{where}: gates must be a table of counts, found {gates!r}")
    unknown = set(gates) - set(FOOTED) - set(FOOTLESS)
    if unknown:
        raise CharError(f"{where}: unknown gate kinds {', '.join(sorted(unknown))}")
    if any(not isinstance(count, int) or isinstance(count, bool) or count < 0 for count in gates.values()):
        raise CharError(f"{where}: each gate count must be a whole number")
    kinds = {kind in FOOTED for kind, count in gates.items() if count}
    if not kinds:
        raise CharError(f"{where}: no DML gates, so the cell has no dynamic mode")

    # Which gate an input drives is not known here, so a cell that mixes the two cannot be run.
    if len(kinds) > 1:
        raise CharError(f"{where}: footed or headed gates mixed with footless or headless ones")
    return kinds.pop()


def read_footed(path, name):
    """Whether cell name is footed or headed, from its gates in the cell descriptions at path."""
    entry = files.load_toml(path, "cell descriptions", CharError).get(name)
    if not isinstance(entry, dict):
        raise CharError(f"{path}: no [{name}]")
    return footed(entry.get("gates"), f"{path}: [{name}] gates")


def read_precharge(path, cell):
    """Precharge levels of cell (a cotter.char Cell with a mode pin)."""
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
    unknown = set(entry) - {"inputs", "stages"}
    if unknown:
        raise CharError(f"{path}: [cell.{cell.name}] has unknown keys {', '.join(sorted(unknown))}")
    return Precharge(level, tuple(stages.items()), cell.level)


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
