# A stand-in for ngspice in pipe mode, for the tests of benches/chain.tcl.
# It answers the chain bench's commands with f = 1 / (1/F0 + A coarse + B fine)
# times 1.4 for each band, F0 = 130 MHz, A = 0.00025, B = 0.0001 (1/MHz), and
# logs every command to $FAKE_LOG. FAKE_MODE makes one code misbehave: the
# code FAKE_CODE (band coarse fine) answers with state 0 (stopped), -1 (short),
# a garbled f (garbled), an ngspice error line (error) or an early exit (die).

set mode [expr {[info exists env(FAKE_MODE)] ? $env(FAKE_MODE) : "normal"}]
set bad [expr {[info exists env(FAKE_CODE)] ? $env(FAKE_CODE) : ""}]
set log [open $env(FAKE_LOG) a]
puts $log "start $argv"
array set bit {}
set state 1
set f 0
set stop 0

source [file join [file dirname [info script]] fake_code.tcl]

while {[gets stdin line] >= 0} {
    puts $log $line
    flush $log
    if {[regexp {^alter (v[bcf]\d+) dc=(\S+)$} $line -> source value]} {
        set bit($source) $value
    } elseif {[regexp {^ring_period (\S+) (\S+)$} $line -> floor step]} {
        lassign [code] band coarse fine
        set f [expr {pow(1.4, $band) / (1.0 / 130 + 0.00025 * $coarse + 0.0001 * $fine)}]
        set stop [expr {2.5 / $floor * 1e9}]
        set state 1
        if {[list $band $coarse $fine] eq $bad} {
            switch -- $mode {
                stopped { set state 0 }
                short { set state -1 }
                garbled { set f 1O2.5 }
                error { puts "Error: measure ring_t_b when(WHEN) : out of interval" }
                die { exit 3 }
            }
        }
    } elseif {[string match {echo "chain_code *} $line]} {
        puts "chain_code $state $f 3 $stop"
    } elseif {[regexp {^echo (@@end \d+@@)$} $line -> marker]} {
        puts $marker
    } elseif {$line eq "quit"} {
        exit 0
    }
    flush stdout
}
