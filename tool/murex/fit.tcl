# Fit of the characterisation runs: one table of device constants a corner

package require json::write

namespace eval ::murex::fit {
    namespace export read chargeEquivalent leastSquares offState extreme corner coarseUnit write

    variable leastPoints 13                     ;# C(V) points over 0 to vpp, at most 0.1 V apart
    variable biasTolerance 1e-4                 ;# V
    variable offRatio 1000                      ;# least R(0 V gate) / Ron of a switch that turns off

    # ngspice lines that void a run
    variable failures {(?i)^\s*error\M|failed!?|no such (variable|vector|command)|checkvalid|singular matrix|timestep too small|fatal|aborted|simulation interrupted}
}

# Read one corner's log into a dict: corner, drain, size, op, cap, cv.
proc ::murex::fit::read {path} {
    variable failures
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set run [dict create param {} size {} op {} cap {} cv {}]
    set lineno 0
    set ended 0
    foreach line [split $text \n] {
        incr lineno
        set where "$path:$lineno"
        if {[regexp $failures $line]} {
            error "$where: ngspice reports \"[string trim $line]\""
        }
        if {![string match murex* $line]} {
            continue
        }
        if {$ended} {
            error "$where: a value after the end of the run"
        }
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 1]
        set counts {corner 6 drain 3 param 4 size 6 op 4 cap 4 cv 5 end 3}
        if {![dict exists $counts $kind] || [llength $words] != [dict get $counts $kind]} {
            error "$where: cannot parse \"$line\""
        }
        set numbers [switch -- $kind {
            corner {lrange $words 4 5}
            drain {lrange $words 2 2}
            param {lrange $words 3 3}
            size {lrange $words 3 5}
            op - cap {lrange $words 3 3}
            cv {lrange $words 3 4}
            end {list}
        }]
        foreach number $numbers {
            if {![string is double -strict $number] || [string match -nocase *nan* $number]
                || [string match -nocase *inf* $number]} {
                error "$where: \"$number\" is not a number in \"$line\""
            }
        }
        set name [lindex $words 2]
        switch -- $kind {
            corner {
                if {[dict exists $run corner]} {
                    error "$where: a second corner line"
                }
                dict set run corner [dict create name $name process [lindex $words 3] \
                    temp [lindex $words 4] vdd [lindex $words 5]]
            }
            drain {
                dict set run drain $name
            }
            end {
                if {![dict exists $run corner] || $name ne [dict get $run corner name]} {
                    error "$where: the end line names corner $name"
                }
                set ended 1
            }
            cv {
                set tables [dict get $run cv]
                dict lappend tables $name [lrange $words 3 4]
                dict set run cv $tables
            }
            default {
                if {[dict exists $run $kind $name]} {
                    error "$where: $kind $name is given twice"
                }
                dict set run $kind $name [lrange $words 3 end]
            }
        }
    }
    if {![dict exists $run corner]} {
        error "$path holds no corner line, so it is not a murex-tune run"
    }
    if {!$ended} {
        error "$path ends before the run does; the output is truncated"
    }
    return $run
}

# Charge-equivalent capacitance: the integral of C(V) over 0 to vpp divided
# by vpp, by trapezoids over a table of {bias value} pairs.
proc ::murex::fit::chargeEquivalent {table vpp {name table}} {
    variable leastPoints
    variable biasTolerance
    if {[llength $table] < $leastPoints} {
        error "C(V) of $name has [llength $table] points, fewer than $leastPoints"
    }
    set first [lindex $table 0 0]
    set last [lindex $table end 0]
    if {abs($first) > $biasTolerance} {
        error "C(V) of $name starts at $first V, not at 0 V"
    }
    if {abs($last - $vpp) > $biasTolerance} {
        error "C(V) of $name ends at $last V, not at $vpp V"
    }

    # sorted, then evenly spaced, so that a missing point shows as a wide step
    set steps {}
    foreach pair [lrange $table 1 end] previous [lrange $table 0 end-1] {
        set step [expr {[lindex $pair 0] - [lindex $previous 0]}]
        if {$step <= 0} {
            error "C(V) of $name is not sorted by bias: [lindex $pair 0] V follows [lindex $previous 0] V"
        }
        lappend steps $step
    }
    set typical [lindex [lsort -real $steps] [expr {[llength $steps] / 2}]]
    foreach step $steps pair [lrange $table 1 end] previous [lrange $table 0 end-1] {
        if {abs($step - $typical) > $biasTolerance} {
            set span "[format %.6g [lindex $previous 0]] V and [format %.6g [lindex $pair 0]] V"
            if {$step > $typical} {
                error "C(V) of $name has a gap between $span"
            }
            error "C(V) of $name is not evenly spaced between $span"
        }
    }

    set integral 0.0
    foreach pair [lrange $table 1 end] previous [lrange $table 0 end-1] {
        lassign $previous bias0 value0
        lassign $pair bias value
        set integral [expr {$integral + ($bias - $bias0) * ($value + $value0) / 2.0}]
    }
    return [expr {$integral / $vpp}]
}

# Least-squares solution of rows {y x1 x2 ...}: the coefficients of x1 x2 ...
proc ::murex::fit::leastSquares {rows} {
    set columns [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $columns} {
        error "a fit of $columns coefficients needs at least $columns points"
    }
    # normal equations, then Gauss-Jordan with partial pivoting
    set matrix {}
    for {set i 0} {$i < $columns} {incr i} {
        set row {}
        for {set j 0} {$j <= $columns} {incr j} {
            set sum 0.0
            foreach point $rows {
                set xi [lindex $point [expr {$i + 1}]]
                set other [expr {$j < $columns ? [lindex $point [expr {$j + 1}]] : [lindex $point 0]}]
                set sum [expr {$sum + $xi * $other}]
            }
            lappend row $sum
        }
        lappend matrix $row
    }
    for {set i 0} {$i < $columns} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $columns} {incr r} {
            if {abs([lindex $matrix $r $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $r
            }
        }
        set scale 0.0
        foreach value [lindex $matrix $pivot] {
            set scale [expr {max($scale, abs($value))}]
        }
        if {abs([lindex $matrix $pivot $i]) <= 1e-12 * $scale} {
            error "the fit is singular: the sizes do not separate its terms"
        }
        set swap [lindex $matrix $i]
        lset matrix $i [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set head [lindex $matrix $i $i]
        set normal {}
        foreach value [lindex $matrix $i] {
            lappend normal [expr {$value / $head}]
        }
        lset matrix $i $normal
        for {set r 0} {$r < $columns} {incr r} {
            if {$r == $i} {
                continue
            }
            set factor [lindex $matrix $r $i]
            set updated {}
            foreach value [lindex $matrix $r] pivotValue $normal {
                lappend updated [expr {$value - $factor * $pivotValue}]
            }
            lset matrix $r $updated
        }
    }
    set result {}
    foreach row $matrix {
        lappend result [lindex $row end]
    }
    return $result
}

# A switch turns off when its resistance at 0 V gate is at least offRatio
# times its on-resistance at every width.
proc ::murex::fit::offState {onOhms zeroOhms} {
    variable offRatio
    foreach on $onOhms zero $zeroOhms {
        if {$zero < $offRatio * $on} {
            return 0
        }
    }
    return 1
}

# The least or greatest of a dict corner -> value, with its corner. The
# first corner wins a tie.
proc ::murex::fit::extreme {which values} {
    if {$which ni {least greatest}} {
        error "extreme takes least or greatest, not $which"
    }
    if {[dict size $values] == 0} {
        error "no values to pick the $which from"
    }
    set best {}
    dict for {corner value} $values {
        if {$best eq {}
            || ($which eq "least" && $value < [lindex $best 0])
            || ($which eq "greatest" && $value > [lindex $best 0])} {
            set best [list $value $corner]
        }
    }
    return $best
}

proc ::murex::fit::Value {run kind name where} {
    if {![dict exists $run $kind $name]} {
        error "$where holds no $kind value $name; the run is incomplete"
    }
    return [lindex [dict get $run $kind $name] 0]
}

proc ::murex::fit::Positive {value what} {
    if {$value <= 0} {
        error "$what is [format %.4g $value], not positive"
    }
    return $value
}

proc ::murex::fit::Table {run name where} {
    if {![dict exists $run cv $name]} {
        error "$where holds no C(V) of $name; the run is incomplete"
    }
    return [dict get $run cv $name]
}

# Names of one kind with a given prefix, in numeric order of their index.
proc ::murex::fit::Sizes {run prefix} {
    set names {}
    foreach name [dict keys [dict get $run size]] {
        if {[regexp "^${prefix}(\\d+)\$" $name -> index]} {
            lappend names [list $index $name]
        }
    }
    set result {}
    foreach pair [lsort -integer -index 0 $names] {
        lappend result [lindex $pair 1]
    }
    return $result
}

# Every constant of one corner from its parsed run. where names the log.
proc ::murex::fit::corner {run where} {
    set vpp [dict get $run corner vdd]
    set fit [dict create process [dict get $run corner process] \
        temp_c [dict get $run corner temp] vpp $vpp]
    if {[dict size [dict get $run param]] == 0} {
        error "$where holds no sizes of the stage"
    }
    set sizes [dict create]
    dict for {name value} [dict get $run param] {
        dict set sizes $name [lindex $value 0]
    }
    dict set fit params $sizes

    # OXIDE AND OVERLAP
    set rows {}
    foreach name [Sizes $run cox] {
        lassign [dict get $run size $name] w l
        set c [expr {[Positive [Value $run cap $name $where] "capacitance of $name"] * 1e15}]
        lappend rows [list $c [expr {$w * $l}] $w $l 1.0]
    }
    if {[llength $rows] < 5} {
        error "$where holds [llength $rows] oxide sizes; the fit of Cox needs 5 or more"
    }
    set cox [lindex [leastSquares $rows] 0]
    dict set fit cox_ff_per_um2 [Positive $cox "Cox"]
    set rows {}
    foreach name [Sizes $run overlap] {
        lassign [dict get $run size $name] w
        lappend rows [list [expr {[Value $run cap $name $where] * 1e15}] $w 1.0]
    }
    if {[llength $rows] < 2} {
        error "$where holds [llength $rows] overlap sizes; the fit needs 2 or more"
    }
    # both edges were measured together
    dict set fit overlap_ff_per_um [Positive [expr {[lindex [leastSquares $rows] 0] / 2.0}] "overlap capacitance"]

    # DRIVE
    foreach cell {base segment load buffer} {
        set pull_down [Positive [expr {[Value $run op id_${cell}_n $where] * 1e6}] "pull-down current of the $cell"]
        set pull_up [Positive [expr {[Value $run op id_${cell}_p $where] * 1e6}] "pull-up current of the $cell"]
        dict set fit id_${cell}_n_ua $pull_down
        dict set fit id_${cell}_p_ua $pull_up
        dict set fit id_${cell}_ua [expr {($pull_down + $pull_up) / 2.0}]
    }
    dict set fit segment_drive_ratio [expr {[dict get $fit id_segment_ua] / [dict get $fit id_base_ua]}]

    # INVERTER LOADS ON THE SWITCHING PATH
    foreach cell {base segment_on segment_off load buffer} {
        foreach term {in out} {
            set table [Table $run ${cell}_$term $where]
            set value [expr {[chargeEquivalent $table $vpp ${cell}_$term] * 1e15}]
            dict set fit ${cell}_${term}_ff [Positive $value "charge-equivalent ${cell}_$term"]
        }
        foreach side {in out} {
            set table [Table $run ${cell}_miller_$side $where]
            dict set fit ${cell}_miller_${side}_ff [expr {[chargeEquivalent $table $vpp ${cell}_miller_$side] * 1e15}]
        }
    }

    # CROWBAR: mean pull-up and pull-down currents along the switching path
    foreach cell {base segment_on load buffer} {
        foreach side {p n} {
            set table [Table $run ${cell}_crowbar_$side $where]
            set value [expr {[chargeEquivalent $table $vpp ${cell}_crowbar_$side] * 1e6}]
            dict set fit ${cell}_crowbar_${side}_ua [Positive $value "mean crowbar current ${cell}_$side"]
        }
    }

    # VARACTOR UNITS
    set unit [Unit $run fine $cox $vpp $where]
    dict set unit w_um [lindex [dict get $run size fine] 0]
    dict set unit l_um [lindex [dict get $run size fine] 1]
    dict set fit fine $unit

    set rowsOn {}
    set rowsOff {}
    set units {}
    foreach name [Sizes $run coarse] {
        lassign [dict get $run size $name] w l fingers
        set unit [Unit $run $name $cox $vpp $where]
        dict set unit fingers [expr {int($fingers)}]
        lappend units $unit
        lappend rowsOn [list [dict get $unit unit_on_ff] $fingers 1.0]
        lappend rowsOff [list [dict get $unit unit_off_ff] $fingers 1.0]
    }
    if {[llength $units] < 2} {
        error "$where holds [llength $units] coarse finger counts; the fit needs 2 or more"
    }
    lassign [leastSquares $rowsOn] fingerOn fixedOn
    lassign [leastSquares $rowsOff] fingerOff fixedOff
    Positive $fingerOn "coarse on-load per finger"
    Positive $fingerOff "coarse off-load per finger"
    if {$fingerOn <= $fingerOff} {
        error "$where: the coarse on-load per finger is not above the off-load"
    }
    dict set fit coarse [dict create finger_w_um $w l_um $l \
        finger_on_ff $fingerOn finger_off_ff $fingerOff fixed_on_ff $fixedOn fixed_off_ff $fixedOff \
        r [expr {$fingerOn / $fingerOff}] dcu_finger_ff [expr {$fingerOn - $fingerOff}] units $units]

    # SWITCHES
    set drain [Positive [dict get $run drain] "switch drain voltage"]
    foreach {kind model} {lvt nfet_01v8_lvt native nfet_03v3_nvt} {
        set widths {}
        set onOhms {}
        set zeroOhms {}
        set rowsOn {}
        set rowsZero {}
        set rowsCdOn {}
        set rowsCdOff {}
        foreach name [Sizes $run sw_$kind] {
            set tag [string range $name 3 end]
            lassign [dict get $run size $name] w l
            set on [Positive [Value $run op ion_$tag $where] "on current of $name"]
            set zero [Positive [Value $run op izero_$tag $where] "0 V gate current of $name"]
            lappend widths $w
            lappend onOhms [expr {$drain / $on}]
            lappend zeroOhms [expr {$drain / $zero}]
            lappend rowsOn [list [expr {$on / $drain}] $w 1.0]
            lappend rowsZero [list [expr {$zero / $drain}] $w 1.0]
            lappend rowsCdOn [list [expr {[Value $run cap cdon_$tag $where] * 1e15}] $w 1.0]
            lappend rowsCdOff [list [expr {[Value $run cap cdoff_$tag $where] * 1e15}] $w 1.0]
        }
        if {[llength $widths] < 2} {
            error "$where holds [llength $widths] widths of the $model switch; the fit needs 2 or more"
        }
        set switch [dict create l_um $l widths_um $widths ron_ohm $onOhms r0_ohm $zeroOhms]
        set slope [lindex [leastSquares $rowsOn] 0]
        dict set switch ron_ohm_um [expr {1.0 / [Positive $slope "on conductance per width of $model"]}]
        set slope [lindex [leastSquares $rowsZero] 0]
        dict set switch r0_ohm_um [expr {1.0 / [Positive $slope "0 V gate conductance per width of $model"]}]
        dict set switch cd_on_ff_per_um [Positive [lindex [leastSquares $rowsCdOn] 0] "on drain capacitance per width of $model"]
        if {[offState $onOhms $zeroOhms]} {
            dict set switch off_state true
            dict set switch cd_off_ff_per_um [Positive [lindex [leastSquares $rowsCdOff] 0] "off drain capacitance per width of $model"]
        } else {
            dict set switch off_state false
        }
        dict set fit switches $model $switch
    }
    return $fit
}

proc ::murex::fit::Unit {run name cox vpp where} {
    foreach state {on off} {
        set table [Table $run ${name}_$state $where]
        set load($state) [Positive [expr {[chargeEquivalent $table $vpp ${name}_$state] * 1e15}] \
            "charge-equivalent load of ${name}_$state"]
    }
    if {$load(on) <= $load(off)} {
        error "$where: the on-load of $name ([format %.4g $load(on)] fF) is not above its off-load ([format %.4g $load(off)] fF)"
    }
    lassign [dict get $run size $name] w l fingers
    return [dict create unit_on_ff $load(on) unit_off_ff $load(off) r [expr {$load(on) / $load(off)}] \
        dcu_ff [expr {$load(on) - $load(off)}] cox_wl_ff [expr {$cox * $w * $l * $fingers}]]
}

# The on and off loads of a coarse unit of a given finger count, from the fit.
proc ::murex::fit::coarseUnit {fitCorner fingers} {
    set coarse [dict get $fitCorner coarse]
    return [list [expr {[dict get $coarse fixed_on_ff] + $fingers * [dict get $coarse finger_on_ff]}] \
        [expr {[dict get $coarse fixed_off_ff] + $fingers * [dict get $coarse finger_off_ff]}]]
}

# JSON text of a fit dict. Keys named in booleans are written as true/false,
# lists of numbers as arrays, nested dicts as objects.
proc ::murex::fit::Json {value {key {}}} {
    if {$key eq "off_state"} {
        return [expr {$value ? "true" : "false"}]
    }
    if {$key in {process generator limits corner}} {
        return [::json::write string $value]
    }
    if {$key eq "units"} {
        set items {}
        foreach item $value {
            lappend items [Json $item]
        }
        return [::json::write array {*}$items]
    }
    if {[llength $value] == 1 && [string is double -strict $value]} {
        return [format %.6g $value]
    }
    if {$key in {widths_um ron_ohm r0_ohm}} {
        set items {}
        foreach item $value {
            lappend items [Json $item]
        }
        return [::json::write array {*}$items]
    }
    if {[llength $value] % 2} {
        error "cannot write $key as JSON"
    }
    set pairs {}
    dict for {name item} $value {
        lappend pairs $name [Json $item $name]
    }
    return [::json::write object {*}$pairs]
}

# Write path atomically from the dict of corner fits.
proc ::murex::fit::write {path fits limits} {
    set least [dict create]
    set greatest [dict create]
    foreach {label getter} {
        fine_r {fine r}
        coarse_r {coarse r}
        segment_drive_ratio {segment_drive_ratio}
        fine_dcu_ff {fine dcu_ff}
        id_base_ua {id_base_ua}
    } {
        set values [dict create]
        dict for {name fit} $fits {
            dict set values $name [dict get $fit {*}$getter]
        }
        lassign [extreme least $values] value corner
        dict set least $label [dict create value $value corner $corner]
        lassign [extreme greatest $values] value corner
        dict set greatest $label [dict create value $value corner $corner]
    }
    ::json::write indented 1
    ::json::write aligned 0
    set text [::json::write object \
        generator [::json::write string "murex-tune fit"] \
        limits [::json::write string $limits] \
        corners [Json $fits] \
        least [Json $least] \
        greatest [Json $greatest]]
    set channel [open $path.tmp w]
    puts $channel $text
    close $channel
    file rename -force $path.tmp $path
}

package provide murex::fit 0.1
