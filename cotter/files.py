"""The project's TOML and Liberty inputs, read with errors that name the file.

Each caller passes its own exception class, so that its command line reports the error as its own.
"""

import tomllib
from pathlib import Path


def text(value):
    """Liberty attribute or group argument as a bare string."""
    return str(getattr(value, "value", value))


def load_toml(path, what, error):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as cause:
        raise error(f"cannot read {what} {path}: {cause.strerror}")
    except tomllib.TOMLDecodeError as cause:
        raise error(f"cannot parse {what} {path}: {cause}")


def read_liberty(path, error):
    """The parsed library group of the Liberty file path."""
    # imported here, so that the decks can read TOML through this module under KLayout's Python
    from liberty.parser import parse_liberty

    try:
        source = Path(path).read_text()
    except FileNotFoundError:
        raise error(f"Liberty {path} not found")
    except OSError as cause:
        raise error(f"cannot read Liberty {path}: {cause.strerror}")
    try:
        library = parse_liberty(source)
    except Exception as cause:  # the parser raises plain exceptions on bad syntax
        raise error(f"cannot parse Liberty {path}: {cause}")
    if library.group_name != "library":
        raise error(f"{path} holds no library group")
    return library


def read_reference(path, error):
    """{"slew": index, "load": index} of the reference point in the characterisation set-up path."""
    reference = load_toml(path, "characterisation set-up", error).get("reference")
    if not isinstance(reference, dict):
        raise error(f"{path}: [reference] missing")
    indices = []
    for key in ("slew_index", "load_index"):
        value = reference.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise error(f"{path}: [reference] {key} must be a whole number, found {value!r}")
        indices.append(value)
    return {"slew": indices[0], "load": indices[1]}


def max_capacitance(library, cell, output, error):
    """max_capacitance (pF) of the output pin of cell in the parsed Liberty library."""
    unit = library.get_attributes("capacitive_load_unit")
    if len(unit) != 1 or [text(value).strip().lower() for value in unit[0]] != ["1", "pf"]:
        raise error(f"the Liberty's capacitive_load_unit is {unit[0] if unit else 'missing'}, (1, pf) expected")
    groups = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if len(groups) != 1:
        raise error(f"the Liberty has {len(groups)} cells named {cell}, one expected")
    pins = [pin for pin in groups[0].get_groups("pin") if text(pin.args[0]) == output]
    if len(pins) != 1:
        raise error(f"{cell}: the Liberty has {len(pins)} pins named {output}, one expected")
    value = pins[0]["max_capacitance"]
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise error(f"{cell}: pin {output} has no max_capacitance") from None
    if not value > 0:
        raise error(f"{cell}: max_capacitance of pin {output} is not positive")
    return value


def check_load(library, cell, output, load, error):
    """The max_capacitance (pF) of cell's output pin, which load (pF) must not pass."""
    largest = max_capacitance(library, cell, output, error)
    if load > largest:
        raise error(f"{cell}: the load of {load:g} pF lies past its max_capacitance of {largest:g} pF")
    return largest
