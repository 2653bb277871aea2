# One dcde between schematic stages: its delay at each fine code, and whether
# the fine bank raises it at every step

package require murex::ring

namespace eval ::murex::mono {
    namespace export deck measure judge report

    variable threshold 0.1                      ;# least step, in mean steps
    variable step 50e-12                        ;# s, largest time step
    variable stop 2.0e-9                        ;# s, one edge through the stage and its load
}

# The deck of one sample: HEADER (models and mismatch), the extracted dcde of
# NETLIST between the schematic stages of STAGE (a driver before it, a load
# after it), every control line a source of its own. Driver and load share
# the band and coarse lines but hold their fine code at FIXED on lines of
# their own (g0 to g15), so a step of the stage under test is the step that
# its own bank makes, in its own delay and in the load's through the slower
# edge, and not the change in its input edge that the driver's bank would
# add. The driver's input is a pwl source that measure sets for each edge.
proc ::murex::mono::deck {header netlist stage supply {fixed 8}} {
    set shared {vdd vss b0 bn0 b1 bn1 c0 c1 c2 c3 c4}
    set own {}
    set held {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend own f$bit
        lappend held g$bit
    }
    set lines [list "Band DCO mono bench: one extracted dcde between schematic stages" \
        ".include $header" ".include $netlist" ".include $stage" \
        ".option reltol=1e-3 klu warn=1" "" \
        "vdd vdd 0 $supply" "vss vss 0 0"]
    foreach port [concat [lrange $shared 2 end] $own] {
        set level [expr {[string match bn* $port] ? $supply : 0}]
        lappend lines "v$port $port 0 $level"
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend lines "vg$bit g$bit 0 [expr {$bit < $fixed ? $supply : 0}]"
    }
    lappend lines [format "vin drive 0 pwl(0 0 50p 0 100p %s)" $supply] \
        "xdrive drive in mon_drive $shared $held dcde_stage" \
        "xdut in out mon $shared $own dcde" \
        "xload out next mon_load $shared $held dcde_stage" \
        "" ".control" "set num_threads=1" "set numdgt = 12" "save in out next" ".endc" ".end"
    join $lines \n
}

# alter lines of one code: b0 and b1 with their inverse lines, the coarse
# bits and the fine thermometer
proc ::murex::mono::codeLines {supply band coarse fine} {
    set commands {}
    for {set bit 0} {$bit < 2} {incr bit} {
        set on [expr {$bit < $band}]
        lappend commands "alter vb$bit dc=[expr {$on ? $supply : 0}]" "alter vbn$bit dc=[expr {$on ? 0 : $supply}]"
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend commands "alter vc$bit dc=[expr {($coarse >> $bit) & 1 ? $supply : 0}]"
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend commands "alter vf$bit dc=[expr {$bit < $fine ? $supply : 0}]"
    }
    return $commands
}

# The delays (s) of the stage's rising and falling output edges at one code,
# each from its input's crossing of half the supply to the load's output
# crossing, so that the load's share of the stage's edge counts as in the
# ring. Each edge starts from the operating point, where every node has
# settled as it has in the ring 3 ns after its last edge (the step there
# differs by 0.4%). A stage that does not switch fails its measure, which
# the session reports as an error.
proc ::murex::mono::measure {supply band coarse fine} {
    variable step
    variable stop
    set half [expr {$supply / 2.0}]
    set commands [codeLines $supply $band $coarse $fine]
    foreach {name levels input next} [list rising [list 0 $supply] fall fall falling [list $supply 0] rise rise] {
        lassign $levels from to
        lappend commands "alter @vin\[pwl\] = \[ 0 $from 50p $from 100p $to \]" "destroy all" "tran $step $stop" \
            "meas tran mono_in when v(in)=$half $input=1" \
            "meas tran mono_next when v(next)=$half $next=1" \
            "let mono_$name = mono_next - mono_in" "print mono_$name"
    }
    set printed [dict create]
    foreach line [::murex::ring::ask $commands] {
        if {[regexp {^(mono_rising|mono_falling)\s*=\s*(\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    set result {}
    foreach name {mono_rising mono_falling} {
        if {![dict exists $printed $name]} {
            error "fine $fine printed no $name"
        }
        set value [dict get $printed $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "fine $fine gave $name \"$value\", not a delay"
        }
        lappend result $value
    }
    return $result
}

# From DELAYS, the summed delay of a rising and a falling edge at fine codes
# 0 to M: the steps, the mean step (d(M) - d(0)) / M, the least step in mean
# steps with its index, and monotonic, 1 when the mean step is positive and
# every step is at least the threshold share of it.
proc ::murex::mono::judge {delays} {
    variable threshold
    set count [llength $delays]
    if {$count < 2} {
        error "judge: $count delays give no step"
    }
    foreach value $delays {
        if {![string is double -strict $value] || $value <= 0} {
            error "judge: \"$value\" is not a delay"
        }
    }
    set units [expr {$count - 1}]
    set mean [expr {([lindex $delays end] - [lindex $delays 0]) / double($units)}]
    set steps {}
    for {set k 1} {$k <= $units} {incr k} {
        lappend steps [expr {[lindex $delays $k] - [lindex $delays $k-1]}]
    }
    set least 0
    for {set k 1} {$k < $units} {incr k} {
        if {[lindex $steps $k] < [lindex $steps $least]} {
            set least $k
        }
    }
    set monotonic [expr {$mean > 0}]
    foreach value $steps {
        if {$mean > 0 && $value < $threshold * $mean} {
            set monotonic 0
        }
    }
    set share [expr {$mean > 0 ? [lindex $steps $least] / $mean : ""}]
    dict create steps $steps mean $mean least [expr {$least + 1}] share $share monotonic $monotonic
}

# Lines to print
proc ::murex::mono::report {result band coarse} {
    set lines [list "mono: one extracted stage a sample, not five, at band $band coarse $coarse, fine 0 to\
        [llength [dict get $result steps]]"]
    set k 1
    foreach value [dict get $result steps] {
        lappend lines [format "mono: step %d, %.4f ps" $k [expr {$value * 1e12}]]
        incr k
    }
    lappend lines [format "mono: mean step %.4f ps, least step %d" [expr {[dict get $result mean] * 1e12}] [dict get $result least]]
    lappend lines "monotonic = [dict get $result monotonic]"
    if {[dict get $result share] ne ""} {
        lappend lines [format "step_lsb = %.6f" [dict get $result share]]
    } else {
        lappend lines "mono: the mean step is not positive, so no step_lsb is printed"
    }
    return $lines
}

package provide murex::mono 0.1
