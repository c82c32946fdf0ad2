"""Small typical Liberty of dml_nor2a and dml_nand2b for the Verilog tests."""

import argparse

SLEW = ["0.0186", "0.0966", "0.174", "0.3294", "0.6408", "1.263", "2.5074"]
LOAD = ["0.001", "0.0058", "0.0115", "0.0201", "0.0302", "0.0437", "0.0615"]

# cell -> (output function, mode pin)
CELLS = {
    "dml_nor2a": ("!(A | B)", "CLK"),
    "dml_nand2b": ("!(A & B)", "CLKB"),
}
TABLES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
# dml_pdly2's arcs from A, one for each state of S1 S0
SELECT = ["!S1&!S0", "!S1&S0", "S1&!S0", "S1&S0"]


def value(serial, slew, load):
    """Table entry, distinct over the whole file because serial is."""
    return f"{0.010000 + serial * 0.25 + slew * 0.031 + load * 0.0042 + 0.000001 * (7 * slew + load):.6f}"


def select_cell(conditions, serial):
    """dml_pdly2 with one arc from A for each condition (None: an arc without a when), its tables numbered on
    from serial."""
    lines = ["  cell (dml_pdly2) {", "    area : 83.4624;"]
    for number, pin in enumerate(["A", "S0", "S1", "CLK"]):
        lines += [f"    pin ({pin}) {{", '      direction : "input";', f"      capacitance : {0.0031 + 0.0001 * number:.4f};", "    }"]
    lines += ["    pin (X) {", '      direction : "output";', '      function : "A";', "      max_capacitance : 0.0615;"]
    for condition in conditions:
        lines += ["      timing () {", '        related_pin : "A";', "        timing_sense : positive_unate;",
                  "        timing_type : combinational;"] + ([f'        when : "{condition}";'] if condition is not None else [])
        for table in TABLES:
            serial += 1
            rows = [[value(serial, slew, load) for load in range(len(LOAD))] for slew in range(len(SLEW))]
            lines += [f"        {table} (delay_7x7) {{", f'          index_1 ("{", ".join(SLEW)}");',
                      f'          index_2 ("{", ".join(LOAD)}");', "          values ( \\"]
            lines += [f'            "{", ".join(row)}"' + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
            lines += ["          );", "        }"]
        lines.append("      }")
    return lines + ["    }", "  }"]


def liberty_text(cells=None, drop=None, short=None, functions=None, when=None, swapped=False, select=None):
    """Liberty text with optional breaks and variants.

    cells: names to write (all by default)
    drop: (cell, pin, table) to leave out, or (cell, pin, "timing") for the whole arc
    short: (cell, pin, index number, length) to cut that arc's index_1 or index_2 short
    functions: {cell: function} in place of the usual ones
    when: {(cell, pin): condition} for state-dependent arcs
    swapped: index the tables by load first, then slew
    select: the when of each arc of dml_pdly2, which is written only then (SELECT gives the usual four)
    """
    variables = ["input_net_transition", "total_output_net_capacitance"]
    if swapped:
        variables.reverse()
    lines = [
        "/* Test input written by tests/cases/verilog/make_liberty.py */",
        "library (dml_typ_1p20V_25C) {",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  nom_voltage : 1.2;",
        "  nom_temperature : 25;",
        "  lu_table_template (delay_7x7) {",
        f"    variable_1 : {variables[0]};",
        f"    variable_2 : {variables[1]};",
        f'    index_1 ("{", ".join(LOAD if swapped else SLEW)}");',
        f'    index_2 ("{", ".join(SLEW if swapped else LOAD)}");',
        "  }",
    ]

    serial = 0
    for number, (cell, (function, mode_pin)) in enumerate(CELLS.items()):
        if cells is not None and cell not in cells:
            continue
        function = (functions or {}).get(cell, function)
        lines += [f"  cell ({cell}) {{", "    area : 7.2576;"]
        for pin_number, pin in enumerate(["A", "B", mode_pin]):
            lines += [
                f"    pin ({pin}) {{",
                '      direction : "input";',
                f"      capacitance : {0.0025 + 0.0001 * (3 * number + pin_number):.4f};",
                "    }",
            ]
        lines += ["    pin (Y) {", '      direction : "output";', f'      function : "{function}";',
                  "      max_capacitance : 0.0615;"]

        for pin in ["A", "B"]:
            if drop == (cell, pin, "timing"):
                serial += len(TABLES)
                continue
            lines += ["      timing () {", f'        related_pin : "{pin}";']
            condition = (when or {}).get((cell, pin))
            if condition is not None:
                lines.append(f'        when : "{condition}";')
            lines += ["        timing_sense : negative_unate;", "        timing_type : combinational;"]

            slews, loads = list(SLEW), list(LOAD)
            if short is not None and short[:2] == (cell, pin):
                if short[2] == 1:
                    slews = slews[:short[3]]
                else:
                    loads = loads[:short[3]]

            for table in TABLES:
                serial += 1
                if drop == (cell, pin, table):
                    continue
                rows = [[value(serial, slew, load) for load in range(len(loads))]
                        for slew in range(len(slews))]
                first, second = slews, loads
                if swapped:
                    rows = [list(column) for column in zip(*rows)]
                    first, second = loads, slews
                lines += [f"        {table} (delay_7x7) {{",
                          f'          index_1 ("{", ".join(first)}");',
                          f'          index_2 ("{", ".join(second)}");',
                          "          values ( \\"]
                lines += [f'            "{", ".join(row)}"' + (", \\" if k < len(rows) - 1 else " \\")
                          for k, row in enumerate(rows)]
                lines += ["          );", "        }"]
            lines.append("      }")
        lines += ["    }", "  }"]

    if select is not None:
        lines += select_cell(select, serial)
    lines += ["}", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.output, "w") as handle:
        handle.write(liberty_text())
