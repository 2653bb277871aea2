# DCDE stage: one column around the ring spine, the drive at its foot

# Coarse bits from the foot up, with their unit counts
proc coarse_groups {} {
    set groups {}
    for {set k 0} {$k < 5} {incr k} {
        lappend groups c$k [expr {1 << $k}]
    }
    return $groups
}

# HORIZONTAL PLAN
# x(spine) is the centre of the base inverter and of a gate of every varactor strip.
proc stage_columns {} {
    global rule p
    set s $rule(diff_space)
    set x(seg) [device_length $p(nf_seg) $p(l_inv)]
    set x(base) [device_length $p(nf_base) $p(l_inv)]
    set x(load) [device_length 1 $p(l_inv)]
    set x(cvar) [device_length [expr {int($p(nf_cvar))}] $p(l_cvar)]
    # a coarse gate, not a contact column, must lie under the spine
    set centre [expr {(int($p(nf_cvar)) - 1) / 2}]
    set cvar_left [expr {$p(d_end) + $centre * ($p(l_cvar) + $p(d_mid)) + $p(l_cvar) / 2.0}]
    set x(fvar) [device_length 1 $p(l_fvar)]
    set x(sw) [device_length 1 $p(l_sw)]
    set x(pu) [device_length 1 $p(l_sw)]

    # foot: xn0, xn1, base, load from the left
    set base_offset [expr {2 * ($x(seg) + $s) + $x(base) / 2.0}]
    set spine [expr {0.35 + $base_offset}]

    # fine switch: its gate contact sits between the vss rail and the strip
    set x(fsw) 1.20
    set x(fpc) [expr {$x(fsw) - 0.36}]
    set spine [expr {max($spine, $x(fsw) + $p(w_fsw) + $s + $x(fvar) / 2.0)}]

    # coarse switch: right next to its varactor strip, gate contact clear of the rail
    set gate_offset [expr {$s + $x(sw) - $p(d_end) - $p(l_sw) / 2.0}]
    set spine [expr {max($spine, $rule(vss_rail) + $rule(m1_space) + $rule(m1_half) + $gate_offset + $cvar_left)}]
    set x(spine) [expr {ceil($spine * 200 - 1e-6) / 200.0}]

    set x(n0) [expr {$x(spine) - $base_offset}]
    set x(n1) [expr {$x(n0) + $x(seg) + $s}]
    set x(mn) [expr {$x(n1) + $x(seg) + $s}]
    set x(ln) [expr {$x(mn) + $x(base) + $s}]
    set x(cv) [expr {$x(spine) - $cvar_left}]
    set x(fv) [expr {$x(spine) - $x(fvar) / 2.0}]
    set x(csw) [expr {$x(cv) - $s - $x(sw)}]
    set x(csw_gate) [expr {$x(csw) + $p(d_end) + $p(l_sw) / 2.0}]

    # pull-ups in the nwell strip, n-tap at the outer edge
    set inner [expr {max($x(cv) + $x(cvar), $x(ln) + $x(load))}]
    set x(nwell) [expr {$inner + $rule(nwell_ndiff)}]
    set x(pu) [expr {$x(nwell) + $rule(nwell_pdiff)}]
    set x(pu_gate) [expr {$x(pu) + $p(d_end) + $p(l_sw) / 2.0}]
    set x(ntap) [expr {$x(pu) + $x(sw) + $s}]
    set x(width) [expr {ceil(($x(ntap) + $rule(tap_width) + $rule(nwell_pdiff)) * 100 - 1e-6) / 100.0}]
    set x(ptap1) [expr {$x(nwell) - $rule(ptap_nwell)}]
    return [array get x]
}

# Via stack from a poly contact to an m2 line at y, with the m1 run between
proc gate_to_m2 {cx pc_y track_y} {
    global rule
    mcon_at $cx $pc_y
    set y0 [expr {min($pc_y, $track_y) - $rule(mcon_m1)}]
    set y1 [expr {max($pc_y, $track_y) + $rule(mcon_m1)}]
    rect m1 [expr {$cx - $rule(m1_half)}] $y0 [expr {$cx + $rule(m1_half)}] $y1
    via1_at $cx $track_y
}

# mcon and via1 on a contact column, with the m1 pad no wider than the via so
# that it keeps clear of the ring gates on both sides
proc bank_via {cx cy} {
    global rule
    mcon_at $cx $cy
    rect m1 [expr {$cx - $rule(via_half)}] [expr {$cy - 0.165}] [expr {$cx + $rule(via_half)}] [expr {$cy + 0.165}]
    via1_at $cx $cy
}

# mcon on the spine with its m1 pad
proc spine_contact {cx cy} {
    mcon_at $cx $cy
    rect m1 [expr {$cx - 0.115}] [expr {$cy - 0.145}] [expr {$cx + 0.115}] [expr {$cy + 0.145}]
}

# Source column (left edge cx, contact rows) to a rail edge at y_rail: mcons on
# the li of the column at their own pitch, above floor where one is given, and
# one m1 strap. Without room above floor the li climbs to a single mcon.
proc source_strap {cx rows y_rail {floor {}}} {
    global rule
    set mx [expr {$cx + $rule(li_width) / 2.0}]
    set half [expr {$rule(licon) / 2.0}]
    set low [lindex $rows 0]
    set high [expr {[lindex $rows end] + $rule(licon)}]
    if {$floor ne ""} {
        set low [expr {max($low, $floor + 0.06)}]
    }
    set centres {}
    if {$high - $low >= $rule(licon)} {
        set count [expr {int(($high - $low - $rule(licon)) / 0.36 + 1e-6) + 1}]
        set first [expr {($low + $high) / 2.0 - ($count - 1) * 0.18}]
        for {set i 0} {$i < $count} {incr i} {
            lappend centres [expr {$first + $i * 0.36}]
        }
    } else {
        set yc [expr {$low + $half}]
        li_column $cx [lindex $rows end] [expr {$yc + $half + $rule(li_ext)}]
        lappend centres $yc
    }
    foreach yc $centres {
        mcon_at $mx $yc
    }
    if {$y_rail < [lindex $rows 0]} {
        set y0 [expr {$y_rail - 0.05}]
        set y1 [expr {[lindex $centres end] + $half + 0.06}]
    } else {
        set y0 [expr {[lindex $centres 0] - $half - 0.06}]
        set y1 [expr {$y_rail + 0.05}]
    }
    rect m1 [expr {$mx - 0.115}] $y0 [expr {$mx + 0.115}] $y1
}

# VSS RAIL OF THE FOOT
# m1 over the first p-tap row, in two pieces either side of the spine that an
# m2 bridge joins; an mcon on every tap contact clear of the left rail and the spine
proc foot_vss {places} {
    global rule x y
    set yc [expr {$y(tap0) + $rule(tap_width) / 2.0}]
    set cut0 [expr {$x(spine) - 0.07 - $rule(m1_space)}]
    set cut1 [expr {$x(spine) + 0.07 + $rule(m1_space)}]
    rect m1 0 $y(vss0) $cut0 $y(vss1)
    rect m1 $cut1 $y(vss0) $x(ptap1) $y(vss1)
    # A contact too near the edge mcon takes that one through its pad. The
    # first contact is joined to the edge mcon in li also when it has an mcon
    # of its own, since the edge mcon's li alone is under li.6's area.
    foreach cx $places {
        if {$cx > $rule(vss_rail) / 2.0 + 0.36 && ($cx < $cut0 - 0.115 || $cx > $cut1 + 0.115)} {
            mcon_at $cx $yc
        }
        if {$cx == [lindex $places 0]} {
            rect li [expr {$rule(vss_rail) / 2.0 - $rule(licon) / 2.0}] [expr {$yc - $rule(licon) / 2.0}] \
                $cx [expr {$yc + $rule(licon) / 2.0}]
        }
    }
    # one via1 area a side, cut in two by Magic, so that the bridge makes no loop
    set h $rule(via_half)
    rect via1 [expr {$cut0 - 0.55 - $h}] [expr {$yc - $h}] [expr {$cut0 - 0.2 + $h}] [expr {$yc + $h}]
    rect via1 [expr {$cut1 + 0.2 - $h}] [expr {$yc - $h}] [expr {$cut1 + 0.55 + $h}] [expr {$yc + $h}]
    rect m2 [expr {$cut0 - 0.75}] [expr {$yc - 0.2}] [expr {$cut1 + 0.75}] [expr {$yc + 0.2}]
}

# mcon for a pull-up source at y, on the vdd rail just inside the outer n-tap
proc pullup_tap {cy} {
    global x
    mcon_at [expr {$x(ntap) - 0.185}] $cy
}

# m2 control line across the column, labelled at its left end
proc control_line {name y width} {
    global rule
    rect m2 0 [expr {$y - $rule(m2_half)}] $width [expr {$y + $rule(m2_half)}]
    if {![string match b* $name]} {
        lappend ::dcde_controls $name $y
    }
    pin $name m2 0 [expr {$y - $rule(m2_half)}] 0.3 [expr {$y + $rule(m2_half)}] input
}

# FOOT: base inverter, two drive segments and the dummy load
# Rows from the bottom: n-tap, p enables, p inputs, n inputs, n enables, p-tap.
proc draw_foot {} {
    global rule p x y
    set s $rule(diff_space)
    set l $p(l_inv)
    set nf_seg [expr {int($p(nf_seg))}]
    set nf_base [expr {int($p(nf_base))}]

    # vertical places
    set y(vdd) 0.40
    set ntap_top [expr {$y(vdd) + $rule(tap_width) / 2.0}]
    set y(bn) [expr {$ntap_top + $rule(pc_space) + $rule(licon) / 2.0}]
    set y(pe_top) [expr {$y(bn) + $rule(licon) / 2.0 + $rule(pc_space) + $p(wp_en)}]
    lassign [contact_span 0 $p(wp_en)] low high
    set sp_bar [expr {$y(pe_top) - $p(wp_en) + $high + $rule(li_ext) + $rule(li_space)}]
    lassign [contact_span 0 $p(wp_seg)] low high
    set y(pi_top) [expr {max($y(pe_top) + 0.47 + $p(wp_seg), \
        $sp_bar + $rule(li_width) + $rule(li_space) + $rule(li_ext) - $low + $p(wp_seg))}]
    set y(gap) [expr {$y(pi_top) + 0.45}]
    set y(ni_bot) [expr {$y(pi_top) + 0.90}]
    lassign [contact_span 0 $p(wn_seg)] low high
    set sn_bar [expr {$y(ni_bot) + $high + $rule(li_ext) + $rule(li_space)}]
    lassign [contact_span 0 $p(wn_en)] low high
    set y(ne_bot) [expr {max($y(ni_bot) + $p(wn_seg) + 0.47, \
        $sn_bar + $rule(li_width) + $rule(li_space) + $rule(li_ext) - $low)}]
    set y(ne_top) [expr {$y(ne_bot) + $p(wn_en)}]
    set y(b) [expr {$y(ne_top) + 0.20 + $rule(licon) / 2.0}]
    set y(tap0) [expr {$y(b) + $rule(licon) / 2.0 + $rule(pc_space)}]
    foreach name [array names y] {
        set y($name) [on_grid $y($name)]
    }

    # devices; n inputs bottom-aligned and p inputs top-aligned on the gap
    set pi_seg [expr {$y(pi_top) - $p(wp_seg)}]
    set pe_bot [expr {$y(pe_top) - $p(wp_en)}]
    foreach i {0 1} {
        set x0 $x(n$i)
        set dev(xn$i) [device ndiff nfetlvt ndc $x0 $y(ni_bot) $p(wn_seg) $nf_seg $l]
        set dev(xp$i) [device pdiff pfetlvt pdc $x0 $pi_seg $p(wp_seg) $nf_seg $l]
        set dev(xen$i) [device ndiff nfetlvt ndc $x0 $y(ne_bot) $p(wn_en) $nf_seg $l]
        set dev(xep$i) [device pdiff pfetlvt pdc $x0 $pe_bot $p(wp_en) $nf_seg $l]
    }
    set dev(xmn) [device ndiff nfetlvt ndc $x(mn) $y(ni_bot) $p(wn_base) $nf_base $l]
    set dev(xmp) [device pdiff pfetlvt pdc $x(mn) [expr {$y(pi_top) - $p(wp_base)}] $p(wp_base) $nf_base $l]
    set dev(xln) [device ndiff nfetlvt ndc $x(ln) $y(ni_bot) $p(wn_load) 1 $l]
    set dev(xlp) [device pdiff pfetlvt pdc $x(ln) [expr {$y(pi_top) - $p(wp_load)}] $p(wp_load) 1 $l]

    # input fingers run through the gap from n to p
    foreach name {xn0 xn1 xmn xln} {
        foreach gx [lindex $dev($name) 0] {
            rect poly $gx [expr {$y(pi_top) - 0.1}] [expr {$gx + $l}] [expr {$y(ni_bot) + 0.1}]
        }
    }

    # in bar over the input fingers, contact between xn0 and xn1
    set first [lindex $dev(xn0) 0 0]
    set last [expr {[lindex $dev(xmn) 0 end] + $l}]
    rect poly $first [expr {$y(gap) - 0.135}] $last [expr {$y(gap) + 0.135}]
    set x(in) [expr {$x(n1) - $s / 2.0}]
    rect poly [expr {$x(in) - 0.2}] [expr {$y(gap) - 0.135}] [expr {$x(in) + 0.2}] [expr {$y(gap) + 0.135}]
    pcon $x(in) $y(gap) x
    mcon_at $x(in) $y(gap)
    rect m1 [expr {$x(in) - $rule(m1_half)}] [expr {$y(gap) - $rule(mcon_m1)}] \
        [expr {$x(in) + $rule(m1_half)}] [expr {$y(gap) + $rule(mcon_m1)}]

    # out: odd columns of the inputs through the gap, joined in m1 over the n row
    set out_y [expr {$y(ni_bot) + 0.21}]
    foreach {n pfet} {xn0 xp0 xn1 xp1 xmn xmp} {
        set index 0
        foreach cx [lindex $dev($n) 1] {
            if {$index % 2} {
                li_column $cx [expr {$y(pi_top) - 0.3}] [expr {$y(ni_bot) + 0.3}]
                mcon_at [expr {$cx + 0.085}] $out_y
                lappend out_columns [expr {$cx + 0.085}]
            }
            incr index
        }
    }
    set out_x0 [expr {[lindex [lsort -real $out_columns] 0] - 0.115}]
    set out_x1 [expr {[lindex [lsort -real $out_columns] end] + 0.115}]
    rect m1 $out_x0 [expr {$out_y - $rule(mcon_m1)}] $out_x1 [expr {$out_y + $rule(mcon_m1)}]
    set y(out) $out_y

    # load gate on out: li from the base drain to a contact on the load finger
    set load_gate [lindex $dev(xln) 0 0]
    set load_pc [expr {$load_gate + $l / 2.0}]
    rect poly $load_gate [expr {$y(gap) - 0.135}] [expr {$load_gate + $l}] [expr {$y(gap) + 0.135}]
    pcon $load_pc $y(gap) x
    set base_drain [lindex $dev(xmn) 1 1]
    rect li $base_drain [expr {$y(gap) - 0.085}] [expr {$load_pc + 0.165}] [expr {$y(gap) + 0.085}]

    # mon: load drains joined in m1
    set mon_x [expr {[lindex $dev(xln) 1 1] + 0.085}]
    set mon_n [expr {$y(ni_bot) + $p(wn_load) / 2.0}]
    set mon_p [expr {$y(pi_top) - $p(wp_load) / 2.0}]
    mcon_at $mon_x $mon_n
    mcon_at $mon_x $mon_p
    rect m1 [expr {$mon_x - 0.115}] [expr {$mon_p - 0.145}] [expr {$mon_x + 0.115}] [expr {$mon_n + 0.145}]
    set x(mon) $mon_x
    set y(mon) [on_grid [expr {($mon_n + $mon_p) / 2.0}]]

    # sn and sp: even columns of the inputs to odd columns of the enables
    foreach i {0 1} {
        set index 0
        set ncolumns [lindex $dev(xn$i) 1]
        set sn_y0 $sn_bar
        set sn_y1 [expr {$sn_bar + $rule(li_width)}]
        set sp_y0 $sp_bar
        set sp_y1 [expr {$sp_bar + $rule(li_width)}]
        foreach cx $ncolumns {
            if {$index % 2 == 0} {
                li_column $cx [expr {$y(ni_bot) + 0.2}] $sn_y1
                li_column $cx [expr {$pi_seg + 0.2}] $sp_y0
            } else {
                li_column $cx [expr {$y(ne_bot) + 0.2}] $sn_y0
                li_column $cx [expr {$y(pe_top) - 0.2}] $sp_y1
            }
            incr index
        }
        rect li [lindex $ncolumns 0] $sn_y0 [expr {[lindex $ncolumns end] + $rule(li_width)}] $sn_y1
        rect li [lindex $ncolumns 0] $sp_y0 [expr {[lindex $ncolumns end] + $rule(li_width)}] $sp_y1
    }

    # enable gates: a bar beyond the strip and one contact over an odd column
    foreach i {0 1} {
        set gates [lindex $dev(xen$i) 0]
        set cx [expr {[lindex $dev(xen$i) 1 1] + 0.085}]
        foreach gx $gates {
            rect poly $gx $y(ne_top) [expr {$gx + $l}] [expr {$y(b) + 0.135}]
        }
        rect poly [expr {[lindex $gates 0]}] [expr {$y(b) - 0.135}] [expr {[lindex $gates end] + $l}] [expr {$y(b) + 0.135}]
        pcon $cx $y(b) x
        set track [expr {$y(b) - $i * 0.45}]
        gate_to_m2 $cx $y(b) $track
        control_line b$i $track $x(width)

        set gates [lindex $dev(xep$i) 0]
        set cx [expr {[lindex $dev(xep$i) 1 1] + 0.085}]
        rect poly [lindex $gates 0] [expr {$y(bn) - 0.135}] [expr {[lindex $gates end] + $l}] [expr {$y(bn) + 0.135}]
        foreach gx $gates {
            rect poly $gx [expr {$y(bn) - 0.135}] [expr {$gx + $l}] $pe_bot
        }
        pcon $cx $y(bn) x
        set track [expr {$y(bn) + $i * 0.45}]
        gate_to_m2 $cx $y(bn) $track
        control_line bn$i $track $x(width)
    }

    # rails: even columns of the enables, the base and the load source
    set y(vdd0) 0.0
    set y(vdd1) [on_grid [expr {$y(bn) - 0.145 - $rule(m1_space)}]]
    set y(vss0) [on_grid [expr {$y(b) + 0.145 + $rule(m1_space)}]]
    set y(vss1) [on_grid [expr {$y(tap0) + $rule(tap_width) + 0.185}]]
    set clear_out [expr {$out_y + $rule(mcon_m1) + $rule(m1_space)}]
    foreach {name rail} [list xen0 $y(vss0) xen1 $y(vss0) xmn $y(vss0) xln $y(vss0) \
                             xep0 $y(vdd1) xep1 $y(vdd1) xmp $y(vdd1) xlp $y(vdd1)] {
        set rows [lindex $dev($name) 2]
        set index 0
        foreach cx [lindex $dev($name) 1] {
            if {$index % 2 == 0} {
                set floor [expr {$name eq "xmn" && $index == 0 ? $clear_out : {}}]
                source_strap $cx $rows $rail $floor
            }
            incr index
        }
    }

    # n-tap and vdd rail along the foot, nwell under the p rows
    tap_islands nsd nsc 0.20 [expr {$y(vdd) - $rule(tap_width) / 2.0}] [expr {$x(ntap) - 0.30}] $ntap_top
    rect m1 0 $y(vdd0) $x(width) $y(vdd1)
    rect nwell 0 0 $x(width) [expr {$y(pi_top) + $rule(nwell_pdiff)}]

    pin in m1 [expr {$x(in) - $rule(m1_half)}] [expr {$y(gap) - $rule(mcon_m1)}] \
        [expr {$x(in) + $rule(m1_half)}] [expr {$y(gap) + $rule(mcon_m1)}] input
    pin out m1 $out_x0 [expr {$out_y - $rule(mcon_m1)}] [expr {$out_x0 + 0.3}] [expr {$out_y + $rule(mcon_m1)}] output
    pin mon m1 [expr {$mon_x - 0.115}] [expr {$mon_p - 0.145}] [expr {$mon_x + 0.115}] [expr {$mon_p + 0.145}] output
    pin vdd m1 0 $y(vdd0) 0.5 $y(vdd1) inout power
}

# COARSE BANK: one cunit a row, the ring lines cross every varactor strip
proc draw_coarse {y_start} {
    global rule p x y
    set wmax [expr {max($p(w_cvar), $p(w_csw), $p(w_cpu))}]
    set pitch [expr {$wmax + $rule(diff_space)}]
    set group_gap [expr {$rule(pc_space) + $rule(licon) + 0.05 + $rule(poly_gap) + 0.13 + 0.01}]
    set ring_gates {}
    set bottom [expr {$y_start}]
    set yc [expr {$y_start + $wmax / 2.0}]
    set vss_mcon [expr {$rule(vss_rail) / 2.0}]

    foreach {name count} [coarse_groups] {
        set group_bottom [expr {$yc - $wmax / 2.0}]
        for {set i 0} {$i < $count} {incr i} {
            set sw [device ndiff nfetlvt ndc $x(csw) [expr {$yc - $p(w_csw) / 2.0}] $p(w_csw) 1 $p(l_sw) 0]
            set var [device ndiff nfetlvt ndc $x(cv) [expr {$yc - $p(w_cvar) / 2.0}] $p(w_cvar) [expr {int($p(nf_cvar))}] $p(l_cvar) 0]
            set pu [device pdiff pfetlvt pdc $x(pu) [expr {$yc - $p(w_cpu) / 2.0}] $p(w_cpu) 1 $p(l_sw) 0]
            set ring_gates [lindex $var 0]

            # bank: li from the switch drain and to the pull-up drain, m2 over the ring gates
            set swd [lindex $sw 1 1]
            set pud [lindex $pu 1 0]
            set columns [lindex $var 1]
            rect li $swd [expr {$yc - 0.085}] [expr {[lindex $columns 0] + $rule(li_width)}] [expr {$yc + 0.085}]
            rect li [lindex $columns end] [expr {$yc - 0.085}] [expr {$pud + $rule(li_width)}] [expr {$yc + 0.085}]
            foreach cx $columns {
                bank_via [expr {$cx + $rule(li_width) / 2.0}] $yc
            }
            rect m2 [expr {[lindex $columns 0] + $rule(li_width) / 2.0 - $rule(via_half) - 0.04}] [expr {$yc - $rule(via_half)}] \
                [expr {[lindex $columns end] + $rule(li_width) / 2.0 + $rule(via_half) + 0.04}] [expr {$yc + $rule(via_half)}]
            # sources to the rails
            set sws [lindex $sw 1 0]
            rect li [expr {$vss_mcon - 0.085}] [expr {$yc - 0.085}] [expr {$sws + $rule(li_width)}] [expr {$yc + 0.085}]
            mcon_at $vss_mcon $yc
            set pus [lindex $pu 1 1]
            rect li $pus [expr {$yc - 0.085}] [expr {$x(ntap) - 0.10}] [expr {$yc + 0.085}]
            pullup_tap $yc
            set yc [expr {$yc + $pitch}]
        }
        set top [expr {$yc - $pitch + $wmax / 2.0}]
        set pc_y [expr {$top + $rule(pc_space) + $rule(licon) / 2.0}]

        # switch and pull-up gate lines of the group, contacts above it
        foreach gate [list $x(csw_gate) $x(pu_gate)] {
            rect poly [expr {$gate - $p(l_sw) / 2.0}] [expr {$group_bottom - 0.13}] \
                [expr {$gate + $p(l_sw) / 2.0}] [expr {$pc_y + 0.135}]
            pcon $gate $pc_y x
            gate_to_m2 $gate $pc_y $pc_y
        }
        control_line $name $pc_y $x(width)

        # ring lines to the spine
        set centres {}
        foreach gx $ring_gates {
            set cx [expr {$gx + $p(l_cvar) / 2.0}]
            pcon $cx $pc_y x
            lappend centres $cx
        }
        rect li [expr {[lindex $centres 0] - 0.165}] [expr {$pc_y - 0.085}] \
            [expr {[lindex $centres end] + 0.165}] [expr {$pc_y + 0.085}]
        spine_contact $x(spine) $pc_y
        set ring_top [expr {$pc_y + 0.135}]

        set yc [expr {$top + $group_gap + $wmax / 2.0}]
    }
    foreach gx $ring_gates {
        rect poly $gx [expr {$bottom - 0.13}] [expr {$gx + $p(l_cvar)}] $ring_top
    }
    set y(coarse_top) [expr {$yc - $wmax / 2.0 - $group_gap + $rule(pc_space) + $rule(licon) + $rule(pc_space)}]
}

# FINE BANK: dummy, f0 to f15, dummy; one unit a row on a single ring line
proc fine_pitch {} {
    global rule p
    set bank [expr {$p(d_end) / 2.0}]
    set pu_top [expr {$bank + $p(w_fpu) / 2.0}]
    set pc_top [expr {$pu_top + $rule(pc_space) + $rule(licon) + 0.05}]
    set pitch [expr {max(2 * $p(d_end) + $p(l_sw) + $rule(diff_space), \
        $pc_top + $rule(poly_gap) + 0.13 - $bank + $p(w_fpu) / 2.0, \
        $p(w_fvar) + 2 * $rule(pc_space) + $rule(licon))}]
    return [expr {ceil($pitch * 100 - 1e-6) / 100.0}]
}

proc fine_row {kind name base} {
    global rule p x y
    set bank [expr {$base + $p(d_end) / 2.0}]
    set vss_mcon [expr {$rule(vss_rail) / 2.0}]

    # switch, gate horizontal, its contact left of the strip
    lassign [vstrip ndiff nfetlvt ndc $x(fsw) $base $p(w_fsw) $p(l_sw)] columns low high
    set gate_y0 [expr {$base + $p(d_end)}]
    set pc_y [expr {$high - $rule(li_space) - $rule(licon) / 2.0 - 0.005}]
    rect poly [expr {$x(fpc) - 0.165}] $gate_y0 $x(fsw) [expr {$gate_y0 + $p(l_sw)}]
    pcon $x(fpc) $pc_y x
    rect li [expr {$vss_mcon - 0.085}] $high [expr {[lindex $columns end] + $rule(licon) + $rule(li_ext)}] [expr {$high + $rule(licon)}]
    mcon_at $vss_mcon [expr {$high + 0.085}]

    # varactor on the spine and the pull-up
    set var [device ndiff nfetlvt ndc $x(fv) [expr {$bank - $p(w_fvar) / 2.0}] $p(w_fvar) 1 $p(l_fvar) 0]
    set pu [device pdiff pfetlvt pdc $x(pu) [expr {$bank - $p(w_fpu) / 2.0}] $p(w_fpu) 1 $p(l_sw) 0]
    set pu_top [expr {$bank + $p(w_fpu) / 2.0}]
    set pu_pc [expr {$pu_top + $rule(pc_space) + $rule(licon) / 2.0}]
    rect poly [expr {$x(pu_gate) - $p(l_sw) / 2.0}] [expr {$bank - $p(w_fpu) / 2.0 - 0.13}] \
        [expr {$x(pu_gate) + $p(l_sw) / 2.0}] [expr {$pu_pc + 0.135}]
    pcon $x(pu_gate) $pu_pc x
    set pus [lindex $pu 1 1]
    set pud [lindex $pu 1 0]
    rect li $pus [expr {$bank - 0.085}] [expr {$x(ntap) - 0.10}] [expr {$bank + 0.085}]
    pullup_tap $bank

    set var_x1 [expr {[lindex $var 1 end] + $rule(li_width)}]
    set var_y0 [expr {$bank - $p(w_fvar) / 2.0}]
    set var_y1 [expr {$bank + $p(w_fvar) / 2.0}]
    set gx [lindex $var 0 0]
    if {$kind eq "unit"} {
        rect li [lindex $columns 0] $low [expr {$pud + $rule(li_width)}] [expr {$low + $rule(licon)}]
        gate_to_m2 $x(fpc) $pc_y $pc_y
        gate_to_m2 $x(pu_gate) $pu_pc $pc_y
        control_line $name $pc_y $x(width)
        return
    }

    # dummy: switch, varactor and gate on vss; pull-up wholly on vdd
    rect li [lindex $columns 0] $low $var_x1 [expr {$low + $rule(licon)}]
    set right [expr {[lindex $columns end] + $rule(licon) + $rule(li_ext)}]
    rect li $right $low [expr {$right + $rule(li_width)}] [expr {$high + $rule(licon)}]
    rect li [expr {$right - 0.1}] $high [expr {$right + $rule(li_width)}] [expr {$high + $rule(licon)}]
    rect li [expr {$x(fpc) - 0.085}] $pc_y [expr {$x(fpc) + 0.085}] [expr {$high + 0.1}]
    if {$kind eq "low"} {
        set var_pc [expr {$var_y0 - 0.20 - $rule(licon) / 2.0}]
        rect poly $gx [expr {$var_pc - 0.135}] [expr {$gx + $p(l_fvar)}] [expr {$var_y1 + 0.13}]
    } else {
        set var_pc [expr {$var_y1 + 0.20 + $rule(licon) / 2.0}]
        rect poly $gx [expr {$var_y0 - 0.13}] [expr {$gx + $p(l_fvar)}] [expr {$var_pc + 0.135}]
    }
    pcon $x(spine) $var_pc x
    set var_x0 [lindex $var 1 0]
    rect li $var_x0 [expr {min($var_pc, $bank) - 0.085}] $var_x1 [expr {max($var_pc, $bank) + 0.085}]
    rect li $pud [expr {$bank - 0.085}] [expr {$pus + $rule(li_width)}] [expr {$pu_pc + 0.085}]
}

proc draw_fine {y_start} {
    global rule p x y
    set pitch [fine_pitch]
    set base $y_start
    set rows [list low {}]
    for {set i 0} {$i < 16} {incr i} {
        lappend rows unit f$i
    }
    lappend rows high {}
    set index 0
    set ring_y0 {}
    foreach {kind name} $rows {
        fine_row $kind $name $base
        set bank [expr {$base + $p(d_end) / 2.0}]
        if {$kind eq "unit"} {
            if {$ring_y0 eq ""} {
                set ring_y0 [expr {$bank - $p(w_fvar) / 2.0 - 0.13}]
            }
            set ring_y1 [expr {$bank + $p(w_fvar) / 2.0 + 0.13}]
            # ring contact to the spine after every fourth unit from f1
            if {$index % 4 == 2 && $index < 16} {
                set cy [expr {$bank + $pitch / 2.0}]
                pcon $x(spine) $cy x
                spine_contact $x(spine) $cy
                set y(spine_top) [expr {$cy + 0.2}]
            }
        }
        set base [expr {$base + $pitch}]
        incr index
    }
    rect poly [expr {$x(spine) - $p(l_fvar) / 2.0}] $ring_y0 [expr {$x(spine) + $p(l_fvar) / 2.0}] $ring_y1
    set y(fine_top) [expr {$base - $pitch + 2 * $p(d_end) + $p(l_sw) + $rule(diff_space)}]
}

proc draw_dcde {} {
    global rule p x y
    foreach even {nf_base nf_seg nf_buf} {
        if {int($p($even)) != $p($even) || int($p($even)) % 2 != 0} {
            error "$even ($p($even)) must be even, so that both ends of the strip are sources"
        }
    }
    if {$p(tap_pitch) < $rule(licon_pitch)} {
        error "tap_pitch ($p(tap_pitch)) must be at least $rule(licon_pitch) um"
    }
    array unset x
    array unset y
    set ::dcde_controls {}
    array set x [stage_columns]
    load dcde
    cellname writeable dcde true

    draw_foot
    set tap0_top [expr {$y(tap0) + $rule(tap_width)}]
    draw_coarse [expr {$tap0_top + $rule(diff_space)}]
    set tap1 [on_grid $y(coarse_top)]
    set tap1_top [expr {$tap1 + $rule(tap_width)}]
    set fine_base [expr {$tap1_top + $rule(pc_space) + $rule(licon) + 0.20 + $p(w_fvar) / 2.0 - $p(d_end) / 2.0 + 0.01}]
    draw_fine [on_grid $fine_base]
    set tap2 [on_grid $y(fine_top)]
    set height [expr {ceil(($tap2 + $rule(tap_width) + 0.2) * 100 - 1e-6) / 100.0}]

    # p-tap rows and the vss rail on the left edge
    # The rows stop short of the edge, so that a flipped neighbour's first island
    # and this one's do not join two mcons through diffusion.
    set half [expr {$rule(licon) / 2.0}]
    foreach yt [list $y(tap0) $tap1 $tap2] kind {pad line line} {
        set yc [expr {$yt + $rule(tap_width) / 2.0}]
        set places [tap_islands psd psc 0.15 $yt $x(ptap1) [expr {$yt + $rule(tap_width)}] $kind 0 $x(ptap1)]
        mcon_at [expr {$rule(vss_rail) / 2.0}] $yc
        if {$kind eq "line"} {
            rect li [expr {$rule(vss_rail) / 2.0 - $half}] [expr {$yc - $half}] [lindex $places 0] [expr {$yc + $half}]
        }
    }
    foot_vss [tap_places 0 $x(ptap1)]
    # The rail keeps clear of the flipped neighbour's, so that the two columns'
    # vss meet only in the foot.
    rect m1 [expr {$rule(m1_space) / 2.0}] $y(tap0) $rule(vss_rail) [expr {$tap2 + $rule(tap_width)}]

    # n-tap on the outer edge, nwell strip, vdd rail
    set ntap_y0 [expr {$y(vdd) - $rule(tap_width) / 2.0}]
    set ntap_y1 [expr {$height - $rule(nwell_pdiff)}]
    tap_islands nsd nsc $x(ntap) $ntap_y0 [expr {$x(ntap) + $rule(tap_width)}] $ntap_y1
    rect nwell $x(nwell) 0 $x(width) $height
    rect m1 [expr {$x(ntap) - 0.30}] $y(vdd0) $x(width) $height

    # spine from the drive up to the last ring contact, at m1's minimum width
    # because every bank line and control line crosses it
    rect m1 [expr {$x(spine) - 0.07}] [expr {$y(out) - 0.145}] [expr {$x(spine) + 0.07}] $y(spine_top)

    pin vss m1 [expr {$rule(m1_space) / 2.0}] $y(tap0) $rule(vss_rail) [expr {$y(tap0) + $rule(tap_width)}] inout ground

    set ::dcde_size [list $x(width) $height]
    set ::dcde_x [array get x]
    set ::dcde_y [array get y]
}
