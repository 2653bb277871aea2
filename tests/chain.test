source [file join [file dirname [info script]] support.tcl]
package require murex::chain

# TABLES
# A table maps {band coarse fine} to the text of its f_mhz column.
proc readTable {path} {
    if {![file exists $path]} {
        error "table $path does not exist"
    }
    set table [dict create]
    set lineno 0
    foreach line [split [readText $path] \n] {
        incr lineno
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\d+)\s+(\d+)\s+(\d+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$} $line -> band coarse fine value]} {
            error "$path:$lineno: cannot parse \"$line\""
        }
        set key [list [scan $band %d] [scan $coarse %d] [scan $fine %d]]
        if {[dict exists $table $key]} {
            error "$path:$lineno: band $band coarse $coarse fine $fine is listed twice"
        }
        dict set table $key $value
    }
    if {[dict size $table] == 0} {
        error "table $path holds no code"
    }
    return $table
}

# The MEASURE of these tests. It looks a code up in tests/cases/chain_NAME.txt
# unless OVERRIDES (a dict of the same form) holds it, logs every call in
# ::calls and fails on a code that is missing or asked for twice over the
# same period. Over p1 it reads ::firstPeriod (a dict of the same form)
# where that holds the code, and the table's value otherwise.
proc lookup {name overrides band coarse fine {period p2}} {
    set key [list $band $coarse $fine]
    if {[list {*}$key $period] in $::calls} {
        error "band $band coarse $coarse fine $fine measured twice over $period"
    }
    lappend ::calls [list {*}$key $period]
    if {$period eq "p1" && [dict exists $::firstPeriod $key]} {
        return [dict get $::firstPeriod $key]
    }
    if {[dict exists $overrides $key]} {
        return [dict get $overrides $key]
    }
    set path tests/cases/chain_$name.txt
    if {![dict exists $::tables $path]} {
        dict set ::tables $path [readTable $path]
    }
    if {![dict exists $::tables $path $key]} {
        error "no band $band coarse $coarse fine $fine in $path"
    }
    dict get $::tables $path $key
}
set tables [dict create]
set firstPeriod [dict create]

# distinct codes of ::calls, either period
proc calledCodes {} {
    lsort -unique [lmap call $::calls {lrange $call 0 2}]
}

proc chain {name args} {
    set ::calls {}
    ::murex::chain::build [list lookup $name {}] {*}$args
}

proc patched {name overrides args} {
    set ::calls {}
    ::murex::chain::build [list lookup $name $overrides] {*}$args
}

proc codes {result} {
    lmap segment [dict get $result segments] {
        list [dict get $segment band] [dict get $segment coarse]
    }
}

proc values {result} {
    lmap overlap [dict get $result overlaps] {
        format %.3f [dict get $overlap value]
    }
}

proc walk {band from to} {
    set codes {}
    for {set coarse $from} {$coarse >= $to} {incr coarse -1} {
        lappend codes [list $band $coarse]
    }
    return $codes
}

proc repeat {count value} {
    lrepeat $count $value
}

# CLEAN TABLE
# Band b has its fast end at 121 + 20b - 1.5c MHz and its slow end 2.5 MHz
# lower. Band 0 starts at c = 13, the first slow end at or below 100 (99.0,
# where c = 12 gives 100.5), and ends at 121.0. Band 1 is entered at c = 13
# (121.5, c = 14 gives 120.0) and ends at 141.0. Band 2 is entered at c = 13
# (141.5) and passes 150 at c = 7 (150.5, c = 8 gives 149.0).
# Neighbours in a band overlap by 1.0 MHz and across a band change by 2.0.
test chain-clean-codes {the chain of the clean table takes the codes worked out in the comment above} -body {
    codes [chain clean]
} -result [concat [walk 0 13 0] [walk 1 13 0] [walk 2 13 7]]

test chain-clean-overlaps {every overlap of the clean table matches the hand sums and none is negative} -body {
    set values [values [chain clean]]
    list $values [llength [lsearch -all -inline -regexp $values {^-}]]
} -result [list [concat 1.000 [repeat 13 1.000] 2.000 [repeat 13 1.000] 2.000 [repeat 6 1.000] 0.500] 0]

test chain-clean-once {no code is measured twice and only fine codes 0 and 16 are asked for} -body {
    set result [chain clean]
    set fines [lsort -unique [lmap call $::calls {lindex $call 2}]]
    list [expr {[dict get $result measured] == [llength [calledCodes]]}] \
        [expr {[llength [lsort -unique $::calls]] == [llength $::calls]}] \
        [expr {[llength [calledCodes]] <= 2 * 35 + 20}] $fines
} -result {1 1 1 {0 16}}

test chain-clean-fine {with -fine 8 the slow end is read at fine code 8} -body {
    set ::calls {}
    set overrides [dict create]
    dict for {key value} [readTable tests/cases/chain_clean.txt] {
        lassign $key band coarse fine
        dict set overrides [list $band $coarse [expr {$fine == 16 ? 8 : $fine}]] $value
    }
    set result [::murex::chain::build [list lookup absent $overrides] -fine 8]
    set fines [lsort -unique [lmap call $::calls {lindex $call 2}]]
    list [expr {[codes $result] eq [codes [chain clean]]}] $fines
} -result {1 {0 8}}

# OVERLAP RECORDS
test chain-kinds {each overlap names the edge or the two segments it lies between} -body {
    set overlaps [dict get [chain edge_in -bands 2 -coarse 4] overlaps]
    set low [lindex $overlaps 0]
    set pair [lindex $overlaps 4]
    set high [lindex $overlaps end]
    list [dict get $low kind] [dict get $low edge] [dict get $low segment] \
        [dict get $pair kind] [dict get $pair slower] [dict get $pair faster] \
        [dict get $high kind] [dict get $high segment] [dict get $high edge]
} -result {low_end 100.0 {band 0 coarse 3 slow 99.999 slow_period p2 fast 106.0 fast_period p1} pair {band 0 coarse 0 slow 116.0 slow_period p1 fast 124.0 fast_period p2} {band 1 coarse 3 slow 115.0 slow_period p2 fast 128.0 fast_period p1} high_end {band 1 coarse 0 slow 142.0 slow_period p1 fast 150.0 fast_period p2} 150.0}

# GAPS AND BAND EDGES
test chain-gap-list {a segment list with a 2 MHz gap gives a pair overlap of -2} -body {
    set overlaps [::murex::chain::overlaps {{slow 98 fast 110} {slow 112 fast 130} {slow 128 fast 152}} 100 150]
    lmap overlap $overlaps {list [dict get $overlap kind] [format %.3f [dict get $overlap value]]}
} -result {{low_end 2.000} {pair -2.000} {pair 2.000} {high_end 2.000}}

test chain-gap-table {a gap between two coarse codes of a table shows as a negative pair} -body {
    set result [chain gap -bands 1 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0}} {2.000 2.000 -2.000 2.000 2.000}}

test chain-short-top {a top band whose fastest code stays under 150 gives a negative high end} -body {
    set result [chain short_top -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 2} {1 1} {1 0} {2 0}} {5.000 2.000 2.000 2.000 7.000 2.000 2.000 4.000 -3.000}}

test chain-short-bottom {a bottom band whose slowest code stays over 100 gives a negative low end} -body {
    set result [chain short_bottom -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 1} {1 0} {2 0}} {-3.000 2.000 2.000 2.000 5.000 2.000 4.000 5.000}}

# JUST PAST EACH LIMIT
test chain-edge-in {a slow end of 99.999 and a fast end of 150.000 meet the edges} -body {
    set result [chain edge_in -bands 2 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 3} {1 2} {1 1} {1 0}} {0.001 2.000 2.000 2.000 9.000 2.000 2.000 2.000 0.000}}

test chain-edge-out {a slow end of 100.001 and a fast end of 149.999 miss the edges by 0.001} -body {
    set result [chain edge_out -bands 2 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 3} {1 2} {1 1} {1 0}} {-0.001 2.000 2.000 2.000 9.000 2.000 2.000 2.000 -0.001}}

test chain-edge-stop {the chain stops at the first fast end of exactly 150.000 even with codes left} -body {
    set result [patched clean {{2 8 0} 150.0}]
    list [lrange [codes $result] end-1 end] [lrange [values $result] end-1 end]
} -result {{{2 9} {2 8}} {1.000 0.000}}

test chain-edge-limits {-low and -high move the edges} -body {
    values [chain edge_in -bands 2 -coarse 4 -low 99.999 -high 150.001]
} -result {0.000 2.000 2.000 2.000 9.000 2.000 2.000 2.000 -0.001}

test chain-edge-report {the report prints both misses as -0.001} -body {
    lsearch -all -inline -glob [::murex::chain::report [chain edge_out -bands 2 -coarse 4]] overlap_mhz*
} -result [concat {{overlap_mhz = -0.001}} [repeat 3 {overlap_mhz = 2.000}] {{overlap_mhz = 9.000}} \
    [repeat 3 {overlap_mhz = 2.000}] {{overlap_mhz = -0.001}}]

# REPORT
test chain-report-lines {the report has one figure line per overlap and chain: lines that name every segment} -body {
    set result [chain clean]
    set lines [::murex::chain::report $result]
    set figures [lsearch -all -inline -regexp $lines {^overlap_mhz = -?\d+\.\d{3}$}]
    set names [lsearch -all -inline -glob $lines chain:*]
    set named [lmap segment [dict get $result segments] {
        expr {[lsearch -glob $names "chain: band [dict get $segment band] coarse [dict get $segment coarse],*"] >= 0}
    }]
    list [llength $lines] [llength $figures] [llength $names] [lsearch -all -glob $names "* = *"] \
        [lsort -unique $named]
} -result {74 36 38 {} 1}

test chain-report-tiny {an overlap just below zero never prints as a pass} -body {
    set tight [list [dict create band 0 coarse 0 slow 99.0 fast 149.9996]]
    set loose [list [dict create band 0 coarse 0 slow 99.0 fast 150.0004]]
    lmap segments [list $tight $loose] {
        set result [dict create segments $segments measured 2 \
            overlaps [::murex::chain::overlaps $segments 100 150]]
        lindex [::murex::chain::report $result] end-1
    }
} -result {{overlap_mhz = -0.001} {overlap_mhz = 0.000}}

# FIRST, LEAST AND GREATEST
test chain-start-a {the start is the fastest code at or below 100, here code 2 at exactly 100.000 over code 3} -body {
    set result [chain start_a -bands 1 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 2} {0 1} {0 0}} {0.000 6.000 5.000 5.000}}

test chain-start-b {with code 2 at 101 the start falls back to code 3} -body {
    set result [chain start_b -bands 1 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0}} {8.000 3.000 6.000 5.000 5.000}}

test chain-start-c {when every code reaches 100 the start is code 0, which alone spans the range} -body {
    set result [chain start_c -bands 1 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 0}} {1.000 5.000}}

test chain-band-a {when bands 0 and 1 both reach 100 the chain starts in band 0} -body {
    set result [chain band_a -bands 2 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 1} {1 0}} {5.000 3.000 3.000 3.000 10.000 2.000 10.000}}

test chain-band-b {when only band 1 reaches 100 the chain starts there} -body {
    set result [chain band_b -bands 2 -coarse 4]
    list [codes $result] [values $result]
} -result {{{1 3} {1 2} {1 1} {1 0}} {2.000 2.000 2.000 2.000 10.000}}

test chain-band-equal {a band whose slowest code ends exactly on 100 is taken as the start band} -body {
    set result [patched band_a {{0 3 16} 100.0} -bands 2 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 1} {1 0}} {0.000 3.000 3.000 3.000 10.000 2.000 10.000}}

test chain-entry-a {band 1 is entered at its slowest code that reaches the top, here code 2} -body {
    set result [chain entry_a -bands 2 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 2} {1 1} {1 0}} {4.000 2.000 2.000 2.000 6.000 2.000 2.000 1.000}}

test chain-entry-b {when every code of band 1 reaches the top it is entered at code 3} -body {
    set result [chain entry_b -bands 2 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 3} {1 2} {1 1} {1 0}} {4.000 2.000 2.000 2.000 12.000 6.000 2.000 2.000 2.000}}

test chain-entry-c {when only code 0 of band 1 reaches the top it is entered there} -body {
    set result [chain entry_c -bands 2 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 0}} {4.000 2.000 2.000 2.000 4.000 2.000}}

test chain-entry-equal {a code of band 1 whose fast end equals the top counts as reaching it} -body {
    set result [patched entry_a {{1 3 0} 130.0} -bands 2 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 3} {1 2} {1 1} {1 0}} {4.000 2.000 2.000 2.000 20.000 6.000 2.000 2.000 1.000}}

test chain-entry-equal-last {a band whose code 0 ends exactly on the top is entered, not passed over} -body {
    set result [patched entry_c {{1 0 0} 130.0} -bands 2 -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {1 0}} {4.000 2.000 2.000 2.000 4.000 -20.000}}

test chain-skip {a band that does not reach the top is passed over for the next} -body {
    set result [chain skip -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0} {2 3} {2 2} {2 1}} {4.000 2.000 2.000 2.000 10.000 2.000 2.000 0.500}}

test chain-skip-none {when no band above reaches the top the chain ends short of 150} -body {
    set result [chain skip_none -coarse 4]
    list [codes $result] [values $result]
} -result {{{0 3} {0 2} {0 1} {0 0}} {4.000 2.000 2.000 2.000 -20.000}}

# A broken coarse bank is walked code by code, so its gaps are measured.
# Its segments are then out of order for overlaps, which refuses them.
test chain-reversed {a coarse bank that is not monotonic still gives a chain with its gaps measured} -body {
    set result [chain reversed -bands 1 -coarse 4]
    set refused [catch {::murex::chain::overlaps [dict get $result segments] 100 150} message]
    list [codes $result] [values $result] $refused $message
} -result {{{0 3} {0 2} {0 1} {0 0}} {4.000 -6.000 20.000 -6.000 2.000} 1 {overlaps: segment 2 (band 0 coarse 1) is out of order, its fast end 118.0 MHz lies below 126.0 MHz of the one before}}

# BAD MEASUREMENTS
proc broken {band coarse fine {period p2}} {
    error "no simulator"
}

test chain-measure-error {an error from MEASURE ends build with the code named} -body {
    ::murex::chain::build broken
} -returnCodes error -result {build: measuring band 0 coarse 31 fine 16 over P2 failed: no simulator}

test chain-measure-missing {a code missing from the table ends build} -body {
    chain edge_in -bands 2
} -returnCodes error -result {build: measuring band 0 coarse 31 fine 16 over P2 failed: no band 0 coarse 31 fine 16 in tests/cases/chain_edge_in.txt}

test chain-measure-garbled {a garbled value ends build with the code named} -body {
    patched clean {{0 13 0} 1O1.5}
} -returnCodes error -result {build: measuring band 0 coarse 13 fine 0 over P2 gave "1O1.5", not a positive frequency in MHz}

test chain-measure-negative {a negative value ends build} -body {
    patched clean {{0 13 0} -101.5}
} -returnCodes error -result {build: measuring band 0 coarse 13 fine 0 over P2 gave "-101.5", not a positive frequency in MHz}

test chain-measure-zero {a zero value ends build} -body {
    patched clean {{0 13 0} 0.0}
} -returnCodes error -result {build: measuring band 0 coarse 13 fine 0 over P2 gave "0.0", not a positive frequency in MHz}

test chain-measure-nonfinite {NaN, Inf and a value past the double range each end build} -body {
    lmap value {NaN Inf 1e400 {}} {
        catch {patched clean [list {0 13 0} $value]} message
        set message
    }
} -result {{build: measuring band 0 coarse 13 fine 0 over P2 gave "NaN", not a positive frequency in MHz} {build: measuring band 0 coarse 13 fine 0 over P2 gave "Inf", not a positive frequency in MHz} {build: measuring band 0 coarse 13 fine 0 over P2 gave "1e400", not a positive frequency in MHz} {build: measuring band 0 coarse 13 fine 0 over P2 gave "", not a positive frequency in MHz}}

test chain-measure-leading-zero {a value with a leading zero reads as decimal, not octal} -body {
    values [patched edge_in {{1 0 0} 0150} -bands 2 -coarse 4]
} -result {0.001 2.000 2.000 2.000 9.000 2.000 2.000 2.000 0.000}

test chain-measure-hex {a hexadecimal value ends build} -body {
    patched edge_in {{1 0 0} 0x96} -bands 2 -coarse 4
} -returnCodes error -result {build: measuring band 1 coarse 0 fine 0 over P2 gave "0x96", not a positive frequency in MHz}

# BAD TABLES
test chain-table-missing {a missing table ends build} -body {
    chain absent
} -returnCodes error -result {build: measuring band 0 coarse 31 fine 16 over P2 failed: table tests/cases/chain_absent.txt does not exist}

test chain-table-garbled {a garbled line of a table ends build} -body {
    chain garbled -bands 2 -coarse 4
} -returnCodes error -result {build: measuring band 0 coarse 3 fine 16 over P2 failed: tests/cases/chain_garbled.txt:6: cannot parse "0 2 16 1O4.0"}

# OVERLAPS AND OPTIONS REFUSED
test chain-overlaps-empty {overlaps of an empty list fails} -body {
    ::murex::chain::overlaps {} 100 150
} -returnCodes error -result {overlaps: no segment}

test chain-overlaps-order {overlaps of a list out of frequency order fails} -body {
    ::murex::chain::overlaps {{band 0 coarse 1 slow 110 fast 130} {band 0 coarse 2 slow 98 fast 112}} 100 150
} -returnCodes error -result {overlaps: segment 1 (band 0 coarse 2) is out of order, its fast end 112 MHz lies below 130 MHz of the one before}

test chain-overlaps-ends {overlaps of a segment without a number for an end fails} -body {
    ::murex::chain::overlaps {{band 0 coarse 1 slow 98 fast abc}} 100 150
} -returnCodes error -result {overlaps: segment 0 (band 0 coarse 1) has fast end "abc"}

test chain-options-unknown {an unknown option is refused before anything is measured} -body {
    set ::calls {}
    list [catch {::murex::chain::build {lookup clean {}} -top 150} message] $message $::calls
} -result {1 {build: unknown option "-top", expected -low, -high, -bands, -coarse, -fine} {}}

test chain-options-edges {a low edge at or above the high edge is refused} -body {
    ::murex::chain::build {lookup clean {}} -low 150 -high 150
} -returnCodes error -result {build: -low 150.0 is not below -high 150.0}

test chain-options-coarse {a coarse count of zero is refused} -body {
    ::murex::chain::build {lookup clean {}} -coarse 0
} -returnCodes error -result {build: -coarse "0" is not a whole number of at least 1}

# STOP-TIME FLOOR
test chain-floor-start {with nothing measured the floor is the start value} -body {
    ::murex::chain::floor {} 0 31 16 35.0
} -result 35.0

test chain-floor-bound {the floor is 0.9 of the fastest code that cannot be faster} -body {
    set measured [dict create {0 31 16} 60.0 {0 20 16} 80.0 {0 10 16} 120.0 {1 25 0} 200.0]
    ::murex::chain::floor $measured 0 15 16 35.0
} -result 72.0

test chain-floor-bound-order {the bound is the same with the codes measured in the other order} -body {
    set measured [dict create {1 25 0} 200.0 {0 10 16} 120.0 {0 20 16} 80.0 {0 31 16} 60.0]
    ::murex::chain::floor $measured 0 15 16 35.0
} -result 72.0

test chain-floor-line {a line in 1/f through the two nearest codes gives 0.7 of its value when that is higher} -body {
    # 1/f is 0.015 at c = 28 and 0.0166667 at c = 31, so 0.0094444 at c = 18:
    # 0.7 / 0.0094444 = 74.12, over 0.9 * 66.67 = 60 of the bound
    set measured [dict create {0 28 0} 66.666666666667 {0 31 0} 60.0 {0 31 16} 50.0]
    format %.2f [::murex::chain::floor $measured 0 18 0 35.0]
} -result 74.12

test chain-floor-line-order {the line takes the two nearest codes whatever the order measured} -body {
    set measured [dict create {0 31 16} 50.0 {0 31 0} 60.0 {0 28 0} 66.666666666667]
    format %.2f [::murex::chain::floor $measured 0 18 0 35.0]
} -result 74.12

test chain-floor-faster-ignored {a faster code sets no bound} -body {
    set measured [dict create {0 10 0} 150.0 {1 20 0} 130.0 {0 20 8} 100.0]
    ::murex::chain::floor $measured 0 20 16 35.0
} -result 35.0

# SEARCH COST
# 1/f linear in the coarse code, f from 60 to 200 MHz over 32 codes: the
# interpolating search finds the start code in fewer codes than bisection.
test chain-search-linear {on a bank linear in 1/f the start code takes at most four codes} -body {
    set table [dict create]
    for {set c 0} {$c < 32} {incr c} {
        dict set table [list 0 $c 16] [expr {1.0 / (1.0 / 200 + (1.0 / 60 - 1.0 / 200) * $c / 31.0)}]
    }
    set ::searched {}
    proc searchMeasure {band coarse fine {period p2}} {
        lappend ::searched [list $band $coarse $fine]
        dict get $::searchTable [list $band $coarse $fine]
    }
    set ::searchTable $table
    set context [dict create measure searchMeasure fine 16 cache {}]
    set code [::murex::chain::FirstAtOrBelow context 0 31 100.0]
    set expected 0
    for {set c 31} {$c >= 0} {incr c -1} {
        if {[dict get $table [list 0 $c 16]] <= 100.0} { set expected $c }
    }
    list [expr {$code == $expected}] [expr {[llength $::searched] <= 4}]
} -result {1 1}

# SPARSE COVER
# A made-up bank: f = 1.4^band / (1/130 + 0.00025 coarse + 0.0001 fine), so
# band 0 runs from 130 down to 58.7 MHz and each coarse step moves its
# segment by 3 to 4 MHz against a fine span of about 17 to 26 MHz.
proc bankMhz {band coarse fine} {
    expr {pow(1.4, $band) / (1.0 / 130 + 0.00025 * $coarse + 0.0001 * $fine)}
}

set sparseMeasured {}
proc sparseMeasure {band coarse fine {period p2}} {
    lappend ::sparseMeasured [list $band $coarse $fine]
    bankMhz $band $coarse $fine
}

proc segmentNames {result} {
    lmap segment [dict get $result segments] {list [dict get $segment band] [dict get $segment coarse]}
}

# With the measurement equal to the prediction the cover is planned alone.
# Band 0 coarse 4 is the fastest segment whose slow end, 130 / 1.338 =
# 97.16 MHz, lies 1 MHz under 100. Its fast end, 1 / (1/130 + 0.001) =
# 115.04 MHz, reaches band 1 coarse 12, which runs from 113.89 to
# 130.94 MHz (1.15 MHz of overlap). Band 1 coarse 6 runs from 129.72 to
# 152.30 MHz (1.22 MHz) and passes 150.
test chain-sparse-plan {the fewest segments whose predicted overlaps are at least 1 MHz, worked out above} -body {
    set ::sparseMeasured {}
    set result [::murex::chain::sparse sparseMeasure bankMhz]
    list [segmentNames $result] [dict get $result measured] [llength $::sparseMeasured]
} -result {{{0 4} {1 12} {1 6}} 6 6}

# The fake ring puts band 1 coarse 12's fast end 2 MHz lower than planned,
# at 128.94 MHz, so its pair with band 1 coarse 6 opens to -0.78 MHz and
# coarse 9, between them, is measured and inserted.
proc shiftedMeasure {band coarse fine {period p2}} {
    set f [bankMhz $band $coarse $fine]
    if {$band == 1 && $coarse == 12 && $fine == 0} {
        set f [expr {$f - 2.0}]
    }
    return $f
}

test chain-sparse-refill {a planned overlap of more than 1 MHz that measures short gets the skipped code inserted} -body {
    set result [::murex::chain::sparse shiftedMeasure bankMhz]
    set values [lmap overlap [dict get $result overlaps] {dict get $overlap value}]
    list [segmentNames $result] [expr {[tcl::mathfunc::min {*}$values] >= 0.5}]
} -result {{{0 4} {1 12} {1 9} {1 6}} 1}

test chain-sparse-ends {a chain whose measured high end falls short gets the next faster code} -body {
    set result [::murex::chain::sparse {apply {{band coarse fine {period p2}} {expr {0.97 * [bankMhz $band $coarse $fine]}}}} bankMhz]
    set names [segmentNames $result]
    list [lindex $names end] [expr {[dict get [lindex [dict get $result overlaps] end] value] >= 0.5}]
} -result {{1 5} 1}

# With every code 6% under its prediction, band 1 coarse 6 tops out at
# 143.2 MHz. Scaled the same way, coarse 5 would reach 147.2 MHz and coarse
# 4, predicted at 161.05 MHz, 151.4 MHz, so coarse 4 is inserted at once.
test chain-sparse-ends-jump {a high end short by more than a coarse step gets the code that its scaled prediction puts past 151 MHz} -body {
    set ::sparseMeasured {}
    set result [::murex::chain::sparse {apply {{band coarse fine {period p2}} {
        lappend ::sparseMeasured [list $band $coarse $fine]
        expr {0.94 * [bankMhz $band $coarse $fine]}}}} bankMhz]
    list [lindex [segmentNames $result] end] [expr {{1 5 0} in $::sparseMeasured}]
} -result {{1 4} 0}

# PERIODS OF THE ENDS
# The two chain ends and the pairs where the chain enters a band are taken
# over P2, and pairs inside a band over P1. Here the slowest code of a
# 14-code bank, coarse 13, ends at 100.05 MHz over P2 and at 99.85 MHz over
# P1, which reads 0.2% low as P1 does near the bottom of band 0.
test chain-low-end-p2 {a low end just above 100 MHz over P2 and just below it over P1 is a gap} -body {
    set ::firstPeriod [dict create {0 13 16} 99.85]
    set result [patched clean {{0 13 16} 100.05} -bands 3 -coarse 14]
    set ::firstPeriod [dict create]
    list [lindex [codes $result] 0] [lindex [values $result] 0] [expr {{0 13 16 p2} in $::calls}]
} -result {{0 13} -0.050 1}

test chain-inner-p1 {a pair inside a band is taken over P1, and the pair entering band 1 over P2} -body {
    set ::firstPeriod [dict create {0 5 0} 109.0 {0 4 16} 107.7 {0 0 0} 120.0 {1 13 16} 117.0]
    set result [chain clean]
    set ::firstPeriod [dict create]
    set overlaps [values $result]
    # coarse 5 fast end against coarse 4 slow end, both over P1 (1.0 MHz
    # over P2); band 0 coarse 0 fast end against band 1 coarse 13 slow end,
    # both over P2 (3.0 MHz over P1)
    list [lindex $overlaps 9] [lindex $overlaps 14]
} -result {1.300 2.000}

# The sparse cover plans band 0 coarse 4 as its start (97.16 MHz predicted).
# Measured over P2 its slow end lies at 100.05 MHz, and over P1 at 99.85, so
# the gap at the low end has the next slower code inserted.
proc lowEndMeasure {band coarse fine {period p2}} {
    if {[list $band $coarse $fine] eq {0 4 16}} {
        return [expr {$period eq "p1" ? 99.85 : 100.05}]
    }
    bankMhz $band $coarse $fine
}

test chain-sparse-low-end-p2 {the sparse cover inserts the next slower code where its low end is a gap over P2 alone} -body {
    set result [::murex::chain::sparse lowEndMeasure bankMhz]
    list [lindex [segmentNames $result] 0] [expr {[lindex [values $result] 0] >= 0.5}]
} -result {{0 5} 1}

test chain-sparse-bad-prediction {a prediction that is not a frequency fails} -body {
    ::murex::chain::sparse sparseMeasure {apply {{band coarse fine} {return nan}}}
} -returnCodes error -result {sparse: the prediction of band 0 coarse 0 fine 16 is "nan", not a frequency}

finish
