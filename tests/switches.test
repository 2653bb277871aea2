source [file join [file dirname [info script]] support.tcl]
package require json
package require murex::switches

set fixture tests/cases/switches_fit.json
set corner [dict get [::json::json2dict [readText $fixture]] corners tt]

proc sized {corner offFf} {
    set result [::murex::switches::compare $corner $offFf]
    list [dict get $result lower] \
        [format %.4g [dict get $result nfet_01v8_lvt width_um]] [format %.4g [dict get $result nfet_01v8_lvt ron_ohm]] \
        [format %.4g [dict get $result nfet_03v3_nvt width_um]] [format %.4g [dict get $result nfet_03v3_nvt ron_ohm]]
}

# HAND CASES
# 1 fF off: the lvt switch needs 1 / 0.5 = 2 um, 1000 ohm. The native one,
# which never turns off, is sized by its 1 fF/um at 0 V gate: 1 um, 1500 ohm.
test switches-hand {1 fF off gives 2 um and 1000 ohm for lvt, 1 um and 1500 ohm for the native switch} -body {
    sized $corner 1.0
} -result {nfet_01v8_lvt 2 1000 1 1500}

# 0.75 fF off: lvt 1.5 um, conductance halfway between 0.5 and 1 mS, so
# 1 / 0.75 mS = 1333 ohm. Native 0.75 um, halfway between 0.333 and 0.667 mS,
# so 1 / 0.5 mS = 2000 ohm.
test switches-interpolated {between measured widths the conductance is interpolated} -body {
    sized $corner 0.75
} -result {nfet_01v8_lvt 1.5 1333 0.75 2000}

test switches-lower-swapped {with the native switch made stronger it is the lower, whichever model comes first} -body {
    set strong $corner
    dict set strong switches nfet_03v3_nvt ron_ohm {1800 900 450}
    set reversed [dict create switches [dict create nfet_03v3_nvt [dict get $strong switches nfet_03v3_nvt] \
        nfet_01v8_lvt [dict get $strong switches nfet_01v8_lvt]]]
    list [lindex [sized $strong 1.0] 0] [lindex [sized $reversed 1.0] 0]
} -result {nfet_03v3_nvt nfet_03v3_nvt}

# LEAST WIDTH
# lvt: 0.42 um x 0.5 fF/um = 0.21 fF
test switches-least-width {0.2101 fF keeps the lvt switch at the kit's least width, 0.2099 fF falls under it} -body {
    set narrow $corner
    dict set narrow switches nfet_03v3_nvt cd_on_ff_per_um 0.1
    list [catch {::murex::switches::compare $narrow 0.2101}] [catch {::murex::switches::compare $narrow 0.2099} message] $message
} -result {0 1 {0.21 fF needs a width of 0.42 um, under the kit's least 0.42 um}}

# BAD INPUTS
test switches-off-garbled {an off-capacitance that is not a positive number fails} -body {
    lmap value {x -1 0 nan} {catch {::murex::switches::compare $corner $value}}
} -result {1 1 1 1}

test switches-key-missing {a switch without its measured widths fails} -body {
    set broken $corner
    dict unset broken switches nfet_03v3_nvt widths_um
    ::murex::switches::compare $broken 1.0
} -returnCodes error -result {the fit's switch nfet_03v3_nvt has no widths_um}

test switches-model-missing {a fit without the native switch fails} -body {
    set broken $corner
    dict unset broken switches nfet_03v3_nvt
    ::murex::switches::compare $broken 1.0
} -returnCodes error -result {the fit holds no switch nfet_03v3_nvt}

test switches-command-missing-fit {the command on a missing fit fails} -body {
    set run [runScript bin/murex-tune switches [file join $scratch none.json]]
    list [dict get $run status] [dict get $run err]
} -match glob -result {1 {murex-tune: fit file * does not exist}}
finish
