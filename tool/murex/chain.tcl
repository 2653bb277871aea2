namespace eval ::murex::chain {
    namespace export build sparse overlaps report floor

    variable planned 1.0                        ;# MHz, least predicted overlap of a sparse cover
    variable refill 0.5                         ;# MHz, a measured overlap under this gets a code inserted
}

# Walk the tuning codes from LOW up to HIGH and measure the overlaps of the
# chain. MEASURE is a command prefix called as {*}$MEASURE band coarse fine
# period at global level, returning MHz over the first period after the start
# (period p1) or over a later one (p2). The walk and its searches compare
# codes with fixed edges, so they use p2. Returns a dict of segments (band,
# coarse, slow, fast, and the period of each end, see Ends), overlaps (see
# overlaps) and measured (codes given to MEASURE).
proc ::murex::chain::build {measure args} {
    set settings [Settings $args]
    set low [dict get $settings -low]
    set high [dict get $settings -high]
    set bands [dict get $settings -bands]
    set coarse [dict get $settings -coarse]
    set last [expr {$coarse - 1}]
    set context [dict create measure $measure fine [dict get $settings -fine] cache {}]

    # START SEGMENT
    set band 0
    set code $last
    for {set candidate 0} {$candidate < $bands} {incr candidate} {
        if {[End context $candidate $last slow] <= $low} {
            set band $candidate
            set code [FirstAtOrBelow context $band $last $low]
            break
        }
    }

    # WALK
    set keys {}
    while 1 {
        lappend keys [list $band $code]
        set top [End context $band $code fast]
        if {$top >= $high} {
            break
        }
        if {$code > 0} {
            incr code -1
            continue
        }

        # Next band
        set entered 0
        for {set next [expr {$band + 1}]} {$next < $bands} {incr next} {
            if {[End context $next 0 fast] >= $top} {
                set band $next
                set code [LastAtOrAbove context $band $last $top]
                set entered 1
                break
            }
        }
        if {!$entered} {
            break
        }
    }

    set segments [Ends context $keys]
    dict create segments $segments overlaps [Overlaps $segments $low $high] \
        measured [Codes $context]
}

# The overlaps of SEGMENTS, a list of dicts with slow and fast in MHz (band
# and coarse are carried along), taken in the order given. Returns a list of
# dicts of kind and value (MHz, a gap is negative): low_end with edge and
# segment, one pair for each neighbouring pair with slower and faster, and
# high_end with segment and edge. Every fast end must be at or above the one
# before it.
proc ::murex::chain::overlaps {segments low high} {
    foreach {name value} [list low $low high $high] {
        if {![Finite $value]} {
            error "overlaps: $name edge \"$value\" is not a number"
        }
    }
    if {$low >= $high} {
        error "overlaps: low edge $low is not below high edge $high"
    }
    if {[llength $segments] == 0} {
        error "overlaps: no segment"
    }
    set index 0
    set before {}
    foreach segment $segments {
        if {[catch {dict size $segment}] || ![dict exists $segment slow] || ![dict exists $segment fast]} {
            error "overlaps: segment $index \"$segment\" needs slow and fast"
        }
        foreach end {slow fast} {
            if {![Finite [dict get $segment $end]]} {
                error "overlaps: segment $index ([Name $segment]) has $end end \"[dict get $segment $end]\""
            }
        }
        if {$before ne "" && [dict get $segment fast] < [dict get $before fast]} {
            error "overlaps: segment $index ([Name $segment]) is out of order, its fast end\
                [dict get $segment fast] MHz lies below [dict get $before fast] MHz of the one before"
        }
        set before $segment
        incr index
    }
    Overlaps $segments $low $high
}

# Lines to print: every overlap as an overlap_mhz figure, each between the
# lines that name the edges and segments it lies between.
proc ::murex::chain::report {result} {
    set segments [dict get $result segments]
    set overlaps [dict get $result overlaps]
    if {[llength $overlaps] != [llength $segments] + 1} {
        error "report: [llength $segments] segments need [expr {[llength $segments] + 1}] overlaps, the result holds [llength $overlaps]"
    }

    set lines [list "chain: [llength $segments] segments, [dict get $result measured] codes measured"]
    lappend lines [format "chain: low edge %.3f MHz" [dict get [lindex $overlaps 0] edge]]
    foreach overlap $overlaps segment $segments {
        lappend lines "overlap_mhz = [Figure [dict get $overlap value]]"
        if {$segment ne ""} {
            lappend lines [format "chain: %s, %.3f (%s) to %.3f MHz (%s)" [Name $segment] \
                [dict get $segment slow] [Period $segment slow] [dict get $segment fast] [Period $segment fast]]
        }
    }
    lappend lines [format "chain: high edge %.3f MHz" [dict get [lindex $overlaps end] edge]]
    return $lines
}

# SPARSE COVER
# The fewest segments whose predicted overlaps are each at least planned,
# chosen from PREDICT, a command prefix called as {*}$PREDICT band coarse fine
# at global level that returns MHz. They are measured with MEASURE, and
# wherever a measured overlap lies under refill a skipped code is inserted
# beside it and measured too. Returns what build returns.
proc ::murex::chain::sparse {measure predict args} {
    variable planned
    variable refill
    set settings [Settings $args]
    set low [dict get $settings -low]
    set high [dict get $settings -high]
    set bands [dict get $settings -bands]
    set last [expr {[dict get $settings -coarse] - 1}]
    set fine [dict get $settings -fine]

    # predicted segments, a dict of {band coarse} to {slow fast}
    set predicted [dict create]
    for {set band 0} {$band < $bands} {incr band} {
        for {set coarse 0} {$coarse <= $last} {incr coarse} {
            set ends {}
            foreach end [list $fine 0] {
                if {[catch {uplevel #0 [list {*}$predict $band $coarse $end]} text] || [Decimal $text] eq "" || $text <= 0} {
                    error "sparse: the prediction of band $band coarse $coarse fine $end is \"$text\", not a frequency"
                }
                lappend ends [Decimal $text]
            }
            dict set predicted [list $band $coarse] $ends
        }
    }

    # START: the lowest band that reaches under low, and in it the segment
    # with the fastest end whose slow end lies planned under low
    set start {}
    for {set band 0} {$band < $bands && $start eq ""} {incr band} {
        foreach coarse [lsort -integer -decreasing [Range $last]] {
            lassign [dict get $predicted [list $band $coarse]] slow fast
            if {$slow <= $low - $planned} {
                set start [list $band $coarse]
            }
        }
    }
    if {$start eq ""} {
        set start [list 0 $last]
    }

    # COVER: from each segment the one that reaches highest while it still
    # overlaps by planned
    set chosen [list $start]
    set current $start
    while {[lindex [dict get $predicted $current] 1] < $high} {
        set reach [lindex [dict get $predicted $current] 1]
        set best {}
        set nearest {}
        dict for {key ends} $predicted {
            lassign $ends slow fast
            if {[lindex $key 0] < [lindex $current 0] || $fast <= $reach} {
                continue
            }
            set overlap [expr {$reach - $slow}]
            if {$overlap >= $planned && ($best eq "" || $fast > [lindex $best 1])} {
                set best [list $key $fast]
            }
            if {$nearest eq "" || $overlap > [lindex $nearest 1]} {
                set nearest [list $key $overlap]
            }
        }
        if {$best ne ""} {
            set current [lindex $best 0]
        } elseif {$nearest ne ""} {
            set current [lindex $nearest 0]
        } else {
            break
        }
        lappend chosen $current
    }

    # MEASURE, and refill every overlap under refill where a code is left.
    # The periods of the ends follow from the order, which the measured fast
    # ends may change, so the order is taken again until it holds.
    set context [dict create measure $measure fine $fine cache {}]
    while 1 {
        set keys [lsort -real -command [list ::murex::chain::ByPredicted $predicted] $chosen]
        for {set pass 0} {$pass < 4} {incr pass} {
            set segments [Ends context $keys]
            set sorted [lsort -real -command [list ::murex::chain::ByFast] $segments]
            if {$sorted eq $segments} {
                break
            }
            set keys [lmap segment $sorted {list [dict get $segment band] [dict get $segment coarse]}]
        }
        set segments [lsort -real -command [list ::murex::chain::ByFast] $segments]
        set overlaps [Overlaps $segments $low $high]
        set added 0
        foreach overlap $overlaps {
            if {[dict get $overlap value] >= $refill} {
                continue
            }
            set key [Refill $overlap $last $chosen $predicted $low $high]
            if {$key ne ""} {
                lappend chosen $key
                set added 1
                break
            }
        }
        if {!$added} {
            break
        }
    }
    dict create segments $segments overlaps $overlaps measured [Codes $context]
}

proc ::murex::chain::ByPredicted {predicted a b} {
    set difference [expr {[lindex [dict get $predicted $a] 1] - [lindex [dict get $predicted $b] 1]}]
    expr {$difference < 0 ? -1 : $difference > 0 ? 1 : 0}
}

proc ::murex::chain::Range {last} {
    set codes {}
    for {set code 0} {$code <= $last} {incr code} {
        lappend codes $code
    }
    return $codes
}

proc ::murex::chain::ByFast {a b} {
    set difference [expr {[dict get $a fast] - [dict get $b fast]}]
    expr {$difference < 0 ? -1 : $difference > 0 ? 1 : 0}
}

# The code to insert for an overlap that measured short: between the two
# codes of a pair in one band, else the slower neighbour of the faster
# segment or the faster neighbour of the slower one. Beyond a chain end it is
# the nearest code outside whose prediction, scaled by what the end segment
# measured against its own, passes the edge by planned, or the farthest one
# when none does. Empty when every such code is already in.
proc ::murex::chain::Refill {overlap last chosen predicted low high} {
    variable planned
    set options {}
    switch -- [dict get $overlap kind] {
        pair {
            set slower [dict get $overlap slower]
            set faster [dict get $overlap faster]
            set bandS [dict get $slower band]
            set codeS [dict get $slower coarse]
            set bandF [dict get $faster band]
            set codeF [dict get $faster coarse]
            if {$bandS == $bandF && $codeS - $codeF >= 2} {
                lappend options [list $bandS [expr {($codeS + $codeF) / 2}]]
            }
            if {$codeF < $last} {
                lappend options [list $bandF [expr {$codeF + 1}]]
            }
            if {$codeS > 0} {
                lappend options [list $bandS [expr {$codeS - 1}]]
            }
        }
        low_end {
            set segment [dict get $overlap segment]
            set band [dict get $segment band]
            set coarse [dict get $segment coarse]
            set scale [expr {[dict get $segment slow] / [lindex [dict get $predicted [list $band $coarse]] 0]}]
            for {set code [expr {$coarse + 1}]} {$code <= $last} {incr code} {
                if {$code == $last || $scale * [lindex [dict get $predicted [list $band $code]] 0] <= $low - $planned} {
                    lappend options [list $band $code]
                    break
                }
            }
        }
        high_end {
            set segment [dict get $overlap segment]
            set band [dict get $segment band]
            set coarse [dict get $segment coarse]
            set scale [expr {[dict get $segment fast] / [lindex [dict get $predicted [list $band $coarse]] 1]}]
            for {set code [expr {$coarse - 1}]} {$code >= 0} {incr code -1} {
                if {$code == 0 || $scale * [lindex [dict get $predicted [list $band $code]] 1] >= $high + $planned} {
                    lappend options [list $band $code]
                    break
                }
            }
        }
    }
    foreach key $options {
        if {$key ni $chosen} {
            return $key
        }
    }
    return ""
}

# OVERLAPS
proc ::murex::chain::Overlaps {segments low high} {
    set first [lindex $segments 0]
    set result [list [dict create kind low_end value [expr {$low - [dict get $first slow]}] \
        edge $low segment $first]]
    foreach slower [lrange $segments 0 end-1] faster [lrange $segments 1 end] {
        lappend result [dict create kind pair \
            value [expr {[dict get $slower fast] - [dict get $faster slow]}] \
            slower $slower faster $faster]
    }
    set final [lindex $segments end]
    lappend result [dict create kind high_end value [expr {[dict get $final fast] - $high}] \
        segment $final edge $high]
    return $result
}

# A value just below zero would print as -0.000, which reads as a pass, so it
# is printed as -0.001 instead.
proc ::murex::chain::Figure {value} {
    set text [format %.3f $value]
    if {$value < 0 && $text >= 0} {
        set text -0.001
    }
    return $text
}

proc ::murex::chain::Name {segment} {
    if {[dict exists $segment band] && [dict exists $segment coarse]} {
        return "band [dict get $segment band] coarse [dict get $segment coarse]"
    }
    return "segment [dict get $segment slow] to [dict get $segment fast] MHz"
}

proc ::murex::chain::Finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}
}

# SETTINGS
proc ::murex::chain::Settings {arguments} {
    set settings [dict create -low 100 -high 150 -bands 3 -coarse 32 -fine 16]
    if {[llength $arguments] % 2 != 0} {
        error "build: options go in pairs, got \"$arguments\""
    }
    foreach {name value} $arguments {
        if {![dict exists $settings $name]} {
            error "build: unknown option \"$name\", expected [join [dict keys $settings] {, }]"
        }
        dict set settings $name $value
    }
    foreach name {-low -high} {
        if {[Decimal [dict get $settings $name]] eq ""} {
            error "build: $name \"[dict get $settings $name]\" is not a number"
        }
        dict set settings $name [Decimal [dict get $settings $name]]
    }
    if {[dict get $settings -low] >= [dict get $settings -high]} {
        error "build: -low [dict get $settings -low] is not below -high [dict get $settings -high]"
    }
    foreach {name least} {-bands 1 -coarse 1 -fine 0} {
        set value [dict get $settings $name]
        if {![regexp {^\d+$} $value] || [scan $value %d] < $least} {
            error "build: $name \"$value\" is not a whole number of at least $least"
        }
        dict set settings $name [scan $value %d]
    }
    return $settings
}

# A decimal number as a double, or an empty string. Tcl's own parsing takes
# 0x10 as hex and 0100 as octal, so the text is matched first and read by scan.
proc ::murex::chain::Decimal {text} {
    set text [string trim $text]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return ""
    }
    set value [scan $text %g]
    if {![Finite $value]} {
        return ""
    }
    return $value
}

# MEASURING
# One code over one period, measured once and kept in the cache of the context.
proc ::murex::chain::Frequency {contextName band coarse fine {period p2}} {
    upvar 1 $contextName context
    set key [list $band $coarse $fine $period]
    if {[dict exists $context cache $key]} {
        return [dict get $context cache $key]
    }
    set code "band $band coarse $coarse fine $fine over [string toupper $period]"
    if {[catch {uplevel #0 [list {*}[dict get $context measure] $band $coarse $fine $period]} text]} {
        error "build: measuring $code failed: $text"
    }
    set value [Decimal $text]
    if {$value eq "" || $value <= 0} {
        error "build: measuring $code gave \"$text\", not a positive frequency in MHz"
    }
    dict set context cache $key $value
    return $value
}

# END is slow (fine code full) or fast (fine code zero).
proc ::murex::chain::End {contextName band coarse end {period p2}} {
    upvar 1 $contextName context
    set fine [expr {$end eq "slow" ? [dict get $context fine] : 0}]
    Frequency context $band $coarse $fine $period
}

# The segments of KEYS ({band coarse}, in chain order) with each end over the
# period that its overlap needs: p1 where the neighbour on that side lies in
# the same band, p2 at the two ends of the chain and where it enters a band,
# because those ends are compared with a fixed edge or a code of another
# band, and p1's offset depends on the code.
proc ::murex::chain::Ends {contextName keys} {
    upvar 1 $contextName context
    set segments {}
    set count [llength $keys]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $keys $index] band coarse
        set below [expr {$index > 0 ? [lindex $keys $index-1 0] : ""}]
        set above [expr {$index < $count - 1 ? [lindex $keys $index+1 0] : ""}]
        set slowPeriod [expr {$below eq $band ? "p1" : "p2"}]
        set fastPeriod [expr {$above eq $band ? "p1" : "p2"}]
        lappend segments [dict create band $band coarse $coarse \
            slow [End context $band $coarse slow $slowPeriod] slow_period $slowPeriod \
            fast [End context $band $coarse fast $fastPeriod] fast_period $fastPeriod]
    }
    return $segments
}

# Codes given to MEASURE, each counted once over either period
proc ::murex::chain::Codes {context} {
    set codes [dict create]
    foreach key [dict keys [dict get $context cache]] {
        dict set codes [lrange $key 0 2] 1
    }
    dict size $codes
}

proc ::murex::chain::Period {segment end} {
    if {[dict exists $segment ${end}_period]} {
        return [string toupper [dict get $segment ${end}_period]]
    }
    return P2
}

# SEARCHES
# Frequency falls as the coarse code grows in a working bank, and the load, so
# 1/f, grows about linearly with it. Both searches therefore keep a bracket of
# a code that meets the test and one that fails it, and try next the code where
# a straight line in 1/f through the two crosses the edge, kept strictly inside
# the bracket. That takes two to four codes where bisection takes five. On a
# bank that is not monotonic they still return a code that meets the test, and
# the walk takes every code after it, so the chain stays valid and any gap
# shows in its overlaps.

# The smallest coarse code whose slow end is at or below LOW, given that LAST
# meets it.
proc ::murex::chain::FirstAtOrBelow {contextName band last low} {
    upvar 1 $contextName context
    if {$last == 0 || [End context $band 0 slow] <= $low} {
        return 0
    }
    set failing 0
    set meeting $last
    while {$meeting - $failing > 1} {
        set next [Between $failing [End context $band $failing slow] \
            $meeting [End context $band $meeting slow] $low ceil]
        if {[End context $band $next slow] <= $low} {
            set meeting $next
        } else {
            set failing $next
        }
    }
    return $meeting
}

# The largest coarse code whose fast end is at or above TOP, given that code
# 0 meets it.
proc ::murex::chain::LastAtOrAbove {contextName band last top} {
    upvar 1 $contextName context
    if {$last == 0 || [End context $band $last fast] >= $top} {
        return $last
    }
    set meeting 0
    set failing $last
    while {$failing - $meeting > 1} {
        set next [Between $meeting [End context $band $meeting fast] \
            $failing [End context $band $failing fast] $top floor]
        if {[End context $band $next fast] >= $top} {
            set meeting $next
        } else {
            set failing $next
        }
    }
    return $meeting
}

# The code strictly between LOWER and UPPER (UPPER - LOWER > 1) where a line
# in 1/f through (LOWER, F_LOWER) and (UPPER, F_UPPER) reaches EDGE, rounded
# by ROUND (ceil or floor).
proc ::murex::chain::Between {lower fLower upper fUpper edge round} {
    set yLower [expr {1.0 / $fLower - 1.0 / $edge}]
    set yUpper [expr {1.0 / $fUpper - 1.0 / $edge}]
    if {$yUpper == $yLower} {
        set code [expr {($lower + $upper) / 2}]
    } else {
        set cross [expr {$lower + ($upper - $lower) * $yLower / ($yLower - $yUpper)}]
        set code [expr {int($round eq "ceil" ? ceil($cross) : floor($cross))}]
    }
    return [expr {min(max($code, $lower + 1), $upper - 1)}]
}

# STOP TIME
# A frequency (MHz) under that of code BAND COARSE FINE, for the stop time of
# its run, from MEASURED, a dict of {band coarse fine} to MHz: 0.9 of the
# fastest code measured that cannot be faster (no higher band, no lower coarse
# or fine code), or 0.7 of a straight line in 1/f through the two nearest
# coarse codes measured in the same band and fine code, whichever is higher.
# START when neither is known.
proc ::murex::chain::floor {measured band coarse fine start} {
    set bound 0.0
    set neighbours {}
    dict for {code f} $measured {
        lassign $code b c k
        if {$b <= $band && $c >= $coarse && $k >= $fine && $f > $bound} {
            set bound $f
        }
        if {$b == $band && $k == $fine && $c != $coarse} {
            lappend neighbours [list [expr {abs($c - $coarse)}] $c $f]
        }
    }
    set floor [expr {$bound > 0 ? 0.9 * $bound : $start}]
    if {[llength $neighbours] >= 2} {
        lassign [lsort -integer -index 0 [lsort -integer -index 1 $neighbours]] first second
        lassign $first distance c1 f1
        lassign $second distance c2 f2
        set inverse [expr {1.0 / $f1 + (1.0 / $f2 - 1.0 / $f1) * ($coarse - $c1) / double($c2 - $c1)}]
        if {$inverse > 0} {
            set floor [expr {max($floor, 0.7 / $inverse)}]
        }
    }
    return $floor
}

package provide murex::chain 0.1
