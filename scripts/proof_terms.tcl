#!/usr/bin/env tclsh
# Usage: tclsh scripts/proof_terms.tcl FIT PROOF CORNER [WIRING_NETLIST]
# Splits the error of a proof run (the output of murex-tune prove) by the
# terms of the model. For f, each term is judged by the step of the period
# that it makes: the coarse bank between coarse 0 and 31 at fine 0, the fine
# bank between fine 0 and 16 at coarse 0, the drive between band 0 and
# band 2 at code 0, and the fixed loads by the period at code 0. For the
# current, the charge per simulated period is set against the predicted
# switched and crowbar charges.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tool]
package require murex::predict

proc fail {message} {
    puts stderr "proof_terms.tcl: $message"
    exit 1
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: proof_terms.tcl FIT PROOF CORNER \[WIRING_NETLIST\]"
    exit 2
}
lassign $argv fitPath proofPath corner wiringPath

# PROOF TABLE
if {![file exists $proofPath]} {
    fail "$proofPath does not exist"
}
set channel [open $proofPath r]
set lines [split [read $channel] \n]
close $channel
set table [dict create]
set lineno 0
foreach line $lines {
    incr lineno
    if {![regexp {^\d} $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 9} {
        fail "$proofPath:$lineno: cannot parse \"$line\""
    }
    foreach word $words {
        if {![string is double -strict $word]} {
            fail "$proofPath:$lineno: \"$word\" is not a number"
        }
    }
    lassign $words band coarse fine fPredicted fSimulated fError iPredicted iSimulated
    dict set table [list $band $coarse $fine] [list $fPredicted $fSimulated $iPredicted $iSimulated]
}

proc row {code} {
    if {![dict exists $::table $code]} {
        fail "the proof holds no code [join $code]"
    }
    return [dict get $::table $code]
}

proc period {code which} {
    set f [lindex [row $code] [expr {$which eq "predicted" ? 0 : 1}]]
    return [expr {1e3 / $f}]
}

proc ratio {simulated predicted} {
    format %.4f [expr {$simulated / $predicted}]
}

if {[dict size $table] == 0} {
    fail "$proofPath holds no code"
}

# SHARES
foreach bar {5 10 20} {
    set within 0
    dict for {code values} $table {
        lassign $values fPredicted fSimulated
        if {abs($fPredicted / $fSimulated - 1) * 100 <= $bar} {
            incr within
        }
    }
    puts [format "within %d%%: %d of %d codes (%.1f%%)" $bar $within [dict size $table] [expr {100.0 * $within / [dict size $table]}]]
}

# PERIOD TERMS
puts "term band simulated_over_predicted"
for {set band 0} {$band < 3} {incr band} {
    foreach {term from to} [list fixed {} "$band 0 0" coarse "$band 0 0" "$band 31 0" fine "$band 0 0" "$band 0 16"] {
        if {$from eq ""} {
            set simulated [period $to simulated]
            set predicted [period $to predicted]
        } else {
            set simulated [expr {[period $to simulated] - [period $from simulated]}]
            set predicted [expr {[period $to predicted] - [period $from predicted]}]
        }
        puts "$term $band [ratio $simulated $predicted]"
    }
}
set simulated [expr {[period {0 0 0} simulated] / [period {2 0 0} simulated]}]
set predicted [expr {[period {0 0 0} predicted] / [period {2 0 0} predicted]}]
puts "drive 0-2 [ratio $simulated $predicted]"

# CHARGE TERMS
set fit [::murex::predict::readFit $fitPath]
if {![dict exists $fit corners $corner]} {
    fail "$fitPath holds no corner $corner"
}
set params [::murex::param::read [file join $root cells dco.param]]
if {$wiringPath eq ""} {
    set wiring [::murex::predict::uniformWiring 0]
} else {
    set wiring [::murex::predict::extractedWiring $wiringPath]
}
puts "code simulated_fc switched_fc crowbar_fc simulated_over_switched"
foreach code {{0 0 0} {0 31 16} {1 0 0} {2 0 0} {2 31 16}} {
    lassign [row $code] fPredicted fSimulated iPredicted iSimulated
    set model [::murex::predict::corner [dict get $fit corners $corner] $params $wiring {*}$code]
    set charge [expr {$iSimulated / $fSimulated * 1e3}]
    puts [format "%s %.1f %.1f %.1f %.4f" [join $code -] $charge [dict get $model switched_fc] \
        [dict get $model crowbar_fc] [expr {$charge / [dict get $model switched_fc]}]]
}
