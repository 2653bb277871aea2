#!/usr/bin/env bash
# Usage: scripts/crossings.sh
# The range bench on the extracted dco at the crossings of the corners that
# the specification's ranges allow, and at ss_hot and ff_cold with every
# extracted wiring capacitor and resistor scaled by the spread of the kit's
# OpenRCX rule files (see the note on the crossings). Writes
# build/crossings/NAME.txt for each case and prints their figures.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
netlist=build/extracted/dco.spice
[ -f "$netlist" ] || { echo "crossings.sh: $netlist does not exist, run make $netlist" >&2; exit 1; }

# CROSSINGS OF PROCESS, TEMPERATURE AND SUPPLY
run_sim() {
    local name=$1 corner=$2
    shift 2
    signoff sim signoff/dco.toml range --corner "$corner" "$@" --out "$out/$name" > "$out/$name.txt" 2>&1 \
        || { tail -n 20 "$out/$name.txt"; echo "crossings.sh: $name failed" >&2; exit 1; }
}
run_sim ss_cold ss_hot --at temp=-40
run_sim ss_hot_low ss_hot --at vdd=1.15
run_sim ff_hot_low ff_cold --at temp=125 --at vdd=1.15
run_sim ff_cold_high ff_cold --at vdd=1.25

# PASSIVES AGAINST TRANSISTORS
# Capacitance of met1 over substrate spreads +28.5% and -17.7% from nom in
# the max and min rule files, li1 resistance +32.8% and -18.0%.
tclsh scripts/scale_wiring.tcl "$netlist" 1.28 1.33 "$out/dco_wiring_up.spice"
tclsh scripts/scale_wiring.tcl "$netlist" 0.82 0.82 "$out/dco_wiring_down.spice"
scripts/run_bench.sh benches/range.sp crossings_ss_hot_wiring_up ss 125 "$out/dco_wiring_up.spice" > "$out/ss_hot_wiring_up.txt"
scripts/run_bench.sh benches/range.sp crossings_ff_cold_wiring_down ff -40 "$out/dco_wiring_down.spice" > "$out/ff_cold_wiring_down.txt"

for name in ss_cold ss_hot_low ff_hot_low ff_cold_high ss_hot_wiring_up ff_cold_wiring_down; do
    echo "$name: $(grep -hE '^(f_max_mhz|f_min_mhz) = |^row range' "$out/$name.txt" | tr '\n' ' ')"
done
