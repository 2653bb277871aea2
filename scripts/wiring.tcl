#!/usr/bin/env tclsh
# Usage: tclsh scripts/wiring.tcl EXTRACTED NET...
#        tclsh scripts/wiring.tcl -by NET EXTRACTED

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require murex::parasitics

if {[lindex $argv 0] eq "-by"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: wiring.tcl -by NET EXTRACTED"
        exit 2
    }
    lassign $argv -> net path
    if {[catch {::murex::parasitics::breakdown $path $net} split]} {
        puts stderr "wiring.tcl: $split"
        exit 1
    }
    foreach {other fF} [lsort -stride 2 -index 1 -real -decreasing $split] {
        puts [format "%8.3f fF  %s" $fF $other]
    }
    exit 0
}
if {[llength $argv] < 2} {
    puts stderr "usage: wiring.tcl EXTRACTED NET..."
    exit 2
}
set nets [lrange $argv 1 end]
if {[catch {::murex::parasitics::summary [lindex $argv 0] $nets} summary]} {
    puts stderr "wiring.tcl: $summary"
    exit 1
}

foreach key {devices resistors capacitors} {
    puts "$key = [dict get $summary $key]"
}
puts [format "wiring_total_ff = %.2f" [dict get $summary total]]
set worst [lindex $nets 0]
dict for {net fF} [dict get $summary wiring] {
    puts [format "wiring_%s_ff = %.2f" $net $fF]
    if {$fF > [dict get $summary wiring $worst]} {
        set worst $net
    }
}
puts [format "wiring_max_ff = %.2f" [dict get $summary wiring $worst]]
puts "wiring_max_net = $worst"
