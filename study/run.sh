#!/usr/bin/env bash
# Run one study deck in its own folder
set -euo pipefail
folder=$1
cd "$folder"
rm -f figures.txt

# Refuse a transient without a stop time and a maximum step, which are the
# only bound on the run
if awk 'tolower($1) ~ /^\.?tran$/ && NF < 5 {found = 1} END {exit !found}' deck.sp; then
    echo "study: $folder has a transient without a maximum step" >&2
    exit 1
fi

# Run on one thread, with the kit picked by name. Notes on stderr go to a file
# of their own, so that they cannot land inside a figure line.
echo "study: running $folder"
start=$(date +%s.%N)
if ! PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp >ngspice.log 2>ngspice.err </dev/null; then
    echo "study: ngspice failed in $folder" >&2
    tail -n 20 ngspice.log ngspice.err >&2
    exit 1
fi

echo "$(date +%s.%N) $start" | awk '{printf "%.1f\n", $1 - $2}' >seconds.txt

# A failed measure or a simulator error voids the run
if grep -E -i '^(error|.*measure.*failed|.* failed)' ngspice.log ngspice.err >&2; then
    echo "study: $folder has a failed measure or an error" >&2
    exit 1
fi

# Keep the name = value lines of the measures
grep -E '^[a-z][a-z0-9_]*[[:space:]]+=[[:space:]]+[-+0-9.eE]+$' ngspice.log \
    | awk '{print $1, $3}' >figures.txt || true
if [ ! -s figures.txt ]; then
    echo "study: $folder printed no figures" >&2
    tail -n 20 ngspice.log >&2
    exit 1
fi
