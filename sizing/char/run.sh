#!/usr/bin/env bash
# Run one characterisation deck in its own folder
set -euo pipefail
folder=$1
cd "$folder"
rm -f figures.txt

# Refuse a transient without a stop time and a maximum step, which are the
# only bound on the run
if awk 'tolower($1) ~ /^\.?tran$/ && NF < 5 {found = 1} END {exit !found}' deck.sp; then
    echo "char: $folder has a transient without a maximum step" >&2
    exit 1
fi

# Run on one thread, with the kit picked by name. Notes on stderr go to a file
# of their own, so that they cannot land inside a figure line.
echo "char: running $folder"
if ! PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp >ngspice.log 2>ngspice.err </dev/null; then
    echo "char: ngspice failed in $folder" >&2
    tail -n 20 ngspice.log ngspice.err >&2
    exit 1
fi

# Keep the lines that the deck marks as figures
grep -E '^figure ' ngspice.log | sed 's/^figure //' >figures.txt || true
if [ ! -s figures.txt ]; then
    echo "char: $folder printed no figures" >&2
    tail -n 20 ngspice.log >&2
    exit 1
fi
