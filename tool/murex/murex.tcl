# murex-tune: sizing of varactor-loaded delay elements for the band DCO

package require cmdline
package require murex::param
package require murex::corners
package require murex::characterise
package require murex::fit

namespace eval ::murex {
    namespace export main
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage {usage: murex-tune COMMAND [OPTIONS]

  characterise --corner NAME --out DIR [--params FILE] [--limits FILE] [--pdk NAME]
      write and run the characterisation deck of one corner in DIR/NAME
  fit DIR [--corners "NAME ..."] [--limits FILE]
      fit the runs in DIR and write DIR/fit.json
  help
      print this text}
}

proc ::murex::Options {command arguments spec} {
    variable usage
    set given $arguments
    if {[lsearch -regexp $given {^--?(help|\?)$}] >= 0} {
        return -code error -errorcode {MUREX HELP} $usage
    }
    if {[catch {::cmdline::getoptions arguments $spec} options]} {
        if {[lindex $::errorCode 0] eq "CMDLINE"} {
            error "$command: unknown option or option without a value in \"[join $given]\""
        }
        error $options
    }
    return [list $options $arguments]
}

proc ::murex::Path {path} {
    variable root
    return [file join $root $path]
}

proc ::murex::characteriseCommand {arguments} {
    set defaultPdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    lassign [Options characterise $arguments [list \
        {corner.arg "" "corner of the limits file"} \
        {out.arg "" "folder of the runs"} \
        [list params.arg [Path cells/dco.param] "parameter file of the stage"] \
        [list limits.arg [Path signoff/dco.limits.toml] "limits file with the corners"] \
        [list pdk.arg $defaultPdk "process kit under PDK_ROOT"]]] options rest
    if {[llength $rest]} {
        error "characterise: unexpected argument \"[join $rest]\""
    }
    foreach key {corner out} {
        if {[dict get $options $key] eq ""} {
            error "characterise: --$key is required"
        }
    }
    set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set library [::murex::characterise::library $pdkRoot [dict get $options pdk]]
    set corner [::murex::corners::find [::murex::corners::read [dict get $options limits]] [dict get $options corner]]
    set params [::murex::param::read [dict get $options params]]
    set runDir [file join [dict get $options out] [dict get $corner name]]
    set log [::murex::characterise::run $corner $params $library $runDir]

    # the run must read back whole before it counts
    set run [::murex::fit::read $log]
    if {[dict get $run corner name] ne [dict get $corner name]} {
        error "$log was made for corner [dict get $run corner name]"
    }
    puts "characterise: corner [dict get $corner name] in $runDir"
}

proc ::murex::fitCommand {arguments} {
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        error "fit: the folder of the runs comes first"
    }
    set dir [lindex $arguments 0]
    lassign [Options fit [lrange $arguments 1 end] [list \
        {corners.arg "" "corners to fit, all of the limits file when empty"} \
        [list limits.arg [Path signoff/dco.limits.toml] "limits file with the corners"]]] options rest
    if {[llength $rest]} {
        error "fit: unexpected argument \"[join $rest]\""
    }
    if {![file isdirectory $dir]} {
        error "run folder $dir does not exist"
    }
    set output [file join $dir fit.json]
    file delete -force $output $output.tmp

    set corners [::murex::corners::read [dict get $options limits]]
    set names [dict get $options corners]
    if {$names eq ""} {
        foreach corner $corners {
            lappend names [dict get $corner name]
        }
    }
    set fits [dict create]
    foreach name $names {
        set corner [::murex::corners::find $corners $name]
        set runDir [file join $dir $name]
        set log [file join $runDir deck.log]
        if {![file isdirectory $runDir]} {
            error "run folder $runDir does not exist; run murex-tune characterise --corner $name --out $dir"
        }
        set run [::murex::fit::read $log]
        foreach {key runKey} {name name process process temp temp vdd vdd} {
            set expected [dict get $corner $key]
            set found [dict get $run corner $runKey]
            if {$expected ne $found && !([string is double -strict $expected]
                    && [string is double -strict $found] && $expected == $found)} {
                error "$log was run with $key $found, but corner $name has $expected"
            }
        }
        dict set fits $name [::murex::fit::corner $run $log]
    }
    ::murex::fit::write $output $fits [dict get $options limits]
    puts "fit: [join $names {, }] in $output"
}

# Returns the exit status.
proc ::murex::main {arguments} {
    variable usage
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    set status [catch {
        switch -- $command {
            characterise {characteriseCommand $rest}
            fit {fitCommand $rest}
            help - -h - --help {puts $usage}
            "" {error "no command\n$usage"}
            default {error "unknown command \"$command\"\n$usage"}
        }
    } message options]
    if {$status && [dict get $options -errorcode] eq {MUREX HELP}} {
        puts $message
        return 0
    }
    if {$status} {
        puts stderr "murex-tune: $message"
        return 1
    }
    return 0
}

package provide murex 0.1
