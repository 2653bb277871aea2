# Stage sizes of the band DCO chosen by predicted margin over a small grid

package require murex::param
package require murex::predict
package require murex::switches

namespace eval ::murex::size {
    namespace export grid readGrid candidates scale figures margins rank

    variable target 125.0                       ;# MHz
    variable bandTopShare 8.0                   ;# % of band 0's top over the target at tt
    variable tie 0.005                          ;# least margins closer than this are equal
    variable fastBias 1.08                      ;# worst f error of the prediction on the extracted dco, rounded up
    variable stages 5
    variable leastLength 0.35                   ;# um, every lvt device
    variable leastWidth 0.42                    ;# um, every lvt device

    # aims of the plan's sizing table, and the sense of each figure
    variable aims {
        fastest_mhz  {aim 165  sense above}
        slowest_mhz  {aim 90   sense below}
        m_over_k     {aim 1.25 sense above}
        lsb_low_mhz  {aim 0.35 sense above}
        lsb_high_mhz {aim 0.7  sense below}
        current_ua   {aim 120  sense below}
        area_um2     {aim 6000 sense below}
    }

    # sizes searched, and those that follow them at the reference's ratios
    variable defaultGrid {
        wn_base {0.70 0.77 0.84 0.91 0.98}
        wn_seg  {0.42 0.56}
        nf_cvar {2 4}
        w_fvar  {0.42 0.50 0.60}
        w_fsw   {1.0 2.0}
        w_csw   {0.42 0.52 0.62}
        w_cpu   {0.42 0.52}
        w_fpu   {0.42 0.52}
    }
    variable ties {
        wp_base wn_base
        wp_seg  wn_seg
        wn_en   wn_seg
        wp_en   wn_seg
    }
    variable lengths {l_inv l_sw l_fvar l_cvar}
    variable widths {
        wn_base wp_base wn_seg wp_seg wn_en wp_en wn_load wp_load wn_band wp_band wn_buf wp_buf
        w_fvar w_cvar w_fsw w_fpu w_csw w_cpu
    }
}

# GRID
# A grid file holds one size a line: its name and the values to search.
proc ::murex::size::readGrid {path} {
    if {![file exists $path]} {
        error "grid file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set grid [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        regsub {#.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set name [lindex $words 0]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "$path:$lineno: \"$name\" is not a size name"
        }
        if {[dict exists $grid $name]} {
            error "$path:$lineno: $name is given twice"
        }
        if {[llength $words] < 2} {
            error "$path:$lineno: $name has no value"
        }
        foreach value [lrange $words 1 end] {
            if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
                error "$path:$lineno: $name value \"$value\" is not a positive number"
            }
        }
        dict set grid $name [lrange $words 1 end]
    }
    if {[dict size $grid] == 0} {
        error "grid file $path holds no size"
    }
    return $grid
}

# Every candidate of GRID as a dict of sizes, from REFERENCE (the sizes of the
# fit) with the tied sizes kept at the reference's ratios. Each size is
# checked against the kit's models.
proc ::murex::size::candidates {grid reference} {
    variable ties
    dict for {name values} $grid {
        if {![dict exists $reference $name]} {
            error "the grid sizes $name, which the parameter file does not set"
        }
        if {[dict exists $ties $name]} {
            error "the grid sizes $name, which follows [dict get $ties $name]"
        }
    }
    set all [list $reference]
    dict for {name values} $grid {
        set grown {}
        foreach candidate $all {
            foreach value $values {
                dict set candidate $name [expr {double($value)}]
                lappend grown $candidate
            }
        }
        set all $grown
    }
    set result {}
    foreach candidate $all {
        dict for {name leader} $ties {
            if {[dict exists $grid $leader]} {
                set ratio [expr {[dict get $reference $name] / double([dict get $reference $leader])}]
                dict set candidate $name [expr {round([dict get $candidate $leader] * $ratio * 1000) / 1000.0}]
            }
        }
        Modelled $candidate
        lappend result $candidate
    }
    return $result
}

# Every lvt device must lie inside the kit's models.
proc ::murex::size::Modelled {sizes} {
    variable lengths
    variable widths
    variable leastLength
    variable leastWidth
    foreach name $lengths {
        if {[dict exists $sizes $name] && [dict get $sizes $name] < $leastLength - 1e-9} {
            error "$name = [dict get $sizes $name] um lies under the least lvt length of the kit's models, $leastLength um"
        }
    }
    foreach name $widths {
        if {[dict exists $sizes $name] && [dict get $sizes $name] < $leastWidth - 1e-9} {
            error "$name = [dict get $sizes $name] um lies under the least lvt width of the kit's models, $leastWidth um"
        }
    }
    foreach name {nf_base nf_seg nf_buf nf_cvar} {
        if {[dict exists $sizes $name]} {
            set value [dict get $sizes $name]
            if {$value != int($value) || int($value) < 2 || int($value) % 2} {
                error "$name must be an even finger count of 2 or more, not $value"
            }
        }
    }
}

# SCALING
# The constants of one corner of the fit at the sizes of a candidate. Drive,
# loads and crowbar currents scale with the widths they come from, and the
# lengths and every size that is not scaled must equal the fit's.
proc ::murex::size::scale {fitCorner sizes} {
    if {![dict exists $fitCorner params]} {
        error "the fit records no sizes, so it cannot be scaled"
    }
    set fitted [dict get $fitCorner params]
    set scaled {nf_base wn_base wp_base nf_seg wn_seg wp_seg wn_en wp_en w_fvar w_cvar nf_cvar w_fsw w_fpu w_csw w_cpu}
    dict for {name value} $fitted {
        if {$name ni $scaled && [dict exists $sizes $name] && abs([dict get $sizes $name] - $value) > 1e-9} {
            error "$name = [dict get $sizes $name] cannot be scaled from the fit's $value; characterise at it"
        }
    }
    foreach name $scaled {
        if {$name ne "nf_cvar" && ![dict exists $fitted $name]} {
            error "the fit records no $name"
        }
        if {![dict exists $sizes $name]} {
            error "the candidate sets no $name"
        }
    }
    set was [dict create {*}$fitted]
    set now $sizes

    # base inverter
    set n [Ratio $was $now {nf_base wn_base}]
    set p [Ratio $was $now {nf_base wp_base}]
    set both [expr {([dict get $now wn_base] + [dict get $now wp_base]) * [dict get $now nf_base]
        / (([dict get $was wn_base] + [dict get $was wp_base]) * [dict get $was nf_base])}]
    set c $fitCorner
    set mean [expr {([dict get $c id_base_n_ua] * $n + [dict get $c id_base_p_ua] * $p)
        / ([dict get $c id_base_n_ua] + [dict get $c id_base_p_ua])}]
    dict set c id_base_ua [expr {[dict get $c id_base_ua] * $mean}]
    dict set c id_base_n_ua [expr {[dict get $c id_base_n_ua] * $n}]
    dict set c id_base_p_ua [expr {[dict get $c id_base_p_ua] * $p}]
    foreach key {base_in_ff base_out_ff base_miller_in_ff base_miller_out_ff} {
        dict set c $key [expr {[dict get $c $key] * $both}]
    }
    dict set c base_crowbar_p_ua [expr {[dict get $c base_crowbar_p_ua] * $p}]
    dict set c base_crowbar_n_ua [expr {[dict get $c base_crowbar_n_ua] * $n}]

    # segment: input device in series with its enable
    set n [expr {[Series $now wn_seg wn_en] / [Series $was wn_seg wn_en] * [dict get $now nf_seg] / double([dict get $was nf_seg])}]
    set p [expr {[Series $now wp_seg wp_en] / [Series $was wp_seg wp_en] * [dict get $now nf_seg] / double([dict get $was nf_seg])}]
    set both [expr {([dict get $now wn_seg] + [dict get $now wp_seg]) * [dict get $now nf_seg]
        / (([dict get $was wn_seg] + [dict get $was wp_seg]) * [dict get $was nf_seg])}]
    set mean [expr {([dict get $c id_segment_n_ua] * $n + [dict get $c id_segment_p_ua] * $p)
        / ([dict get $c id_segment_n_ua] + [dict get $c id_segment_p_ua])}]
    dict set c id_segment_ua [expr {[dict get $c id_segment_ua] * $mean}]
    dict set c id_segment_n_ua [expr {[dict get $c id_segment_n_ua] * $n}]
    dict set c id_segment_p_ua [expr {[dict get $c id_segment_p_ua] * $p}]
    foreach state {on off} {
        foreach term {in out miller_in miller_out} {
            set key segment_${state}_${term}_ff
            dict set c $key [expr {[dict get $c $key] * $both}]
        }
    }
    dict set c segment_on_crowbar_p_ua [expr {[dict get $c segment_on_crowbar_p_ua] * $p}]
    dict set c segment_on_crowbar_n_ua [expr {[dict get $c segment_on_crowbar_n_ua] * $n}]

    # varactor units
    set fine [Ratio $was $now w_fvar]
    foreach key {unit_on_ff unit_off_ff dcu_ff cox_wl_ff} {
        if {[dict exists $c fine $key]} {
            dict set c fine $key [expr {[dict get $c fine $key] * $fine}]
        }
    }
    dict set c fine w_um [dict get $now w_fvar]
    set coarse [Ratio $was $now w_cvar]
    foreach key {finger_on_ff finger_off_ff fixed_on_ff fixed_off_ff dcu_finger_ff} {
        if {[dict exists $c coarse $key]} {
            dict set c coarse $key [expr {[dict get $c coarse $key] * $coarse}]
        }
    }
    dict set c coarse finger_w_um [dict get $now w_cvar]

    dict set c params [dict merge $fitted $now]
    return $c
}

proc ::murex::size::Ratio {was now names} {
    set ratio 1.0
    foreach name $names {
        set ratio [expr {$ratio * [dict get $now $name] / double([dict get $was $name])}]
    }
    return $ratio
}

# Conductance of two devices in series, in units of width
proc ::murex::size::Series {sizes first second} {
    return [expr {1.0 / (1.0 / [dict get $sizes $first] + 1.0 / [dict get $sizes $second])}]
}

# LAG
# Share of a unit's on-load that its bank node takes within an edge of T ns,
# as the mean of a first-order step response over the edge: tau is the
# switch's on-resistance times the unit's on-load.
proc ::murex::size::lagShare {ohms onFf edgeNs} {
    set tau [expr {$ohms * $onFf * 1e-6}]      ;# ohm fF = 1e-15 s, so 1e-6 ns
    if {$tau <= 0 || $edgeNs <= 0} {
        error "lag: resistance, load and edge must be positive"
    }
    return [expr {1.0 - $tau / $edgeNs * (1.0 - exp(-$edgeNs / $tau))}]
}

# Share of the on-load that a coarse and a fine unit take within the edge of
# a ring at the target frequency (two stage delays) at one corner. The switch
# charges the inverted channel, so tau is its on-resistance times Cox W L of
# the unit's fingers.
proc ::murex::size::lag {fitCorner sizes} {
    variable target
    variable stages
    set switch [dict get $fitCorner switches nfet_01v8_lvt]
    set widths [dict get $switch widths_um]
    set ohms [dict get $switch ron_ohm]
    set cox [dict get $fitCorner cox_ff_per_um2]
    set edge [expr {2.0 * 1e3 / (2.0 * $stages * $target)}]
    set coarseCox [expr {$cox * int([dict get $sizes nf_cvar]) * [dict get $sizes w_cvar] * [dict get $sizes l_cvar]}]
    set fineCox [expr {$cox * [dict get $sizes w_fvar] * [dict get $sizes l_fvar]}]
    set coarse [lagShare [::murex::switches::resistance $widths $ohms [dict get $sizes w_csw]] $coarseCox $edge]
    set fine [lagShare [::murex::switches::resistance $widths $ohms [dict get $sizes w_fsw]] $fineCox $edge]
    return [dict create coarse $coarse fine $fine]
}

# A fit corner with the units' on-loads cut to the share that their switches
# let them reach within an edge.
proc ::murex::size::lagged {fitCorner} {
    set shares [lag $fitCorner [dict get $fitCorner params]]
    dict set fitCorner coarse finger_on_ff [expr {[dict get $fitCorner coarse finger_on_ff] * [dict get $shares coarse]}]
    dict set fitCorner coarse fixed_on_ff [expr {[dict get $fitCorner coarse fixed_on_ff] * [dict get $shares coarse]}]
    dict set fitCorner fine unit_on_ff [expr {[dict get $fitCorner fine unit_on_ff] * [dict get $shares fine]}]
    dict set fitCorner lag $shares
    return $fitCorner
}

# FIGURES
# The figures of one candidate from its scaled corners (a dict of corner name
# to fit corner), its wiring and its area. The tt corner gives the current.
proc ::murex::size::figures {corners wiring area} {
    set fastest {}
    set slowest {}
    set mk {}
    set lsbs {}
    set lags {}
    set result [dict create]
    foreach name [lsort [dict keys $corners]] {
        set fitCorner [lagged [dict get $corners $name]]
        set table [dict create]
        foreach code [::murex::predict::codes] {
            set row [::murex::predict::corner $fitCorner [dict get $fitCorner params] $wiring {*}$code]
            dict set table $code [list [dict get $row f_mhz] [dict get $row idd_ua]]
        }
        set summary [::murex::predict::summary $table]
        lappend fastest [list [dict get $summary band2_fastest_mhz] $name]
        lappend slowest [list [dict get $summary band0_slowest_mhz] $name]
        if {[dict get $summary target_band] eq "none"} {
            error "corner $name: no band holds 125 MHz"
        }
        lappend mk [list [expr {$::murex::predict::fineUnits / [dict get $summary k_fine_steps]}] $name]
        lappend lsbs [list [dict get $summary lsb_mhz] $name]
        set shares [dict get $fitCorner lag]
        lappend lags [list [expr {min([dict get $shares coarse], [dict get $shares fine])}] $name]
        dict set result corner $name $summary

        if {$name eq "tt"} {
            dict set result band0_top_over_target_pct [dict get $summary band0_top_over_target_pct]
            dict set result current_ua [scoredCurrent $table $summary]
        }
    }
    if {![dict exists $result current_ua]} {
        error "the fit has no corner tt, where the current is judged"
    }
    set least [lindex [lsort -real -index 0 $fastest] 0]
    dict set result fastest_mhz [lindex $least 0]
    dict set result fastest_corner [lindex $least 1]
    set greatest [lindex [lsort -real -index 0 -decreasing $slowest] 0]
    dict set result slowest_mhz [lindex $greatest 0]
    dict set result slowest_corner [lindex $greatest 1]
    dict set result m_over_k [lindex [lsort -real -index 0 $mk] 0 0]
    dict set result lsb_low_mhz [lindex [lsort -real -index 0 $lsbs] 0 0]
    dict set result lsb_high_mhz [lindex [lsort -real -index 0 -decreasing $lsbs] 0 0]
    dict set result lag_share [lindex [lsort -real -index 0 $lags] 0 0]
    dict set result area_um2 $area
    return $result
}

# The current near the target at tt: band 0's when its top lies at least
# bandTopShare above the target, else the greater of band 0's and band 1's,
# because the ring may put the target in either.
proc ::murex::size::scoredCurrent {table summary} {
    variable bandTopShare
    set current [dict get $summary target_idd_ua]
    if {[dict get $summary band0_top_over_target_pct] < $bandTopShare} {
        foreach band {0 1} {
            set code [::murex::predict::nearTarget $table $band]
            if {$code ne ""} {
                set current [expr {max($current, [lindex [dict get $table $code] 1])}]
            }
        }
    }
    return $current
}

# MARGINS
# The limits of each figure from the limits file's rows: a dict of figure to
# limit, with the sense of the limit.
proc ::murex::size::limits {specs} {
    set wanted {
        range_high   min fastest_mhz
        range_low    max slowest_mhz
        lsb          min lsb_low_mhz
        lsb          max lsb_high_mhz
        current      max current_ua
        area         max area_um2
    }
    set result [dict create m_over_k 1.0]
    foreach {row bound figure} $wanted {
        set found 0
        foreach spec $specs {
            if {[dict get $spec name] eq $row && [dict exists $spec $bound]} {
                set value [dict get $spec $bound]
                if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                    error "limits: $row $bound is \"$value\", not a number"
                }
                dict set result $figure [expr {double($value)}]
                set found 1
            }
        }
        if {!$found} {
            error "limits: the limits file has no $bound of row $row"
        }
    }
    return $result
}

# Margin of every figure against its aim and its limit, each as a share of
# the limit, positive on the side that favours the design.
proc ::murex::size::margins {figures limits} {
    variable aims
    set result [dict create]
    dict for {name entry} $aims {
        set value [dict get $figures $name]
        set aim [dict get $entry aim]
        set limit [dict get $limits $name]
        if {[dict get $entry sense] eq "above"} {
            set toAim [expr {($value - $aim) / $limit}]
            set toLimit [expr {($value - $limit) / $limit}]
        } else {
            set toAim [expr {($aim - $value) / $limit}]
            set toLimit [expr {($limit - $value) / $limit}]
        }
        dict set result $name [dict create value $value aim $toAim limit $toLimit]
    }
    return $result
}

# A candidate is kept when every limit holds with some margin. The fastest
# code is judged at its prediction over fastBias, because the prediction reads
# high on the extracted ring and range_high would be missed on that side.
# Returns the reason it is dropped, or an empty string.
proc ::murex::size::refusal {margins} {
    variable fastBias
    set reasons {}
    dict for {name entry} $margins {
        if {[dict get $entry limit] <= 0} {
            lappend reasons [format "%s %.4g misses its limit by %.2f%%" $name [dict get $entry value] [expr {-100 * [dict get $entry limit]}]]
        }
    }
    set fastest [dict get $margins fastest_mhz]
    set limit [expr {[dict get $fastest value] / (1 + [dict get $fastest limit])}]
    set derated [expr {[dict get $fastest value] / $fastBias}]
    if {[dict get $fastest limit] > 0 && $derated <= $limit} {
        lappend reasons [format "fastest_mhz %.4g reads %.4g at the prediction's worst error, under %.4g" \
            [dict get $fastest value] $derated $limit]
    }
    return [join $reasons {; }]
}

# A searched table is accepted on its drawn candidate when every limit still
# holds and the least margin has not fallen by more than the table's
# rounding. Returns the reason it is not.
proc ::murex::size::accept {searched checked} {
    set refusal [refusal [dict get $checked margins]]
    if {$refusal ne ""} {
        return "the drawn candidate misses a limit: $refusal"
    }
    lassign [leastMargin [dict get $searched margins]] before beforeName
    lassign [leastMargin [dict get $checked margins]] after afterName
    if {$after < $before - 1e-8} {
        return [format "the drawn candidate lost margin, %+.2f%% (%s) against %+.2f%% (%s) searched" \
            [expr {100 * $after}] $afterName [expr {100 * $before}] $beforeName]
    }
    return ""
}

proc ::murex::size::leastMargin {margins} {
    set least {}
    dict for {name entry} $margins {
        if {$least eq "" || [dict get $entry aim] < [lindex $least 0]} {
            set least [list [dict get $entry aim] $name]
        }
    }
    return $least
}

# Kept candidates from the greatest least margin down. Least margins within
# tie of the best are equal, and among them the smaller area goes first, then
# the greater least margin, then the grid's order. The rest follow by least
# margin.
proc ::murex::size::rank {entries} {
    variable tie
    set keyed {}
    set index 0
    foreach entry $entries {
        lappend keyed [list [lindex [leastMargin [dict get $entry margins]] 0] \
            [dict get $entry margins area_um2 value] $index $entry]
        incr index
    }
    set sorted [lsort -real -decreasing -index 0 [lsort -integer -index 2 $keyed]]
    set best [lindex $sorted 0 0]
    set tied {}
    set rest {}
    foreach item $sorted {
        if {[lindex $item 0] >= $best - $tie} {
            lappend tied $item
        } else {
            lappend rest $item
        }
    }
    set tied [lsort -real -index 1 [lsort -real -decreasing -index 0 [lsort -integer -index 2 $tied]]]
    set result {}
    foreach item [concat $tied $rest] {
        lappend result [lindex $item 3]
    }
    return $result
}

# PARAMETER FILE
# The lines of the reference parameter file with every .param set to the
# value of SIZES, its leading comment replaced by HEADER.
proc ::murex::size::paramLines {reference sizes header} {
    set channel [open $reference r]
    set text [read $channel]
    close $channel
    set lines $header
    set written {}
    set leading 1
    foreach line [split [string trimright $text] \n] {
        if {$leading && [string match {[*]*} $line]} {
            continue
        }
        set leading 0
        if {[regexp -nocase {^(\.param\s+)([A-Za-z_][A-Za-z0-9_]*)(\s*=\s*)(\S+)(.*)$} $line -> lead name equals value tail]} {
            set name [string tolower $name]
            if {![dict exists $sizes $name]} {
                error "the sizes have no $name of $reference"
            }
            set size [dict get $sizes $name]
            if {![string is double -strict $value] || $value != $size} {
                set value [format %g $size]
            }
            set line "$lead$name$equals$value$tail"
            lappend written $name
        }
        lappend lines $line
    }
    dict for {name value} $sizes {
        if {$name ni $written} {
            error "the size $name is not in $reference"
        }
    }
    return $lines
}

# TABLE
# A sizing table: a header line, then key lines. size writes it with the
# searched figures, and check adds the figures of the drawn candidate.
proc ::murex::size::writeTable {path header entry} {
    set lines [list "# $header"]
    foreach key {fit limits params grid anchor state checkfit} {
        if {[dict exists $entry $key]} {
            lappend lines "$key [dict get $entry $key]"
        }
    }
    dict for {name value} [dict get $entry sizes] {
        lappend lines "size $name $value"
    }
    foreach stage {searched checked} {
        if {![dict exists $entry $stage]} {
            continue
        }
        set figures [dict get $entry $stage figures]
        dict for {name margin} [dict get $entry $stage margins] {
            lappend lines [format "%s %s %.10g %.10g %.10g" $stage $name [dict get $margin value] \
                [dict get $margin aim] [dict get $margin limit]]
        }
        foreach key {lag_share band0_top_over_target_pct wiring_ff} {
            if {[dict exists $figures $key]} {
                lappend lines [format "%s %s %.6g" $stage $key [dict get $figures $key]]
            }
        }
        dict for {corner summary} [dict get $figures corner] {
            dict for {key value} $summary {
                lappend lines "$stage corner $corner $key $value"
            }
        }
    }
    set temporary $path.tmp
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}

proc ::murex::size::readTable {path} {
    if {![file exists $path]} {
        error "sizing table $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set entry [dict create sizes [dict create]]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        switch -- $key {
            fit - limits - params - grid - anchor - state - checkfit {
                if {[llength $words] != 2} {
                    error "$path:$lineno: $key takes one value"
                }
                dict set entry $key [lindex $words 1]
            }
            size {
                lassign $words - name value
                if {[llength $words] != 3 || ![string is double -strict $value] || [string match -nocase *n* $value]} {
                    error "$path:$lineno: a size line is \"size NAME VALUE\""
                }
                dict set entry sizes $name $value
            }
            searched - checked {
                if {[lindex $words 1] eq "corner"} {
                    if {[llength $words] != 5} {
                        error "$path:$lineno: cannot parse \"$line\""
                    }
                    dict set entry $key figures corner [lindex $words 2] [lindex $words 3] [lindex $words 4]
                } elseif {[llength $words] == 5} {
                    lassign $words - name value aim limit
                    foreach number [list $value $aim $limit] {
                        if {![string is double -strict $number]} {
                            error "$path:$lineno: \"$number\" is not a number"
                        }
                    }
                    dict set entry $key margins $name [dict create value $value aim $aim limit $limit]
                    dict set entry $key figures $name $value
                } elseif {[llength $words] == 3 && [string is double -strict [lindex $words 2]]} {
                    dict set entry $key figures [lindex $words 1] [lindex $words 2]
                } else {
                    error "$path:$lineno: cannot parse \"$line\""
                }
            }
            default {
                error "$path:$lineno: cannot parse \"$line\""
            }
        }
    }
    foreach key {fit limits params state} {
        if {![dict exists $entry $key]} {
            error "sizing table $path has no $key line"
        }
    }
    if {[dict size [dict get $entry sizes]] == 0} {
        error "sizing table $path holds no size"
    }
    variable aims
    foreach stage {searched} {
        if {![dict exists $entry $stage margins]} {
            error "sizing table $path holds no $stage figures"
        }
        foreach name [dict keys $aims] {
            if {![dict exists $entry $stage margins $name]} {
                error "sizing table $path has no $stage $name"
            }
        }
    }
    return $entry
}

package provide murex::size 0.1
