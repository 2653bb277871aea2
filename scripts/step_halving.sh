#!/usr/bin/env bash
# Step-halving test on the extracted dco, each bench step against half of it.
# The range codes at ff_cold, whose fastest code has the shortest period
# (benches/range.sp), and band 0, coarse 0 at ff_cold, about 161 MHz and above
# every code that the chain prints (benches/study/fine_step.sp), at the benches'
# steps against half, must move f by less than 0.2%. One fine step at band 0,
# coarse 0 at tt, near 125 MHz, at 50 ps against 25 ps must move by less than
# 2% of an LSB, taken as the fine step at 50 ps. Figures are printed to 1 kHz.
set -euo pipefail
cd "$(dirname "$0")/.."

signoff extract signoff/dco.toml dco > /dev/null || { echo "$(basename "$0"): signoff extract failed" >&2; exit 1; }
netlist=$PWD/build/extracted/dco.spice
printf '%s\n' \
    "benches/range.sp halving_range ff -40 step_fast=50e-12 step_slow=100e-12" \
    "benches/range.sp halving_range_half ff -40 step_fast=25e-12 step_slow=50e-12" \
    "benches/study/fine_step.sp halving_chain ff -40 step=100e-12" \
    "benches/study/fine_step.sp halving_chain_half ff -40 step=50e-12" \
    "benches/study/fine_step.sp halving_fine tt 27 step=50e-12" \
    "benches/study/fine_step.sp halving_fine_half tt 27 step=25e-12" |
    xargs -P "${JOBS:-3}" -L 1 sh -c 'scripts/run_bench.sh "$1" "$2" "$3" "$4" "$0" "$5" ${6:+"$6"} > /dev/null' "$netlist" \
    || { echo "step_halving.sh: a run failed" >&2; exit 1; }

value() {
    awk -v name="$2" '$1 == name { print $3 }' "build/review/$1/figures"
}
awk -v h1="$(value halving_range f_max_mhz)" -v h2="$(value halving_range_half f_max_mhz)" \
    -v l1="$(value halving_range f_min_mhz)" -v l2="$(value halving_range_half f_min_mhz)" \
    -v c1="$(value halving_chain f_fine0_mhz)" -v c2="$(value halving_chain_half f_fine0_mhz)" \
    -v f1="$(value halving_fine f_fine0_mhz)" -v g1="$(value halving_fine f_fine1_mhz)" \
    -v f2="$(value halving_fine_half f_fine0_mhz)" -v g2="$(value halving_fine_half f_fine1_mhz)" 'BEGIN {
    if (h1 == "" || h2 == "" || l1 == "" || l2 == "" || c1 == "" || c2 == "" || f1 == "" || g1 == "" || f2 == "" || g2 == "") {
        print "step_halving.sh: a figure is missing" > "/dev/stderr"
        exit 1
    }
    shift[1] = (h1 / h2 - 1) * 100
    shift[2] = (l1 / l2 - 1) * 100
    shift[3] = (c1 / c2 - 1) * 100
    shift[4] = (f1 / f2 - 1) * 100
    lsb = ((f1 - g1) - (f2 - g2)) / (f1 - g1) * 100
    printf "range_fastest_ff_cold_mhz = %.3f at 50 ps, %.3f at 25 ps, shift_pct = %.4f\n", h1, h2, shift[1]
    printf "range_slowest_ff_cold_mhz = %.3f at 100 ps, %.3f at 50 ps, shift_pct = %.4f\n", l1, l2, shift[2]
    printf "chain_band0_ff_cold_mhz = %.3f at 100 ps, %.3f at 50 ps, shift_pct = %.4f\n", c1, c2, shift[3]
    printf "fine_band0_tt_mhz = %.3f at 50 ps, %.3f at 25 ps, shift_pct = %.4f\n", f1, f2, shift[4]
    printf "fine_step_tt_mhz = %.3f at 50 ps, %.3f at 25 ps, shift_pct_lsb = %.2f\n", f1 - g1, f2 - g2, lsb
    ok = 1
    for (i = 1; i <= 4; i++) if (shift[i] >= 0.2 || shift[i] <= -0.2) ok = 0
    if (lsb >= 2 || lsb <= -2) ok = 0
    print "step_halving: " (ok ? "every step holds its rule" : "a step fails its rule")
    exit !ok
}'
