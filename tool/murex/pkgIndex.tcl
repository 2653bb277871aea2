package ifneeded murex 0.1 [list source [file join $dir param.tcl]]
package ifneeded murex::netcheck 0.1 [list source [file join $dir netcheck.tcl]]
