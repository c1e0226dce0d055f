# Real-number model against the transistors: parameters from block simulations at this corner, the step corner of
# both, and the model's long SNDR record
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist
package require modisc_spectrum
package require modisc_bench

set root [pwd]
set folder $::env(SIGNOFF_DIR)
set netlist $::env(SIGNOFF_NETLIST)
set period 1e-6
set band_low 1.0
set band_high 2000.0

# the transistor step runs 200 us past the step, 2.5 time constants, to keep CI's time down
set step_stop 240u
# trim conditions and the half step within which code 16 is the search's own choice
set trim_temp 27
set trim_vdd 1.8
set half_step_mv 0.95
set sndr_cycles [expr {1 << 17}]
set sndr_settle 2048
set sndr_amplitude 0.25
set sndr_hz 200.0

# capacitors
set edge [netlist::mim_edge_um $::env(SIGNOFF_CAP)]
set ratio [netlist::filter_ratio $netlist P $edge]
dict with ratio {}

# transistor step, as the step bench but shorter
bench::run_spice step [bench::deck step.sp [dict create stop $step_stop] {} 1]
set step_place [file join $folder step]
set text [bench::run_post step.tcl $step_place]
set transistor_corner [measure::logged $text corner_hz "the transistor step"]
set transistor_tau [expr {1.0 / (2.0 * acos(-1) * $transistor_corner * $period)}]

# OTA gain and X's capacitance in the phase-2 network, and the held output's DC sweep. The feedback factor is read
# with the loop driven at the outputs, as it runs, so that the input pair's gate-drain capacitance sees its own
# first-stage gain.
set deck [list "MODISC OTA in the phase-2 network: gain, feedback factor and DC sweep" \
    ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$netlist\"" \
    ".include \"[file join $root circuits modisc_core.spice]\"" ".include \"[file join $root benches frozen.spice]\"" \
    ".param phase1=0" ".control" "set wr_singlescale" "set wr_vecnames" "op" \
    "let op_cm_mv = (v(outp) + v(outn)) / 2 * 1000 - v(vcm) * 1000" "let op_dm_mv = (v(outp) - v(outn)) * 1000" \
    "print op_cm_mv op_dm_mv" "alter @vnoise\[acmag\] = 1" "ac lin 1 1 1" \
    "let gain = (v(vop) - v(von)) / (v(xa_ota) - v(xb_ota))" "let gain_re = real(gain)" "let gain_im = imag(gain)" \
    "print gain_re gain_im" "alter @vnoise\[acmag\] = 0" \
    "alter @vinjp\[acmag\] = 0.5" "alter @vinjn\[acmag\] = 0.5" "alter @vinjn\[acphase\] = 180" \
    "ac lin 1 100k 100k" "let beta = (v(xp) - v(xn)) / (v(outp) - v(outn))" \
    "let beta_re = real(beta)" "let beta_im = imag(beta)" "print beta_re beta_im" \
    "alter @vinjp\[acmag\] = 0" "alter @vinjn\[acmag\] = 0"]
# The sweep drives the OTA's inputs half each way, so that their common mode stays at X's. On one input alone it
# moved the common mode by half the output, and at ss_cold the input pair left saturation above +0.3 V.
for {set point 0} {$point <= 52} {incr point} {
    set level [expr {($point - 26) * 0.02}]
    lappend deck "alter vnoise = [expr {$level / 2}]" "alter vinjxb = [expr {-$level / 2}]" "op" \
        "let sweep_out = v(vop) - v(von)" "let sweep_error = v(xa_ota) - v(xb_ota)" "print sweep_out sweep_error"
}
lappend deck "quit" ".endc" ".end"
set text [bench::run_spice gain [join $deck \n]]
measure::settled $text {op_cm_mv op_dm_mv} "the phase-2 network" "its operating point is not the settled one"
set gain_re [measure::logged $text gain_re "the phase-2 network"]
set gain_im [measure::logged $text gain_im "the phase-2 network"]
set beta_re [measure::logged $text beta_re "the phase-2 network"]
if {$gain_re <= 0.0 || abs($gain_im) > 0.01 * $gain_re} {
    error "the OTA's gain at 1 Hz is $gain_re + j$gain_im, not a positive real DC gain"
}
set ota_gain $gain_re
set x_parasitic [expr {$cint / $beta_re - $cint - $ckeep}]

# virtual-ground error against the held output, as a cubic
set outputs [regexp -all -inline -line {^sweep_out\s*=\s*(\S+)$} $text]
set errors [regexp -all -inline -line {^sweep_error\s*=\s*(\S+)$} $text]
if {[llength $outputs] != 106 || [llength $errors] != 106} {
    error "the DC sweep printed [expr {[llength $outputs] / 2}] outputs and [expr {[llength $errors] / 2}] errors, not 53 of each"
}
lassign [measure::error_polynomial [lmap {- value} $outputs {set value}] [lmap {- value} $errors {set value}] 0.5] \
    - sweep_slope vx_square vx_cube

# one phase-1 and one phase-2 step of the network, each long enough to see where it ends, read at the clocked
# filter's 450 ns and 470 ns
set text [bench::run_spice settle [bench::deck phase_steps.sp {}]]
foreach name {p1_start p1_held p1_final p2_held p2_late p2_final} {
    set $name [measure::logged $text $name "the phase steps"]
}
set phase1_settling_error [measure::settling_error $p1_start $p1_held $p1_final]
set settling_error [measure::settling_error $p1_final $p2_held $p2_final]
set settling_drift [measure::settling_error $p1_final $p2_late $p2_final]

# offset at code 16, fitted with the transistors' own a from the step
set fit_a [expr {1.0 - exp(-1.0 / $transistor_tau)}]
proc offset_at {name conditions} {
    bench::run_spice $name [bench::deck offset.sp [dict create code 16 stop 40u fit_from 6] $conditions]
    set place [file join $::folder $name]
    set deck [file join $place run.sp]
    set fit [measure::offset_fit [file join $place offset.data] [netlist::deck_param $deck fit_from] \
        [netlist::deck_param $deck stop] $::fit_a $::gain]
    return [dict get $fit offset]
}
set offset [offset_at offset {}]
set trim_offset $offset
if {$::env(SIGNOFF_TEMP) != $trim_temp || $::env(SIGNOFF_VDD) != $trim_vdd} {
    set trim_offset [offset_at offset_trim [list ".temp $trim_temp" ".param vdd=$trim_vdd"]]
}
# The trim search keeps the nearer of the two codes that bracket zero, so code 16 is its choice when the offset
# there is within half a step. The run at the trim conditions only checks this and prints no figure, because its
# supply and temperature are not the corner's.
if {abs($trim_offset) * 1e3 > $half_step_mv} {
    error "the offset at code 16 is [expr {$trim_offset * 1e3}] mV at $trim_temp C and $trim_vdd V, so 16 is not the trimmed code"
}

# the noise estimate as state noise, referred through the capacitor ratio's a and gain
file mkdir [file join $folder noise]
set text [bench::run_post noise.tcl [file join $folder noise]]
set noise [expr {[measure::logged $text noise_uvrms "the noise estimate"] * 1e-6}]
set state_noise [measure::state_noise $noise $a $gain $period $band_low $band_high]

# parameter file
set parameters [file join $folder model.params]
set handle [open $parameters w]
puts $handle "# MODISC model parameters at $::env(SIGNOFF_CORNER), written by benches/model.tcl"
foreach {name value unit} [list cin $cin fF cd $cd fF ckeep $ckeep fF cdump $cdump fF cint $cint fF \
    x_parasitic $x_parasitic fF ota_gain $ota_gain V/V settling_error $settling_error V/V offset $offset V \
    state_noise $state_noise V vx_square $vx_square 1/V vx_cube $vx_cube 1/V^2 \
    phase1_settling_error $phase1_settling_error V/V] {
    puts $handle [format "%s = %.9g %s" $name $value $unit]
}
close $handle

# model runs
set model [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -o $model [file join $root model modisc_model.sv] \
        [file join $root model modisc_model_bench.sv] 2>@1} message]} {
    error "iverilog: $message"
}
proc run_model {name arguments} {
    set out [file join $::folder $name.data]
    set log [file join $::folder $name.log]
    if {[catch {exec vvp -n $::model +params=$::parameters +seed=1 +out=$out {*}$arguments > $log 2>@1} message]} {
        error "the model's $name run failed: $message; see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [list $text [measure::read_table $out]]
}

# model step with the transistor step's stimulus and fit; cycle n of the model is read in the replica in cycle n + 1
set step_at [netlist::deck_param [file join $step_place run.sp] step_at]
set step_size [netlist::deck_param [file join $step_place run.sp] step_size]
set cycles [measure::step_cycles $step_at [netlist::spice_number $step_stop] $period]
set step_cycle [dict get $cycles step]
set last [lindex [dict get $cycles after] end]
lassign [run_model model_step [list +cycles=$last +step=$step_size +step_cycle=[expr {$step_cycle - 1}]]] text table
set model_a [measure::logged $text a "the model"]
set model_gain [measure::logged $text gain "the model"]
set held [dict create]
foreach cycle [dict get $table cycle] value [dict get $table vout] {
    dict set held [expr {int($cycle) + 1}] $value
}
set before [dict get $cycles before]
set after [dict get $cycles after]
set fit [measure::step_fit $before [lmap n $before {dict get $held $n}] $after [lmap n $after {dict get $held $n}]]
set model_corner [expr {1.0 / (2.0 * acos(-1) * [dict get $fit tau] * $period)}]

# SNDR on the model, after the start-up
lassign [run_model model_sine [list +cycles=[expr {$sndr_settle + $sndr_cycles}] +sine_amplitude=$sndr_amplitude \
    +sine_hz=$sndr_hz]] text table
set record [lrange [dict get $table vout] $sndr_settle end]
set sndr [spectrum::sndr $record [expr {1.0 / $period}] $sndr_hz $band_low $band_high]

measure::figure corner_error_pct [expr {100.0 * ($model_corner - $transistor_corner) / $transistor_corner}]
measure::figure model_corner_hz $model_corner
measure::figure transistor_corner_hz $transistor_corner
measure::figure model_a $model_a
measure::figure model_gain $model_gain
measure::figure capacitor_a $a
measure::figure ota_gain $ota_gain
measure::figure sweep_gain [expr {1.0 / $sweep_slope}]
measure::figure x_parasitic_ff $x_parasitic
measure::figure settling_error $settling_error
measure::figure settling_drift $settling_drift
measure::figure phase1_settling_error $phase1_settling_error
measure::figure offset_mv [expr {$offset * 1e3}]
measure::figure state_noise_uv [expr {$state_noise * 1e6}]
measure::figure vx_square $vx_square
measure::figure vx_cube $vx_cube
measure::figure sndr_db [dict get $sndr sndr_db]
measure::figure snr_db [dict get $sndr snr_db]
measure::figure tone_mvrms [expr {[dict get $sndr tone_rms] * 1e3}]
measure::figure noise_out_uvrms [expr {[dict get $sndr noise_rms] * 1e6}]
measure::figure harmonics_uvrms [expr {[dict get $sndr harmonic_rms] * 1e6}]
# THD has no level in dB when the harmonics do not stand above the noise in their lobes
if {[dict get $sndr harmonic_rms] > 0.0} {
    measure::figure thd_db [dict get $sndr thd_db]
}
