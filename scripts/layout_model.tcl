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

proc changes {row} {
    set text [string map {, " "} [dict get $row changes]]
    return [expr {$text eq "" ? "as cells/reference.param" : $text}]
}

# Least squares of target on terms and a constant: a dict of term -> value
# and constant. A term that no fitted layout moves cannot be told from the
# constant, so it is set to 0 and listed under lost.
proc linear {rows target terms} {
    set used {}
    set lost {}
    foreach term $terms {
        set values [lsort -unique -real [lmap row $rows {dict get $row $term}]]
        if {[llength $values] > 1} {
            lappend used $term
        } else {
            lappend lost $term
        }
    }
    set points [lmap row $rows {
        concat [dict get $row $target] [lmap term $used {dict get $row $term}] 1.0
    }]
    set solved [::murex::fit::leastSquares $points]
    set result [dict create lost $lost constant [lindex $solved end]]
    foreach term $terms {
        set at [lsearch $used $term]
        dict set result $term [expr {$at < 0 ? 0.0 : [lindex $solved $at]}]
    }
    return $result
}

proc spread {values} {
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc fit {path commit note} {
    set rows {}
    foreach row [readResults $path] {
        dict set row mean [meanWiring $row]
        lappend rows $row
    }
    set fitted [lmap row $rows {expr {[dict get $row role] eq "fitted" ? $row : [continue]}}]
    set heldOut [lmap row $rows {expr {[dict get $row role] eq "held_out" ? $row : [continue]}}]
    if {[llength $fitted] == 0 || [llength $heldOut] != 1} {
        error "$path holds [llength $fitted] fitted layouts and [llength $heldOut] held-out ones, not some and one"
    }

    # mean ring wiring, and each node's offset from it
    set ring [linear $fitted mean $::terms]
    set model [dict create \
        field_ff_per_um [dict get $ring ring_field_um] strap_ff [dict get $ring straps] \
        spine_ff_per_um [dict get $ring spine_um] constant_ff [dict get $ring constant]]
    foreach node $::nodes {
        set offsets($node) [lmap row $fitted {expr {[dict get $row $node] - [dict get $row mean]}}]
        dict set model offset_${node}_ff [mean $offsets($node)]
    }

    # monitor nets and out; mon4 alone runs out of its column, to the buffer
    foreach net $::others {
        set values($net) [lmap row $fitted {dict get $row $net}]
        dict set model ${net}_ff [mean $values($net)]
    }
    set monitor [linear $fitted mon4 {monitor_track_um foot_height_um}]
    dict set model mon4_ff [dict get $monitor constant]
    dict set model mon4_track_ff_per_um [dict get $monitor monitor_track_um]
    dict set model mon4_foot_ff_per_um [dict get $monitor foot_height_um]

    # area margins by search, coarse then fine, for the least squared error
    set best {0.0 0.0}
    foreach {step reach} {0.01 0.5 0.0005 0.01} {
        lassign $best centreX centreY
        set least Inf
        set count [expr {int(round($reach / $step))}]
        for {set i -$count} {$i <= $count} {incr i} {
            set marginX [expr {$centreX + $i * $step}]
            for {set j -$count} {$j <= $count} {incr j} {
                set marginY [expr {$centreY + $j * $step}]
                set sum 0.0
                foreach row $fitted {
                    set error [expr {[dict get $row dco_area] - ([dict get $row dco_width_um] + $marginX) \
                        * ([dict get $row dco_height_um] + $marginY)}]
                    set sum [expr {$sum + $error * $error}]
                }
                if {$sum < $least} {
                    set least $sum
                    set best [list $marginX $marginY]
                }
            }
        }
    }
    dict set model margin_x_um [lindex $best 0]
    dict set model margin_y_um [lindex $best 1]

    # errors of the model, extracted or reported less model
    foreach row $rows {
        set wiring [::murex::geometry::wiring $model $row]
        set meanModel [mean [lmap node $::nodes {dict get $wiring $node}]]
        set meanError [expr {[dict get $row mean] - $meanModel}]
        set nodeError 0.0
        foreach node $::nodes {
            set error [expr {[dict get $row $node] - [dict get $wiring $node]}]
            if {abs($error) > abs($nodeError)} {
                set nodeError $error
            }
        }
        set monitorError [expr {[dict get $row mon4] - [dict get $wiring mon4]}]
        set areaError [expr {[dict get $row dco_area] - [::murex::geometry::area $model $row]}]
        dict set errors [dict get $row name] [list $meanError [expr {100.0 * $meanError / [dict get $row mean]}] \
            $nodeError $monitorError $areaError [expr {100.0 * $areaError / [dict get $row dco_area]}]]
    }

    puts "# Generated by scripts/layout_model.sh at commit $commit ($note); do not edit."
    puts ""
    puts "# RING WIRING, fF"
    puts "# mean of n0 to n4 = field_ff_per_um * ring_field_um + strap_ff * straps + spine_ff_per_um * spine_um + constant_ff,"
    puts "# and each node adds its offset (spread over the fitted layouts in brackets)"
    foreach key {field_ff_per_um strap_ff spine_ff_per_um constant_ff} {
        puts [format "%s = %.5f" $key [dict get $model $key]]
    }
    foreach term [dict get $ring lost] {
        puts "# $term is [dict get [lindex $fitted 0] $term] in every fitted layout and cannot be fitted, so its share lies in constant_ff"
    }
    foreach node $::nodes {
        puts [format "%-31s # (%.3f)" [format "offset_%s_ff = %.4f" $node [dict get $model offset_${node}_ff]] [spread $offsets($node)]]
    }
    puts ""
    puts "# MONITOR NETS AND OUT, fF"
    puts "# mon0 to mon3 and out are the mean of the fitted layouts (spread in brackets)."
    puts "# mon4 = mon4_ff + mon4_track_ff_per_um * monitor_track_um + mon4_foot_ff_per_um * foot_height_um"
    foreach net {mon0 mon1 mon2 mon3 out} {
        puts [format "%-31s # (%.3f)" [format "%s_ff = %.4f" $net [dict get $model ${net}_ff]] [spread $values($net)]]
    }
    foreach key {mon4_ff mon4_track_ff_per_um mon4_foot_ff_per_um} {
        puts [format "%s = %.5f" $key [dict get $model $key]]
    }
    foreach term [dict get $monitor lost] {
        puts "# $term is [dict get [lindex $fitted 0] $term] in every fitted layout and cannot be fitted, so its share lies in mon4_ff"
    }
    puts ""
    puts "# AREA, um2 = (dco_width_um + margin_x_um) * (dco_height_um + margin_y_um)"
    puts "# fitted to signoff's dco.area_um2; the margins are the implants outside the guard ring"
    puts [format "margin_x_um = %.4f" [dict get $model margin_x_um]]
    puts [format "margin_y_um = %.4f" [dict get $model margin_y_um]]
    puts ""
    puts "# LAYOUTS, with the model's error: extracted less model for the mean ring wiring"
    puts "# (fF and %), the worst ring node and mon4 (fF), and signoff's area less model (um2 and %)"
    foreach row [concat $fitted $heldOut] {
        lassign [dict get $errors [dict get $row name]] meanError meanShare nodeError monitorError areaError areaShare
        puts [format "# %-22s mean %+6.3f fF %+6.2f%%  node %+6.3f  mon4 %+6.3f  area %+6.2f um2 %+6.3f%%  drc %s" \
            [dict get $row name] $meanError $meanShare $nodeError $monitorError $areaError $areaShare [dict get $row drc]]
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
