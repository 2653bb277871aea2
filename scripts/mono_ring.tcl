#!/usr/bin/env tclsh
# Usage: tclsh scripts/mono_ring.tcl NETLIST SEED OUT
# One mismatch sample of the whole ring at tt: the extracted dco of NETLIST
# with the kit's tt_mm models and seed SEED, at fine 0 to 16 of the band and
# coarse code of the tt row of benches/fine.expected, each code over P1 at
# 50 ps. Writes OUT, a line a code and a closing line with the ring's own
# monotonic decision: every period step at least 0.1 of the mean step.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require murex::fine
package require murex::mono
package require murex::ring

if {[llength $argv] != 3} {
    puts stderr "usage: mono_ring.tcl NETLIST SEED OUT"
    exit 2
}
lassign $argv netlist seed out
set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]

# f over P1 (MHz) of one code, with its floor in MHz
proc Measure {band coarse fine floor} {
    set result [::murex::ring::measure 1.2 $band $coarse $fine [expr {$floor * 1e6}] 50e-12 p1]
    if {[dict get $result state] != 1} {
        error "band $band coarse $coarse fine $fine gave state [dict get $result state]"
    }
    set f [dict get $result f1]
    if {![string is double -strict $f] || $f <= 0} {
        error "band $band coarse $coarse fine $fine gave \"$f\", not a frequency"
    }
    return $f
}

if {[catch {
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }
    if {![regexp {^\d+$} $seed]} {
        error "seed \"$seed\" is not a whole number"
    }
    set rows [::murex::fine::readExpected [file join $root benches fine.expected] tt]
    set band [lindex [lsort -integer [dict keys $rows]] 0]
    set row [dict get $rows $band]
    set coarse [dict get $row coarse]

    set folder [file join [file dirname $out] seed$seed]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel ".lib [file join $pdkRoot $pdk libs.tech combined sky130.lib.spice] tt_mm"
    puts $channel ".option seed=$seed\n.temp 27\n.param vdd=1.2"
    close $channel
    set deck [file join $folder ring.cir]
    set channel [open $deck w]
    puts $channel [::murex::ring::deck $root [list ".include $header" ".include [file normalize $netlist]"]]
    close $channel

    # fine 0 and 16 from the row's prediction, the others between them
    ::murex::ring::start $deck [file join $folder ring.log]
    set first [dict create]
    foreach fine {0 16} estimate [list [dict get $row fast] [dict get $row slow]] {
        dict set first $fine [Measure $band $coarse $fine [expr {0.85 * $estimate}]]
    }
    for {set fine 1} {$fine < 16} {incr fine} {
        set fast [dict get $first 0]
        set slow [dict get $first 16]
        set estimate [expr {1.0 / (1.0 / $fast + (1.0 / $slow - 1.0 / $fast) * $fine / 16.0)}]
        dict set first $fine [Measure $band $coarse $fine [expr {0.95 * $estimate}]]
    }
    ::murex::ring::stop
} message]} {
    puts stderr "mono_ring.tcl: seed $seed: $message"
    exit 1
}

# RING DECISION
# The period is the sum of the five stages' rising and falling delays, so
# its steps are judged as the mono bench judges a stage's summed delay.
set periods {}
set lines [list "# seed band coarse fine f1_mhz period_ps"]
for {set fine 0} {$fine <= 16} {incr fine} {
    set f [dict get $first $fine]
    lappend periods [expr {1e-6 / $f}]
    lappend lines [format "%d %d %d %d %.6f %.4f" $seed $band $coarse $fine $f [expr {1e6 / $f}]]
}
set judged [::murex::mono::judge $periods]
lappend lines [format "ring seed %d: monotonic %d, least step %d at %.4f mean steps, mean step %.4f ps" \
    $seed [dict get $judged monotonic] [dict get $judged least] [dict get $judged share] [expr {[dict get $judged mean] * 1e12}]]
set channel [open $out w]
puts $channel [join $lines \n]
close $channel
puts [lindex $lines end]
