source [file join [file dirname [info script]] support.tcl]
package require murex::bankcheck

proc check {name args} {
    ::murex::bankcheck::check tests/cases/$name {*}$args
}

proc builtNetlist {} {
    if {![file exists build/netlist/dco.spice]} {
        error "build/netlist/dco.spice does not exist, run make netlist first"
    }
    return build/netlist/dco.spice
}

# Count the bank nodes of BANKS by the value of one key, as a sorted dict.
proc countBy {banks key} {
    set counts [dict create]
    dict for {node bank} $banks {
        dict incr counts [dict get $bank $key]
    }
    lsort -dictionary -stride 2 $counts
}

# REAL NETLIST
test bankcheck-build {the netlist from make netlist is clean} -body {
    ::murex::bankcheck::check [builtNetlist]
} -result {}

test bankcheck-build-count {dcde has 47 bank nodes, 16 fine and 31 coarse} -body {
    set banks [::murex::bankcheck::banks [builtNetlist]]
    list [dict size $banks] [countBy $banks subckt]
} -result {47 {cunit 31 funit 16}}

test bankcheck-build-bits {each bit drives 2^k coarse units of nf_cvar fingers or one fine unit, with one switch and one pull-up} -body {
    set banks [::murex::bankcheck::banks [builtNetlist]]
    set shapes [dict create]
    dict for {node bank} $banks {
        dict incr shapes [list [llength [dict get $bank varactors]] \
            [llength [dict get $bank switches]] [llength [dict get $bank pullups]] \
            [llength [dict get $bank strays]] [dict get $bank gates]]
    }
    list [countBy $banks controls] $shapes
} -result [list [concat {c0 1 c1 2 c2 4 c3 8 c4 16} \
    {*}[lmap bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {list f$bit 1}]] \
    [list [list [expr {int([dict get [::murex::param::read cells/dco.param] nf_cvar])}] 1 1 0 out] 31 \
        {1 1 1 0 out} 16]]

test bankcheck-ring {the five stages of dco hold 235 bank nodes and are clean} -body {
    set path [builtNetlist]
    list [::murex::bankcheck::check $path dco] [dict size [::murex::bankcheck::banks $path dco]]
} -result {{} 235}

test bankcheck-paper {every bank node of the paper stage lacks a pull-up} -body {
    set out [file join $scratch dcde_paper.spice]
    set run [runScript scripts/netlist.tcl cells/dcde_paper.param cells/dcde_paper.spice $out]
    if {[dict get $run status] != 0} {
        error "scripts/netlist.tcl failed: [dict get $run err]"
    }
    set errors [::murex::bankcheck::check $out dcde_paper]
    list [llength $errors] [llength [lsearch -all -not -glob $errors "*has no pfet pull-up to vdd"]]
} -result {21 0}

# CLEAN CASES
test bankcheck-clean {two fine units and a dummy are clean} -body {
    list [check bank_clean.spice] \
        [dict keys [::murex::bankcheck::banks tests/cases/bank_clean.spice]]
} -result {{} {xf0/bank xf1/bank}}

test bankcheck-upper {rails and names in capitals are matched without case} -body {
    check bank_upper.spice
} -result {}

test bankcheck-rails {other rail names are given as arguments} -body {
    check bank_rails.spice dcde VPWR VGND
} -result {}

test bankcheck-rails-default {a stage without vdd and vss ports fails with the default rails} -body {
    check bank_rails.spice
} -result {{tests/cases/bank_rails.spice:9: dcde has no port vdd} {tests/cases/bank_rails.spice:9: dcde has no port vss}}

# SWITCH AND PULL-UP
test bankcheck-nopullup {a unit without its pull-up fails on its bank node} -body {
    check bank_nopullup.spice
} -result {{tests/cases/bank_nopullup.spice:9: xf1/xvar: bank node xf1/bank has no pfet pull-up to vdd}}

test bankcheck-noswitch {a bank node without a switch fails} -body {
    check bank_noswitch.spice
} -result {{tests/cases/bank_noswitch.spice:8: xv1: bank node b1 has no nfet switch to vss}}

test bankcheck-nfetpullup {a pull-up drawn as an nfet fails twice} -body {
    check bank_nfetpullup.spice
} -result [list \
    {tests/cases/bank_nfetpullup.spice:5: xv0: bank node b0 has no pfet pull-up to vdd} \
    {tests/cases/bank_nfetpullup.spice:7: xp0: sky130_fd_pr__nfet_01v8 has its drain on bank node b0 and is not one of its varactors, its switch or its pull-up (nets b0 c0 vdd vss)}]

test bankcheck-wrongbit-a {a pull-up on the bit of the next bank fails} -body {
    check bank_wrongbit_a.spice
} -result {{tests/cases/bank_wrongbit_a.spice:9: xs1: bank node b1 has its switch and pull-up gated by different nets: switch xs1 on c1, pull-up xp1 on c0}}

test bankcheck-wrongbit-b {a pull-up on the wrong bit fails when it is written first} -body {
    check bank_wrongbit_b.spice
} -result {{tests/cases/bank_wrongbit_b.spice:6: xs1: bank node b1 has its switch and pull-up gated by different nets: switch xs1 on c1, pull-up xp1 on c0}}

test bankcheck-twopullups-a {a second pull-up on another bit fails on the count and on the gates} -body {
    check bank_twopullups_a.spice
} -result [list \
    {tests/cases/bank_twopullups_a.spice:7: xpa: bank node b0 has 2 pfet pull-ups to vdd: xpa, xpb} \
    {tests/cases/bank_twopullups_a.spice:6: xs0: bank node b0 has its switch and pull-up gated by different nets: switch xs0 on c0, pull-up xpa on c0, pull-up xpb on c1}]

test bankcheck-twopullups-b {the second pull-up fails the same when it is written first} -body {
    check bank_twopullups_b.spice
} -result [list \
    {tests/cases/bank_twopullups_b.spice:5: xpb: bank node b0 has 2 pfet pull-ups to vdd: xpb, xpa} \
    {tests/cases/bank_twopullups_b.spice:7: xs0: bank node b0 has its switch and pull-up gated by different nets: switch xs0 on c0, pull-up xpb on c1, pull-up xpa on c0}]

test bankcheck-shared {two units on one bank node fail on both counts and the gates} -body {
    check bank_twoswitches.spice
} -result [list \
    {tests/cases/bank_twoswitches.spice:6: xs0: bank node bank has 2 nfet switches to vss: xs0, xs1} \
    {tests/cases/bank_twoswitches.spice:7: xp0: bank node bank has 2 pfet pull-ups to vdd: xp0, xp1} \
    {tests/cases/bank_twoswitches.spice:6: xs0: bank node bank has its switch and pull-up gated by different nets: switch xs0 on f0, switch xs1 on f1, pull-up xp0 on f0, pull-up xp1 on f1}]

# CONTROL NETS
test bankcheck-railbit {a bit tied to vss fails} -body {
    check bank_railbit.spice
} -result {{tests/cases/bank_railbit.spice:4: xf1/xsw: bank node xf1/bank is controlled from the rail vss}}

test bankcheck-internal {a control that is no port, or the varactor gate net, fails} -body {
    check bank_internal.spice
} -result [list \
    {tests/cases/bank_internal.spice:8: xs0: bank node b0 is controlled from c0n, which is not a port of dcde} \
    {tests/cases/bank_internal.spice:11: xs1: bank node b1 is controlled from out, the gate net of its varactors}]

# MESSAGE ORDER
test bankcheck-order-a {messages follow the order of the units} -body {
    check bank_order_a.spice
} -result [list \
    {tests/cases/bank_order_a.spice:3: xf0/xvar: bank node xf0/bank has no pfet pull-up to vdd} \
    {tests/cases/bank_order_a.spice:8: xf1/xvar: bank node xf1/bank has no nfet switch to vss}]

test bankcheck-order-b {messages follow the order of the units when it is reversed} -body {
    check bank_order_b.spice
} -result [list \
    {tests/cases/bank_order_b.spice:3: xf1/xvar: bank node xf1/bank has no nfet switch to vss} \
    {tests/cases/bank_order_b.spice:8: xf0/xvar: bank node xf0/bank has no pfet pull-up to vdd}]

# FILES
test bankcheck-none {a stage of dummies has no bank node and fails} -body {
    check bank_none.spice
} -result {{tests/cases/bank_none.spice: no bank node below dcde}}

test bankcheck-missing {a missing file fails} -body {
    check absent.spice
} -result {{tests/cases/absent.spice does not exist}}

test bankcheck-empty {an empty file fails} -body {
    check empty.spice
} -result {{tests/cases/empty.spice is empty}}

test bankcheck-top {an unknown top subcircuit fails} -body {
    check bank_clean.spice dcde_new
} -result {{tests/cases/bank_clean.spice: no subcircuit dcde_new}}

test bankcheck-garbled {a parameter without its = fails} -body {
    check bank_garbled.spice
} -result {{tests/cases/bank_garbled.spice:5: xpu: "w 0.42" after the parameters cannot be read}}

test bankcheck-text {a line of text without its comment star fails} -body {
    check bank_text.spice
} -result {{tests/cases/bank_text.spice:5: cannot read "pull-up moved to the far end of the strip"}}

test bankcheck-unknown {an X line of a subcircuit from another file fails} -body {
    check bank_unknown.spice
} -result {{tests/cases/bank_unknown.spice:10: xf1: funit_pullup is neither a subcircuit of tests/cases/bank_unknown.spice nor a sky130_fd_pr device}}

test bankcheck-ports {an X line with a net too few fails} -body {
    check bank_ports.spice
} -result {{tests/cases/bank_ports.spice:10: xf1: funit has 4 ports, the line gives 3 nets}}

finish
