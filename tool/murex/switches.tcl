# Bank switch comparison: for one off-capacitance, the on-resistance of the
# lvt and the native nfet at the width that gives it

namespace eval ::murex::switches {
    namespace export compare

    variable models {nfet_01v8_lvt nfet_03v3_nvt}
    variable leastWidth 0.42                    ;# um, both models
}

# Resistance (ohm) at a width from the measured widths, by linear
# interpolation of the conductance, and by its nearest segment outside them.
proc ::murex::switches::resistance {widths ohms width} {
    if {[llength $widths] < 2 || [llength $widths] != [llength $ohms]} {
        error "a switch needs two or more measured widths, each with its resistance"
    }
    set last [expr {[llength $widths] - 2}]
    for {set index 0} {$index < $last && $width > [lindex $widths $index+1]} {incr index} {}
    lassign [lrange $widths $index $index+1] w0 w1
    set g0 [expr {1.0 / [lindex $ohms $index]}]
    set g1 [expr {1.0 / [lindex $ohms $index+1]}]
    set g [expr {$g0 + ($g1 - $g0) * ($width - $w0) / ($w1 - $w0)}]
    if {$g <= 0} {
        error "the conductance at [format %.3g $width] um is not positive"
    }
    return [expr {1.0 / $g}]
}

# Width (um), on-resistance and 0 V gate resistance (ohm) of one model for
# an off-capacitance in fF. A switch without an off state keeps its on
# drain capacitance at 0 V gate, so that is the capacitance it is sized by.
proc ::murex::switches::size {switch offFf} {
    variable leastWidth
    if {[dict get $switch off_state]} {
        set perWidth [dict get $switch cd_off_ff_per_um]
    } else {
        set perWidth [dict get $switch cd_on_ff_per_um]
    }
    set width [expr {$offFf / $perWidth}]
    if {$width < $leastWidth} {
        error [format "%.3g fF needs a width of %.3g um, under the kit's least %.2f um" $offFf $width $leastWidth]
    }
    set widths [dict get $switch widths_um]
    return [dict create width_um $width \
        ron_ohm [resistance $widths [dict get $switch ron_ohm] $width] \
        r0_ohm [resistance $widths [dict get $switch r0_ohm] $width] off_state [dict get $switch off_state]]
}

# Both models at one corner of the fit: a dict model -> size, and lower,
# the model of the lower on-resistance (the first of equal ones).
proc ::murex::switches::compare {fitCorner offFf} {
    variable models
    if {![string is double -strict $offFf] || [string match -nocase *n* $offFf] || $offFf <= 0} {
        error "off-capacitance \"$offFf\" is not a positive number of fF"
    }
    set result [dict create]
    set lower {}
    foreach model $models {
        if {![dict exists $fitCorner switches $model]} {
            error "the fit holds no switch $model"
        }
        set switch [dict get $fitCorner switches $model]
        foreach key {widths_um ron_ohm r0_ohm cd_on_ff_per_um off_state} {
            if {![dict exists $switch $key]} {
                error "the fit's switch $model has no $key"
            }
        }
        if {[dict get $switch off_state] && ![dict exists $switch cd_off_ff_per_um]} {
            error "the fit's switch $model has no cd_off_ff_per_um"
        }
        set sized [size $switch $offFf]
        dict set result $model $sized
        if {$lower eq "" || [dict get $sized ron_ohm] < [dict get $result $lower ron_ohm]} {
            set lower $model
        }
    }
    dict set result lower $lower
    return $result
}

package provide murex::switches 0.1
