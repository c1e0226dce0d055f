# Offset bench figure: the recursion's end point with a fixed by the capacitor ratio, referred to the input
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist

set folder $::env(SIGNOFF_DIR)
set stop [netlist::deck_param [file join $folder run.sp] stop]
set table [measure::read_table [file join $folder offset.data]]

# The first cycles carry the release of the pinned nodes, so the fit starts at the deck's fit_from.
set first [netlist::deck_param [file join $folder run.sp] fit_from]
set last [expr {int(floor($stop / 1e-6)) - 1}]
if {$first != int($first) || $first < 1 || $last - $first < 5} {
    error "fit_from = $first leaves no five whole cycles to fit before the stop of $stop s"
}
set values [measure::held_samples [dict get $table time] [dict get $table vdiff] [expr {int($first)}] $last]
set ratio [netlist::filter_ratio $::env(SIGNOFF_NETLIST) P [netlist::mim_edge_um $::env(SIGNOFF_CAP)]]
set fit [measure::recursion_fit $values [dict get $ratio a]]
if {[dict get $fit rms] > 50e-6} {
    error "the recursion fit leaves [expr {[dict get $fit rms] * 1e6}] uV rms, more than 50 uV"
}
measure::figure offset_mv [expr {[dict get $fit final] / [dict get $ratio gain] * 1e3}]
measure::figure offset_fit_rms_uv [expr {[dict get $fit rms] * 1e6}]
