#!/bin/sh
# Usage: scripts/run_deck.sh DECK RUN [PROCESS TEMP]
# Runs one ngspice deck in build/review/RUN and prints its "name = number" lines.
set -eu

deck=$1
run=build/review/$2
process=${3:-}
temp=${4:-}
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"

mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/combined/spinit" "$run/.spiceinit"
sed -e "s|@PDK_ROOT@|$PDK_ROOT|; s|@PDK@|$PDK|; s|@PROCESS@|$process|; s|@TEMP@|$temp|" "$deck" > "$run/deck.sp"

status=0
(cd "$run" && ngspice -b deck.sp > deck.log 2>&1) || status=$?
# a failed measure or an ngspice error voids the run
if [ "$status" -ne 0 ] || grep -qiE '^error|failed!|no such variable' "$run/deck.log"; then
    tail -20 "$run/deck.log"
    echo "run_deck.sh: $deck failed in $run" >&2
    exit 1
fi
echo "$2:"
grep -E '^[a-z_0-9]+ = ' "$run/deck.log"
