source [file join [file dirname [info script]] support.tcl]
package require murex::mono

# Delays (s) at fine 0 to 4 from STEPS in ps, starting at 1300 ps
proc delays {steps} {
    set value 1300.0
    set result [list [expr {$value * 1e-12}]]
    foreach step $steps {
        set value [expr {$value + $step}]
        lappend result [expr {$value * 1e-12}]
    }
    return $result
}

proc decision {steps} {
    set result [::murex::mono::judge [delays $steps]]
    list [dict get $result monotonic] [dict get $result least] [format %.4f [dict get $result share]]
}

# DECISION
# Steps of 0.099, 1.301, 1.3 and 1.3 ps about a mean of 1.0 ps: the first
# lies just under 0.1 of the mean step, and 0.101 just over it.
test mono-just-under {a step just under 0.1 of the mean step is not monotonic, in either order} -body {
    list [decision {0.099 1.301 1.3 1.3}] [decision {1.3 1.3 1.301 0.099}]
} -result {{0 1 0.0990} {0 4 0.0990}}

test mono-just-over {a step just over 0.1 of the mean step is monotonic, in either order} -body {
    list [decision {0.101 1.299 1.3 1.3}] [decision {1.3 1.3 1.299 0.101}]
} -result {{1 1 0.1010} {1 4 0.1010}}

test mono-least-orders {the least of two unequal small steps is found in either order} -body {
    list [decision {0.5 0.3 1.6 1.6}] [decision {0.3 0.5 1.6 1.6}]
} -result {{1 2 0.3000} {1 1 0.3000}}

test mono-negative {a sample whose delay falls at one step is not monotonic} -body {
    decision {1.5 -0.2 1.5 1.2}
} -result {0 2 -0.2000}

test mono-flat {a bank whose delay does not grow is not monotonic and has no step in mean steps} -body {
    set result [::murex::mono::judge [delays {0.5 -0.5 0.2 -0.2}]]
    list [dict get $result monotonic] [dict get $result share] [lindex [::murex::mono::report $result 0 2] end]
} -result {0 {} {mono: the mean step is not positive, so no step_lsb is printed}}

test mono-report {the report prints monotonic and step_lsb and says that one stage is drawn} -body {
    set lines [::murex::mono::report [::murex::mono::judge [delays {1.0 0.9 1.1 1.0}]] 0 2]
    list [lindex $lines 0] [lrange $lines end-1 end]
} -result {{mono: one extracted stage a sample, not five, at band 0 coarse 2, fine 0 to 4} {{monotonic = 1} {step_lsb = 0.900000}}}

test mono-garbled {a garbled delay fails} -body {
    ::murex::mono::judge {1.3e-9 1.3O1e-9 1.302e-9}
} -returnCodes error -result {judge: "1.3O1e-9" is not a delay}

test mono-one-delay {one delay gives no step and fails} -body {
    ::murex::mono::judge {1.3e-9}
} -returnCodes error -result {judge: 1 delays give no step}

# DECK
test mono-deck {the deck holds the extracted dcde between a schematic driver and load held at fine 8} -body {
    set text [::murex::mono::deck header.spice dcde.spice stage.spice 1.2]
    list [regexp -line {^xdut in out mon vdd vss b0 bn0 b1 bn1 c0 c1 c2 c3 c4 f0 .* f15 dcde$} $text] \
        [regexp -line {^xdrive drive in mon_drive vdd vss b0 bn0 b1 bn1 c0 c1 c2 c3 c4 g0 .* g15 dcde_stage$} $text] \
        [regexp -line {^xload out next mon_load vdd vss b0 bn0 b1 bn1 c0 c1 c2 c3 c4 g0 .* g15 dcde_stage$} $text] \
        [regexp -line {^vbn0 bn0 0 1.2$} $text] [regexp -line {^vb0 b0 0 0$} $text] \
        [regexp -all -line {^vg\d+ g\d+ 0 1.2$} $text] [regexp -all -line {^vg\d+ g\d+ 0 0$} $text] \
        [regexp -line {^save in out next$} $text]
} -result {1 1 1 1 1 8 8 1}

test mono-code-lines {band 1 sets b0 and clears bn0, and coarse 2 sets c1 alone} -body {
    set lines [::murex::mono::codeLines 1.2 1 2 3]
    list [lrange $lines 0 3] [lsearch -all -inline $lines {alter vc* dc=1.2}] [llength [lsearch -all -inline $lines {alter vf* dc=1.2}]]
} -result {{{alter vb0 dc=1.2} {alter vbn0 dc=0} {alter vb1 dc=0} {alter vbn1 dc=1.2}} {{alter vc1 dc=1.2}} 3}

# STAGE COPY
# The schematic stages around the extracted dcde are dcde and its
# subcircuits renamed NAME_stage. With the suffix taken off they must equal
# the blocks of the dco netlist, so a drift between the two fails here.
test mono-stage-copy {the renamed stage equals dcde and its subcircuits of the dco netlist but for the names} -body {
    set out [file join $::scratch dco.spice]
    set stage [file join $::scratch dcde_stage.spice]
    set run [runScript scripts/netlist.tcl cells/dco.param cells/dco.spice $out $stage]
    if {[dict get $run status] != 0} {
        error [dict get $run err]
    }
    set blocks {}
    set inside 0
    foreach line [split [readText $out] \n] {
        if {[regexp {^\.subckt (funit|fdummy|cunit|segment|dcde)\M} $line]} {
            set inside 1
        }
        if {$inside && $line ne "" && ![string match "\\**" $line]} {
            lappend blocks $line
        }
        if {[regexp {^\.ends (funit|fdummy|cunit|segment|dcde)$} $line]} {
            set inside 0
        }
    }
    set copy {}
    foreach line [split [readText $stage] \n] {
        if {$line ne "" && ![string match "\\**" $line]} {
            lappend copy [regsub -all {_stage\M} $line {}]
        }
    }
    list [expr {$blocks eq $copy}] [llength $copy] [llength [regexp -all -inline -line {^\.subckt \S+_stage } [readText $stage]]]
} -match glob -result {1 * 5}

test mono-stage-copy-missing {a netlist without dcde gives no stage copy and fails} -body {
    ::murex::param::stageCopy ".subckt dco a b\n.ends dco\n" dcde stage
} -returnCodes error -result {the netlist has no subcircuit dcde}

# BENCH AGAINST THE STAND-IN
proc monoBench {args} {
    set folder [file join $::scratch mono[clock microseconds]]
    file mkdir [file join $folder bin]
    writeText [file join $folder bin ngspice] \
        "#!/bin/sh\nexec [info nameofexecutable] [file join $::root tests cases fake_ngspice.tcl] \"\$@\"\n"
    file attributes [file join $folder bin ngspice] -permissions 0755
    writeText [file join $folder header.spice] "* header\n"
    writeText [file join $folder dcde.spice] "* dcde\n"
    writeText [file join $folder stage.spice] "* stage\n"
    set settings [dict create PATH [file join $folder bin]:$::env(PATH) \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder dcde.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 FAKE_LOG [file join $folder fake.log] \
        MONO_STAGE [file join $folder stage.spice] FINE_EXPECTED [file join $::root tests cases fine_expected.txt]]
    foreach {name value} $args {
        dict set settings $name $value
    }
    benchScript benches/mono.tcl $settings [file join $folder err]
}

test monobench-normal {the bench prints monotonic 1 and the least step of the stand-in's even steps} -body {
    set run [monoBench]
    list [dict get $run status] [regexp -line {^monotonic = 1$} [dict get $run out]] \
        [regexp -line {^step_lsb = 1.000000$} [dict get $run out]] \
        [regexp -line {^mono: one extracted stage a sample, not five} [dict get $run out]]
} -result {0 1 1 1}

# Unit f7 weighs 0.05 of the others, so step 8 is 0.05 / (15.05 / 16) =
# 0.053 mean steps, under 0.1.
test monobench-small-step {a unit that adds almost no delay gives monotonic 0} -body {
    set run [monoBench FAKE_UNITS {7 0.05}]
    list [dict get $run status] [regexp -line {^monotonic = 0$} [dict get $run out]] \
        [regexp -line {^mono: mean step \S+ ps, least step 8$} [dict get $run out]]
} -result {0 1 1}

test monobench-missing-code {an answer without the delays of a code ends the bench} -body {
    set run [monoBench FAKE_MODE silent FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*fine 5 printed no mono_rising*" [dict get $run err]]
} -result {1 1}

test monobench-garbled {a garbled delay ends the bench} -body {
    set run [monoBench FAKE_MODE garbled FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*fine 5 gave mono_rising \"6O0e-12\", not a delay*" [dict get $run err]]
} -result {1 1}

test monobench-stuck {a stage that does not switch ends the bench} -body {
    set run [monoBench FAKE_MODE stuck FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*ngspice: Error: measure  mono_next*" [dict get $run err]] \
        [regexp -line {^monotonic} [dict get $run out]]
} -result {1 1 0}

test monobench-truncated {ngspice ending in the middle of the codes ends the bench} -body {
    set run [monoBench FAKE_MODE die FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*ngspice ended before it answered*" [dict get $run err]]
} -result {1 1}

test monobench-no-stage {a missing schematic stage ends the bench before ngspice starts} -body {
    set run [monoBench MONO_STAGE [file join $::scratch absent.spice]]
    list [dict get $run status] [string match "*absent.spice cannot be read*" [dict get $run err]]
} -result {1 1}

test monobench-no-header {a missing SIGNOFF_HEADER ends the bench} -body {
    set run [monoBench SIGNOFF_HEADER {}]
    list [dict get $run status] [dict get $run err]
} -result {1 {mono: SIGNOFF_HEADER is not set}}

finish
