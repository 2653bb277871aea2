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
package require murex::size
package require murex::chain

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
  size FIT [--limits FILE] [--params FILE] [--grid FILE] [--model FILE] [--anchor NETLIST] [--out TABLE]
        [--top N] [--pdk NAME]
      search the grid for the sizes with the greatest least margin and write the sizing table
  check TABLE --fit FIT --wiring NETLIST [--out TABLE]
      predict the table's candidate again from its own fit and its extracted wiring, and
      accept the table only where no margin was lost
  write TABLE --wiring NETLIST [--params-out FILE] [--expected-out FILE] | write TABLE --candidate [--params-out FILE]
      write the parameter file and the benches' expected frequencies of a checked table, or
      only the parameter file of a searched one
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


# SIZING
proc ::murex::SizeLine {rank entry} {
    set margins [dict get $entry margins]
    lassign [::murex::size::leastMargin $margins] least name
    set text [format "%3d %+7.2f %-12s" $rank [expr {100 * $least}] $name]
    foreach figure {fastest_mhz slowest_mhz m_over_k lsb_low_mhz lsb_high_mhz current_ua area_um2} {
        append text [format " %+7.2f" [expr {100 * [dict get $margins $figure aim]}]]
    }
    append text [format " %5.1f" [expr {100 * [dict get $entry figures lag_share]}]]
    foreach {name value} [dict get $entry changes] {
        append text " $name=$value"
    }
    return $text
}

# Figures and margins of one set of sizes from corners of a fit, a wiring
# dict and an area.
proc ::murex::Judge {corners wiring area limits} {
    set figures [::murex::size::figures $corners $wiring $area]
    set margins [::murex::size::margins $figures $limits]
    return [dict create figures $figures margins $margins \
        refusal [::murex::size::refusal $margins]]
}

proc ::murex::MeanRing {wiring} {
    set sum 0.0
    foreach net {n0 n1 n2 n3 n4} {
        set sum [expr {$sum + [dict get $wiring $net]}]
    }
    return [expr {$sum / 5.0}]
}

proc ::murex::sizeCommand {arguments} {
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        error "size: the fit file comes first"
    }
    set fitPath [lindex $arguments 0]
    lassign [Options size [lrange $arguments 1 end] [list \
        [list limits.arg [Path signoff/dco.limits.toml] "limits file of the specification"] \
        [list params.arg [Path cells/reference.param] "reference parameter file, the sizes of the fit"] \
        {grid.arg "" "grid file, the built-in grid when empty"} \
        [list model.arg [Path tool/murex/layout_model.txt] "wiring and area model"] \
        {out.arg "" "sizing table to write"} \
        {top.arg 10 "ranked candidates to print"} \
        {anchor.arg "" "extracted netlist of the reference's own layout, which the wiring model is moved onto"} \
        [list pdk.arg [DefaultPdk] "process kit under PDK_ROOT whose models the fit holds"]]] options rest
    if {[llength $rest]} {
        error "size: unexpected argument \"[join $rest]\""
    }
    Library [dict get $options pdk]
    if {![string is integer -strict [dict get $options top]] || [dict get $options top] < 1} {
        error "size: --top must be a count of 1 or more"
    }
    package require murex::geometry
    set fit [::murex::predict::readFit $fitPath]
    set limits [::murex::size::limits [::murex::corners::specs [dict get $options limits]]]
    set reference [::murex::param::read [dict get $options params]]
    dict for {name fitCorner} [dict get $fit corners] {
        ::murex::predict::checkSizes $fitCorner $reference $name
    }
    set gridPath [dict get $options grid]
    set grid [expr {$gridPath eq "" ? $::murex::size::defaultGrid : [::murex::size::readGrid $gridPath]}]
    set model [::murex::geometry::readModel [dict get $options model]]
    set candidates [::murex::size::candidates $grid $reference]

    # The model's wiring is moved by what the reference's own layout measured
    # against it, net by net, so that only the differences are modelled.
    set offsets [dict create]
    if {[dict get $options anchor] ne ""} {
        set measured [::murex::predict::extractedWiring [dict get $options anchor]]
        set modelled [::murex::geometry::wiring $model [::murex::geometry::measure [Path .] $reference]]
        dict for {net value} $modelled {
            dict set offsets $net [expr {[dict get $measured $net] - $value}]
        }
    }

    set kept {}
    set dropped {}
    foreach sizes $candidates {
        set changes {}
        dict for {name values} $grid {
            lappend changes $name [dict get $sizes $name]
        }
        set geometry [::murex::geometry::measure [Path .] $sizes]
        set reason [::murex::geometry::drawable $geometry]
        if {$reason eq ""} {
            set wiring [::murex::geometry::wiring $model $geometry]
            dict for {net offset} $offsets {
                dict set wiring $net [expr {[dict get $wiring $net] + $offset}]
            }
            set corners [dict create]
            dict for {name fitCorner} [dict get $fit corners] {
                dict set corners $name [::murex::size::scale $fitCorner $sizes]
            }
            if {[catch {Judge $corners $wiring [::murex::geometry::area $model $geometry] $limits} judged]} {
                set reason $judged
            } else {
                set reason [dict get $judged refusal]
            }
        }
        if {$reason ne ""} {
            lappend dropped [list $changes $reason]
            continue
        }
        dict set judged figures wiring_ff [MeanRing $wiring]
        lappend kept [dict merge $judged [dict create sizes $sizes changes $changes]]
    }
    if {[llength $kept] == 0} {
        set lines [list "size: no candidate of the grid meets every limit of [dict get $options limits]"]
        foreach item [lrange $dropped 0 4] {
            lassign $item changes reason
            lappend lines "  [join $changes]: $reason"
        }
        error [join $lines \n]
    }
    set ranked [::murex::size::rank $kept]

    set lines [list [format "# %d candidates, %d kept, %d dropped; margins against the aims in %% of the limit" \
        [llength $candidates] [llength $kept] [llength $dropped]]]
    lappend lines "# rank least figure fastest slowest m_over_k lsb_low lsb_high current area lag_pct sizes"
    set rank 0
    foreach entry [lrange $ranked 0 [expr {[dict get $options top] - 1}]] {
        lappend lines [SizeLine [incr rank] $entry]
    }
    puts [join $lines \n]

    set chosen [lindex $ranked 0]
    if {[dict get $options out] ne ""} {
        ::murex::size::writeTable [dict get $options out] \
            "sizing table, generated by murex-tune size; check and write take it from here" \
            [dict create fit $fitPath limits [dict get $options limits] params [dict get $options params] \
                grid [expr {$gridPath eq "" ? "built-in" : $gridPath}] \
                anchor [expr {[dict get $options anchor] eq "" ? "none" : [dict get $options anchor]}] state searched \
                sizes [dict get $chosen sizes] searched $chosen]
        puts "size: table [dict get $options out]"
    }
}

proc ::murex::checkCommand {arguments} {
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        error "check: the sizing table comes first"
    }
    set tablePath [lindex $arguments 0]
    lassign [Options check [lrange $arguments 1 end] [list \
        {fit.arg "" "fit made at the table's own sizes"} \
        {wiring.arg "" "extracted netlist of the drawn candidate"} \
        {out.arg "" "checked table, the table itself when empty"} \
        [list model.arg [Path tool/murex/layout_model.txt] "wiring and area model"]]] options rest
    if {[llength $rest]} {
        error "check: unexpected argument \"[join $rest]\""
    }
    Require check $options {fit wiring}
    package require murex::geometry
    set table [::murex::size::readTable $tablePath]
    set sizes [dict get $table sizes]
    set fit [::murex::predict::readFit [dict get $options fit]]
    dict for {name fitCorner} [dict get $fit corners] {
        ::murex::predict::checkSizes $fitCorner $sizes $name
        dict set fit corners $name params $sizes
    }
    set limits [::murex::size::limits [::murex::corners::specs [dict get $table limits]]]
    set wiring [::murex::predict::extractedWiring [dict get $options wiring]]
    set geometry [::murex::geometry::measure [Path .] $sizes]
    set area [::murex::geometry::area [::murex::geometry::readModel [dict get $options model]] $geometry]
    set checked [Judge [dict get $fit corners] $wiring $area $limits]
    dict set checked figures wiring_ff [MeanRing $wiring]

    set searched [dict get $table searched]
    set lines [list "# figure searched checked margin_searched_pct margin_checked_pct"]
    dict for {name margin} [dict get $checked margins] {
        lappend lines [format "%-12s %9.3f %9.3f %+7.2f %+7.2f" $name [dict get $searched margins $name value] \
            [dict get $margin value] [expr {100 * [dict get $searched margins $name aim]}] [expr {100 * [dict get $margin aim]}]]
    }
    lassign [::murex::size::leastMargin [dict get $searched margins]] before beforeName
    lassign [::murex::size::leastMargin [dict get $checked margins]] after afterName
    lappend lines [format "least margin: searched %+.2f%% (%s), checked %+.2f%% (%s)" \
        [expr {100 * $before}] $beforeName [expr {100 * $after}] $afterName]
    puts [join $lines \n]
    set reason [::murex::size::accept $searched $checked]
    if {$reason ne ""} {
        error "check: $reason, so the table is refused"
    }
    dict set table state checked
    dict set table checked $checked
    dict set table checkfit [dict get $options fit]
    set out [expr {[dict get $options out] eq "" ? $tablePath : [dict get $options out]}]
    ::murex::size::writeTable $out "sizing table, generated by murex-tune size and checked by murex-tune check on the drawn candidate" $table
    puts "check: table $out accepted"
}

# The frequencies that the benches expect of the checked candidate, from its
# own fit and extracted wiring: the range bench's two codes, and every code
# that the chain would measure if the prediction held.
proc ::murex::Expected {fit sizes wiring} {
    set fastest {}
    set slowest {}
    set chainTop 0.0
    foreach name [dict keys [dict get $fit corners]] {
        set fitCorner [dict get $fit corners $name]
        set predictor [list ::murex::PredictedF $fitCorner $sizes $wiring]
        lappend fastest [{*}$predictor 2 0 0]
        lappend slowest [{*}$predictor 0 31 16]
        set ::murex::chainSeen {}
        ::murex::chain::build [list ::murex::ChainProbe $predictor]
        foreach f $::murex::chainSeen {
            set chainTop [expr {max($chainTop, $f)}]
        }
    }
    return [dict create fastest $fastest slowest $slowest chain_top $chainTop]
}

# Rows of benches/fine.expected: for each corner and each band that holds the
# target, the coarse code whose fine segment holds it with its middle nearest
# (as ::murex::predict::nearTarget picks it), the segment's ends in MHz and
# the coarse step in fine steps there.
proc ::murex::FineRows {fit sizes wiring} {
    set target $::murex::predict::target
    set units $::murex::predict::fineUnits
    set last [expr {(1 << $::murex::predict::coarseBits) - 1}]
    set rows {}
    foreach name [dict keys [dict get $fit corners]] {
        set predictor [list ::murex::PredictedF [dict get $fit corners $name] $sizes $wiring]
        for {set band 0} {$band < $::murex::predict::bands} {incr band} {
            set fast {}
            set slow {}
            for {set coarse 0} {$coarse <= $last} {incr coarse} {
                lappend fast [{*}$predictor $band $coarse 0]
                lappend slow [{*}$predictor $band $coarse $units]
            }
            set best {}
            for {set coarse 0} {$coarse <= $last} {incr coarse} {
                set top [lindex $fast $coarse]
                set bottom [lindex $slow $coarse]
                if {$bottom <= $target && $target <= $top} {
                    set distance [expr {abs(($top + $bottom) / 2.0 - $target)}]
                    if {$best eq "" || $distance < [lindex $best 0]} {
                        set best [list $distance $coarse]
                    }
                }
            }
            if {$best eq ""} {
                continue
            }
            set coarse [lindex $best 1]
            set top [lindex $fast $coarse]
            set bottom [lindex $slow $coarse]
            set lsb [expr {($top - $bottom) / double($units)}]
            set neighbour [expr {$coarse < $last ? $coarse + 1 : $coarse - 1}]
            set k [expr {abs($top - [lindex $fast $neighbour]) / $lsb}]
            lappend rows [format "%s %d %d %.2f %.2f %.2f" $name $band $coarse $top $bottom $k]
        }
    }
    return $rows
}

proc ::murex::PredictedF {fitCorner sizes wiring band coarse fine} {
    return [dict get [::murex::predict::corner $fitCorner $sizes $wiring $band $coarse $fine] f_mhz]
}

proc ::murex::ChainProbe {predictor band coarse fine {period p2}} {
    set f [{*}$predictor $band $coarse $fine]
    lappend ::murex::chainSeen $f
    return $f
}

# The largest step on a 5 ps grid, and at most 100 ps, that gives 64 points a
# period at f (MHz).
proc ::murex::StepFor {f} {
    set step [expr {floor(1e6 / (64.0 * $f) / 5.0) * 5.0}]
    return [expr {min(100.0, max(5.0, $step))}]
}

proc ::murex::writeCommand {arguments} {
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        error "write: the sizing table comes first"
    }
    set tablePath [lindex $arguments 0]
    lassign [Options write [lrange $arguments 1 end] [list \
        [list params-out.arg [Path cells/dco.param] "parameter file to write"] \
        [list expected-out.arg [Path benches/expected] "expected frequencies of the benches"] \
        {wiring.arg "" "extracted netlist of the candidate, for the expected frequencies"} \
        {candidate "only the parameter file of a table not yet checked, to draw and check it"}]] options rest
    if {[llength $rest]} {
        error "write: unexpected argument \"[join $rest]\""
    }
    set table [::murex::size::readTable $tablePath]
    set candidate [dict get $options candidate]
    if {!$candidate} {
        Require write $options wiring
        if {[dict get $table state] ne "checked" || ![dict exists $table checkfit]} {
            error "write: table $tablePath has not been checked on its drawn candidate"
        }
    }
    set sizes [dict get $table sizes]
    set pairs [dict get $sizes nf_cvar]
    if {$pairs != 2} {
        error "write: cells/dco.spice draws a coarse unit as one pair of fingers, so nf_cvar $pairs cannot be written"
    }

    # parameter file: the reference's lines with the table's values
    set reference [dict get $table params]
    if {![file exists $reference]} {
        error "write: reference parameter file $reference does not exist"
    }
    if {$candidate} {
        set header [list "* Generated by murex-tune write --candidate from the sizing table $tablePath (fit [dict get $table fit])," \
            "* not yet checked on its drawn layout; the reference sizes are $reference"]
    } else {
        set header [list "* Generated by murex-tune write from the sizing table $tablePath (fit [dict get $table fit]," \
            "* checked with fit [dict get $table checkfit]); the reference sizes are $reference"]
    }
    set lines [::murex::size::paramLines $reference $sizes $header]
    set paramsOut [dict get $options params-out]
    set channel [open $paramsOut.tmp w]
    puts $channel [join $lines \n]
    close $channel
    set check [::murex::param::read $paramsOut.tmp]
    dict for {name value} $sizes {
        if {abs([dict get $check $name] - $value) > 1e-9} {
            file delete $paramsOut.tmp
            error "write: $name reads back as [dict get $check $name], not $value"
        }
    }

    if {$candidate} {
        file rename -force $paramsOut.tmp $paramsOut
        puts "write: $paramsOut"
        return
    }

    # expected frequencies
    set fit [::murex::predict::readFit [dict get $table checkfit]]
    dict for {name fitCorner} [dict get $fit corners] {
        ::murex::predict::checkSizes $fitCorner $sizes $name
    }
    set wiring [::murex::predict::extractedWiring [dict get $options wiring]]
    set expected [Expected $fit $sizes $wiring]
    set fastLeast [::tcl::mathfunc::min {*}[dict get $expected fastest]]
    set fastGreatest [::tcl::mathfunc::max {*}[dict get $expected fastest]]
    set slowLeast [::tcl::mathfunc::min {*}[dict get $expected slowest]]
    set slowGreatest [::tcl::mathfunc::max {*}[dict get $expected slowest]]
    set lines [list "*ng_script" \
        "* Generated by murex-tune write from the sizing table $tablePath, with fit [dict get $table checkfit]" \
        "* and the wiring of [dict get $options wiring]. The ring's predicted frequencies, the least over" \
        "* the corners, and steps of 64 points a period at the greatest." \
        [format "let expect_fast = %.4ge6" $fastLeast] \
        [format "let expect_slow = %.4ge6" $slowLeast] \
        [format "let step_fast = %ge-12" [StepFor $fastGreatest]] \
        [format "let step_slow = %ge-12" [StepFor $slowGreatest]] \
        [format "let chain_floor = %.4ge6" $slowLeast] \
        [format "let chain_step = %ge-12" [StepFor [dict get $expected chain_top]]]]
    set expectedOut [dict get $options expected-out]
    set channel [open $expectedOut.tmp w]
    puts $channel [join $lines \n]
    close $channel

    set fineOut [file join [file dirname $expectedOut] fine.expected]
    set lines [list "# Generated by murex-tune write from the sizing table $tablePath, with fit [dict get $table checkfit]" \
        "# and the wiring of [dict get $options wiring]. For each corner and band that holds\
        $::murex::predict::target MHz:" \
        "# the coarse code whose fine segment holds it nearest its middle, the predicted MHz at fine 0 and" \
        "# fine $::murex::predict::fineUnits, and the coarse step in fine steps." \
        "# corner band coarse fast slow k" {*}[FineRows $fit $sizes $wiring]]
    set channel [open $fineOut.tmp w]
    puts $channel [join $lines \n]
    close $channel

    file rename -force $paramsOut.tmp $paramsOut
    file rename -force $expectedOut.tmp $expectedOut
    file rename -force $fineOut.tmp $fineOut
    puts "write: $paramsOut, $expectedOut and $fineOut"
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
            size {sizeCommand $rest}
            check {checkCommand $rest}
            write {writeCommand $rest}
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
