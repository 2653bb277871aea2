#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set fileTimeout 1800                    ;# seconds for one test file

# ONE TEST FILE
# The runner starts itself once for each test file, so a file that crashes,
# hangs or exits cannot take the others with it. The child records every
# test as a list of name, outcome and report in a results file, and closes
# it with an end record that an early exit leaves out.

proc runChild {testFile resultFile} {
    set ::argv {}
    package require tcltest
    tcltest::configure -verbose {error}

    set ::results [open $resultFile w]
    rename ::tcltest::test ::tcltest::RunOneTest
    proc ::tcltest::test {name args} {
        variable numTests
        set before [list $numTests(Passed) $numTests(Skipped) $numTests(Failed)]
        set capture [file tempfile capturePath]
        set saved [outputChannel]
        set ::tcltest::outputChannel $capture
        set code [catch {uplevel 1 [list ::tcltest::RunOneTest $name {*}$args]} message]
        set ::tcltest::outputChannel $saved
        flush $capture
        seek $capture 0
        set report [string trim [read $capture]]
        close $capture
        file delete $capturePath

        lassign $before passed skipped failed
        if {$code != 0} {
            set outcome failed
            append report "\n$message"
        } elseif {$numTests(Failed) > $failed} {
            set outcome failed
        } elseif {$numTests(Skipped) > $skipped} {
            set outcome skipped
        } elseif {$numTests(Passed) > $passed} {
            set outcome passed
        } else {
            set outcome skipped
        }
        puts $::results [list $name $outcome [string trim $report]]
        flush $::results
    }

    cd [file dirname [file dirname $testFile]]
    if {[catch {uplevel #0 [list source $testFile]} message]} {
        puts $::results [list "[file tail $testFile] (file)" failed "error while sourcing tests/[file tail $testFile]\n$::errorInfo"]
    }
    puts $::results [list {} end {}]
    close $::results
    exit 0
}

if {[lindex $argv 0] eq "-child"} {
    runChild [lindex $argv 1] [lindex $argv 2]
}

# KNOWN MISSES
set misses [dict create]
set missFile [file join $here misses.txt]
set problems {}
if {[catch {open $missFile r} channel]} {
    lappend problems "tests/misses.txt cannot be read: $channel"
} else {
    set lineno 0
    foreach line [split [read $channel] \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            lappend problems "tests/misses.txt:$lineno: a known miss needs a test name and a reason"
            continue
        }
        dict set misses $name $reason
    }
    close $channel
}

# RUN EVERY FILE
set passed 0
set failed 0
set seen [dict create]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] murex-run-[pid]]
file mkdir $scratch

# The files run beside each other, as many at a time as the machine has
# cores or MUREX_TEST_JOBS says, and are reported in name order once all
# have ended.
proc cores {} {
    if {[info exists ::env(MUREX_TEST_JOBS)]} {
        set jobs $::env(MUREX_TEST_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts "MUREX_TEST_JOBS must be a count of 1 or more, not \"$jobs\""
            puts "0 passed, 1 failed"
            exit 1
        }
        return $jobs
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc startFile {testFile} {
    global here scratch fileTimeout running
    set resultFile [file join $scratch [file rootname [file tail $testFile]].results]
    set command [list timeout $fileTimeout [info nameofexecutable] [file join $here run.tcl] -child $testFile $resultFile]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create file $testFile results $resultFile start [clock milliseconds] output ""]
    fileevent $channel readable [list readFile $channel]
}

proc readFile {channel} {
    global running finished
    set text [read $channel]
    dict with running $channel {
        append output $text
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set entry [dict get $running $channel]
    dict unset running $channel
    dict set entry status $status
    dict set entry options $options
    dict set entry seconds [format %.1f [expr {([clock milliseconds] - [dict get $entry start]) / 1000.0}]]
    dict set finished [dict get $entry file] $entry
    set ::changed 1
}

set queue [lsort [glob -nocomplain -directory $here *.test]]
set jobs [cores]
set running [dict create]
set finished [dict create]
set pending $queue
while {[llength $pending] > 0 || [dict size $running] > 0} {
    while {[llength $pending] > 0 && [dict size $running] < $jobs} {
        startFile [lindex $pending 0]
        set pending [lrange $pending 1 end]
    }
    vwait ::changed
}

foreach testFile $queue {
    set label tests/[file tail $testFile]
    set entry [dict get $finished $testFile]
    set resultFile [dict get $entry results]
    set status [dict get $entry status]
    set options [dict get $entry options]
    set output [dict get $entry output]
    set seconds [dict get $entry seconds]

    set records {}
    if {[file exists $resultFile]} {
        set channel [open $resultFile r]
        set records [read $channel]
        close $channel
    }

    set filePassed 0
    set fileFailed 0
    set reports {}
    set ended 0
    if {[catch {llength $records}]} {
        lappend reports "the results of $label cannot be read"
        incr fileFailed
        set records {}
    }
    foreach {name outcome report} $records {
        if {$outcome eq "end"} {
            set ended 1
            continue
        }
        if {[dict exists $seen $name]} {
            lappend reports "$name: the name is also used in [dict get $seen $name]"
            incr fileFailed
        }
        dict set seen $name $label
        set known [dict exists $misses $name]
        switch -- $outcome {
            passed {
                if {$known} {
                    lappend reports "$name passes but is listed in tests/misses.txt, so take it off the list"
                    incr fileFailed
                } else {
                    incr filePassed
                }
            }
            failed {
                if {$known} {
                    lappend reports "known miss: $name: [dict get $misses $name]"
                } else {
                    lappend reports $report
                    incr fileFailed
                }
            }
            default {
                lappend reports "$name was skipped, and a test that cannot run counts as failed\n$report"
                incr fileFailed
            }
        }
    }

    # The tcltest summary line is dropped, anything else the file printed is kept.
    set stray [lsearch -all -inline -not -regexp [split [string trim $output] \n] {^\S+\.test:\tTotal\t|^$|^child process exited abnormally$}]
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code == 124} {
            lappend reports "$label timed out after $fileTimeout s"
        } else {
            lappend reports "$label ended with status $code"
        }
        incr fileFailed
    } elseif {!$ended} {
        lappend reports "$label stopped before its end"
        incr fileFailed
    } elseif {[llength $records] == 3} {
        lappend reports "$label ran no test"
        incr fileFailed
    }
    if {[llength $stray] > 0 && ($fileFailed > 0 || $status != 0)} {
        lappend reports "output of $label:\n[join $stray \n]"
    }

    puts "$label: $filePassed passed, $fileFailed failed ($seconds s)"
    foreach report $reports {
        puts "\n$report\n"
    }
    incr passed $filePassed
    incr failed $fileFailed
}
file delete -force $scratch

# STALE KNOWN MISSES
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        lappend problems "tests/misses.txt lists $name, which no test has"
    }
}
foreach problem $problems {
    puts "\n$problem\n"
    incr failed
}

if {$passed + $failed == 0} {
    puts "no test ran"
    puts "0 passed, 1 failed"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
