#!/usr/bin/env bash
# Usage: scripts/run_bench.sh DECK RUN PROCESS TEMP NETLIST [NAME=VALUE ...]
# Runs a bench deck of benches/ outside signoff, in build/review/RUN: the
# kit's models at PROCESS, the temperature, vdd = 1.2 and the cells of NETLIST
# go before the deck, $ROOT becomes the project's folder, and each NAME=VALUE
# replaces the value of the deck's .csparam NAME, or of an expected frequency
# that benches/expected sets, after the deck has read it. scripts/run_deck.sh
# then runs it and prints its figures.
set -euo pipefail

if [ $# -lt 5 ]; then
    echo "usage: scripts/run_bench.sh DECK RUN PROCESS TEMP NETLIST [NAME=VALUE ...]" >&2
    exit 2
fi
deck=$1
name=$2
process=$3
temp=$4
netlist=$5
shift 5
root=$(cd "$(dirname "$0")/.." && pwd)
run=build/review/$name
: "${PDK_ROOT:=/opt/pdk}" "${PDK:=sky130A}"

for file in "$deck" "$netlist"; do
    if [ ! -f "$file" ]; then
        echo "run_bench.sh: $file does not exist" >&2
        exit 1
    fi
done
case "$netlist" in /*) ;; *) netlist=$PWD/$netlist ;; esac

mkdir -p "$run"
{
    head -n 1 "$deck"
    echo ".lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice $process"
    echo ".temp $temp"
    echo ".param vdd=1.2"
    echo ".include $netlist"
    tail -n +2 "$deck" | sed "s|\$ROOT|$root|g"
} > "$run/bench.sp"
for pair in "$@"; do
    parameter=${pair%%=*}
    if grep -q "^\.csparam $parameter = " "$run/bench.sp"; then
        sed -i "s|^\.csparam $parameter = .*|.csparam $parameter = ${pair#*=}|" "$run/bench.sp"
    elif grep -q "^let $parameter = " "$root/benches/expected" && grep -q "^expected$" "$run/bench.sp"; then
        sed -i "s|^expected$|expected\nlet $parameter = ${pair#*=}|" "$run/bench.sp"
    else
        echo "run_bench.sh: $deck has no .csparam $parameter, and benches/expected sets no $parameter" >&2
        exit 1
    fi
done

exec "$root/scripts/run_deck.sh" "$run/bench.sp" "$name"
