import argparse
import os
import sys
import time
from pathlib import Path

from . import liberty, spice
from .errors import CharError
from .flow import Index, characterise, search_max_capacitance
from .setup import kit_liberty, kit_pin_capacitance, load_index, read_cells, read_corners, read_setup, reference_load


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m cotter.char", description="Static-mode Liberty of the cells, from their extracted netlists.")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True, help="folder of the Liberty files")
    parser.add_argument("--work", type=Path, required=True, help="folder of the runs and summary.json")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--describe", default="rules/dml_cells.toml", help="cell descriptions")
    parser.add_argument("--rules", default="rules/char.toml")
    parser.add_argument("--limits", default="signoff/dml.limits.toml", help="corners")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    parser.add_argument("--library", default="dml", help="prefix of the library names")
    return parser.parse_args(argv)


def build(args):
    started = time.monotonic()
    setup = read_setup(args.rules)
    corners = read_corners(args.limits)
    libraries = {corner.name: corner.library(args.library) for corner in corners}
    cells = read_cells(args.describe, args.cells, args.netlist, args.lef)
    version = spice.version()
    reference = reference_load(setup, kit_pin_capacitance(kit_liberty()))
    search = [corner for corner in corners if corner.name == setup.max_capacitance_corner]
    if not search:
        raise CharError(f"{args.limits}: no corner {setup.max_capacitance_corner}, where max_capacitance is searched")
    work = args.work.resolve()

    # max_capacitance and index
    maxima = search_max_capacitance(cells, search[0], setup, reference, work, args.jobs)
    indices = {cell.name: Index(setup.slews, load_index(setup, reference, maxima[cell.name]), maxima[cell.name]) for cell in cells}
    for cell in cells:
        print(f"{cell.name}: max_capacitance {maxima[cell.name]:g} pF, loads {', '.join(f'{load:g}' for load in indices[cell.name].loads)} pF")
    print(f"max_capacitance search: {time.monotonic() - started:.0f} s")

    # tables, capacitance, leakage
    results = characterise(cells, corners, setup, indices, reference, work, args.jobs)
    netlists = args.netlist.replace("{cell}", "*")
    args.out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = args.out / f"{libraries[corner.name]}.lib"
        path.write_text(liberty.library_text(libraries[corner.name], corner, cells, indices, results, setup, version, netlists))
        print(f"wrote {path}")
    path = args.work / "summary.json"
    path.write_text(liberty.summary(cells, corners, indices, results, setup, version, libraries))
    print(f"wrote {path} ({time.monotonic() - started:.0f} s, {args.jobs} jobs)")


def main(argv=None):
    args = arguments(argv)
    if args.jobs < 1:
        print("cotter.char: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        build(args)
    except CharError as error:
        print(f"cotter.char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
