# Drawing procedures for the DCDE and DCO layouts. Sizes in um.

# RULES (sky130, Magic and the kit's rule names)
array set rule {
    grid        0.005
    licon       0.17
    licon_gate  0.06
    licon_diff  0.06
    licon_pitch 0.34
    licon_pdiff 0.19
    poly_ext    0.13
    poly_space  0.21
    diff_space  0.28
    li_width    0.17
    li_ext      0.08
    mcon_m1     0.145
    via_half    0.13
    m1_half     0.185
    m2_half     0.13
    nwell_pdiff 0.18
    nwell_ndiff 0.34
    tap_height  0.41
    rail        0.55
    pc_space    0.24
    poly_gap    0.21
    ptap_nwell  0.15
    tap_width   0.41
    tap_end     0.12
    m1_space    0.14
    li_space    0.17
    vss_rail    0.50
}
# licon_gate (licon.11) keeps 0.055 to the gate, rounded up to the grid
# licon_pdiff (licon.14) is poly contact to diffusion
# mcon_m1 is half the height of an m1 pad over one mcon (m1.5)
# via_half, m1_half, m2_half size a via1 stack on one mcon (via.4a, via.5a, m2.4)
# pc_space is licon.9 with psdm.5a, the larger of the poly contact spacings to diffusion

proc on_grid {value} {
    global rule
    return [format %.3f [expr {round($value / $rule(grid)) * $rule(grid)}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# Bottom edges of the contacts in a column that fits a diffusion of width w
proc contact_rows {y0 w} {
    global rule
    set room [expr {$w - 2 * $rule(licon_diff)}]
    set count [expr {int(($room - $rule(licon)) / $rule(licon_pitch) + 1e-6) + 1}]
    set span [expr {($count - 1) * $rule(licon_pitch) + $rule(licon)}]
    set first [expr {$y0 + ($w - $span) / 2.0}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {$first + $i * $rule(licon_pitch)}]
    }
    return $rows
}

# One diffusion strip of nf gates of length l and width w, lower left at x0 y0.
# Regions are d_end at both ends and d_mid between gates. Returns two lists:
# the left edges of the gates and the left edges of the contact columns.
proc strip {diff fet contact x0 y0 w nf l d_end d_mid} {
    global rule
    set length [expr {2 * $d_end + $nf * $l + ($nf - 1) * $d_mid}]
    rect $diff $x0 $y0 [expr {$x0 + $length}] [expr {$y0 + $w}]

    set gates {}
    set columns [list [expr {$x0 + ($d_end - $rule(licon)) / 2.0}]]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + $d_end + $i * ($l + $d_mid)}]
        rect $fet $gx $y0 [expr {$gx + $l}] [expr {$y0 + $w}]
        lappend gates $gx
        set region [expr {$i == $nf - 1 ? $d_end : $d_mid}]
        lappend columns [expr {$gx + $l + ($region - $rule(licon)) / 2.0}]
    }

    set rows [contact_rows $y0 $w]
    foreach cx $columns {
        foreach cy $rows {
            rect $contact $cx $cy [expr {$cx + $rule(licon)}] [expr {$cy + $rule(licon)}]
        }
        rect li $cx [expr {[lindex $rows 0] - $rule(li_ext)}] \
            [expr {$cx + $rule(li_width)}] [expr {[lindex $rows end] + $rule(licon) + $rule(li_ext)}]
    }
    return [list $gates $columns $rows]
}

# A poly contact with its li pad stretched sideways (li.5), centred at cx cy
proc poly_contact {cx cy} {
    global rule
    set half [expr {$rule(licon) / 2.0}]
    rect poly [expr {$cx - $half - 0.05}] [expr {$cy - $half - 0.08}] \
        [expr {$cx + $half + 0.05}] [expr {$cy + $half + 0.08}]
    rect pc [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    rect li [expr {$cx - $half - $rule(li_ext)}] [expr {$cy - $half}] \
        [expr {$cx + $half + $rule(li_ext)}] [expr {$cy + $half}]
}

# A poly contact with its li pad stretched up and down
proc poly_contact_tall {cx cy} {
    global rule
    set half [expr {$rule(licon) / 2.0}]
    rect poly [expr {$cx - $half - 0.05}] [expr {$cy - $half - 0.08}] \
        [expr {$cx + $half + 0.05}] [expr {$cy + $half + 0.08}]
    rect pc [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    rect li [expr {$cx - $half}] [expr {$cy - $half - $rule(li_ext)}] \
        [expr {$cx + $half}] [expr {$cy + $half + $rule(li_ext)}]
}

proc mcon_at {cx cy} {
    global rule
    set half [expr {$rule(licon) / 2.0}]
    rect mcon [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

# mcon, m1 pad, via1 and the foot of an m2 line, centred at cx cy
proc via_stack {cx cy} {
    global rule
    mcon_at $cx $cy
    rect m1 [expr {$cx - $rule(m1_half)}] [expr {$cy - $rule(mcon_m1)}] \
        [expr {$cx + $rule(m1_half)}] [expr {$cy + $rule(mcon_m1)}]
    rect via1 [expr {$cx - $rule(via_half)}] [expr {$cy - $rule(via_half)}] \
        [expr {$cx + $rule(via_half)}] [expr {$cy + $rule(via_half)}]
}

# via1 between an m1 line and an m2 line crossing at cx cy
proc via1_at {cx cy} {
    global rule
    rect via1 [expr {$cx - $rule(via_half)}] [expr {$cy - $rule(via_half)}] \
        [expr {$cx + $rule(via_half)}] [expr {$cy + $rule(via_half)}]
}

# Port label on a layer, over the box x0 y0 x1 y1
proc pin {name layer x0 y0 x1 y1 {class inout} {use signal}} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make
    port class $class
    port use $use
}

proc device_length {nf l} {
    global p
    return [expr {2 * $p(d_end) + $nf * $l + ($nf - 1) * $p(d_mid)}]
}

# Strip of nf vertical gates with its poly carried ext beyond the diffusion
proc device {diff fet contact x0 y0 w nf l {ext 0.13}} {
    global p
    set result [strip $diff $fet $contact $x0 $y0 $w $nf $l $p(d_end) $p(d_mid)]
    foreach gx [lindex $result 0] {
        rect poly $gx [expr {$y0 - $ext}] [expr {$gx + $l}] [expr {$y0 + $w + $ext}]
    }
    return $result
}

# One finger with a horizontal gate: w across, contact rows below and above the
# gate. Returns the contact x edges and the bottom edges of the two rows.
proc vstrip {diff fet contact x0 y0 w l} {
    global rule p
    set d $p(d_end)
    set y1 [expr {$y0 + 2 * $d + $l}]
    rect $diff $x0 $y0 [expr {$x0 + $w}] $y1
    rect poly [expr {$x0 - 0.13}] [expr {$y0 + $d}] [expr {$x0 + $w + 0.13}] [expr {$y0 + $d + $l}]
    rect $fet $x0 [expr {$y0 + $d}] [expr {$x0 + $w}] [expr {$y0 + $d + $l}]
    set columns [contact_rows $x0 $w]
    set low [expr {$y0 + ($d - $rule(licon)) / 2.0}]
    set high [expr {$y1 - $d + ($d - $rule(licon)) / 2.0}]
    foreach cy [list $low $high] {
        foreach cx $columns {
            rect $contact $cx $cy [expr {$cx + $rule(licon)}] [expr {$cy + $rule(licon)}]
        }
        rect li [expr {[lindex $columns 0] - $rule(li_ext)}] $cy \
            [expr {[lindex $columns end] + $rule(licon) + $rule(li_ext)}] [expr {$cy + $rule(licon)}]
    }
    return [list $columns $low $high]
}

# Poly contact centred at cx cy, both pads stretched along dir (x or y)
proc pcon {cx cy {dir x}} {
    global rule
    set half [expr {$rule(licon) / 2.0}]
    if {$dir eq "x"} {
        lassign {0.08 0.05} ex ey
    } else {
        lassign {0.05 0.08} ex ey
    }
    rect poly [expr {$cx - $half - $ex}] [expr {$cy - $half - $ey}] [expr {$cx + $half + $ex}] [expr {$cy + $half + $ey}]
    rect pc [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    if {$dir eq "x"} {
        rect li [expr {$cx - $half - $rule(li_ext)}] [expr {$cy - $half}] [expr {$cx + $half + $rule(li_ext)}] [expr {$cy + $half}]
    } else {
        rect li [expr {$cx - $half}] [expr {$cy - $half - $rule(li_ext)}] [expr {$cx + $half}] [expr {$cy + $half + $rule(li_ext)}]
    }
}

# Centres of contacts spread over a run from a to b, tap_pitch apart
proc tap_places {a b} {
    global rule p
    set room [expr {$b - $a - 2 * $rule(tap_end) - $rule(licon)}]
    if {$room < 0} {
        error "tap run of [expr {$b - $a}] um is too short for one contact"
    }
    set count [expr {int($room / $p(tap_pitch) + 1e-6) + 1}]
    set span [expr {($count - 1) * $p(tap_pitch)}]
    set first [expr {($a + $b) / 2.0 - $span / 2.0}]
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        lappend places [on_grid [expr {$first + $i * $p(tap_pitch)}]]
    }
    return $places
}

# li from a contact column (left edge cx) between y0 and y1
proc li_column {cx y0 y1} {
    global rule
    rect li $cx [expr {min($y0, $y1)}] [expr {$cx + $rule(li_width)}] [expr {max($y0, $y1)}]
}

# Vertical place of the first and last contact of a strip of width w at y0
proc contact_span {y0 w} {
    global rule
    set rows [contact_rows $y0 $w]
    return [list [lindex $rows 0] [expr {[lindex $rows end] + $rule(licon)}]]
}

# Tap strip cut into one island per contact, so that no diffusion runs parallel
# to the li or metal that joins the contacts. With mcons set, each contact has
# its own li pad and mcon (li mcon), or a pad alone (li pad), or one li line
# joins the contacts (li line). a and b bound the contact places where they
# differ from the strip's own ends.
proc tap_islands {tap contact x0 y0 x1 y1 {li mcon} {a {}} {b {}}} {
    global rule p
    set half [expr {$rule(licon) / 2.0}]
    set gap 0.30
    set along [expr {$x1 - $x0 >= $y1 - $y0}]
    if {$along} {
        lassign [list $x0 $x1 [expr {($y0 + $y1) / 2.0}]] s0 s1 c
    } else {
        lassign [list $y0 $y1 [expr {($x0 + $x1) / 2.0}]] s0 s1 c
    }
    if {$a eq ""} {
        lassign [list $s0 $s1] a b
    }
    set places [tap_places $a $b]

    # islands, or one strip where the pitch leaves no room for a gap
    set cuts [list $s0]
    if {$p(tap_pitch) - $gap >= $rule(licon) + 2 * $rule(tap_end)} {
        foreach left [lrange $places 0 end-1] right [lrange $places 1 end] {
            set middle [expr {($left + $right) / 2.0}]
            lappend cuts [expr {$middle - $gap / 2.0}] [expr {$middle + $gap / 2.0}]
        }
    }
    lappend cuts $s1
    foreach {c0 c1} $cuts {
        if {$along} {
            rect $tap $c0 $y0 $c1 $y1
        } else {
            rect $tap $x0 $c0 $x1 $c1
        }
    }

    foreach s $places {
        if {$along} {
            lassign [list $s $c] cx cy
        } else {
            lassign [list $c $s] cx cy
        }
        rect $contact [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
        if {$li eq "line"} {
            continue
        }
        if {$along} {
            rect li [expr {$cx - $half - $rule(li_ext)}] [expr {$cy - $half}] [expr {$cx + $half + $rule(li_ext)}] [expr {$cy + $half}]
        } else {
            rect li [expr {$cx - $half}] [expr {$cy - $half - $rule(li_ext)}] [expr {$cx + $half}] [expr {$cy + $half + $rule(li_ext)}]
        }
        if {$li eq "mcon"} {
            mcon_at $cx $cy
        }
    }
    if {$li eq "line"} {
        set first [expr {[lindex $places 0] - $half - $rule(li_ext)}]
        set last [expr {[lindex $places end] + $half + $rule(li_ext)}]
        if {$along} {
            rect li $first [expr {$c - $half}] $last [expr {$c + $half}]
        } else {
            rect li [expr {$c - $half}] $first [expr {$c + $half}] $last
        }
    }
    return $places
}
