#!/usr/bin/env bash
# Extracts dco and runs the study decks of benches/study on the extracted
# netlist, each run in its own folder under build/review. JOBS runs at once.
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${JOBS:-4}
extracted=$PWD/build/extracted/dco.spice
schematic=$PWD/build/netlist/dco.spice

signoff extract signoff/dco.toml dco
tclsh scripts/wiring.tcl "$extracted" n0 n1 n2 n3 n4

corners=("tt 27" "ss 125" "ff -40")
names=(tt ss_hot ff_cold)
runs=()
for i in 0 1 2; do
    runs+=("benches/study/ends.sp ends_${names[$i]} ${corners[$i]} STEP=50p NETLIST=$extracted")
    runs+=("benches/study/ends.sp ends_schematic_${names[$i]} ${corners[$i]} STEP=50p NETLIST=$schematic")
    runs+=("benches/study/settle.sp settle_${names[$i]} ${corners[$i]} STEP=50p STOP=200n NETLIST=$extracted")
done
runs+=("benches/study/band_tops.sp band_tops_tt tt 27 STEP=50p NETLIST=$extracted")
for step in 20p 50p; do
    for stop in 10n 30n; do
        runs+=("benches/study/cost.sp cost_${step}_${stop} tt 27 STEP=$step STOP=$stop NETLIST=$extracted")
    done
done

status=0
printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -L 1 scripts/run_deck.sh > build/review/study.out 2>&1 || status=$?
cat build/review/study.out
if [ "$status" -ne 0 ]; then
    echo "study.sh: a run failed" >&2
    exit 1
fi
