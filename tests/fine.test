source [file join [file dirname [info script]] support.tcl]
package require murex::fine

proc rounded {values} {
    lmap value $values {format %.6f $value}
}

# HAND CALCULATION
# Four fine units. Over P1 the ring runs at 130.0, 128.8, 127.2, 126.4 and
# 126.0 MHz: steps of 1.2, 1.6, 0.8 and 0.4 MHz about a mean of 1.0 MHz, so
# the DNL is +0.2, +0.6, -0.2 and -0.6. A step taken the other way round
# would read -2.2, -2.6, -1.8 and -1.4. Over P2 fine 0 and fine 4 run at
# 130.4 and 126.3 MHz, an LSB of 4.1 / 4 = 1.025 MHz, which a factor of 2
# would put at 2.05 or 0.5125.
test fine-dnl-hand {the DNL of a made-up table matches the hand calculation} -body {
    rounded [::murex::fine::dnl {130.0 128.8 127.2 126.4 126.0}]
} -result {0.200000 0.600000 -0.200000 -0.600000}

test fine-lsb-hand {the LSB of a made-up table matches the hand calculation} -body {
    format %.6f [::murex::fine::lsb 130.4 126.3 4]
} -result 1.025000

test fine-dnl-rising {a bank whose frequency rises with the code gives steps of the opposite sign} -body {
    rounded [::murex::fine::dnl {126.0 126.4 127.2 128.8 130.0}]
} -result {-0.600000 -0.200000 0.600000 0.200000}

# LIMITS
# Steps of 1.5002, 0.9, 0.8 and 0.7998 MHz about a mean of 1.0, then
# 0.4998, 1.2, 1.2 and 1.1002: the first step lies 0.0002 LSB past each limit
# and prints so.
test fine-dnl-past-high {a step just past +0.5 LSB prints past it} -body {
    set dnl [::murex::fine::dnl {104.0 102.4998 101.5998 100.7998 100.0}]
    set line [lindex [::murex::fine::report [dict create band 0 coarse 0 fine 0 p1 {104.0 102.4998 101.5998 100.7998 100.0} \
        p2 {104 100} lsb 1.0 dnl $dnl idd 100.0 f_idd 125.0 trail {} tops {}]] 8]
    list $line [expr {[lindex $line 2] > 0.5}]
} -result {{dnl_lsb = 0.500200} 1}

test fine-dnl-past-low {a step just past -0.5 LSB prints past it} -body {
    set dnl [::murex::fine::dnl {104.0 103.5002 102.3002 101.1002 100.0}]
    list [format %.6f [lindex $dnl 0]] [expr {[lindex $dnl 0] < -0.5}]
} -result {-0.500200 1}

# WORST
test fine-worst-negative {a larger step below the mean wins in either order} -body {
    list [::murex::fine::worst {0.3 -0.45}] [::murex::fine::worst {-0.45 0.3}]
} -result {{1 -0.45} {0 -0.45}}

test fine-worst-positive {a larger step above the mean wins in either order} -body {
    list [::murex::fine::worst {0.45 -0.3}] [::murex::fine::worst {-0.3 0.45}]
} -result {{0 0.45} {1 0.45}}

test fine-worst-empty {no value to pick from fails} -body {
    ::murex::fine::worst {}
} -returnCodes error -result {worst: no value}

# NEAREST
test fine-nearest-orders {the code nearest 125 MHz is found in either order} -body {
    list [::murex::fine::nearest {125.2 124.7 123.9} 125.0] [::murex::fine::nearest {123.9 124.7 125.2} 125.0]
} -result {0 2}

test fine-nearest-tie {of two codes equally near, the first is taken} -body {
    ::murex::fine::nearest {125.5 124.5} 125.0
} -result 0

# BAD INPUTS
test fine-dnl-garbled {a garbled frequency fails} -body {
    ::murex::fine::dnl {130.0 1O2.5 126.0}
} -returnCodes error -result {dnl: "1O2.5" is not a frequency}

test fine-dnl-one {one frequency gives no step and fails} -body {
    ::murex::fine::dnl {130.0}
} -returnCodes error -result {dnl: 1 frequencies give no step}

test fine-dnl-flat {equal ends give no mean step and fail} -body {
    ::murex::fine::dnl {125.0 125.2 125.0}
} -returnCodes error -result {dnl: fine 0 and fine 2 run at the same frequency, so there is no mean step}

test fine-lsb-garbled {a garbled or missing end fails} -body {
    list [catch {::murex::fine::lsb 130x 126.3 4} one] $one [catch {::murex::fine::lsb 130.4 {} 4} two] $two
} -result {1 {lsb: fine 0 "130x" is not a frequency} 1 {lsb: fine 4 "" is not a frequency}}

test fine-lsb-units {a count of zero fine units fails} -body {
    ::murex::fine::lsb 130.4 126.3 0
} -returnCodes error -result {lsb: "0" is not a count of fine units}

# EXPECTED FREQUENCIES
proc expectedFile {name text} {
    set path [file join $::scratch $name]
    writeText $path $text
    return $path
}

test fine-expected-rows {the rows of one corner are read by band} -body {
    set path [expectedFile good.expected "# corner band coarse fast slow k\ntt 0 2 130.53 119.63 4.65\ntt 1 18 128.34 120.38 4.58\nss_hot 1 5 131.37 120.81 4.63\n"]
    ::murex::fine::readExpected $path tt
} -result {0 {coarse 2 fast 130.53 slow 119.63 k 4.65} 1 {coarse 18 fast 128.34 slow 120.38 k 4.58}}

test fine-expected-missing {a missing file fails} -body {
    ::murex::fine::readExpected [file join $::scratch absent.expected] tt
} -returnCodes error -match glob -result {expected frequencies * do not exist}

test fine-expected-garbled {a garbled row fails with its line} -body {
    ::murex::fine::readExpected [expectedFile garbled.expected "tt 0 2 130.53 1l9.63 4.65\n"] tt
} -returnCodes error -match glob -result {*garbled.expected:1: cannot read "tt 0 2 130.53 1l9.63 4.65"}

test fine-expected-short {a row that lost a field fails} -body {
    ::murex::fine::readExpected [expectedFile short.expected "tt 0 2 130.53 119.63\n"] tt
} -returnCodes error -match glob -result {*short.expected:1: expected corner, band, coarse, fast, slow and k*}

test fine-expected-no-corner {a file without the corner fails} -body {
    ::murex::fine::readExpected [expectedFile other.expected "ss_hot 1 5 131.37 120.81 4.63\n"] tt
} -returnCodes error -match glob -result {* has no band that holds the target at corner tt}

test fine-expected-twice {a band listed twice fails} -body {
    ::murex::fine::readExpected [expectedFile twice.expected "tt 0 2 130.53 119.63 4.65\ntt 0 3 128.0 118.0 4.6\n"] tt
} -returnCodes error -match glob -result {*twice.expected:2: band 0 of corner tt is listed twice}

# SEARCH ON A MADE-UP RING
# f = 1.4^band / (1/F0 + A coarse + B fine) with F0 = 130 MHz, A = 0.00025
# and B = 0.0001 (1/MHz); P1 reads 0.2% low and the current is
# f (0.9 + 0.3 band) uA. ::ring overrides any of F0, A, B.
proc ringMhz {band coarse fine} {
    set F0 [expr {[dict exists $::ring F0] ? [dict get $::ring F0] : 130.0}]
    set A [expr {[dict exists $::ring A] ? [dict get $::ring A] : 0.00025}]
    set B [expr {[dict exists $::ring B] ? [dict get $::ring B] : 0.0001}]
    expr {pow(1.4, $band) / (1.0 / $F0 + $A * $coarse + $B * $fine)}
}

proc ringMeasure {band coarse fine period floor} {
    lappend ::asked [list $band $coarse $fine $period]
    if {[dict exists $::ring stop] && [list $band $coarse $fine] eq [dict get $::ring stop]} {
        error "the ring stopped at band $band coarse $coarse fine $fine"
    }
    set f [ringMhz $band $coarse $fine]
    # rise n at n - 0.8 periods, and a short run repeated once at twice the stop
    lassign [expr {$period eq "p1" ? {1.35 2} : {2.5 3}}] periods needed
    set stop [expr {$periods / $floor}]
    if {floor($stop * $f + 0.8) < $needed} {
        set stop [expr {2 * $stop}]
    }
    if {floor($stop * $f + 0.8) < $needed} {
        error "too few periods with a floor of $floor MHz at $f MHz"
    }
    if {$period eq "p1"} {
        return [dict create f [expr {$f * 0.998}]]
    }
    dict create f $f idd [expr {$f * (0.9 + 0.3 * $band)}]
}

proc search {expected args} {
    set ::asked {}
    ::murex::fine::run ringMeasure $expected {*}$args
}

# Band 0 coarse 0 spans 107.62 to 130.00 MHz, and each coarse code moves
# 1/f by 0.00025 against 0.0016 for the fine span.
set rows {0 {coarse 0 fast 130.0 slow 107.6 k 2.5}}

# Fine 0 and fine 16 are asked for over both periods, which the bench reads
# from one run.
test fine-run-found {a row that is right measures c* at once and every fine code once over each period} -body {
    set ::ring {}
    set result [search $rows]
    set p1 [lsearch -all -inline -index 3 $::asked p1]
    list [dict get $result band] [dict get $result coarse] [llength [dict get $result dnl]] \
        [llength $p1] [llength [lsort -unique $::asked]] [llength $::asked]
} -result {0 0 16 17 20 20}

test fine-run-figures {the LSB comes from P2 and the DNL from P1 of the same codes} -body {
    set ::ring {}
    set result [search $rows]
    set lsb [expr {([ringMhz 0 0 0] - [ringMhz 0 0 16]) / 16.0}]
    set first {}
    for {set fine 0} {$fine <= 16} {incr fine} {
        lappend first [expr {0.998 * [ringMhz 0 0 $fine]}]
    }
    list [expr {abs([dict get $result lsb] - $lsb) < 1e-9}] \
        [expr {[rounded [dict get $result dnl]] eq [rounded [::murex::fine::dnl $first]]}]
} -result {1 1}

# With its P2 frequencies 130.0, 128.35, ... MHz the code nearest 125 is
# fine 3 (125.12 MHz), whose current is 0.9 f.
test fine-run-current {the current is taken over P2 at the code nearest 125 MHz} -body {
    set ::ring {}
    set result [search $rows]
    list [dict get $result fine] [format %.3f [dict get $result f_idd]] [format %.3f [dict get $result idd]] \
        [expr {{0 0 3 p2} in $::asked}]
} -result {3 125.120 112.608 1}

test fine-run-move {a row two codes off is moved to a segment that holds 125 MHz} -body {
    set ::ring {A 0.0006}
    set result [search {0 {coarse 6 fast 115.0 slow 97.0 k 2.7}}]
    set coarse [dict get $result coarse]
    list [expr {[ringMhz 0 $coarse 16] <= 125.0 && 125.0 <= [ringMhz 0 $coarse 0]}] \
        [expr {[llength [dict get $result trail]] <= 3}]
} -result {1 1}

# 125 MHz just above band 0's top: F0 = 124.9 MHz, so band 0 does not hold
# it and the bench moves to band 1 (R23), where band 1 coarse 11 spans
# 123.3 to 149.4 MHz... and the current there is 1.2 f.
test fine-run-band-above {125 MHz just above band 0's top moves the bench to band 1 and takes the current there} -body {
    set ::ring {F0 124.9}
    set result [search {0 {coarse 0 fast 125.6 slow 104.8 k 2.5}}]
    set band [dict get $result band]
    set coarse [dict get $result coarse]
    list $band [expr {[ringMhz 1 $coarse 16] <= 125.0 && 125.0 <= [ringMhz 1 $coarse 0]}] \
        [expr {abs([dict get $result idd] - 1.2 * [dict get $result f_idd]) < 1e-6}]
} -result {1 1 1}

test fine-run-band-below {a band under the expected one that reaches 125 MHz is taken} -body {
    set ::ring {}
    set result [search {1 {coarse 20 fast 131.0 slow 115.0 k 2.5}}]
    list [dict get $result band] [expr {{0 0 0 p2} in $::asked}]
} -result {0 1}

test fine-run-no-band {a ring whose fastest code stays under 125 MHz fails} -body {
    set ::ring {F0 60.0}
    search $rows
} -returnCodes error -match glob -result {run: no code reaches 125 MHz, band 2 coarse 0 tops out at * MHz}

# A coarse step of 0.004 in 1/f against a fine span of 0.0016 leaves gaps
# between the segments. With F0 = 161.3 MHz coarse 0 ends at 128.2 MHz and
# coarse 1 starts at 98.0 MHz, so 125 MHz falls in a gap.
test fine-run-gap {a band with no segment that holds 125 MHz fails} -body {
    set ::ring {F0 161.3 A 0.004}
    search {0 {coarse 1 fast 128.0 slow 120.0 k 1.0}}
} -returnCodes error -match glob -result {run: no coarse code of band 0 holds 125 MHz*}

test fine-run-stopped {a ring that stops at a fine code fails with the code named} -body {
    set ::ring {stop {0 0 7}}
    search $rows
} -returnCodes error -result {run: measuring band 0 coarse 0 fine 7 over P1 failed: the ring stopped at band 0 coarse 0 fine 7}

test fine-run-garbled {a garbled answer fails} -body {
    ::murex::fine::run {apply {{band coarse fine period floor} {dict create f 1O2.5}}} $rows
} -returnCodes error -result {run: measuring band 0 coarse 0 fine 0 over P2 gave "1O2.5", not a positive frequency in MHz}

test fine-run-no-answer {an answer without a frequency fails} -body {
    ::murex::fine::run {apply {{band coarse fine period floor} {return {}}}} $rows
} -returnCodes error -result {run: measuring band 0 coarse 0 fine 0 over P2 gave "", not a frequency}

test fine-run-no-current {a P2 run without its supply current fails} -body {
    ::murex::fine::run {apply {{band coarse fine period floor} {dict create f [ringMhz $band $coarse $fine]}}} $rows
} -returnCodes error -result {run: band 0 coarse 0 fine 3 gave no supply current}

test fine-run-option {an unknown option fails} -body {
    ::murex::fine::run ringMeasure $rows -units 16
} -returnCodes error -result {run: unknown option "-units", expected -bands, -coarse, -fine}

finish
