# Offset bench figure: the recursion's end point with a fixed by the capacitor ratio, referred to the input
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist

set folder $::env(SIGNOFF_DIR)
set deck [file join $folder run.sp]

# The first cycles carry the release of the pinned nodes, so the fit starts at the deck's fit_from.
set ratio [netlist::filter_ratio $::env(SIGNOFF_NETLIST) P [netlist::mim_edge_um $::env(SIGNOFF_CAP)]]
set fit [measure::offset_fit [file join $folder offset.data] [netlist::deck_param $deck fit_from] \
    [netlist::deck_param $deck stop] [dict get $ratio a] [dict get $ratio gain]]
measure::figure offset_mv [expr {[dict get $fit offset] * 1e3}]
measure::figure offset_fit_rms_uv [expr {[dict get $fit rms] * 1e6}]
