#!/usr/bin/env bash
# Usage: scripts/size_dco.sh
# Sizes the DCO with murex-tune and writes cells/dco.param, cells/dco.size
# and benches/expected. A round searches the grid from a reference whose fit
# and layout are measured, then draws, extracts and characterises the winner
# and checks it. A table that loses margin on its drawn candidate is refused,
# and the next round starts from that candidate.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/size
rounds=3
limits=signoff/dco.limits.toml
rm -rf "$out"
mkdir -p "$out"

fail() {
    echo "size_dco.sh: $*" >&2
    exit 1
}

# fit of a parameter file at every corner, one ngspice run each
characterise() {
    local params=$1 dir=$2 corner pids=()
    for corner in tt ss_hot ff_cold; do
        bin/murex-tune characterise --corner "$corner" --out "$dir" --params "$params" > /dev/null &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do
        wait "$pid" || fail "characterise of $params failed"
    done
    bin/murex-tune fit "$dir" > /dev/null
}

# signoff extract reads build/netlist and build/gds, so each layout is drawn
# there and its extraction copied out
draw() {
    local params=$1 netlist=$2
    make -B netlist layout MUREX_PARAMS="$params" > "$out/draw.log" 2>&1 ||
        { tail -n 20 "$out/draw.log" >&2; fail "drawing $params failed"; }
    signoff extract signoff/dco.toml dco >> "$out/draw.log" 2>&1 ||
        { tail -n 20 "$out/draw.log" >&2; fail "extracting $params failed"; }
    cp build/extracted/dco.spice "$netlist"
}

# REFERENCE
reference=cells/reference.param
referenceFit=$out/reference/fit.json
referenceNetlist=$out/reference.spice
characterise "$reference" "$out/reference"
draw "$reference" "$referenceNetlist"

# ROUNDS
accepted=""
for round in $(seq 1 $rounds); do
    dir=$out/round$round
    mkdir -p "$dir"
    echo "round $round: reference $reference"
    bin/murex-tune size "$referenceFit" --limits "$limits" --params "$reference" --anchor "$referenceNetlist" \
        --out "$dir/table.txt" > "$dir/ranked.txt" || { cat "$dir/ranked.txt"; fail "size failed in round $round"; }
    sed -n '1,5p' "$dir/ranked.txt"
    bin/murex-tune write "$dir/table.txt" --candidate --params-out "$dir/candidate.param" > /dev/null
    characterise "$dir/candidate.param" "$dir/candidate"
    draw "$dir/candidate.param" "$dir/candidate.spice"
    if bin/murex-tune check "$dir/table.txt" --fit "$dir/candidate/fit.json" --wiring "$dir/candidate.spice" \
            > "$dir/check.txt" 2>&1; then
        cat "$dir/check.txt"
        accepted=$dir
        break
    fi
    cat "$dir/check.txt"
    reference=$dir/candidate.param
    referenceFit=$dir/candidate/fit.json
    referenceNetlist=$dir/candidate.spice
done
[ -n "$accepted" ] || fail "no table kept its margins on its drawn candidate in $rounds rounds"

# WRITE
cp "$accepted/table.txt" cells/dco.size
bin/murex-tune write cells/dco.size --wiring "$accepted/candidate.spice"
cp "$accepted/check.txt" "$out/figures.txt"
