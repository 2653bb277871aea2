# A stand-in for ngspice in pipe mode, for the tests of the chain and fine
# benches. It answers their commands with
#   f = BAND^band / (1/F0 + A coarse + B (weights of the fine units on))
# with F0 = 130 MHz, A = 0.00025 and B = 0.0001 (1/MHz), BAND = 1.4 and every
# fine unit of weight 1, unless FAKE_F0, FAKE_A, FAKE_B, FAKE_BAND or
# FAKE_UNITS (pairs of unit and weight) say otherwise. The first period reads
# FAKE_P1 (default 0.002) low, rise n falls at (n - 0.8) periods, and the
# supply current is f (0.9 + 0.3 band) uA. Every command goes to $FAKE_LOG.
# FAKE_MODE makes the code FAKE_CODE (band coarse fine) misbehave: state 0
# (stopped), -1 (short), a garbled f (garbled), an ngspice error line
# (error), an answer without its result line (silent) or without its print
# lines (noprint), or an early exit (die). For the mono bench it prints the
# stage's rising and falling delays, 600 and 620 ps plus 3 and 3.2 ps for
# each unit of fine load (FAKE_UNITS weighs them too), and a stage that does
# not switch (stuck) fails its measure.

proc setting {name default} {
    expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}
}
set mode [setting FAKE_MODE normal]
set bad [setting FAKE_CODE ""]
set f0 [setting FAKE_F0 130.0]
set slopeCoarse [setting FAKE_A 0.00025]
set slopeFine [setting FAKE_B 0.0001]
set bandRatio [setting FAKE_BAND 1.4]
set firstShort [setting FAKE_P1 0.002]
array set weight {}
for {set unit 0} {$unit < 16} {incr unit} {
    set weight($unit) 1.0
}
foreach {unit value} [setting FAKE_UNITS {}] {
    set weight($unit) $value
}
set log [open $env(FAKE_LOG) a]
puts $log "start $argv"
array set bit {}
set state 1
set f 0
set f1 0
set rises 0
set stop 0
set idd 0

source [file join [file dirname [info script]] fake_code.tcl]

proc frequency {band coarse fine} {
    global f0 slopeCoarse slopeFine bandRatio weight
    set load 0.0
    for {set unit 0} {$unit < $fine} {incr unit} {
        set load [expr {$load + $weight($unit)}]
    }
    expr {pow($bandRatio, $band) / (1.0 / $f0 + $slopeCoarse * $coarse + $slopeFine * $load)}
}

proc rises {f stop} {
    expr {max(0, int(floor($stop * 1e-3 * $f + 0.8)))}
}

while {[gets stdin line] >= 0} {
    puts $log $line
    flush $log
    if {[regexp {^alter (v[bcf]\d+) dc=(\S+)$} $line -> source value]} {
        set bit($source) $value
    } elseif {[regexp {^ring_period (\S+) (\S+)(?: (\S+) (\S+))?$} $line -> floor step periods needed]} {
        if {$periods eq ""} {
            set periods 2.5
            set needed 3
        }
        lassign [code] band coarse fine
        set exact [frequency $band $coarse $fine]
        set stop [expr {$periods / $floor * 1e9}]
        set rises [rises $exact $stop]
        if {$rises < $needed} {
            set stop [expr {2 * $stop}]
            set rises [rises $exact $stop]
        }
        set state [expr {$rises >= $needed ? 1 : -1}]
        set f [expr {$state == 1 && $rises >= 3 ? $exact : 0}]
        set f1 [expr {$state == 1 ? $exact * (1 - $firstShort) : 0}]
        set idd 0
        if {[list $band $coarse $fine] eq $bad} {
            switch -- $mode {
                stopped { set state 0; set f 0; set f1 0 }
                short { set state -1; set f 0; set f1 0 }
                garbled { set f 1O2.5; set f1 1O2.5 }
                error { puts "Error: measure ring_t_b when(WHEN) : out of interval" }
                die { exit 3 }
            }
        }
    } elseif {$line eq "ring_current"} {
        lassign [code] band coarse fine
        if {$state == 1 && $rises >= 3} {
            set idd [expr {[frequency $band $coarse $fine] * (0.9 + 0.3 * $band)}]
        }
    } elseif {[string match {echo "ring_code *} $line]} {
        if {!($mode eq "silent" && [code] eq $bad)} {
            puts "ring_code $state $f $f1 $rises $stop $idd"
        }
    } elseif {$line eq "print ring_f ring_f1 ring_idd"} {
        if {!($mode in {silent noprint} && [code] eq $bad)} {
            puts "ring_f = $f"
            puts "ring_f1 = $f1"
            puts "ring_idd = $idd"
        }
    } elseif {[regexp {^print (mono_rising|mono_falling)$} $line -> name]} {
        lassign [code] band coarse fine
        set load 0.0
        for {set unit 0} {$unit < $fine} {incr unit} {
            set load [expr {$load + $weight($unit)}]
        }
        if {$name eq "mono_rising"} {
            set value [expr {600e-12 + 3e-12 * $load + 1e-12 * $coarse}]
        } else {
            set value [expr {620e-12 + 3.2e-12 * $load + 1e-12 * $coarse}]
        }
        set broken [expr {[list $band $coarse $fine] eq $bad && $name eq "mono_rising"}]
        if {$broken} {
            switch -- $mode {
                garbled { set value 6O0e-12 }
                error { puts "Error: ngspice stopped at a fake error" }
                stuck {
                    puts "Error: measure  mono_next  when(WHEN) : out of interval"
                    puts " meas tran mono_next when v(next)=0.6 fall=1 failed!"
                }
                die { exit 3 }
            }
        }
        if {!($broken && $mode in {silent noprint stuck})} {
            puts "$name = $value"
        }
    } elseif {[regexp {^echo (@@end \d+@@)$} $line -> marker]} {
        puts $marker
    } elseif {$line eq "quit"} {
        exit 0
    }
    flush stdout
}
