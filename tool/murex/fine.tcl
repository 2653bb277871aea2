# The fine bank near 125 MHz: the band and coarse code whose fine segment
# holds the target, the LSB, the DNL of every step and the supply current

package require murex::chain

namespace eval ::murex::fine {
    namespace export lsb dnl worst nearest run report readExpected

    variable target 125.0                       ;# MHz
    variable shares {predicted 0.85 measured 0.95}  ;# floor against the estimate
    variable moves 8                            ;# segments measured in the search, at most
}

# FIGURES
# LSB in MHz from fine code 0 (FAST) and fine code UNITS (SLOW).
proc ::murex::fine::lsb {fast slow units} {
    foreach {name value} [list "fine 0" $fast "fine $units" $slow] {
        if {[::murex::chain::Decimal $value] eq "" || $value <= 0} {
            error "lsb: $name \"$value\" is not a frequency"
        }
    }
    if {![regexp {^\d+$} $units] || $units < 1} {
        error "lsb: \"$units\" is not a count of fine units"
    }
    expr {([::murex::chain::Decimal $fast] - [::murex::chain::Decimal $slow]) / double($units)}
}

# DNL of each step k = 1 to M from FREQUENCIES, the list of f at fine code 0
# to M: the step f(k-1) - f(k) over the mean step (f(0) - f(M)) / M, less 1.
proc ::murex::fine::dnl {frequencies} {
    set count [llength $frequencies]
    if {$count < 2} {
        error "dnl: $count frequencies give no step"
    }
    set values {}
    foreach value $frequencies {
        if {[::murex::chain::Decimal $value] eq "" || $value <= 0} {
            error "dnl: \"$value\" is not a frequency"
        }
        lappend values [::murex::chain::Decimal $value]
    }
    set units [expr {$count - 1}]
    set mean [expr {([lindex $values 0] - [lindex $values end]) / double($units)}]
    if {$mean == 0} {
        error "dnl: fine 0 and fine $units run at the same frequency, so there is no mean step"
    }
    set result {}
    for {set k 1} {$k <= $units} {incr k} {
        lappend result [expr {([lindex $values $k-1] - [lindex $values $k]) / $mean - 1}]
    }
    return $result
}

# The index and value of the entry of VALUES largest in size, the first of
# equal ones.
proc ::murex::fine::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no value"
    }
    set best {}
    set index 0
    foreach value $values {
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $index $value]
        }
        incr index
    }
    return $best
}

# The index of the entry of FREQUENCIES nearest TARGET, the first of equal ones.
proc ::murex::fine::nearest {frequencies target} {
    if {[llength $frequencies] == 0} {
        error "nearest: no frequency"
    }
    set best {}
    set index 0
    foreach value $frequencies {
        set distance [expr {abs($value - $target)}]
        if {$best eq "" || $distance < [lindex $best 1]} {
            set best [list $index $distance]
        }
        incr index
    }
    lindex $best 0
}

# EXPECTED FREQUENCIES
# The rows that murex-tune write puts into benches/fine.expected, for one
# corner: a dict of band to a dict of coarse, fast, slow (MHz at fine 0 and
# fine M) and k (the coarse step in fine steps).
proc ::murex::fine::readExpected {path corner} {
    if {![file exists $path]} {
        error "expected frequencies $path do not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 6} {
            error "$path:$lineno: expected corner, band, coarse, fast, slow and k, got \"$line\""
        }
        lassign $line name band coarse fast slow k
        if {![regexp {^\d+$} $band] || ![regexp {^\d+$} $coarse]
                || [::murex::chain::Decimal $fast] eq "" || [::murex::chain::Decimal $slow] eq "" || [::murex::chain::Decimal $k] eq ""
                || $slow <= 0 || $fast <= $slow || $k <= 0} {
            error "$path:$lineno: cannot read \"$line\""
        }
        if {$name ne $corner} {
            continue
        }
        if {[dict exists $rows $band]} {
            error "$path:$lineno: band $band of corner $corner is listed twice"
        }
        dict set rows [scan $band %d] [dict create coarse [scan $coarse %d] \
            fast [::murex::chain::Decimal $fast] slow [::murex::chain::Decimal $slow] k [::murex::chain::Decimal $k]]
    }
    if {[dict size $rows] == 0} {
        error "$path has no band that holds the target at corner $corner"
    }
    return $rows
}

# SEARCH AND MEASUREMENT
# Finds the lowest band that holds the target and a coarse code c* whose fine
# segment holds it, starting from EXPECTED (readExpected), and measures the
# fine codes 0 to M there. MEASURE is a command prefix called as
# {*}$MEASURE band coarse fine period floor at global level, with period p1
# (the first period) or p2 (a later one) and a floor in MHz under the
# frequency expected. It returns a dict of f (MHz over that period) and idd
# (uA over a p2 period). Returns a dict of band, coarse, fine (the code
# nearest the target), p1 and p2 (f at fine 0 to M, p2 only at 0 and M),
# lsb, dnl, idd, f_idd, tops (the tops of lower bands measured) and trail
# (the segments searched).
proc ::murex::fine::run {measure expected args} {
    variable target
    variable moves
    set settings [Settings $args]
    set bands [dict get $settings -bands]
    set last [expr {[dict get $settings -coarse] - 1}]
    set units [dict get $settings -fine]
    set context [dict create measure $measure cache {} units $units]

    # LOWEST BAND
    # A band under the expected one whose top reaches the target holds it.
    set band [lindex [lsort -integer [dict keys $expected]] 0]
    set tops {}
    while {$band > 0} {
        set below [expr {$band - 1}]
        set top [F context $below 0 0 p2 [Guess $expected $below 0 0 $units] predicted]
        lappend tops [list $below $top]
        if {$top < $target} {
            break
        }
        set band $below
    }

    # COARSE CODE
    set coarse [expr {[dict exists $expected $band] ? [dict get $expected $band coarse] : 0}]
    set trail {}
    set found 0
    while {[llength $trail] < $moves} {
        set fast [F context $band $coarse 0 p2 [Estimate $expected $trail $band $coarse 0 $units] predicted]
        set slow [F context $band $coarse $units p2 [Estimate $expected $trail $band $coarse $units $units] predicted]
        lappend trail [list $band $coarse $fast $slow]
        if {$slow <= $target && $target <= $fast} {
            set found 1
            break
        }
        if {$fast < $target && $coarse == 0} {
            if {$band == $bands - 1} {
                error [format "run: no code reaches %g MHz, band %d coarse 0 tops out at %.3f MHz" $target $band $fast]
            }
            incr band
            set coarse [expr {[dict exists $expected $band] ? [dict get $expected $band coarse] : $last}]
            continue
        }
        if {$slow > $target && $coarse == $last} {
            error [format "run: no code of band %d reaches down to %g MHz, coarse %d ends at %.3f MHz" \
                $band $target $last $slow]
        }
        set next [Move $expected $trail $band $coarse $units $last]
        if {$next eq ""} {
            error [format "run: no coarse code of band %d holds %g MHz: %s" $band $target [Trail $trail]]
        }
        set coarse $next
    }
    if {!$found} {
        error "run: no fine segment holds $target MHz after [llength $trail] segments: [Trail $trail]"
    }

    # FINE CODES OVER P1
    set first [list [F context $band $coarse 0 p1 $fast measured]]
    for {set fine 1} {$fine < $units} {incr fine} {
        set estimate [expr {1.0 / (1.0 / $fast + (1.0 / $slow - 1.0 / $fast) * $fine / double($units))}]
        lappend first [F context $band $coarse $fine p1 $estimate measured]
    }
    lappend first [F context $band $coarse $units p1 $slow measured]

    # CURRENT OVER P2 AT THE CODE NEAREST THE TARGET
    # P1 reads low by an amount that changes slowly along the segment, so the
    # ratio of P2 to P1 at the two ends places the inner codes.
    set ratioFast [expr {$fast / [lindex $first 0]}]
    set ratioSlow [expr {$slow / [lindex $first end]}]
    set placed {}
    for {set fine 0} {$fine <= $units} {incr fine} {
        set ratio [expr {$ratioFast + ($ratioSlow - $ratioFast) * $fine / double($units)}]
        lappend placed [expr {[lindex $first $fine] * $ratio}]
    }
    set nearest [nearest $placed $target]
    set fIdd [F context $band $coarse $nearest p2 [lindex $placed $nearest] measured]
    set idd [Current context $band $coarse $nearest]

    dict create band $band coarse $coarse fine $nearest p1 $first p2 [list $fast $slow] \
        lsb [lsb $fast $slow $units] dnl [dnl $first] idd $idd f_idd $fIdd trail $trail tops $tops
}

# Lines to print: the figures, and notes that name the codes they come from.
proc ::murex::fine::report {result} {
    set band [dict get $result band]
    set coarse [dict get $result coarse]
    set lines {}
    if {[dict exists $result tops]} {
        foreach top [dict get $result tops] {
            lassign $top b f
            lappend lines [format "fine: band %d tops out at %.3f MHz (P2)" $b $f]
        }
    }
    foreach segment [dict get $result trail] {
        lassign $segment b c fast slow
        lappend lines [format "fine: band %d coarse %d spans %.3f to %.3f MHz (P2)" $b $c $slow $fast]
    }
    lappend lines "fine: band $band coarse $coarse holds [set ::murex::fine::target] MHz"
    set fine 0
    foreach f [dict get $result p1] {
        lappend lines [format "fine: fine %d at %.4f MHz (P1)" $fine $f]
        incr fine
    }
    lassign [dict get $result p2] fast slow
    lappend lines [format "fine: fine 0 at %.4f MHz and fine %d at %.4f MHz (P2)" $fast [expr {$fine - 1}] $slow]
    lappend lines "lsb_mhz = [Figure [dict get $result lsb]]"
    foreach value [dict get $result dnl] {
        lappend lines "dnl_lsb = [Figure $value]"
    }
    lassign [worst [dict get $result dnl]] index value
    lappend lines [format "fine: worst step %d, %s LSB" [expr {$index + 1}] [Figure $value]]
    lappend lines [format "fine: supply current at band %d coarse %d fine %d, %.3f MHz (P2)" \
        $band $coarse [dict get $result fine] [dict get $result f_idd]]
    lappend lines "idd_ua = [Figure [dict get $result idd]]"
    return $lines
}

# Six decimals, so that a value just past a limit never prints as the limit.
proc ::murex::fine::Figure {value} {
    format %.6f $value
}

proc ::murex::fine::Trail {trail} {
    join [lmap segment $trail {
        lassign $segment band coarse fast slow
        format "band %d coarse %d %.3f to %.3f MHz" $band $coarse $slow $fast
    }] {, }
}

# The frequency expected at a code from the rows of write: the row's own
# ends at its coarse code, and elsewhere the band's row moved by its coarse
# step in 1/f. A band without a row takes the nearest band's row, scaled by
# the ratio of their tops.
proc ::murex::fine::Guess {expected band coarse fine {units 16}} {
    set rows [lsort -integer [dict keys $expected]]
    set nearest [lindex [lsort -integer -command [list ::murex::fine::ByDistance $band] $rows] 0]
    set row [dict get $expected $nearest]
    set fast [dict get $row fast]
    set slow [dict get $row slow]
    set step [expr {(1.0 / $slow - 1.0 / $fast) / double($units)}]
    set inverse [expr {1.0 / $fast + $step * ($fine + [dict get $row k] * ($coarse - [dict get $row coarse]))}]
    if {$inverse <= 0} {
        set inverse [expr {1.0 / $fast}]
    }
    set f [expr {1.0 / $inverse}]
    if {$nearest != $band} {
        set f [expr {$f * pow(1.35, $band - $nearest)}]
    }
    return $f
}

# The frequency expected at a code once segments of its band are measured:
# the nearest one moved by the coarse step, measured where the band has two
# segments. Guess before that.
proc ::murex::fine::Estimate {expected trail band coarse fine units} {
    set segments [lsearch -all -inline -exact -index 0 $trail $band]
    if {[llength $segments] == 0} {
        return [Guess $expected $band $coarse $fine $units]
    }
    set nearest [lindex [lsort -command [list ::murex::fine::ByCode $coarse] $segments] 0]
    lassign $nearest b c fast slow
    set step [expr {(1.0 / $slow - 1.0 / $fast) / double($units)}]
    set k {}
    foreach segment $segments {
        if {[lindex $segment 1] != $c} {
            set k [expr {abs(1.0 / [lindex $segment 2] - 1.0 / $fast) / abs([lindex $segment 1] - $c) / $step}]
        }
    }
    if {$k eq ""} {
        set rows [lsort -integer [dict keys $expected]]
        set row [lindex [lsort -integer -command [list ::murex::fine::ByDistance $band] $rows] 0]
        set k [dict get $expected $row k]
    }
    set inverse [expr {1.0 / $fast + $step * ($fine + $k * ($coarse - $c))}]
    expr {$inverse > 0 ? 1.0 / $inverse : $fast}
}

proc ::murex::fine::ByCode {coarse a b} {
    expr {abs([lindex $a 1] - $coarse) - abs([lindex $b 1] - $coarse)}
}

proc ::murex::fine::ByDistance {band a b} {
    expr {abs($a - $band) - abs($b - $band)}
}

# The next coarse code to try in BAND after COARSE: the one whose segment
# should put the target nearest its middle, from the measured segment and
# the coarse step, kept strictly between the codes of TRAIL that ran too fast
# and too slow. The coarse step is measured where the band has two segments,
# and the row's otherwise. Empty when no code is left between them.
proc ::murex::fine::Move {expected trail band coarse units last} {
    variable target
    set lower -1
    set upper [expr {$last + 1}]
    set segments {}
    foreach segment $trail {
        lassign $segment b c fast slow
        if {$b != $band} {
            continue
        }
        dict set segments $c [list $fast $slow]
        if {$slow > $target} {
            set lower [expr {max($lower, $c)}]
        }
        if {$fast < $target} {
            set upper [expr {min($upper, $c)}]
        }
    }
    lassign [dict get $segments $coarse] fast slow
    set step [expr {(1.0 / $slow - 1.0 / $fast) / double($units)}]

    set k {}
    foreach {c ends} $segments {
        if {$c != $coarse} {
            set k [expr {abs(1.0 / [lindex $ends 0] - 1.0 / $fast) / abs($c - $coarse) / $step}]
        }
    }
    if {$k eq ""} {
        set rows [lsort -integer [dict keys $expected]]
        set nearest [lindex [lsort -integer -command [list ::murex::fine::ByDistance $band] $rows] 0]
        set k [dict get $expected $nearest k]
    }

    set offset [expr {(1.0 / $target - 1.0 / $fast) / $step}]
    set next [expr {$coarse + int(round(($offset - $units / 2.0) / $k))}]
    if {$upper - $lower < 2} {
        return ""
    }
    expr {min(max($next, $lower + 1), $upper - 1)}
}

# One code over one period, measured once. KIND says where the estimate
# comes from, which sets the floor's share of it.
proc ::murex::fine::F {contextName band coarse fine period estimate kind} {
    upvar 1 $contextName context
    variable shares
    set key [list $band $coarse $fine $period]
    if {[dict exists $context cache $key]} {
        return [dict get $context cache $key f]
    }
    set floor [expr {[dict get $shares $kind] * $estimate}]
    set code "band $band coarse $coarse fine $fine over [string toupper $period]"
    if {[catch {uplevel #0 [list {*}[dict get $context measure] $band $coarse $fine $period $floor]} answer]} {
        error "run: measuring $code failed: $answer"
    }
    if {[catch {dict size $answer}] || ![dict exists $answer f]} {
        error "run: measuring $code gave \"$answer\", not a frequency"
    }
    set f [::murex::chain::Decimal [dict get $answer f]]
    if {$f eq "" || $f <= 0} {
        error "run: measuring $code gave \"[dict get $answer f]\", not a positive frequency in MHz"
    }
    dict set answer f $f
    dict set context cache $key $answer
    return $f
}

proc ::murex::fine::Current {contextName band coarse fine} {
    upvar 1 $contextName context
    set answer [dict get $context cache [list $band $coarse $fine p2]]
    set idd [expr {[dict exists $answer idd] ? [::murex::chain::Decimal [dict get $answer idd]] : ""}]
    if {$idd eq "" || $idd <= 0} {
        error "run: band $band coarse $coarse fine $fine gave no supply current"
    }
    return $idd
}

# SETTINGS
proc ::murex::fine::Settings {arguments} {
    set settings [dict create -bands 3 -coarse 32 -fine 16]
    if {[llength $arguments] % 2 != 0} {
        error "run: options go in pairs, got \"$arguments\""
    }
    foreach {name value} $arguments {
        if {![dict exists $settings $name]} {
            error "run: unknown option \"$name\", expected [join [dict keys $settings] {, }]"
        }
        if {![regexp {^\d+$} $value] || [scan $value %d] < 1} {
            error "run: $name \"$value\" is not a whole number of at least 1"
        }
        dict set settings $name [scan $value %d]
    }
    return $settings
}

package provide murex::fine 0.1
