package require murex::netcheck

namespace eval ::murex::bankcheck {
    namespace export check banks

    variable harmless {.param .option .options .temp .title}
}

# Check every bank node below TOP. A bank node joins the drain and source of
# an nfet varactor, and needs exactly one nfet switch to ground and one pfet
# pull-up to power, both gated by the same port of TOP. Returns one message
# per problem, each naming the file, line and device; an empty list is clean.
proc ::murex::bankcheck::check {path {top dcde} {power vdd} {ground vss}} {
    set design [Read $path $top $power $ground]
    set errors [dict get $design errors]
    if {[llength $errors] > 0} {
        return $errors
    }

    set banks [Banks [dict get $design devices] $power $ground]
    if {[dict size $banks] == 0} {
        return [list "$path: no bank node below $top"]
    }
    set devices [dict get $design devices]
    set ports [dict get $design ports]
    dict for {node bank} $banks {
        lappend errors {*}[Judge $path $top $ports $devices $node $bank $power $ground]
    }
    return $errors
}

# The bank nodes below TOP, as a dict from node to a dict of subckt (of the
# first varactor), varactors, switches, pullups, gates (of the varactors),
# controls (the gates of the switches and pull-ups) and strays. Every device
# is named by its instance path. A netlist that cannot be read is an error.
proc ::murex::bankcheck::banks {path {top dcde} {power vdd} {ground vss}} {
    set design [Read $path $top $power $ground]
    if {[llength [dict get $design errors]] > 0} {
        error [join [dict get $design errors] \n]
    }
    set banks [dict create]
    set devices [dict get $design devices]
    dict for {node bank} [Banks $devices $power $ground] {
        set first [lindex $devices [lindex [dict get $bank varactors] 0]]
        set named [dict create subckt [dict get $first parent]]
        foreach role {varactors switches pullups} {
            dict set named $role [lmap index [dict get $bank $role] {
                dict get [lindex $devices $index] path
            }]
        }
        dict set named strays [lmap stray [dict get $bank strays] {
            dict get [lindex $devices [lindex $stray 0]] path
        }]
        dict set named gates [dict get $bank gates]
        dict set named controls [Controls $devices $bank]
        dict set banks $node $named
    }
    return $banks
}

# READING
# Returns a dict of errors, the flat devices below TOP and the ports of TOP.
# A device is a dict of line, path, parent, model, kind (nfet, pfet or other)
# and nets, with every net in lower case.
proc ::murex::bankcheck::Read {path top power ground} {
    set result [dict create errors {} devices {} ports {}]
    if {![file exists $path]} {
        dict set result errors [list "$path does not exist"]
        return $result
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        dict set result errors [list "$path cannot be read: $message"]
        return $result
    }

    set errors {}
    set statements [::murex::netcheck::Statements $path $text errors]
    if {[llength $statements] == 0 && [llength $errors] == 0} {
        dict set result errors [list "$path is empty"]
        return $result
    }
    set library [Parse $path $statements errors]
    set globals [dict get $library globals]
    set subckts [dict get $library subckts]

    # INSTANCES
    foreach instance [dict get $library instances] {
        set where "$path:[dict get $instance line]"
        set name [dict get $instance name]
        set model [dict get $instance model]
        set count [llength [dict get $instance nets]]
        set kind [Kind $model]
        if {$kind in {nfet pfet}} {
            if {$count != 4} {
                lappend errors "$where: $name: $model needs 4 nets, the line gives $count"
            }
        } elseif {$kind eq "other"} {
            continue
        } elseif {![dict exists $subckts $model]} {
            lappend errors "$where: $name: $model is neither a subcircuit of $path nor a sky130_fd_pr device"
        } else {
            set ports [llength [dict get $subckts $model ports]]
            if {$count != $ports} {
                lappend errors "$where: $name: $model has $ports ports, the line gives $count nets"
            }
        }
    }

    # TOP
    set key [string tolower $top]
    if {![dict exists $subckts $key]} {
        lappend errors "$path: no subcircuit $top"
    }
    if {[llength $errors] > 0} {
        dict set result errors $errors
        return $result
    }
    set ports [dict get $subckts $key ports]
    foreach rail [list $power $ground] {
        if {[string tolower $rail] ni [concat $ports $globals]} {
            lappend errors "$path:[dict get $subckts $key line]: $top has no port $rail"
        }
    }

    set devices {}
    set map [dict create]
    foreach port $ports {
        dict set map $port $port
    }
    Flatten $path $subckts $globals $key {} $map {} devices errors
    dict set result errors $errors
    dict set result devices $devices
    dict set result ports $ports
    return $result
}

# Split a statement into words, keeping a brace group whole and NAME=VALUE
# together. Returns an empty list when the braces do not pair up.
proc ::murex::bankcheck::Words {statement} {
    set bare $statement
    while {[regsub -all {\{[^{}]*\}} $bare {} bare]} {}
    if {[regexp {[{}]} $bare]} {
        return {}
    }
    regsub -all {\s*=\s*} $statement = statement
    regexp -all -inline {(?:[^\s{}]|\{[^{}]*\})+} $statement
}

proc ::murex::bankcheck::Kind {model} {
    if {[regexp -nocase {^sky130_fd_pr__([np])fet_} $model -> letter]} {
        return [string tolower $letter]fet
    }
    if {[regexp -nocase {^sky130_fd_pr__} $model]} {
        return other
    }
    return {}
}

# SUBCIRCUITS AND X LINES
# Returns a dict of subckts (name to line, ports and body), globals and
# instances (every X line of the file, for the name checks).
proc ::murex::bankcheck::Parse {path statements errorsName} {
    upvar 1 $errorsName errors
    variable harmless
    set subckts [dict create]
    set globals {}
    set instances {}
    set open {}

    foreach {lineno statement} $statements {
        set where "$path:$lineno"
        set words [Words $statement]
        if {[llength $words] == 0} {
            lappend errors "$where: braces do not pair up in \"$statement\""
            continue
        }
        set first [string tolower [lindex $words 0]]

        switch -glob -- $first {
            .subckt {
                if {$open ne ""} {
                    lappend errors "$where: .subckt inside .subckt $open is not read"
                    continue
                }
                set name [string tolower [lindex $words 1]]
                if {$name eq "" || [regexp {[={}]} $name]} {
                    lappend errors "$where: .subckt without a name"
                    continue
                }
                if {[dict exists $subckts $name]} {
                    lappend errors "$where: .subckt $name is already defined on line [dict get $subckts $name line]"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                        break
                    }
                    if {[regexp {[{}]} $word]} {
                        lappend errors "$where: .subckt $name: cannot read port \"$word\""
                    }
                    lappend ports [string tolower $word]
                }
                set open $name
                dict set subckts $name [dict create line $lineno ports $ports body {}]
            }
            .ends {
                if {$open eq ""} {
                    lappend errors "$where: .ends without a .subckt"
                    continue
                }
                set name [string tolower [lindex $words 1]]
                if {$name ne "" && $name ne $open} {
                    lappend errors "$where: .ends $name closes .subckt $open"
                }
                set open {}
            }
            .global {
                lappend globals {*}[string tolower [lrange $words 1 end]]
            }
            .end {
                break
            }
            x* {
                set instance [Instance $where $lineno $words errors]
                if {$instance eq ""} {
                    continue
                }
                lappend instances $instance
                if {$open ne ""} {
                    set body [dict get $subckts $open body]
                    lappend body $instance
                    dict set subckts $open body $body
                }
            }
            .include - .inc - .lib {
                lappend errors "$where: $first is not followed, so the check needs the whole netlist in one file"
            }
            m* {
                if {[lsearch -regexp $words {(?i)^sky130_fd_pr__[np]fet_}] >= 0} {
                    lappend errors "$where: [lindex $words 0]: a sky130 transistor is a subcircuit and needs an X line"
                } else {
                    lappend errors "$where: cannot read \"$statement\""
                }
            }
            default {
                if {$first ni $harmless} {
                    lappend errors "$where: cannot read \"$statement\""
                }
            }
        }
    }
    if {$open ne ""} {
        lappend errors "$path: .subckt $open is never closed"
    }
    return [dict create subckts $subckts globals $globals instances $instances]
}

# Read one X line into a dict of line, name, model and nets. Returns an empty
# string when the line cannot be read.
proc ::murex::bankcheck::Instance {where lineno words errorsName} {
    upvar 1 $errorsName errors
    set name [lindex $words 0]
    if {[string first = $name] >= 0} {
        lappend errors "$where: cannot read \"[join $words]\""
        return {}
    }
    set positional {}
    set stray {}
    set parameters 0
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            incr parameters
        } elseif {$parameters > 0} {
            lappend stray $word
        } else {
            lappend positional $word
        }
    }
    if {[llength $stray] > 0} {
        lappend errors "$where: $name: \"[join $stray]\" after the parameters cannot be read"
        return {}
    }
    if {[llength $positional] < 2} {
        lappend errors "$where: $name: cannot read \"[join $words]\", an X line needs nets and a subcircuit"
        return {}
    }
    set bad [lsearch -all -inline -regexp $positional {[{}]}]
    if {[llength $bad] > 0} {
        lappend errors "$where: $name: unresolved expression [join $bad] in place of a net"
        return {}
    }
    dict create line $lineno name $name \
        model [string tolower [lindex $positional end]] \
        nets [string tolower [lrange $positional 0 end-1]]
}

# FLATTENING
# Append the devices of one subcircuit to the list in devicesName. MAP takes
# each port to its net outside, and a local net becomes PREFIX/net.
proc ::murex::bankcheck::Flatten {path subckts globals name prefix map stack devicesName errorsName} {
    upvar 1 $devicesName devices $errorsName errors
    lappend stack $name

    foreach instance [dict get $subckts $name body] {
        set instancePath [join [concat $prefix [dict get $instance name]] /]
        set nets {}
        foreach net [dict get $instance nets] {
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } elseif {$net in $globals || [llength $prefix] == 0} {
                lappend nets $net
            } else {
                lappend nets [join [concat $prefix $net] /]
            }
        }

        set model [dict get $instance model]
        set kind [Kind $model]
        if {$kind ne ""} {
            lappend devices [dict create line [dict get $instance line] path $instancePath \
                parent $name model $model kind $kind nets $nets]
            continue
        }
        if {$model in $stack} {
            lappend errors "$path:[dict get $instance line]: $instancePath: $model contains itself"
            continue
        }
        set inner [dict create]
        foreach port [dict get $subckts $model ports] net $nets {
            dict set inner $port $net
        }
        Flatten $path $subckts $globals $model [concat $prefix [dict get $instance name]] \
            $inner $stack devices errors
    }
}

# BANK NODES
# Returns a dict from bank node to a dict of varactors, switches, pullups and
# strays (indices into DEVICES, in netlist order) and gates (the varactor
# gate nets).
proc ::murex::bankcheck::Banks {devices power ground} {
    set power [string tolower $power]
    set ground [string tolower $ground]
    set rails [list $power $ground]

    set banks [dict create]
    set index 0
    foreach device $devices {
        if {[dict get $device kind] eq "nfet"} {
            lassign [dict get $device nets] drain gate source
            if {$drain eq $source && $drain ni $rails && $gate ni $rails} {
                if {![dict exists $banks $drain]} {
                    dict set banks $drain [dict create varactors {} switches {} pullups {} strays {} gates {}]
                }
                dict with banks $drain {
                    lappend varactors $index
                    if {$gate ni $gates} {
                        lappend gates $gate
                    }
                }
            }
        }
        incr index
    }

    # Every other device with a terminal on a bank node is a switch, a
    # pull-up or a stray. A stray is kept with the terminals that put it there.
    set index 0
    foreach device $devices {
        set nets [dict get $device nets]
        lassign $nets drain gate source
        set kind [dict get $device kind]
        set channel [lsort [list $drain $source]]
        set nodes {}
        foreach net $nets {
            if {[dict exists $banks $net] && $net ni $nodes} {
                lappend nodes $net
            }
        }
        foreach node $nodes {
            set role {}
            if {$index in [dict get $banks $node varactors]} {
                set role varactor
            } elseif {$kind in {nfet pfet}} {
                set rail [expr {$kind eq "nfet" ? $ground : $power}]
                if {$channel eq [lsort [list $node $rail]]} {
                    set role [expr {$kind eq "nfet" ? "switches" : "pullups"}]
                    dict with banks $node {
                        lappend $role $index
                    }
                }
            }
            set terminals [Terminals $device $node $role]
            if {[llength $terminals] > 0} {
                dict with banks $node {
                    lappend strays [list $index $terminals]
                }
            }
        }
        incr index
    }
    return $banks
}

# Gate nets of the switches and then the pull-ups of one bank, each once.
proc ::murex::bankcheck::Controls {devices bank} {
    set controls {}
    foreach index [concat [dict get $bank switches] [dict get $bank pullups]] {
        set gate [lindex [dict get [lindex $devices $index] nets] 1]
        if {$gate ni $controls} {
            lappend controls $gate
        }
    }
    return $controls
}

# Messages for one bank node.
proc ::murex::bankcheck::Judge {path top ports devices node bank power ground} {
    set messages {}
    set rails [string tolower [list $power $ground]]
    set varactor [lindex $devices [lindex [dict get $bank varactors] 0]]
    set switches [dict get $bank switches]
    set pullups [dict get $bank pullups]

    # SWITCH AND PULL-UP COUNTS
    foreach role {switches pullups} \
            what [list "nfet switch to $ground" "pfet pull-up to $power"] \
            whats [list "nfet switches to $ground" "pfet pull-ups to $power"] {
        set found [dict get $bank $role]
        if {[llength $found] == 0} {
            lappend messages [Where $path $varactor "bank node $node has no $what"]
        } elseif {[llength $found] > 1} {
            set names [lmap index $found {dict get [lindex $devices $index] path}]
            lappend messages [Where $path [lindex $devices [lindex $found 0]] \
                "bank node $node has [llength $found] $whats: [join $names {, }]"]
        }
    }

    # CONTROL
    set drivers [concat $switches $pullups]
    set controls [Controls $devices $bank]
    if {[llength $controls] > 1} {
        set gates [lmap index $drivers {
            set device [lindex $devices $index]
            string cat [expr {$index in $switches ? "switch" : "pull-up"}] " " \
                [dict get $device path] " on " [lindex [dict get $device nets] 1]
        }]
        lappend messages [Where $path [lindex $devices [lindex $drivers 0]] \
            "bank node $node has its switch and pull-up gated by different nets: [join $gates {, }]"]
    }
    foreach control $controls {
        set first {}
        foreach index $drivers {
            if {[lindex [dict get [lindex $devices $index] nets] 1] eq $control} {
                set first [lindex $devices $index]
                break
            }
        }
        if {$control in $rails} {
            lappend messages [Where $path $first "bank node $node is controlled from the rail $control"]
        } elseif {$control in [dict get $bank gates]} {
            lappend messages [Where $path $first "bank node $node is controlled from $control, the gate net of its varactors"]
        } elseif {$control ni $ports} {
            lappend messages [Where $path $first "bank node $node is controlled from $control, which is not a port of $top"]
        }
    }

    # OTHER CONNECTIONS TO THE NODE
    foreach stray [lsort -integer -index 0 [dict get $bank strays]] {
        lassign $stray index terminals
        set device [lindex $devices $index]
        set terminals [join $terminals " and "]
        if {$index in [dict get $bank varactors]} {
            set text "the varactor also has its $terminals on bank node $node"
        } elseif {$index in $drivers} {
            set text "the [expr {$index in $switches ? "switch" : "pull-up"}] also has its $terminals on bank node $node"
        } else {
            set text "[dict get $device model] has its $terminals on bank node $node\
                and is not one of its varactors, its switch or its pull-up (nets [dict get $device nets])"
        }
        lappend messages [Where $path $device $text]
    }
    return $messages
}

proc ::murex::bankcheck::Where {path device text} {
    return "$path:[dict get $device line]: [dict get $device path]: $text"
}

# Terminals of a device on NODE that its ROLE does not explain: a varactor
# has its drain and source there, a switch or pull-up one end of its channel.
proc ::murex::bankcheck::Terminals {device node role} {
    if {[dict get $device kind] eq "other"} {
        set position 0
        set names {}
        foreach net [dict get $device nets] {
            incr position
            if {$net eq $node} {
                lappend names "terminal $position"
            }
        }
        return $names
    }
    set names {}
    foreach net [dict get $device nets] terminal {drain gate source bulk} {
        if {$net ne $node} {
            continue
        }
        if {$role eq "varactor" && $terminal in {drain source}} {
            continue
        }
        if {$role in {switches pullups} && $terminal in {drain source}} {
            set role {}
            continue
        }
        lappend names $terminal
    }
    return $names
}

package provide murex::bankcheck 0.1
