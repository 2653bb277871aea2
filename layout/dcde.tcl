# DCDE stage: inverter, dummy load, fine and coarse varactor banks in one strip

# CMOS inverter of nf fingers, sources at the even contact columns. The gate
# bar sits at gate_y, with a poly contact over every source column. Returns
# the source and drain column edges and the right end of the strip.
proc inverter {x0 yn0 yp0 nf wn wp gate_y taps} {
    global rule p
    set l $p(l_inv)
    lassign [strip ndiff nfetlvt ndc $x0 $yn0 $wn $nf $l $p(d_end) $p(d_mid)] gates ncolumns nrows
    lassign [strip pdiff pfetlvt pdc $x0 $yp0 $wp $nf $l $p(d_end) $p(d_mid)] gates pcolumns prows
    lassign $taps vss_y vdd_y

    foreach gx $gates {
        rect poly $gx [expr {$yn0 - $rule(poly_ext)}] [expr {$gx + $l}] [expr {$yp0 + $wp + $rule(poly_ext)}]
    }
    set first [lindex $ncolumns 0]
    set bar_x1 [expr {$nf % 2 == 0 ? [lindex $ncolumns end] + 0.22 : [lindex $gates end] + $l}]
    rect poly [expr {$first - 0.05}] [expr {$gate_y - 0.165}] $bar_x1 [expr {$gate_y + 0.165}]

    set sources {}
    set drains {}
    set index 0
    foreach cx $ncolumns {
        set top [expr {[lindex $prows end] + $rule(licon) + $rule(li_ext)}]
        set bottom [expr {[lindex $nrows 0] - $rule(li_ext)}]
        if {$index % 2 == 0} {
            lappend sources $cx
            poly_contact [expr {$cx + 0.085}] $gate_y
            rect li $cx [expr {$vss_y - 0.085}] [expr {$cx + $rule(li_width)}] [expr {$bottom + 0.1}]
            rect li $cx [expr {$top - 0.1}] [expr {$cx + $rule(li_width)}] [expr {$vdd_y + 0.085}]
        } else {
            lappend drains $cx
            rect li $cx $bottom [expr {$cx + $rule(li_width)}] $top
        }
        incr index
    }
    set length [expr {2 * $p(d_end) + $nf * $l + ($nf - 1) * $p(d_mid)}]
    return [list $sources $drains [expr {$x0 + $length}]]
}

# Vertical places shared by the stage strip and the output buffer
proc stage_levels {} {
    global p
    set y(vss) 0.275
    set y(yn0) 0.80
    set y(yn1) [expr {$y(yn0) + max($p(wn_inv), $p(wn_load), $p(wn_buf))}]
    set y(gate_low) [expr {$y(yn1) + 0.295}]
    set y(gate_high) [expr {$y(yn1) + 0.725}]
    set y(yp0) [expr {$y(yn1) + 1.05}]
    set y(yp1) [expr {$y(yp0) + max($p(wp_inv), $p(wp_load), $p(wp_buf))}]

    set y(ys0) 0.80
    set y(ys1) [expr {$y(ys0) + max($p(w_fsw), $p(w_csw))}]
    set y(yv0) [expr {$y(ys1) + 0.82}]
    set y(yv1) [expr {$y(yv0) + max($p(w_fvar), $p(w_cvar))}]
    set y(out_bar) [expr {$y(yv1) + 0.565}]

    set height [expr {max($y(yp1) + 0.94, $y(out_bar) + 0.165 + 1.07)}]
    set y(height) [expr {ceil($height * 100 - 1e-6) / 100.0}]
    set y(vdd) [expr {$y(height) - 0.455}]
    return [array get y]
}

# One bank unit: a strip of nvar varactor fingers over a strip of nsw switch
# fingers, with the switch gate brought to an m2 control line. kind is
# switched or dummy. Returns the right end and the control line centre.
proc bank_unit {kind x0 nvar wvar nsw wsw levels} {
    global rule p
    array set y $levels
    set l $p(l_var)
    # varactor strips are aligned at the top, so that every gate finger is short
    set vy0 [expr {$y(yv1) - $wvar}]
    lassign [strip ndiff nfetlvt ndc $x0 $vy0 $wvar $nvar $l $p(d_end) $p(d_mid)] vgates vcolumns vrows
    set vtop $y(yv1)
    set bank_y [expr {$vtop + 0.05}]
    set vbottom [expr {[lindex $vrows 0] - $rule(li_ext)}]

    # bank node strap above the varactor strip
    rect li [lindex $vcolumns 0] $bank_y [expr {[lindex $vcolumns end] + $rule(li_width)}] [expr {$bank_y + 0.17}]
    foreach cx $vcolumns {
        rect li $cx [expr {$vtop - 0.2}] [expr {$cx + $rule(li_width)}] [expr {$bank_y + 0.17}]
    }

    if {$kind eq "dummy"} {
        # gates and diffusion to vss, the gate through the middle column
        set middle [lindex $vcolumns 1]
        set gate_y [expr {$vy0 - 0.295}]
        foreach gx $vgates {
            rect poly $gx [expr {$gate_y - 0.165}] [expr {$gx + $l}] [expr {$vtop + $rule(poly_ext)}]
        }
        rect poly [lindex $vgates 0] [expr {$gate_y - 0.165}] [expr {[lindex $vgates end] + $l}] [expr {$gate_y + 0.165}]
        poly_contact [expr {$middle + 0.085}] $gate_y
        rect li $middle [expr {$y(vss) - 0.085}] [expr {$middle + $rule(li_width)}] $gate_y
        foreach cx [list [lindex $vcolumns 0] [lindex $vcolumns end]] {
            rect li $cx [expr {$y(vss) - 0.085}] [expr {$cx + $rule(li_width)}] [expr {$vbottom + 0.1}]
        }
        set length [expr {2 * $p(d_end) + $nvar * $l + ($nvar - 1) * $p(d_mid)}]
        return [list [expr {$x0 + $length}] {}]
    }

    foreach gx $vgates {
        rect poly $gx [expr {$vy0 - $rule(poly_ext)}] [expr {$gx + $l}] [expr {$y(out_bar) - 0.1}]
    }

    # switch strip and its gate bar
    lassign [strip ndiff nfetlvt ndc $x0 $y(ys0) $wsw $nsw $p(l_sw) $p(d_end) $p(d_mid)] sgates scolumns srows
    set stop [expr {$y(ys0) + $wsw}]
    set gate_y [expr {$stop + 0.295}]
    foreach gx $sgates {
        rect poly $gx [expr {$y(ys0) - $rule(poly_ext)}] [expr {$gx + $p(l_sw)}] [expr {$gate_y + 0.1}]
    }
    set first [lindex $scolumns 0]
    rect poly [expr {$first + 0.035}] [expr {$gate_y - 0.165}] \
        [expr {[lindex $sgates end] + $p(l_sw)}] [expr {$gate_y + 0.165}]
    set control [expr {$first + 0.085}]
    poly_contact $control $gate_y
    via_stack $control $gate_y

    set index 0
    foreach cx $scolumns {
        set sbottom [expr {[lindex $srows 0] - $rule(li_ext)}]
        if {$index % 2 == 0} {
            rect li $cx [expr {$y(vss) - 0.085}] [expr {$cx + $rule(li_width)}] [expr {$sbottom + 0.1}]
        } else {
            rect li $cx $sbottom [expr {$cx + $rule(li_width)}] [expr {$vbottom + 0.1}]
        }
        incr index
    }

    # varactor gates to the out bar
    foreach gx $vgates {
        poly_contact_tall [expr {$gx + $l / 2.0}] $y(out_bar)
        mcon_at [expr {$gx + $l / 2.0}] $y(out_bar)
    }

    set length [expr {2 * $p(d_end) + $nvar * $l + ($nvar - 1) * $p(d_mid)}]
    return [list [expr {$x0 + $length}] $control]
}

proc draw_dcde {} {
    global rule p
    if {abs($p(l_var) - $p(l_sw)) > 1e-9} {
        error "l_var ($p(l_var)) and l_sw ($p(l_sw)) must be equal, because each switch drain column is drawn under a varactor contact column"
    }
    foreach even {nf_inv nf_buf} {
        if {int($p($even)) % 2 != 0} {
            error "$even ($p($even)) must be even, so that both ends of the inverter are sources"
        }
    }
    array set y [stage_levels]
    set height $y(height)
    set taps [list $y(vss) $y(vdd)]
    load dcde
    cellname writeable dcde true

    # inverter and dummy load
    set x0 0.60
    lassign [inverter $x0 $y(yn0) $y(yp0) [expr {int($p(nf_inv))}] $p(wn_inv) $p(wp_inv) $y(gate_low) $taps] \
        sources drains inverter_end
    set load_x0 [expr {$inverter_end + $rule(diff_space)}]
    lassign [inverter $load_x0 $y(yn0) $y(yp0) 1 $p(wn_load) $p(wp_load) $y(gate_high) $taps] \
        load_sources load_drains load_end
    set nwell_x1 [expr {$load_end + $rule(nwell_pdiff)}]
    rect nwell [expr {$x0 - $rule(nwell_pdiff)}] [expr {$y(yp0) - $rule(nwell_pdiff)}] $nwell_x1 $height

    # in line, out line and mon line
    set half $rule(mcon_m1)
    foreach cx $sources {
        mcon_at [expr {$cx + 0.085}] $y(gate_low)
    }
    set in_x1 [expr {[lindex $sources end] + 0.085 + $rule(m1_half)}]
    rect m1 0 [expr {$y(gate_low) - $half}] $in_x1 [expr {$y(gate_low) + $half}]
    foreach cx $drains {
        mcon_at [expr {$cx + 0.085}] $y(gate_high)
    }
    mcon_at [expr {[lindex $load_sources 0] + 0.085}] $y(gate_high)
    set mon_y [expr {$y(yp0) + $p(wp_load) / 2.0}]
    set mon_x [expr {[lindex $load_drains 0] + 0.085}]
    mcon_at $mon_x $mon_y
    rect m1 0 [expr {$mon_y - $half}] [expr {$mon_x + $rule(m1_half)}] [expr {$mon_y + $half}]

    set jog_x [expr {$nwell_x1 + 0.10}]
    rect m1 0 [expr {$y(gate_high) - $half}] [expr {$jog_x + 0.29}] [expr {$y(gate_high) + $half}]
    rect m1 $jog_x [expr {$y(gate_high) - $half}] [expr {$jog_x + 0.29}] [expr {$y(out_bar) + $half}]

    # banks: dummy, f0 to f15, dummy, then c0 to c4
    set units {}
    lappend units [list dummy 2 $p(w_fvar) 0 0 {}]
    for {set i 0} {$i < 16} {incr i} {
        lappend units [list switched 2 $p(w_fvar) 1 $p(w_fsw) f$i]
    }
    lappend units [list dummy 2 $p(w_fvar) 0 0 {}]
    for {set k 0} {$k < 5} {incr k} {
        lappend units [list switched [expr {2 << $k}] $p(w_cvar) [expr {1 << $k}] $p(w_csw) c$k]
    }
    set bank_x0 [expr {max($jog_x + 0.29 + 0.30, $nwell_x1 + $rule(nwell_ndiff))}]
    set x $bank_x0
    set controls {}
    foreach unit $units {
        lassign $unit kind nvar wvar nsw wsw name
        lassign [bank_unit $kind $x $nvar $wvar $nsw $wsw [array get y]] x_end control
        if {$name ne ""} {
            lappend controls $name $control
        }
        set x [expr {$x_end + $rule(diff_space)}]
    }
    set bank_x1 [expr {$x - $rule(diff_space)}]
    set width [expr {ceil(($bank_x1 + 0.30) * 100) / 100.0}]

    # out bus over the varactor gate contacts
    rect m1 $jog_x [expr {$y(out_bar) - 0.115}] $bank_x1 [expr {$y(out_bar) + 0.115}]

    # control lines
    foreach {name cx} $controls {
        rect m2 [expr {$cx - $rule(m2_half)}] 0 [expr {$cx + $rule(m2_half)}] $height
        pin $name m2 [expr {$cx - $rule(m2_half)}] [expr {$height - 0.3}] [expr {$cx + $rule(m2_half)}] $height input
    }

    # taps and rails, vdd over the inverters only to keep it off the out bus
    tap_row psd psc 0 $width $y(vss) 0 $rule(rail) 0 0.48
    tap_row nsd nsc [expr {$x0 - $rule(nwell_pdiff) + 0.18}] [expr {$nwell_x1 - 0.18}] $y(vdd) [expr {$height - 0.62}] $height
    rect m1 0 [expr {$height - 0.62}] $nwell_x1 $height

    pin in m1 0 [expr {$y(gate_low) - $half}] 0.3 [expr {$y(gate_low) + $half}] input
    pin out m1 0 [expr {$y(gate_high) - $half}] 0.3 [expr {$y(gate_high) + $half}] output
    pin mon m1 0 [expr {$mon_y - $half}] 0.3 [expr {$mon_y + $half}] output
    pin vdd m1 0 [expr {$height - 0.62}] 0.5 $height inout power
    pin vss m1 0 0 0.5 $rule(rail) inout ground

    set ::dcde_size [list $width $height]
    set ::dcde_pins [list in $y(gate_low) out $y(gate_high) mon $mon_y]
    set ::dcde_controls $controls
}
