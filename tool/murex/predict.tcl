# Frequency and supply current of the band DCO from the fitted device
# constants: f = 1 / (2 N t_d), t_d = C_load V_pp / I_D

package require json
package require murex::param

namespace eval ::murex::predict {
    namespace export readFit codes readCodes code corner summary

    variable bands 3
    variable coarseBits 5
    variable fineUnits 16
    variable outLoadFf 100.0                    ;# on out, as every bench of dco has it
    variable target 125.0                       ;# MHz, where the fine bank is judged
    variable ringNets {n0 n1 n2 n3 n4}
    variable monitorNets {mon0 mon1 mon2 mon3 mon4}

    # keys that every corner of fit.json must hold
    variable required {
        vpp temp_c id_base_ua id_segment_ua id_load_ua
        base_in_ff base_out_ff base_miller_in_ff base_miller_out_ff
        segment_on_in_ff segment_on_out_ff segment_on_miller_in_ff segment_on_miller_out_ff
        segment_off_in_ff segment_off_out_ff segment_off_miller_in_ff segment_off_miller_out_ff
        load_in_ff load_out_ff load_miller_in_ff load_miller_out_ff
        buffer_in_ff buffer_out_ff buffer_miller_in_ff buffer_miller_out_ff
        base_crowbar_p_ua base_crowbar_n_ua segment_on_crowbar_p_ua segment_on_crowbar_n_ua
        load_crowbar_p_ua load_crowbar_n_ua buffer_crowbar_p_ua buffer_crowbar_n_ua
        {fine unit_on_ff} {fine unit_off_ff} {fine w_um} {fine l_um}
        {coarse finger_on_ff} {coarse finger_off_ff} {coarse fixed_on_ff} {coarse fixed_off_ff}
        {coarse finger_w_um} {coarse l_um}
    }
}

# fit.json as a dict, with every corner checked for the keys the model needs.
proc ::murex::predict::readFit {path} {
    variable required
    if {![file exists $path]} {
        error "fit file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} fit] || [catch {dict size $fit}]} {
        error "fit file $path is not JSON"
    }
    if {![dict exists $fit corners] || [catch {dict size [dict get $fit corners]} count] || $count == 0} {
        error "fit file $path holds no corners"
    }
    dict for {name entry} [dict get $fit corners] {
        if {[catch {dict get $entry process} process] || ![regexp {^[a-z]+$} $process]} {
            error "fit file $path: corner $name has no process"
        }
        foreach key $required {
            if {[catch {dict exists $entry {*}$key} found] || !$found} {
                error "fit file $path: corner $name has no [join $key .]"
            }
            set value [dict get $entry {*}$key]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "fit file $path: corner $name: [join $key .] is \"$value\", not a number"
            }
        }
        foreach key {vpp id_base_ua id_segment_ua id_load_ua {fine unit_on_ff} {coarse finger_on_ff}} {
            if {[dict get $entry {*}$key] <= 0} {
                error "fit file $path: corner $name: [join $key .] is not positive"
            }
        }
    }
    return $fit
}

# The fit must have been made at the stage's own sizes: every size that
# characterise recorded must equal the parameter file's.
proc ::murex::predict::checkSizes {fitCorner params name} {
    if {![dict exists $fitCorner params] || [catch {dict size [dict get $fitCorner params]} count] || $count == 0} {
        error "corner $name of the fit records no sizes of the stage; characterise and fit again"
    }
    dict for {param fitted} [dict get $fitCorner params] {
        if {![dict exists $params $param]} {
            error "the parameter file sets no $param"
        }
        set drawn [dict get $params $param]
        if {![string is double -strict $fitted] || abs($fitted - $drawn) > 1e-6} {
            error "corner $name of the fit was characterised with $param = $fitted, but the parameter file has $drawn"
        }
    }
    if {![dict exists $params nf_cvar]} {
        error "the parameter file sets no nf_cvar"
    }
    set fingers [dict get $params nf_cvar]
    if {$fingers != int($fingers) || $fingers < 2 || int($fingers) % 2} {
        error "nf_cvar must be an even finger count of 2 or more, not $fingers"
    }
}

# One code as a checked list of band coarse fine.
proc ::murex::predict::code {band coarse fine} {
    variable bands
    variable coarseBits
    variable fineUnits
    foreach {name value top} [list band $band [expr {$bands - 1}] coarse $coarse [expr {(1 << $coarseBits) - 1}] fine $fine $fineUnits] {
        if {![regexp {^[0-9]+$} $value]} {
            error "$name code \"$value\" is not an integer"
        }
        scan $value %d value
        if {$value < 0 || $value > $top} {
            error "$name code \"$value\" is outside 0 to $top"
        }
    }
    return [list [scan $band %d] [scan $coarse %d] [scan $fine %d]]
}

# Every code of the DCO, band by band, coarse and fine codes rising.
proc ::murex::predict::codes {} {
    variable bands
    variable coarseBits
    variable fineUnits
    set all {}
    for {set band 0} {$band < $bands} {incr band} {
        for {set coarse 0} {$coarse < (1 << $coarseBits)} {incr coarse} {
            for {set fine 0} {$fine <= $fineUnits} {incr fine} {
                lappend all [list $band $coarse $fine]
            }
        }
    }
    return $all
}

# A codes file: one code a line as three integers, # comments and blank lines.
proc ::murex::predict::readCodes {path} {
    if {![file exists $path]} {
        error "codes file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        regsub {#.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 3} {
            error "$path:$lineno: a code is three integers (band coarse fine), not \"[string trim $line]\""
        }
        if {[catch {code {*}$words} checked]} {
            error "$path:$lineno: $checked"
        }
        if {$checked in $result} {
            error "$path:$lineno: code [join $checked] is listed twice"
        }
        lappend result $checked
    }
    if {[llength $result] == 0} {
        error "codes file $path holds no code"
    }
    return $result
}

# Wiring in fF of the ring nodes, the monitor nets and out. A uniform value
# goes on the ring nodes only, since the schematic's other nets carry none.
proc ::murex::predict::uniformWiring {fF} {
    variable ringNets
    variable monitorNets
    if {![string is double -strict $fF] || [string match -nocase *n* $fF] || $fF < 0} {
        error "wiring \"$fF\" is not a capacitance of 0 fF or more"
    }
    set wiring [dict create]
    foreach net $ringNets {
        dict set wiring $net [expr {double($fF)}]
    }
    foreach net [concat $monitorNets out] {
        dict set wiring $net 0.0
    }
    return $wiring
}

# Wiring of an extracted netlist, which must hold every ring node, monitor
# net and out.
proc ::murex::predict::extractedWiring {path} {
    variable ringNets
    variable monitorNets
    package require murex::parasitics
    if {[catch {::murex::parasitics::summary $path [concat $ringNets $monitorNets out]} summary]} {
        error "wiring of $path: $summary"
    }
    return [dict get $summary wiring]
}

# Loads (fF) of one ring node in a given band, coarse and fine code, without
# its wiring: a dict of the terms, so that a report can name the largest.
proc ::murex::predict::nodeLoads {fitCorner params band coarse fine} {
    variable coarseBits
    variable fineUnits
    set c [dict filter $fitCorner key *_ff]

    # driving stage's output and next stage's input, each with its coupling
    # to the other side, which swings the other way
    set inverters [expr {[dict get $c base_out_ff] + [dict get $c base_miller_out_ff]
        + [dict get $c base_in_ff] + [dict get $c base_miller_in_ff]}]
    set segments 0.0
    for {set segment 0} {$segment < 2} {incr segment} {
        set state [expr {$segment < $band ? "on" : "off"}]
        foreach term {out miller_out in miller_in} {
            set segments [expr {$segments + [dict get $c segment_${state}_${term}_ff]}]
        }
    }
    set dummy [expr {[dict get $c load_in_ff] + [dict get $c load_miller_in_ff]}]

    set unitFingers [expr {int([dict get $params nf_cvar])}]
    set unitOn [expr {[dict get $fitCorner coarse fixed_on_ff] + $unitFingers * [dict get $fitCorner coarse finger_on_ff]}]
    set unitOff [expr {[dict get $fitCorner coarse fixed_off_ff] + $unitFingers * [dict get $fitCorner coarse finger_off_ff]}]
    set coarseLoad 0.0
    for {set bit 0} {$bit < $coarseBits} {incr bit} {
        set unit [expr {($coarse >> $bit) & 1 ? $unitOn : $unitOff}]
        set coarseLoad [expr {$coarseLoad + (1 << $bit) * $unit}]
    }
    set fineLoad [expr {$fine * [dict get $fitCorner fine unit_on_ff]
        + ($fineUnits - $fine) * [dict get $fitCorner fine unit_off_ff]}]
    return [dict create inverters $inverters segments $segments dummy $dummy \
        coarse $coarseLoad fine $fineLoad]
}

# Mean crowbar current (uA) of one inverter over a rising and a falling edge
proc ::murex::predict::Crowbar {fitCorner cell} {
    return [expr {[dict get $fitCorner ${cell}_crowbar_p_ua] + [dict get $fitCorner ${cell}_crowbar_n_ua]}]
}

proc ::murex::predict::Sum {terms} {
    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value}]
    }
    return $total
}

# f (MHz) and supply current (uA) of one code at one corner, with the terms
# that make them up.
proc ::murex::predict::corner {fitCorner params wiring band coarse fine} {
    variable ringNets
    variable monitorNets
    variable outLoadFf
    set vpp [dict get $fitCorner vpp]
    set drive [expr {[dict get $fitCorner id_base_ua] + $band * [dict get $fitCorner id_segment_ua]}]
    set terms [nodeLoads $fitCorner $params $band $coarse $fine]
    set devices [Sum $terms]

    # a period is the sum of every stage's rising and falling delay
    set period 0.0
    set ringCharge 0.0
    set nodes {}
    foreach net $ringNets {
        set load [expr {$devices + [dict get $wiring $net]}]
        set delay [expr {$load * $vpp / $drive}]  ;# fF V / uA = ns
        set period [expr {$period + 2 * $delay}]
        set ringCharge [expr {$ringCharge + $load * $vpp}]
        lappend nodes $delay
    }
    set f [expr {1e3 / $period}]                        ;# MHz, period in ns

    # charge drawn from vdd in a period (fC), and the crowbar charge of every
    # inverter over the edge at its input
    set c [dict filter $fitCorner key *_ff *_ua]
    set loadOut [expr {[dict get $c load_out_ff] + [dict get $c load_miller_out_ff]}]
    set monitors 0.0
    foreach net $monitorNets {
        set monitors [expr {$monitors + ($loadOut + [dict get $wiring $net]) * $vpp}]
    }
    set bufferIn [expr {[dict get $c buffer_in_ff] + [dict get $c buffer_miller_in_ff]}]
    set outNode [expr {[dict get $c buffer_out_ff] + [dict get $c buffer_miller_out_ff] + $outLoadFf + [dict get $wiring out]}]
    set switched [expr {$ringCharge + $monitors + ($bufferIn + $outNode) * $vpp}]

    # an input edge lasts two delays of the node that drives it
    set stageCrowbar [expr {[Crowbar $c base] + $band * [Crowbar $c segment_on]}]
    set crowbar 0.0
    foreach delay $nodes {
        set crowbar [expr {$crowbar + ($stageCrowbar + [Crowbar $c load]) * 2 * $delay}]  ;# uA ns = fC
    }
    set monitorLoad [expr {$loadOut + $bufferIn + [dict get $wiring [lindex $monitorNets end]]}]
    set monitorDelay [expr {$monitorLoad * $vpp / [dict get $c id_load_ua]}]  ;# ns
    set crowbar [expr {$crowbar + [Crowbar $c buffer] * 2 * $monitorDelay}]

    set current [expr {$f * ($switched + $crowbar) * 1e-3}]  ;# MHz fC = nA, so uA after 1e-3
    return [dict create f_mhz $f idd_ua $current drive_ua $drive loads $terms \
        switched_fc $switched crowbar_fc $crowbar]
}

# Summary of one corner from a dict of code -> {f idd}: the band ends, the
# lowest band that holds the target, band 0's top, the LSB, K and the
# current there. Needs every code of the DCO.
proc ::murex::predict::summary {table} {
    variable bands
    variable coarseBits
    variable fineUnits
    variable target
    set top [expr {(1 << $coarseBits) - 1}]
    foreach code [codes] {
        if {![dict exists $table $code]} {
            error "the summary needs every code, and [join $code] is missing"
        }
    }
    set result [dict create]
    for {set band 0} {$band < $bands} {incr band} {
        dict set result band${band}_fastest_mhz [F $table $band 0 0]
        dict set result band${band}_slowest_mhz [F $table $band $top $fineUnits]
    }

    # lowest band whose range holds the target
    set chosen {}
    for {set band 0} {$band < $bands && $chosen eq ""} {incr band} {
        set chosen [nearTarget $table $band]
    }
    dict set result band0_top_over_target_pct [expr {([F $table 0 0 0] / $target - 1) * 100}]
    if {$chosen eq ""} {
        dict set result target_band none
        return $result
    }
    lassign $chosen band coarse fine
    set lsb [expr {([F $table $band $coarse 0] - [F $table $band $coarse $fineUnits]) / $fineUnits}]
    dict set result target_band $band
    dict set result target_coarse $coarse
    dict set result lsb_mhz $lsb
    if {$coarse < $top} {
        set step [expr {[F $table $band $coarse 0] - [F $table $band [expr {$coarse + 1}] 0]}]
    } else {
        set step [expr {[F $table $band [expr {$coarse - 1}] 0] - [F $table $band $coarse 0]}]
    }
    dict set result k_fine_steps [expr {$step / $lsb}]

    dict set result target_fine $fine
    dict set result target_f_mhz [F $table $band $coarse $fine]
    dict set result target_idd_ua [lindex [dict get $table [list $band $coarse $fine]] 1]
    return $result
}

# In one band, the coarse code whose fine segment holds the target with its
# middle nearest to it, and the fine code nearest the target there: a list of
# band, coarse and fine, or empty when the band does not hold the target.
proc ::murex::predict::nearTarget {table band} {
    variable coarseBits
    variable fineUnits
    variable target
    set top [expr {(1 << $coarseBits) - 1}]
    if {[F $table $band $top $fineUnits] > $target || [F $table $band 0 0] < $target} {
        return {}
    }
    set best {}
    for {set coarse 0} {$coarse <= $top} {incr coarse} {
        set fast [F $table $band $coarse 0]
        set slow [F $table $band $coarse $fineUnits]
        if {$slow <= $target && $target <= $fast} {
            set distance [expr {abs(($fast + $slow) / 2.0 - $target)}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $coarse]
            }
        }
    }
    if {$best eq ""} {
        return {}
    }
    set coarse [lindex $best 1]
    set nearest {}
    for {set fine 0} {$fine <= $fineUnits} {incr fine} {
        set distance [expr {abs([F $table $band $coarse $fine] - $target)}]
        if {$nearest eq "" || $distance < [lindex $nearest 0]} {
            set nearest [list $distance $fine]
        }
    }
    return [list $band $coarse [lindex $nearest 1]]
}

proc ::murex::predict::F {table band coarse fine} {
    return [lindex [dict get $table [list $band $coarse $fine]] 0]
}

package provide murex::predict 0.1
