# Parameter files in SPICE .param form, shared by the netlist and the layout

namespace eval ::murex::param {
    namespace export read resolve stageCopy
}

# Read NAME = VALUE pairs from ".param" lines. A value may be an expression of
# earlier names. Returns a dict of numbers; any line that is neither a comment,
# blank nor a well-formed .param is an error, so a garbled file never half-loads.
proc ::murex::param::read {path} {
    if {![file exists $path]} {
        error "parameter file $path does not exist"
    }
    set fh [open $path r]
    set text [::read $fh]
    close $fh

    set params [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s;.*$} $line {} line
        if {![regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*)$} $line -> name value]} {
            error "$path:$lineno: cannot parse \"$line\""
        }
        set name [string tolower $name]
        if {[dict exists $params $name]} {
            error "$path:$lineno: $name is set twice"
        }
        set value [string trim $value]
        if {[string index $value 0] eq "\{" && [string index $value end] eq "\}"} {
            set value [string range $value 1 end-1]
        }
        if {[catch {evaluate $value $params} number]} {
            error "$path:$lineno: $name: $number"
        }
        dict set params $name $number
    }
    if {[dict size $params] == 0} {
        error "parameter file $path holds no .param line"
    }
    return $params
}

# Evaluate one SPICE expression over the names in params. Only numbers, names
# and arithmetic are accepted, so a stray Tcl command can never run.
proc ::murex::param::evaluate {expression params} {
    if {![regexp {^[-+*/(). ,0-9A-Za-z_eE]+$} $expression]} {
        error "unsupported characters in \"$expression\""
    }
    set names {}
    foreach {match name} [regexp -all -inline {(?:^|[^0-9.A-Za-z_])([A-Za-z_][A-Za-z0-9_]*)} $expression] {
        lappend names $name
    }
    set tclexpr $expression
    set seen {}
    foreach name $names {
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        set lower [string tolower $name]
        if {$lower in {max min abs sqrt pow int round}} {
            continue
        }
        if {![dict exists $params $lower]} {
            error "unknown name $name in \"$expression\""
        }
        regsub -all "\\m${name}\\M" $tclexpr [dict get $params $lower] tclexpr
    }
    if {[catch {expr "double($tclexpr)"} value]} {
        error "cannot evaluate \"$expression\""
    }
    return [format %.10g $value]
}

# Replace every {expression} in a netlist by its value.
proc ::murex::param::resolve {text params} {
    set out {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[string match {[*]*} [string trim $line]]} {
            lappend out $line
            continue
        }
        set comment {}
        if {[regexp -indices {\s;} $line start]} {
            set comment [string range $line [lindex $start 0] end]
            set line [string range $line 0 [expr {[lindex $start 0] - 1}]]
        }
        while {[regexp -indices {\{([^{}]*)\}} $line whole inner]} {
            set expression [string range $line {*}$inner]
            if {[catch {evaluate $expression $params} value]} {
                error "netlist line $lineno: $value"
            }
            set line [string replace $line {*}$whole $value]
        }
        lappend out $line$comment
    }
    return [join $out \n]
}

# The subcircuit TOP of netlist TEXT with every subcircuit below it, each
# renamed NAME_SUFFIX in its .subckt and .ends lines and where it is
# instantiated, in the order of TEXT. A netlist without TOP is an error.
proc ::murex::param::stageCopy {text top suffix} {
    set blocks [dict create]
    set order {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            lappend order $name
            dict set blocks $name {}
        }
        if {$current ne ""} {
            dict lappend blocks $current $line
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set current {}
        }
    }
    if {![dict exists $blocks $top]} {
        error "the netlist has no subcircuit $top"
    }

    # subcircuits below TOP
    set names [list $top]
    set queue [list $top]
    while {[llength $queue]} {
        set name [lindex $queue 0]
        set queue [lrange $queue 1 end]
        foreach line [dict get $blocks $name] {
            if {[regexp -nocase {^[x+]} $line]} {
                set last [lindex [regexp -all -inline {\S+} $line] end]
                if {[dict exists $blocks $last] && $last ni $names} {
                    lappend names $last
                    lappend queue $last
                }
            }
        }
    }

    set lines {}
    foreach name $order {
        if {$name ni $names} {
            continue
        }
        foreach line [dict get $blocks $name] {
            if {[regexp -nocase {^(\.subckt|\.ends)(\s+)(\S+)(.*)$} $line -> keyword space word rest] && $word in $names} {
                set line "$keyword$space${word}_$suffix$rest"
            } elseif {[regexp -nocase {^[x+]} $line]} {
                set last [lindex [regexp -all -inline {\S+} $line] end]
                if {$last in $names} {
                    regsub "\\m[string map {. \\.} $last]\\s*\$" $line "${last}_$suffix" line
                }
            }
            lappend lines $line
        }
        lappend lines ""
    }
    return [join $lines \n]
}

package provide murex::param 0.1
