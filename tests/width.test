source [file join [file dirname [info script]] support.tcl]

set pdkRoot [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rcfile [file join $pdkRoot sky130A libs.tech magic sky130A.magicrc]
set step 0.10                           ;# um added to w_fsw
set fineUnits 16
set fineDummies 2                       ;# their switches are drawn at w_fsw too

# COPY WITH A WIDER FINE SWITCH
proc widerCopy {} {
    global scratch step
    set copy [file join $scratch wider dco.param]
    if {[file exists $copy]} {
        return $copy
    }
    set params [::murex::param::read cells/dco.param]
    set old [dict get $params w_fsw]
    set new [format %.6g [expr {$old + $step}]]
    set text [readText cells/dco.param]
    set count [regsub -line -nocase {^(\.param\s+w_fsw\s*=\s*)\S+} $text "\\1$new" text]
    if {$count != 1} {
        error "cells/dco.param sets w_fsw on $count lines, expected exactly one"
    }
    writeText $copy $text
    return $copy
}

proc widths {} {
    set old [dict get [::murex::param::read cells/dco.param] w_fsw]
    set new [dict get [::murex::param::read [widerCopy]] w_fsw]
    return [list $old $new]
}

# LAYOUT AND EXTRACTION
proc runLogged {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set lines [split [string trim [readText $log]] \n]
        error "[join $args] failed, last lines of $log:\n[join [lrange $lines end-30 end] \n]"
    }
}

# Without a Makefile, make takes the folder layout/ for an up-to-date target and
# succeeds, so the Makefile and the GDS are both checked.
proc drawLayout {params folder} {
    global root
    if {![file exists [file join $root Makefile]]} {
        error "there is no Makefile, so make layout cannot run"
    }
    file mkdir $folder
    runLogged [file join $folder make.log] \
        timeout 1200 make -C $root layout MUREX_PARAMS=$params MUREX_GDS=$folder
    set gds [file join $folder dcde.gds]
    if {![file exists $gds]} {
        error "make layout wrote no $gds"
    }
    return $gds
}

# Extract dcde flat and return one list of gate, model and w per device.
proc extractDevices {gds folder} {
    global rcfile
    if {![file exists $rcfile]} {
        error "the kit's Magic set-up $rcfile does not exist"
    }
    writeText [file join $folder extract.tcl] [join [list \
        [list gds read $gds] \
        "load dcde" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o dcde.spice" \
        "quit -noprompt" ""] \n]
    set here [pwd]
    cd $folder
    set status [catch {
        runLogged extract.log timeout 900 magic -dnull -noconsole -rcfile $rcfile extract.tcl
    } message]
    cd $here
    if {$status} {
        error $message
    }
    set netlist [file join $folder dcde.spice]
    if {![file exists $netlist]} {
        error "Magic wrote no $netlist, see [file join $folder extract.log]"
    }

    set devices {}
    set statements {}
    foreach line [split [readText $netlist] \n] {
        if {[string index $line 0] eq "+"} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        if {![string match {[Xx]*} [lindex $words 0]] || $model eq ""} {
            continue
        }
        if {![regexp {\mw=([0-9.eE+-]+)} $statement -> w]} {
            error "extracted device without a plain w: $statement"
        }
        lappend devices [list [lindex $words 2] $model [format %.3f $w]]
    }
    if {[llength $devices] == 0} {
        error "no device in $netlist"
    }
    return $devices
}

proc countWidth {devices w} {
    set count 0
    foreach device $devices {
        lassign $device gate model width
        if {$model eq "sky130_fd_pr__nfet_01v8_lvt" && $width eq [format %.3f $w]} {
            incr count
        }
    }
    return $count
}

# NETLIST
test width-netlist {a wider w_fsw reaches the fine switch of the netlist} -body {
    lassign [widths] old new
    set out [file join $scratch wider dco.spice]
    set run [runScript scripts/netlist.tcl [widerCopy] cells/dco.spice $out]
    if {[dict get $run status] != 0} {
        error "scripts/netlist.tcl failed: [dict get $run err]"
    }
    set switch [instanceParams [readText $out] funit xsw]
    list [near [dict get $switch w] $new] [near $new [expr {$old + $step}]] \
        [::murex::netcheck::check $out]
} -result {1 1 {}}

# LAYOUT
test width-layout {a wider w_fsw reaches the 16 fine switches of the dcde layout} -body {
    lassign [widths] old new
    set base [extractDevices [drawLayout [file join $root cells dco.param] [file join $scratch base]] \
        [file join $scratch base]]
    set wider [extractDevices [drawLayout [widerCopy] [file join $scratch wider]] \
        [file join $scratch wider]]

    # The fine switches are found by their gates f0 to f15; the pull-up on the same gate is a pfet.
    set switches 0
    for {set i 0} {$i < $fineUnits} {incr i} {
        set found [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $wider f$i] sky130_fd_pr__nfet_01v8_lvt]
        if {[llength $found] == 1 && [lindex $found 0 2] eq [format %.3f $new]} {
            incr switches
        }
    }

    # Other devices share the old width, so only the changes in count are compared.
    list switches $switches \
        gained [expr {[countWidth $wider $new] - [countWidth $base $new]}] \
        lost [expr {[countWidth $base $old] - [countWidth $wider $old]}] \
        devices [expr {[llength $wider] - [llength $base]}]
} -result [list switches $fineUnits gained [expr {$fineUnits + $fineDummies}] \
    lost [expr {$fineUnits + $fineDummies}] devices 0]

finish
