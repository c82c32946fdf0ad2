"""Made-up table, pin and leakage runs of described cells, so that cotter/char's Liberty text and summary can be
compared without a simulator. python3 tests/cases/char/made_up.py writes the reference files next to it."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from cotter.char import flow, liberty, runs, setup  # noqa: E402

HERE = Path(__file__).resolve().parent
PLAIN = ["dml_nor2a", "dml_nand2b", "dml_dly4", "dml_inva_ft", "dml_invb_hd", "dml_dlyhold"]
CORNERS = [setup.Corner("tt", "tt", 1.2, 25.0), setup.Corner("ss", "ss", 1.08, 125.0)]
INDEX = flow.Index((0.0186, 0.0966), (0.001, 0.0058, 0.0115), 0.0643)
LIBRARY = "made_up_typ_1p20V_25C"
SOURCE = "tests/cases/char/made_up.py"


def cells(describe, names):
    found = []
    table = setup._table(describe)
    for name in names:
        output, inputs, function, mode_pin, level, when = setup.describe(name, table[name], describe)
        ports = (output, *inputs) + ((mode_pin,) if mode_pin else ()) + setup.SUPPLIES
        found.append(setup.Cell(name, output, inputs, function, mode_pin, level, ports, Path(f"{name}.spice"), 2.4 * len(name), when))
    return found


def serial(*words):
    """A number from 1 to 997 that differs between most words and orders of them."""
    total = 0
    for word in words:
        for character in str(word):
            total = (total * 31 + ord(character)) % 997
    return total + 1


def table_halves(cell, corner, related, state, row, column):
    """A toggle of the related pin from 0: the output rises first where the arc is positive, else falls first."""
    base = serial(cell.name, corner.name, related, state) * 1e-4
    slew, load = INDEX.slews[row], INDEX.loads[column]
    rise = (base + 0.5 * slew + 20 * load, 0.03 + 0.4 * slew + 30 * load, (5 + base) * 1e-15 + load * 1e-12 * corner.vdd ** 2)
    fall = (base / 2 + 0.3 * slew + 10 * load, 0.02 + 0.2 * slew + 25 * load, -(0.1 + base) * 1e-15)
    charge = 2.4e-15 + base * 1e-16
    if all(sign < 0 for _, sign in cell.function.side_states(related)):
        return [runs.Half(True, False, *fall, charge), runs.Half(False, True, *rise, -0.9 * charge)]
    return [runs.Half(True, True, *rise, charge), runs.Half(False, False, *fall, -0.9 * charge)]


def results(cell, corner):
    found = {}
    for related in cell.inputs:
        for state, _ in cell.function.side_states(related):
            label = runs.state_label(state)
            for row in range(len(INDEX.slews)):
                for column in range(len(INDEX.loads)):
                    found["table", (related, label, row, column)] = table_halves(cell, corner, related, label, row, column)
    for pin in [*cell.inputs, cell.mode_pin]:
        if pin and (pin == cell.mode_pin or not cell.function.side_states(pin)):
            charge = serial(cell.name, corner.name, pin) * 1e-18
            found["pin", pin] = [runs.Half(True, None, None, None, None, charge), runs.Half(False, None, None, None, None, -charge * 0.9)]
    for state in cell.function.states():
        found["leakage", runs.state_label(state)] = serial(cell.name, corner.name, runs.state_label(state)) * 1e-12
    return found


def outputs(describe, names):
    """(Liberty text at tt, summary text) of the named cells from made-up runs."""
    described = cells(describe, names)
    indices = {cell.name: INDEX for cell in described}
    assembled = {cell.name: {corner.name: flow.assemble(cell, corner, INDEX, results(cell, corner)) for corner in CORNERS}
                 for cell in described}
    rules = setup.read_setup(ROOT / "rules" / "char.toml")
    text = liberty.library_text(LIBRARY, CORNERS[0], described, indices, assembled, rules, "ngspice-45", SOURCE)
    summary = liberty.summary(described, CORNERS, indices, assembled, rules, "ngspice-45",
                              {corner.name: f"made_up_{corner.name}" for corner in CORNERS})
    return text, summary


if __name__ == "__main__":
    text, summary = outputs(HERE / "plain_cells.toml", PLAIN)
    (HERE / "plain_cells.lib").write_text(text)
    (HERE / "plain_cells.json").write_text(summary)
