# Held output through a supply disturbance in disturb.sp, against a reference run of the same deck undisturbed, with
# the .param settings given (NAME=VALUE). With floor as the first argument the disturbance is a dip to this
# corner's falling brown-out trip plus 20 mV, the trip found first on the detector's own bench.
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_bench
package require modisc_netlist

set usage "usage: tclsh benches/disturb.tcl \[floor\] \[NAME=VALUE ...\]"
set floor [expr {[lindex $argv 0] eq "floor"}]
set settings [dict create base $::env(SIGNOFF_VDD)]
foreach setting [lrange $argv $floor end] {
    if {![regexp {^(\w+)=(\S+)$} $setting - name value]} {
        error "$usage, not '$setting'"
    }
    dict set settings $name $value
}
set folder $::env(SIGNOFF_DIR)
set period 1e-6

# trip on the detector alone
if {$floor} {
    if {[dict exists $settings level]} {
        error "floor sets the level itself"
    }
    set text [bench::run_spice trip [bench::deck brownout.sp {}]]
    set trip [measure::logged $text trip_fall_v "the brown-out run"]
    dict set settings level [expr {$trip + 0.02}]
    measure::figure trip_fall_v $trip
}

# disturbed and reference runs
set text [bench::run_spice disturbed [bench::deck disturb.sp $settings]]
set reference [dict merge $settings [dict create level [dict get $settings base] vcm_level 0.9]]
bench::run_spice reference [bench::deck disturb.sp $reference]

set deck [file join $folder disturbed run.sp]
set disturb_at [netlist::deck_param $deck disturb_at]
set back [expr {$disturb_at + [netlist::deck_param $deck fall] + [netlist::deck_param $deck hold] +
    [netlist::deck_param $deck rise]}]
set last [expr {int(floor([netlist::deck_param $deck stop] / $period)) - 1}]
set disturbed_table [measure::read_table [file join $folder disturbed disturb.data]]
set reference_table [measure::read_table [file join $folder reference disturb.data]]
foreach {name from} [list shift_mv $back during_mv $disturb_at] {
    set shift [measure::held_shift [dict get $disturbed_table time] [dict get $disturbed_table vdiff] \
        [dict get $reference_table time] [dict get $reference_table vdiff] \
        [expr {int(ceil($from / $period))}] $last $period]
    measure::figure $name [expr {$shift * 1e3}]
}

# PARK and HOLD stay low unless the hold re-armed
measure::figure rearm_v [expr {max([measure::logged $text park_peak "the disturbed run"],
    [measure::logged $text hold_peak "the disturbed run"])}]
measure::figure level_v [dict get $settings level]
