#!/usr/bin/env tclsh
# Usage: tclsh benches/chain.tcl
# The chain bench, run by signoff once a corner as a command bench. One
# ngspice session in pipe mode holds the models and the extracted dco, and
# the chain module asks it for one code at a time. It measures the sparse
# cover that the prediction plans (build/fit/fit.json, or CHAIN_FIT, on the
# wiring of the netlist), or every coarse code with CHAIN_DENSE=1. Pairs
# inside a band are taken over the first period (P1), the chain's ends and
# band entries over a later one (P2).

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require murex::chain
package require murex::ring

proc fail {message} {
    puts stderr "chain: $message"
    exit 1
}

# SETTINGS
if {[catch {::murex::ring::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    fail $message
}
set supply $env(SIGNOFF_VDD)

# EXPECTED FREQUENCIES
# murex-tune write puts the sized ring's slowest predicted frequency and the
# step for the fastest code that the chain would measure into benches/expected.
set expected [dict create]
set expectedFile [file join $root benches expected]
if {[catch {open $expectedFile r} channel]} {
    fail "cannot read $expectedFile: $channel"
}
foreach line [split [read $channel] \n] {
    if {[regexp {^let\s+([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
        dict set expected $name $value
    }
}
close $channel
foreach name {chain_floor chain_step} {
    if {![dict exists $expected $name] || ![string is double -strict [dict get $expected $name]]
            || [dict get $expected $name] <= 0} {
        fail "$expectedFile gives no positive $name"
    }
}
set step [dict get $expected chain_step]
set floorStart [expr {0.7 * [dict get $expected chain_floor] / 1e6}]  ;# MHz, before any code is measured
set low [expr {[info exists env(CHAIN_LOW)] ? $env(CHAIN_LOW) : 100.0}]
set high [expr {[info exists env(CHAIN_HIGH)] ? $env(CHAIN_HIGH) : 150.0}]

# DECK
set deck [file join $env(SIGNOFF_DIR) chain.cir]
set channel [open $deck w]
puts $channel [::murex::ring::deck $root [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]]
close $channel

# PREDICTION
set dense [expr {[info exists env(CHAIN_DENSE)] && $env(CHAIN_DENSE) eq "1"}]
if {!$dense} {
    package require murex::param
    package require murex::predict
    if {![info exists env(SIGNOFF_CORNER)] || $env(SIGNOFF_CORNER) eq ""} {
        fail "SIGNOFF_CORNER is not set, and the sparse chain needs the corner's prediction"
    }
    set fitPath [expr {[info exists env(CHAIN_FIT)] ? $env(CHAIN_FIT) : [file join $root build fit fit.json]}]
    if {[catch {
        set fit [::murex::predict::readFit $fitPath]
        set params [::murex::param::read [file join $root cells dco.param]]
        if {![dict exists $fit corners $env(SIGNOFF_CORNER)]} {
            error "the fit $fitPath has no corner $env(SIGNOFF_CORNER)"
        }
        set fitCorner [dict get $fit corners $env(SIGNOFF_CORNER)]
        ::murex::predict::checkSizes $fitCorner $params $env(SIGNOFF_CORNER)
        set wiring [::murex::predict::extractedWiring $env(SIGNOFF_NETLIST)]
    } message]} {
        fail "prediction: $message"
    }
}

proc predicted {band coarse fine} {
    global fitCorner params wiring
    dict get [::murex::predict::corner $fitCorner $params $wiring $band $coarse $fine] f_mhz
}

# SESSION
set logName [file join $env(SIGNOFF_DIR) chain.log]
if {[catch {::murex::ring::start $deck $logName} message]} {
    fail $message
}
::murex::ring::note "chain: corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {unknown}}]"
::murex::ring::note "chain: netlist $env(SIGNOFF_NETLIST)"

# ONE CODE
# The stop time counts periods of a floor under the code's frequency (see
# ::murex::chain::floor). A floor that turns out too high costs the repeat.
# A run over P2 gives the code's P1 as well, so a P1 asked for later is
# read from it.
set measured [dict create]
set runs [dict create]

proc measure {band coarse fine period} {
    global measured runs supply step floorStart dense
    set code [list $band $coarse $fine]
    if {[dict exists $runs $code $period]} {
        return [dict get $runs $code $period]
    }
    if {$dense} {
        set floor [expr {[::murex::chain::floor $measured $band $coarse $fine $floorStart] * 1e6}]
    } else {
        set floor [expr {0.8 * [predicted $band $coarse $fine] * 1e6}]
    }

    if {[catch {::murex::ring::measure $supply $band $coarse $fine $floor $step $period} result]} {
        fail $result
    }
    set state [dict get $result state]
    set name "band $band coarse $coarse fine $fine"
    set rises [dict get $result rises]
    set stop [dict get $result stop]
    switch -- $state {
        1 {}
        0 {fail "the ring stopped at $name"}
        -1 {fail "too few periods at $name after the repeat ($rises rising crossings in $stop ns)"}
        default {fail "$name gave the state '$state'"}
    }
    set f [dict get $result f]
    set f1 [dict get $result f1]
    dict set runs $code p1 $f1
    if {$rises >= 3} {
        ::murex::ring::note "chain: $name, state $state, $rises rises in $stop ns, $f MHz"
        dict set runs $code p2 $f
        dict set measured $code $f
    } else {
        ::murex::ring::note "chain: $name, state $state, $rises rises in $stop ns, first period $f1 MHz"
    }
    return [dict get $runs $code $period]
}

# CHAIN
if {$dense} {
    set status [catch {::murex::chain::build measure -low $low -high $high} result]
} else {
    set status [catch {::murex::chain::sparse measure predicted -low $low -high $high} result]
}
if {$status} {
    fail $result
}
::murex::ring::note "chain: done [dict size $runs] codes"
::murex::ring::stop
puts [join [::murex::chain::report $result] \n]
