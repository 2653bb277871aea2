source [file join [file dirname [info script]] support.tcl]
package require murex::geometry

set landed [::murex::param::read cells/reference.param]  ;# the first cut, the layout the model calls landed
set fixture [::murex::geometry::readModel tests/cases/layout_model.txt]

proc sized {args} {
    set params $::landed
    foreach {name value} $args {
        dict set params $name $value
    }
    return $params
}

proc measured {args} {
    ::murex::geometry::measure $::root [sized {*}$args]
}

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# LANDED COLUMN
# Coarse line: 31 rows of 0.70 less 5 x 0.28 inside the groups, 4 gaps of
# 0.81, 0.13 below and 0.46 above: 24.13 um, less 31 gates of 0.42 = 11.11 um,
# twice for nf_cvar 2 = 22.22 um. Fine line: 15 x 1.22 + 0.42 + 0.26 = 18.98 um
# less 16 gates of 0.42 = 12.26 um. Straps: 31 units x 2 gates = 62. Spine:
# 31 x 0.70 + 24.585 = 46.285 um.
test geometry-landed {the landed column measures as the drawing rules give it} -body {
    set g [measured]
    lmap key {pitch_um coarse_field_um fine_field_um ring_field_um straps spine_um column_width_um column_height_um} {
        format %.3f [dict get $g $key]
    }
} -result {0.700 22.220 12.260 34.480 62.000 46.285 9.240 56.020}

# With the fixture's constants the mean is
# 0.13 x 34.48 + 0.02 x 62 + 0.25 x 46.285 + 8.0 = 4.4824 + 1.24 + 11.57125 + 8.0
# = 25.29365 fF, and each node adds its offset (0, 0.25, 0.5, -1.25, 0.5).
# mon4 is 2.0 + 0.1 x 20.755 um of m3 track + 0.1 x 7.485 um of foot = 4.824 fF.
test geometry-wiring-hand {the wiring of the landed column is the hand sum of its ring poly, straps and spine} -body {
    set wiring [::murex::geometry::wiring $fixture [measured]]
    list [lmap net {n0 n1 n2 n3 n4} {format %.5f [dict get $wiring $net]}] \
        [lmap net {mon0 mon4 out} {format %.4f [dict get $wiring $net]}]
} -result {{25.29365 25.54365 25.79365 24.04365 25.79365} {2.0000 4.8240 4.0000}}

# Signoff reported 3326.9 um2 for the landed dco (GDS box 57.39 x 57.97 um).
# The fitted margins must give it to 0.5 um2.
test geometry-area-landed {the fitted area model gives the landed dco's area to 0.5 um2} -body {
    set model [::murex::geometry::readModel tool/murex/layout_model.txt]
    set area [::murex::geometry::area $model [measured]]
    expr {abs($area - 3326.9) < 0.5 ? "ok" : "off by [format %.2f [expr {$area - 3326.9}]] um2"}
} -result ok

# (57.22 + 0.17) x (57.82 + 0.15) = 3326.8983 um2
test geometry-area-hand {the area is the guard ring outline with the margins} -body {
    format %.4f [::murex::geometry::area $fixture [measured]]
} -result 3326.8983

# WIDER COARSE ROW
test geometry-wider-switch {a wider coarse switch lengthens the pitch, the ring poly, the spine and the column} -body {
    set base [measured]
    set wide [measured w_csw 0.52]
    lmap key {pitch_um ring_field_um spine_um column_height_um coarse_span_um} {
        expr {[dict get $wide $key] > [dict get $base $key]}
    }
} -result {1 1 1 1 1}

# The pitch follows the widest device of a row, whichever it is
test geometry-widest-either-order {switch 0.62 with pull-up 0.52 and the other way round give the same pitch of 0.90} -body {
    set first [measured w_csw 0.62 w_cpu 0.52]
    set second [measured w_csw 0.52 w_cpu 0.62]
    list [format %.3f [dict get $first pitch_um]] [format %.3f [dict get $second pitch_um]] \
        [expr {[dict get $first ring_field_um] == [dict get $second ring_field_um]}] \
        [expr {[dict get $first spine_um] == [dict get $second spine_um]}]
} -result {0.900 0.900 1 1}

# DRAWABLE
# Magic's full DRC on the flattened dco: switch and pull-up 0.600 um draw
# clean, 0.605 um give eight LU.2 marks. The model's reach is 14.995 and
# 15.070 um there.
test geometry-lu2-inside {a coarse row of 0.600 um lies just inside the LU.2 reach} -body {
    set g [measured w_csw 0.600 w_cpu 0.600]
    list [format %.3f [dict get $g coarse_span_um]] [::murex::geometry::drawable $g]
} -result {14.995 {}}

test geometry-lu2-past {a coarse row of 0.605 um lies just past the LU.2 reach} -body {
    ::murex::geometry::drawable [measured w_csw 0.605 w_cpu 0.605]
} -result {LU.2: n-diffusion of the coarse bank lies 15.070 um from the nearest p-tap contact, 0.070 um beyond the 15.0 um reach}

test geometry-psdm {a pull-up narrower than its row is refused on psdm.2} -body {
    ::murex::geometry::drawable [measured w_csw 0.52]
} -result {psdm.2: the coarse pull-ups sit 0.050 um above the row's lowest diffusion, which leaves a psdm neck under 0.38 um beside the foot's p-tap row}

# MODEL FILES
test geometry-model-committed {the committed model reads and names its held-out layout} -body {
    set model [::murex::geometry::readModel tool/murex/layout_model.txt]
    llength [lsearch -all -index 1 [dict get $model layouts] held_out]
} -result 1

test geometry-model-missing {a missing model file fails} -body {
    failure {::murex::geometry::readModel tests/cases/absent_model.txt}
} -result {1 {layout model tests/cases/absent_model.txt does not exist}}

test geometry-model-garbled {a constant that is not a number fails with its line} -body {
    set path [file join $scratch garbled_model.txt]
    writeText $path [string map {"strap_ff = 0.02" "strap_ff = 0.02fF"} [readText tests/cases/layout_model.txt]]
    lindex [failure {::murex::geometry::readModel $path}] 1
} -match glob -result {*garbled_model.txt:5: strap_ff "0.02fF" is not a number}

test geometry-model-truncated {a model file cut short fails} -body {
    set path [file join $scratch truncated_model.txt]
    set text [readText tests/cases/layout_model.txt]
    writeText $path [string range $text 0 [expr {[string first "mon3_ff" $text] - 1}]]
    lindex [failure {::murex::geometry::readModel $path}] 1
} -match glob -result {layout model *truncated_model.txt is cut short: it has no end line}

test geometry-model-lacking {a model file without one of its constants fails} -body {
    set path [file join $scratch lacking_model.txt]
    writeText $path [string map {"out_ff = 4.0\n" ""} [readText tests/cases/layout_model.txt]]
    lindex [failure {::murex::geometry::readModel $path}] 1
} -match glob -result {layout model *lacking_model.txt lacks out_ff}

# BAD PARAMETERS AND LAYOUT FILES
test geometry-size-missing {a parameter set without wn_seg fails} -body {
    failure {::murex::geometry::measure $root [dict remove $landed wn_seg]}
} -result {1 {the parameter set lacks wn_seg}}

test geometry-layout-missing {a missing layout file fails} -body {
    set copy [file join $scratch tree]
    file mkdir [file join $copy layout]
    file copy layout/draw.tcl layout/dco.tcl [file join $copy layout]
    lindex [failure {::murex::geometry::measure $copy $landed}] 1
} -match glob -result {layout file *tree/layout/dcde.tcl does not exist}

test geometry-drawing-error {a drawing error is passed on with the file that raised it} -body {
    failure {measured nf_base 3}
} -result {1 {layout/dcde.tcl cannot draw this parameter set: nf_base (3) must be even, so that both ends of the strip are sources}}

finish
