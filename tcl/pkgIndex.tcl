package ifneeded akari::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded akari::bench 1.0 [list source [file join $dir bench.tcl]]
package ifneeded akari::cmp 1.0 [list source [file join $dir cmp.tcl]]
