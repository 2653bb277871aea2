source [file join [file dirname [info script]] support.tcl]
package require murex::ring

# SECOND SIMULATION OF THE FINE BENCH
# The bench runs on the schematic of the sized dco at tt, and its LSB, its
# last DNL step and its supply current are taken again from long transients
# of the same codes: f as the mean of periods 3 to 10, and the current as the
# charge of periods 3 to 12 over their time.

set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set library [file join $pdkRoot $pdk libs.tech combined sky130.lib.spice]
set netlist [file join $root build netlist dco.spice]
set header [file join $scratch fine_header.spice]
writeText $header ".lib $library tt\n.temp 27\n.param vdd=1.2\n"

# The codes of the long transients: fine 0, 15 and 16 for the LSB and the
# last DNL step, at band 0 coarse 11, where tests/cases/fine_schematic.txt
# puts c*. Fine 15 is also the code nearest 125 MHz there, where the current
# is compared. The bench runs beside them in its own process.
set band 0
set coarse 11
set nearest 15
set rows [file join $root tests cases fine_schematic.txt]


# The bench's figures and codes, and the long transients: a dict of bench
# (lsb_mhz, dnl, idd_ua, band, coarse, nearest) and long (fine code to {f idd}).
proc runs {} {
    once runs runBoth
}

proc runBoth {} {
    if {![file exists $::netlist]} {
        error "$::netlist does not exist, run make netlist first"
    }
    set folder [file join $::scratch fine_bench]
    file mkdir $folder
    set settings [dict create SIGNOFF_HEADER $::header SIGNOFF_NETLIST $::netlist SIGNOFF_DIR $folder \
        SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt FINE_EXPECTED $::rows]
    dict for {name value} $settings {
        set ::env($name) $value
    }
    set pipe [open |[list [info nameofexecutable] benches/fine.tcl 2>@1] r]
    dict for {name value} $settings {
        unset ::env($name)
    }
    set longStatus [catch {runLong} long]
    set out [read $pipe]
    set status [catch {close $pipe} message]
    if {$status} {
        error "the fine bench failed: $out$message"
    }
    if {$longStatus} {
        error $long
    }
    dict create bench [readBench $out] long $long
}

proc readBench {out} {
    set result [dict create dnl {}]
    foreach line [split $out \n] {
        if {[regexp {^(lsb_mhz|idd_ua) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {^dnl_lsb = (\S+)$} $line -> value]} {
            dict lappend result dnl $value
        } elseif {[regexp {^fine: supply current at band (\d+) coarse (\d+) fine (\d+),} $line -> band coarse fine]} {
            dict set result band $band
            dict set result coarse $coarse
            dict set result nearest $fine
        }
    }
    foreach name {lsb_mhz idd_ua band} {
        if {![dict exists $result $name]} {
            error "the fine bench printed no $name:\n$out"
        }
    }
    if {[llength [dict get $result dnl]] != 16} {
        error "the fine bench printed [llength [dict get $result dnl]] DNL steps, not 16"
    }
    set code [list [dict get $result band] [dict get $result coarse] [dict get $result nearest]]
    if {$code ne [list $::band $::coarse $::nearest]} {
        error "the bench took its current at band, coarse and fine $code, and the long transients ran\
            at [list $::band $::coarse $::nearest]"
    }
    return $result
}

# f over periods 3 to 10 of each code, and at the code nearest 125 MHz the
# current over periods 3 to 12, with stop times from the rows' frequencies.
proc runLong {} {
    set deck [file join $::scratch fine_long.cir]
    writeText $deck [::murex::ring::deck $::root [list ".include $::header" ".include $::netlist"]]
    ::murex::ring::start $deck [file join $::scratch fine_long.log]
    lassign [lindex [split [string trim [regsub -all -line {^#.*$} [readText $::rows] {}]] \n] 0] \
        corner band coarse fast slow
    set result [dict create]
    if {[catch {
        ::murex::ring::ask {{save vdd#branch}}
        foreach fine [lsort -integer -unique [list 0 15 16 $::nearest]] {
            set f [expr {1.0 / (1.0 / $fast + (1.0 / $slow - 1.0 / $fast) * $fine / 16.0)}]
            set rises [expr {$fine == $::nearest ? 13 : 11}]
            set stop [format %.1fn [expr {($rises + 0.5) / (0.97 * $f) * 1e3}]]
            set commands [lrange [::murex::ring::codeCommands 1.2 $::band $::coarse $fine 100e6 50e-12] 0 end-3]
            lappend commands "destroy all" "tran 50e-12 $stop" \
                "meas tran long_t3 when v(out)=0.6 rise=3" "meas tran long_t11 when v(out)=0.6 rise=11" \
                "let long_f = 8e-6 / (long_t11 - long_t3)" "let long_idd = 0"
            if {$rises == 13} {
                lappend commands "meas tran long_t13 when v(out)=0.6 rise=13" \
                    "meas tran long_charge integ i(vdd) from=long_t3 to=long_t13" \
                    "let long_idd = -long_charge / (long_t13 - long_t3) * 1e6"
            }
            lappend commands "print long_f long_idd"
            set answer [dict create]
            foreach line [::murex::ring::ask $commands] {
                if {[regexp {^(long_f|long_idd)\s*=\s*(\S+)$} $line -> name value]} {
                    dict set answer $name $value
                }
            }
            if {[dict size $answer] != 2} {
                error "fine $fine gave no long transient"
            }
            dict set result $fine [list [dict get $answer long_f] [dict get $answer long_idd]]
        }
    } message]} {
        ::murex::ring::stop
        error $message
    }
    ::murex::ring::stop
    return $result
}

proc relative {a b} {
    expr {abs($a / $b - 1)}
}

test finesecond-lsb {the bench's LSB matches the long transients' within 0.5%} -body {
    set long [dict get [runs] long]
    set lsb [expr {([lindex [dict get $long 0] 0] - [lindex [dict get $long 16] 0]) / 16.0}]
    set bench [dict get [runs] bench lsb_mhz]
    puts [format "finesecond: LSB %.5f MHz in the bench, %.5f MHz from the long transients" $bench $lsb]
    list [expr {[relative $bench $lsb] < 0.005}] [format "%.4f against %.4f MHz" $bench $lsb]
} -match glob -result {1 *}

# The last step, fine 15 to 16, over P1 in the bench and over periods 3 to
# 10 here, each divided by its own mean step.
test finesecond-dnl {the bench's last DNL step matches the long transients' within 0.03 LSB} -body {
    set long [dict get [runs] long]
    set f0 [lindex [dict get $long 0] 0]
    set f15 [lindex [dict get $long 15] 0]
    set f16 [lindex [dict get $long 16] 0]
    set dnl [expr {($f15 - $f16) / (($f0 - $f16) / 16.0) - 1}]
    set bench [lindex [dict get [runs] bench dnl] end]
    puts [format "finesecond: step 16 %+.5f LSB in the bench, %+.5f LSB from the long transients" $bench $dnl]
    list [expr {abs($bench - $dnl) < 0.03}] [format "%.4f against %.4f LSB" $bench $dnl]
} -match glob -result {1 *}

test finesecond-current {the bench's current matches the charge of ten periods within 1%} -body {
    set idd [lindex [dict get [runs] long $::nearest] 1]
    set bench [dict get [runs] bench idd_ua]
    puts [format "finesecond: current %.3f uA in the bench, %.3f uA over ten periods" $bench $idd]
    list [expr {[relative $bench $idd] < 0.01}] [format "%.3f against %.3f uA" $bench $idd]
} -match glob -result {1 *}

finish
