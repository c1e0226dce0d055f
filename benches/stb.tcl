# Loop-gain figures of a frozen bench: differential margin and the lower of the two common-mode margins
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure

set folder $::env(SIGNOFF_DIR)

# operating point must be the settled one, or the margins mean nothing
set handle [open [file join $folder run.log]]
set log [read $handle]
close $handle
measure::settled $log {op_cm_mv op_dm_mv} run.log "the frozen operating point is not the settled one"

set dm [measure::phase_margin {*}[measure::tian_loop_gain [file join $folder dm.data]]]
set cm [measure::phase_margin {*}[measure::tian_loop_gain [file join $folder cm.data]]]
set cm1 [measure::phase_margin {*}[measure::tian_loop_gain [file join $folder cm1.data]]]

# The first-stage margin is read with X's common mode held. It describes the circuit only while the loop through
# X's common mode, with both CMFB loops closed, stays below one at every frequency.
lassign [measure::tian_loop_gain [file join $folder xcm.data]] - reals imaginaries
set x_peak [measure::peak_magnitude $reals $imaginaries]
if {$x_peak >= 1.0} {
    error "the loop through X's common mode reaches a gain of $x_peak, so the first-stage margin read with X held does not describe the circuit"
}
measure::figure pm_deg [dict get $dm margin]
measure::figure crossover_mhz [expr {[dict get $dm crossover] / 1e6}]
measure::figure loop_gain_db [expr {20.0 * log10([dict get $dm dc])}]
measure::figure cm_out_pm_deg [dict get $cm margin]
measure::figure cm_first_pm_deg [dict get $cm1 margin]
measure::figure x_cm_loop_peak $x_peak
measure::figure cm_pm_deg [expr {min([dict get $cm margin], [dict get $cm1 margin])}]
