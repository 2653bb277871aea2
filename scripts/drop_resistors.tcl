#!/usr/bin/env tclsh
# Usage: tclsh scripts/drop_resistors.tcl EXTRACTED OUT ?NETS?
# Writes a copy of an extracted netlist with every resistor shorted, or those
# of the nets whose base name matches the regular expression NETS: the two
# ends of each resistor become one net, named after the piece that is a port
# or else the shorter name. It shows how much of a slowdown the wiring
# resistance carries, against the capacitance alone.

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: drop_resistors.tcl EXTRACTED OUT ?NETS?"
    exit 2
}
lassign $argv inPath outPath pattern
if {$pattern eq ""} {
    set pattern .*
}
set shorted {}
if {![file exists $inPath]} {
    puts stderr "drop_resistors.tcl: extracted netlist $inPath does not exist"
    exit 1
}
set channel [open $inPath r]
set lines [split [read $channel] \n]
close $channel

proc find {net} {
    global parent
    while {[info exists parent($net)] && $parent($net) ne $net} {
        set net $parent($net)
    }
    return $net
}

# PORTS
set ports {}
foreach line $lines {
    if {[string match -nocase .subckt* $line]} {
        set ports [lrange [regexp -all -inline {\S+} $line] 2 end]
        break
    }
}
if {[llength $ports] == 0} {
    puts stderr "drop_resistors.tcl: $inPath holds no .subckt line"
    exit 1
}

# MERGE THE ENDS OF EVERY RESISTOR
set count 0
foreach line $lines {
    if {![regexp {^[Rr]} $line]} {
        continue
    }
    if {![regexp {^[Rr]\S*\s+(\S+)\s+(\S+)\s+[-+0-9.eE]+\s*$} $line -> a b]} {
        puts stderr "drop_resistors.tcl: cannot parse resistor \"$line\""
        exit 1
    }
    regsub {__.*$} $a {} base
    if {![regexp "^($pattern)\$" $base]} {
        continue
    }
    lappend shorted [lindex $line 0]
    incr count
    set ra [find $a]
    set rb [find $b]
    if {$ra eq $rb} {
        continue
    }
    set keep [expr {$rb in $ports || ($ra ni $ports && [string length $rb] < [string length $ra]) ? $rb : $ra}]
    set drop [expr {$keep eq $ra ? $rb : $ra}]
    set parent($drop) $keep
    set parent($keep) $keep
}

set out [open $outPath w]
puts $out "* $inPath with its $count resistors shorted by scripts/drop_resistors.tcl"
if {$count == 0} {
    puts stderr "drop_resistors.tcl: no resistor of $inPath belongs to a net matching $pattern"
    exit 1
}
set shorted [lsort $shorted]
foreach line $lines {
    if {[regexp {^[Rr]} $line] && [lsearch -sorted $shorted [lindex $line 0]] >= 0} {
        continue
    }
    if {[regexp {^[XxCc]} $line]} {
        set words [regexp -all -inline {\S+} $line]
        set mapped {}
        foreach word $words {
            if {[string first = $word] < 0 && [info exists parent($word)]} {
                set word [find $word]
            }
            lappend mapped $word
        }
        set line [join $mapped " "]
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s} $line -> a b] && $a eq $b} {
            continue
        }
    }
    puts $out $line
}
close $out
puts "shorted $count resistors"
