# Proof of the prediction against ngspice: every code one transient of the
# ring, on workers that each hold one ngspice session

package require murex::ring

namespace eval ::murex::prove {
    namespace export errorPct report simulate

    variable bar 20.0                           ;# percent, on f
    variable leastShare 90.0                    ;# percent of codes within the bar
    variable floorShare 0.8                     ;# stop floor against the prediction
    variable longestStep 100e-12                ;# s
    variable pointsPerPeriod 64
}

proc ::murex::prove::errorPct {predicted simulated} {
    if {$simulated <= 0} {
        error "a simulated value of $simulated cannot be compared"
    }
    return [expr {($predicted / $simulated - 1) * 100}]
}

# Step of one code: 64 points a period of the prediction, 100 ps at most.
proc ::murex::prove::step {fMhz} {
    variable longestStep
    variable pointsPerPeriod
    return [format %.4g [expr {min($longestStep, 1e-6 / $fMhz / $pointsPerPeriod)}]]
}

# Rows {code fPredicted fSimulated iPredicted iSimulated} to a report dict:
# lines (one a code), count, within, share, worst_f, worst_idd and outside
# (the codes past the bar). The first of equal worst errors is kept.
proc ::murex::prove::report {rows} {
    variable bar
    variable leastShare
    if {[llength $rows] == 0} {
        error "no code to report"
    }
    set lines {}
    set within 0
    set outside {}
    set worst [dict create f {} idd {}]
    foreach row $rows {
        lassign $row code fPredicted fSimulated iPredicted iSimulated
        set fError [errorPct $fPredicted $fSimulated]
        set iError [errorPct $iPredicted $iSimulated]
        lappend lines [format "%d %d %d %.3f %.3f %+.2f %.2f %.2f %+.2f" {*}$code \
            $fPredicted $fSimulated $fError $iPredicted $iSimulated $iError]
        if {abs($fError) <= $bar} {
            incr within
        } else {
            lappend outside [list $code $fPredicted $fSimulated $fError]
        }
        foreach key {f idd} value [list $fError $iError] {
            if {[dict get $worst $key] eq "" || abs($value) > abs([lindex [dict get $worst $key] 1])} {
                dict set worst $key [list $code $value]
            }
        }
    }
    set count [llength $rows]
    set share [expr {100.0 * $within / $count}]
    return [dict create lines $lines count $count within $within share $share \
        passed [expr {$share >= $leastShare}] worst_f [dict get $worst f] \
        worst_idd [dict get $worst idd] outside $outside]
}

# The text of a report: table, share, worst errors and the codes outside.
proc ::murex::prove::text {report corner} {
    variable bar
    set lines [list "# band coarse fine f_predicted_mhz f_simulated_mhz f_error_pct idd_predicted_ua idd_simulated_ua idd_error_pct"]
    lappend lines {*}[dict get $report lines]
    lappend lines [format "share within %g%%: %.1f%% (%d of %d codes, %s)" $bar [dict get $report share] \
        [dict get $report within] [dict get $report count] $corner]
    foreach {key label} {worst_f "worst f error" worst_idd "worst current error"} {
        lassign [dict get $report $key] code value
        lappend lines [format "%s: %+.2f%% at %s" $label $value [join $code]]
    }
    if {[llength [dict get $report outside]] == 0} {
        lappend lines [format "codes outside %g%%: none" $bar]
    } else {
        lappend lines [format "codes outside %g%%: %d" $bar [llength [dict get $report outside]]]
        foreach entry [dict get $report outside] {
            lassign $entry code predicted simulated error
            lappend lines [format "outside %s predicted %.3f MHz simulated %.3f MHz error %+.2f%%" [join $code] \
                $predicted $simulated $error]
        }
    }
    return [join $lines \n]
}

# WORKERS
# Each worker is one ngspice session in pipe mode in a folder of its own,
# fed one code at a time. Lines are read as they come, so that every worker
# runs while the others wait.

proc ::murex::prove::Start {index dir deckText init ngspice} {
    variable session
    file mkdir $dir
    file copy -force $init [file join $dir .spiceinit]
    set channel [open [file join $dir deck.cir] w]
    puts $channel $deckText
    close $channel
    set here [pwd]
    cd $dir
    set status [catch {open "|[list {*}$ngspice -p deck.cir] 2>@1" r+} pipe]
    cd $here
    if {$status} {
        error "ngspice cannot be started: $pipe"
    }
    fconfigure $pipe -buffering line -blocking 0
    set log [open [file join $dir session.log] w]
    dict set session $index [dict create pipe $pipe log $log dir $dir code {} lines {} marker {} asked 0]
    fileevent $pipe readable [list ::murex::prove::Readable $index]
}

proc ::murex::prove::Send {index commands code} {
    variable session
    set entry [dict get $session $index]
    set asked [expr {[dict get $entry asked] + 1}]
    set marker "@@end $asked@@"
    dict set session $index asked $asked
    dict set session $index marker $marker
    dict set session $index code $code
    dict set session $index lines {}
    set pipe [dict get $entry pipe]
    if {[catch {
        foreach command $commands {
            puts $pipe $command
        }
        puts $pipe "echo $marker"
        flush $pipe
    } message]} {
        # A worker that dies on a code's first lines breaks the pipe before
        # its reader sees the end, so both report it the same way.
        Fail "ngspice of worker $index ended at [Name $code]; see [file join [dict get $entry dir] session.log]"
    }
}

proc ::murex::prove::Name {code} {
    if {$code eq ""} {
        return "its first code"
    }
    lassign $code band coarse fine
    return "band $band coarse $coarse fine $fine"
}

proc ::murex::prove::Fail {message} {
    variable failure
    variable finished
    if {$failure eq ""} {
        set failure $message
    }
    set finished 1
}

# An error inside a callback would leave vwait waiting, so it fails the run.
proc ::murex::prove::Readable {index} {
    if {[catch {ReadLines $index} message]} {
        Fail "worker $index: $message"
    }
}

proc ::murex::prove::ReadLines {index} {
    variable session
    set entry [dict get $session $index]
    set pipe [dict get $entry pipe]
    while {[gets $pipe line] >= 0} {
        puts [dict get $entry log] $line
        if {$line eq [dict get $entry marker]} {
            dict set session $index lines [dict get $entry lines]
            Answered $index
            return
        }
        dict lappend entry lines $line
        dict set session $index lines [dict get $entry lines]
    }
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        Fail "ngspice of worker $index ended at [Name [dict get $entry code]]; see [file join [dict get $entry dir] session.log]"
    }
}

proc ::murex::prove::Answered {index} {
    variable session
    variable results
    variable failure
    set entry [dict get $session $index]
    set code [dict get $entry code]
    foreach line [dict get $entry lines] {
        if {[regexp $::murex::ring::failures $line]} {
            Fail "ngspice at [Name $code]: [string trim $line]"
            return
        }
    }
    if {$code ne ""} {
        set result {}
        foreach line [dict get $entry lines] {
            if {[string match "prove_code *" $line]} {
                set result [regexp -all -inline {\S+} [string range $line 11 end]]
            }
        }
        if {[llength $result] != 5} {
            Fail "[Name $code] gave no result"
            return
        }
        lassign $result state f rises stop current
        switch -- $state {
            1 {}
            0 {
                Fail "the ring stopped at [Name $code]"
                return
            }
            -1 {
                Fail "too few periods at [Name $code] after the repeat ($rises rising crossings in $stop ns)"
                return
            }
            default {
                Fail "[Name $code] gave the state \"$state\""
                return
            }
        }
        foreach {name value} [list f $f current $current] {
            if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
                Fail "[Name $code] gave $name \"$value\", not a positive number"
                return
            }
        }
        dict set results $code [list $f $current]
    }
    if {$failure eq ""} {
        Next $index
    }
}

proc ::murex::prove::Next {index} {
    variable queue
    variable supply
    variable session
    variable finished
    variable results
    variable total
    if {[llength $queue] == 0} {
        dict set session $index code {}
        if {[dict size $results] == $total} {
            set finished 1
        }
        return
    }
    set queue [lassign $queue item]
    lassign $item code floor step
    set commands [::murex::ring::codeCommands $supply {*}$code $floor $step]
    lappend commands ring_current {echo "prove_code $ring_state $ring_f_mhz $ring_rises $ring_stop_ns $ring_idd_ua"}
    Send $index $commands $code
}

# Simulate codes, a list of {code fPredictedMhz}, on jobs workers under
# runDir. Returns a dict code -> {f current}, or fails with no result at all.
proc ::murex::prove::simulate {deckText init runDir jobs supply codes} {
    variable floorShare
    variable session [dict create]
    variable queue {}
    variable results [dict create]
    variable failure {}
    variable finished 0
    variable total [llength $codes]
    set ::murex::prove::supply $supply

    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "the number of workers \"$jobs\" is not a whole number of 1 or more"
    }
    set seen [dict create]
    foreach entry $codes {
        lassign $entry code predicted
        if {[dict exists $seen $code]} {
            error "[Name $code] is listed twice"
        }
        dict set seen $code 1
        lappend queue [list $code [format %.6g [expr {$floorShare * $predicted * 1e6}]] [step $predicted]]
    }
    # only the workers' own folders are cleared, never what else runDir holds
    file mkdir $runDir
    foreach old [glob -nocomplain -directory $runDir -type d worker-*] {
        file delete -force $old
    }
    set saved [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    set status [catch {
        for {set index 1} {$index <= min($jobs, $total)} {incr index} {
            Start $index [file join $runDir worker-$index] $deckText $init $ngspice
            Send $index [list "save vdd#branch"] {}
        }
        while {!$finished && $total > 0} {
            vwait ::murex::prove::finished
        }
    } message]
    if {[llength $saved]} {
        set ::env(OMP_NUM_THREADS) [lindex $saved 1]
    } else {
        unset ::env(OMP_NUM_THREADS)
    }
    Stop
    if {$status} {
        error $message
    }
    if {$failure ne ""} {
        error $failure
    }
    return $results
}

# Ends every session: quit when idle, killed when still running.
proc ::murex::prove::Stop {} {
    variable session
    variable failure
    dict for {index entry} $session {
        set pipe [dict get $entry pipe]
        fileevent $pipe readable {}
        if {$failure ne "" || [dict get $entry code] ne ""} {
            catch {exec kill -9 {*}[pid $pipe]}
        } else {
            catch {
                fconfigure $pipe -blocking 1
                puts $pipe quit
                flush $pipe
            }
        }
        catch {close $pipe}
        catch {close [dict get $entry log]}
    }
    set session [dict create]
}

package provide murex::prove 0.1
