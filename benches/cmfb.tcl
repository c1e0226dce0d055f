# CMFB level-shift error of both loops at the end of each differential sign
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist

set folder $::env(SIGNOFF_DIR)
set deck [file join $folder run.sp]
set window [netlist::deck_param $deck window]
set ends [list positive [netlist::deck_param $deck flip] negative [netlist::deck_param $deck stop]]
set table [measure::read_table [file join $folder cmfb.data]]
set times [dict get $table time]

set errors {}
foreach {loop nodes} {cmc {cmc outp outn vcm vbn} cml {cml o1a o1b vref1 vbpl}} {
    foreach {sign end} $ends {
        set means {}
        foreach node $nodes {
            lappend means [measure::window_mean $times [dict get $table $node] [expr {$end - $window}] $end]
        }
        set error [measure::level_shift_error {*}$means]
        measure::figure ${loop}_error_${sign}_mv [expr {$error * 1e3}]
        lappend errors $error
    }
}
measure::figure shift_error_mv [expr {[measure::largest_magnitude $errors] * 1e3}]
