source [file join [file dirname [info script]] support.tcl]

# WIRING SCALED FOR THE PASSIVES CROSSING
proc scale {case c r} {
    set out [file join $::scratch $case.scaled]
    set run [runScript scripts/scale_wiring.tcl tests/cases/scale/$case.spice $c $r $out]
    if {[dict get $run status] == 0} {
        dict set run text [readText $out]
    }
    return $run
}

test scale-values {capacitors and resistors take their own factors, devices are copied} -body {
    set run [scale good 1.28 1.33]
    set text [dict get $run text]
    list [dict get $run status] [regexp -line {^Cw0 a b 1.92e-15$} $text] [regexp -line {^Rw0 a a__1 133$} $text] \
        [regexp -line {^Xm1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35$} $text]
} -result {0 1 1 1}

test scale-down {factors under 1 scale down} -body {
    set text [dict get [scale good 0.82 0.82] text]
    list [regexp -line {^Cw0 a b 1.23e-15$} $text] [regexp -line {^Rw0 a a__1 82$} $text]
} -result {1 1}

test scale-suffix {a value with a unit suffix is not read as a number and fails} -body {
    set run [scale suffix 1.28 1.33]
    list [dict get $run status] [string match "*suffix.spice:2: cannot read the value*" [dict get $run err]]
} -result {1 1}

test scale-no-wiring {a netlist without wiring fails} -body {
    set run [scale nowiring 1.28 1.33]
    list [dict get $run status] [string match "*holds no capacitor or resistor line*" [dict get $run err]]
} -result {1 1}

test scale-bad-factor {a factor that is not a positive number fails} -body {
    list [dict get [scale good 0 1.33] status] [dict get [scale good 1.28 x] status]
} -result {1 1}

test scale-missing {a missing netlist fails} -body {
    set run [runScript scripts/scale_wiring.tcl tests/cases/scale/absent.spice 1.28 1.33 [file join $::scratch absent.out]]
    list [dict get $run status] [string match "*cannot read*" [dict get $run err]]
} -result {1 1}

finish
