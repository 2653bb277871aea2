# Characterisation decks: single devices, units and inverters of the band
# stage at one corner, measured with .op and .ac in one ngspice run

package require murex::param
package require murex::devices

namespace eval ::murex::characterise {
    namespace export deck run

    variable acFrequency 1e6                    ;# Hz, low enough to hold every bank node
    variable biasSteps 24                       ;# .ac points over 0 to vpp, less one
    variable coarseFingers {2 8}
    variable coxWidths {1.0 2.0 2.9}            ;# inside one bin of nfet_01v8_lvt
    variable coxLengths {1.0 1.5 1.9}
    variable overlapWidths {1.0 2.0 2.9}
    variable overlapLength 1.0
    variable switchWidths {0.42 1.0 2.0}
    variable nativeLength 0.5                   ;# least modelled L of nfet_03v3_nvt
    variable drainVolts 0.05                    ;# switch resistance measured at this Vds
    variable required {
        l_inv nf_base wn_base wp_base nf_seg wn_seg wp_seg wn_en wp_en wn_load wp_load
        nf_buf wn_buf wp_buf l_fvar w_fvar l_cvar w_cvar l_sw w_fsw w_fpu w_csw w_cpu d_end d_mid
    }
}

# Path of the kit's combined model library, refused when the kit is not there.
proc ::murex::characterise::library {pdkRoot pdk} {
    if {![regexp {^[A-Za-z0-9_.-]+$} $pdk]} {
        error "process kit name \"$pdk\" is not a plain name"
    }
    set path [file join $pdkRoot $pdk libs.tech combined sky130.lib.spice]
    if {![file isdirectory [file join $pdkRoot $pdk]]} {
        error "process kit $pdk is not under $pdkRoot"
    }
    if {![file exists $path]} {
        error "process kit $pdk has no model library $path"
    }
    return $path
}

proc ::murex::characterise::Device {args} {
    return [::murex::devices::line {*}$args]
}

# The deck for one corner. params is the stage's parameter dict.
proc ::murex::characterise::deck {corner params libraryPath} {
    variable acFrequency
    variable biasSteps
    variable coarseFingers
    variable coxWidths
    variable coxLengths
    variable overlapWidths
    variable overlapLength
    variable switchWidths
    variable nativeLength
    variable drainVolts
    variable required

    foreach name $required {
        if {![dict exists $params $name]} {
            error "the parameter file sets no $name"
        }
    }
    foreach name {nf_base nf_seg nf_buf} {
        set value [dict get $params $name]
        if {$value != int($value) || int($value) < 2 || int($value) % 2} {
            error "$name must be an even finger count of 2 or more, not $value"
        }
        dict set params $name [expr {int($value)}]
    }
    dict with params {}
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set native sky130_fd_pr__nfet_03v3_nvt
    set vpp [dict get $corner vdd]
    set name [dict get $corner name]

    set lines {}
    lappend lines "murex-tune characterisation, corner $name"
    lappend lines ".lib $libraryPath [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option noinit"
    lappend lines ""

    # SUBCIRCUITS
    lappend lines ".subckt base in out vdd vss"
    lappend lines [Device xn out in vss vss $nfet $wn_base $l_inv strip $params $nf_base]
    lappend lines [Device xp out in vdd vdd $pfet $wp_base $l_inv strip $params $nf_base]
    lappend lines ".ends base"
    lappend lines ".subckt segment in out en enb vdd vss"
    lappend lines [Device xn out in sn vss $nfet $wn_seg $l_inv strip $params $nf_seg]
    lappend lines [Device xen sn en vss vss $nfet $wn_en $l_inv strip $params $nf_seg]
    lappend lines [Device xp out in sp vdd $pfet $wp_seg $l_inv strip $params $nf_seg]
    lappend lines [Device xep sp enb vdd vdd $pfet $wp_en $l_inv strip $params $nf_seg]
    lappend lines ".ends segment"
    lappend lines ".subckt load in out vdd vss"
    lappend lines [Device xn out in vss vss $nfet $wn_load $l_inv single $params]
    lappend lines [Device xp out in vdd vdd $pfet $wp_load $l_inv single $params]
    lappend lines ".ends load"
    lappend lines ".subckt buffer in out vdd vss"
    lappend lines [Device xn out in vss vss $nfet $wn_buf $l_inv strip $params $nf_buf]
    lappend lines [Device xp out in vdd vdd $pfet $wp_buf $l_inv strip $params $nf_buf]
    lappend lines ".ends buffer"
    lappend lines ".subckt fine g ctl vdd vss"
    lappend lines [Device xvar bank g bank vss $nfet $w_fvar $l_fvar single $params]
    lappend lines [Device xsw bank ctl vss vss $nfet $w_fsw $l_sw single $params]
    lappend lines [Device xpu bank ctl vdd vdd $pfet $w_fpu $l_sw single $params]
    lappend lines ".ends fine"
    lappend lines ".subckt cpair g ctl vdd vss"
    lappend lines [Device xva bank g bank vss $nfet $w_cvar $l_cvar paired $params]
    lappend lines [Device xvb bank g bank vss $nfet $w_cvar $l_cvar paired $params]
    lappend lines [Device xsw bank ctl vss vss $nfet $w_csw $l_sw single $params]
    lappend lines [Device xpu bank ctl vdd vdd $pfet $w_cpu $l_sw single $params]
    lappend lines ".ends cpair"
    lappend lines ""

    # SUPPLY AND BIAS
    lappend lines "vdd vdd 0 dc $vpp"
    lappend lines "vbias bias 0 dc 0"
    lappend lines "vbiasc biasc 0 dc $vpp"
    lappend lines ""

    # Every measured quantity: kind, name, vector expression, and for sizes the
    # geometry that the fit needs.
    set sizes {}
    set once {}
    set swept {}
    set currents {}
    set crowbar {}

    # OXIDE: inversion at vpp over a W x L grid
    set index 0
    foreach w $coxWidths {
        foreach l $coxLengths {
            incr index
            lappend lines "vcox$index gcox$index vdd dc 0 ac 1"
            lappend lines [Device xcox$index 0 gcox$index 0 0 $nfet $w $l single $params]
            lappend sizes cox$index "$w $l 1"
            lappend once cox$index "-imag(i(vcox$index))"
        }
    }

    # OVERLAP: accumulation, with the gate at 0 V and the other terminals at
    # vpp, so that no channel charge reaches drain and source. Drain and
    # source are read through their own sources.
    set index 0
    foreach w $overlapWidths {
        incr index
        lappend lines "vov$index gov$index 0 dc 0 ac 1"
        lappend lines "vovd$index dov$index vdd dc 0"
        lappend lines "vovs$index sov$index vdd dc 0"
        lappend lines [Device xov$index dov$index gov$index sov$index vdd $nfet $w $overlapLength single $params]
        lappend sizes overlap$index "$w $overlapLength 1"
        lappend once overlap$index "imag(i(vovd$index) + i(vovs$index))"
    }
    lappend lines ""

    # VARACTOR UNITS: gate on the bias, bank node at vss through the switch
    # (on) or at vdd through the pull-up (off)
    foreach fingers $coarseFingers {
        if {$fingers < 2 || $fingers % 2} {
            error "a coarse unit is drawn as pairs, so $fingers fingers cannot be characterised"
        }
    }
    foreach state {on off} ctl {vdd 0} {
        lappend lines "vfine_$state gfine_$state bias dc 0 ac 1"
        lappend lines "xfine_$state gfine_$state $ctl vdd 0 fine"
        lappend swept fine_$state "-imag(i(vfine_$state))"
        foreach fingers $coarseFingers {
            set unit coarse${fingers}_$state
            lappend lines "v$unit g$unit bias dc 0 ac 1"
            for {set pair 1} {$pair <= $fingers / 2} {incr pair} {
                lappend lines "x${unit}_$pair g$unit $ctl vdd 0 cpair"
            }
            lappend swept $unit "-imag(i(v$unit))"
        }
    }
    lappend sizes fine "$w_fvar $l_fvar 1"
    foreach fingers $coarseFingers {
        lappend sizes coarse$fingers "$w_cvar $l_cvar $fingers"
    }
    lappend lines ""

    # INVERTERS ON THE SWITCHING PATH: input on the bias, output on its
    # complement, with the small signal on the input (a) or the output (b)
    # enables, where the cell has them: en, then enb
    set cells {
        base        {base}
        segment_on  {segment vdd 0}
        segment_off {segment 0 vdd}
        load        {load}
        buffer      {buffer}
    }
    foreach {cell spec} $cells {
        set subckt [lindex $spec 0]
        set enables [lrange $spec 1 end]
        foreach copy {a b} inAc {" ac 1" ""} outAc {"" " ac 1"} {
            lappend lines "vi${copy}_$cell ni${copy}_$cell bias dc 0$inAc"
            lappend lines "vo${copy}_$cell no${copy}_$cell biasc dc 0$outAc"
            lappend lines "x${copy}_$cell ni${copy}_$cell no${copy}_$cell [join $enables] vdd 0 $subckt"
        }
        lappend swept ${cell}_in "-imag(i(via_$cell))"
        lappend swept ${cell}_out "-imag(i(vob_$cell))"
        lappend swept ${cell}_miller_out "imag(i(voa_$cell))"
        lappend swept ${cell}_miller_in "imag(i(vib_$cell))"
    }
    lappend lines ""

    # CROWBAR: each edge is a ramp of two stage delays and the next node starts
    # one delay later, so the output leaves its rail only once the input is
    # past mid-swing. The pull-up is read while the input rises and the
    # pull-down while it falls, each cell on supplies of its own.
    lappend lines "vcbp cbp 0 dc $vpp"
    lappend lines "vcbn cbn 0 dc 0"
    foreach {cell spec} $cells {
        if {$cell eq "segment_off"} {
            continue
        }
        set subckt [lindex $spec 0]
        foreach side {p n} {
            set enables [string map [list vdd pcb${side}_$cell] [lrange $spec 1 end]]
            lappend lines "vpcb${side}_$cell pcb${side}_$cell 0 dc $vpp"
            lappend lines "vncb${side}_$cell ncb${side}_$cell 0 dc 0"
            lappend lines "xcb${side}_$cell bias cb$side [join $enables] pcb${side}_$cell ncb${side}_$cell $subckt"
        }
        lappend crowbar ${cell}_crowbar_p "-i(vpcbp_$cell)" ${cell}_crowbar_n "i(vncbn_$cell)"
    }
    lappend lines ""

    # DRIVE: output held at the rail that the device pulls it away from
    foreach {cell pins} {base {} segment {vdd 0} load {} buffer {}} {
        lappend lines "vdn_$cell odn_$cell 0 dc $vpp"
        lappend lines "xdn_$cell vdd odn_$cell $pins vdd 0 $cell"
        lappend lines "vdp_$cell odp_$cell 0 dc 0"
        lappend lines "xdp_$cell 0 odp_$cell $pins vdd 0 $cell"
        lappend currents id_${cell}_n "-i(vdn_$cell)" id_${cell}_p "i(vdp_$cell)"
    }
    lappend lines ""

    # SWITCHES: resistance at vds = drainVolts with the gate at vpp and at
    # 0 V, drain capacitance on (drain at 0 V) and off (drain at vpp)
    foreach {kind model length} [list lvt $nfet $l_sw native $native $nativeLength] {
        set index 0
        foreach w $switchWidths {
            incr index
            set tag ${kind}$index
            lappend sizes sw_$tag "$w $length 1"
            lappend lines "vron_$tag dron_$tag 0 dc $drainVolts"
            lappend lines [Device xron_$tag dron_$tag vdd 0 0 $model $w $length single $params]
            lappend lines "vrz_$tag drz_$tag 0 dc $drainVolts"
            lappend lines [Device xrz_$tag drz_$tag 0 0 0 $model $w $length single $params]
            lappend lines "vcdn_$tag dcdn_$tag 0 dc 0 ac 1"
            lappend lines [Device xcdn_$tag dcdn_$tag vdd 0 0 $model $w $length single $params]
            lappend lines "vcdf_$tag dcdf_$tag vdd dc 0 ac 1"
            lappend lines [Device xcdf_$tag dcdf_$tag 0 0 0 $model $w $length single $params]
            lappend currents ion_$tag "-i(vron_$tag)" izero_$tag "-i(vrz_$tag)"
            lappend once cdon_$tag "-imag(i(vcdn_$tag))" cdoff_$tag "-imag(i(vcdf_$tag))"
        }
    }
    lappend lines ""

    # CONTROL
    set omega [format %.10g [expr {2 * acos(-1) * $acFrequency}]]
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "echo \"murex corner $name [dict get $corner process] [dict get $corner temp] $vpp\""
    lappend lines "echo \"murex drain $drainVolts\""
    foreach size $required {
        lappend lines "echo \"murex param $size [dict get $params $size]\""
    }
    foreach {item geometry} $sizes {
        lappend lines "echo \"murex size $item $geometry\""
    }
    # Loop vectors are made before the first analysis so that they live in
    # the const plot, which every later plot can see.
    lappend lines "let k = 0"
    lappend lines "let v = 0"
    lappend lines "let vc = 0"
    lappend lines "let vop = 0"
    lappend lines "let von = 0"
    lappend lines "op"
    foreach {item expression} $currents {
        lappend lines "let value = $expression"
        lappend lines "echo \"murex op $item \$&value\""
    }
    lappend lines "while k < [expr {$biasSteps + 0.5}]"
    lappend lines "let v = k * $vpp / $biasSteps"
    lappend lines "let vc = $vpp - v"
    lappend lines "alter vbias dc = \$&v"
    lappend lines "alter vbiasc dc = \$&vc"
    lappend lines "let vop = $vpp"
    lappend lines "if v > [expr {$vpp / 2.0}]"
    lappend lines "let vop = [expr {1.5 * $vpp}] - v"
    lappend lines "end"
    lappend lines "let von = 0"
    lappend lines "if v < [expr {$vpp / 2.0}]"
    lappend lines "let von = [expr {$vpp / 2.0}] - v"
    lappend lines "end"
    lappend lines "alter vcbp dc = \$&vop"
    lappend lines "alter vcbn dc = \$&von"
    lappend lines "op"
    foreach {item expression} $crowbar {
        lappend lines "let value = $expression"
        lappend lines "echo \"murex cv $item \$&v \$&value\""
    }
    lappend lines "ac lin 1 $acFrequency $acFrequency"
    lappend lines "if k < 0.5"
    foreach {item expression} $once {
        lappend lines "let value = $expression / $omega"
        lappend lines "echo \"murex cap $item \$&value\""
    }
    lappend lines "end"
    foreach {item expression} $swept {
        lappend lines "let value = $expression / $omega"
        lappend lines "echo \"murex cv $item \$&v \$&value\""
    }
    lappend lines "let k = k + 1"
    lappend lines "end"
    lappend lines "echo \"murex end $name\""
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Write and run the deck of one corner in runDir. The folder is emptied
# first, so an old log can never pass for a new run.
proc ::murex::characterise::run {corner params libraryPath runDir} {
    set text [deck $corner $params $libraryPath]
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH"
    }
    file delete -force $runDir
    file mkdir $runDir
    set init [file join [file dirname $libraryPath] spinit]
    if {![file exists $init]} {
        error "the kit has no ngspice set-up file $init"
    }
    file copy $init [file join $runDir .spiceinit]
    set channel [open [file join $runDir deck.sp] w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $runDir
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {exec {*}$ngspice -b deck.sp > deck.log 2>@1} message]
    cd $here
    if {[llength $saved]} {
        set ::env(OMP_NUM_THREADS) [lindex $saved 1]
    } else {
        unset ::env(OMP_NUM_THREADS)
    }
    if {$status} {
        error "ngspice failed on [file join $runDir deck.sp]: [lindex [split [string trim $message] \n] end]"
    }
    return [file join $runDir deck.log]
}

package provide murex::characterise 0.1
