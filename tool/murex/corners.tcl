# Corners of the specification, read from its TOML limits file

package require json

namespace eval ::murex::corners {
    namespace export read find specs
}

# The entries of one array of tables of a limits file. tcllib has no TOML
# reader, so Python's tomllib turns the file into JSON.
proc ::murex::corners::Entries {path table} {
    if {![file exists $path]} {
        error "limits file $path does not exist"
    }
    set python [auto_execok python3]
    if {$python eq ""} {
        error "python3 is not on PATH, and the limits file is read with its tomllib"
    }
    set script {
import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    print(json.dumps(tomllib.load(handle).get(sys.argv[2], [])))
}
    if {[catch {exec {*}$python -c $script $path $table 2>@1} text]} {
        regsub {\n?child process exited abnormally$} [string trim $text] {} text
        set last [lindex [split [string trim $text] \n] end]
        error "limits file $path cannot be read as TOML: $last"
    }
    return [::json::json2dict $text]
}

proc ::murex::corners::read {path} {
    set corners {}
    set seen {}
    foreach entry [Entries $path corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "limits file $path: a \[\[corner\]\] has no $key"
            }
        }
        set name [dict get $entry name]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "limits file $path: corner name \"$name\" is not a plain word"
        }
        if {$name in $seen} {
            error "limits file $path: corner $name is given twice"
        }
        lappend seen $name
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $entry $key]]} {
                error "limits file $path: corner $name: $key is not a number"
            }
        }
        if {[dict get $entry vdd] <= 0} {
            error "limits file $path: corner $name: vdd must be positive"
        }
        lappend corners [dict create name $name process [dict get $entry process] \
            vdd [dict get $entry vdd] temp [dict get $entry temp]]
    }
    if {[llength $corners] == 0} {
        error "limits file $path holds no \[\[corner\]\]"
    }
    return $corners
}

proc ::murex::corners::find {corners name} {
    set names {}
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
        lappend names [dict get $corner name]
    }
    error "unknown corner \"$name\"; the corners are [join $names {, }]"
}

# The [[spec]] rows of a limits file, each a dict with name and its bounds.
proc ::murex::corners::specs {path} {
    set specs {}
    foreach entry [Entries $path spec] {
        if {![dict exists $entry name]} {
            error "limits file $path: a \[\[spec\]\] has no name"
        }
        lappend specs $entry
    }
    if {[llength $specs] == 0} {
        error "limits file $path holds no \[\[spec\]\]"
    }
    return $specs
}

package provide murex::corners 0.1
