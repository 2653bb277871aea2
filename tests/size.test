source [file join [file dirname [info script]] support.tcl]
package require json
package require murex::predict
package require murex::size

# the fit of make fit on cells/reference.param, all three corners
set fixture tests/cases/size_fit.json
set fit [::murex::predict::readFit $fixture]
set limits {m_over_k 1.0 fastest_mhz 150.0 slowest_mhz 100.0 lsb_low_mhz 0.2 lsb_high_mhz 1.0 current_ua 150.0 area_um2 12000.0}

# Figures well inside every limit, with one of them changed.
proc figuresWith {args} {
    dict merge {fastest_mhz 180 slowest_mhz 85 m_over_k 2 lsb_low_mhz 0.5 lsb_high_mhz 0.6 current_ua 110 area_um2 5000} $args
}

proc refused {figures} {
    expr {[::murex::size::refusal [::murex::size::margins $figures $::limits]] ne ""}
}

# LIMITS
# Each figure 0.1% past its limit is refused and 0.1% inside it kept. The
# fastest code is judged at its prediction over 1.08, so its bound is
# 150 x 1.08 = 162 MHz.
test size-limits {every figure 0.1% past its limit is refused and 0.1% inside it is kept} -body {
    set result {}
    foreach {name limit sense} {
        fastest_mhz 162 above  slowest_mhz 100 below  m_over_k 1 above  lsb_low_mhz 0.2 above
        lsb_high_mhz 1.0 below  current_ua 150 below  area_um2 12000 below
    } {
        set past [expr {$sense eq "above" ? $limit * 0.999 : $limit * 1.001}]
        set inside [expr {$sense eq "above" ? $limit * 1.001 : $limit * 0.999}]
        lappend result $name [refused [figuresWith $name $past]] [refused [figuresWith $name $inside]]
    }
    set result
} -result {fastest_mhz 1 0 slowest_mhz 1 0 m_over_k 1 0 lsb_low_mhz 1 0 lsb_high_mhz 1 0 current_ua 1 0 area_um2 1 0}

# 150.2 MHz meets range_high by 0.13% but reads 139.1 MHz at the prediction's
# worst error.
test size-fast-bias {a fastest code just over 150 MHz is refused for the prediction's error} -body {
    ::murex::size::refusal [::murex::size::margins [figuresWith fastest_mhz 150.2] $limits]
} -result {fastest_mhz 150.2 reads 139.1 at the prediction's worst error, under 150}

# MARGINS
# Against the aims, as a share of the limit: (180 - 165) / 150 = 0.1,
# (90 - 85) / 100 = 0.05, (0.5 - 0.35) / 0.2 = 0.75, (0.7 - 0.6) / 1 = 0.1,
# (2 - 1.25) / 1 = 0.75, (120 - 110) / 150 = 0.0667, (6000 - 5000) / 12000 = 0.0833
test size-margins {each margin against its aim is the share of its limit worked out above} -body {
    set margins [::murex::size::margins [figuresWith] $limits]
    lmap name {fastest_mhz slowest_mhz lsb_low_mhz lsb_high_mhz m_over_k current_ua area_um2} {
        format %.4f [dict get $margins $name aim]
    }
} -result {0.1000 0.0500 0.7500 0.1000 0.7500 0.0667 0.0833}

test size-least-margin {the least margin and its figure are found whichever figure holds it} -body {
    list [::murex::size::leastMargin [::murex::size::margins [figuresWith] $limits]] \
        [::murex::size::leastMargin [::murex::size::margins [figuresWith current_ua 116 slowest_mhz 89] $limits]]
} -result {{0.05 slowest_mhz} {0.01 slowest_mhz}}

# RANKING
proc entry {slowest area} {
    set figures [figuresWith slowest_mhz $slowest area_um2 $area]
    dict create name "$slowest $area" margins [::murex::size::margins $figures $::limits]
}

proc names {entries} {
    lmap entry $entries {dict get $entry name}
}

test size-rank-orders {the greatest least margin goes first in both orders} -body {
    set better [entry 80 5000]
    set worse [entry 88 4000]
    list [names [::murex::size::rank [list $better $worse]]] [names [::murex::size::rank [list $worse $better]]]
} -result {{{80 5000} {88 4000}} {{80 5000} {88 4000}}}

# Least margins 0.05 and 0.047 lie within the tie of 0.005, so the smaller
# area goes first. With equal areas the greater least margin goes first, and
# with equal margins too the grid's order stands.
test size-rank-tie {a tie goes to the smaller area, then to the greater least margin, then to the grid's order} -body {
    set small [entry 85.3 4000]
    set large [entry 85 5000]
    set better [entry 85 4500]
    set worse [entry 85.1 4500]
    set first [entry 85.2 4200]
    set second [entry 85.2 4200]
    dict set second name second
    list [names [::murex::size::rank [list $small $large]]] [names [::murex::size::rank [list $large $small]]] \
        [names [::murex::size::rank [list $better $worse]]] [names [::murex::size::rank [list $worse $better]]] \
        [names [::murex::size::rank [list $first $second]]] [names [::murex::size::rank [list $second $first]]]
} -result {{{85.3 4000} {85 5000}} {{85.3 4000} {85 5000}} {{85 4500} {85.1 4500}} {{85 4500} {85.1 4500}} {{85.2 4200} second} {second {85.2 4200}}}

# BAND 0 TOP
# A made-up table: f = top_b / (1 + 0.03 coarse + 0.004 fine), current
# 100 uA in band 0 and 130 uA in band 1, band 2 at 200 MHz and 160 uA.
proc bandTable {top0} {
    set table [dict create]
    foreach code [::murex::predict::codes] {
        lassign $code band coarse fine
        set top [lindex [list $top0 180.0 200.0] $band]
        dict set table $code [list [expr {$top / (1 + 0.03 * $coarse + 0.004 * $fine)}] [expr {100.0 + 30 * $band}]]
    }
    return $table
}

test size-band-top {band 0's top 8.1% over 125 MHz scores band 0's current, 7.9% the greater of bands 0 and 1} -body {
    lmap share {1.081 1.079} {
        set table [bandTable [expr {125.0 * $share}]]
        ::murex::size::scoredCurrent $table [::murex::predict::summary $table]
    }
} -result {100.0 130.0}

# SCALING
test size-scale-same {the fit's own sizes scale to the fit itself} -body {
    set corner [dict get $fit corners tt]
    set scaled [::murex::size::scale $corner [dict merge [dict get $corner params] {nf_cvar 2}]]
    lmap key {id_base_ua id_segment_ua base_in_ff segment_off_out_ff} {
        expr {abs([dict get $scaled $key] - [dict get $corner $key]) < 1e-9}
    }
} -result {1 1 1 1}

# Doubling the base inverter doubles its drive and loads. w_fvar from 0.42 to
# 0.63 um makes the fine unit 1.5 times larger. A segment's enables are in
# series with its input devices: 0.42 and 0.84 um at 1 / (1/0.42 + 1/0.84)
# = 0.28 um, against 0.84 and 0.84 um at 0.42 um, so its nfet drive grows 1.5
# times when its input nfet doubles.
test size-scale-hand {the base inverter, the fine unit and the segment scale as worked out above} -body {
    set corner [dict get $fit corners tt]
    set sizes [dict merge [dict get $corner params] {nf_cvar 2 wn_base 1.4 wp_base 2.8 w_fvar 0.63 wn_seg 0.84}]
    set scaled [::murex::size::scale $corner $sizes]
    list [format %.4f [expr {[dict get $scaled id_base_ua] / [dict get $corner id_base_ua]}]] \
        [format %.4f [expr {[dict get $scaled base_out_ff] / [dict get $corner base_out_ff]}]] \
        [format %.4f [expr {[dict get $scaled fine unit_on_ff] / [dict get $corner fine unit_on_ff]}]] \
        [format %.4f [expr {[dict get $scaled id_segment_n_ua] / [dict get $corner id_segment_n_ua]}]]
} -result {2.0000 2.0000 1.5000 1.5000}

test size-scale-length {a length that the fit was not made at cannot be scaled} -body {
    set corner [dict get $fit corners tt]
    ::murex::size::scale $corner [dict merge [dict get $corner params] {nf_cvar 2 l_cvar 0.7}]
} -returnCodes error -result {l_cvar = 0.7 cannot be scaled from the fit's 1; characterise at it}

# LAG
# tau = 6000 ohm x 7.5 fF = 45 ps, edge 1.6 ns:
# 1 - 0.045 / 1.6 x (1 - exp(-35.6)) = 0.971875
test size-lag-hand {the share of the on-load within an edge is the hand figure} -body {
    format %.6f [::murex::size::lagShare 6000 7.5 1.6]
} -result 0.971875

# At tt the fit gives 6296 ohm at 0.42 um and Cox 7.645 fF/um2, so a coarse
# unit of two 0.42 x 1.0 um fingers has tau = 6296 x 6.42 fF = 40.4 ps and
# takes 97.5% in an edge of 1.6 ns.
test size-lag-coarse {the coarse unit at tt takes the share worked out above} -body {
    set corner [dict get $fit corners tt]
    format %.3f [dict get [::murex::size::lag $corner [dict merge [dict get $corner params] {nf_cvar 2}]] coarse]
} -result 0.975

# GRID
test size-grid-outside-models {a width of 0.41 um or a length of 0.34 um lies outside the kit's lvt models} -body {
    set reference [dict merge [dict get $fit corners tt params] {nf_cvar 2}]
    list [catch {::murex::size::candidates {w_fvar {0.41 0.5}} $reference} message] $message \
        [catch {::murex::size::candidates {l_inv {0.34}} $reference} message] $message
} -result {1 {w_fvar = 0.41 um lies under the least lvt width of the kit's models, 0.42 um} 1 {l_inv = 0.34 um lies under the least lvt length of the kit's models, 0.35 um}}

test size-grid-ties {the pfet and the enables follow the widths they are tied to} -body {
    set reference [dict merge [dict get $fit corners tt params] {nf_cvar 2}]
    set candidates [::murex::size::candidates {wn_base {0.84} wn_seg {0.56}} $reference]
    set sizes [lindex $candidates 0]
    list [llength $candidates] [dict get $sizes wp_base] [dict get $sizes wp_seg] [dict get $sizes wn_en] [dict get $sizes wp_en]
} -result {1 1.68 1.12 1.12 2.24}

foreach {name text pattern} {
    empty {# nothing} {grid file * holds no size}
    no-value {wn_base} {*:1: wn_base has no value}
    garbled {wn_base 0.7 wide} {*:1: wn_base value "wide" is not a positive number}
    twice "wn_base 0.7\nwn_base 0.84" {*:2: wn_base is given twice}
} {
    test size-grid-$name "a grid file that is $name fails" -body {
        set path [file join $::scratch grid_$name.txt]
        writeText $path $text\n
        list [catch {::murex::size::readGrid $path} message] [string match $pattern $message]
    } -result {1 1}
}

test size-grid-missing {a missing grid file fails} -body {
    ::murex::size::readGrid [file join $scratch nogrid.txt]
} -returnCodes error -match glob -result {grid file * does not exist}

test size-grid-tied-size {the grid cannot size a width that follows another} -body {
    ::murex::size::candidates {wp_base {1.4}} [dict merge [dict get $fit corners tt params] {nf_cvar 2}]
} -returnCodes error -result {the grid sizes wp_base, which follows wn_base}

# CHECK
test size-accept {a drawn candidate that loses margin is refused, one that keeps or gains it is accepted} -body {
    set searched [dict create margins [::murex::size::margins [figuresWith slowest_mhz 88] $limits]]
    lmap slowest {88.1 88 87.9} {
        set checked [dict create margins [::murex::size::margins [figuresWith slowest_mhz $slowest] $limits]]
        expr {[::murex::size::accept $searched $checked] eq ""}
    }
} -result {0 1 1}

# TABLE
test size-table-garbled {a sizing table with an unknown line or no searched figures fails} -body {
    set path [file join $scratch table_garbled.txt]
    writeText $path "fit x\nlimits y\nparams z\nstate searched\nsize wn_base 0.7\nwidth 3\n"
    set garbled [list [catch {::murex::size::readTable $path} message] $message]
    writeText $path "fit x\nlimits y\nparams z\nstate searched\nsize wn_base 0.7\n"
    list {*}$garbled [catch {::murex::size::readTable $path} message] $message
} -match glob -result {1 {*:6: cannot parse "width 3"} 1 {sizing table * holds no searched figures}}

# COMMAND
# A grid of two candidates around the reference, run through bin/murex-tune.
set smallGrid [file join $scratch grid_small.txt]
writeText $smallGrid "wn_base 0.70 0.77\n"

proc sizeRun {args} {
    runScript bin/murex-tune size {*}$args
}

proc refusedRun {run pattern} {
    list [dict get $run status] [string match $pattern [dict get $run err]]
}

test size-command {a small grid prints both candidates ranked and writes a table that reads back} -body {
    set table [file join $scratch table.txt]
    set run [sizeRun $fixture --params cells/reference.param --grid $smallGrid --out $table]
    set ranked [lsearch -all -inline -regexp [split [dict get $run out] \n] {^\s+[0-9]+ }]
    set entry [::murex::size::readTable $table]
    list [dict get $run status] [llength $ranked] [dict get $entry state] [dict exists $entry sizes wp_base] \
        [expr {[dict get $entry sizes wp_base] == 2 * [dict get $entry sizes wn_base]}]
} -result {0 2 searched 1 1}

test size-no-candidate {a limits file that no candidate meets is refused} -body {
    set limits [file join $scratch limits_high.toml]
    writeText $limits [string map {"min = 150\n" "min = 1000\n"} [readText signoff/dco.limits.toml]]
    refusedRun [sizeRun $fixture --params cells/reference.param --grid $smallGrid --limits $limits] \
        {*no candidate of the grid meets every limit*fastest_mhz*}
} -result {1 1}

test size-missing-fit {a missing fit fails} -body {
    refusedRun [sizeRun [file join $scratch nofit.json] --grid $smallGrid] {*fit file * does not exist}
} -result {1 1}

test size-garbled-fit {a garbled fit fails} -body {
    set path [file join $scratch garbled_fit.json]
    writeText $path [string range [readText $fixture] 0 500]
    refusedRun [sizeRun $path --grid $smallGrid] {*fit file * is not JSON}
} -result {1 1}

test size-missing-limits {a missing limits file fails} -body {
    refusedRun [sizeRun $fixture --grid $smallGrid --limits [file join $scratch nolimits.toml]] {*limits file * does not exist}
} -result {1 1}

test size-garbled-limits {a limits file that is not TOML fails} -body {
    set path [file join $scratch garbled.toml]
    writeText $path "\[\[spec\]\nname = \n"
    refusedRun [sizeRun $fixture --grid $smallGrid --limits $path] {*cannot be read as TOML*}
} -result {1 1}

test size-limits-row-missing {a limits file without the current row fails} -body {
    set path [file join $scratch no_current.toml]
    writeText $path [regsub {\[\[spec\]\]\nname = "current".*?\n\n} [readText signoff/dco.limits.toml] {}]
    refusedRun [sizeRun $fixture --grid $smallGrid --limits $path] {*the limits file has no max of row current}
} -result {1 1}

test size-nokit {the kit nokit fails} -body {
    refusedRun [sizeRun $fixture --grid $smallGrid --pdk nokit] {*process kit nokit is not under*}
} -result {1 1}

test size-grid-outside-command {a grid width of 0.41 um fails in the command} -body {
    set grid [file join $scratch grid_narrow.txt]
    writeText $grid "w_fvar 0.41\n"
    refusedRun [sizeRun $fixture --grid $grid] {*w_fvar = 0.41 um lies under the least lvt width*}
} -result {1 1}

# WRITE
# The parameter file of a table, read back by murex::param and by the layout
# code (its stubbed drawing in murex::geometry), gives the table's sizes.
test size-write-readback {write's parameter file reads back with the table's sizes in the parameter reader and the layout} -body {
    package require murex::geometry
    set table [file join $scratch table.txt]
    set params [file join $scratch written.param]
    set run [runScript bin/murex-tune write $table --candidate --params-out $params]
    set sizes [dict get [::murex::size::readTable $table] sizes]
    set read [::murex::param::read $params]
    set same 1
    dict for {name value} $sizes {
        if {abs([dict get $read $name] - $value) > 1e-9} {
            set same 0
        }
    }
    set drawn [::murex::geometry::measure $root $read]
    set fromTable [::murex::geometry::measure $root $sizes]
    list [dict get $run status] $same [string match "* Generated by murex-tune write*" [lindex [split [readText $params] \n] 0]] \
        [expr {$drawn eq $fromTable}]
} -result {0 1 1 1}

test size-write-unchecked {write refuses a table that has not been checked, unless asked for the candidate only} -body {
    set run [runScript bin/murex-tune write [file join $scratch table.txt] --wiring x.spice \
        --params-out [file join $scratch never.param]]
    list [dict get $run status] [string match "*has not been checked on its drawn candidate" [dict get $run err]] \
        [file exists [file join $scratch never.param]]
} -result {1 1 0}

finish
