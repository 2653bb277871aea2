# DCO: five dcde columns side by side, band inverters and output buffer on the
# port side, ring on m3 over the feet, p+ guard ring on vss

# Columns from the left; odd columns are mirrored so that neighbours share wells and rails
proc column_order {} {
    return {x0 x4 x1 x3 x2}
}

# x in dco of a point at x in column i
proc column_x {i x} {
    lassign $::dcde_size width
    if {$i % 2} {
        return [expr {($i + 1) * $width - $x}]
    }
    return [expr {$i * $width + $x}]
}

# Stack from an m1 pad at x y to an m3 track at y3, m2 run between
proc m1_to_m3 {x y y3} {
    global rule
    rect m1 [expr {$x - $rule(m1_half)}] [expr {$y - $rule(mcon_m1)}] [expr {$x + $rule(m1_half)}] [expr {$y + $rule(mcon_m1)}]
    via1_at $x $y
    rect m2 [expr {$x - 0.17}] [expr {min($y, $y3) - 0.2}] [expr {$x + 0.17}] [expr {max($y, $y3) + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y3 - 0.14}] [expr {$x + 0.14}] [expr {$y3 + 0.14}]
}

# Label of an inner net on a layer at x y, so a faulty copy keeps the name
proc net_label {name layer x y} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
}

proc m3_track {x0 x1 y} {
    rect m3 [expr {min($x0, $x1) - 0.17}] [expr {$y - 0.17}] [expr {max($x0, $x1) + 0.17}] [expr {$y + 0.17}]
}

# Inverter of nf fingers with its p strip under the gap and its n strip over it.
# Gate contact left of the strips at the gap; drains joined in m1 over the n strip.
# Returns the gate x and the x of the first drain column.
proc aux_inverter {x0 nf wn wp} {
    global rule p y
    set l $p(l_inv)
    set xs [expr {$x0 + 0.40}]
    set n [device ndiff nfetlvt ndc $xs $y(ni_bot) $wn $nf $l]
    set pfet [device pdiff pfetlvt pdc $xs [expr {$y(pi_top) - $wp}] $wp $nf $l]
    set gates [lindex $n 0]
    foreach gx $gates {
        rect poly $gx [expr {$y(pi_top) - 0.1}] [expr {$gx + $l}] [expr {$y(ni_bot) + 0.1}]
    }
    rect poly [expr {$x0 - 0.165}] [expr {$y(gap) - 0.135}] [expr {[lindex $gates end] + $l}] [expr {$y(gap) + 0.135}]
    pcon $x0 $y(gap) x
    mcon_at $x0 $y(gap)

    set n_mid [expr {$y(ni_bot) + $wn / 2.0}]
    set p_mid [expr {$y(pi_top) - $wp / 2.0}]
    set drains {}
    set index 0
    foreach cx [lindex $n 1] {
        set mx [expr {$cx + 0.085}]
        if {$index % 2} {
            mcon_at $mx $n_mid
            mcon_at $mx $p_mid
            rect m1 [expr {$mx - 0.115}] [expr {$p_mid - 0.145}] [expr {$mx + 0.115}] [expr {$n_mid + 0.145}]
            lappend drains $mx
        } else {
            # sources on their own mcons to the rails, clear of the tap mcons
            set n_end [expr {$y(tap0) + ($rule(tap_width) - $rule(licon)) / 2.0 - $rule(li_space) - 0.03}]
            set p_end [expr {$y(vdd) + $rule(licon) / 2.0 + $rule(li_space) + 0.03}]
            li_column $cx [expr {$y(ni_bot) + 0.2}] $n_end
            li_column $cx [expr {$y(pi_top) - 0.2}] $p_end
            mcon_at $mx [expr {$n_end - $rule(licon) / 2.0}]
            mcon_at $mx [expr {$p_end + $rule(licon) / 2.0}]
            rect m1 [expr {$mx - 0.115}] [expr {$n_end - $rule(licon) - 0.06}] [expr {$mx + 0.115}] [expr {$y(vss0) + 0.05}]
            rect m1 [expr {$mx - 0.115}] [expr {$y(vdd1) - 0.05}] [expr {$mx + 0.115}] [expr {$p_end + $rule(licon) + 0.06}]
        }
        incr index
    }
    rect m1 [expr {[lindex $drains 0] - 0.115}] [expr {$n_mid - 0.145}] [expr {[lindex $drains end] + 0.115}] [expr {$n_mid + 0.145}]
    return [list $x0 [lindex $drains 0] [expr {$xs + [device_length $nf $l]}]]
}

proc draw_dco {} {
    global rule p x y
    lassign $::dcde_size width height
    array set x $::dcde_x
    array set y $::dcde_y

    load dco
    cellname writeable dco true

    set order [column_order]
    for {set i 0} {$i < 5} {incr i} {
        set name [lindex $order $i]
        if {$i % 2} {
            getcell dcde h child 0 0 parent [on_grid [expr {($i + 1) * $width}]]um 0
        } else {
            getcell dcde child 0 0 parent [on_grid [expr {$i * $width}]]um 0
        }
        identify $name
        set column($name) $i
    }

    # RING
    # Every connection spans two columns at most; three m3 tracks under the gap.
    set track(1) [expr {$y(gap) - 0.55}]
    set track(2) [expr {$y(gap) - 1.25}]
    set track(3) [expr {$y(gap) - 1.95}]
    set track(mon) [expr {$y(gap) - 2.65}]
    set links {x0 x1 1  x1 x2 2  x2 x3 1  x3 x4 3  x4 x0 2}
    foreach {from to t} $links {
        set xa [column_x $column($from) $x(spine)]
        set xb [column_x $column($to) $x(in)]
        m1_to_m3 $xa $y(out) $track($t)
        m1_to_m3 $xb $y(gap) $track($t)
        net_label n[expr {([string index $from 1] + 1) % 5}] m2 $xa $track($t)
        m3_track $xa $xb $track($t)
    }

    # PORT SIDE: output buffer, then the two band inverters, left of column 0
    set ntap_y0 [expr {$y(vdd) - $rule(tap_width) / 2.0}]
    set ntap_y1 [expr {$y(vdd) + $rule(tap_width) / 2.0}]
    set pitch_b1 0.45
    set nf_buf [expr {int($p(nf_buf))}]
    set buffer_width [expr {0.40 + [device_length $nf_buf $p(l_inv)]}]
    set band_width [expr {0.40 + [device_length 1 $p(l_inv)]}]
    set aux_x0 [expr {-(0.6 + $buffer_width + 0.9 + 2 * ($band_width + 0.9))}]
    set aux_x0 [expr {floor($aux_x0 * 100) / 100.0}]
    set gx [expr {$aux_x0 + 0.6}]
    lassign [aux_inverter $gx $nf_buf $p(wn_buf) $p(wp_buf)] buf_gate buf_drain buf_end
    set gx [expr {$buf_end + 0.9}]
    lassign [aux_inverter $gx 1 $p(wn_band) $p(wp_band)] b0_gate b0_drain b0_end
    set gx [expr {$b0_end + 0.9}]
    lassign [aux_inverter $gx 1 $p(wn_band) $p(wp_band)] b1_gate b1_drain b1_end

    # mon of x4 to the buffer gate
    set xm [column_x $column(x4) $x(mon)]
    m1_to_m3 $xm $y(mon) $track(mon)
    m1_to_m3 $buf_gate $track(mon) $track(mon)
    rect m1 [expr {$buf_gate - $rule(m1_half)}] $track(mon) [expr {$buf_gate + $rule(m1_half)}] [expr {$y(gap) + $rule(mcon_m1)}]
    m3_track $xm $buf_gate $track(mon)

    # band inverters: gates to b0 and b1, drains to bn0 and bn1
    foreach {gate drain i} [list $b0_gate $b0_drain 0 $b1_gate $b1_drain 1] {
        set yb [expr {$y(b) - $i * $pitch_b1}]
        set ybn [expr {$y(bn) + $i * $pitch_b1}]
        rect m1 [expr {$gate - $rule(m1_half)}] [expr {$y(gap) - $rule(mcon_m1)}] [expr {$gate + $rule(m1_half)}] [expr {$yb + $rule(mcon_m1)}]
        via1_at $gate $yb
        rect m1 [expr {$drain - 0.115}] [expr {$ybn - $rule(mcon_m1)}] [expr {$drain + 0.115}] [expr {$y(pi_top) - 0.2}]
        rect m1 [expr {$drain - $rule(m1_half)}] [expr {$ybn - $rule(mcon_m1)}] [expr {$drain + $rule(m1_half)}] [expr {$ybn + $rule(mcon_m1)}]
        via1_at $drain $ybn
    }

    # wells, taps and rails of the port side, joined to those of column 0
    rect nwell $aux_x0 0 0 [expr {$y(pi_top) + $rule(nwell_pdiff)}]
    tap_islands nsd nsc [expr {$aux_x0 + 0.25}] $ntap_y0 -0.15 $ntap_y1
    rect m1 [expr {$aux_x0 + 0.2}] $y(vdd0) 0 $y(vdd1)
    tap_islands psd psc [expr {$aux_x0 + 0.25}] $y(tap0) -0.15 [expr {$y(tap0) + $rule(tap_width)}]
    rect m1 [expr {$aux_x0 + 0.2}] $y(vss0) 0 $y(vss1)

    # GUARD RING
    set gx0 [expr {$aux_x0 - 0.90}]
    set gx1 [expr {5 * $width + 0.90}]
    set gy0 -0.90
    set gy1 [expr {$height + 0.90}]
    set side 0.50
    foreach {x0 y0 x1 y1} [list \
        $gx0 $gy0 $gx1 [expr {$gy0 + $side}] \
        $gx0 [expr {$gy1 - $side}] $gx1 $gy1 \
        $gx0 $gy0 [expr {$gx0 + $side}] $gy1 \
        [expr {$gx1 - $side}] $gy0 $gx1 $gy1] {
        set inset [expr {($side - $rule(tap_width)) / 2.0}]
        set tx0 [expr {$x0 + $inset}]
        set ty0 [expr {$y0 + $inset}]
        set tx1 [expr {$x1 - $inset}]
        set ty1 [expr {$y1 - $inset}]
        if {$tx1 - $tx0 < $ty1 - $ty0} {
            set ty0 [expr {$ty0 + $side + 0.2}]
            set ty1 [expr {$ty1 - $side - 0.2}]
        }
        tap_islands psd psc $tx0 $ty0 $tx1 $ty1
        rect m1 $x0 $y0 $x1 $y1
    }

    # m4 straps on the shared vss edges of the columns, from the bottom of the ring
    # to the foot's vss rail, so that the drive takes its vss from the near side
    set yt [expr {$y(tap0) + $rule(tap_width) / 2.0}]
    set yg [expr {$gy0 + $side / 2.0}]
    foreach xs [list 0.25 [expr {2 * $width}] [expr {4 * $width}]] {
        set half [expr {$xs < $width ? 0.2 : 0.4}]
        foreach yv [list $yg $yt] {
            rect via1 [expr {$xs - $half}] [expr {$yv - 0.13}] [expr {$xs + $half}] [expr {$yv + 0.13}]
            rect m2 [expr {$xs - $half - 0.1}] [expr {$yv - 0.2}] [expr {$xs + $half + 0.1}] [expr {$yv + 0.2}]
            rect via2 [expr {$xs - $half}] [expr {$yv - 0.14}] [expr {$xs + $half}] [expr {$yv + 0.14}]
            rect m3 [expr {$xs - $half - 0.15}] [expr {$yv - 0.23}] [expr {$xs + $half + 0.15}] [expr {$yv + 0.23}]
            rect via3 [expr {$xs - $half}] [expr {$yv - 0.16}] [expr {$xs + $half}] [expr {$yv + 0.16}]
        }
        rect m4 [expr {$xs - $half - 0.2}] $gy0 [expr {$xs + $half + 0.2}] [expr {$yt + 0.3}]
    }

    # vss rail of every column up to the ring, clear of its flipped neighbour's
    set tap2_top [expr {$height - 0.2}]
    set gap [expr {$rule(m1_space) / 2.0}]
    for {set i 0} {$i < 5} {incr i} {
        set edge [expr {($i + $i % 2) * $width}]
        set inner [expr {$i % 2 ? $edge - $rule(vss_rail) : $edge + $gap}]
        set outer [expr {$i % 2 ? $edge - $gap : $edge + $rule(vss_rail)}]
        rect m1 $inner [expr {$tap2_top - 0.2}] $outer [expr {$gy1 - $side + 0.01}]
    }

    # control lines out to the left edge
    set lines [list b0 $y(b) b1 [expr {$y(b) - $pitch_b1}]]
    foreach {name line_y} $::dcde_controls {
        lappend lines $name $line_y
    }
    foreach {name line_y} $lines {
        rect m2 $gx0 [expr {$line_y - $rule(m2_half)}] 0 [expr {$line_y + $rule(m2_half)}]
        pin $name m2 $gx0 [expr {$line_y - $rule(m2_half)}] [expr {$gx0 + 0.3}] [expr {$line_y + $rule(m2_half)}] input
    }
    foreach i {0 1} {
        set line_y [expr {$y(bn) + $i * $pitch_b1}]
        set drain [expr {$i ? $b1_drain : $b0_drain}]
        rect m2 [expr {$drain - 0.2}] [expr {$line_y - $rule(m2_half)}] 0 [expr {$line_y + $rule(m2_half)}]
    }

    set n_mid [expr {$y(ni_bot) + $p(wn_buf) / 2.0}]
    pin out m1 [expr {$buf_drain - 0.115}] [expr {$n_mid - 0.145}] [expr {$buf_drain + 0.115}] [expr {$n_mid + 0.145}] output
    pin vdd m1 [expr {$aux_x0 + 0.2}] $y(vdd0) [expr {$aux_x0 + 0.7}] $y(vdd1) inout power
    pin vss m1 $gx0 $gy0 [expr {$gx0 + $side}] [expr {$gy0 + $side}] inout ground
    set ::dco_size [list [expr {$gx1 - $gx0}] [expr {$gy1 - $gy0}]]
}
