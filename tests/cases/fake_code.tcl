# The code that the alter lines of a stand-in session have set, from the
# array bit of source name to value
proc code {} {
    global bit
    set band 0
    foreach index {0 1} {
        if {[info exists bit(vb$index)] && $bit(vb$index) > 0} { incr band }
    }
    set coarse 0
    for {set index 0} {$index < 5} {incr index} {
        if {[info exists bit(vc$index)] && $bit(vc$index) > 0} { incr coarse [expr {1 << $index}] }
    }
    set fine 0
    for {set index 0} {$index < 16} {incr index} {
        if {[info exists bit(vf$index)] && $bit(vf$index) > 0} { incr fine }
    }
    list $band $coarse $fine
}
