# Net couplings of X and S to their own output side in the extracted capacitor array
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist

set coupling [netlist::x_coupling $::env(SIGNOFF_NETLIST) modisc_caparray]
measure::figure xp_net_ff [dict get $coupling P]
measure::figure xn_net_ff [dict get $coupling N]
measure::figure x_net_ff [dict get $coupling worst]

set coupling [netlist::net_coupling $::env(SIGNOFF_NETLIST) modisc_caparray S Y]
measure::figure s_y_net_ff [dict get $coupling worst]
