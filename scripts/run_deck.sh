#!/usr/bin/env bash
# Usage: scripts/run_deck.sh DECK RUN [PROCESS TEMP] [NAME=VALUE ...]
# Runs one ngspice deck in build/review/RUN and prints its "name = number" lines,
# its own notes (such as "range: ...") and the CPU seconds of the run. Every @NAME@ of the
# deck is replaced by VALUE.
set -euo pipefail

deck=$1
run=build/review/$2
shift 2
process=""
temp=""
if [ $# -ge 2 ] && [[ $1 != *=* ]]; then
    process=$1
    temp=$2
    shift 2
fi
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"

mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/combined/spinit" "$run/.spiceinit"
substitutions=(-e "s|@PDK_ROOT@|$PDK_ROOT|g" -e "s|@PDK@|$PDK|g" -e "s|@PROCESS@|$process|g" -e "s|@TEMP@|$temp|g")
for pair in "$@"; do
    substitutions+=(-e "s|@${pair%%=*}@|${pair#*=}|g")
done
sed "${substitutions[@]}" "$deck" > "$run/deck.sp"
if grep -n '@[A-Z_]*@' "$run/deck.sp"; then
    echo "run_deck.sh: $deck has a placeholder without a value" >&2
    exit 1
fi

status=0
TIMEFORMAT='%U %S'
{ time (cd "$run" && ngspice -b deck.sp > deck.log 2>&1); } 2> "$run/cpu" || status=$?
# a failed measure or an ngspice error voids the run
if [ "$status" -ne 0 ] || grep -qiE '^error|failed!|no such (variable|command)' "$run/deck.log"; then
    tail -20 "$run/deck.log" >&2
    echo "run_deck.sh: $deck failed in $run (status $status)" >&2
    exit 1
fi
read -r user system < "$run/cpu"
{
    echo "$(basename "$run"):"
    grep -E '^[a-z]+: ' "$run/deck.log" | grep -v ' = ' || true
    grep -E '^[a-z_0-9]+ = ' "$run/deck.log" || true
    awk -v u="$user" -v s="$system" 'BEGIN { printf "cpu_s = %.2f\n", u + s }'
} > "$run/figures"
cat "$run/figures"
