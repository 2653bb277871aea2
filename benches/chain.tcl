#!/usr/bin/env tclsh
# Usage: tclsh benches/chain.tcl
# The chain bench, run by signoff once a corner as a command bench. One
# ngspice session in pipe mode holds the models and the extracted dco, and
# the chain module asks it for one code at a time. It measures the sparse
# cover that the prediction plans (build/fit/fit.json, or CHAIN_FIT, on the
# wiring of the netlist), or every coarse code with CHAIN_DENSE=1.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require murex::chain
package require murex::ring

proc fail {message} {
    puts stderr "chain: $message"
    exit 1
}

# SETTINGS
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        fail "$name names $env($name), which cannot be read"
    }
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
set log [open $logName w]
puts $log "chain: corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {unknown}}]"
puts $log "chain: netlist $env(SIGNOFF_NETLIST)"
if {[catch {open "|ngspice -p [list $deck] 2>@1" r+} session]} {
    fail "ngspice cannot be started: $session"
}
fconfigure $session -buffering line
set asked 0

# Sends COMMANDS and returns what ngspice printed up to the end marker.
proc ask {commands} {
    global session log asked
    incr asked
    set marker "@@end $asked@@"
    if {[catch {
        foreach command $commands {
            puts $session $command
        }
        puts $session "echo $marker"
        flush $session
    }]} {
        fail "ngspice ended before it answered; see $::logName"
    }
    set lines {}
    while 1 {
        if {[gets $session line] < 0} {
            fail "ngspice ended before it answered; see $::logName"
        }
        puts $log $line
        if {$line eq $marker} {
            break
        }
        lappend lines $line
    }
    foreach line $lines {
        if {[regexp $::murex::ring::failures $line]} {
            fail "ngspice: $line"
        }
    }
    return $lines
}

ask {}

# ONE CODE
# The stop time counts periods of a floor under the code's frequency (see
# ::murex::chain::floor). A floor that turns out too high costs the repeat.
set measured [dict create]

proc measure {band coarse fine} {
    global measured supply step floorStart dense
    if {$dense} {
        set floor [expr {[::murex::chain::floor $measured $band $coarse $fine $floorStart] * 1e6}]
    } else {
        set floor [expr {0.8 * [predicted $band $coarse $fine] * 1e6}]
    }

    set commands [::murex::ring::codeCommands $supply $band $coarse $fine $floor $step]
    lappend commands {echo "chain_code $ring_state $ring_f_mhz $ring_rises $ring_stop_ns"}
    set result {}
    foreach line [ask $commands] {
        if {[string match "chain_code *" $line]} {
            set result [lrange $line 1 end]
        }
    }
    if {[llength $result] != 4} {
        fail "band $band coarse $coarse fine $fine gave no result"
    }
    lassign $result state f rises stop
    puts $::log "chain: band $band coarse $coarse fine $fine, state $state, $rises rises in $stop ns, $f MHz"
    switch -- $state {
        1 {}
        0 {fail "the ring stopped at band $band coarse $coarse fine $fine"}
        -1 {fail "too few periods at band $band coarse $coarse fine $fine after the repeat ($rises rising crossings in $stop ns)"}
        default {fail "band $band coarse $coarse fine $fine gave the state '$state'"}
    }
    dict set measured [list $band $coarse $fine] $f
    return $f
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
catch {puts $session quit; flush $session}
catch {close $session}
puts $log "chain: done [dict size $measured] codes"
close $log
puts [join [::murex::chain::report $result] \n]
