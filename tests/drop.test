source [file join [file dirname [info script]] support.tcl]

proc dropRun {args} {
    set out [file join $::scratch drop-[clock microseconds].spice]
    set run [runScript scripts/drop_resistors.tcl [lindex $args 0] $out {*}[lrange $args 1 end]]
    set lines {}
    if {[file exists $out]} {
        set lines [lsearch -all -inline -regexp [split [readText $out] \n] {^[RXC]}]
    }
    list [dict get $run status] $lines [dict get $run err]
}

# SHORTED NETS
test drop-all {every resistor shorted, each device terminal on the base net} -body {
    lrange [dropRun tests/cases/extracted.spice] 0 1
} -result {0 {{X0 n1 n0 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.35} {X1 n0 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.35} {Cw0 n0__a_3_4n0 n1 1.0e-15} {Cw1 n0 vss 2.5e-15} {Cw2 n1__a_1_2n0 vss 0.5e-15} {Cw3 vdd vss 4e-15}}}

test drop-one-net {only the resistors of the named net are shorted} -body {
    set lines [lindex [dropRun tests/cases/extracted.spice n1] 1]
    list [lsearch -all -inline -glob $lines R*] [lindex $lines 0]
} -result {{{Rw0 n0__a_3_4t1 n0 120.5}} {X0 n1 n0__a_3_4t1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.35}}

# BAD INPUTS
test drop-nomatch {a pattern that matches no resistor fails} -body {
    lindex [dropRun tests/cases/extracted.spice vdd] 2
} -result {drop_resistors.tcl: no resistor of tests/cases/extracted.spice belongs to a net matching vdd}

test drop-suffix {a resistor with a unit suffix is refused, not misread} -body {
    lindex [dropRun tests/cases/extracted_rsuffix.spice] 2
} -result {drop_resistors.tcl: cannot parse resistor "Rw1 n1__a_1_2t0 n1 80k"}

test drop-missing {a missing netlist fails} -body {
    lrange [dropRun tests/cases/absent.spice] 0 2
} -result {1 {} {drop_resistors.tcl: extracted netlist tests/cases/absent.spice does not exist}}

finish
