#!/usr/bin/env bash
# Usage: scripts/layout_grid.sh
# Draws every size set of the sizing grid and runs the sign-off DRC on each,
# one line a set in build/layout_grid/drc.txt, then compares the outcome with
# ::murex::geometry::drawable. The landed parameter file is drawn and
# extracted again on the way out, also after a failure.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/layout_grid
results=$out/drc.txt
mkdir -p "$out"

# landed layout back in place
built=""
restore() {
    if [ "$built" != cells/dco.param ]; then
        echo "layout_grid.sh: drawing and extracting cells/dco.param again" >&2
        make -B MUREX_PARAMS=cells/dco.param MUREX_GDS=build/gds netlist layout > "$out/restore.log" 2>&1 &&
            signoff extract signoff/dco.toml dco >> "$out/restore.log" 2>&1 ||
            { tail -20 "$out/restore.log" >&2; exit 1; }
    fi
}
trap restore EXIT

# parameter file of one size set, the tied sizes set from their leaders
write_params() {
    local path=$1 wn_base=$2 wn_seg=$3 nf_cvar=$4 w_fvar=$5 w_fsw=$6 w_csw=$7 w_cpu=$8
    local changes=(
        wn_base="$wn_base" wp_base="$(echo "2 * $wn_base" | bc)"
        wn_seg="$wn_seg" wp_seg="$(echo "2 * $wn_seg" | bc)"
        wn_en="$(echo "2 * $wn_seg" | bc)" wp_en="$(echo "4 * $wn_seg" | bc)"
        nf_cvar="$nf_cvar" w_fvar="$w_fvar" w_fsw="$w_fsw"
        w_csw="$w_csw" w_cpu="$w_cpu" w_fpu="$w_cpu"
    )
    local expressions=() change
    for change in "${changes[@]}"; do
        expressions+=(-e "s/^\(\.param[[:space:]]\+${change%%=*}[[:space:]]*=[[:space:]]*\)[^[:space:]]*/\1${change#*=}/")
    done
    sed "${expressions[@]}" cells/reference.param > "$path"
    for change in "${changes[@]}"; do
        if ! grep -q "^\.param[[:space:]]\+${change%%=*}[[:space:]]*=[[:space:]]*${change#*=}\([[:space:]]\|$\)" "$path"; then
            echo "layout_grid.sh: cells/reference.param sets no ${change%%=*}" >&2
            exit 1
        fi
    done
}

commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain --untracked-files=no -- cells layout scripts tool signoff Makefile)" ] || commit="$commit+"
echo "# layout_grid.sh at $commit" > "$results"
start=$EPOCHREALTIME
count=0

for wn_base in 0.70 0.84 0.98; do
for wn_seg in 0.42 0.56; do
for nf_cvar in 2 4; do
for w_fvar in 0.42 0.50 0.60; do
for w_fsw in 1.0 2.0; do
for w_csw in 0.42 0.52 0.62; do
for w_cpu in 0.42 0.52; do
    sizes="wn_base=$wn_base wn_seg=$wn_seg nf_cvar=$nf_cvar w_fvar=$w_fvar w_fsw=$w_fsw w_csw=$w_csw w_cpu=$w_cpu"
    params=$out/set.param
    write_params "$params" $wn_base $wn_seg $nf_cvar $w_fvar $w_fsw $w_csw $w_cpu
    count=$((count + 1))
    built=$params

    # drawing
    if ! make -B MUREX_PARAMS="$params" MUREX_GDS=build/gds layout > "$out/layout.log" 2>&1; then
        message=$(grep '^layout:' build/gds/layout.log 2>/dev/null | head -1 | tr -s ' ' | tr '"' "'")
        echo "$sizes status=layout_failed message=\"${message:-no message}\"" >> "$results"
        continue
    fi

    # drc, one core
    signoff run -j 1 signoff/dco.toml --only drc --out "$out/signoff" > "$out/drc.log" 2>&1 || true
    if grep -q '^PASS  *drc' "$out/drc.log"; then
        echo "$sizes status=pass" >> "$results"
    elif grep -q '^FAIL  *drc' "$out/drc.log"; then
        rules=$(sed -n 's/^ *fail \(d[a-z]*\/[^:]*\): [A-Za-z]*: \([0-9]*\) of .*/\1:\2/p' "$out/drc.log" | sort -u | tr '\n' ',' | sed 's/,$//')
        echo "$sizes status=drc_failed rules=${rules:-unnamed}" >> "$results"
    else
        echo "$sizes status=drc_not_run" >> "$results"
        tail -5 "$out/drc.log" >&2
    fi
done; done; done; done; done; done; done

restore
built=cells/dco.param
echo "# $count sets in $(printf %.0f "$(echo "$EPOCHREALTIME - $start" | bc)") s" >> "$results"

tclsh scripts/layout_grid.tcl "$results" | tee "$out/summary.txt"
