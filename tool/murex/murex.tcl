# murex-tune: sizing of varactor-loaded delay elements for the band DCO

package require cmdline
package require murex::param
package require murex::corners
package require murex::characterise
package require murex::fit
package require murex::predict
package require murex::prove
package require murex::compare
package require murex::switches

namespace eval ::murex {
    namespace export main
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable usage {usage: murex-tune COMMAND [OPTIONS]

  characterise --corner NAME --out DIR [--params FILE] [--limits FILE] [--pdk NAME]
      write and run the characterisation deck of one corner in DIR/NAME
  fit DIR [--corners "NAME ..."] [--limits FILE]
      fit the runs in DIR and write DIR/fit.json
  predict FIT [--params FILE] [--wiring NETLIST | --wiring-ff VALUE] [--corner NAME] [--codes FILE]
      print f and supply current of every code, or of those in FILE, and a summary of each corner
  prove FIT --corner NAME --netlist FILE [--codes FILE] [--wiring NETLIST | --wiring-ff VALUE]
        [--jobs N] [--out DIR] [--params FILE] [--pdk NAME]
      simulate the codes with ngspice and compare them with the prediction
  compare FIT --log CHAINLOG [--wiring NETLIST] [--params FILE]
      compare the prediction with every code of a chain bench's log, on the wiring of the
      netlist that the log names unless --wiring gives another
  switches FIT [--off-ff VALUE] [--corner NAME]
      for one off-capacitance, the on-resistance of the lvt and the native switch and which is lower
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

proc ::murex::DefaultPdk {} {
    return [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
}

# The kit's model library, refused when the kit is not under PDK_ROOT.
proc ::murex::Library {pdk} {
    set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    return [::murex::characterise::library $pdkRoot $pdk]
}

proc ::murex::Require {command options keys} {
    foreach key $keys {
        if {[dict get $options $key] eq ""} {
            error "$command: --$key is required"
        }
    }
}

# The corners of a fit, or the one asked for.
proc ::murex::FitCorners {fit fitPath corner} {
    set names [dict keys [dict get $fit corners]]
    if {$corner eq ""} {
        return $names
    }
    if {$corner ni $names} {
        error "corner $corner is not in $fitPath, which holds [join $names {, }]"
    }
    return [list $corner]
}

proc ::murex::Path {path} {
    variable root
    return [file join $root $path]
}

proc ::murex::characteriseCommand {arguments} {
    lassign [Options characterise $arguments [list \
        {corner.arg "" "corner of the limits file"} \
        {out.arg "" "folder of the runs"} \
        [list params.arg [Path cells/dco.param] "parameter file of the stage"] \
        [list limits.arg [Path signoff/dco.limits.toml] "limits file with the corners"] \
        [list pdk.arg [DefaultPdk] "process kit under PDK_ROOT"]]] options rest
    if {[llength $rest]} {
        error "characterise: unexpected argument \"[join $rest]\""
    }
    Require characterise $options {corner out}
    set library [Library [dict get $options pdk]]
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

# Fit, sizes, wiring and codes of predict and prove, from their options.
proc ::murex::Model {command fitPath options} {
    set fit [::murex::predict::readFit $fitPath]
    set params [::murex::param::read [dict get $options params]]
    set names [FitCorners $fit $fitPath [dict get $options corner]]
    foreach name $names {
        ::murex::predict::checkSizes [dict get $fit corners $name] $params $name
    }
    set wiringFile [dict get $options wiring]
    set wiringFf [dict get $options wiring-ff]
    if {$wiringFile ne "" && $wiringFf ne ""} {
        error "$command: give --wiring or --wiring-ff, not both"
    }
    if {$wiringFile ne ""} {
        set wiring [::murex::predict::extractedWiring $wiringFile]
    } else {
        if {$wiringFf eq ""} {
            set wiringFf 0
        }
        set wiring [::murex::predict::uniformWiring $wiringFf]
    }
    set codes [expr {[dict get $options codes] eq "" ? [::murex::predict::codes]
        : [::murex::predict::readCodes [dict get $options codes]]}]
    return [dict create fit $fit params $params corners $names wiring $wiring codes $codes]
}

proc ::murex::ModelOptions {} {
    return [list \
        [list params.arg [Path cells/dco.param] "parameter file of the stage"] \
        {wiring.arg "" "extracted netlist whose ring nodes give the wiring"} \
        {wiring-ff.arg "" "wiring of every node in fF"} \
        {corner.arg "" "one corner of the fit"} \
        {codes.arg "" "file of codes, one a line as band coarse fine"}]
}

proc ::murex::predictCommand {arguments} {
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        error "predict: the fit file comes first"
    }
    set fitPath [lindex $arguments 0]
    lassign [Options predict [lrange $arguments 1 end] [ModelOptions]] options rest
    if {[llength $rest]} {
        error "predict: unexpected argument \"[join $rest]\""
    }
    set model [Model predict $fitPath $options]
    dict with model {}

    # the whole table is made before any of it is printed
    set lines [list "# band coarse fine corner f_mhz idd_ua"]
    set summaries {}
    foreach name $corners {
        set fitCorner [dict get $fit corners $name]
        set table [dict create]
        foreach code [::murex::predict::codes] {
            set result [::murex::predict::corner $fitCorner $params $wiring {*}$code]
            dict set table $code [list [dict get $result f_mhz] [dict get $result idd_ua]]
        }
        foreach code $codes {
            lassign [dict get $table $code] f current
            lappend lines [format "%d %d %d %s %.3f %.2f" {*}$code $name $f $current]
        }
        dict for {key value} [::murex::predict::summary $table] {
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.3f $value]
            }
            lappend summaries "summary $name $key $value"
        }
    }
    puts [join [concat $lines $summaries] \n]
}

proc ::murex::proveCommand {arguments} {
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        error "prove: the fit file comes first"
    }
    set fitPath [lindex $arguments 0]
    lassign [Options prove [lrange $arguments 1 end] [concat [ModelOptions] [list \
        {netlist.arg "" "netlist that holds the subcircuit dco"} \
        {jobs.arg 1 "ngspice workers"} \
        {out.arg "" "folder of the workers, build/prove/CORNER by default"} \
        [list pdk.arg [DefaultPdk] "process kit under PDK_ROOT"]]]] options rest
    if {[llength $rest]} {
        error "prove: unexpected argument \"[join $rest]\""
    }
    Require prove $options {corner netlist}
    set library [Library [dict get $options pdk]]
    set netlist [file normalize [dict get $options netlist]]
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }
    set model [Model prove $fitPath $options]
    set name [dict get $options corner]
    set fitCorner [dict get $model fit corners $name]
    set out [dict get $options out]
    if {$out eq ""} {
        set out [Path build/prove/$name]
    }

    set predicted [dict create]
    set asked {}
    foreach code [dict get $model codes] {
        set result [::murex::predict::corner $fitCorner [dict get $model params] [dict get $model wiring] {*}$code]
        dict set predicted $code $result
        lappend asked [list $code [dict get $result f_mhz]]
    }
    set vpp [dict get $fitCorner vpp]
    set header [list ".lib $library [dict get $fitCorner process]" ".temp [dict get $fitCorner temp_c]" \
        ".param vdd=$vpp" ".include $netlist"]
    set deck [::murex::ring::deck [Path .] $header]
    set init [file join [file dirname $library] spinit]
    set simulated [::murex::prove::simulate $deck $init $out [dict get $options jobs] $vpp $asked]

    set rows {}
    foreach code [dict get $model codes] {
        lassign [dict get $simulated $code] f current
        set result [dict get $predicted $code]
        lappend rows [list $code [dict get $result f_mhz] $f [dict get $result idd_ua] $current]
    }
    set report [::murex::prove::report $rows]
    puts [::murex::prove::text $report $name]
    if {![dict get $report passed]} {
        error [format "prove: %.1f%% of codes within %g%%, under the %g%% needed" [dict get $report share] \
            $::murex::prove::bar $::murex::prove::leastShare]
    }
}

proc ::murex::compareCommand {arguments} {
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        error "compare: the fit file comes first"
    }
    set fitPath [lindex $arguments 0]
    lassign [Options compare [lrange $arguments 1 end] [list \
        {log.arg "" "log of the chain bench"} \
        {wiring.arg "" "extracted netlist whose ring nodes give the wiring"} \
        [list params.arg [Path cells/dco.param] "parameter file of the stage"]]] options rest
    if {[llength $rest]} {
        error "compare: unexpected argument \"[join $rest]\""
    }
    Require compare $options log
    set chain [::murex::compare::readChainLog [dict get $options log]]
    set wiring [dict get $options wiring]
    if {$wiring eq ""} {
        set wiring [dict get $chain netlist]
        if {$wiring eq ""} {
            error "chain log [dict get $options log] names no netlist, so give --wiring"
        }
    }
    set name [dict get $chain corner]
    set model [Model compare $fitPath [dict create params [dict get $options params] corner $name \
        wiring $wiring wiring-ff "" codes ""]]
    set fitCorner [dict get $model fit corners $name]

    set rows {}
    set lines [list "# band coarse fine f_predicted_mhz f_chain_mhz f_error_pct"]
    foreach entry [dict get $chain codes] {
        lassign $entry code simulated
        set predicted [dict get [::murex::predict::corner $fitCorner [dict get $model params] \
            [dict get $model wiring] {*}$code] f_mhz]
        set error [::murex::prove::errorPct $predicted $simulated]
        lappend rows [list $code $predicted $simulated $error]
        lappend lines [format "%d %d %d %.3f %.3f %+.2f" {*}$code $predicted $simulated $error]
    }
    lassign [::murex::compare::worst $rows] code predicted simulated error
    lappend lines [format "worst f error at %s: %+.2f%% at %s (%d codes of the chain)" $name $error [join $code] [llength $rows]]
    puts [join $lines \n]
}

proc ::murex::switchesCommand {arguments} {
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        error "switches: the fit file comes first"
    }
    set fitPath [lindex $arguments 0]
    lassign [Options switches [lrange $arguments 1 end] [list \
        {off-ff.arg 1.2 "off-capacitance of the switch in fF"} \
        {corner.arg "" "one corner of the fit"}]] options rest
    if {[llength $rest]} {
        error "switches: unexpected argument \"[join $rest]\""
    }
    set fit [::murex::predict::readFit $fitPath]
    set names [FitCorners $fit $fitPath [dict get $options corner]]
    set offFf [dict get $options off-ff]
    set lines [list "# corner model width_um ron_ohm r0_ohm off_state"]
    set notes {}
    foreach name $names {
        set result [::murex::switches::compare [dict get $fit corners $name] $offFf]
        foreach model $::murex::switches::models {
            set sized [dict get $result $model]
            lappend lines [format "%s %s %.3f %.0f %.4g %s" $name $model [dict get $sized width_um] \
                [dict get $sized ron_ohm] [dict get $sized r0_ohm] [expr {[dict get $sized off_state] ? "true" : "false"}]]
            if {![dict get $sized off_state]} {
                lappend notes [format "%s: %s has no off state at %g V: %.0f ohm with its gate at 0 V" \
                    $name $model [dict get $fit corners $name vpp] [dict get $sized r0_ohm]]
            }
        }
        lappend notes [format "%s: for %g fF off, %s has the lower on-resistance" $name $offFf [dict get $result lower]]
    }
    puts [join [concat $lines $notes] \n]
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
            predict {predictCommand $rest}
            prove {proveCommand $rest}
            compare {compareCommand $rest}
            switches {switchesCommand $rest}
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
