#!/usr/bin/env tclsh
# Usage: tclsh scripts/layout_model.tcl measure PARAMS
#        tclsh scripts/layout_model.tcl wiring EXTRACTED
#        tclsh scripts/layout_model.tcl fingers NETLIST COUNT
#        tclsh scripts/layout_model.tcl fit RESULTS COMMIT NOTE

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require murex::param
package require murex::geometry
package require murex::parasitics
package require murex::fit

set nodes {n0 n1 n2 n3 n4}
set others {mon0 mon1 mon2 mon3 mon4 out}
set terms {ring_field_um straps spine_um}

proc usage {} {
    puts stderr "usage: layout_model.tcl measure PARAMS | wiring EXTRACTED | fingers NETLIST COUNT | fit RESULTS COMMIT NOTE"
    exit 2
}

# GEOMETRY AND WIRING OF ONE LAYOUT
proc measureOne {path} {
    set geometry [::murex::geometry::measure $::root [::murex::param::read $path]]
    puts [join [lmap {key value} $geometry {string cat $key = $value}]]
}

proc wiringOne {path} {
    set summary [::murex::parasitics::summary $path [concat $::nodes $::others]]
    puts [join [lmap {net fF} [dict get $summary wiring] {format %s=%.3f $net $fF}]]
}

# cells/dco.spice writes two varactor fingers a coarse unit whatever nf_cvar
# says. Copies of the pair are added to a built netlist, so that a layout of
# more fingers can pass LVS and be extracted.
proc fingersOne {path count} {
    if {$count != int($count) || $count < 2 || int($count) % 2} {
        error "a coarse unit needs an even finger count, not $count"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set out {}
    set inUnit 0
    set pair {}
    set finger 0
    foreach line $lines {
        if {[string index $line 0] ne "+"} {
            set finger [expr {$inUnit && [regexp -nocase {^xv[ab]\s} $line]}]
        }
        if {[regexp -nocase {^\.subckt\s+cunit\s} $line]} {
            set inUnit 1
        } elseif {$finger && [string index $line 0] ne "+"} {
            lappend pair $line
        } elseif {$finger} {
            lset pair end "[lindex $pair end]\n$line"
        } elseif {$inUnit && [regexp -nocase {^\.ends} $line]} {
            if {[llength $pair] != 2} {
                error "$path: the coarse unit holds [llength $pair] varactor fingers, not xva and xvb"
            }
            for {set added 2} {$added < $count} {incr added 2} {
                foreach device $pair letter [list [format %c [expr {97 + $added}]] [format %c [expr {98 + $added}]]] {
                    lappend out [regsub -nocase {^xv[ab]} $device xv$letter]
                }
            }
            set inUnit 0
        }
        lappend out $line
    }
    set channel [open $path w]
    puts -nonewline $channel [join $out \n]
    close $channel
}

# FIT
proc readResults {path} {
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set row [dict create name [lindex $line 0]]
        foreach word [lrange $line 1 end] {
            if {![regexp {^([a-z_0-9]+)=(.*)$} $word -> key value]} {
                error "$path: cannot parse \"$word\""
            }
            dict set row $key $value
        }
        lappend rows $row
    }
    close $channel
    return $rows
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc meanWiring {row} {
    return [mean [lmap node $::nodes {dict get $row $node}]]
}

proc modelMean {row coefficients} {
    set value [lindex $coefficients end]
    foreach term $::terms k [lrange $coefficients 0 end-1] {
        set value [expr {$value + $k * [dict get $row $term]}]
    }
    return $value
}

proc changes {row} {
    set text [string map {, " "} [dict get $row changes]]
    return [expr {$text eq "" ? "as cells/dco.param" : $text}]
}

proc fit {path commit note} {
    set rows [readResults $path]
    set fitted [lmap row $rows {expr {[dict get $row role] eq "fitted" ? $row : [continue]}}]
    set heldOut [lmap row $rows {expr {[dict get $row role] eq "held_out" ? $row : [continue]}}]
    if {[llength $fitted] == 0 || [llength $heldOut] != 1} {
        error "$path holds [llength $fitted] fitted layouts and [llength $heldOut] held-out ones, not some and one"
    }

    # Mean ring wiring. A term that no fitted layout moves cannot be told
    # from the constant, so it is set to 0 and named.
    set used {}
    set lost {}
    foreach term $::terms {
        set values [lsort -unique -real [lmap row $fitted {dict get $row $term}]]
        if {[llength $values] > 1} {
            lappend used $term
        } else {
            lappend lost $term
        }
    }
    set points [lmap row $fitted {
        concat [meanWiring $row] [lmap term $used {dict get $row $term}] 1.0
    }]
    set solved [::murex::fit::leastSquares $points]
    set coefficients {}
    foreach term $::terms {
        set at [lsearch $used $term]
        lappend coefficients [expr {$at < 0 ? 0.0 : [lindex $solved $at]}]
    }
    lappend coefficients [lindex $solved end]

    # node offsets from the mean, monitor nets and out, GDS margins
    foreach node $::nodes {
        set offset($node) [mean [lmap row $fitted {expr {[dict get $row $node] - [meanWiring $row]}}]]
    }
    foreach net $::others {
        set values [lmap row $fitted {dict get $row $net}]
        set other($net) [mean $values]
        set spread($net) [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    }
    set marginX [mean [lmap row $fitted {expr {[dict get $row gds_width] - [dict get $row dco_width_um]}}]]
    set marginY [mean [lmap row $fitted {expr {[dict get $row gds_height] - [dict get $row dco_height_um]}}]]

    # errors of the model, extracted or reported less model
    set model [dict create \
        field_ff_per_um [lindex $coefficients 0] strap_ff [lindex $coefficients 1] \
        spine_ff_per_um [lindex $coefficients 2] constant_ff [lindex $coefficients 3] \
        margin_x_um $marginX margin_y_um $marginY]
    foreach node $::nodes {
        dict set model offset_${node}_ff $offset($node)
    }
    foreach net $::others {
        dict set model ${net}_ff $other($net)
    }
    foreach row $rows {
        set wiring [::murex::geometry::wiring $model $row]
        set meanError [expr {[meanWiring $row] - [modelMean $row $coefficients]}]
        set nodeError 0.0
        foreach node $::nodes {
            set error [expr {[dict get $row $node] - [dict get $wiring $node]}]
            if {abs($error) > abs($nodeError)} {
                set nodeError $error
            }
        }
        set areaError [expr {[dict get $row dco_area] - [::murex::geometry::area $model $row]}]
        dict set errors [dict get $row name] [list $meanError $nodeError $areaError \
            [expr {100.0 * $meanError / [meanWiring $row]}] [expr {100.0 * $areaError / [dict get $row dco_area]}]]
    }

    puts "# Generated by scripts/layout_model.sh at commit $commit ($note); do not edit."
    puts ""
    puts "# RING WIRING, fF"
    puts "# mean of n0 to n4 = field_ff_per_um * ring_field_um + strap_ff * straps + spine_ff_per_um * spine_um + constant_ff"
    puts "# and each node adds its own offset"
    foreach key {field_ff_per_um strap_ff spine_ff_per_um constant_ff} {
        puts [format "%s = %.5f" $key [dict get $model $key]]
    }
    foreach term $lost {
        puts "# $term is [dict get [lindex $fitted 0] $term] in every fitted layout, so it cannot be fitted; its share lies in constant_ff"
    }
    foreach node $::nodes {
        puts [format "offset_%s_ff = %.4f" $node $offset($node)]
    }
    puts ""
    puts "# MONITOR NETS AND OUT, fF, the mean of the fitted layouts (spread in brackets)"
    foreach net $::others {
        puts [format "%s_ff = %.4f                 # (%.3f)" $net $other($net) $spread($net)]
    }
    puts ""
    puts "# AREA, um2 = (dco_width_um + margin_x_um) * (dco_height_um + margin_y_um)"
    puts "# The margins are the implants outside the guard ring's outline in GDS."
    puts [format "margin_x_um = %.4f" $marginX]
    puts [format "margin_y_um = %.4f" $marginY]
    puts ""
    puts "# LAYOUTS, with the error of the model: extracted less model for the mean ring"
    puts "# wiring (fF and %) and the worst node (fF), signoff's area less model (um2 and %)"
    foreach row [concat $fitted $heldOut] {
        lassign [dict get $errors [dict get $row name]] meanError nodeError areaError meanShare areaShare
        puts [format "# %-24s mean %+7.3f fF %+6.2f%%  node %+7.3f fF  area %+7.2f um2 %+6.3f%%  drc %s" \
            [dict get $row name] $meanError $meanShare $nodeError $areaError $areaShare [dict get $row drc]]
        puts "layout [dict get $row name] [dict get $row role] [changes $row]"
    }
    puts "end"
}

switch -- [lindex $argv 0] {
    measure {
        if {[llength $argv] != 2} usage
        set command [list measureOne [lindex $argv 1]]
    }
    wiring {
        if {[llength $argv] != 2} usage
        set command [list wiringOne [lindex $argv 1]]
    }
    fingers {
        if {[llength $argv] != 3} usage
        set command [list fingersOne {*}[lrange $argv 1 end]]
    }
    fit {
        if {[llength $argv] != 4} usage
        set command [list fit {*}[lrange $argv 1 end]]
    }
    default usage
}
if {[catch $command message]} {
    puts stderr "layout_model.tcl: $message"
    exit 1
}
