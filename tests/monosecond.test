source [file join [file dirname [info script]] support.tcl]
package require murex::fine
package require murex::ring

# SECOND SIMULATION OF THE MONO BENCH
# The mono bench measures one stage's mean fine step, from its input to its
# load's output, with its driver and load held at fine 8. The ring's period
# is the sum of its five stages' rising and falling delays, so its step is
# about five such steps, plus the part of each step's slower edge that
# reaches past the load. Here both run on the schematic at tt with the
# mismatch of seed 7, where the ring's five stages draw other devices than
# the bench's one. Without mismatch the ring step is 1.067 times the sum of
# five stage steps (45.96 against 5 x 8.614 ps, the same bench and ring with
# the kit's tt section in place of tt_mm, see the note "Mono bench"), and the
# spread over samples is a few per cent, so the ratio must lie between 1.0
# and 1.15.

set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set library [file join $pdkRoot $pdk libs.tech combined sky130.lib.spice]
set netlist [file join $root build netlist dco.spice]
set stage [file join $root build netlist dcde_stage.spice]
set rows [::murex::fine::readExpected [file join $root benches fine.expected] tt]
set band [lindex [lsort -integer [dict keys $rows]] 0]
set coarse [dict get $rows $band coarse]


proc header {name section seed} {
    set path [file join $::scratch $name.spice]
    set text ".lib $::library $section\n.temp 27\n.param vdd=1.2\n"
    if {$seed ne ""} {
        append text ".option seed=$seed\n"
    }
    writeText $path $text
    return $path
}

# The bench's mean step (s) on the schematic dcde
proc stageStep {name section seed} {
    once stage-$name runStage $name $section $seed
}

proc runStage {name section seed} {
    foreach path [list $::netlist $::stage] {
        if {![file exists $path]} {
            error "$path does not exist, run make netlist first"
        }
    }
    set folder [file join $::scratch mono_$name]
    file mkdir $folder
    set settings [dict create SIGNOFF_HEADER [header stage_$name $section $seed] SIGNOFF_NETLIST $::netlist \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 MONO_STAGE $::stage]
    dict for {key value} $settings {
        set ::env($key) $value
    }
    set status [catch {exec [info nameofexecutable] benches/mono.tcl 2>@1} out]
    dict for {key value} $settings {
        unset ::env($key)
    }
    if {$status || ![regexp -line {^mono: mean step (\S+) ps} $out -> step]} {
        error "the mono bench failed: $out"
    }
    expr {$step * 1e-12}
}

# The ring's mean period step (s) from fine 0 to fine 16 over P2
proc ringStep {name section seed} {
    once ring-$name runRing $name $section $seed
}

proc runRing {name section seed} {
    set deck [file join $::scratch ring_$name.cir]
    writeText $deck [::murex::ring::deck $::root [list ".include [header ring_$name $section $seed]" ".include $::netlist"]]
    ::murex::ring::start $deck [file join $::scratch ring_$name.log]
    set periods {}
    if {[catch {
        foreach fine {0 16} {
            set result [::murex::ring::measure 1.2 $::band $::coarse $fine 150e6 50e-12 p2]
            if {[dict get $result state] != 1} {
                error "the ring gave state [dict get $result state] at fine $fine"
            }
            lappend periods [expr {1e-6 / [dict get $result f]}]
        }
    } message]} {
        ::murex::ring::stop
        error $message
    }
    ::murex::ring::stop
    expr {([lindex $periods 1] - [lindex $periods 0]) / 16.0}
}

test monosecond-tie {at seed 7 the ring step lies between 1.0 and 1.15 times the sum of five stage steps} -body {
    set ring [ringStep seed7 tt_mm 7]
    set stage [stageStep seed7 tt_mm 7]
    set ratio [expr {$ring / (5 * $stage)}]
    puts [format "monosecond: stage step %.4f ps and ring step %.4f ps at seed 7, ratio %.4f" \
        [expr {$stage * 1e12}] [expr {$ring * 1e12}] $ratio]
    expr {$ratio > 1.0 && $ratio < 1.15}
} -result 1

finish
