# A stand-in for ngspice in pipe mode, for the tests of murex-tune prove.
# f is 1.05 FLOOR / 0.8 of ring_period, 5% over the prediction that prove
# took the floor from, and the current is 100 + 40 band + 2 coarse + fine uA.
# FAKE_MODE applies to the codes of FAKE_CODES: far (f doubled), stopped,
# short, garbled, nan, brace (an unmatched brace in the answer), error or die.

# a mode read through expr would turn "nan" into a number
set mode normal
if {[info exists env(FAKE_MODE)]} {
    set mode $env(FAKE_MODE)
}
set bad [expr {[info exists env(FAKE_CODES)] ? $env(FAKE_CODES) : {}}]
set marker [open [file join $env(FAKE_PIDS) pid-[pid]] w]
puts $marker [pid]
close $marker
set log [open fake.log w]
puts $log "start $argv"
array set bit {}
set saved 0
set state 0
set f 0
set current 0
set stop 0

source [file join [file dirname [info script]] fake_code.tcl]

while {[gets stdin line] >= 0} {
    puts $log $line
    flush $log
    if {$line eq "save vdd#branch"} {
        set saved 1
    } elseif {[regexp {^alter (v[bcf]\d+) dc=(\S+)$} $line -> source value]} {
        set bit($source) $value
    } elseif {$line eq "set ring_f_mhz = 0"} {
        set f 0
    } elseif {[regexp {^ring_period (\S+) (\S+)$} $line -> floor step]} {
        set stop [expr {2.5 / $floor * 1e9}]
        set f [expr {1.05 * $floor / 0.8 * 1e-6}]
        set state 1
        if {[code] in $bad} {
            switch -- $mode {
                far { set f [expr {2 * $f}] }
                stopped { set state 0; set f 0 }
                short { set state -1; set f 0 }
                garbled { set f 1O2.5 }
                nan { set f nan }
                brace { set f "\{2" }
                error { puts "Error: measure ring_t_b when(WHEN) : out of interval" }
                die { exit 3 }
            }
        }
    } elseif {$line eq "ring_current"} {
        lassign [code] band coarse fine
        set current 0
        if {!$saved} {
            puts "Error: no such vector vdd#branch"
        } elseif {$state == 1} {
            set current [expr {100.0 + 40 * $band + 2 * $coarse + $fine}]
        }
    } elseif {[string match {echo "prove_code *} $line]} {
        puts "prove_code $state $f 3 $stop $current"
    } elseif {[regexp {^echo (@@end \d+@@)$} $line -> end]} {
        puts $end
    } elseif {$line eq "quit"} {
        exit 0
    }
    flush stdout
}

# Only quit ends a session. A stand-in that loses its input lingers, so that a
# session which prove failed to end is still there when the test looks.
after 20000
exit 0
