# One-off check of the sampled-noise weights: a seeded random level in series with one OTA input, changed once
# in each phase, run through the clocked filter and compared with the recursion that the weights predict.
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist

set root [pwd]
set folder $::env(SIGNOFF_DIR)
set netlist $::env(SIGNOFF_NETLIST)
set period 1e-6
set cycles 300
set sigma 2e-3
set seed 20261225
set band_high 2000.0

# seeded Gaussian levels, Box-Muller
expr {srand($seed)}
proc gaussian {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}
}
set phase1 {}
set phase2 {}
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    lappend phase1 [expr {$sigma * [gaussian]}]
    lappend phase2 [expr {$sigma * [gaussian]}]
}

# Each level is set in the middle of the phase before the one whose end samples it, so X has settled when
# the early switch opens: phase 1 ends near 0.5 us and phase 2 near 1.0 us into each cycle.
set points [list 0 0]
set level 0.0
for {set cycle 0} {$cycle < $cycles} {incr cycle} {
    foreach offset {0.25e-6 0.75e-6} value [list [lindex $phase1 $cycle] [lindex $phase2 $cycle]] {
        set time [expr {$cycle * $period + $offset}]
        lappend points [format %.4e $time] $level [format %.4e [expr {$time + 5e-9}]] $value
        set level $value
    }
}

# the top level with the source in series with the OTA input on XP
set handle [open [file join $root circuits modisc.spice]]
set top [read $handle]
close $handle
if {![regsub -line {^(xota XN) XP } $top {\1 XP_OTA } top]} {
    error "circuits/modisc.spice has no xota line with XP on its inverting input"
}
regsub {\.subckt modisc } $top {.subckt modisc_injected } top
regsub {\.ends modisc} $top ".ends modisc_injected" top
set top [string map [list ".ends modisc_injected" "vinj XP_OTA XP pwl([join $points])\n.ends modisc_injected"] $top]

set handle [open [file join $root benches fixture.spice]]
set fixture [read $handle]
close $handle
if {![regsub -line {^(xdut .*) modisc$} $fixture {\1 modisc_injected} fixture]} {
    error "benches/fixture.spice has no xdut line"
}
regsub -all -line {^\.include .*$} $fixture {} fixture

set deck [file join $folder weights.sp]
set handle [open $deck w]
puts $handle "* MODISC sampled-noise weights against the clocked filter"
puts $handle ".include \"$::env(SIGNOFF_HEADER)\""
puts $handle ".include \"$netlist\""
puts $handle ".include \"[file join $root circuits modisc_core.spice]\""
puts $handle $top
puts $handle $fixture
puts $handle ".include \"[file join $root benches pinned.spice]\""
puts $handle "vdd vdd 0 {vdd}"
puts $handle "vbench vddb 0 {vdd}"
puts $handle "vcmsrc vcmsrc 0 0.9"
puts $handle "vsigp sigp 0 0.9"
puts $handle "vsign sign 0 0.9"
puts $handle ".param code=16"
puts $handle ".save v(repp) v(repn)"
puts $handle ".control"
puts $handle "set wr_singlescale"
puts $handle "set wr_vecnames"
puts $handle "tran 10n [expr {$cycles * $period}]"
puts $handle "let vdiff = v(repp) - v(repn)"
puts $handle "wrdata [file join $folder weights.data] vdiff"
puts $handle "quit"
puts $handle ".endc"
puts $handle ".end"
close $handle
set log [file join $folder weights.log]
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    error "ngspice failed on the weights deck: $message; see $log"
}
set handle [open $log]
set text [read $handle]
close $handle
if {[regexp -line {^(Error|ERROR|.*Timestep too small|.*simulation\(s\) aborted).*$} $text line]} {
    error "ngspice: $line; see $log"
}

# Weights that the noise estimate uses, with X's held charge on ckeep and its wiring. The OTA's gate is left
# out, because the loop holds it at virtual ground.
set ratio [netlist::filter_ratio $netlist P [netlist::mim_edge_um $::env(SIGNOFF_CAP)]]
dict with ratio {}
set wire_ff 0.0
foreach device [netlist::instances [file join $root circuits modisc_core.spice] modisc_core] {
    if {[string match -nocase c* [lindex $device 0]] && "XP" in [string toupper [lrange $device 1 2]]} {
        set wire_ff [expr {$wire_ff + [netlist::spice_number [lindex $device 3]] * 1e15}]
    }
}
set c_x [expr {$ckeep + $wire_ff}]
set c_s [expr {$cin + $cd + $cdump}]
lassign [measure::x_sample_weights $cin $cd $cdump $ckeep $cint $c_s $c_x] weights1 weights2

# responses of the recursion to each phase's levels alone, and to the last cycle's phase-2 level
proc respond {a gain drive} {
    set state 0.0
    set out {}
    foreach value $drive {
        set state [expr {(1.0 - $a) * $state + $a * $gain * $value}]
        lappend out $state
    }
    return $out
}
set response1 [respond $a $gain $phase1]
set response2 [respond $a $gain $phase2]
set response2_last [respond $a $gain [linsert [lrange $phase2 0 end-1] 0 0.0]]

# measured output held in phase 1, one value a cycle
set table [measure::read_table [file join $folder weights.data]]
set first 5
set measured [measure::held_samples [dict get $table time] [dict get $table vdiff] $first [expr {$cycles - 1}]]

# least-squares weights; the source sits on XP's side of the OTA, so X's differential voltage is minus the level
set rows {}
foreach value $measured index [measure::lseq_from $first [expr {$cycles - 1}]] {
    set source [expr {$index - 1}]
    lappend rows [list [lindex $response1 $source] [lindex $response2 $source] [lindex $response2_last $source] 1.0 \
        [expr {-$value}]]
}
lassign [measure::least_squares $rows] fitted1 fitted2 fitted2_last offset
set residual 0.0
set spread 0.0
set mean [measure::mean [lmap row $rows {lindex $row 4}]]
foreach row $rows {
    lassign $row r1 r2 r2l - y
    set residual [expr {$residual + ($y - $fitted1 * $r1 - $fitted2 * $r2 - $fitted2_last * $r2l - $offset) ** 2}]
    set spread [expr {$spread + ($y - $mean) ** 2}]
}

# in-band power of equal white levels in both phases, fitted against predicted
set band [list 1.0 $band_high]
set fitted_power [measure::sampled_noise [list [list 1.0 $fitted1 0.0] [list 1.0 $fitted2 $fitted2_last]] $period {*}$band]
set predicted_power [measure::sampled_noise [list [list 1.0 {*}$weights1] [list 1.0 {*}$weights2]] $period {*}$band]

measure::figure fitted_weight_phi1 $fitted1
measure::figure fitted_weight_phi2 [expr {$fitted2 + $fitted2_last}]
measure::figure fitted_this_phi2 $fitted2
measure::figure fitted_last_phi2 $fitted2_last
measure::figure predicted_weight_phi1 [lindex $weights1 0]
measure::figure predicted_weight_phi2 [expr {[lindex $weights2 0] + [lindex $weights2 1]}]
measure::figure explained_fraction [expr {1.0 - $residual / $spread}]
measure::figure power_ratio [expr {$fitted_power / $predicted_power}]
