#!/usr/bin/env tclsh
# Usage: tclsh scripts/scale_wiring.tcl NETLIST CFACTOR RFACTOR OUT
# Writes OUT, the extracted NETLIST with the value of every capacitor line
# (C...) times CFACTOR and of every resistor line (R...) times RFACTOR, for
# the passives crossing. Devices and subcircuit lines are copied unchanged.

if {[llength $argv] != 4} {
    puts stderr "usage: scale_wiring.tcl NETLIST CFACTOR RFACTOR OUT"
    exit 2
}
lassign $argv netlist cFactor rFactor out

proc fail {message} {
    puts stderr "scale_wiring.tcl: $message"
    exit 1
}

foreach {name value} [list CFACTOR $cFactor RFACTOR $rFactor] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$name \"$value\" is not a positive number"
    }
}
if {[catch {open $netlist r} channel]} {
    fail "cannot read $netlist: $channel"
}
set lines [split [read $channel] \n]
close $channel

set result {}
set counts [dict create C 0 R 0]
set lineno 0
foreach line $lines {
    incr lineno
    set kind [string toupper [string index $line 0]]
    if {$kind in {C R}} {
        set fields [regexp -all -inline {\S+} $line]
        set value [lindex $fields 3]
        if {[llength $fields] != 4 || ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            fail "$netlist:$lineno: cannot read the value of \"$line\""
        }
        set factor [expr {$kind eq "C" ? $cFactor : $rFactor}]
        set line [join [lreplace $fields 3 3 [format %.6g [expr {$value * $factor}]]] " "]
        dict incr counts $kind
    }
    lappend result $line
}
if {[dict get $counts C] == 0 && [dict get $counts R] == 0} {
    fail "$netlist holds no capacitor or resistor line"
}
set channel [open $out.tmp w]
puts -nonewline $channel [join $result \n]
close $channel
file rename -force $out.tmp $out
puts "scale_wiring: [dict get $counts C] capacitors times $cFactor, [dict get $counts R] resistors times $rFactor"
