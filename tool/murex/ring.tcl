# Commands that set one code of the dco in an ngspice session and measure it
# with benches/ring_period, and the session that the benches hold open

namespace eval ::murex::ring {
    namespace export codeCommands deck environment start ask measure stop note

    # ngspice lines that void an answer of a session
    variable failures {(?i)^\s*error\M|failed!?|no such (variable|vector|command)|checkvalid|singular matrix|timestep too small|fatal|aborted|simulation interrupted}

    # stop time in periods of the floor, and rising crossings needed
    variable periods {p1 {1.35 2} p2 {2.5 3}}

    variable session ""
    variable log ""
    variable logName ""
    variable asked 0
}

# alter lines for the sources vb0 vb1 vc0..vc4 vf0..vf15 of benches/chain.sp,
# then ring_period with its floor (Hz) and step (s) over PERIOD (p1 the first
# period alone, p2 from the second rise on)
proc ::murex::ring::codeCommands {supply band coarse fine floor step {period p2}} {
    variable periods
    if {![dict exists $periods $period]} {
        error "codeCommands: period \"$period\" is not p1 or p2"
    }
    set commands {}
    for {set bit 0} {$bit < 2} {incr bit} {
        lappend commands "alter vb$bit dc=[expr {$bit < $band ? $supply : 0}]"
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend commands "alter vc$bit dc=[expr {($coarse >> $bit) & 1 ? $supply : 0}]"
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend commands "alter vf$bit dc=[expr {$bit < $fine ? $supply : 0}]"
    }
    lappend commands "set ring_f_mhz = 0" "set ring_f1_mhz = 0"
    if {$period eq "p2"} {
        lappend commands "ring_period $floor $step"
    } else {
        lappend commands "ring_period $floor $step [join [dict get $periods $period]]"
    }
    return $commands
}

# benches/chain.sp with a header of its own before the body: the deck that
# every session of the ring loads once
proc ::murex::ring::deck {root header} {
    set channel [open [file join $root benches chain.sp] r]
    set body [split [read $channel] \n]
    close $channel
    return [join [list [lindex $body 0] {*}$header \
        [string map [list \$ROOT $root] [join [lrange $body 1 end] \n]]] \n]
}

# The variables NAMES that a bench needs from signoff, each set, and of them
# FILES readable. An error names the first that is not.
proc ::murex::ring::environment {names files} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach name $files {
        if {![file readable $::env($name)]} {
            error "$name names $::env($name), which cannot be read"
        }
    }
}

# SESSION
# One ngspice in pipe mode on DECK, with its answers copied to LOGNAME.
proc ::murex::ring::start {deck logName} {
    variable session
    variable log
    variable asked
    set ::murex::ring::logName $logName
    set log [open $logName w]
    fconfigure $log -buffering line
    if {[catch {open "|ngspice -p [list $deck] 2>@1" r+} channel]} {
        error "ngspice cannot be started: $channel"
    }
    set session $channel
    set asked 0
    fconfigure $session -buffering line
    ask {}
}

proc ::murex::ring::note {text} {
    variable log
    puts $log $text
}

# Sends COMMANDS and returns what ngspice printed up to the end marker. An
# error line in the answer, or a session that ends first, is an error.
proc ::murex::ring::ask {commands} {
    variable session
    variable log
    variable logName
    variable asked
    variable failures
    incr asked
    set marker "@@end $asked@@"
    if {[catch {
        foreach command $commands {
            puts $session $command
        }
        puts $session "echo $marker"
        flush $session
    }]} {
        error "ngspice ended before it answered; see $logName"
    }
    set lines {}
    while 1 {
        if {[gets $session line] < 0} {
            error "ngspice ended before it answered; see $logName"
        }
        puts $log $line
        if {$line eq $marker} {
            break
        }
        lappend lines $line
    }
    foreach line $lines {
        if {[regexp $failures $line]} {
            error "ngspice: $line"
        }
    }
    return $lines
}

# One code over PERIOD, with the supply current of its last period when
# CURRENT is 1. Returns a dict of state, f (last period, 0 without a third
# rise), f1 (first period), rises, stop (ns) and idd (uA, 0 unless asked).
# f, f1 and idd come from print, which gives every digit that numdgt asks
# for, where the echo line holds six.
proc ::murex::ring::measure {supply band coarse fine floor step period {current 0}} {
    set commands [codeCommands $supply $band $coarse $fine $floor $step $period]
    lappend commands "set ring_idd_ua = 0"
    if {$current} {
        lappend commands ring_current
    }
    lappend commands {echo "ring_code $ring_state $ring_f_mhz $ring_f1_mhz $ring_rises $ring_stop_ns $ring_idd_ua"} \
        "print ring_f ring_f1 ring_idd"
    set result {}
    set printed [dict create]
    foreach line [ask $commands] {
        if {[string match "ring_code *" $line]} {
            set result [lrange $line 1 end]
        } elseif {[regexp {^(ring_f|ring_f1|ring_idd)\s*=\s*(\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    if {[llength $result] != 6} {
        error "band $band coarse $coarse fine $fine gave no result"
    }
    lassign $result state f f1 rises stop idd
    foreach {name key} {ring_f f ring_f1 f1 ring_idd idd} {
        if {![dict exists $printed $name]} {
            error "band $band coarse $coarse fine $fine printed no $name"
        }
    }
    if {$state eq "1"} {
        set f [expr {$rises >= 3 ? [dict get $printed ring_f] : 0}]
        set f1 [dict get $printed ring_f1]
        set idd [expr {$current ? [dict get $printed ring_idd] : 0}]
    }
    dict create state $state f $f f1 $f1 rises $rises stop $stop idd $idd
}

proc ::murex::ring::stop {} {
    variable session
    variable log
    catch {puts $session quit; flush $session}
    catch {close $session}
    catch {close $log}
    set session ""
}

package provide murex::ring 0.1
