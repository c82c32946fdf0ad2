#!/usr/bin/env bash
# Runs one testbench deck in its own folder, with the kit lines taken from PDK_ROOT
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: benches/run.sh DECK FOLDER" >&2
    exit 2
fi
deck=$1
folder=$2
models=ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
osdi=ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi

# kit
if [ -z "${PDK_ROOT:-}" ]; then
    echo "$deck: PDK_ROOT is not set, it must name the folder that holds ihp-sg13g2" >&2
    exit 1
fi
for file in "$models" "$osdi"; do
    if [ ! -f "$PDK_ROOT/$file" ]; then
        echo "$deck: $PDK_ROOT/$file not found, check PDK_ROOT" >&2
        exit 1
    fi
done

# run folder
rm -rf "$folder"
mkdir -p "$folder"
cp "$deck" "$folder/"
# a deck names its corner in a line "* corner: ss"; without one it runs at tt
corner=$(sed -n 's/^\* corner: *\([a-z]*\) *$/\1/p' "$deck" | head -n 1)
corner=${corner:-tt}
case "$corner" in
    tt|ss|ff|sf|fs) ;;
    *) echo "$deck: unknown corner $corner" >&2; exit 1 ;;
esac
echo ".lib '$PDK_ROOT/$models' mos_$corner" > "$folder/kit.spice"
printf "osdi '%s'\nset num_threads=1\n" "$PDK_ROOT/$osdi" > "$folder/.spiceinit"

# ngspice looks for a relative .include in its working folder before the deck's, so the deck
# runs from its own copy.
status=0
(cd "$folder" && ngspice -b "$(basename "$deck")" > ngspice.log 2>&1) || status=$?

# A failed measure leaves the exit status at 0 and only says so in the log.
grep -E '^[a-z_0-9]+ += ' "$folder/ngspice.log" > "$folder/results" || true
faults=$(grep -iE 'error|failed|fatal|cannot|could not|not available|not found|aborted|too small|singular' \
    "$folder/ngspice.log" || true)
if [ "$status" -ne 0 ] || [ -n "$faults" ] || [ ! -s "$folder/results" ]; then
    echo "$deck: ngspice failed (exit $status), see $folder/ngspice.log" >&2
    if [ -n "$faults" ]; then
        echo "$faults" | head -n 10 >&2
    fi
    exit 1
fi

echo "== $deck"
cat "$folder/results"
