source [file join [file dirname [info script]] support.tcl]

set fixture tests/cases/predict_fit.json

# A proof table of the codes that proof_terms.tcl reads, every simulated f
# the predicted one times ratio and every simulated current 100 uA.
proc proofTable {name ratio} {
    set lines {}
    foreach band {0 1 2} {
        foreach {coarse fine} {0 0 31 0 0 16 31 16} {
            set predicted [expr {100.0 + 20 * $band - $coarse - $fine / 4.0}]
            set simulated [expr {$predicted * $ratio}]
            lappend lines "$band $coarse $fine $predicted $simulated 0 120 100 20"
        }
    }
    set path [file join $::scratch $name.txt]
    writeText $path "# band coarse fine\n[join $lines \n]\nshare within 20%: 100.0%\n"
    return $path
}

proc figures {run} {
    set result [dict create]
    foreach line [split [dict get $run out] \n] {
        if {[regexp {^(fixed|coarse|fine) (\d) (\S+)$} $line -> term band value]} {
            dict set result $term$band $value
        } elseif {[regexp {^drive 0-2 (\S+)$} $line -> value]} {
            dict set result drive $value
        } elseif {[regexp {^within (\d+)%: (\d+) of} $line -> bar count]} {
            dict set result within$bar $count
        }
    }
    return $result
}

# Every simulated f 1.25 times the prediction: every period and every step
# of the period is 0.8 of the predicted one, and the drive ratio is 1.
test terms-uniform {simulated f 1.25 times the prediction reads 0.8 on every period term, and an error of exactly -20% lies within 20%} -body {
    set run [runScript scripts/proof_terms.tcl $fixture [proofTable uniform 1.25] tt]
    set result [figures $run]
    list [dict get $run status] [dict get $result fixed0] [dict get $result coarse1] \
        [dict get $result fine2] [dict get $result drive] [dict get $result within20]
} -result {0 0.8000 0.8000 0.8000 1.0000 12}

test terms-within {errors of 4.9% and 5.1% fall on either side of the 5% share} -body {
    set near [proofTable near [expr {1 / 1.049}]]
    set far [proofTable far [expr {1 / 1.051}]]
    list [dict get [figures [runScript scripts/proof_terms.tcl $fixture $near tt]] within5] \
        [dict get [figures [runScript scripts/proof_terms.tcl $fixture $far tt]] within5]
} -result {12 0}

test terms-missing {a proof file that does not exist fails} -body {
    set run [runScript scripts/proof_terms.tcl $fixture [file join $scratch none.txt] tt]
    list [dict get $run status] [dict get $run err]
} -match glob -result {1 {proof_terms.tcl: * does not exist}}

test terms-garbled {a garbled table line fails with its line number} -body {
    set path [proofTable garbled 1.0]
    writeText $path [string map {"0 0 0 100.0" "0 0 0 1OO.0"} [readText $path]]
    set run [runScript scripts/proof_terms.tcl $fixture $path tt]
    list [dict get $run status] [dict get $run err]
} -match glob -result {1 {proof_terms.tcl: *:2: "1OO.0" is not a number}}

test terms-missing-code {a table without one of the codes the terms need fails} -body {
    set path [proofTable short 1.0]
    writeText $path [join [lsearch -all -inline -not [split [readText $path] \n] {2 31 16 *}] \n]
    set run [runScript scripts/proof_terms.tcl $fixture $path tt]
    list [dict get $run status] [dict get $run err]
} -result {1 {proof_terms.tcl: the proof holds no code 2 31 16}}

test terms-unknown-corner {a corner the fit does not hold fails} -body {
    set run [runScript scripts/proof_terms.tcl $fixture [proofTable corner 1.0] ss_hot]
    list [dict get $run status] [dict get $run err]
} -match glob -result {1 {proof_terms.tcl: * holds no corner ss_hot}}

finish
