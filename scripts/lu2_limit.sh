#!/usr/bin/env bash
# Usage: scripts/lu2_limit.sh [WIDTH...]
# Draws dco with the coarse switch and pull-up at each width (0.600 and 0.605
# um by default) in build/lu2_limit, runs Magic's full DRC on the flattened
# cell and prints its marks beside the reach that measure gives. build/gds is
# left alone.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/lu2_limit
magicrc=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/magic/${PDK:-sky130A}.magicrc
widths=("$@")
[ ${#widths[@]} -gt 0 ] || widths=(0.600 0.605)
mkdir -p "$out"

cat > "$out/drc.tcl" <<'EOF'
crashbackups stop
drc off
gds read $env(LIMIT_GDS)/dco.gds
load dco
select top cell
expand
flatten dco_flat
load dco_flat
select top cell
units internal
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup
set marks 0
foreach {why boxes} [drc listall why] {
    puts "mark [llength $boxes] $why"
    incr marks [llength $boxes]
}
puts "marks $marks"
quit -noprompt
EOF

for width in "${widths[@]}"; do
    folder=$out/w$width
    mkdir -p "$folder"
    sed -e "s/^\(\.param[[:space:]]\+w_csw[[:space:]]*=[[:space:]]*\)[^[:space:]]*/\1$width/" \
        -e "s/^\(\.param[[:space:]]\+w_cpu[[:space:]]*=[[:space:]]*\)[^[:space:]]*/\1$width/" cells/reference.param > "$folder/dco.param"
    make -B MUREX_PARAMS="$folder/dco.param" MUREX_GDS="$folder" layout > "$folder/make.log" 2>&1 ||
        { tail -5 "$folder/make.log" >&2; exit 1; }
    reach=$(tclsh scripts/layout_model.tcl measure "$folder/dco.param" | tr ' ' '\n' | sed -n 's/^coarse_span_um=//p')
    LIMIT_GDS=$folder magic -dnull -noconsole -rcfile "$magicrc" "$out/drc.tcl" > "$folder/drc.log" 2>&1
    grep -q '^marks ' "$folder/drc.log" || { tail -5 "$folder/drc.log" >&2; exit 1; }
    echo "width $width um: coarse reach $reach um, $(sed -n 's/^marks //p' "$folder/drc.log") DRC marks"
    sed -n 's/^mark /    /p' "$folder/drc.log"
done
