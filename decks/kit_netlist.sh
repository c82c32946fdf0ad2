#!/usr/bin/env bash
# The kit's KLayout LVS netlist of one top cell, in netlist-only mode:
#   bash decks/kit_netlist.sh GDS TOPCELL RUN_FOLDER NETLIST
set -euo pipefail
if [ $# -ne 4 ]; then
    echo "usage: kit_netlist.sh GDS TOPCELL RUN_FOLDER NETLIST" >&2
    exit 2
fi
gds=$1 top=$2 run=$3 out=$4
if [ -z "${PDK_ROOT:-}" ]; then
    echo "kit_netlist: PDK_ROOT is not set, it must name the folder that holds ihp-sg13g2" >&2
    exit 2
fi
test -f "$gds" || { echo "kit_netlist: $gds not found" >&2; exit 2; }

rm -rf "$run"
mkdir -p "$run" "$(dirname "$out")"
# run_lvs.py needs the klayout module, which the project's .venv holds
python=${KIT_LVS_PYTHON:-.venv/bin/python}
if ! "$python" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" --layout="$gds" --topcell="$top" \
        --run_dir="$run" --net_only --run_mode=deep > "$run/run_lvs.out" 2>&1; then
    tail -n 20 "$run/run_lvs.out" >&2
    echo "kit_netlist: the kit's LVS failed on $top" >&2
    exit 1
fi
netlist="$run/$(basename "${gds%.*}")_extracted.cir"
if [ ! -s "$netlist" ] || ! grep -qi "^\.subckt $top\b" "$netlist"; then
    echo "kit_netlist: the kit's LVS wrote no netlist of $top ($netlist)" >&2
    exit 1
fi
cp "$netlist" "$out"
