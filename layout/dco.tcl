# DCO: five DCDE strips, the output buffer, the ring channel and a guard ring

# Output buffer strip, drawn like the stage inverter
proc draw_buffer {} {
    global rule p
    array set y [stage_levels]
    set height $y(height)
    load dcobuf
    cellname writeable dcobuf true

    set x0 0.60
    lassign [inverter $x0 $y(yn0) $y(yp0) [expr {int($p(nf_buf))}] $p(wn_buf) $p(wp_buf) $y(gate_low) \
        [list $y(vss) $y(vdd)]] sources drains x_end
    set width [expr {ceil(($x_end + 0.60) * 100) / 100.0}]
    rect nwell [expr {$x0 - $rule(nwell_pdiff)}] [expr {$y(yp0) - $rule(nwell_pdiff)}] \
        [expr {$x_end + $rule(nwell_pdiff)}] $height

    set half $rule(mcon_m1)
    foreach cx $sources {
        mcon_at [expr {$cx + 0.085}] $y(gate_low)
    }
    rect m1 0 [expr {$y(gate_low) - $half}] [expr {[lindex $sources end] + 0.085 + $rule(m1_half)}] \
        [expr {$y(gate_low) + $half}]
    foreach cx $drains {
        mcon_at [expr {$cx + 0.085}] $y(gate_high)
    }
    rect m1 0 [expr {$y(gate_high) - $half}] [expr {[lindex $drains end] + 0.085 + $rule(m1_half)}] \
        [expr {$y(gate_high) + $half}]

    tap_row psd psc 0 $width $y(vss) 0 $rule(rail) 0 0.48
    tap_row nsd nsc $x0 $x_end $y(vdd) [expr {$height - 0.62}] $height
    rect m1 0 [expr {$height - 0.62}] $width $height

    pin in m1 0 [expr {$y(gate_low) - $half}] 0.3 [expr {$y(gate_low) + $half}] input
    pin out m1 0 [expr {$y(gate_high) - $half}] 0.3 [expr {$y(gate_high) + $half}] output
    pin vdd m1 0 [expr {$height - 0.62}] 0.5 $height inout power
    pin vss m1 0 0 0.5 $rule(rail) inout ground
    return $width
}

# Place a cell over the row from y to y + height, flipped about the x axis if asked
proc place {cell name y height flip} {
    if {$flip} {
        getcell $cell v child 0 [on_grid $height]um parent 0 [on_grid $y]um
    } else {
        getcell $cell child 0 0 parent 0 [on_grid $y]um
    }
    identify $name
}

proc draw_dco {} {
    global rule p
    array set y [stage_levels]
    set height $y(height)
    lassign $::dcde_size width
    array set pinY $::dcde_pins
    set buffer_width [draw_buffer]

    load dco
    cellname writeable dco true

    # rows 0 to 4 are the stages, row 5 the buffer; odd rows are flipped so
    # that neighbours share their rails and wells
    for {set i 0} {$i < 5} {incr i} {
        place dcde x$i [expr {$i * $height}] $height [expr {$i % 2}]
    }
    place dcobuf xbuf [expr {5 * $height}] $height 1

    # ring channel, one m2 track per net, left of the rows
    set track(n0) -0.60
    set track(odd) -1.20
    set track(even) -1.80
    set track(mon) -2.40
    set track(vdd) -3.00
    set channel_x0 -3.40
    set half $rule(mcon_m1)
    set wires {}
    lappend wires n0 n0 4 out 0 in
    lappend wires n1 odd 0 out 1 in
    lappend wires n2 even 1 out 2 in
    lappend wires n3 odd 2 out 3 in
    lappend wires n4 even 3 out 4 in
    foreach {net name row_a pin_a row_b pin_b} $wires {
        set tx $track($name)
        set ya [row_y $row_a $pinY($pin_a) $height]
        set yb [row_y $row_b $pinY($pin_b) $height]
        rect m2 [expr {$tx - $rule(m2_half)}] [expr {min($ya, $yb) - 0.3}] \
            [expr {$tx + $rule(m2_half)}] [expr {max($ya, $yb) + 0.3}]
        foreach yy [list $ya $yb] {
            rect m1 [expr {$tx - $rule(m1_half)}] [expr {$yy - $half}] 0.3 [expr {$yy + $half}]
            via1_at $tx $yy
        }
    }

    # mon of x4 to the buffer input
    set tx $track(mon)
    set ya [row_y 4 $pinY(mon) $height]
    set yb [row_y 5 $y(gate_low) $height]
    rect m2 [expr {$tx - $rule(m2_half)}] [expr {$ya - 0.3}] [expr {$tx + $rule(m2_half)}] [expr {$yb + 0.3}]
    foreach yy [list $ya $yb] {
        rect m1 [expr {$tx - $rule(m1_half)}] [expr {$yy - $half}] 0.3 [expr {$yy + $half}]
        via1_at $tx $yy
    }

    # buffer output
    set yout [row_y 5 $y(gate_high) $height]
    rect m1 [expr {$track(vdd) - 0.3}] [expr {$yout - $half}] 0.3 [expr {$yout + $half}]
    pin out m1 [expr {$track(vdd) - 0.3}] [expr {$yout - $half}] [expr {$track(vdd)}] [expr {$yout + $half}] output

    # vdd rails at H, 3H and 5H to one track
    set tx $track(vdd)
    rect m2 [expr {$tx - $rule(m2_half)}] [expr {$height - 0.45}] [expr {$tx + $rule(m2_half)}] [expr {5 * $height + 0.45}]
    foreach row {1 3 5} {
        set yy [expr {$row * $height}]
        rect m1 [expr {$tx - $rule(m1_half)}] [expr {$yy - 0.45}] 0.3 [expr {$yy + 0.45}]
        via1_at $tx [expr {$yy - 0.22}]
        via1_at $tx [expr {$yy + 0.22}]
    }
    pin vdd m2 [expr {$tx - $rule(m2_half)}] [expr {$height - 0.45}] [expr {$tx + $rule(m2_half)}] [expr {$height + 0.45}] inout power

    # guard ring, p+ tap on vss, joined to the vss rails at 0, 2H, 4H and 6H
    set gx0 [expr {$channel_x0 - 1.0}]
    set gx1 [expr {$width + 1.0}]
    set gy0 -1.0
    set gy1 [expr {6 * $height + 1.0}]
    tap_row psd psc $gx0 $gx1 [expr {$gy0 + 0.275}] $gy0 [expr {$gy0 + 0.55}]
    tap_row psd psc $gx0 $gx1 [expr {$gy1 - 0.275}] [expr {$gy1 - 0.55}] $gy1
    ring_side $gx0 [expr {$gy0 + 0.55}] [expr {$gy1 - 0.55}]
    ring_side [expr {$gx1 - 0.55}] [expr {$gy0 + 0.55}] [expr {$gy1 - 0.55}]
    rect m1 $gx0 [expr {$gy0 + 0.5}] $gx1 0.2
    foreach row {2 4} {
        set yy [expr {$row * $height}]
        rect m1 $gx0 [expr {$yy - 0.45}] 0.3 [expr {$yy + 0.45}]
        rect m1 [expr {$width - 0.3}] [expr {$yy - 0.45}] $gx1 [expr {$yy + 0.45}]
    }
    set yy [expr {6 * $height}]
    rect m1 $gx0 [expr {$yy - 0.45}] [expr {$buffer_width}] [expr {$gy1 - 0.5}]
    pin vss m1 $gx0 $gy0 [expr {$gx0 + 0.55}] [expr {$gy0 + 0.55}] inout ground

    # control lines to the top edge
    foreach {name cx} $::dcde_controls {
        rect m2 [expr {$cx - $rule(m2_half)}] [expr {5 * $height - 0.1}] [expr {$cx + $rule(m2_half)}] $gy1
        pin $name m2 [expr {$cx - $rule(m2_half)}] [expr {$gy1 - 0.3}] [expr {$cx + $rule(m2_half)}] $gy1 input
    }
    set ::dco_size [list [expr {$gx1 - $gx0}] [expr {$gy1 - $gy0}]]
}

# y of a pin of row i, whose odd rows are flipped
proc row_y {i value height} {
    if {$i % 2} {
        return [expr {($i + 1) * $height - $value}]
    }
    return [expr {$i * $height + $value}]
}

# Vertical side of the guard ring, tap and m1
proc ring_side {x0 y0 y1} {
    global rule
    set half [expr {$rule(licon) / 2.0}]
    set xc [expr {$x0 + 0.275}]
    rect psd [expr {$xc - 0.205}] [expr {$y0 - 0.48}] [expr {$xc + 0.205}] [expr {$y1 + 0.48}]
    set pitch 0.51
    set count [expr {int(($y1 - $y0 - 0.24 - $rule(licon)) / $pitch) + 1}]
    set first [expr {($y0 + $y1) / 2.0 - (($count - 1) * $pitch + $rule(licon)) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set cy [expr {$first + $i * $pitch}]
        rect psc [expr {$xc - $half}] $cy [expr {$xc + $half}] [expr {$cy + $rule(licon)}]
        rect mcon [expr {$xc - $half}] $cy [expr {$xc + $half}] [expr {$cy + $rule(licon)}]
    }
    rect li [expr {$xc - $half}] [expr {$first - $rule(li_ext)}] [expr {$xc + $half}] \
        [expr {$first + ($count - 1) * $pitch + $rule(licon) + $rule(li_ext)}]
    rect m1 $x0 $y0 [expr {$x0 + 0.55}] $y1
}
