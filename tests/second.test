source [file join [file dirname [info script]] support.tcl]
package require json
package require murex::fit

set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set library [file join $pdkRoot $pdk libs.tech combined sky130.lib.spice]


proc netlist {} {
    once netlist makeNetlist
}

# The decks of tests/cases/second are drawn at the reference sizes, the first
# cut of the stage, so the netlist and the fit they are held against are too.
proc makeNetlist {} {
    set out [file join $::scratch second dco.spice]
    set run [runScript scripts/netlist.tcl cells/reference.param cells/dco.spice $out]
    if {[dict get $run status] != 0} {
        error "scripts/netlist.tcl failed: [dict get $run err]"
    }
    return $out
}

# The tt corner of murex-tune fit, after murex-tune characterise.
proc tuned {} {
    once tuned makeFit
}

proc makeFit {} {
    set out [file join $::scratch second tune]
    foreach command [list [list characterise --corner tt --out $out --params cells/reference.param] [list fit $out --corners tt]] {
        set run [runScript bin/murex-tune {*}$command]
        if {[dict get $run status] != 0} {
            error "murex-tune [lindex $command 0] failed: [dict get $run err]"
        }
    }
    dict get [::json::json2dict [readText [file join $out fit.json]]] corners tt
}

# Run tests/cases/second/NAME.sp and return its "second NAME VALUE" lines
# as a dict. The deck must be made for the corner of the fit.
proc deck {name} {
    once deck-$name runDeck $name
}

proc runDeck {name} {
    set folder [file join $::scratch second $name]
    file mkdir $folder
    file copy -force [file join [file dirname $::library] spinit] [file join $folder .spiceinit]
    set text [string map [list @LIBRARY@ $::library @NETLIST@ [netlist] @ROOT@ $::root] \
        [readText tests/cases/second/$name.sp]]
    writeText [file join $folder deck.sp] $text

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > deck.log 2>@1} message]
    cd $here
    set log [readText [file join $folder deck.log]]
    if {$status} {
        error "ngspice failed on $name.sp: [lindex [split [string trim $message] \n] end]"
    }

    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp $::murex::fit::failures $line]} {
            error "$name.sp: ngspice reports \"[string trim $line]\""
        }
        if {[regexp {^second\s+(\S+)\s+(.*)$} [string trim $line] -> key value]} {
            dict set values $key [string trim $value]
        }
    }
    dict for {key value} $values {
        if {$key ne "corner" && ![string is double -strict $value]} {
            error "$name.sp: $key is \"$value\", not a number"
        }
    }

    if {![dict exists $values corner]} {
        error "$name.sp names no corner"
    }
    set fit [tuned]
    lassign [dict get $values corner] process temp vpp
    if {$process ne [dict get $fit process] || $temp != [dict get $fit temp_c] || $vpp != [dict get $fit vpp]} {
        error "$name.sp is made for $process, $temp C, $vpp V, the fit for\
            [dict get $fit process], [dict get $fit temp_c] C, [dict get $fit vpp] V"
    }
    return $values
}

# COMPARISONS
proc femtofarads {coulombs vpp} {
    expr {-$coulombs / $vpp * 1e15}
}

proc figure {value} {
    format %.5g $value
}

# A miss as text, or nothing when the fit lies within tolerance of the
# second simulation.
proc within {what fitted simulated tolerance unit} {
    set share [expr {$fitted / $simulated - 1.0}]
    set text "$what: fit [figure $fitted] $unit, second simulation [figure $simulated] $unit,\
        [format %+.2f [expr {100 * $share}]]%"
    puts $text
    if {abs($share) > $tolerance} {
        return [list "$text, more than [format %g [expr {100 * $tolerance}]]%"]
    }
    return {}
}

proc between {what value least greatest unit} {
    set text "$what: [figure $value] $unit, [figure $least] to [figure $greatest] $unit"
    puts $text
    if {$value < $least || $value > $greatest} {
        return [list "$text, outside"]
    }
    return {}
}

# The deck's copy of a device against the netlist's.
proc sameDevice {deckName deckSubckt netlistSubckt instance} {
    set mine [instanceParams [readText tests/cases/second/$deckName.sp] $deckSubckt $instance]
    set theirs [instanceParams [readText [netlist]] $netlistSubckt $instance]
    set misses {}
    foreach key [lsort [dict keys $theirs]] {
        if {![dict exists $mine $key] || ![near [dict get $mine $key] [dict get $theirs $key]]} {
            lappend misses "$deckName.sp $instance has $key=[expr {[dict exists $mine $key] ? [dict get $mine $key] : "none"}],\
                the netlist's $netlistSubckt $key=[dict get $theirs $key]"
        }
    }
    return $misses
}

# FINE UNIT
test second-fine-unit {fine unit loads against the charge of a full-swing ramp} -body {
    set fit [tuned]
    set run [deck fine]
    set vpp [dict get $fit vpp]
    set misses {}
    foreach state {on off} {
        set ramp [figure [femtofarads [dict get $run ramp_$state] $vpp]]
        lappend misses {*}[within "fine unit_${state}_ff (ramp end $ramp fF)" [dict get $fit fine unit_${state}_ff] \
            [femtofarads [dict get $run settled_$state] $vpp] 0.02 fF]
    }
    set misses
} -result {}

# SEGMENT DRIVE
test second-segment-drive {segment drive as the current it adds to the base inverter} -body {
    set fit [tuned]
    set run [deck drive]
    set misses [concat [sameDevice drive base dcde xmn] [sameDevice drive base dcde xmp]]
    set current [expr {([dict get $run down] + [dict get $run up]) / 2.0 * 1e6}]
    puts "segment drive: pull-down [figure [expr {[dict get $run down] * 1e6}]] uA,\
        pull-up [figure [expr {[dict get $run up] * 1e6}]] uA"
    lappend misses {*}[within id_segment_ua [dict get $fit id_segment_ua] $current 0.10 uA]
} -result {}

# COARSE UNIT
test second-coarse-unit {sixteen coarse fingers against the charge of a full-swing ramp} -body {
    set fit [tuned]
    set run [deck coarse]
    set vpp [dict get $fit vpp]
    set misses {}
    foreach state {on off} value [::murex::fit::coarseUnit $fit 16] {
        set ramp [figure [femtofarads [dict get $run ramp_$state] $vpp]]
        lappend misses {*}[within "coarse 16 fingers $state (ramp end $ramp fF)" $value \
            [femtofarads [dict get $run settled_$state] $vpp] 0.02 fF]
    }
    set misses
} -result {}

test second-coarse-narrow {sixteen 0.42 um fingers swing less charge than one 6.72 um device} -body {
    set fit [tuned]
    set run [deck coarse]
    set vpp [dict get $fit vpp]
    set fingers [expr {[femtofarads [dict get $run settled_on] $vpp] - [femtofarads [dict get $run settled_off] $vpp]}]
    set wide [expr {[femtofarads [dict get $run wide_on] $vpp] - [femtofarads [dict get $run wide_off] $vpp]}]
    lassign [::murex::fit::coarseUnit $fit 16] on off
    set fitted [expr {$on - $off}]
    set simulated [expr {100 * (1 - $fingers / $wide)}]
    set predicted [expr {100 * (1 - $fitted / $wide)}]
    puts "coarse on-minus-off: 16 fingers [figure $fingers] fF, fit [figure $fitted] fF, wide device [figure $wide] fF"
    set misses [between "16 fingers below the wide device" $simulated 10 15 %]
    set text "fit below the wide device [format %.2f $predicted]%, simulation [format %.2f $simulated]%"
    puts $text
    if {abs($predicted - $simulated) > 1.0} {
        lappend misses "$text, more than 1 point apart"
    }
    set misses
} -result {}

# OXIDE
test second-cox {Cox against the cross difference of the model's cgg} -body {
    set fit [tuned]
    set run [deck cox]
    set cross [expr {([dict get $run c22] - [dict get $run c21] - [dict get $run c12] + [dict get $run c11])
        * 1e15 / ((2.0 - 1.0) * (1.5 - 1.0))}]
    within cox_ff_per_um2 [dict get $fit cox_ff_per_um2] $cross 0.01 fF/um2
} -result {}

# INVERTER INPUT
test second-inverter-input {base input and Miller loads against the charge of a switching edge} -body {
    set fit [tuned]
    set run [deck inverter]
    set misses [concat [sameDevice inverter base dcde xmn] [sameDevice inverter base dcde xmp]]
    puts "base_in_ff [figure [dict get $fit base_in_ff]] fF, base_miller_in_ff [figure [dict get $fit base_miller_in_ff]] fF"
    lappend misses {*}[within "base_in_ff + base_miller_in_ff" \
        [expr {[dict get $fit base_in_ff] + [dict get $fit base_miller_in_ff]}] \
        [femtofarads [dict get $run input] [dict get $fit vpp]] 0.03 fF]
} -result {}

test second-segment-off {disabled segment input and output loads against the charge of a switching edge} -body {
    set fit [tuned]
    set run [deck segment_off]
    set vpp [dict get $fit vpp]

    # The output falls while the input rises, so the output source takes
    # charge in and the input source gives it out.
    set misses [within "segment_off_in_ff + segment_off_miller_in_ff" \
        [expr {[dict get $fit segment_off_in_ff] + [dict get $fit segment_off_miller_in_ff]}] \
        [femtofarads [dict get $run input] $vpp] 0.03 fF]
    lappend misses {*}[within "segment_off_out_ff + segment_off_miller_out_ff" \
        [expr {[dict get $fit segment_off_out_ff] + [dict get $fit segment_off_miller_out_ff]}] \
        [femtofarads [expr {-[dict get $run output]}] $vpp] 0.03 fF]
} -result {}

# SWITCHES
proc widthIndex {switch width} {
    set index 0
    foreach w [dict get $switch widths_um] {
        if {[near $w $width]} {
            return $index
        }
        incr index
    }
    error "the fit has no switch of W $width um"
}

test second-switch-ron {switch on-resistance against the decay of 1 pF} -body {
    set fit [tuned]
    set run [deck switch]
    set misses {}
    foreach {kind model} {lvt nfet_01v8_lvt native nfet_03v3_nvt} {
        set switch [dict get $fit switches $model]
        set ron [lindex [dict get $switch ron_ohm] [widthIndex $switch 1.0]]
        set decay [expr {[dict get $run tau_$kind] / 1e-12}]
        lappend misses {*}[between "$model precharge" [dict get $run start_$kind] 0.0495 0.0505 V]
        lappend misses {*}[within "$model ron_ohm at W 1 um" $ron $decay 0.05 ohm]
    }
    set misses
} -result {}

test second-switch-native {the native switch has a 0 V resistance and no off state} -body {
    set fit [tuned]
    set run [deck switch]
    set native [dict get $fit switches nfet_03v3_nvt]
    set lvt [dict get $fit switches nfet_01v8_lvt]
    set misses {}
    foreach key {r0_ohm r0_ohm_um} {
        if {![dict exists $native $key]} {
            lappend misses "nfet_03v3_nvt has no $key"
        }
    }
    foreach {model switch offState} [list nfet_03v3_nvt $native false nfet_01v8_lvt $lvt true] {
        set found [expr {[dict exists $switch off_state] ? [dict get $switch off_state] : "none"}]
        if {$found ne $offState} {
            lappend misses "$model off_state is $found, not $offState"
        }
        if {[dict exists $switch cd_off_ff_per_um] != [string is true $offState]} {
            lappend misses "$model with off_state $found [expr {$offState ? "lacks" : "has"}] cd_off_ff_per_um"
        }
    }
    if {[dict exists $native r0_ohm]} {
        set r0 [lindex [dict get $native r0_ohm] [widthIndex $native 1.0]]
        lappend misses {*}[between "nfet_03v3_nvt r0_ohm at W 1 um" $r0 7.7e3 80e3 ohm]
    }
    lappend misses {*}[between "nfet_03v3_nvt 0 V gate decay of 1 pF" \
        [expr {[dict get $run tau_zero] / 1e-12}] 7.7e3 80e3 ohm]
} -result {}

# SWITCH COMPARISON
# murex-tune switches sized for the off-capacitance of a 1 um lvt switch
# must give that switch the resistance of the 1 pF decay.
test second-switches-command {the switch comparison at 1 um against the decay of 1 pF, and the native switch stated without an off state} -body {
    set fit [tuned]
    set run [deck switch]
    set offFf [dict get $fit switches nfet_01v8_lvt cd_off_ff_per_um]
    set command [runScript bin/murex-tune switches [file join $::scratch second tune fit.json] --corner tt --off-ff $offFf]
    if {[dict get $command status] != 0} {
        error "murex-tune switches failed: [dict get $command err]"
    }
    set misses {}
    if {![regexp -line {^tt nfet_01v8_lvt (\S+) (\S+) } [dict get $command out] -> width ron]} {
        error "murex-tune switches printed no lvt line"
    }
    lappend misses {*}[between "lvt width for its own off-capacitance" $width 0.999 1.001 um]
    lappend misses {*}[within "lvt on-resistance of murex-tune switches at 1 um" $ron \
        [expr {[dict get $run tau_lvt] / 1e-12}] 0.05 ohm]
    if {![regexp -line {^tt: nfet_03v3_nvt has no off state at 1.2 V: \d+ ohm with its gate at 0 V$} [dict get $command out]]} {
        lappend misses "no statement that the native switch has no off state"
    }
    set misses
} -result {}

finish
