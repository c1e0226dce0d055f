package ifneeded modisc_measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded modisc_netlist 1.0 [list source [file join $dir netlist.tcl]]
package ifneeded modisc_spectrum 1.0 [list source [file join $dir spectrum.tcl]]
package ifneeded modisc_bench 1.0 [list source [file join $dir bench.tcl]]
