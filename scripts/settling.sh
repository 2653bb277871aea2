#!/usr/bin/env bash
# Settling check on the extracted dco: at the fastest code of each corner,
# periods 1, 2 and 20 after the .ic start of the benches. The start is kept
# while the measured period (2 on) agrees with period 20 within 0.02%.
set -euo pipefail
cd "$(dirname "$0")/.."

signoff extract signoff/dco.toml dco > /dev/null || { echo "$(basename "$0"): signoff extract failed" >&2; exit 1; }
netlist=$PWD/build/extracted/dco.spice
printf '%s\n' "tt 27" "ss 125" "ff -40" | xargs -P 3 -L 1 sh -c \
    'scripts/run_deck.sh benches/study/settle.sp "settle_$1_$2" "$1" "$2" STEP=50p STOP=120n NETLIST="$0" > /dev/null' "$netlist" \
    || { echo "settling.sh: a run failed" >&2; exit 1; }

status=0
for run in tt_27 ss_125 ff_-40; do
    figures=build/review/settle_$run/figures
    sed -n 's/^\(period_\|shift_\)/'"$run"' &/p' "$figures"
    awk -v run="$run" '$1 == "shift_2_pct" {
        found = 1
        if ($3 > 0.02 || $3 < -0.02) { print "settling: " run " period 2 is " $3 "% off period 20"; exit 1 }
    } END { if (!found) { print "settling: " run " has no shift_2_pct"; exit 1 } }' "$figures" || status=1
done
if [ "$status" -eq 0 ]; then
    echo "settling: period 2 agrees with period 20 within 0.02% at every corner"
fi
exit "$status"
