source [file join [file dirname [info script]] support.tcl]
package require murex::compare

set cases tests/cases/compare

# CHAIN LOG
test compare-log-clean {corner, netlist and codes in the order measured, other lines passed over} -body {
    set chain [::murex::compare::readChainLog $cases/clean.txt]
    list [dict get $chain corner] [dict get $chain netlist] [dict get $chain codes]
} -result {tt tests/cases/compare/wiring.spice {{{0 0 0} 120.000} {{2 31 16} 150.000}}}

test compare-log-first-period {codes over the first period alone count as measured and are not compared} -body {
    set chain [::murex::compare::readChainLog $cases/first.txt]
    dict get $chain codes
} -result {{{0 0 0} 120.000} {{0 1 0} 117.400}}

test compare-log-missing {a log that does not exist fails} -body {
    ::murex::compare::readChainLog $cases/none.txt
} -returnCodes error -match glob -result {chain log * does not exist}

test compare-log-no-corner {a log without its corner line fails} -body {
    ::murex::compare::readChainLog $cases/nocorner.txt
} -returnCodes error -match glob -result {chain log * names no corner}

test compare-log-no-code {a log without a measured code fails} -body {
    ::murex::compare::readChainLog $cases/nocode.txt
} -returnCodes error -match glob -result {chain log * holds no measured code}

test compare-log-unfinished {a log without the chain's done line fails} -body {
    ::murex::compare::readChainLog $cases/unfinished.txt
} -returnCodes error -match glob -result {chain log * has no end line, so the chain did not finish}

test compare-log-miscount {a done line that counts other codes than the log holds fails} -body {
    ::murex::compare::readChainLog $cases/miscount.txt
} -returnCodes error -match glob -result {*miscount.txt:7: the chain ends with 3 codes, but the log holds 2}

test compare-log-garbled {a garbled frequency fails with its line} -body {
    ::murex::compare::readChainLog $cases/garbled.txt
} -returnCodes error -match glob -result {*garbled.txt:4: no measured frequency*}

test compare-log-short-line {a code line that lost a field fails} -body {
    ::murex::compare::readChainLog $cases/shortline.txt
} -returnCodes error -match glob -result {*shortline.txt:6: cannot parse*}

test compare-log-outside {a code outside the ports fails} -body {
    ::murex::compare::readChainLog $cases/outside.txt
} -returnCodes error -match glob -result {*band code "3" is outside 0 to 2}

# WORST ERROR, BOTH ORDERS
test compare-worst-negative {a larger error below the prediction wins in either order} -body {
    set first {{0 0 0} 101 100 1.0}
    set second {{1 0 0} 97 100 -3.0}
    list [lindex [::murex::compare::worst [list $first $second]] 3] \
        [lindex [::murex::compare::worst [list $second $first]] 3]
} -result {-3.0 -3.0}

test compare-worst-positive {a larger error above the prediction wins in either order} -body {
    set first {{0 0 0} 105 100 5.0}
    set second {{1 0 0} 98 100 -2.0}
    list [lindex [::murex::compare::worst [list $first $second]] 3] \
        [lindex [::murex::compare::worst [list $second $first]] 3]
} -result {5.0 5.0}

test compare-worst-empty {nothing to compare fails} -body {
    ::murex::compare::worst {}
} -returnCodes error -result {no code to compare}

# THE COMMAND
test compare-command-no-log {the command without --log fails} -body {
    set run [runScript bin/murex-tune compare build/fit/fit.json]
    list [dict get $run status] [dict get $run err]
} -result {1 {murex-tune: compare: --log is required}}

test compare-command-no-netlist {a log that names no netlist needs --wiring} -body {
    set run [runScript bin/murex-tune compare build/fit/fit.json --log $cases/nonetlist.txt]
    list [dict get $run status] [dict get $run err]
} -result {1 {murex-tune: chain log tests/cases/compare/nonetlist.txt names no netlist, so give --wiring}}

finish
