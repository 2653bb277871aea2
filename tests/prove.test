source [file join [file dirname [info script]] support.tcl]
package require murex::prove

foreach {name value} {PDK_ROOT /opt/pdk PDK sky130A} {
    if {![info exists ::env($name)]} {
        set ::env($name) $value
    }
}
set fixture tests/cases/predict_fit.json
set sizes tests/cases/predict.param
set shortCodes tests/cases/prove_short_codes.txt

# Exec appends its own line to the output of a child that exits with an
# error, so that line is taken off before the output is judged.
proc printed {run} {
    regsub {\n?child process exited abnormally$} [dict get $run out] {}
}

proc rows {pairs} {
    set rows {}
    set index 0
    foreach {predicted simulated} $pairs {
        lappend rows [list [list 0 $index 0] $predicted $simulated 100.0 100.0]
        incr index
    }
    return $rows
}

# REPORT
test prove-report-bar {+19.9% and -19.9% are within the bar, +20.1% and -20.1% outside} -body {
    set report [::murex::prove::report [rows {119.9 100 80.1 100 120.1 100 79.9 100}]]
    list [dict get $report within] [lmap entry [dict get $report outside] {lindex $entry 0}]
} -result {2 {{0 2 0} {0 3 0}}}

test prove-report-share {9 of 10 codes within pass, 8 of 10 fail} -body {
    lmap outside {1 2} {
        set pairs {}
        for {set index 0} {$index < 10} {incr index} {
            lappend pairs [expr {$index < $outside ? 150.0 : 105.0}] 100.0
        }
        set report [::murex::prove::report [rows $pairs]]
        list [dict get $report share] [dict get $report passed]
    }
} -result {{90.0 1} {80.0 0}}

test prove-report-worst {the worst error is found in either order, on f a larger negative one, on the current a larger positive one} -body {
    set first [list {0 1 2} 110.0 100.0 130.0 100.0]
    set second [list {2 3 4} 85.0 100.0 80.0 100.0]
    lmap rows [list [list $first $second] [list $second $first]] {
        set report [::murex::prove::report $rows]
        list [lindex [dict get $report worst_f] 0] [format %.1f [lindex [dict get $report worst_f] 1]] \
            [lindex [dict get $report worst_idd] 0] [format %.1f [lindex [dict get $report worst_idd] 1]]
    }
} -result {{{2 3 4} -15.0 {0 1 2} 30.0} {{2 3 4} -15.0 {0 1 2} 30.0}}

test prove-report-text {the text gives the share, the worst errors and each code outside} -body {
    set report [::murex::prove::report [rows {125.0 100 100 100}]]
    set lines [split [::murex::prove::text $report tt] \n]
    lrange $lines 3 end
} -result {{share within 20%: 50.0% (1 of 2 codes, tt)} {worst f error: +25.00% at 0 0 0} {worst current error: +0.00% at 0 0 0} {codes outside 20%: 1} {outside 0 0 0 predicted 125.000 MHz simulated 100.000 MHz error +25.00%}}

# STAND-IN NGSPICE
# prove on the fixture fit with tests/cases/fake_prove_ngspice.tcl as ngspice
# on PATH. Returns a dict of status, out, err, the folder, the number of
# stand-ins started and those still running afterwards.
proc fakeProve {settings args} {
    set folder [file join $::scratch prove[clock microseconds]]
    file mkdir [file join $folder bin] [file join $folder pids]
    writeText [file join $folder bin ngspice] \
        "#!/bin/sh\nexec [info nameofexecutable] [file join $::root tests cases fake_prove_ngspice.tcl] \"\$@\"\n"
    file attributes [file join $folder bin ngspice] -permissions 0755
    writeText [file join $folder dco.spice] "* dco\n"
    set settings [dict merge [dict create PATH [file join $folder bin]:$::env(PATH) \
        FAKE_PIDS [file join $folder pids] FAKE_MODE normal FAKE_CODES {}] $settings]
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set run [runScript bin/murex-tune prove $::fixture --params $::sizes --corner tt \
        --netlist [file join $folder dco.spice] --codes $::shortCodes --jobs 2 --out [file join $folder out] {*}$args]
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    set pids [glob -nocomplain -directory [file join $folder pids] pid-*]
    dict merge $run [dict create folder $folder started [llength $pids] left [leftover $pids]]
}

# Stand-ins still running 5 s after prove ended. They are ended here, so
# that a failing test leaves none behind.
proc leftover {pidFiles} {
    set running {}
    foreach path $pidFiles {
        set id [string trim [readText $path]]
        set deadline [expr {[clock milliseconds] + 5000}]
        while {[running $id] && [clock milliseconds] < $deadline} {
            after 50
        }
        if {[running $id]} {
            lappend running $id
            catch {exec kill -9 $id}
        }
    }
    return $running
}

# A zombie counts as ended: it waits only for its parent to read its status.
proc running {id} {
    if {[catch {readText /proc/$id/stat} stat]} {
        return 0
    }
    expr {[regexp {\) (\S)} $stat -> state] && $state ne "Z"}
}

proc table {out} {
    lsearch -all -inline -regexp [split $out \n] {^\d+ \d+ \d+ }
}

test prove-fake-normal {two workers prove every code once, in the order of the codes file, with the stand-in's current of each code} -body {
    set run [fakeProve {}]
    set codes {}
    set currents {}
    foreach line [table [dict get $run out]] {
        lassign $line band coarse fine fPredicted fSimulated fError iPredicted iSimulated
        lappend codes [list $band $coarse $fine]
        lappend currents [expr {$iSimulated == 100 + 40 * $band + 2 * $coarse + $fine && $fError eq "-4.76"}]
    }
    set listed [lsearch -all -inline -regexp [split [readText $shortCodes] \n] {^\d}]
    list [dict get $run status] [expr {$codes eq $listed}] [lsort -unique $currents] \
        [regexp -line {^share within 20%: 100.0% \(5 of 5 codes, tt\)$} [dict get $run out]] \
        [dict get $run started] [dict get $run left]
} -result {0 1 1 1 2 {}}

test prove-fake-first-command {each session first saves the supply branch and waits for its marker} -body {
    set run [fakeProve {}]
    lmap worker {1 2} {
        lrange [split [readText [file join [dict get $run folder] out worker-$worker fake.log]] \n] 1 2
    }
} -result {{{save vdd#branch} {echo @@end 1@@}} {{save vdd#branch} {echo @@end 1@@}}}

test prove-fake-far {f far from the prediction on 2 of 5 codes fails with the share printed} -body {
    set run [fakeProve {FAKE_MODE far FAKE_CODES {{0 0 0} {1 8 8}}}]
    list [dict get $run status] [llength [table [dict get $run out]]] \
        [regexp -line {^share within 20%: 60.0% \(3 of 5 codes, tt\)$} [dict get $run out]] \
        [dict get $run err] [dict get $run left]
} -result {1 5 1 {murex-tune: prove: 60.0% of codes within 20%, under the 90% needed} {}}

test prove-fake-no-ngspice {ngspice missing from PATH fails} -body {
    set empty [file join $scratch nobin]
    file mkdir $empty
    set run [fakeProve [list PATH $empty]]
    list [dict get $run status] [printed $run] [dict get $run err] [dict get $run started]
} -result {1 {} {murex-tune: ngspice is not on PATH} 0}

foreach {mode pattern} {
    die {murex-tune: ngspice of worker ? ended at band 1 coarse 8 fine 8; see *session.log}
    stopped {murex-tune: the ring stopped at band 1 coarse 8 fine 8}
    short {murex-tune: too few periods at band 1 coarse 8 fine 8 after the repeat (3 rising crossings in * ns)}
    garbled {murex-tune: band 1 coarse 8 fine 8 gave f "1O2.5", not a positive number}
    nan {murex-tune: band 1 coarse 8 fine 8 gave f "nan", not a positive number}
    brace {murex-tune: band 1 coarse 8 fine 8 gave f "?2", not a positive number}
    error {murex-tune: ngspice at band 1 coarse 8 fine 8: Error: measure ring_t_b when(WHEN) : out of interval}
} {
    test prove-fake-$mode "a stand-in that answers band 1 coarse 8 fine 8 with \"$mode\" fails with no table and no session left" -body {
        set run [fakeProve [list FAKE_MODE $mode FAKE_CODES {{1 8 8}}]]
        set err [dict get $run err]
        list [dict get $run status] [printed $run] [expr {[string match $pattern $err] ? 1 : $err}] [dict get $run left]
    } -result {1 {} 1 {}}
}

test prove-fake-nokit {a kit that is not installed fails before ngspice starts} -body {
    set run [fakeProve {} --pdk nokit]
    list [dict get $run status] [printed $run] [string match "murex-tune: process kit nokit is not under *" [dict get $run err]] \
        [dict get $run started] [file exists [file join [dict get $run folder] out]]
} -result {1 {} 1 0 0}

test prove-fake-out-kept {the folder of the workers keeps every file that is not a worker's} -body {
    set out [file join $scratch kept]
    writeText [file join $out fit.json] "kept\n"
    file mkdir [file join $out worker-1]
    writeText [file join $out worker-1 stale.log] "old\n"
    set run [fakeProve {} --out $out]
    list [dict get $run status] [readText [file join $out fit.json]] [file exists [file join $out worker-1 stale.log]]
} -result {0 {kept
} 0}

test prove-fake-duplicate {a codes file that lists one code twice fails before ngspice starts} -body {
    set codes [file join $scratch twice.txt]
    writeText $codes "0 0 0\n1 8 8\n0 0 0\n"
    set run [fakeProve {} --codes $codes]
    list [dict get $run status] [printed $run] [string match "*:3: code 0 0 0 is listed twice" [dict get $run err]] \
        [dict get $run started]
} -result {1 {} 1 0}

# FIXED PROOF LIST ON THE SCHEMATIC
proc realProof {} {
    if {![info exists ::realProof]} {
        set tune [file join $::scratch tune]
        foreach command [list [list characterise --corner tt --out $tune] [list fit $tune --corners tt]] {
            set run [runScript bin/murex-tune {*}$command]
            if {[dict get $run status] != 0} {
                error "murex-tune [lindex $command 0] failed: [dict get $run err]"
            }
        }
        set netlist [file join $::scratch dco.spice]
        set run [runScript scripts/netlist.tcl cells/dco.param cells/dco.spice $netlist]
        if {[dict get $run status] != 0} {
            error "scripts/netlist.tcl failed: [dict get $run err]"
        }
        set ::realProof [runScript bin/murex-tune prove [file join $tune fit.json] --corner tt --netlist $netlist \
            --codes tests/cases/proof_codes.txt --jobs 2 --out [file join $::scratch proof]]
    }
    return $::realProof
}

test prove-fixed-list {the fixed proof list passes at tt on the schematic with every code within 20%} -body {
    set run [realProof]
    list [dict get $run status] [llength [table [dict get $run out]]] \
        [regexp -line {^share within 20%: 100.0% \(11 of 11 codes, tt\)$} [dict get $run out]] [dict get $run err]
} -result {0 11 1 {}}

# With the crowbar read along the lagged path the current lands within a few
# per cent of the ring's mean supply current: -1.97% at band 1 coarse 8 fine 8
# and -3.08% to +0.10% over the list (this list with the fit of make fit on the
# tree of this change). Along the old path it read +23.66% there.
test prove-fixed-current {the predicted current at band 1 coarse 8 fine 8 lies within 5% of the simulated one} -body {
    set line [lsearch -inline [table [dict get [realProof] out]] {1 8 8 *}]
    set error [lindex $line 8]
    list [llength $line] [expr {abs($error) <= 5}]
} -result {9 1}

finish
