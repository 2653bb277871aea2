package ifneeded murex 0.1 [list source [file join $dir param.tcl]]
package ifneeded murex::netcheck 0.1 [list source [file join $dir netcheck.tcl]]
package ifneeded murex::parasitics 0.1 [list source [file join $dir parasitics.tcl]]
package ifneeded murex::bankcheck 0.1 [list source [file join $dir bankcheck.tcl]]
