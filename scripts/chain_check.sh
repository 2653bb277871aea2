#!/usr/bin/env bash
# Second simulation of two chain overlaps on the extracted dco: each code in
# its own long transient, f taken as the mean of periods 3 to 10 at a 50 ps
# step (benches/study/pair.sp). At tt the pair where the chain crosses from
# band 0 to band 1 (band 0 coarse 0 fine 0 less band 1 coarse 13 fine 16), at
# ff_cold the low end (100 MHz less band 0 coarse 18 fine 16).
set -euo pipefail
cd "$(dirname "$0")/.."

signoff extract signoff/dco.toml dco > /dev/null || { echo "chain_check.sh: signoff extract failed" >&2; exit 1; }
netlist=$PWD/build/extracted/dco.spice
printf '%s\n' \
    "chain_check_tt tt 27 band_a=0 coarse_a=0 fine_a=0 band_b=1 coarse_b=13 fine_b=16" \
    "chain_check_ff_cold ff -40 band_a=0 coarse_a=18 fine_a=16 band_b=0 coarse_b=18 fine_b=0" |
    xargs -P 2 -L 1 sh -c 'scripts/run_bench.sh benches/study/pair.sp "$1" "$2" "$3" "$0" "$4" "$5" "$6" "$7" "$8" "$9" > /dev/null' "$netlist" \
    || { echo "chain_check.sh: a run failed" >&2; exit 1; }

value() {
    awk -v name="$2" '$1 == name { print $3 }' "build/review/$1/figures"
}
awk -v a="$(value chain_check_tt f_a_mhz)" -v b="$(value chain_check_tt f_b_mhz)" \
    -v c="$(value chain_check_ff_cold f_a_mhz)" -v d="$(value chain_check_ff_cold f_b_mhz)" 'BEGIN {
    if (a == "" || b == "" || c == "" || d == "") { print "chain_check.sh: a figure is missing" > "/dev/stderr"; exit 1 }
    printf "tt_band0_c0_f0_mhz = %.3f\ntt_band1_c13_f16_mhz = %.3f\ntt_pair_overlap_mhz = %.3f\n", a, b, a - b
    printf "ff_cold_band0_c18_f16_mhz = %.3f\nff_cold_band0_c18_f0_mhz = %.3f\nff_cold_low_end_overlap_mhz = %.3f\n", c, d, 100 - c
}'
