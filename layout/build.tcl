# Run by Magic in batch: draws dcde and dco from the parameter file and writes GDS.
# MUREX_PARAMS selects the parameter file and MUREX_GDS the output folder.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tool]
package require murex::param

set params_file [expr {[info exists env(MUREX_PARAMS)] ? $env(MUREX_PARAMS) : [file join $root cells dco.param]}]
set gds_dir [expr {[info exists env(MUREX_GDS)] ? $env(MUREX_GDS) : [file join $root build gds]}]
set only [expr {[info exists env(MUREX_CELLS)] ? $env(MUREX_CELLS) : "dcde dco"}]

if {[catch {
    array set p [::murex::param::read $params_file]
    foreach name {l_inv nf_base wn_base wp_base nf_seg wn_seg wp_seg wn_en wp_en
                  wn_load wp_load wn_band wp_band nf_buf wn_buf wp_buf
                  l_fvar w_fvar l_cvar w_cvar nf_cvar l_sw w_fsw w_fpu w_csw w_cpu
                  d_end d_mid tap_pitch} {
        if {![info exists p($name)]} {
            error "$params_file does not set $name"
        }
    }
    source [file join $here draw.tcl]
    source [file join $here dcde.tcl]
    source [file join $here dco.tcl]

    snap internal
    drc off
    draw_dcde
    if {"dco" in $only} {
        draw_dco
    }
    file mkdir $gds_dir
    foreach cell $only {
        load $cell
        select top cell
        gds write [file join $gds_dir $cell.gds]
        puts "layout: $cell written to [file join $gds_dir $cell.gds]"
    }
} message]} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
