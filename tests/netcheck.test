source [file join [file dirname [info script]] support.tcl]

proc check {name} {
    ::murex::netcheck::check tests/cases/$name
}

# REAL NETLIST
test netcheck-build {the netlist from make netlist is clean} -body {
    if {![file exists build/netlist/dco.spice]} {
        error "build/netlist/dco.spice does not exist, run make netlist first"
    }
    ::murex::netcheck::check build/netlist/dco.spice
} -result {}

test netcheck-resolved {cells/dco.spice is clean after scripts/netlist.tcl} -body {
    set out [file join $scratch dco.spice]
    set run [runScript scripts/netlist.tcl cells/dco.param cells/dco.spice $out]
    if {[dict get $run status] != 0} {
        error "scripts/netlist.tcl failed: [dict get $run err]"
    }
    ::murex::netcheck::check $out
} -result {}

test netcheck-source {cells/dco.spice before resolution fails on its expressions} -body {
    set errors [::murex::netcheck::check cells/dco.spice]
    list [expr {[llength $errors] > 0}] \
        [llength [lsearch -all -not -glob $errors "*unresolved expression*"]]
} -result {1 0}

# LVT MINIMUM SIZES
test netcheck-l034 {an lvt length of 0.34 fails} -body {
    check l034.spice
} -result {{tests/cases/l034.spice:3: unit/xsw: l=0.34 is below the lvt minimum of 0.35}}

test netcheck-l03499 {an lvt length of 0.3499 fails} -body {
    check l03499.spice
} -result {{tests/cases/l03499.spice:3: unit/xsw: l=0.3499 is below the lvt minimum of 0.35}}

test netcheck-l035 {an lvt pair at exactly 0.35 by 0.42 passes} -body {
    check l035.spice
} -result {}

test netcheck-w041 {an lvt width of 0.41 fails} -body {
    check w041.spice
} -result {{tests/cases/w041.spice:3: unit/xva: w=0.41 is below the lvt minimum of 0.42}}

# DIFFUSION AREAS
test netcheck-noarea {a device without ad, as, pd and ps fails on each} -body {
    check noarea.spice
} -result [lmap name {ad as pd ps} {
    string cat "tests/cases/noarea.spice:3: inv/xn: sky130_fd_pr__nfet_01v8_lvt has no $name"
}]

test netcheck-nops {a device missing only ps fails on ps} -body {
    check nops.spice
} -result {{tests/cases/nops.spice:3: unit/xsw: sky130_fd_pr__nfet_01v8_lvt has no ps}}

# UNPARSED VALUES
test netcheck-expression {an expression left in fails} -body {
    check expr.spice
} -result {{tests/cases/expr.spice:3: unit/xsw: unresolved expression w={w_fsw}}}

test netcheck-novalue {a parameter without a value fails} -body {
    check novalue.spice
} -result {{tests/cases/novalue.spice:3: unit/xsw: w has no value}}

test netcheck-suffix {a size with a unit suffix fails} -body {
    check suffix.spice
} -result {{tests/cases/suffix.spice:3: unit/xsw: l=0.35u is not a plain number in um}}

# FILES
test netcheck-empty {an empty file fails} -body {
    check empty.spice
} -result {{tests/cases/empty.spice is empty}}

test netcheck-missing {a missing file fails} -body {
    check absent.spice
} -result {{tests/cases/absent.spice does not exist}}

test netcheck-unclosed {a subcircuit that is never closed fails} -body {
    check unclosed.spice
} -result {{tests/cases/unclosed.spice: .subckt unit is never closed}}

finish
