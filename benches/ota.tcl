# Open-loop figures of the OTA bench: DC gain, unity-gain frequency and the margin in unity feedback
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure

set folder $::env(SIGNOFF_DIR)

# the ideal loops must have settled both common modes
set handle [open [file join $folder run.log]]
set log [read $handle]
close $handle
measure::settled $log {op_cm_mv op_o1_cm_mv} run.log "the common-mode loops did not settle"

# The margin below is read against the starting phase, so the sign is checked here: the inductors make the
# loop negative only for a non-inverting gain from VIP - VIM to VOP - VON.
set table [measure::read_table [file join $folder ota.data]]
if {[lindex [dict get $table gain_re] 0] <= 0} {
    error "the gain at [lindex [dict get $table f] 0] Hz is [lindex [dict get $table gain_re] 0], not positive"
}
set open [measure::phase_margin [dict get $table f] [dict get $table gain_re] [dict get $table gain_im]]
measure::figure dc_gain_db [expr {20.0 * log10([dict get $open dc])}]
measure::figure ugf_mhz [expr {[dict get $open crossover] / 1e6}]
measure::figure pm_deg [dict get $open margin]
