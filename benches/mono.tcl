#!/usr/bin/env tclsh
# Usage: tclsh benches/mono.tcl
# The mono bench, run by signoff for each mismatch sample at tt as a command
# bench on the extracted dcde. One stage is measured a sample, not five: the
# extracted dcde is driven and loaded by the schematic stage dcde_stage that
# scripts/netlist.tcl writes, at every fine code of the band and coarse code
# that the fine bench takes at tt (the tt row of benches/fine.expected). It
# prints monotonic and step_lsb.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require murex::fine
package require murex::mono
package require murex::ring

proc fail {message} {
    puts stderr "mono: $message"
    exit 1
}

# SETTINGS
if {[catch {::murex::ring::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} \
        {SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    fail $message
}
set supply $env(SIGNOFF_VDD)
set stage [expr {[info exists env(MONO_STAGE)] ? $env(MONO_STAGE) : [file join $root build netlist dcde_stage.spice]}]
if {![file readable $stage]} {
    fail "the schematic stage $stage cannot be read, run make netlist first"
}
set expectedPath [expr {[info exists env(FINE_EXPECTED)] ? $env(FINE_EXPECTED) : [file join $root benches fine.expected]}]
if {[catch {::murex::fine::readExpected $expectedPath tt} rows]} {
    fail $rows
}
set band [lindex [lsort -integer [dict keys $rows]] 0]
set coarse [dict get $rows $band coarse]
set units 16

# DECK
set deck [file join $env(SIGNOFF_DIR) mono.cir]
set channel [open $deck w]
puts $channel [::murex::mono::deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stage $supply]
close $channel

# SESSION
set logName [file join $env(SIGNOFF_DIR) mono.log]
if {[catch {::murex::ring::start $deck $logName} message]} {
    fail $message
}
::murex::ring::note "mono: band $band coarse $coarse, netlist $env(SIGNOFF_NETLIST)"

set delays {}
for {set fine 0} {$fine <= $units} {incr fine} {
    if {[catch {::murex::mono::measure $supply $band $coarse $fine} result]} {
        fail $result
    }
    lassign $result rising falling
    ::murex::ring::note [format "mono: fine %d, rising %.4f ps, falling %.4f ps" $fine [expr {$rising * 1e12}] [expr {$falling * 1e12}]]
    lappend delays [expr {$rising + $falling}]
}
::murex::ring::stop

if {[catch {::murex::mono::judge $delays} result]} {
    fail $result
}
puts [join [::murex::mono::report $result $band $coarse] \n]
