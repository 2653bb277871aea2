source [file join [file dirname [info script]] support.tcl]
package require murex::fine

# The fine bench against tests/cases/fake_ngspice.tcl, which stands in for
# ngspice on PATH, with the rows of tests/cases/fine_expected.txt. Returns a
# dict of status, out, err, the fake's log and the figures printed.
proc fineBench {args} {
    set folder [file join $::scratch fine[clock microseconds]]
    file mkdir [file join $folder bin]
    writeText [file join $folder bin ngspice] \
        "#!/bin/sh\nexec [info nameofexecutable] [file join $::root tests cases fake_ngspice.tcl] \"\$@\"\n"
    file attributes [file join $folder bin ngspice] -permissions 0755
    writeText [file join $folder header.spice] "* header\n"
    writeText [file join $folder dco.spice] "* dco\n"
    set settings [dict create PATH [file join $folder bin]:$::env(PATH) \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder dco.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt FAKE_LOG [file join $folder fake.log] \
        FINE_EXPECTED [file join $::root tests cases fine_expected.txt]]
    foreach {name value} $args {
        dict set settings $name $value
    }
    set run [benchScript benches/fine.tcl $settings [file join $folder err]]
    set log [expr {[file exists [file join $folder fake.log]] ? [readText [file join $folder fake.log]] : ""}]
    set figures [dict create]
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [dict get $run out]] {
        dict lappend figures $name $value
    }
    dict set run log $log
    dict set run figures $figures
}

# the stand-in's frequency, as tests/cases/fake_ngspice.tcl computes it
proc fakeMhz {band coarse fine {f0 130.0}} {
    expr {pow(1.4, $band) / (1.0 / $f0 + 0.00025 * $coarse + 0.0001 * $fine)}
}

# NORMAL RUN
test finebench-figures {the bench prints one LSB, sixteen DNL steps and one current} -body {
    set run [fineBench]
    list [dict get $run status] [llength [dict get $run figures lsb_mhz]] [llength [dict get $run figures dnl_lsb]] \
        [llength [dict get $run figures idd_ua]]
} -result {0 1 16 1}

# Band 0 coarse 0 holds 125 MHz on the stand-in. Its LSB over P2 is
# (130.0 - 107.616) / 16 MHz, and its P1 steps all read 0.2% low, which the
# DNL divides out. The code nearest 125 MHz is fine 3 (125.12 MHz), drawing
# 0.9 f.
test finebench-hand {LSB, DNL and current match the stand-in's own figures} -body {
    set run [fineBench]
    set lsb [expr {([fakeMhz 0 0 0] - [fakeMhz 0 0 16]) / 16.0}]
    set first {}
    for {set fine 0} {$fine <= 16} {incr fine} {
        lappend first [fakeMhz 0 0 $fine]
    }
    set dnl [::murex::fine::dnl $first]
    set worst 0.0
    foreach printed [dict get $run figures dnl_lsb] value $dnl {
        set worst [expr {max($worst, abs($printed - $value))}]
    }
    list [expr {abs([dict get $run figures lsb_mhz] - $lsb) < 1e-5}] [expr {$worst < 1e-5}] \
        [expr {abs([dict get $run figures idd_ua] - 0.9 * [fakeMhz 0 0 3]) < 1e-4}]
} -result {1 1 1}

test finebench-periods {fine 1 to 15 run over P1 alone at 50 ps, the ends and the current over P2} -body {
    set run [fineBench]
    set first [regexp -all -inline -line {^ring_period (\S+) (\S+) 1.35 2$} [dict get $run log]]
    set later [regexp -all -inline -line {^ring_period (\S+) (\S+)$} [dict get $run log]]
    set steps [lsort -unique [concat [lmap {line floor step} $first {set step}] [lmap {line floor step} $later {set step}]]]
    list [expr {[llength $first] / 3}] [expr {[llength $later] / 3}] $steps
} -result {15 3 50e-12}

# A P1 floor at 0.95 of a frequency placed between the two ends ends the run
# about 1.42 periods after the start, so the stand-in never repeats one.
test finebench-p1-floor {every P1 run gets its floor within 6% under its code's frequency} -body {
    set run [fineBench]
    set floors [lmap {line floor} [regexp -all -inline -line {^ring_period (\S+) \S+ 1.35 2$} [dict get $run log]] {set floor}]
    set fine 1
    set worst 0.0
    foreach floor $floors {
        set share [expr {$floor / 1e6 / [fakeMhz 0 0 $fine]}]
        set worst [expr {max($worst, abs($share - 0.95))}]
        incr fine
    }
    expr {$worst < 0.01}
} -result 1

# R23: with F0 = 124.9 MHz band 0 tops out just under 125 MHz, so the bench
# moves to band 1 and takes the current there, 1.2 f on the stand-in.
test finebench-band-above {125 MHz just above band 0's top moves the bench to band 1} -body {
    set run [fineBench FAKE_F0 124.9]
    regexp -line {^fine: supply current at band (\d+) coarse (\d+) fine (\d+), (\S+) MHz} [dict get $run out] -> band coarse fine f
    list [dict get $run status] $band [expr {abs([dict get $run figures idd_ua] - 1.2 * [fakeMhz 1 $coarse $fine 124.9]) < 1e-3}] \
        [expr {abs($f - 125.0) < 1.0}]
} -result {0 1 1 1}

test finebench-settling {with FINE_SETTLING=1 every step is also taken over P2 and compared} -body {
    set run [fineBench FINE_SETTLING 1]
    list [dict get $run status] [llength [regexp -all -inline -line {^fine: settling, step \d+ } [dict get $run out]]] \
        [regexp -line {^fine: settling, worst \S+% of an LSB, within 2%$} [dict get $run out]]
} -result {0 16 1}

# FAILURES
test finebench-stopped {a ring that stops at a fine code ends the bench with an error} -body {
    set run [fineBench FAKE_MODE stopped FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*the ring stopped at band 0 coarse 0 fine 5*" [dict get $run err]] \
        [dict size [dict get $run figures]]
} -result {1 1 0}

test finebench-short {too few periods after the repeat ends the bench} -body {
    set run [fineBench FAKE_MODE short FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*too few periods at band 0 coarse 0 fine 5*" [dict get $run err]]
} -result {1 1}

test finebench-missing-code {an answer without the code's result ends the bench} -body {
    set run [fineBench FAKE_MODE silent FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*band 0 coarse 0 fine 5 gave no result*" [dict get $run err]]
} -result {1 1}

test finebench-no-print {an answer without the printed frequencies ends the bench} -body {
    set run [fineBench FAKE_MODE noprint FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*band 0 coarse 0 fine 5 printed no ring_f*" [dict get $run err]]
} -result {1 1}

test finebench-garbled {a garbled frequency ends the bench} -body {
    set run [fineBench FAKE_MODE garbled FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*not a positive frequency*" [dict get $run err]] [dict size [dict get $run figures]]
} -result {1 1 0}

test finebench-error-line {an ngspice error line ends the bench} -body {
    set run [fineBench FAKE_MODE error FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*ngspice: Error: measure*" [dict get $run err]]
} -result {1 1}

test finebench-truncated {ngspice ending in the middle of the fine codes ends the bench} -body {
    set run [fineBench FAKE_MODE die FAKE_CODE {0 0 5}]
    list [dict get $run status] [string match "*ngspice ended before it answered*" [dict get $run err]] [dict size [dict get $run figures]]
} -result {1 1 0}

test finebench-no-code-near {a ring with no code near 125 MHz ends the bench} -body {
    set run [fineBench FAKE_F0 60.0]
    list [dict get $run status] [string match "*no code reaches 125 MHz*" [dict get $run err]]
} -result {1 1}

test finebench-no-expected {a missing file of expected frequencies ends the bench before ngspice starts} -body {
    set run [fineBench FINE_EXPECTED [file join $::scratch absent.expected]]
    list [dict get $run status] [string match "*absent.expected do not exist*" [dict get $run err]] [dict get $run log]
} -result {1 1 {}}

test finebench-other-corner {a corner without rows ends the bench} -body {
    set run [fineBench SIGNOFF_CORNER ff_cold]
    list [dict get $run status] [string match "*no band that holds the target at corner ff_cold*" [dict get $run err]]
} -result {1 1}

test finebench-no-corner {a missing SIGNOFF_CORNER ends the bench} -body {
    set run [fineBench SIGNOFF_CORNER {}]
    list [dict get $run status] [dict get $run err]
} -result {1 {fine: SIGNOFF_CORNER is not set}}

test finebench-committed-rows {benches/fine.expected has rows for every corner of the specification} -body {
    lmap corner {tt ss_hot ff_cold} {
        expr {[dict size [::murex::fine::readExpected benches/fine.expected $corner]] > 0}
    }
} -result {1 1 1}

finish
