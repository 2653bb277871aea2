#!/usr/bin/env tclsh
# Usage: tclsh scripts/size_sweep.tcl RANKED REFERENCE_PARAMS [COUNT]
# The brute-force counterpart of murex-tune size on the first COUNT (default
# 2) candidates of its ranked output: each candidate's schematic is simulated
# by ngspice at the ten codes below at every corner, one worker and one
# thread, and the time is set against size's own time a candidate.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tool]
package require murex::param
package require murex::size

lassign $argv ranked reference count
if {$ranked eq "" || $reference eq ""} {
    puts stderr "usage: tclsh scripts/size_sweep.tcl RANKED REFERENCE_PARAMS \[COUNT\]"
    exit 2
}
if {$count eq ""} {
    set count 2
}
set out build/size/sweep
file mkdir $out

# the band ends and the first coarse codes of band 0, where 125 MHz lies
set codes [file join $out codes.txt]
set channel [open $codes w]
puts $channel "0 0 0\n0 31 16\n1 0 0\n1 31 16\n2 0 0\n2 31 16\n0 1 0\n0 1 16\n0 2 0\n0 2 16"
close $channel

proc run {args} {
    if {[catch {exec {*}$args 2>@1} message]} {
        puts stderr "size_sweep.tcl: [lindex $args 0] [lindex $args 1] failed: [lindex [split $message \n] end]"
        exit 1
    }
    return $message
}

set referenceSizes [::murex::param::read $reference]
set channel [open $ranked r]
set lines [split [read $channel] \n]
close $channel
set done 0
set total 0
foreach line $lines {
    if {$done >= $count || ![regexp {^\s*(\d+)\s} $line -> rank]} {
        continue
    }
    set grid [dict create]
    foreach {match name value} [regexp -all -inline {([a-z_]+)=([0-9.]+)} $line] {
        dict set grid $name [list $value]
    }
    set sizes [lindex [::murex::size::candidates $grid $referenceSizes] 0]
    set params [file join $out candidate$rank.param]
    set channel [open $params w]
    puts $channel [join [::murex::size::paramLines $reference $sizes [list "* Candidate $rank of $ranked, written by scripts/size_sweep.tcl"]] \n]
    close $channel
    set netlist [file join $out candidate$rank.spice]
    run tclsh scripts/netlist.tcl $params cells/dco.spice $netlist
    set fitDir [file join $out fit$rank]
    foreach corner {tt ss_hot ff_cold} {
        run bin/murex-tune characterise --corner $corner --out $fitDir --params $params
    }
    run bin/murex-tune fit $fitDir

    set start [clock milliseconds]
    foreach corner {tt ss_hot ff_cold} {
        set report [file join $out prove$rank.$corner.txt]
        catch {exec bin/murex-tune prove [file join $fitDir fit.json] --corner $corner --netlist $netlist \
            --params $params --codes $codes --jobs 1 --out [file join $out prove$rank $corner] > $report 2>@1}
        set channel [open $report r]
        set text [read $channel]
        close $channel
        if {![regexp {share within 20%: [0-9.]+% \(10 of 10 codes} $text]} {
            puts stderr "size_sweep.tcl: the proof of candidate $rank at $corner did not finish, see $report"
            exit 1
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set total [expr {$total + $seconds}]
    incr done
    puts [format "candidate %s: 30 codes in %.1f s on one worker" $rank $seconds]
}
if {$done == 0} {
    puts stderr "size_sweep.tcl: $ranked holds no ranked candidate"
    exit 1
}
puts [format "mean %.1f s a candidate over %d candidates" [expr {$total / $done}] $done]
