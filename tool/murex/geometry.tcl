# Column geometry from the drawing code, and the wiring and area models fitted on extracted layouts

namespace eval ::murex::geometry {
    namespace export measure readModel wiring area drawable

    variable sizes {l_inv nf_base wn_base wp_base nf_seg wn_seg wp_seg wn_en wp_en
                    wn_load wp_load wn_band wp_band nf_buf wn_buf wp_buf
                    l_fvar w_fvar l_cvar w_cvar nf_cvar l_sw w_fsw w_fpu w_csw w_cpu
                    d_end d_mid tap_pitch}
    variable magicCommands {box paint label port load cellname getcell identify snap drc select gds}
    variable ringNets {n0 n1 n2 n3 n4}
    variable otherNets {mon0 mon1 mon2 mon3 mon4 out}
    variable reach 15.0                         ;# um, LU.2, from a p-tap contact's centre
    variable modelKeys {
        field_ff_per_um strap_ff spine_ff_per_um constant_ff
        offset_n0_ff offset_n1_ff offset_n2_ff offset_n3_ff offset_n4_ff
        mon0_ff mon1_ff mon2_ff mon3_ff mon4_ff mon4_track_ff_per_um mon4_foot_ff_per_um out_ff
        margin_x_um margin_y_um
    }
}

# DRAWING IN A CHILD INTERPRETER
# The layout code runs as written, with Magic's commands stubbed and rect
# recording each shape on the grid. Returns the shapes and the drawing's own
# places and sizes.
proc ::murex::geometry::Draw {root params} {
    variable sizes
    variable magicCommands
    foreach name $sizes {
        if {![dict exists $params $name]} {
            error "the parameter set lacks $name"
        }
        if {![string is double -strict [dict get $params $name]]} {
            error "$name \"[dict get $params $name]\" is not a number"
        }
    }
    foreach file {draw.tcl dcde.tcl dco.tcl} {
        if {![file readable [file join $root layout $file]]} {
            error "layout file [file join $root layout $file] does not exist"
        }
    }

    set child [interp create]
    try {
        foreach command $magicCommands {
            $child eval [list proc $command args {}]
        }
        $child eval [list array set p $params]
        foreach file {draw.tcl dcde.tcl} {
            if {[catch {$child eval [list source [file join $root layout $file]]} message]} {
                error "layout/$file cannot be read: $message"
            }
        }
        $child eval {
            set ::shapes {}
            proc rect {layer x0 y0 x1 y1} {
                if {$x1 <= $x0 || $y1 <= $y0} {
                    error "empty $layer rectangle $x0 $y0 $x1 $y1"
                }
                lappend ::shapes [list $layer [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]]
            }
        }
        if {[catch {$child eval draw_dcde} message]} {
            error "layout/dcde.tcl cannot draw this parameter set: $message"
        }
        set drawing [dict create \
            shapes [$child eval {set ::shapes}] \
            x [$child eval {set ::dcde_x}] \
            y [$child eval {set ::dcde_y}] \
            size [$child eval {set ::dcde_size}] \
            diff_space [$child eval {set ::rule(diff_space)}]]

        # dco outline and its m2 and m3 routes
        if {[catch {$child eval [list source [file join $root layout dco.tcl]]} message]} {
            error "layout/dco.tcl cannot be read: $message"
        }
        $child eval {
            set ::routes {}
            proc rect {layer x0 y0 x1 y1} {
                if {$layer in {m2 m3}} {
                    lappend ::routes [list $layer [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]]
                }
            }
        }
        if {[catch {$child eval draw_dco} message]} {
            error "layout/dco.tcl cannot draw this parameter set: $message"
        }
        dict set drawing dco_size [$child eval {set ::dco_size}]
        dict set drawing routes [$child eval {set ::routes}]
    } finally {
        interp delete $child
    }
    return $drawing
}

proc ::murex::geometry::Overlap {a0 a1 b0 b1} {
    return [expr {max(0.0, min($a1, $b1) - max($a0, $b0))}]
}

# Length and area of ring poly off the gates
proc ::murex::geometry::Field {lines gates} {
    set length 0.0
    set area 0.0
    foreach line $lines {
        lassign $line - x0 y0 x1 y1
        set covered 0.0
        foreach gate $gates {
            lassign $gate - a0 b0 a1 b1
            if {[Overlap $x0 $x1 $a0 $a1] > 0} {
                set covered [expr {$covered + [Overlap $y0 $y1 $b0 $b1]}]
            }
        }
        set length [expr {$length + ($y1 - $y0) - $covered}]
        set area [expr {$area + (($y1 - $y0) - $covered) * ($x1 - $x0)}]
    }
    return [list $length $area]
}

# Farthest distance, as LU.2 measures it (square reach from a contact's
# centre), from any point of the rectangles to the nearest contact centre.
# The farthest point lies on a rectangle's edge or half-way between two
# contact rows or columns, so only those places are tried.
proc ::murex::geometry::Farthest {rectangles centres} {
    set xs [lsort -real -unique [lmap centre $centres {lindex $centre 0}]]
    set ys [lsort -real -unique [lmap centre $centres {lindex $centre 1}]]
    set worst 0.0
    foreach rectangle $rectangles {
        lassign $rectangle - x0 y0 x1 y1
        set tryX [list $x0 $x1]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            set middle [expr {($a + $b) / 2.0}]
            if {$middle > $x0 && $middle < $x1} {
                lappend tryX $middle
            }
        }
        set tryY [list $y0 $y1]
        foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
            set middle [expr {($a + $b) / 2.0}]
            if {$middle > $y0 && $middle < $y1} {
                lappend tryY $middle
            }
        }
        foreach px $tryX {
            foreach py $tryY {
                set nearest Inf
                foreach centre $centres {
                    lassign $centre cx cy
                    set nearest [expr {min($nearest, max(abs($px - $cx), abs($py - $cy)))}]
                }
                set worst [expr {max($worst, $nearest)}]
            }
        }
    }
    return $worst
}

# MEASURE
proc ::murex::geometry::measure {root params} {
    set drawing [Draw $root $params]
    set shapes [dict get $drawing shapes]
    array set x [dict get $drawing x]
    array set y [dict get $drawing y]
    lassign [dict get $drawing size] width height
    set nfCvar [expr {int([dict get $params nf_cvar])}]
    set lCvar [dict get $params l_cvar]
    set tap1 [format %.3f [expr {round($y(coarse_top) / 0.005) * 0.005}]]

    # shapes by layer
    foreach layer {poly nfetlvt m1 m2 ndiff pdiff psc} {
        set by($layer) {}
    }
    foreach shape $shapes {
        set layer [lindex $shape 0]
        if {[info exists by($layer)]} {
            lappend by($layer) $shape
        }
    }

    # ring lines: coarse ones over the varactor strips above the foot, the
    # fine one on the spine above the coarse bank
    set cvarX0 [expr {$x(cv) - 1e-6}]
    set cvarX1 [expr {$x(cv) + 2 * [dict get $params d_end] + $nfCvar * $lCvar \
        + ($nfCvar - 1) * [dict get $params d_mid] + 1e-6}]
    set coarse {}
    set fine {}
    foreach shape $by(poly) {
        lassign $shape - x0 y0 x1 y1
        if {$y1 - $y0 < 2.0} {
            continue
        }
        if {$x0 >= $cvarX0 && $x1 <= $cvarX1 && $y0 > $y(tap0) && $y0 < $y(coarse_top)} {
            lappend coarse $shape
        } elseif {$y0 > $y(coarse_top) && $x0 < $x(spine) && $x1 > $x(spine)} {
            lappend fine $shape
        }
    }
    if {[llength $coarse] != $nfCvar || [llength $fine] != 1} {
        error "found [llength $coarse] coarse and [llength $fine] fine ring lines, not $nfCvar and 1"
    }
    lassign [Field $coarse $by(nfetlvt)] coarseField coarseArea
    lassign [Field $fine $by(nfetlvt)] fineField fineArea

    # m2 over a ring line: bank straps, and control lines across the column
    set straps 0
    set controls 0
    foreach shape $by(m2) {
        lassign $shape - x0 y0 x1 y1
        foreach line [concat $coarse $fine] {
            lassign $line - a0 b0 a1 b1
            if {[Overlap $x0 $x1 $a0 $a1] > 0 && [Overlap $y0 $y1 $b0 $b1] > 0} {
                if {$x0 <= 0 && $x1 >= $width} {
                    incr controls
                } else {
                    incr straps
                }
            }
        }
    }

    set spine 0.0
    foreach shape $by(m1) {
        lassign $shape - x0 y0 x1 y1
        if {abs(($x0 + $x1) / 2.0 - $x(spine)) < 1e-6} {
            set spine [expr {max($spine, $y1 - $y0)}]
        }
    }

    # Coarse rows. The pitch is the mean step between the varactor strips of a
    # group, because the grid makes single steps uneven for some widths.
    set strips [lsort -real -unique [lmap shape $by(ndiff) {
        lassign $shape - x0 y0
        if {abs($x0 - $x(cv)) > 1e-6 || $y0 < $y(tap0) || $y0 > $tap1} continue
        set y0
    }]]
    set rowDiffusion [lsort -real [lmap shape [concat $by(ndiff) $by(pdiff)] {
        lassign $shape - x0 y0
        if {$y0 < $y(tap0) || $y0 > $tap1} continue
        set y0
    }]]
    set pullups [lsort -real [lmap shape $by(pdiff) {
        lassign $shape - x0 y0
        if {abs($x0 - $x(pu)) > 1e-6 || $y0 < $y(tap0) || $y0 > $tap1} continue
        set y0
    }]]
    set steps [lmap a [lrange $strips 0 end-1] b [lrange $strips 1 end] {expr {$b - $a}}]
    set least [tcl::mathfunc::min {*}$steps]
    set inGroup [lmap step $steps {expr {$step < 1.5 * $least ? $step : [continue]}}]
    set pitch [expr {[tcl::mathop::+ {*}$inGroup] / [llength $inGroup]}]
    set pullupStep [expr {[lindex $pullups 0] - [lindex $rowDiffusion 0]}]

    # LU.2 reach of each part of the column
    set centres [lmap shape $by(psc) {
        lassign $shape - x0 y0 x1 y1
        list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
    }]
    foreach part {foot coarse fine} {
        set diffusion($part) {}
    }
    foreach shape $by(ndiff) {
        set y0 [lindex $shape 2]
        if {$y0 < $y(tap0)} {
            lappend diffusion(foot) $shape
        } elseif {$y0 < $tap1} {
            lappend diffusion(coarse) $shape
        } else {
            lappend diffusion(fine) $shape
        }
    }

    # Monitor track of x4 to the buffer, on m3 under the gap. It is found by
    # the place that layout/dco.tcl gives it, so a moved track is an error.
    set monitorTrack [expr {$y(gap) - 2.65}]
    set track 0.0
    foreach shape [dict get $drawing routes] {
        lassign $shape layer x0 y0 x1 y1
        if {$layer eq "m3" && abs(($y0 + $y1) / 2.0 - $monitorTrack) < 1e-3} {
            set track [expr {max($track, $x1 - $x0)}]
        }
    }
    if {$track == 0} {
        error "layout/dco.tcl draws no m3 monitor track at y [format %.3f $monitorTrack] um"
    }

    lassign [dict get $drawing dco_size] dcoWidth dcoHeight
    set result [dict create \
        pitch_um [Round $pitch] \
        coarse_field_um [Round $coarseField] \
        fine_field_um [Round $fineField] \
        ring_field_um [Round [expr {$coarseField + $fineField}]] \
        field_area_um2 [Round [expr {$coarseArea + $fineArea}]] \
        straps $straps \
        control_crossings $controls \
        spine_um [Round $spine] \
        column_width_um $width \
        column_height_um $height \
        foot_height_um [Round $y(tap0)] \
        pullup_step_um [Round $pullupStep] \
        monitor_track_um [Round $track]]
    foreach part {foot coarse fine} {
        dict set result ${part}_span_um [Round [Farthest $diffusion($part) $centres]]
    }
    dict set result dco_width_um [Round $dcoWidth]
    dict set result dco_height_um [Round $dcoHeight]
    return $result
}

proc ::murex::geometry::Round {value} {
    return [expr {double([format %.4f $value])}]
}

# MODEL FILE
# One "name = value" line a constant, "layout" lines naming the layouts of
# the fit, and "end" last, so that a cut file is refused.
proc ::murex::geometry::readModel {path} {
    variable modelKeys
    if {![file readable $path]} {
        error "layout model $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set model [dict create]
    set layouts {}
    set ended 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regsub {\s+#.*$} $line {} line
        if {$ended} {
            error "$path:$lineno: text after end"
        }
        if {$line eq "end"} {
            set ended 1
        } elseif {[regexp {^layout\s+(\S+)\s+(fitted|held_out)(\s.*)?$} $line -> name role rest]} {
            lappend layouts [list $name $role [string trim $rest]]
        } elseif {[regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)$} $line -> key value]} {
            if {$key ni $modelKeys} {
                error "$path:$lineno: unknown constant $key"
            }
            if {[dict exists $model $key]} {
                error "$path:$lineno: $key is set twice"
            }
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path:$lineno: $key \"$value\" is not a number"
            }
            dict set model $key [expr {double($value)}]
        } else {
            error "$path:$lineno: cannot parse \"$line\""
        }
    }
    if {!$ended} {
        error "layout model $path is cut short: it has no end line"
    }
    foreach key $modelKeys {
        if {![dict exists $model $key]} {
            error "layout model $path lacks $key"
        }
    }
    if {[llength $layouts] == 0} {
        error "layout model $path names no layout of its fit"
    }
    dict set model layouts $layouts
    return $model
}

# WIRING AND AREA
proc ::murex::geometry::wiring {model geometry} {
    variable ringNets
    variable otherNets
    foreach key {ring_field_um straps spine_um monitor_track_um foot_height_um} {
        if {![dict exists $geometry $key]} {
            error "the geometry lacks $key"
        }
    }
    set mean [expr {[dict get $model field_ff_per_um] * [dict get $geometry ring_field_um] \
        + [dict get $model strap_ff] * [dict get $geometry straps] \
        + [dict get $model spine_ff_per_um] * [dict get $geometry spine_um] \
        + [dict get $model constant_ff]}]
    set result [dict create]
    foreach net $ringNets {
        dict set result $net [expr {$mean + [dict get $model offset_${net}_ff]}]
    }
    foreach net $otherNets {
        dict set result $net [dict get $model ${net}_ff]
    }
    dict set result mon4 [expr {[dict get $model mon4_ff] \
        + [dict get $model mon4_track_ff_per_um] * [dict get $geometry monitor_track_um] \
        + [dict get $model mon4_foot_ff_per_um] * [dict get $geometry foot_height_um]}]
    return $result
}

# The GDS box is the guard ring's outline with the implants around it
proc ::murex::geometry::area {model geometry} {
    foreach key {dco_width_um dco_height_um} {
        if {![dict exists $geometry $key]} {
            error "the geometry lacks $key"
        }
    }
    return [expr {([dict get $geometry dco_width_um] + [dict get $model margin_x_um]) \
        * ([dict get $geometry dco_height_um] + [dict get $model margin_y_um])}]
}

# DRAWABLE
proc ::murex::geometry::drawable {geometry} {
    variable reach
    foreach key {foot_span_um coarse_span_um fine_span_um pullup_step_um} {
        if {![dict exists $geometry $key]} {
            error "the geometry lacks $key"
        }
    }
    foreach part {coarse fine foot} {
        set span [dict get $geometry ${part}_span_um]
        if {$span >= $reach} {
            return [format "LU.2: n-diffusion of the %s bank lies %.3f um from the nearest p-tap contact, %.3f um beyond the %.1f um reach" \
                [expr {$part eq "foot" ? "foot's" : $part}] $span [expr {$span - $reach}] $reach]
        }
    }
    set step [dict get $geometry pullup_step_um]
    if {$step > 1e-6} {
        return [format "psdm.2: the coarse pull-ups sit %.3f um above the row's lowest diffusion, which leaves a psdm neck under 0.38 um beside the foot's p-tap row" $step]
    }
    return ""
}

package provide murex::geometry 0.1
