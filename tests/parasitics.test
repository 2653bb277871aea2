source [file join [file dirname [info script]] support.tcl]
package require murex::parasitics

proc wiringRun {path args} {
    set run [runScript scripts/wiring.tcl $path {*}$args]
    set figures [dict create]
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [dict get $run out]] {
        dict set figures $name $value
    }
    list [dict get $run status] $figures [dict get $run err]
}

# HAND SUMS
# n0: 1.0 fF to n1 and 2.5 fF to vss; n1: 1.0 fF to n0 and 0.5 fF to vss; all: 8.0 fF
test parasitics-sums {wiring of each node and the total match the hand sums} -body {
    set summary [::murex::parasitics::summary tests/cases/extracted.spice {n0 n1}]
    list [dict get $summary devices] [dict get $summary resistors] [dict get $summary capacitors] \
        [near [dict get $summary total] 8.0] \
        [near [dict get $summary wiring n0] 3.5] [near [dict get $summary wiring n1] 1.5]
} -result {2 2 4 1 1 1}

# WORST NODE, BOTH ORDERS
test parasitics-worst-n0 {n0 is the worst node whichever order the nets are named in} -body {
    lassign [wiringRun tests/cases/extracted.spice n0 n1] status first
    lassign [wiringRun tests/cases/extracted.spice n1 n0] status second
    list [dict get $first wiring_max_net] [dict get $first wiring_max_ff] \
        [dict get $second wiring_max_net] [dict get $second wiring_max_ff]
} -result {n0 3.50 n0 3.50}

test parasitics-worst-n1 {with the values swapped n1 is the worst, in both orders} -body {
    lassign [wiringRun tests/cases/extracted_n1_worst.spice n0 n1] status first
    lassign [wiringRun tests/cases/extracted_n1_worst.spice n1 n0] status second
    list [dict get $first wiring_max_net] [dict get $first wiring_max_ff] \
        [dict get $second wiring_max_net] [dict get $second wiring_max_ff]
} -result {n1 4.50 n1 4.50}

test parasitics-breakdown {n0 split by the net at the other end matches the hand sums} -body {
    set split [::murex::parasitics::breakdown tests/cases/extracted.spice n0]
    list [lsort [dict keys $split]] [near [dict get $split n1] 1.0] [near [dict get $split vss] 2.5]
} -result {{n1 vss} 1 1}

test parasitics-breakdown-untouched {a split of a net that no capacitor touches fails} -body {
    wiringRun -by n7 tests/cases/extracted.spice
} -result {1 {} {wiring.tcl: no capacitor in tests/cases/extracted.spice touches net n7}}

# BAD INPUTS
test parasitics-missing {a missing netlist fails} -body {
    wiringRun tests/cases/absent.spice n0
} -result {1 {} {wiring.tcl: extracted netlist tests/cases/absent.spice does not exist}}

test parasitics-suffix {a capacitor with a unit suffix is refused, not misread} -body {
    wiringRun tests/cases/extracted_suffix.spice n0
} -result {1 {} {wiring.tcl: tests/cases/extracted_suffix.spice:9: cannot parse capacitor "Cw2 n1__a_1_2n0 vss 0.5f"}}

test parasitics-untouched {a net that no capacitor touches fails} -body {
    wiringRun tests/cases/extracted.spice n0 n7
} -result {1 {} {wiring.tcl: no capacitor in tests/cases/extracted.spice touches net n7}}

test parasitics-nocap {a netlist without capacitors fails on the first net} -body {
    wiringRun tests/cases/extracted_nocap.spice n0
} -result {1 {} {wiring.tcl: no capacitor in tests/cases/extracted_nocap.spice touches net n0}}

test parasitics-nosubckt {a netlist with no subcircuit fails} -body {
    wiringRun tests/cases/extracted_nosubckt.spice n0
} -result {1 {} {wiring.tcl: tests/cases/extracted_nosubckt.spice holds no .subckt}}

test parasitics-usage {no net named is a usage error} -body {
    wiringRun tests/cases/extracted.spice
} -result {2 {} {usage: wiring.tcl EXTRACTED NET...}}

finish
