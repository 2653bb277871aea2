# Element counts and wiring capacitance of a flat netlist extracted by Magic

namespace eval ::murex::parasitics {
    namespace export summary
}

# The base name of a net piece: Magic's rc extraction splits a net NAME into
# pieces NAME__..., and a port keeps its own name.
proc ::murex::parasitics::Base {net} {
    set cut [string first __ $net]
    if {$cut > 0} {
        return [string range $net 0 $cut-1]
    }
    return $net
}

# Reads PATH and returns a dict: devices, resistors, capacitors, total (fF of
# every capacitor once, as signoff's CELL.wiring_fF counts them) and wiring,
# a dict of fF for each net of NETS counted over every capacitor that touches
# one of its pieces. A coupling capacitor between two listed nets counts on both.
proc ::murex::parasitics::summary {path nets} {
    if {![file exists $path]} {
        error "extracted netlist $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set counts [dict create devices 0 resistors 0 capacitors 0]
    set total 0.0
    set wiring [dict create]
    foreach net $nets {
        dict set wiring $net 0.0
    }
    set found [dict create]
    set subckt 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [string index $line 0] eq "+"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt { incr subckt }
            .ends - .end { }
            x* {
                if {[llength $words] < 6} {
                    error "$path:$lineno: cannot parse device \"$line\""
                }
                dict incr counts devices
            }
            r* {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    error "$path:$lineno: cannot parse resistor \"$line\""
                }
                dict incr counts resistors
            }
            c* {
                lassign $words name a b value
                if {[llength $words] != 4 || ![string is double -strict $value]} {
                    error "$path:$lineno: cannot parse capacitor \"$line\""
                }
                dict incr counts capacitors
                set total [expr {$total + $value * 1e15}]
                set touched [lsort -unique [list [Base $a] [Base $b]]]
                foreach net $touched {
                    if {[dict exists $wiring $net]} {
                        dict set wiring $net [expr {[dict get $wiring $net] + $value * 1e15}]
                        dict set found $net 1
                    }
                }
            }
            .* { }
            default {
                error "$path:$lineno: cannot parse \"$line\""
            }
        }
    }
    if {$subckt == 0} {
        error "$path holds no .subckt"
    }
    if {[dict get $counts devices] == 0} {
        error "$path holds no device"
    }
    foreach net $nets {
        if {![dict exists $found $net]} {
            error "no capacitor in $path touches net $net"
        }
    }
    return [dict merge $counts [dict create total $total wiring $wiring]]
}

# The capacitance of NET in fF split by the net at the other end of each
# capacitor, as a dict from that net's base name to fF.
proc ::murex::parasitics::breakdown {path net} {
    set summary [summary $path [list $net]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set split [dict create]
    foreach line [split $text \n] {
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            continue
        }
        set a [Base $a]
        set b [Base $b]
        if {$a eq $net} {
            set other $b
        } elseif {$b eq $net} {
            set other $a
        } else {
            continue
        }
        if {![dict exists $split $other]} {
            dict set split $other 0.0
        }
        dict set split $other [expr {[dict get $split $other] + $value * 1e15}]
    }
    return $split
}

package provide murex::parasitics 0.1
