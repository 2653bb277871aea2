# Device lines with extracted-style diffusion geometry, inside the kit's
# modelled sizes

namespace eval ::murex::devices {
    namespace export line

    # model: least L, greatest L, least finger W (um)
    variable limits {
        sky130_fd_pr__nfet_01v8_lvt {0.35 {} 0.42}
        sky130_fd_pr__pfet_01v8_lvt {0.35 {} 0.42}
        sky130_fd_pr__nfet_03v3_nvt {0.5 0.908 0.42}
    }
    variable tolerance 1e-9
}

proc ::murex::devices::Number {value} {
    return [format %.6g $value]
}

# Check one model, length and finger width against the kit's models.
proc ::murex::devices::check {model l w} {
    variable limits
    variable tolerance
    if {![dict exists $limits $model]} {
        error "device model $model is not one that murex-tune characterises"
    }
    foreach {name value} [list L $l W $w] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$model: $name \"$value\" is not a positive number"
        }
    }
    lassign [dict get $limits $model] least greatest narrowest
    if {$l < $least - $tolerance} {
        error "$model: L [Number $l] um is below the kit's least modelled length of $least um"
    }
    if {$greatest ne "" && $l > $greatest + $tolerance} {
        error "$model: L [Number $l] um is above the kit's greatest modelled length of $greatest um"
    }
    if {$w < $narrowest - $tolerance} {
        error "$model: W [Number $w] um is below the kit's least modelled width of $narrowest um"
    }
}

# One X line. style is single (one finger, diffusion at both ends), strip
# (nf fingers, sources at both ends, as cells/dco.spice writes the inverters)
# or paired (one finger of a pair that shares its drain). w is a finger's width.
proc ::murex::devices::line {name drain gate source body model w l style params {nf 1}} {
    check $model $l $w
    set end [dict get $params d_end]
    set mid [dict get $params d_mid]
    switch -- $style {
        single {
            set width $w
            set as [expr {$w * $end}]
            set ad $as
            set ps [expr {2 * ($w + $end)}]
            set pd $ps
        }
        strip {
            if {$nf < 2 || $nf % 2} {
                error "$name: a strip needs an even finger count, not $nf"
            }
            set width [expr {$nf * $w}]
            set ad [expr {$w * $nf / 2.0 * $mid}]
            set pd [expr {$nf * ($w + $mid)}]
            set as [expr {$w * (2 * $end + ($nf / 2 - 1) * $mid)}]
            set ps [expr {4 * ($w + $end) + ($nf - 2) * ($w + $mid)}]
        }
        paired {
            set width $w
            set as [expr {$w * $end}]
            set ad [expr {$w * $mid / 2.0}]
            set ps [expr {2 * ($w + $end)}]
            set pd [expr {$w + $mid}]
        }
        default {
            error "$name: unknown device style $style"
        }
    }
    set values {}
    foreach value [list $l $width $as $ad $ps $pd] {
        lappend values [Number $value]
    }
    lassign $values l width as ad ps pd
    return "$name $drain $gate $source $body $model l=$l w=$width\n+ as=$as ad=$ad ps=$ps pd=$pd"
}

package provide murex::devices 0.1
