namespace eval ::murex::netcheck {
    namespace export check

    variable required {w l ad as pd ps}
    variable minimumLength 0.35                 ;# lvt devices, um
    variable minimumWidth 0.42                  ;# lvt devices, um
    variable tolerance 1e-9
}

# Check every sky130 MOS instance of a resolved netlist. Returns one message
# per problem, each naming the file, line and device; an empty list is clean.
proc ::murex::netcheck::check {path} {
    if {![file exists $path]} {
        return [list "$path does not exist"]
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        return [list "$path cannot be read: $message"]
    }

    set errors {}
    set statements [Statements $path $text errors]
    if {[llength $statements] == 0 && [llength $errors] == 0} {
        return [list "$path is empty"]
    }

    # SUBCIRCUIT NESTING
    set open {}
    set devices 0
    foreach {lineno statement} $statements {
        set words [Words $statement]
        set first [string tolower [lindex $words 0]]
        set where "$path:$lineno"
        switch -glob -- $first {
            .subckt {
                if {[llength $words] < 2} {
                    lappend errors "$where: .subckt without a name"
                    continue
                }
                lappend open [lindex $words 1]
            }
            .ends {
                if {[llength $open] == 0} {
                    lappend errors "$where: .ends without a .subckt"
                    continue
                }
                set name [lindex $words 1]
                if {$name ne "" && ![string equal -nocase $name [lindex $open end]]} {
                    lappend errors "$where: .ends $name closes .subckt [lindex $open end]"
                }
                set open [lrange $open 0 end-1]
            }
            x* {
                incr devices [Instance $where [concat $open [lindex $words 0]] $words errors]
            }
            m* {
                if {[lsearch -regexp $words {(?i)^sky130_fd_pr__[np]fet_}] >= 0} {
                    lappend errors "$where: [lindex $words 0]: a sky130 transistor is a subcircuit and needs an X line"
                }
            }
            default {
                if {[regexp {[{}]} $statement]} {
                    lappend errors "$where: unresolved expression in \"$statement\""
                }
            }
        }
    }
    foreach name $open {
        lappend errors "$path: .subckt $name is never closed"
    }
    if {$devices == 0 && [llength $errors] == 0} {
        lappend errors "$path holds no sky130_fd_pr__nfet or __pfet device"
    }
    return $errors
}

# Join continuation lines and drop comments. Returns a flat list of
# first line number and statement text.
proc ::murex::netcheck::Statements {path text errorsName} {
    upvar 1 $errorsName errors
    set statements {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        regsub {;.*$|\s\$\s.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                lappend errors "$path:$lineno: continuation line with nothing to continue"
                continue
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
            continue
        }
        lappend statements $lineno $line
    }
    return $statements
}

# Split a statement into words, keeping a brace group whole and NAME=VALUE
# together even when the = is set off by blanks.
proc ::murex::netcheck::Words {statement} {
    set raw [regexp -all -inline {(?:[^\s{}]|\{[^{}]*\}?|\})+} $statement]
    set words {}
    set count [llength $raw]
    for {set i 0} {$i < $count} {incr i} {
        set word [lindex $raw $i]
        set next [lindex $raw [expr {$i + 1}]]
        if {$word eq "=" && [llength $words] > 0} {
            if {$next ne "" && [string first = $next] < 0} {
                lset words end "[lindex $words end]=$next"
                incr i
            } else {
                lset words end "[lindex $words end]="
            }
            continue
        }
        if {[string index $word 0] eq "=" && [llength $words] > 0} {
            lset words end "[lindex $words end]$word"
            continue
        }
        if {[string index $word end] eq "=" && $next ne "" && [string first = $next] < 0} {
            append word $next
            incr i
        }
        lappend words $word
    }
    return $words
}

proc ::murex::netcheck::Model {word} {
    regexp -nocase {^sky130_fd_pr__[np]fet_} $word
}

proc ::murex::netcheck::Number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Check one X line. Returns 1 when it is a sky130 MOS device, else 0.
proc ::murex::netcheck::Instance {where scope words errorsName} {
    upvar 1 $errorsName errors
    variable required
    variable minimumLength
    variable minimumWidth
    variable tolerance

    set positional {}
    set params [dict create]
    set stray {}
    foreach word [lrange $words 1 end] {
        set equal [string first = $word]
        if {$equal < 0} {
            if {[dict size $params] > 0} {
                lappend stray $word
            }
            lappend positional $word
            continue
        }
        set name [string tolower [string range $word 0 $equal-1]]
        set value [string range $word $equal+1 end]
        if {[dict exists $params $name]} {
            lappend errors "$where: [join $scope /]: $name is given twice"
        }
        dict set params $name $value
    }

    set model [lindex $positional end]
    set device [join $scope /]
    if {![Model $model]} {
        foreach word [lrange $positional 0 end-1] {
            if {[Model $word]} {
                lappend errors "$where: $device: model $word is followed by \"[lindex $positional end]\" and cannot be read"
                return 1
            }
        }
        if {[regexp {[{}]} [join $words]]} {
            lappend errors "$where: $device: unresolved expression in \"[join $words]\""
        }
        return 0
    }
    if {[llength $stray] > 0} {
        lappend errors "$where: $device: \"[join $stray]\" after the parameters cannot be read"
    }

    # PARAMETER VALUES
    set numbers [dict create]
    foreach {name value} $params {
        if {$value eq ""} {
            lappend errors "$where: $device: $name has no value"
        } elseif {[regexp {[{}]} $value]} {
            lappend errors "$where: $device: unresolved expression $name=$value"
        } elseif {![Number $value]} {
            lappend errors "$where: $device: $name=$value is not a plain number in um"
        } else {
            dict set numbers $name [expr {double($value)}]
        }
    }
    foreach name $required {
        if {![dict exists $params $name]} {
            lappend errors "$where: $device: $model has no $name"
        }
    }
    foreach name {ad as pd ps} {
        if {[dict exists $numbers $name] && [dict get $numbers $name] < 0} {
            lappend errors "$where: $device: $name=[dict get $params $name] is negative"
        }
    }

    # LVT MINIMUM SIZES
    if {[string match -nocase *_lvt $model]} {
        if {[dict exists $numbers l] && [dict get $numbers l] < $minimumLength - $tolerance} {
            lappend errors "$where: $device: l=[dict get $params l] is below the lvt minimum of $minimumLength"
        }
        if {[dict exists $numbers w] && [dict get $numbers w] < $minimumWidth - $tolerance} {
            lappend errors "$where: $device: w=[dict get $params w] is below the lvt minimum of $minimumWidth"
        }
    }
    return 1
}

package provide murex::netcheck 0.1
