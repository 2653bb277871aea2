source [file join [file dirname [info script]] support.tcl]
package require murex::predict

foreach {name value} {PDK_ROOT /opt/pdk PDK sky130A} {
    if {![info exists ::env($name)]} {
        set ::env($name) $value
    }
}
set fixture tests/cases/predict_fit.json
set sizes tests/cases/predict.param

proc predict {args} {
    runScript bin/murex-tune predict {*}$args
}

# Exec appends its own line to the output of a child that exits with an
# error, so that line is taken off before the output is judged.
proc printed {run} {
    regsub {\n?child process exited abnormally$} [dict get $run out] {}
}

# Exit status, whether stdout is empty, and 1 when stderr matches pattern,
# else stderr itself.
proc refused {run pattern} {
    set err [dict get $run err]
    list [dict get $run status] [expr {[printed $run] eq ""}] [expr {[string match $pattern $err] ? 1 : $err}]
}

proc relative {value reference} {
    expr {abs($value / $reference - 1)}
}

# A copy of the fixture fit with its text changed by string map pairs.
proc brokenFit {name pairs} {
    set path [file join $::scratch fits $name.json]
    writeText $path [string map $pairs [readText $::fixture]]
    return $path
}

proc summaryOf {out} {
    set result [dict create]
    foreach line [split $out \n] {
        if {[regexp {^summary tt (\S+) (\S+)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc fixtureCorner {band coarse fine wiring} {
    set fit [::murex::predict::readFit $::fixture]
    ::murex::predict::corner [dict get $fit corners tt] [::murex::param::read $::sizes] \
        [::murex::predict::uniformWiring $wiring] $band $coarse $fine
}

# f (MHz) of the fixture at 20 fF of wiring from the number of segments,
# coarse units and fine units on, and the edges counted in a period.
proc fixtureMhz {segmentsOn coarseOn fineOn {edges 2}} {
    set load [expr {10 + 5 * $segmentsOn + 4 * (2 - $segmentsOn) + 2
        + 5 * $coarseOn + 1.5 * (31 - $coarseOn) + 1.0 * $fineOn + 0.5 * (16 - $fineOn) + 20}]
    set drive [expr {120 + 40 * $segmentsOn}]
    expr {1e3 / ($edges * 5 * $load * 1.2 / $drive)}
}

# ONE CODE
# Band 2, coarse 6, fine 5 on the fixture at 1.2 V with 20 fF on every ring
# node and none on the monitor nets and out.
#   inverters  4 + 3 + 1 + 2                                    10 fF
#   segments   both on, 2 x (2 + 1.5 + 0.5 + 1)                 10 fF
#   dummy      1.5 + 0.5                                         2 fF
#   coarse     unit on 1 + 2 x 2 = 5, off 0.5 + 2 x 0.5 = 1.5;
#              bits 1 and 2 put 6 units on, 25 off: 30 + 37.5   67.5 fF
#   fine       5 on x 1 + 11 off x 0.5                          10.5 fF
#   wiring                                                      20 fF
#   C = 120 fF, I_D = 120 + 2 x 40 = 200 uA
#   t_d = 120 x 1.2 / 200 = 0.72 ns, period 2 x 5 x 0.72 = 7.2 ns, f = 138.8889 MHz
# Charge a period:
#   ring nodes      5 x 120 x 1.2                                720 fC
#   monitors        5 x (1 + 0.5) x 1.2                          9 fC
#   buffer and out  (8 + 2 + 4 + 1 + 100) x 1.2                  138 fC
#   crowbar, ring   5 x (10 + 10 + 2 x (5 + 5) + 2 + 2) x 2 x 0.72   316.8 fC
#   crowbar, buffer (20 + 20) x 2 x (1 + 0.5 + 8 + 2) x 1.2 / 20 = 40 x 1.38   55.2 fC
#   1239 fC, I = 1239 / 7.2 = 172.083 uA
test predict-hand-code {band 2 coarse 6 fine 5 at 20 fF gives the f and current worked out in the comment above} -body {
    set result [fixtureCorner 2 6 5 20]
    set codes [file join $scratch one.txt]
    writeText $codes "2 6 5\n"
    set run [predict $fixture --params $sizes --wiring-ff 20 --codes $codes]
    list [expr {[relative [dict get $result f_mhz] [expr {1e3 / 7.2}]] < 1e-6}] \
        [expr {[relative [dict get $result f_mhz] [fixtureMhz 2 6 5]] < 1e-6}] \
        [expr {[relative [dict get $result idd_ua] [expr {1239 / 7.2}]] < 1e-6}] \
        [lindex [split [dict get $run out] \n] 1]
} -result {1 1 1 {2 6 5 tt 138.889 172.08}}

# Each mistake moves f of the same code: one edge a stage (277.8 MHz), band
# counted from the top so that band 2 has no segment on (84.7 MHz), coarse bit
# k weighing 2^(4-k) so that bits 1 and 2 put 8 + 4 units on (118.2 MHz) and
# the fine count reversed to 11 units on (135.5 MHz).
test predict-hand-mistakes {a factor of 2, a swapped band sense, reversed coarse bits or a reversed fine count would each miss the code} -body {
    set f [dict get [fixtureCorner 2 6 5 20] f_mhz]
    lmap wrong [list [fixtureMhz 2 6 5 1] [fixtureMhz 0 6 5] [fixtureMhz 2 12 5] [fixtureMhz 2 6 11]] {
        expr {[relative $f $wrong] > 1e-6}
    }
} -result {1 1 1 1}

# CROWBAR
# Each crowbar current of the fit is the .op current of that pull-up or
# pull-down integrated over the input from 0 to vpp and divided by vpp, so a
# crowbar current times an input edge is the charge of that edge. An input
# edge lasts two delays of the node that drives it.
# Band 1, coarse 31, fine 16, no wiring:
#   C = 10 + (5 + 4) + 2 + 31 x 5 + 16 x 1 = 192 fF, I_D = 160 uA, t_d = 192 x 1.2 / 160 = 1.44 ns
#   ring    5 x (10 + 10 + 1 x (5 + 5) + 2 + 2) uA x 2 x 1.44 ns   489.6 fC
#   buffer  (20 + 20) uA x 2 x (1 + 0.5 + 8 + 2) x 1.2 / 20 ns = 40 x 1.38    55.2 fC
#   crowbar_fc = 544.8 fC
test predict-crowbar {the crowbar charge of band 1 coarse 31 fine 16 is the one worked out in the comment above} -body {
    expr {[relative [dict get [fixtureCorner 1 31 16 0] crowbar_fc] 544.8] < 1e-6}
} -result 1

# CODES FILE
foreach {name text pattern} {
    band {3 0 0} {*:1: band code "3" is outside 0 to 2}
    coarse {0 32 0} {*:1: coarse code "32" is outside 0 to 31}
    fine {0 0 17} {*:1: fine code "17" is outside 0 to 16}
    two-numbers {1 2} {*:1: a code is three integers (band coarse fine), not "1 2"}
    non-integer {1 2.5 3} {*:1: *"2.5"*not*integer*}
    empty {} {*codes file * holds no code}
} {
    test predict-codes-$name "a codes file of \"$text\" is refused with no table" -body {
        set path [file join $scratch codes-$name.txt]
        writeText $path [expr {$text eq "" ? "" : "$text\n"}]
        refused [predict $fixture --params $sizes --codes $path] $pattern
    } -result {1 1 1}
}

# FIT FILE
test predict-fit-missing {a missing fit file is refused} -body {
    refused [predict [file join $scratch absent.json] --params $sizes] "murex-tune: fit file * does not exist"
} -result {1 1 1}

test predict-fit-garbled {a fit file that is not JSON is refused} -body {
    set path [file join $scratch garbled.json]
    writeText $path "corners: tt\n"
    refused [predict $path --params $sizes] "murex-tune: fit file * is not JSON"
} -result {1 1 1}

test predict-fit-truncated {a fit file cut in the middle is refused} -body {
    set path [file join $scratch truncated.json]
    set text [readText $fixture]
    writeText $path [string range $text 0 [expr {[string length $text] / 2}]]
    refused [predict $path --params $sizes] "murex-tune: fit file * is not JSON"
} -result {1 1 1}

test predict-fit-corner-missing {a corner that the fit does not hold is refused} -body {
    refused [predict $fixture --params $sizes --corner ss_hot] "murex-tune: corner ss_hot is not in *, which holds tt"
} -result {1 1 1}

test predict-fit-key-missing {a corner without id_load_ua is refused} -body {
    refused [predict [brokenFit nokey {{"id_load_ua": 20,} {}}] --params $sizes] "murex-tune: fit file *: corner tt has no id_load_ua"
} -result {1 1 1}

test predict-fit-not-number {a value that is not a number is refused} -body {
    refused [predict [brokenFit text {{"vpp": 1.2} {"vpp": "1.2 V"}}] --params $sizes] \
        {murex-tune: fit file *: corner tt: vpp is "1.2 V", not a number}
} -result {1 1 1}

# WIRING AND SIZES
test predict-wiring-no-ring {an extracted netlist without the ring nodes is refused} -body {
    refused [predict $fixture --params $sizes --wiring tests/cases/predict_noring.spice] \
        "murex-tune: wiring of *: no capacitor in * touches net n0"
} -result {1 1 1}

test predict-wiring-garbled {a wiring value that is not a number is refused} -body {
    refused [predict $fixture --params $sizes --wiring-ff 1O] {murex-tune: wiring "1O" is not a capacitance of 0 fF or more}
} -result {1 1 1}

test predict-wiring-both {--wiring and --wiring-ff together are refused} -body {
    refused [predict $fixture --params $sizes --wiring tests/cases/extracted.spice --wiring-ff 10] \
        "murex-tune: predict: give --wiring or --wiring-ff, not both"
} -result {1 1 1}

test predict-params-fine-width {a parameter file with another fine varactor width than the fit's is refused} -body {
    set path [file join $scratch wide.param]
    writeText $path [string map {"w_fvar = 0.42" "w_fvar = 0.5"} [readText $sizes]]
    refused [predict $fixture --params $path] "murex-tune: corner tt of the fit was characterised with w_fvar = 0.42, but the parameter file has 0.5"
} -result {1 1 1}

test predict-params-inverter {a fit made at another base inverter width than the parameter file's is refused} -body {
    set path [file join $scratch real-wide.param]
    writeText $path [string map {"wn_base = 0.70" "wn_base = 1.40"} [readText cells/reference.param]]
    set fit [file join $scratch fits recorded.json]
    writeText $fit [string map {"\"w_fvar\": 0.42," "\"w_fvar\": 0.42, \"wn_base\": 0.7,"} [readText $fixture]]
    refused [predict $fit --params $path] "murex-tune: corner tt of the fit was characterised with wn_base = 0.7, but the parameter file has 1.4"
} -result {1 1 1}

test predict-params-none {a fit that records no sizes of the stage is refused} -body {
    set fit [file join $scratch fits unrecorded.json]
    regsub {"params": \{[^\}]*\},} [readText $fixture] {} text
    writeText $fit $text
    refused [predict $fit --params $sizes] "murex-tune: corner tt of the fit records no sizes of the stage; characterise and fit again"
} -result {1 1 1}

# SUMMARY
# f = 1e3 I_D / (2 x 5 x 1.2 x C), no wiring. Fastest code, every varactor
# off: C = 10 + segments + 2 + 31 x 1.5 + 16 x 0.5; slowest, every varactor
# on: C = 10 + segments + 2 + 31 x 5 + 16 x 1; segments 8, 9 and 10 fF and
# I_D 120, 160 and 200 uA in bands 0, 1 and 2. Band 0 runs 52.4 to 134.2 MHz,
# so it is the lowest band that holds 125 MHz.
test predict-summary-fixture {the band ends are the ones worked out in the comment above and band 0 holds the target} -body {
    set summary [summaryOf [dict get [predict $fixture --params $sizes] out]]
    set wrong {}
    foreach band {0 1 2} segments {8 9 10} drive {120 160 200} {
        foreach end {fastest slowest} load [list [expr {$segments + 66.5}] [expr {$segments + 183}]] {
            set expected [format %.3f [expr {1e3 * $drive / (12 * $load)}]]
            if {[dict get $summary band${band}_${end}_mhz] ne $expected} {
                lappend wrong "band${band}_${end}_mhz [dict get $summary band${band}_${end}_mhz], not $expected"
            }
        }
    }
    list $wrong [dict get $summary target_band]
} -result {{} 0}

# Band 0's fastest code is f = 1e4 / (74.5 + W) MHz, 125 MHz at W = 5.5 fF:
# 125.786 MHz at 5 fF keeps the target in band 0, 124.224 MHz at 6 fF moves
# it to band 1.
test predict-summary-band-moves {the target band moves from 0 to 1 as band 0's fastest code drops under 125 MHz} -body {
    lmap wiring {5 6} {
        set summary [summaryOf [dict get [predict $fixture --params $sizes --wiring-ff $wiring] out]]
        list [dict get $summary band0_fastest_mhz] [dict get $summary target_band]
    }
} -result {{125.786 0} {124.224 1}}

# REAL FIT
proc realLines {} {
    if {![info exists ::realLines]} {
        set out [file join $::scratch tune]
        foreach command [list [list characterise --corner tt --out $out] [list fit $out --corners tt]] {
            set run [runScript bin/murex-tune {*}$command]
            if {[dict get $run status] != 0} {
                error "murex-tune [lindex $command 0] failed: [dict get $run err]"
            }
        }
        set run [predict [file join $out fit.json] --corner tt]
        if {[dict get $run status] != 0} {
            error "predict failed: [dict get $run err]"
        }
        set ::realLines [lsearch -all -inline -regexp [split [dict get $run out] \n] {^\d+ \d+ \d+ }]
    }
    return $::realLines
}

proc realTable {} {
    set table [dict create]
    foreach line [realLines] {
        lassign $line band coarse fine corner f
        dict set table [list $band $coarse $fine] $f
    }
    return $table
}

test predict-real-grid {the real tt fit prints every code of the grid once, in order} -body {
    set codes [lmap line [realLines] {lrange $line 0 2}]
    list [llength [realLines]] [expr {$codes eq [::murex::predict::codes]}] [lsort -unique [lmap line [realLines] {lindex $line 3}]]
} -result {1632 1 tt}

test predict-real-order {on the real tt fit f falls with the coarse and fine codes and rises with the band} -body {
    set table [realTable]
    set wrong {}
    dict for {code f} $table {
        lassign $code band coarse fine
        foreach next [list [list $band $coarse [expr {$fine + 1}]] [list $band [expr {$coarse + 1}] $fine]] {
            if {[dict exists $table $next] && [dict get $table $next] >= $f} {
                lappend wrong "[join $next] is not slower than [join $code]"
            }
        }
        set next [list [expr {$band + 1}] $coarse $fine]
        if {[dict exists $table $next] && [dict get $table $next] <= $f} {
            lappend wrong "[join $next] is not faster than [join $code]"
        }
    }
    lrange $wrong 0 4
} -result {}

test predict-code-leading-zero {a code with a leading zero reads in decimal, not octal} -body {
    ::murex::predict::code 0 010 09
} -result {0 10 9}

test predict-code-hex {a code in hexadecimal is refused} -body {
    ::murex::predict::code 0 0x0f 0
} -returnCodes error -result {coarse code "0x0f" is not an integer}

finish
