source [file join [file dirname [info script]] support.tcl]

# Runs make layout on a parameter file into a fresh folder.
proc layoutRun {params name} {
    set gds [file join $::scratch layout-$name]
    set status [catch {exec make -s layout MUREX_PARAMS=$params MUREX_GDS=$gds 2>@1} out]
    list status [expr {$status ? "failed" : "passed"}] \
        gds [llength [glob -nocomplain -directory $gds *.gds]] \
        message [lindex [regexp -all -inline -line {^layout: .*$} $out] 0]
}

# BAD PARAMETER FILES
test layout-garbled {a garbled parameter file stops the layout} -body {
    layoutRun tests/cases/garbled.param garbled
} -result {status failed gds 0 message {layout: tests/cases/garbled.param:3: cannot parse ".param w_fsw 0.84"}}

test layout-incomplete {a parameter file without a size the layout needs is named} -body {
    layoutRun tests/cases/good.param incomplete
} -result {status failed gds 0 message {layout: tests/cases/good.param does not set l_inv}}

test layout-odd-fingers {an odd finger count is refused, not drawn} -body {
    set copy [file join $::scratch odd.param]
    set text [readText cells/dco.param]
    regsub -line {^(\.param\s+nf_base\s*=\s*)\S+} $text {\13} text
    writeText $copy $text
    dict get [layoutRun $copy odd] message
} -match glob -result {layout: nf_base (3*) must be even*}

finish
