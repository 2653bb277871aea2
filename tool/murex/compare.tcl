# The prediction against the codes that a chain bench measured, from its log

package require murex::predict
package require murex::prove

namespace eval ::murex::compare {
    namespace export readChainLog worst
}

# Corner, netlist and the measured codes {code f} of a chain log, in the
# order measured. A code measured twice keeps its last value. The log must
# end with the chain's done line, so that a run cut short never compares.
proc ::murex::compare::readChainLog {path} {
    if {![file exists $path]} {
        error "chain log $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set corner {}
    set netlist {}
    set done {}
    set measured [dict create]
    set first [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {![string match "chain: *" $line]} {
            continue
        }
        if {[regexp {^chain: corner (\S+)$} $line -> name]} {
            set corner $name
        } elseif {[regexp {^chain: netlist (\S+)$} $line -> name]} {
            set netlist $name
        } elseif {[regexp {^chain: done (\d+) codes$} $line -> done]} {
            set held [dict size [dict merge $first $measured]]
            if {$done != $held} {
                error "$path:$lineno: the chain ends with $done codes, but the log holds $held"
            }
        } elseif {[regexp {^chain: band (\d+) coarse (\d+) fine (\d+), state (\S+), (\S+) rises in (\S+) ns, (\S+) MHz$} \
                $line -> band coarse fine state rises stop f]} {
            if {$state ne "1" || ![string is double -strict $f] || $f <= 0} {
                error "$path:$lineno: no measured frequency in \"$line\""
            }
            dict set measured [::murex::predict::code $band $coarse $fine] $f
        } elseif {[regexp {^chain: band (\d+) coarse (\d+) fine (\d+), state (\S+), (\S+) rises in (\S+) ns, first period (\S+) MHz$} \
                $line -> band coarse fine state rises stop f]} {
            # over the first period alone, which the prediction is not held to
            if {$state ne "1" || ![string is double -strict $f] || $f <= 0} {
                error "$path:$lineno: no measured frequency in \"$line\""
            }
            dict set first [::murex::predict::code $band $coarse $fine] $f
        } else {
            error "$path:$lineno: cannot parse \"$line\""
        }
    }
    if {$corner eq "" || $corner eq "unknown"} {
        error "chain log $path names no corner"
    }
    if {[dict size $measured] == 0} {
        error "chain log $path holds no measured code"
    }
    if {$done eq ""} {
        error "chain log $path has no end line, so the chain did not finish"
    }
    set codes {}
    dict for {code f} $measured {
        lappend codes [list $code $f]
    }
    return [dict create corner $corner netlist $netlist codes $codes]
}

# The entry of rows {code predicted simulated error} with the largest error
# in size; the first of equal ones.
proc ::murex::compare::worst {rows} {
    set best {}
    foreach row $rows {
        if {$best eq "" || abs([lindex $row 3]) > abs([lindex $best 3])} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "no code to compare"
    }
    return $best
}

package provide murex::compare 0.1
