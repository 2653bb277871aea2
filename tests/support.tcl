package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tool]
package require murex::param
package require murex::netcheck

set scratch [exec mktemp -d -t murex-test.XXXXXX]
file mkdir [file join $scratch tcltest]
configure -tmpdir [file join $scratch tcltest]

# Run one of the project's Tcl scripts. Returns a dict of status, out and err.
proc runScript {script args} {
    set errorFile [file join $::scratch stderr.[clock microseconds]]
    set status [catch {
        exec [info nameofexecutable] [file join $::root $script] {*}$args 2> $errorFile
    } out options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set err ""
    if {[file exists $errorFile]} {
        set channel [open $errorFile r]
        set err [string trim [read $channel]]
        close $channel
        file delete $errorFile
    }
    if {$status == -1} {
        set err $out
    }
    return [dict create status $status out $out err $err]
}

# SHARED RUNS
# A run made on first use and kept with its error, so that a broken run fails
# every test that needs it instead of the whole file.
set made [dict create]

proc once {key args} {
    if {![dict exists $::made $key]} {
        set status [catch {uplevel #0 $args} value]
        dict set ::made $key [list $status $value]
    }
    lassign [dict get $::made $key] status value
    if {$status} {
        error $value
    }
    return $value
}

# A bench script run with the environment of SETTINGS (name to value, an
# empty value unsets it), restored afterwards. Returns a dict of status, out
# and err.
proc benchScript {script settings errorFile} {
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {exec [info nameofexecutable] $script 2> $errorFile} out]
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    dict create status $status out $out err [string trim [readText $errorFile]]
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc writeText {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Parameters of one instance of a netlist, as a dict of lower-case names.
proc instanceParams {text subckt instance} {
    set statements {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend statements $line
        }
    }
    set scope ""
    foreach statement $statements {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $statement =]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set scope [lindex $words 1]
        } elseif {$first eq ".ends"} {
            set scope ""
        } elseif {$scope eq $subckt && $first eq [string tolower $instance]} {
            set params [dict create]
            foreach word [lsearch -all -inline $words *=*] {
                regexp {^([^=]+)=(.*)$} $word -> name value
                dict set params [string tolower $name] $value
            }
            return $params
        }
    }
    error "no instance $instance in subcircuit $subckt"
}

proc near {a b} {
    expr {abs($a - $b) < 1e-9}
}

proc finish {} {
    cleanupTests
    file delete -force $::scratch
}
