#!/usr/bin/env tclsh
# Usage: tclsh scripts/layout_grid.tcl DRC_RESULTS

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require murex::param
package require murex::geometry

if {[llength $argv] != 1} {
    puts stderr "usage: layout_grid.tcl DRC_RESULTS"
    exit 2
}
set landed [::murex::param::read [file join $root cells reference.param]]

# the tied sizes follow their leaders as in layout_grid.sh
proc sizeSet {sizes} {
    set params $::landed
    dict for {name value} $sizes {
        dict set params $name $value
    }
    set wnBase [dict get $sizes wn_base]
    set wnSeg [dict get $sizes wn_seg]
    dict set params wp_base [expr {2 * $wnBase}]
    dict set params wp_seg [expr {2 * $wnSeg}]
    dict set params wn_en [expr {2 * $wnSeg}]
    dict set params wp_en [expr {4 * $wnSeg}]
    dict set params w_fpu [dict get $sizes w_cpu]
    return $params
}

set channel [open [lindex $argv 0] r]
set lines [split [read $channel] \n]
close $channel

set model [::murex::geometry::readModel [file join $root tool murex layout_model.txt]]
set total 0
set agreed 0
set seconds 0.0
set ranges [dict create]
set outcomes [dict create]
set disagreements {}
foreach line $lines {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set sizes [dict create]
    set status ""
    set rules ""
    foreach word $line {
        regexp {^([a-z_0-9]+)=(.*)$} $word -> key value
        switch -- $key {
            status {set status $value}
            rules {set rules $value}
            message {}
            default {dict set sizes $key $value}
        }
    }
    set start [clock microseconds]
    set geometry [::murex::geometry::measure $root [sizeSet $sizes]]
    set seconds [expr {$seconds + ([clock microseconds] - $start) / 1e6}]
    set verdict [::murex::geometry::drawable $geometry]
    if {$verdict eq ""} {
        set wiring [::murex::geometry::wiring $model $geometry]
        set mean [expr {([dict get $wiring n0] + [dict get $wiring n1] + [dict get $wiring n2] \
            + [dict get $wiring n3] + [dict get $wiring n4]) / 5.0}]
        foreach {name value} [list mean_ring_ff $mean mon4_ff [dict get $wiring mon4] \
                                  area_um2 [::murex::geometry::area $model $geometry]] {
            dict lappend ranges $name $value
        }
    }
    set predicted [expr {$verdict eq "" ? "pass" : [lindex [split $verdict :] 0]}]
    set found [lsort -unique [lmap rule [split $rules ,] {lindex [split [lindex [split $rule /] 1] :] 0}]]
    incr total
    set key "[dict get $sizes w_csw] [dict get $sizes w_cpu]"
    if {$status eq "pass"} {
        set ok [expr {$predicted eq "pass"}]
        dict lappend outcomes $key pass
    } else {
        set ok [expr {$status eq "drc_failed" && $predicted in $found}]
        dict lappend outcomes $key [join $found +]
    }
    if {$ok} {
        incr agreed
    } else {
        lappend disagreements "$sizes: drc $status [join $found +], drawable says $predicted"
    }
}

puts "$total sets, drawable agrees with the DRC on $agreed"
puts [format "measure took %.0f ms a set" [expr {1000.0 * $seconds / max($total, 1)}]]
dict for {name values} $ranges {
    puts [format "drawable sets: %s from %.2f to %.2f" $name [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
puts "w_csw w_cpu: DRC outcomes over the other sizes"
dict for {key values} $outcomes {
    set counts {}
    foreach value [lsort -unique $values] {
        lappend counts "$value [llength [lsearch -all -exact $values $value]]"
    }
    puts "$key: [join $counts {, }]"
}
foreach line $disagreements {
    puts "disagrees: $line"
}
exit [expr {$agreed == $total ? 0 : 1}]
