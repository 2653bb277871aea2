#!/usr/bin/env tclsh
# Usage: tclsh benches/fine.tcl
# The fine bench, run by signoff once a corner as a command bench. One
# ngspice session in pipe mode holds the models and the extracted dco. It
# finds the lowest band and the coarse code whose fine segment holds 125 MHz,
# starting from benches/fine.expected, and prints lsb_mhz, dnl_lsb for each
# step and idd_ua. With FINE_SETTLING=1 it also takes every fine step over P2
# and compares it with the step over P1.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require murex::fine
package require murex::ring

proc fail {message} {
    puts stderr "fine: $message"
    exit 1
}

# SETTINGS
if {[catch {::murex::ring::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    fail $message
}
set supply $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set settling [expr {[info exists env(FINE_SETTLING)] && $env(FINE_SETTLING) eq "1"}]

# EXPECTED FREQUENCIES AND STEP
set expectedPath [expr {[info exists env(FINE_EXPECTED)] ? $env(FINE_EXPECTED) : [file join $root benches fine.expected]}]
if {[catch {::murex::fine::readExpected $expectedPath $corner} expected]} {
    fail $expected
}
set step 50e-12

# DECK
set deck [file join $env(SIGNOFF_DIR) fine.cir]
set channel [open $deck w]
puts $channel [::murex::ring::deck $root [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]]
close $channel

# SESSION
set logName [file join $env(SIGNOFF_DIR) fine.log]
if {[catch {::murex::ring::start $deck $logName} message]} {
    fail $message
}
::murex::ring::note "fine: corner $corner"
::murex::ring::note "fine: netlist $env(SIGNOFF_NETLIST)"
if {[catch {::murex::ring::ask {{save vdd#branch}}} message]} {
    fail $message
}

# ONE CODE
# A run over P2 gives the code's P1 and its supply current as well, so a P1
# asked for later is read from it.
set runs [dict create]

proc measure {band coarse fine period floor} {
    global runs supply step
    set code [list $band $coarse $fine]
    if {[dict exists $runs $code $period]} {
        return [dict get $runs $code $period]
    }
    set current [expr {$period eq "p2"}]
    if {[catch {::murex::ring::measure $supply $band $coarse $fine [expr {$floor * 1e6}] $step $period $current} result]} {
        fail $result
    }
    set name "band $band coarse $coarse fine $fine"
    dict with result {
        switch -- $state {
            1 {}
            0 {fail "the ring stopped at $name"}
            -1 {fail "too few periods at $name after the repeat ($rises rising crossings in $stop ns)"}
            default {fail "$name gave the state '$state'"}
        }
        dict set runs $code p1 [dict create f $f1]
        if {$rises >= 3} {
            dict set runs $code p2 [dict create f $f idd $idd]
            ::murex::ring::note "fine: $name, state $state, $rises rises in $stop ns, $f MHz, first period $f1 MHz, $idd uA"
        } else {
            ::murex::ring::note "fine: $name, state $state, $rises rises in $stop ns, first period $f1 MHz"
        }
    }
    if {![dict exists $runs $code $period]} {
        fail "$name gave no [string toupper $period] ($rises rising crossings in $stop ns)"
    }
    return [dict get $runs $code $period]
}

# FINE SEGMENT
if {[catch {::murex::fine::run measure $expected} result]} {
    fail $result
}
set lines [::murex::fine::report $result]

# SETTLING
# Every inner fine code again over P2, and each step against its P1 step in
# per cent of the LSB.
if {$settling} {
    set band [dict get $result band]
    set coarse [dict get $result coarse]
    set first [dict get $result p1]
    set units [expr {[llength $first] - 1}]
    lassign [dict get $result p2] fast slow
    set later [list $fast]
    for {set fine 1} {$fine < $units} {incr fine} {
        set estimate [expr {[lindex $first $fine] * $fast / [lindex $first 0]}]
        lappend later [dict get [measure $band $coarse $fine p2 [expr {0.95 * $estimate}]] f]
    }
    lappend later $slow
    set lsb [dict get $result lsb]
    set worst 0.0
    for {set k 1} {$k <= $units} {incr k} {
        set stepFirst [expr {[lindex $first $k-1] - [lindex $first $k]}]
        set stepLater [expr {[lindex $later $k-1] - [lindex $later $k]}]
        set difference [expr {($stepFirst - $stepLater) / $lsb * 100}]
        set worst [expr {max($worst, abs($difference))}]
        lappend lines [format "fine: settling, step %d %.4f MHz over P1 and %.4f MHz over P2, %+.3f%% of an LSB" \
            $k $stepFirst $stepLater $difference]
    }
    lappend lines [format "fine: settling, worst %.3f%% of an LSB, %s 2%%" $worst [expr {$worst <= 2.0 ? "within" : "OUTSIDE"}]]
}

::murex::ring::note "fine: done [dict size $runs] codes"
::murex::ring::stop
puts [join $lines \n]
