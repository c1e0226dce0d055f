# Step bench figures: corner from an exponential fit, time constant against the capacitor ratio, gain
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist

set folder $::env(SIGNOFF_DIR)
set deck [file join $folder run.sp]
set period 1e-6
set step_at [netlist::deck_param $deck step_at]
set step_size [netlist::deck_param $deck step_size]
set stop [netlist::deck_param $deck stop]

# replica held value, read in the middle of each phase 1; the start from the pinned state has not settled when the
# step comes, so the step height is read between the asymptotes before and after it
set table [measure::read_table [file join $folder step.data]]
set times [dict get $table time]
set values [dict get $table vdiff]
set cycles [measure::step_cycles $step_at $stop $period]
set before_cycles [dict get $cycles before]
set after_cycles [dict get $cycles after]
set fit [measure::step_fit $before_cycles [measure::held_samples $times $values [lindex $before_cycles 0] [lindex $before_cycles end]] \
    $after_cycles [measure::held_samples $times $values [lindex $after_cycles 0] [lindex $after_cycles end]]]
set tau [expr {[dict get $fit tau] * $period}]

# capacitor-ratio formula from the simulated caparray
set edge [netlist::mim_edge_um $::env(SIGNOFF_CAP)]
set ratio [netlist::filter_ratio $::env(SIGNOFF_NETLIST) P $edge]
set other [netlist::filter_ratio $::env(SIGNOFF_NETLIST) N $edge]
if {abs([dict get $ratio a] - [dict get $other a]) > 1e-9 * [dict get $ratio a]} {
    error "the two halves of modisc_caparray have different ratios"
}
set tau_formula [expr {[measure::tau_from_a [dict get $ratio a]] * $period}]

measure::figure corner_hz [expr {1.0 / (2.0 * acos(-1) * $tau)}]
measure::figure tau_us [expr {$tau * 1e6}]
measure::figure tau_formula_us [expr {$tau_formula * 1e6}]
measure::figure tau_error_pct [expr {100.0 * ($tau - $tau_formula) / $tau_formula}]
measure::figure gain [expr {[dict get $fit height] / $step_size}]
measure::figure rest_mv [expr {[dict get $fit rest] * 1e3}]
measure::figure fit_rms_uv [expr {[dict get $fit rms] * 1e6}]
