# Start-up time: the latest of supply current, output common mode and X common mode to settle
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist

set folder $::env(SIGNOFF_DIR)
set period 1e-6
set stop [netlist::deck_param [file join $folder run.sp] stop]
set table [measure::read_table [file join $folder startup.data]]
set times [dict get $table time]
set cycles [expr {int(floor($stop / $period))}]

# supply current averaged over each whole cycle
set starts {}
set currents {}
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    lappend starts [expr {$cycle * $period}]
    lappend currents [expr {[measure::integrate $times [dict get $table supply] [expr {$cycle * $period}] [expr {($cycle + 1) * $period}]] / $period}]
}
set final_current [measure::mean [lrange $currents end-4 end]]
set current_settled [expr {[measure::settled_after $starts $currents $final_current [expr {0.02 * $final_current}]] + $period}]

# output common mode held by the replica, X common mode in phase 2
set outcm [measure::held_samples $times [dict get $table outcm] 0 [expr {$cycles - 1}]]
set xcm [measure::held_samples $times [dict get $table xcm] 0 [expr {$cycles - 1}] $period 0.75]
set out_settled [measure::settled_after $starts $outcm [measure::mean [lrange $outcm end-4 end]] 0.01]
set x_settled [measure::settled_after $starts $xcm [measure::mean [lrange $xcm end-4 end]] 0.01]

measure::figure current_settle_us [expr {$current_settled * 1e6}]
measure::figure outcm_settle_us [expr {($out_settled + $period) * 1e6}]
measure::figure xcm_settle_us [expr {($x_settled + $period) * 1e6}]
measure::figure settle_us [expr {max($current_settled, $out_settled + $period, $x_settled + $period) * 1e6}]
measure::figure supply_ua [expr {$final_current * 1e6}]
