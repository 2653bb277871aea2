#!/usr/bin/env bash
# Usage: scripts/layout_model.sh
# Draws, checks and extracts each layout below in build/gds, build/netlist and
# build/extracted, because signoff/dco.toml reads those paths, and fits the
# wiring and area models of tool/murex/geometry.tcl on all but the held-out
# one. Writes tool/murex/layout_model.txt. Each layout is the reference sizes
# of cells/reference.param with its changes, and "landed" is the reference
# itself. cells/dco.param is drawn and extracted again on the way out, also
# after a failure.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/layout_model
results=$out/results.txt
model=tool/murex/layout_model.txt
held_out=nf_cvar_4_w_csw_0.52

# layout names and their parameter changes
layouts=(
    "landed"
    "w_csw_0.84 w_csw=0.84"
    "w_csw_1.05 w_csw=1.05"
    "w_cpu_0.84 w_cpu=0.84"
    "w_fsw_1.0 w_fsw=1.0"
    "w_cvar_0.84 w_cvar=0.84"
    "l_cvar_0.7 l_cvar=0.7"
    "base_1.05_2.1 wn_base=1.05 wp_base=2.1"
    "base_0.98_1.96 wn_base=0.98 wp_base=1.96"
    "wn_seg_0.56 wn_seg=0.56 wp_seg=1.12 wn_en=1.12 wp_en=2.24"
    "nf_cvar_4 nf_cvar=4"
    "nf_cvar_4_w_fvar_0.60 nf_cvar=4 w_fvar=0.60"
    "w_fvar_0.50 w_fvar=0.50"
    "w_fvar_0.60 w_fvar=0.60"
    "w_csw_0.52 w_csw=0.52"
    "w_csw_0.62 w_csw=0.62"
    "w_cpu_0.52 w_cpu=0.52 w_fpu=0.52"
    "w_csw_0.52_w_cpu_0.52 w_csw=0.52 w_cpu=0.52 w_fpu=0.52"
    "nf_cvar_4_w_csw_0.52 nf_cvar=4 w_csw=0.52"
)

if [ -n "$(git status --porcelain --untracked-files=no -- cells layout scripts tool signoff Makefile | grep -v " $model\$")" ]; then
    echo "layout_model.sh: commit the sources first, so that the model names the commit it was fitted at" >&2
    exit 1
fi
commit=$(git rev-parse --short HEAD)
mkdir -p "$out"

one_line() {
    tr '\n' ' ' | tr -s ' ' | sed 's/"/'"'"'/g; s/ $//'
}

# landed layout back in place
built=""
restore() {
    if [ "$built" != cells/dco.param ]; then
        echo "layout_model.sh: drawing and extracting cells/dco.param again" >&2
        make -B MUREX_PARAMS=cells/dco.param MUREX_GDS=build/gds netlist layout > "$out/restore.log" 2>&1 &&
            signoff extract signoff/dco.toml dco >> "$out/restore.log" 2>&1 ||
            { tail -20 "$out/restore.log" >&2; exit 1; }
    fi
}
trap restore EXIT

: > "$results"
start=$EPOCHREALTIME
for layout in "${layouts[@]}"; do
    read -r name changes <<< "$layout"
    log=$out/$name.log
    : > "$log"
    echo "== $name" >&2

    # parameter file
    if [ "$name" = landed ]; then
        params=cells/reference.param
    else
        params=$out/$name.param
        expressions=()
        for change in $changes; do
            expressions+=(-e "s/^\(\.param[[:space:]]\+${change%%=*}[[:space:]]*=[[:space:]]*\)[^[:space:]]*/\1${change#*=}/")
        done
        sed "${expressions[@]}" cells/reference.param > "$params"
        for change in $changes; do
            if ! grep -q "^\.param[[:space:]]\+${change%%=*}[[:space:]]*=[[:space:]]*${change#*=}\([[:space:]]\|$\)" "$params"; then
                echo "layout_model.sh: cells/reference.param sets no ${change%%=*}" >&2
                exit 1
            fi
        done
    fi
    role=fitted
    [ "$name" = "$held_out" ] && role=held_out
    line="$name role=$role changes=${changes// /,}"

    # drawing and geometry
    built=$params
    if ! make -B MUREX_PARAMS="$params" MUREX_GDS=build/gds netlist layout >> "$log" 2>&1; then
        echo "layout_model.sh: $name cannot be drawn, see $log" >&2
        exit 1
    fi
    fingers=$(sed -n 's/^\.param[[:space:]]\+nf_cvar[[:space:]]*=[[:space:]]*\([0-9]*\).*/\1/p' "$params")
    [ "$fingers" = 2 ] || tclsh scripts/layout_model.tcl fingers build/netlist/dco.spice "$fingers"
    geometry=$(tclsh scripts/layout_model.tcl measure "$params")
    line="$line $geometry"

    # drc, lvs and the area as signoff reports it
    signoff run -j 2 signoff/dco.toml --only drc,lvs > "$out/$name.signoff" 2>&1 || true
    cat "$out/$name.signoff" >> "$log"
    area=$(sed -n 's/^figures: .*dco\.area_um2=\([0-9.]*\).*/\1/p' "$out/$name.signoff")
    if [ -z "$area" ]; then
        echo "layout_model.sh: signoff gave no area of dco for $name, see $log" >&2
        exit 1
    fi
    drc=pass
    grep -q '^FAIL  *drc' "$out/$name.signoff" &&
        drc=$(sed -n 's/^ *fail dco\/\([^:]*\): .*/\1/p' "$out/$name.signoff" | sort -u | tr '\n' ',' | sed 's/,$//')
    lvs=pass
    grep -q '^FAIL  *lvs' "$out/$name.signoff" && lvs=fail
    line="$line dco_area=$area drc=${drc:-fail} lvs=$lvs"

    # extraction and wiring
    if ! signoff extract signoff/dco.toml dco > "$out/$name.extract" 2>&1; then
        cat "$out/$name.extract" >> "$log"
        echo "layout_model.sh: $name cannot be extracted: $(tail -3 "$out/$name.extract" | one_line)" >&2
        exit 1
    fi
    cat "$out/$name.extract" >> "$log"
    wiring=$(tclsh scripts/layout_model.tcl wiring build/extracted/dco.spice)
    echo "$line $wiring" >> "$results"
done

restore
built=cells/dco.param
seconds=$(printf %.0f "$(echo "$EPOCHREALTIME - $start" | bc)")

tclsh scripts/layout_model.tcl fit "$results" "$commit" "${#layouts[@]} layouts in $seconds s" > "$model.new"
mv "$model.new" "$model"
cat "$model"
