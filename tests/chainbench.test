source [file join [file dirname [info script]] support.tcl]
package require murex::chain

# The chain bench against tests/cases/fake_ngspice.tcl, which stands in for
# ngspice on PATH. Returns a dict of status, out, err and the fake's log. The
# dense chain runs unless the arguments set CHAIN_DENSE to empty.
proc chainBench {args} {
    set folder [file join $::scratch bench[clock microseconds]]
    file mkdir [file join $folder bin]
    writeText [file join $folder bin ngspice] \
        "#!/bin/sh\nexec [info nameofexecutable] [file join $::root tests cases fake_ngspice.tcl] \"\$@\"\n"
    file attributes [file join $folder bin ngspice] -permissions 0755
    writeText [file join $folder header.spice] "* header\n"
    writeText [file join $folder dco.spice] "* dco\n"
    set settings [dict create PATH [file join $folder bin]:$::env(PATH) \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder dco.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 FAKE_LOG [file join $folder fake.log] CHAIN_DENSE 1]
    foreach {name value} $args {
        dict set settings $name $value
    }
    set run [benchScript benches/chain.tcl $settings [file join $folder err]]
    set log [expr {[file exists [file join $folder fake.log]] ? [readText [file join $folder fake.log]] : ""}]
    dict set run log $log
}

proc fakeFrequency {band coarse fine {period p2}} {
    set f [expr {pow(1.4, $band) / (1.0 / 130 + 0.00025 * $coarse + 0.0001 * $fine)}]
    expr {$period eq "p1" ? $f * (1 - 0.002) : $f}
}

# NORMAL RUN
test chainbench-report {the bench prints the chain of the same codes that the module finds} -body {
    set run [chainBench]
    set expected [::murex::chain::report [::murex::chain::build fakeFrequency]]
    set lines [split [dict get $run out] \n]
    list [dict get $run status] [expr {[lsearch -all -inline $lines {overlap_mhz = *}] eq [lsearch -all -inline $expected {overlap_mhz = *}]}] \
        [expr {[llength [lsearch -all $lines {overlap_mhz = *}]] > 2}] [string match "*band 1*" [dict get $run out]]
} -result {0 1 1 1}

# The start floor is 0.7 of the slowest frequency that benches/expected
# gives, and the step is its chain step.
test chainbench-first-floor {the first code runs with the start floor and the step of benches/expected} -body {
    set run [chainBench]
    regexp -line {^ring_period (\S+) (\S+)$} [dict get $run log] -> floor step
    regexp -line {^let chain_floor = (\S+)$} [readText benches/expected] -> slowest
    regexp -line {^let chain_step = (\S+)$} [readText benches/expected] -> chainStep
    list [expr {abs($floor - 0.7 * $slowest) < 1}] [expr {$step == $chainStep}]
} -result {1 1}

test chainbench-code-bits {the bits of band 1 coarse 31 fine 0 and of band 0 coarse 31 fine 16 are set as the code says} -body {
    set run [chainBench]
    set lines [split [dict get $run log] \n]
    set patterns {}
    foreach index [lsearch -all $lines {alter vb0 *}] {
        set high {}
        foreach line [lrange $lines $index [expr {$index + 22}]] {
            if {[regexp {^alter (v\w+) dc=1.2$} $line -> source]} {
                lappend high $source
            }
        }
        lappend patterns $high
    }
    set fine [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat vf $bit}]
    list [expr {{vb0 vc0 vc1 vc2 vc3 vc4} in $patterns}] [expr {[concat {vc0 vc1 vc2 vc3 vc4} $fine] in $patterns}]
} -result {1 1}

# FAILURES
test chainbench-stopped {a ring that stops at one code ends the bench with an error} -body {
    set run [chainBench FAKE_MODE stopped FAKE_CODE {0 31 16}]
    list [dict get $run status] [string match "*the ring stopped at band 0 coarse 31 fine 16*" [dict get $run err]] \
        [string match "*overlap_mhz*" [dict get $run out]]
} -result {1 1 0}

test chainbench-short {too few periods after the repeat ends the bench with an error} -body {
    set run [chainBench FAKE_MODE short FAKE_CODE {0 31 16}]
    list [dict get $run status] [string match "*too few periods at band 0 coarse 31 fine 16*" [dict get $run err]]
} -result {1 1}

test chainbench-garbled {a garbled frequency ends the bench with an error} -body {
    set run [chainBench FAKE_MODE garbled FAKE_CODE {0 31 16}]
    list [dict get $run status] [string match "*not a positive frequency*" [dict get $run err]]
} -result {1 1}

test chainbench-error-line {an ngspice error line ends the bench} -body {
    set run [chainBench FAKE_MODE error FAKE_CODE {0 31 16}]
    list [dict get $run status] [string match "*ngspice: Error: measure*" [dict get $run err]]
} -result {1 1}

test chainbench-die {ngspice ending early ends the bench} -body {
    set run [chainBench FAKE_MODE die FAKE_CODE {0 31 16}]
    list [dict get $run status] [string match "*ngspice ended before it answered*" [dict get $run err]]
} -result {1 1}

test chainbench-no-header {a missing SIGNOFF_HEADER ends the bench before ngspice starts} -body {
    set run [chainBench SIGNOFF_HEADER ""]
    list [dict get $run status] [dict get $run err] [dict get $run log]
} -result {1 {chain: SIGNOFF_HEADER is not set} {}}

test chainbench-netlist-unreadable {an unreadable netlist ends the bench} -body {
    set run [chainBench SIGNOFF_NETLIST [file join $::scratch absent.spice]]
    list [dict get $run status] [string match "*absent.spice, which cannot be read*" [dict get $run err]]
} -result {1 1}

# SPARSE COVER
# The prediction of make fit's fit at tt on the wiring of a made-up
# extraction plans the cover, and the fake ring measures it.
proc sparseBench {args} {
    if {![file exists build/fit/fit.json]} {
        error "build/fit/fit.json does not exist, run make fit first"
    }
    chainBench CHAIN_DENSE {} SIGNOFF_CORNER tt SIGNOFF_NETLIST [file join $::root tests cases chain_wiring.spice] {*}$args
}

test chainbench-sparse {the sparse cover measures fewer codes than the dense chain and prints a covering chain} -body {
    set sparse [sparseBench]
    set dense [chainBench]
    regexp {chain: \d+ segments, (\d+) codes measured} [dict get $sparse out] -> sparseCodes
    regexp {chain: \d+ segments, (\d+) codes measured} [dict get $dense out] -> denseCodes
    set overlaps [regexp -all -inline -line {^overlap_mhz = (\S+)$} [dict get $sparse out]]
    set least [tcl::mathfunc::min {*}[lmap {match value} $overlaps {set value}]]
    list [dict get $sparse status] [expr {$sparseCodes < $denseCodes}] [expr {$least >= 0}]
} -result {0 1 1}

test chainbench-sparse-floor {each code of the sparse cover runs with its floor at 0.8 of its prediction} -body {
    set run [sparseBench]
    set floors [regexp -all -inline -line {^ring_period (\S+) \S+$} [dict get $run log]]
    list [dict get $run status] [expr {[llength $floors] > 0}] [expr {[lindex $floors 1] < 250e6 && [lindex $floors 1] > 40e6}]
} -result {0 1 1}

test chainbench-sparse-no-fit {a missing fit stops the sparse chain with a message} -body {
    set run [sparseBench CHAIN_FIT [file join $::scratch nofit.json]]
    list [expr {[dict get $run status] != 0}] [string match "*prediction: fit file * does not exist*" [dict get $run err]]
} -result {1 1}

test chainbench-sparse-no-corner {the sparse chain without SIGNOFF_CORNER fails} -body {
    set run [sparseBench SIGNOFF_CORNER {}]
    list [expr {[dict get $run status] != 0}] [string match "*SIGNOFF_CORNER is not set*" [dict get $run err]]
} -result {1 1}

test chainbench-sparse-no-ring-nodes {a netlist without the ring nodes stops the sparse chain} -body {
    set run [sparseBench SIGNOFF_NETLIST [file join $::root tests cases extracted.spice]]
    list [expr {[dict get $run status] != 0}] [string match "*prediction: wiring of *" [dict get $run err]]
} -result {1 1}

finish
