source [file join [file dirname [info script]] support.tcl]
package require json
package require murex

foreach {name value} {PDK_ROOT /opt/pdk PDK sky130A} {
    if {![info exists ::env($name)]} {
        set ::env($name) $value
    }
}
set corners {tt ss_hot ff_cold}
set runs [file join $scratch runs]

# One run of every corner at the reference sizes, the first cut whose figures
# the reviews and the budget note give, shared by the tests below
set characterised {}
foreach corner $corners {
    set result [runScript bin/murex-tune characterise --corner $corner --out $runs --params cells/reference.param]
    if {[dict get $result status] != 0} {
        puts stderr "characterise $corner failed: [dict get $result err]"
    } else {
        lappend characterised $corner
    }
}
set fitted [runScript bin/murex-tune fit $runs]
set fit {}
if {[dict get $fitted status] == 0} {
    set fit [::json::json2dict [readText [file join $runs fit.json]]]
}
testConstraint runs [expr {[llength $characterised] == 3 && [dict size $fit] > 0}]

# A copy of the tt run with its log changed by a script of string map pairs
# or by a command on its lines; returns the folder holding it.
proc brokenRun {name change} {
    set dir [file join $::scratch broken $name]
    file delete -force $dir
    file mkdir [file join $dir tt]
    set lines [split [readText [file join $::runs tt deck.log]] \n]
    set lines [apply [list lines $change] $lines]
    writeText [file join $dir tt deck.log] [join $lines \n]
    return $dir
}

proc fitBroken {dir} {
    writeText [file join $dir fit.json] "stale"
    set result [runScript bin/murex-tune fit $dir --corners tt]
    dict set result left [file exists [file join $dir fit.json]]
    return $result
}

proc table {values {vpp 1.2}} {
    set rows {}
    set count [llength $values]
    set index 0
    foreach value $values {
        lappend rows [list [expr {$vpp * $index / ($count - 1.0)}] $value]
        incr index
    }
    return $rows
}

proc linearTable {points} {
    set values {}
    for {set index 0} {$index < $points} {incr index} {
        lappend values [expr {1.0 + 1.2 * $index / ($points - 1.0)}]
    }
    return [table $values]
}

# CHARGE-EQUIVALENT INTEGRAL
test fit-integral-linear {C = 1 + V fF over 0 to 1.2 V is 1.6 fF} -body {
    expr {abs([::murex::fit::chargeEquivalent [linearTable 13] 1.2] - 1.6) < 1e-12}
} -result 1

test fit-integral-quadratic {C = V^2 by trapezoids at 0.1 V: 0.48 plus the trapezoid error h^2/12 f'' = 0.001667} -body {
    set values {}
    for {set index 0} {$index <= 12} {incr index} {
        lappend values [expr {(0.1 * $index) ** 2}]
    }
    format %.6f [::murex::fit::chargeEquivalent [table $values] 1.2]
} -result 0.481667

test fit-integral-unsorted {a table not sorted by bias fails} -body {
    set rows [linearTable 13]
    set swapped [lreplace $rows 5 6 [lindex $rows 6] [lindex $rows 5]]
    ::murex::fit::chargeEquivalent $swapped 1.2 fine_on
} -returnCodes error -result "C(V) of fine_on is not sorted by bias: 0.5 V follows 0.6 V"

test fit-integral-gap {a table with a missing point fails where the point is missing} -body {
    set rows [linearTable 25]
    ::murex::fit::chargeEquivalent [lreplace $rows 10 10] 1.2 fine_on
} -returnCodes error -result "C(V) of fine_on has a gap between 0.45 V and 0.55 V"

test fit-integral-few {12 evenly spaced points are one too few} -body {
    ::murex::fit::chargeEquivalent [linearTable 12] 1.2 fine_on
} -returnCodes error -result "C(V) of fine_on has 12 points, fewer than 13"

test fit-integral-start {a table that starts 0.2 mV above 0 V fails, 0.05 mV passes} -body {
    set rows [linearTable 13]
    set late [lreplace $rows 0 0 [list 0.0002 1.0]]
    set near [lreplace $rows 0 0 [list 0.00005 1.0]]
    list [catch {::murex::fit::chargeEquivalent $late 1.2 x} message] $message \
        [catch {::murex::fit::chargeEquivalent $near 1.2 x}]
} -result {1 {C(V) of x starts at 0.0002 V, not at 0 V} 0}

test fit-integral-end {a table that ends 0.2 mV short of vpp fails} -body {
    set rows [linearTable 13]
    ::murex::fit::chargeEquivalent [lreplace $rows end end [list 1.1998 2.2]] 1.2 x
} -returnCodes error -result "C(V) of x ends at 1.1998 V, not at 1.2 V"

test fit-integral-step {a point 0.2 mV off the grid fails, 0.05 mV passes} -body {
    set rows [linearTable 13]
    set off [lreplace $rows 6 6 [list 0.6002 1.6]]
    set near [lreplace $rows 6 6 [list 0.60005 1.6]]
    list [catch {::murex::fit::chargeEquivalent $off 1.2 x} message] $message \
        [catch {::murex::fit::chargeEquivalent $near 1.2 x}]
} -result {1 {C(V) of x has a gap between 0.5 V and 0.6002 V} 0}

# LEAST AND GREATEST OVER CORNERS
test fit-least-both-orders {the least value and its corner, whichever comes first} -body {
    list [::murex::fit::extreme least {tt 2.29 ss_hot 2.34 ff_cold 2.26}] \
        [::murex::fit::extreme least {ff_cold 2.26 ss_hot 2.34 tt 2.29}] \
        [::murex::fit::extreme least {tt 2.26 ss_hot 2.34 ff_cold 2.29}]
} -result {{2.26 ff_cold} {2.26 ff_cold} {2.26 tt}}

test fit-greatest-both-orders {the greatest value and its corner, whichever comes first} -body {
    list [::murex::fit::extreme greatest {tt 178.6 ss_hot 142.9 ff_cold 226.8}] \
        [::murex::fit::extreme greatest {ff_cold 226.8 tt 178.6 ss_hot 142.9}] \
        [::murex::fit::extreme greatest {tt 226.8 ss_hot 142.9 ff_cold 178.6}]
} -result {{226.8 ff_cold} {226.8 ff_cold} {226.8 tt}}

test fit-extreme-empty {nothing to pick from fails} -body {
    ::murex::fit::extreme least {}
} -returnCodes error -result "no values to pick the least from"

test fit-extreme-which {only least and greatest are picked} -body {
    ::murex::fit::extreme worst {tt 1}
} -returnCodes error -result "extreme takes least or greatest, not worst"

test fit-least-in-table {the fit table's least and greatest r are those of its corners} -constraints runs -body {
    set result {}
    foreach {label path} {fine_r {fine r} coarse_r {coarse r}} {
        set values {}
        foreach corner $corners {
            lappend values [dict get $fit corners $corner {*}$path]
        }
        lappend result [expr {[dict get $fit least $label value] == [tcl::mathfunc::min {*}$values]}]
        lappend result [expr {[dict get $fit greatest $label value] == [tcl::mathfunc::max {*}$values]}]
        set corner [dict get $fit least $label corner]
        lappend result [expr {[dict get $fit corners $corner {*}$path] == [dict get $fit least $label value]}]
    }
    set result
} -result {1 1 1 1 1 1}

# SWITCH OFF STATE
test fit-off-state-limit {an off state needs R(0 V) at least 1000 times Ron} -body {
    list [::murex::fit::offState {1000 2000} {999900 2e9}] \
        [::murex::fit::offState {1000 2000} {1000000 2e9}]
} -result {0 1}

test fit-off-state-both-orders {the narrowest margin decides, at either width} -body {
    list [::murex::fit::offState {1000 2000} {1e9 1999000}] \
        [::murex::fit::offState {2000 1000} {1999000 1e9}] \
        [::murex::fit::offState {1000 2000} {1e9 2e9}]
} -result {0 0 1}

# LEAST SQUARES
test fit-least-squares-exact {a plane is recovered from exact points} -body {
    set rows {}
    foreach {x y} {1 1 2 1 1 2 3 2.5} {
        lappend rows [list [expr {2.0 * $x - 0.5 * $y + 3}] $x $y 1.0]
    }
    lmap value [::murex::fit::leastSquares $rows] {format %.9f $value}
} -result {2.000000000 -0.500000000 3.000000000}

test fit-least-squares-singular {sizes that do not separate the terms fail} -body {
    ::murex::fit::leastSquares {{1 1 1} {2 1 1} {3 1 1}}
} -returnCodes error -result "the fit is singular: the sizes do not separate its terms"

# KIT LIMITS OF THE DEVICES
set params [::murex::param::read cells/reference.param]

proc deviceLine {model w l} {
    ::murex::devices::line x d g s b $model $w $l single $::params
}

test fit-lvt-length {an lvt length of 0.34 um fails, 0.35 um passes} -body {
    list [catch {deviceLine sky130_fd_pr__nfet_01v8_lvt 0.42 0.34} message] $message \
        [catch {deviceLine sky130_fd_pr__nfet_01v8_lvt 0.42 0.35}]
} -result {1 {sky130_fd_pr__nfet_01v8_lvt: L 0.34 um is below the kit's least modelled length of 0.35 um} 0}

test fit-lvt-width {an lvt width of 0.41 um fails, 0.42 um passes} -body {
    list [catch {deviceLine sky130_fd_pr__pfet_01v8_lvt 0.41 0.35} message] $message \
        [catch {deviceLine sky130_fd_pr__pfet_01v8_lvt 0.42 0.35}]
} -result {1 {sky130_fd_pr__pfet_01v8_lvt: W 0.41 um is below the kit's least modelled width of 0.42 um} 0}

test fit-pfet-length {the pfet length limit holds as the nfet's} -body {
    deviceLine sky130_fd_pr__pfet_01v8_lvt 0.84 0.3499
} -returnCodes error -result "sky130_fd_pr__pfet_01v8_lvt: L 0.3499 um is below the kit's least modelled length of 0.35 um"

test fit-native-length {the native device is modelled from 0.5 to 0.908 um only} -body {
    set result {}
    foreach l {0.49 0.5 0.908 0.909} {
        lappend result [catch {deviceLine sky130_fd_pr__nfet_03v3_nvt 1.0 $l}]
    }
    set result
} -result {1 0 0 1}

test fit-unknown-model {a model the tool does not characterise fails} -body {
    deviceLine sky130_fd_pr__nfet_01v8 1.0 0.15
} -returnCodes error -result "device model sky130_fd_pr__nfet_01v8 is not one that murex-tune characterises"

test fit-deck-limits {the deck refuses a stage whose inverter or fine varactor is outside the models} -body {
    set library [::murex::characterise::library $::env(PDK_ROOT) $::env(PDK)]
    set corner {name tt process tt vdd 1.2 temp 27}
    set result {}
    foreach {name value} {l_inv 0.34 w_fvar 0.41 l_sw 0.34} {
        set changed [dict replace $params $name $value]
        catch {::murex::characterise::deck $corner $changed $library} message
        lappend result $message
    }
    set result
} -result {{sky130_fd_pr__nfet_01v8_lvt: L 0.34 um is below the kit's least modelled length of 0.35 um} {sky130_fd_pr__nfet_01v8_lvt: W 0.41 um is below the kit's least modelled width of 0.42 um} {sky130_fd_pr__nfet_01v8_lvt: L 0.34 um is below the kit's least modelled length of 0.35 um}}

test fit-deck-params {a missing parameter or an odd finger count fails} -body {
    set library [::murex::characterise::library $::env(PDK_ROOT) $::env(PDK)]
    set corner {name tt process tt vdd 1.2 temp 27}
    list [catch {::murex::characterise::deck $corner [dict remove $params w_fsw] $library} message] $message \
        [catch {::murex::characterise::deck $corner [dict replace $params nf_seg 3] $library} message] $message
} -result {1 {the parameter file sets no w_fsw} 1 {nf_seg must be an even finger count of 2 or more, not 3}}

test fit-geometry-as-drawn {the tool writes the fine varactor, a segment device and a coarse finger as the netlist does} -body {
    set text [readText build/netlist/dco.spice]
    set sized [::murex::param::read cells/dco.param]
    set result {}
    foreach {subckt instance model w l style nf} {
        funit xvar sky130_fd_pr__nfet_01v8_lvt w_fvar l_fvar single 1
        segment xen sky130_fd_pr__nfet_01v8_lvt wn_en l_inv strip nf_seg
        cunit xva sky130_fd_pr__nfet_01v8_lvt w_cvar l_cvar paired 1
    } {
        set fingers [expr {[string is integer $nf] ? $nf : int([dict get $sized $nf])}]
        set line [::murex::devices::line x d g s b $model [dict get $sized $w] [dict get $sized $l] $style $sized $fingers]
        set written [dict create]
        foreach {match name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set written $name $value
        }
        set drawn [instanceParams $text $subckt $instance]
        foreach name {w l as ad ps pd} {
            if {![near [dict get $written $name] [dict get $drawn $name]]} {
                lappend result "$subckt $instance $name: [dict get $written $name] against [dict get $drawn $name]"
            }
        }
    }
    set result
} -result {}

test fit-deck-netcheck {all 53 devices of a characterisation deck carry their diffusion geometry and keep the lvt sizes} -constraints runs -body {
    set problems [::murex::netcheck::check [file join $runs tt deck.sp]]
    set text [readText [file join $runs tt deck.sp]]
    list $problems [regexp -all {(?n)^x\S+ .* sky130_fd_pr__[np]fet_} $text]
} -result {{} 53}

# THE FIT TABLE
test fit-table-keys {every corner holds every constant} -constraints runs -body {
    set missing {}
    foreach corner $corners {
        set entry [dict get $fit corners $corner]
        foreach path {
            cox_ff_per_um2 overlap_ff_per_um id_base_ua id_segment_ua segment_drive_ratio
            base_in_ff base_out_ff segment_on_in_ff segment_on_out_ff segment_off_in_ff segment_off_out_ff
            id_load_ua id_buffer_ua buffer_in_ff buffer_out_ff buffer_miller_in_ff buffer_miller_out_ff
            base_crowbar_p_ua base_crowbar_n_ua segment_on_crowbar_p_ua segment_on_crowbar_n_ua
            load_crowbar_p_ua load_crowbar_n_ua buffer_crowbar_p_ua buffer_crowbar_n_ua
            {fine unit_on_ff} {fine unit_off_ff} {fine r} {fine dcu_ff}
            {coarse finger_on_ff} {coarse finger_off_ff} {coarse r}
            {switches nfet_01v8_lvt ron_ohm_um} {switches nfet_01v8_lvt cd_on_ff_per_um}
            {switches nfet_01v8_lvt cd_off_ff_per_um} {switches nfet_01v8_lvt r0_ohm_um}
            {switches nfet_03v3_nvt ron_ohm_um} {switches nfet_03v3_nvt cd_on_ff_per_um}
            {switches nfet_03v3_nvt r0_ohm_um}
        } {
            if {![dict exists $entry {*}$path]} {
                lappend missing "$corner $path"
            }
        }
        if {[llength [dict get $entry coarse units]] < 2} {
            lappend missing "$corner coarse units"
        }
    }
    set missing
} -result {}

test fit-cox-hand {Cox at tt lies within 5% of eps_ox / toxe = 8.325 fF/um2 for 4.148 nm} -constraints runs -body {
    set hand [expr {3.9 * 8.8541878e-12 / 4.148e-9 * 1e3}]
    set cox [dict get $fit corners tt cox_ff_per_um2]
    set share [expr {$cox / $hand - 1}]
    if {abs($share) > 0.05} {
        error "Cox [format %.3f $cox] fF/um2 against [format %.3f $hand] by hand ([format %+.1f [expr {100 * $share}]]%)"
    }
    format %.2f $hand
} -result 8.33

test fit-overlap-hand {the overlap at tt lies within 5% of the model card's cgso + cf = 0.2393 + 0.0100 fF/um} -constraints runs -body {
    set hand [expr {0.2392894381 + 0.01}]
    set overlap [dict get $fit corners tt overlap_ff_per_um]
    expr {abs($overlap / $hand - 1) < 0.05 ? "ok" : "overlap $overlap fF/um against $hand by hand"}
} -result ok

test fit-fine-step-review {the fine unit's step at tt matches the 0.485 fF of the second review's study within 2%} -constraints runs -body {
    set step [dict get $fit corners tt fine dcu_ff]
    expr {abs($step / 0.485 - 1) < 0.02 ? "ok" : "dC_u $step fF"}
} -result ok

test fit-coarse-linear {a coarse unit is drawn as repeated pairs, so it grows by the finger with no fixed part} -constraints runs -body {
    set coarse [dict get $fit corners tt coarse]
    list [expr {abs([dict get $coarse fixed_on_ff]) < 0.001}] [expr {abs([dict get $coarse fixed_off_ff]) < 0.001}]
} -result {1 1}

# ERRORS
test fit-missing-folder {a run folder that does not exist fails} -body {
    set result [runScript bin/murex-tune fit [file join $scratch nothing]]
    list [dict get $result status] [dict get $result err]
} -result [list 1 "murex-tune: run folder [file join $scratch nothing] does not exist"]

test fit-missing-corner {a corner without its run fails, and no fit.json is left} -constraints runs -body {
    set dir [file join $scratch partial]
    file mkdir $dir
    file copy -force [file join $runs tt] [file join $dir tt]
    writeText [file join $dir fit.json] "stale"
    set result [runScript bin/murex-tune fit $dir]
    list [dict get $result status] [dict get $result err] [file exists [file join $dir fit.json]]
} -result [list 1 "murex-tune: run folder [file join $scratch partial ss_hot] does not exist; run murex-tune characterise --corner ss_hot --out [file join $scratch partial]" 0]

test fit-garbled-number {a garbled value fails with its line, and a stale fit.json is removed} -constraints runs -body {
    set dir [brokenRun garbled {lmap line $lines {regsub {^(murex op id_base_n \d\.\d\d)} $line {\1x}}}]
    set result [fitBroken $dir]
    list [dict get $result status] [string match "*deck.log:*is not a number*" [dict get $result err]] [dict get $result left]
} -result {1 1 0}

test fit-garbled-line {a value line without its value fails} -constraints runs -body {
    set dir [brokenRun short {lmap line $lines {regsub {^(murex op id_segment_p) \S+$} $line {\1}}}]
    set result [fitBroken $dir]
    list [dict get $result status] [string match "*cannot parse \"murex op id_segment_p\"" [dict get $result err]] [dict get $result left]
} -result {1 1 0}

test fit-truncated {a log cut before its end line fails as truncated} -constraints runs -body {
    set dir [brokenRun truncated {lrange $lines 0 [expr {[llength $lines] / 2}]}]
    set result [fitBroken $dir]
    list [dict get $result status] [string match "*ends before the run does; the output is truncated" [dict get $result err]] [dict get $result left]
} -result {1 1 0}

test fit-failed-measure {a measure that ngspice reports as failed voids the run} -constraints runs -body {
    set dir [brokenRun measure {linsert $lines 40 { meas ac cfine find v(gfine_on) at=2e6 failed!}}]
    set result [fitBroken $dir]
    list [dict get $result status] [string match "*deck.log:41: ngspice reports*failed!*" [dict get $result err]] [dict get $result left]
} -result {1 1 0}

test fit-ngspice-error {an ngspice error line voids the run, even with every value present} -constraints runs -body {
    set dir [brokenRun error {linsert $lines 40 {Error: RHS "-imag(i(vfine_on))" invalid}}]
    set result [fitBroken $dir]
    list [dict get $result status] [string match "*ngspice reports \"Error: RHS*" [dict get $result err]] [dict get $result left]
} -result {1 1 0}

test fit-nan {a value of nan fails} -constraints runs -body {
    set dir [brokenRun nan {lmap line $lines {regsub {^(murex cap cox1) \S+$} $line {\1 nan}}}]
    set result [fitBroken $dir]
    list [dict get $result status] [string match "*\"nan\" is not a number*" [dict get $result err]] [dict get $result left]
} -result {1 1 0}

test fit-missing-value {a run without one of its values is incomplete} -constraints runs -body {
    set dir [brokenRun missing {lsearch -all -inline -not -regexp $lines {^murex op id_segment_p }}]
    set result [fitBroken $dir]
    list [dict get $result status] [string match "*holds no op value id_segment_p; the run is incomplete" [dict get $result err]] [dict get $result left]
} -result {1 1 0}

test fit-swapped-states {a unit whose on and off runs are swapped fails} -constraints runs -body {
    set dir [brokenRun swapped {lmap line $lines {string map {fine_on fine_off fine_off fine_on} $line}}]
    set result [fitBroken $dir]
    list [dict get $result status] [string match "*the on-load of fine * is not above its off-load*" [dict get $result err]] [dict get $result left]
} -result {1 1 0}

test fit-negative {a negative capacitance fails} -constraints runs -body {
    set dir [brokenRun negative {lmap line $lines {regsub {^(murex cap cox1) (\S+)$} $line {\1 -\2}}}]
    set result [fitBroken $dir]
    list [dict get $result status] [string match "*capacitance of cox1 is *, not positive" [dict get $result err]] [dict get $result left]
} -result {1 1 0}

test fit-size-counts {the fit needs 5 oxide sizes, 2 overlap widths, 2 coarse finger counts and 2 switch widths} -constraints runs -body {
    set result {}
    foreach {name pattern} {
        cox5 {^murex size cox[6-9] }
        cox4 {^murex size cox[5-9] }
        overlap2 {^murex size overlap3 }
        overlap1 {^murex size overlap[23] }
        coarse1 {^murex size coarse8 }
        switch2 {^murex size sw_native3 }
        switch1 {^murex size sw_native[23] }
    } {
        set dir [brokenRun $name "lsearch -all -inline -not -regexp \$lines {$pattern}"]
        set run [fitBroken $dir]
        lappend result $name [dict get $run status] [regsub {^.*; } [dict get $run err] {}]
    }
    set result
} -result {cox5 0 {} cox4 1 {the fit of Cox needs 5 or more} overlap2 0 {} overlap1 1 {the fit needs 2 or more} coarse1 1 {the fit needs 2 or more} switch2 0 {} switch1 1 {the fit needs 2 or more}}

test fit-wrong-corner {a run of one corner in another corner's folder fails} -constraints runs -body {
    set dir [file join $scratch moved]
    file mkdir $dir
    file copy -force [file join $runs tt] [file join $dir ss_hot]
    set result [runScript bin/murex-tune fit $dir --corners ss_hot]
    list [dict get $result status] [string match "*was run with name tt, but corner ss_hot has ss_hot" [dict get $result err]]
} -result {1 1}

test fit-unknown-corner {characterise of a corner that the limits file does not hold fails} -body {
    set result [runScript bin/murex-tune characterise --corner nocorner --out [file join $scratch unknown]]
    list [dict get $result status] [dict get $result err] [file exists [file join $scratch unknown]]
} -result {1 {murex-tune: unknown corner "nocorner"; the corners are tt, ss_hot, ff_cold} 0}

test fit-nokit {a made-up kit name fails before anything runs} -body {
    set result [runScript bin/murex-tune characterise --corner tt --pdk nokit --out [file join $scratch nokit]]
    list [dict get $result status] [dict get $result err] [file exists [file join $scratch nokit]]
} -result [list 1 "murex-tune: process kit nokit is not under $::env(PDK_ROOT)" 0]

test fit-short-inverter {a parameter file with an lvt length of 0.34 um fails before anything runs} -body {
    set text [regsub {\.param l_inv = 0\.35} [readText cells/dco.param] {.param l_inv = 0.34}]
    writeText [file join $scratch short.param] $text
    set result [runScript bin/murex-tune characterise --corner tt --params [file join $scratch short.param] --out [file join $scratch short]]
    list [dict get $result status] [dict get $result err] [file exists [file join $scratch short]]
} -result {1 {murex-tune: sky130_fd_pr__nfet_01v8_lvt: L 0.34 um is below the kit's least modelled length of 0.35 um} 0}

test fit-limits-missing {a missing limits file fails} -body {
    set result [runScript bin/murex-tune characterise --corner tt --limits tests/cases/fit/absent.toml --out [file join $scratch absent]]
    list [dict get $result status] [dict get $result err]
} -result {1 {murex-tune: limits file tests/cases/fit/absent.toml does not exist}}

test fit-limits-garbled {a limits file that is not TOML fails} -body {
    set result [runScript bin/murex-tune characterise --corner tt --limits tests/cases/fit/garbled.toml --out [file join $scratch garbled]]
    list [dict get $result status] [string match "murex-tune: limits file tests/cases/fit/garbled.toml cannot be read as TOML: *" [dict get $result err]]
} -result {1 1}

test fit-limits-no-corner {a limits file without corners fails} -body {
    set result [runScript bin/murex-tune characterise --corner tt --limits tests/cases/fit/no_corner.toml --out [file join $scratch none]]
    list [dict get $result status] [dict get $result err]
} -result {1 {murex-tune: limits file tests/cases/fit/no_corner.toml holds no [[corner]]}}

test fit-limits-incomplete {a corner without its supply fails} -body {
    set result [runScript bin/murex-tune characterise --corner tt --limits tests/cases/fit/corner_without_vdd.toml --out [file join $scratch none]]
    list [dict get $result status] [dict get $result err]
} -result {1 {murex-tune: limits file tests/cases/fit/corner_without_vdd.toml: a [[corner]] has no vdd}}

# Run the launcher with PATH set to one folder that holds only the named tools.
proc withTools {tools args} {
    set bin [file join $::scratch tools-[join $tools -]]
    file mkdir $bin
    foreach tool $tools {
        # a version manager's python3 is a shim that needs the whole PATH
        set target [lindex [auto_execok $tool] 0]
        if {$tool eq "python3"} {
            set target [exec $target -c {import sys; print(sys.executable)}]
        }
        if {![file exists [file join $bin $tool]]} {
            file link -symbolic [file join $bin $tool] $target
        }
    }
    set saved $::env(PATH)
    set ::env(PATH) $bin
    set result [runScript bin/murex-tune {*}$args]
    set ::env(PATH) $saved
    return $result
}

test fit-no-python {without python3 the corners cannot be read, and the tool says so} -body {
    set result [withTools {} characterise --corner tt --out [file join $scratch nopython]]
    list [dict get $result status] [dict get $result err]
} -result {1 {murex-tune: python3 is not on PATH, and the limits file is read with its tomllib}}

test fit-no-ngspice {without ngspice characterise fails before it writes a run} -body {
    set result [withTools python3 characterise --corner tt --out [file join $scratch nongspice]]
    list [dict get $result status] [dict get $result err] [file exists [file join $scratch nongspice]]
} -result {1 {murex-tune: ngspice is not on PATH} 0}

test fit-help {--help prints the usage and succeeds} -body {
    set run [runScript bin/murex-tune characterise --help]
    list [dict get $run status] [lindex [split [dict get $run out] \n] 0]
} -result {0 {usage: murex-tune COMMAND [OPTIONS]}}

test fit-arguments {missing or unknown arguments fail with a message} -body {
    set result {}
    foreach arguments {
        {characterise --corner tt}
        {characterise --corner tt --out x --speed 2}
        {fit}
        {fit --corners tt}
        {resize}
        {}
    } {
        set run [runScript bin/murex-tune {*}$arguments]
        lappend result [dict get $run status] [lindex [split [dict get $run err] \n] 0]
    }
    set result
} -result {1 {murex-tune: characterise: --out is required} 1 {murex-tune: characterise: unknown option or option without a value in "--corner tt --out x --speed 2"} 1 {murex-tune: fit: the folder of the runs comes first} 1 {murex-tune: fit: the folder of the runs comes first} 1 {murex-tune: unknown command "resize"} 1 {murex-tune: no command}}

finish
