# Supply rejection: ripple amplitude over the 100 kHz amplitude of the held differential output
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist

set folder $::env(SIGNOFF_DIR)
set deck [file join $folder run.sp]
set from [expr {int(round([netlist::deck_param $deck window_from] / 1e-6))}]
set to [expr {int(round([netlist::deck_param $deck window_to] / 1e-6))}]
set table [measure::read_table [file join $folder psrr.data]]
set values [measure::held_samples [dict get $table time] [dict get $table vdiff] $from [expr {$to - 1}]]
set amplitude [measure::tone_amplitude $values 1e-6 [netlist::deck_param $deck tone]]
measure::figure output_tone_uv [expr {$amplitude * 1e6}]
measure::figure psrr_db [expr {20.0 * log10([netlist::deck_param $deck ripple] / $amplitude)}]
