source [file join [file dirname [info script]] support.tcl]

# BAD FILES
test param-missing {a missing file names itself} -body {
    ::murex::param::read tests/cases/absent.param
} -returnCodes error -result "parameter file tests/cases/absent.param does not exist"

test param-garbled {a garbled line is reported with its line} -body {
    ::murex::param::read tests/cases/garbled.param
} -returnCodes error -result {tests/cases/garbled.param:3: cannot parse ".param w_fsw 0.84"}

test param-duplicate {a name set twice is reported at the second} -body {
    ::murex::param::read tests/cases/duplicate.param
} -returnCodes error -result "tests/cases/duplicate.param:4: w_fsw is set twice"

test param-unknown {a name used before it is set is unknown} -body {
    ::murex::param::read tests/cases/unknown.param
} -returnCodes error -result {tests/cases/unknown.param:2: a_fsw: unknown name w_fsw in "w_fsw*d_end"}

test param-empty {a file of comments alone is refused} -body {
    ::murex::param::read tests/cases/empty.param
} -returnCodes error -result "parameter file tests/cases/empty.param holds no .param line"

test param-command {an expression cannot run a Tcl command} -body {
    ::murex::param::evaluate {[exit 3]} {}
} -returnCodes error -match glob -result "unsupported characters*"

# GOOD FILES
test param-good {plain values are read, names in lower case} -body {
    set params [::murex::param::read tests/cases/good.param]
    lmap name {l_sw w_fsw d_end nf} {dict get $params $name}
} -result {0.35 0.84 0.375 6}

test param-expression {an expression of earlier names is evaluated} -body {
    set params [::murex::param::read tests/cases/good.param]
    list [near [dict get $params a_fsw] 0.315] \
        [near [dict get $params p_fsw] 2.43] \
        [near [dict get $params w_total] 5.04]
} -result {1 1 1}

test param-paper {the areas of cells/dcde_paper.param follow its widths} -body {
    set params [::murex::param::read cells/dcde_paper.param]
    dict with params {
        list [near $a_fsw [expr {$w_fsw * $d_end}]] \
            [near $p_fsw [expr {2 * ($w_fsw + $d_end)}]] \
            [near $a_fvar_mid [expr {$w_fvar * $d_mid / 2}]]
    }
} -result {1 1 1}

# RESOLUTION
test param-resolve {braces are replaced and comments kept} -body {
    set params [::murex::param::read tests/cases/good.param]
    ::murex::param::resolve "* w={w_fsw}\nxsw a b c d m l={l_sw} w={2*w_fsw}" $params
} -result "* w={w_fsw}\nxsw a b c d m l=0.35 w=1.68"

test param-resolve-unknown {an unknown name in a netlist is an error with its line} -body {
    ::murex::param::resolve "* sizes\nxsw a b c d m w={w_typo}" {w_fsw 0.84}
} -returnCodes error -result {netlist line 2: unknown name w_typo in "w_typo"}

test param-resolve-comment {an expression after a ; comment is left alone} -body {
    ::murex::param::resolve "xsw a b c d m w={w_fsw} ; was {w_old}" {w_fsw 0.84}
} -result "xsw a b c d m w=0.84 ; was {w_old}"

test param-precision {a derived value keeps more than six digits} -body {
    ::murex::param::evaluate {w*d} {w 1234.5675 d 1}
} -result 1234.5675

finish
