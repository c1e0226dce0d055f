# Settling time from the deck's settle_from: the latest of supply current, output common mode, X common mode and
# held differential output to settle
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist

set folder $::env(SIGNOFF_DIR)
set deck [file join $folder run.sp]
set period 1e-6
set from [netlist::deck_param $deck settle_from]
set stop [netlist::deck_param $deck stop]
set table [measure::read_table [file join $folder startup.data]]
set times [dict get $table time]
set first [expr {int(round($from / $period))}]
set cycles [expr {int(floor($stop / $period))}]

# supply current averaged over each whole cycle
set starts {}
set currents {}
for {set cycle $first} {$cycle < $cycles} {incr cycle} {
    lappend starts [expr {$cycle * $period}]
    lappend currents [expr {[measure::integrate $times [dict get $table supply] [expr {$cycle * $period}] [expr {($cycle + 1) * $period}]] / $period}]
}
set final_current [measure::mean [lrange $currents end-4 end]]
set current_settled [expr {[measure::settled_after $starts $currents $final_current [expr {0.02 * $final_current}]] + $period}]

# output common mode and differential output held by the replica, X common mode in phase 2
set settled [dict create]
foreach {name phase band} {outcm 0.25 0.01 xcm 0.75 0.01 vdiff 0.25 0.002} {
    set held [measure::held_samples $times [dict get $table $name] $first [expr {$cycles - 1}] $period $phase]
    dict set final $name [measure::mean [lrange $held end-4 end]]
    dict set settled $name [expr {[measure::settle_time $starts $held $band] + $period}]
}

measure::figure current_settle_us [expr {($current_settled - $from) * 1e6}]
measure::figure outcm_settle_us [expr {([dict get $settled outcm] - $from) * 1e6}]
measure::figure xcm_settle_us [expr {([dict get $settled xcm] - $from) * 1e6}]
measure::figure diff_settle_us [expr {([dict get $settled vdiff] - $from) * 1e6}]
measure::figure diff_final_mv [expr {[dict get $final vdiff] * 1e3}]
measure::figure settle_us [expr {(max($current_settled, [dict get $settled outcm], [dict get $settled xcm],
    [dict get $settled vdiff]) - $from) * 1e6}]
measure::figure supply_ua [expr {$final_current * 1e6}]
