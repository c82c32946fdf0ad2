"""Set-up of a characterisation: rules, corners, cells and the load index."""

import dataclasses
import os
import re
import tomllib
from decimal import ROUND_FLOOR, ROUND_HALF_UP, Decimal
from pathlib import Path

from .errors import CharError
from .logic import Function

SUPPLIES = ("VDD", "VSS")
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/{library}.lib"
KIT_TYPICAL = "sg13g2_stdcell_typ_1p20V_25C"
REFERENCE_CELL, REFERENCE_PIN = "sg13g2_inv_1", "A"
PROCESS_NAMES = {"tt": "typ", "ss": "slow"}


@dataclasses.dataclass(frozen=True)
class Setup:
    delay_pct: float
    slew_lower_pct: float
    slew_upper_pct: float
    slews: tuple
    first_load: float
    reference_slew: int
    reference_load: int
    load_inverters: float
    max_transition: float
    max_capacitance_corner: str
    search_steps: int
    search_ceiling: float
    time_step_ps: float
    options: str
    window_factor: float
    settled_pct: float
    standing_pct: float


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def library(self, prefix):
        """Library name in the kit's style, such as dml_typ_1p20V_25C."""
        if self.process not in PROCESS_NAMES:
            raise CharError(f"corner {self.name}: process {self.process!r} has no model section here (tt or ss)")
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"{prefix}_{PROCESS_NAMES[self.process]}_{volts}V_{temp}C"


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    output: str
    inputs: tuple
    function: Function
    mode_pin: str | None
    level: int | None
    ports: tuple
    netlist: Path
    area: float
    when: tuple = ()

    def static_levels(self):
        """Levels of the pins that no run toggles: the mode pin."""
        return {self.mode_pin: self.level} if self.mode_pin else {}


def _table(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise CharError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None


def _get(table, path, key, kind):
    if key not in table:
        raise CharError(f"{path}: {key} is missing")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise CharError(f"{path}: {key} = {value!r} is no {kind.__name__}")
    return value


def read_setup(path):
    rules = _table(path)
    sections = {}
    for name in ("thresholds", "index", "reference", "limits", "simulator", "settling"):
        sections[name] = _get(rules, path, name, dict)
    thresholds, index, reference, limits, simulator, settling = sections.values()
    slews = _get(index, path, "slew_ns", list)
    if len(slews) < 2 or not all(isinstance(slew, (int, float)) and slew > 0 for slew in slews) or slews != sorted(set(slews)):
        raise CharError(f"{path}: slew_ns must be rising positive numbers, not {slews}")
    setup = Setup(
        delay_pct=_get(thresholds, path, "delay_pct", float),
        slew_lower_pct=_get(thresholds, path, "slew_lower_pct", float),
        slew_upper_pct=_get(thresholds, path, "slew_upper_pct", float),
        slews=tuple(float(slew) for slew in slews),
        first_load=_get(index, path, "first_load_pf", float),
        reference_slew=_get(reference, path, "slew_index", int),
        reference_load=_get(reference, path, "load_index", int),
        load_inverters=_get(reference, path, "load_inverters", float),
        max_transition=_get(limits, path, "max_transition_ns", float),
        max_capacitance_corner=_get(limits, path, "max_capacitance_corner", str),
        search_steps=_get(limits, path, "search_steps", int),
        search_ceiling=_get(limits, path, "search_ceiling_pf", float),
        time_step_ps=_get(simulator, path, "time_step_ps", float),
        options=_get(simulator, path, "options", str),
        window_factor=_get(settling, path, "window_factor", float),
        settled_pct=_get(settling, path, "output_pct", float),
        standing_pct=_get(settling, path, "standing_pct", float),
    )
    if not 0 < setup.slew_lower_pct < setup.delay_pct < setup.slew_upper_pct < 100:
        raise CharError(f"{path}: thresholds must rise from slew_lower_pct over delay_pct to slew_upper_pct")
    if not 0 <= setup.reference_slew < len(setup.slews):
        raise CharError(f"{path}: slew_index {setup.reference_slew} lies outside the slew index")
    if min(setup.first_load, setup.load_inverters, setup.max_transition, setup.time_step_ps, setup.window_factor) <= 0 or setup.search_steps < 1:
        raise CharError(f"{path}: first_load_pf, load_inverters, max_transition_ns, time_step_ps, window_factor and search_steps must be positive")
    if not 0 < setup.settled_pct < 50 or not 0 < setup.standing_pct < 100:
        raise CharError(f"{path}: output_pct must lie between 0 and 50 and standing_pct between 0 and 100")
    if not setup.options.strip() or "\n" in setup.options:
        raise CharError(f"{path}: options must be one line of ngspice options")
    return setup


def read_corners(path):
    limits = _table(path)
    corners = []
    for entry in _get(limits, path, "corner", list):
        corners.append(Corner(_get(entry, path, "name", str), _get(entry, path, "process", str),
                              _get(entry, path, "vdd", float), _get(entry, path, "temp", float)))
    if not corners:
        raise CharError(f"{path}: no [[corner]]")
    return corners


def describe(name, entry, where):
    """Checks one cell's table of the form of rules/dml_cells.toml and gives (output, inputs, function, mode_pin, level, when)."""
    where = f"{where} [{name}]"
    output = _get(entry, where, "output", str)
    inputs = _get(entry, where, "inputs", list)
    if not inputs or not all(isinstance(pin, str) for pin in inputs) or len(set(inputs)) != len(inputs):
        raise CharError(f"{where}: inputs must be distinct pin names, not {inputs!r}")
    text = _get(entry, where, "function", str)
    try:
        function = Function(text, inputs)
    except CharError as error:
        raise CharError(f"{where}: {error}") from None
    mode_pin = entry.get("mode_pin")
    level = None
    if mode_pin is not None:
        if not isinstance(mode_pin, str):
            raise CharError(f"{where}: mode_pin = {mode_pin!r} is no pin name")
        level = _get(entry, where, "level", int)
        if level not in (0, 1):
            raise CharError(f"{where}: level must be 0 or 1, not {level}")
    elif "level" in entry:
        raise CharError(f"{where}: level is given without a mode_pin")
    pins = [output, *inputs] + ([mode_pin] if mode_pin else [])
    if len(set(pins)) != len(pins) or any(pin.upper() in SUPPLIES for pin in pins):
        raise CharError(f"{where}: pins {pins} repeat a name or use a supply's name")
    return output, tuple(inputs), function, mode_pin, level, split_pins(entry, where, output, inputs, function, mode_pin)


def split_pins(entry, where, output, inputs, function, mode_pin):
    """The pins of `when`, whose every state gets its own arc. Each must be an input that the function
    does not read, so that every state sensitises the same arcs and none has an arc of its own."""
    if "when" not in entry:
        return ()
    pins = entry["when"]
    if not isinstance(pins, list) or not pins or not all(isinstance(pin, str) for pin in pins):
        raise CharError(f"{where}: when must be a list of input pin names, not {pins!r}")
    repeated = sorted({pin for pin in pins if pins.count(pin) > 1})
    if repeated:
        raise CharError(f"{where}: when names {', '.join(repeated)} more than once")
    for pin in pins:
        if pin == output:
            raise CharError(f"{where}: when names the output {pin}")
        if pin == mode_pin:
            raise CharError(f"{where}: when names the mode pin {pin}, which stays at its static level")
        if pin not in inputs:
            raise CharError(f"{where}: when names {pin}, which is not one of the inputs {inputs}")
        if pin in function.pins():
            raise CharError(f"{where}: when names {pin}, which the function {function.text!r} reads")
    return tuple(pins)


def subckt_ports(path, name):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CharError(f"{path}: no such netlist") from None
    for at, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            for more in lines[at + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return tuple(word for word in words[2:] if "=" not in word)
    raise CharError(f"{path}: no .subckt {name}")


def lef_area(path, name):
    """Width times height from the SIZE line of MACRO name, in square microns."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CharError(f"{path}: no such LEF file (area of {name})") from None
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text)
    size = macro and re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1])
    if not size:
        raise CharError(f"{path}: MACRO {name} has no SIZE line")
    try:
        width, height = float(size[1]), float(size[2])
    except ValueError:
        raise CharError(f"{path}: cannot read SIZE {size[1]} BY {size[2]} of {name}") from None
    if width <= 0 or height <= 0:
        raise CharError(f"{path}: SIZE of {name} is not positive")
    return round(width * height, 6)


def read_cells(describe_path, names, netlist_pattern, lef_pattern):
    table = _table(describe_path)
    cells = []
    for name in names:
        if name not in table or not isinstance(table[name], dict):
            raise CharError(f"{describe_path}: no table [{name}]")
        output, inputs, function, mode_pin, level, when = describe(name, table[name], describe_path)
        netlist = Path(str(netlist_pattern).format(cell=name))
        ports = subckt_ports(netlist, name)
        wanted = {output, *inputs, *SUPPLIES} | ({mode_pin} if mode_pin else set())
        if {port.upper() for port in ports} != {pin.upper() for pin in wanted} or len(ports) != len(wanted):
            raise CharError(f"{netlist}: ports {' '.join(ports)} of {name} differ from its description ({' '.join(sorted(wanted))})")
        spelt = {pin.upper(): pin for pin in wanted}
        ports = tuple(spelt[port.upper()] for port in ports)
        area = lef_area(str(lef_pattern).format(cell=name), name)
        cells.append(Cell(name, output, inputs, function, mode_pin, level, ports, netlist.resolve(), area, when))
    return cells


def kit_liberty(library=KIT_TYPICAL):
    """The kit's sg13g2_stdcell Liberty named library, by default the typical one."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError(f"PDK_ROOT is not set, so the kit's Liberty {library} cannot be read")
    return Path(root) / KIT_LIBERTY.format(library=library)


def group_body(text, kind, name, where):
    """The text between the braces of the first group `kind (name) { ... }`."""
    match = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise CharError(f"{where}: no {kind} ({name})")
    depth = 1
    for at in range(match.end(), len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[match.end():at]
    raise CharError(f"{where}: {kind} ({name}) is not closed")


def kit_pin_capacitance(path, cell=REFERENCE_CELL, pin=REFERENCE_PIN):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CharError(f"{path}: no such Liberty file") from None
    body = group_body(group_body(text, "cell", cell, path), "pin", pin, f"{path} cell {cell}")
    found = re.findall(r"(?m)^\s*capacitance\s*:\s*([^;\s]+)\s*;", body)
    if len(found) != 1:
        raise CharError(f"{path}: pin {pin} of {cell} has {len(found)} capacitance lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise CharError(f"{path}: capacitance {found[0]!r} of {cell} pin {pin} is no number") from None


# Load index

def round_load(load):
    return float(Decimal(repr(load)).quantize(Decimal("0.0001"), ROUND_HALF_UP))


def floor_load(load):
    return float(Decimal(repr(load)).quantize(Decimal("0.0001"), ROUND_FLOOR))


def reference_load(setup, inverter_capacitance):
    return round_load(setup.load_inverters * inverter_capacitance)


def load_index(setup, reference, max_capacitance):
    """first load, half the reference, the reference, then four steps even in log up to max_capacitance (pF)."""
    if not max_capacitance > reference:
        raise CharError(f"max_capacitance {max_capacitance} pF lies at or below the reference load {reference} pF, "
                        "so the cell cannot drive the reference point")
    loads = [setup.first_load, round_load(reference / 2), reference]
    loads += [round_load(reference * (max_capacitance / reference) ** (step / 4)) for step in range(1, 5)]
    if any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise CharError(f"load index {loads} does not rise (reference load {reference} pF, max_capacitance {max_capacitance} pF)")
    if not 0 <= setup.reference_load < len(loads):
        raise CharError(f"reference load_index {setup.reference_load} lies outside the load index")
    return tuple(loads)

