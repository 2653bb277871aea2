#!/usr/bin/env bash
# Usage: scripts/run_bench.sh DECK RUN PROCESS TEMP NETLIST [NAME=VALUE ...]
# Runs a bench deck of benches/ outside signoff, in build/review/RUN: the
# kit's models at PROCESS, the temperature, vdd = 1.2 and the cells of NETLIST
# go before the deck, $ROOT becomes the project's folder, and each NAME=VALUE
# replaces the value of the deck's .csparam NAME. Prints the deck's
# "name = number" lines, its own "range:" and "chain:" notes and the CPU
# seconds, and fails when ngspice fails, reports an error or a failed measure.
set -euo pipefail

if [ $# -lt 5 ]; then
    echo "usage: scripts/run_bench.sh DECK RUN PROCESS TEMP NETLIST [NAME=VALUE ...]" >&2
    exit 2
fi
deck=$1
run=build/review/$2
process=$3
temp=$4
netlist=$5
shift 5
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"

for file in "$deck" "$netlist"; do
    if [ ! -f "$file" ]; then
        echo "run_bench.sh: $file does not exist" >&2
        exit 1
    fi
done
case "$netlist" in /*) ;; *) netlist=$PWD/$netlist ;; esac

mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/combined/spinit" "$run/.spiceinit"
{
    head -n 1 "$deck"
    echo ".lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice $process"
    echo ".temp $temp"
    echo ".param vdd=1.2"
    echo ".include $netlist"
    tail -n +2 "$deck" | sed "s|\$ROOT|$root|g"
} > "$run/deck.sp"
for pair in "$@"; do
    name=${pair%%=*}
    if ! grep -q "^\.csparam $name = " "$run/deck.sp"; then
        echo "run_bench.sh: $deck has no .csparam $name" >&2
        exit 1
    fi
    sed -i "s|^\.csparam $name = .*|.csparam $name = ${pair#*=}|" "$run/deck.sp"
done

status=0
TIMEFORMAT='%U %S'
{ time (cd "$run" && ngspice -b deck.sp > deck.log 2>&1); } 2> "$run/cpu" || status=$?
if [ "$status" -ne 0 ] || grep -qiE '^error|failed!|no such variable|no such command' "$run/deck.log"; then
    grep -iE '^error|failed!|no such|^range:|^chain:' "$run/deck.log" | tail -20 >&2 || true
    echo "run_bench.sh: $deck failed in $run (status $status)" >&2
    exit 1
fi
read -r user system < "$run/cpu"
{
    grep -E '^[a-z]+:' "$run/deck.log" | grep -v ' = ' || true
    grep -E '^[a-z_0-9]+ = ' "$run/deck.log" | grep -v '^ring_' || true
    awk -v u="$user" -v s="$system" 'BEGIN { printf "cpu_s = %.2f\n", u + s }'
} > "$run/figures"
cat "$run/figures"
