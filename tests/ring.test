source [file join [file dirname [info script]] support.tcl]

# Runs one of the ring_period cases with ngspice, its .csparam floor set to
# FLOOR when given. Returns a dict of status, values (state, rises, stop_ns,
# f_mhz as printed) and the log.
proc periodRun {case {floor ""}} {
    set text [string map [list \$ROOT $::root] [readText tests/cases/$case.sp]]
    if {$floor ne ""} {
        regsub -line {^\.csparam floor = .*$} $text ".csparam floor = $floor" text
    }
    set deck [file join $::scratch $case.sp]
    writeText $deck $text
    set status [catch {exec ngspice -b $deck 2>@1} log]
    set values [dict create]
    foreach {match name value} [regexp -all -inline -line {^(state|rises|stop_ns|f_mhz|f1_mhz) = (\S*)$} $log] {
        dict set values $name $value
    }
    set failed [expr {$status != 0 || [regexp -nocase -line {^\s*error} $log]}]
    dict create failed $failed values $values log $log
}

proc periodValues {run args} {
    set result {}
    foreach name $args {
        lappend result [expr {[dict exists $run values $name] ? [dict get $run values $name] : "-"}]
    }
    return $result
}

# Runs benches/range.sp on a netlist at tt with run_bench.sh and NAME=VALUE
# overrides of its .csparam lines. Returns a dict of status, figures and err.
proc rangeRun {name netlist args} {
    set errorFile [file join $::scratch $name.err]
    set status [catch {
        exec bash scripts/run_bench.sh benches/range.sp $name tt 27 $netlist {*}$args 2> $errorFile
    } out]
    set run [dict create status $status out $out err [string trim [readText $errorFile]]]
    set figures [dict create]
    foreach {match key value} [regexp -all -inline -line {^(f_m\w+) = (\S+)$} [dict get $run out]] {
        dict set figures $key $value
    }
    dict set run figures $figures
    return $run
}

# RING_PERIOD ON SQUARE WAVES
# Rises at 1.05, 10.05, 20.05, 30.05 ns: the first period is 9 ns, every later one 10 ns.
test ring-period-last {f is taken over the last full period, never the short first one} -body {
    periodValues [periodRun period_steady] state rises stop_ns f_mhz
} -result {1 3 25 100}

test ring-period-three-rises {a stop just after the third rise measures at once} -body {
    periodValues [periodRun period_steady 124.378e6] state rises f_mhz
} -result {1 3 100}

test ring-period-repeat {a stop just before the third rise is repeated with twice the stop time} -body {
    periodValues [periodRun period_steady 125e6] state rises stop_ns f_mhz
} -result {1 4 40 100}

test ring-period-first {with two rises asked for, the first period is measured over rise 1 to rise 2} -body {
    periodValues [periodRun period_first] state rises stop_ns f1_mhz
} -result {1 2 13.5 111.111}

test ring-period-first-repeat {a first-period stop before the second rise is repeated with twice the stop time} -body {
    set run [periodRun period_first 140e6]
    list {*}[periodValues $run state rises] [format %.2f [lindex [periodValues $run stop_ns] 0]] \
        [format %.3f [lindex [periodValues $run f1_mhz] 0]]
} -result {1 2 19.29 111.111}

test ring-period-both {three rises give the first period and the last one from the same run} -body {
    set run [periodRun period_first 60e6]
    list {*}[periodValues $run state rises] [format %.3f [lindex [periodValues $run f1_mhz] 0]] \
        [format %.3f [lindex [periodValues $run f_mhz] 0]]
} -result {1 3 111.111 100.000}

test ring-period-short {two rises after the repeat are too few periods, and no f is set} -body {
    periodValues [periodRun period_two_rises] state rises stop_ns f_mhz
} -result {-1 2 50 -}

test ring-period-stopped {one crossing is a stopped ring, not repeated} -body {
    periodValues [periodRun period_one_rise] state rises stop_ns f_mhz
} -result {0 1 25 -}

test ring-period-flat {no crossing is a stopped ring} -body {
    periodValues [periodRun period_flat] state rises f_mhz
} -result {0 0 -}

test ring-period-wobble {out that wobbles by 2 mV around vdd/2 is a stopped ring, not a 1 GHz one} -body {
    periodValues [periodRun period_wobble] state f_mhz
} -result {0 -}

test ring-period-no-arguments {ring_period without its arguments fails} -body {
    set run [periodRun period_no_arguments]
    list [dict get $run failed] [periodValues $run f_mhz]
} -result {1 -}

test ring-period-garbled {a garbled floor fails and sets no f} -body {
    set run [periodRun period_garbled]
    list [dict get $run failed] [periodValues $run f_mhz]
} -result {1 -}

# RANGE BENCH ON THE SCHEMATIC AT TT
set schematic build/netlist/dco.spice

test range-schematic {the range bench measures both codes of the schematic} -body {
    set ::reference [rangeRun range_test_reference $schematic]
    list [dict get $::reference status] [lsort [dict keys [dict get $::reference figures]]]
} -result {0 {f_max_mhz f_min_mhz}}

test range-expected-high {expected frequencies 30% too high still measure the same f} -body {
    set fast [expr {1.3 * [dict get $::reference figures f_max_mhz] * 1e6}]
    set slow [expr {1.3 * [dict get $::reference figures f_min_mhz] * 1e6}]
    set run [rangeRun range_test_high $schematic expect_fast=$fast expect_slow=$slow]
    set result [list [dict get $run status]]
    foreach name {f_max_mhz f_min_mhz} {
        set shift [expr {abs([dict get $run figures $name] / [dict get $::reference figures $name] - 1)}]
        lappend result [expr {$shift < 1e-4}]
    }
    set result
} -result {0 1 1}

test range-short-stop {a stop time too short even after its repeat fails loudly and prints no f} -body {
    set fast [expr {3.5 * [dict get $::reference figures f_max_mhz] * 1e6}]
    set run [rangeRun range_test_short $schematic expect_fast=$fast]
    list [expr {[dict get $run status] != 0}] [dict size [dict get $run figures]] \
        [string match "*too few periods at the fastest code*" [dict get $run err]]
} -result {1 0 1}

test range-dead-ring {a ring with n2 cut prints no f and does not fail as a run} -body {
    set text [readText $schematic]
    set cut [regsub -line {^(x2 )n2 } $text {\1n2_cut } text]
    writeText [file join $::scratch dco_cut.spice] $text
    set run [rangeRun range_test_dead [file join $::scratch dco_cut.spice] expect_fast=1e9 expect_slow=1e9]
    list $cut [dict get $run status] [dict size [dict get $run figures]] \
        [string match "*the ring stopped at the fastest code*" [dict get $run out]]
} -result {1 0 0 1}

# RUN_BENCH.SH INPUTS
test run-bench-missing-netlist {a missing netlist fails before ngspice runs} -body {
    set run [rangeRun range_test_missing [file join $::scratch absent.spice]]
    list [expr {[dict get $run status] != 0}] [string match "*absent.spice does not exist*" [dict get $run err]]
} -result {1 1}

test run-bench-unknown-override {an override of a .csparam the deck does not have fails} -body {
    set run [rangeRun range_test_unknown $schematic expect_nothing=1e9]
    list [expr {[dict get $run status] != 0}] [string match "*has no .csparam expect_nothing*" [dict get $run err]]
} -result {1 1}

test run-bench-arguments {too few arguments fail with the usage} -body {
    set status [catch {exec bash scripts/run_bench.sh benches/range.sp only_two 2>@1} out]
    list $status [string match "usage:*" $out]
} -result {1 1}

finish
