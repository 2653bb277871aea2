#!/usr/bin/env bash
# Usage: scripts/wiring_study.sh [NAME...]
# Each variant is drawn and extracted in build/gds, build/netlist and
# build/extracted, because signoff/dco.toml reads those paths. The landed
# parameter file is drawn and extracted again on the way out, also after a
# failure.
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/wiring_study
results=$out/results.txt
magicrc=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/magic/${PDK:-sky130A}.magicrc
held_back=w_csw_1.05

# variant names and their parameter changes
variants=(
    "w_csw_0.84 w_csw=0.84"
    "w_csw_1.05 w_csw=1.05"
    "w_cpu_0.84 w_cpu=0.84"
    "w_fsw_1.0 w_fsw=1.0"
    "w_cvar_0.84 w_cvar=0.84"
    "l_cvar_0.7 l_cvar=0.7"
    "base_1.05_2.1 wn_base=1.05 wp_base=2.1"
    "landed"
)

usage() {
    echo "usage: wiring_study.sh [NAME...]" >&2
    echo "names: $(printf '%s\n' "${variants[@]}" | cut -d' ' -f1 | tr '\n' ' ')" >&2
    exit 2
}

selected=()
if [ $# -eq 0 ]; then
    selected=("${variants[@]}")
else
    for name in "$@"; do
        found=""
        for variant in "${variants[@]}"; do
            [ "${variant%% *}" = "$name" ] && found=$variant
        done
        [ -n "$found" ] || usage
        selected+=("$found")
    done
fi

mkdir -p "$out"

# Magic's commands stubbed, so that the drawing code alone gives the geometry
# of one dcde column
cat > "$out/geometry.tcl" <<'EOF'
lappend auto_path [file join [pwd] tool]
package require murex::param
array set p [::murex::param::read [lindex $argv 0]]

foreach command {box paint label port load cellname} {
    proc $command {args} {}
}
source layout/draw.tcl
source layout/dcde.tcl

set shapes {}
proc rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    lappend ::shapes [list $layer [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]]
}
draw_dcde
array set x $::dcde_x
array set y $::dcde_y
lassign $::dcde_size width height

proc overlap {a0 a1 b0 b1} {
    return [expr {max(0.0, min($a1, $b1) - max($a0, $b0))}]
}

# Ring lines, coarse within the varactor strip above the foot and fine on the
# spine. The base inverter's fingers lie in the same x range, so the foot is
# left out by height.
set cvar_x0 $x(cv)
set cvar_x1 [expr {$x(cv) + [device_length [expr {int($p(nf_cvar))}] $p(l_cvar)]}]
set coarse {}
set fine {}
foreach shape $shapes {
    lassign $shape layer x0 y0 x1 y1
    if {$layer ne "poly" || $y1 - $y0 < 2.0} {
        continue
    }
    if {$x0 >= $cvar_x0 - 1e-6 && $x1 <= $cvar_x1 + 1e-6 && $y0 > $y(tap0) && $y0 < $y(coarse_top)} {
        lappend coarse $shape
    } elseif {$y0 > $y(coarse_top) && $x0 < $x(spine) && $x1 > $x(spine)} {
        lappend fine $shape
    }
}

# poly length and area off the gates
proc field {lines} {
    set length 0.0
    set area 0.0
    foreach line $lines {
        lassign $line - x0 y0 x1 y1
        set covered 0.0
        foreach shape $::shapes {
            lassign $shape layer a0 b0 a1 b1
            if {$layer eq "nfetlvt" && [overlap $x0 $x1 $a0 $a1] > 0} {
                set covered [expr {$covered + [overlap $y0 $y1 $b0 $b1]}]
            }
        }
        set length [expr {$length + ($y1 - $y0) - $covered}]
        set area [expr {$area + (($y1 - $y0) - $covered) * ($x1 - $x0)}]
    }
    return [list $length $area]
}

# m2 over a ring line, bank straps apart from control lines
set straps 0
set controls 0
foreach shape $shapes {
    lassign $shape layer x0 y0 x1 y1
    if {$layer ne "m2"} {
        continue
    }
    foreach line [concat $coarse $fine] {
        lassign $line - a0 b0 a1 b1
        if {[overlap $x0 $x1 $a0 $a1] > 0 && [overlap $y0 $y1 $b0 $b1] > 0} {
            if {$x0 <= 0 && $x1 >= $width} {
                incr controls
            } else {
                incr straps
            }
        }
    }
}

set spine 0.0
foreach shape $shapes {
    lassign $shape layer x0 y0 x1 y1
    if {$layer eq "m1" && abs(($x0 + $x1) / 2.0 - $x(spine)) < 1e-6} {
        set spine [expr {max($spine, $y1 - $y0)}]
    }
}

set wmax [expr {max($p(w_cvar), $p(w_csw), $p(w_cpu))}]
lassign [field $coarse] coarse_length coarse_area
lassign [field $fine] fine_length fine_area
puts [format "pitch=%.3f coarse_field=%.3f fine_field=%.3f field_area=%.3f straps=%d control_crossings=%d spine=%.3f spine_x=%.3f drawn=%.2fx%.2f" \
    [expr {$wmax + $rule(diff_space)}] $coarse_length $fine_length [expr {$coarse_area + $fine_area}] \
    $straps $controls $spine $x(spine) $width $height]
EOF

cat > "$out/bbox.tcl" <<'EOF'
foreach cell {dcde dco} {
    gds read build/gds/$cell.gds
    load $cell
    select top cell
    units microns
    lassign [box values] x0 y0 x1 y1
    puts [format "bbox %s %.3f %.3f" $cell [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}
quit -noprompt
EOF

one_line() {
    tr '\n' ' ' | tr -s ' ' | sed 's/"/'"'"'/g; s/ $//'
}

# landed layout back in place
built=""
restore() {
    if [ "$built" != cells/dco.param ]; then
        echo "wiring_study.sh: drawing and extracting cells/dco.param again" >&2
        make -B MUREX_PARAMS=cells/dco.param MUREX_GDS=build/gds netlist layout > "$out/restore.log" 2>&1 &&
            signoff extract signoff/dco.toml dco >> "$out/restore.log" 2>&1 ||
            { tail -20 "$out/restore.log" >&2; exit 1; }
    fi
}
trap restore EXIT

commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain --untracked-files=no -- cells layout scripts tool signoff Makefile)" ] || commit="$commit+"
: > "$results"
study_start=$EPOCHREALTIME

for variant in "${selected[@]}"; do
    read -r name changes <<< "$variant"
    log=$out/$name.log
    : > "$log"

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
                echo "wiring_study.sh: cells/reference.param sets no ${change%%=*}" >&2
                exit 1
            fi
        done
    fi
    line="$name commit=$commit"
    echo "== $name" >&2

    # drawing
    built=$params
    if ! make -B MUREX_PARAMS="$params" MUREX_GDS=build/gds netlist layout >> "$log" 2>&1; then
        message=$(grep '^layout:' build/gds/layout.log 2>/dev/null | head -3 | one_line)
        echo "$line status=layout_failed message=\"${message:-see $log}\"" >> "$results"
        continue
    fi
    geometry=$(tclsh "$out/geometry.tcl" "$params")
    line="$line $geometry"
    read -r _ dcde_w dcde_h _ dco_w dco_h < <(magic -dnull -noconsole -rcfile "$magicrc" "$out/bbox.tcl" 2>> "$log" |
        awk '/^bbox/ {printf "%s %s %s ", $2, $3, $4} END {print ""}')
    line="$line dcde_bbox=${dcde_w}x${dcde_h} dco_bbox=${dco_w}x${dco_h}"

    # drc, lvs and areas
    status=ok
    message=""
    signoff run signoff/dco.toml --only drc,lvs,pex > "$out/$name.signoff" 2>&1 || true
    cat "$out/$name.signoff" >> "$log"
    areas=$(sed -n 's/^figures: //p' "$out/$name.signoff" |
        sed 's/dcde\.area_um2=/dcde_area=/; s/dco\.area_um2=/dco_area=/')
    line="$line ${areas:-dcde_area=none dco_area=none}"
    if grep -q '^FAIL  *drc' "$out/$name.signoff"; then
        status=drc_failed
        message=$(grep -A3 '^FAIL  *drc' "$out/$name.signoff" | one_line)
    fi
    if grep -q '^FAIL  *lvs' "$out/$name.signoff"; then
        status=lvs_failed
        message="$message $(grep -A3 '^FAIL  *lvs' "$out/$name.signoff" | one_line)"
    fi

    # extraction and wiring
    start=$EPOCHREALTIME
    if ! signoff extract signoff/dco.toml dco > "$out/$name.extract" 2>&1; then
        cat "$out/$name.extract" >> "$log"
        [ "$status" = ok ] && status=extract_failed
        message="$message $(tail -3 "$out/$name.extract" | one_line)"
        echo "$line status=$status message=\"${message# }\"" >> "$results"
        continue
    fi
    cat "$out/$name.extract" >> "$log"
    seconds=$(echo "$EPOCHREALTIME - $start" | bc)
    tclsh scripts/wiring.tcl build/extracted/dco.spice n0 n1 n2 n3 n4 > "$out/$name.wiring"
    tclsh scripts/wiring.tcl -by n1 build/extracted/dco.spice > "$out/$name.n1"
    wiring=$(awk -F' = ' '/^wiring_n[0-4]_ff/ {sub(/^wiring_/, "", $1); sub(/_ff$/, "", $1); printf "%s=%s ", $1, $2; sum += $2}
        END {printf "mean=%.3f", sum / 5}' "$out/$name.wiring")
    top=$(head -5 "$out/$name.n1" | awk '{printf "%s%s:%s", (NR > 1 ? "," : ""), $3, $1}')
    groups=$(awk '
        $3 == "vss" || $3 == "vdd" {group = $3}
        $3 ~ /^n[0-4]$/ {group = "ring"}
        $3 ~ /^net_/ || $3 ~ /_xc[0-9]+_[0-9]+_bank$/ {group = "coarse_bank"}
        $3 ~ /_xf[0-9]+_bank$/ {group = "fine_bank"}
        $3 ~ /^(b[01]|bn[01]|c[0-4]|f[0-9]+)$/ {group = "controls"}
        {sum[(group == "" ? "other" : group)] += $1; group = ""}
        END {
            n = split("vss vdd coarse_bank ring controls fine_bank other", order, " ")
            for (i = 1; i <= n; i++) printf "%s%s:%.3f", (i > 1 ? "," : ""), order[i], sum[order[i]]
        }' "$out/$name.n1")
    echo "$line extract_s=$(printf %.1f "$seconds") $wiring n1_top5=$top n1_groups=$groups status=$status${message:+ message=\"${message# }\"}" >> "$results"
done

restore
built=cells/dco.param
study_seconds=$(printf %.0f "$(echo "$EPOCHREALTIME - $study_start" | bc)")

# Fit of the mean ring wiring and of the areas, on every variant but the
# held-back one. Variants that fail drc but extract are fitted too. A regressor
# that no variant moves cannot be told apart from the constant, so it is left
# out and named.
cat > "$out/fit.tcl" <<'EOF'
lassign $argv path held_back
set rows {}
set fh [open $path]
foreach line [split [read $fh] \n] {
    if {![string match "* mean=*" $line]} {
        continue
    }
    set row [dict create name [lindex $line 0]]
    foreach word [lrange $line 1 end] {
        if {[regexp {^([a-z_0-9]+)=(.*)$} $word -> key value]} {
            dict set row $key $value
        }
    }
    lassign [split [dict get $row dcde_bbox] x] w h
    dict set row width $w
    dict set row height $h
    dict set row ring_field [expr {[dict get $row coarse_field] + [dict get $row fine_field]}]
    dict set row area_product [expr {$w * $h}]
    lappend rows $row
}
close $fh

# least squares by the normal equations, Gauss-Jordan with pivoting
proc solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset a $i [concat [lindex $a $i] [lindex $b $i]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set best $c
        for {set r $c} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $best $c])} {
                set best $r
            }
        }
        set swap [lindex $a $c]
        lset a $c [lindex $a $best]
        lset a $best $swap
        set pivot [lindex $a $c $c]
        if {abs($pivot) < 1e-12} {
            error "singular"
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} {
                continue
            }
            set f [expr {[lindex $a $r $c] / $pivot}]
            for {set k $c} {$k <= $n} {incr k} {
                lset a $r $k [expr {[lindex $a $r $k] - $f * [lindex $a $c $k]}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {[lindex $a $i $n] / [lindex $a $i $i]}]
    }
    return $x
}

proc fit {title target regressors} {
    global rows held_back
    set train {}
    foreach row $rows {
        if {[dict get $row name] ne $held_back} {
            lappend train $row
        }
    }
    if {[llength $train] == 0} {
        puts "$title: no variant to fit"
        return
    }
    set used {}
    foreach name $regressors {
        set values [lsort -unique -real [lmap row $train {format %.6f [dict get $row $name]}]]
        if {[llength $values] > 1} {
            lappend used $name
        } else {
            puts "$title: $name is [lindex $values 0] in every fitted variant and goes into the constant"
        }
    }
    set n [expr {[llength $used] + 1}]
    if {[llength $train] < $n} {
        puts "$title: [llength $train] fitted variants are too few"
        return
    }
    set ata [lrepeat $n [lrepeat $n 0.0]]
    set aty [lrepeat $n 0.0]
    foreach row $train {
        set v [concat [lmap name $used {dict get $row $name}] 1.0]
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                lset ata $i $j [expr {[lindex $ata $i $j] + [lindex $v $i] * [lindex $v $j]}]
            }
            lset aty $i [expr {[lindex $aty $i] + [lindex $v $i] * [dict get $row $target]}]
        }
    }
    if {[catch {solve $ata $aty} k]} {
        puts "$title: the regressors move together and cannot be fitted apart"
        return
    }
    set text [lmap name [concat $used constant] value $k {format "%s %.5g" $name $value}]
    puts "$title: $target = [join $text {, }]"
    foreach row $rows {
        set model [lindex $k end]
        foreach name $used value [lrange $k 0 end-1] {
            set model [expr {$model + $value * [dict get $row $name]}]
        }
        set actual [dict get $row $target]
        set mark [expr {[dict get $row name] eq $held_back ? "held back" : "fitted"}]
        puts [format "  %-14s %-9s %-10s actual %9.3f  model %9.3f  residual %+8.3f (%+.2f%%)" \
            [dict get $row name] $mark [dict get $row status] $actual $model \
            [expr {$actual - $model}] [expr {100.0 * ($actual - $model) / $actual}]]
    }
}

fit wiring mean {ring_field straps spine}
fit wiring_by_area mean {field_area straps spine}
fit dcde_area dcde_area {height width}
fit dco_area dco_area {height width}
fit dcde_area_product dcde_area {area_product}
EOF
tclsh "$out/fit.tcl" "$results" "$held_back" > "$out/fit.txt"
echo "study: ${#selected[@]} variants in $study_seconds s" >> "$out/fit.txt"
cat "$out/fit.txt"
