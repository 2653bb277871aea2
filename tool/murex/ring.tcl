# Commands that set one code of the dco in an ngspice session and measure it
# with benches/ring_period

namespace eval ::murex::ring {
    namespace export codeCommands deck

    # ngspice lines that void an answer of a session
    variable failures {(?i)^\s*error\M|failed!?|no such (variable|vector|command)|checkvalid|singular matrix|timestep too small|fatal|aborted|simulation interrupted}
}

# alter lines for the sources vb0 vb1 vc0..vc4 vf0..vf15 of benches/chain.sp,
# then ring_period with its floor (Hz) and step (s)
proc ::murex::ring::codeCommands {supply band coarse fine floor step} {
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
    lappend commands "set ring_f_mhz = 0" "ring_period $floor $step"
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

package provide murex::ring 0.1
