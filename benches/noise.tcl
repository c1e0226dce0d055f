# Noise estimate: OTA .noise in each frozen phase, pumped to the input, the OTA's wideband noise sampled on X at
# the end of each phase, and the kT/C of every sampling event.
# ngspice has no periodic noise analysis, so this is an estimate and is printed as one.
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_netlist

set root [pwd]
set folder $::env(SIGNOFF_DIR)
set netlist $::env(SIGNOFF_NETLIST)
set period 1e-6
set band_low 1.0
set band_high 2000.0
set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
set kt [expr {1.380649e-23 * $kelvin}]
# sampled OTA noise on X, from half the clock to past the closed-loop bandwidth
set wide_low 5e5
set wide_high 1e9

proc dict_get_or_empty {dictionary key} {
    if {[dict exists $dictionary $key]} { return [dict get $dictionary $key] }
    return {}
}

# the OTA's own noise generators, as ngspice names their contributions
set ota_sources {}
foreach device [netlist::instances $netlist modisc_ota] {
    set name [lindex $device 0]
    set model [lindex $device end]
    if {[string match -nocase *fet* $model]} {
        lappend ota_sources "onoise.m.xota.$name.m$model"
    } elseif {[string match -nocase *res* $model]} {
        lappend ota_sources "onoise_r.xota.$name.x0.rbody" "onoise_r.xota.$name.x0.rhead"
    }
}
if {![llength $ota_sources]} {
    error "modisc_ota has no device that makes noise"
}

# devices that load X of the P half: the OTA input on VIM, and the switch terminals on XP
set gate_probes {}
foreach device [netlist::instances $netlist modisc_ota] {
    if {[string match -nocase *nfet* [lindex $device end]] && [string equal -nocase [lindex $device 2] VIM]} {
        lappend gate_probes "@m.xota.[lindex $device 0].m[lindex $device end]\[cgg\]"
    }
}
if {![llength $gate_probes]} {
    error "modisc_ota has no NMOS with its gate on VIM"
}
set probes {}
set switch_pins {}
foreach device [netlist::instances $netlist modisc_tgate] {
    lassign $device name drain - source
    dict set switch_pins [string toupper $drain] [list {*}[dict_get_or_empty $switch_pins [string toupper $drain]] [list $name [lindex $device end] capbd]]
    dict set switch_pins [string toupper $source] [list {*}[dict_get_or_empty $switch_pins [string toupper $source]] [list $name [lindex $device end] capbs]]
}
set wire_ff 0.0
foreach device [netlist::instances [file join $root circuits modisc_core.spice] modisc_core] {
    set pins [lrange $device 1 end-1]
    if {[string match -nocase c* [lindex $device 0]]} {
        if {"XP" in [string toupper [lrange $device 1 2]]} {
            set wire_ff [expr {$wire_ff + [netlist::spice_number [lindex $device 3]] * 1e15}]
        }
    } elseif {[string equal -nocase [lindex $device end] modisc_tgate]} {
        foreach pin {A B} node [lrange $pins 0 1] {
            if {[string equal -nocase $node XP]} {
                foreach entry [dict get $switch_pins $pin] {
                    lassign $entry name model kind
                    lappend probes "@m.xcore.[lindex $device 0].$name.m$model\[$kind\]"
                }
            }
        }
    }
}

# frozen phase networks
set spectra {}
set x_capacitance {}
set x_switches {}
set x_variance {}
foreach phase {1 2} {
    set deck [file join $folder noise_phi$phase.sp]
    set handle [open $deck w]
    puts $handle "* MODISC OTA noise with the phase-$phase network frozen"
    puts $handle ".include \"$::env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$netlist\""
    puts $handle ".include \"[file join $root circuits modisc_core.spice]\""
    puts $handle ".include \"[file join $root benches frozen.spice]\""
    puts $handle ".param phase1=[expr {$phase == 1}]"
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    puts $handle "op"
    puts $handle "let op_cm_mv = (v(outp) + v(outn)) / 2 * 1000 - v(vcm) * 1000"
    puts $handle "let op_dm_mv = (v(outp) - v(outn)) * 1000"
    puts $handle "print op_cm_mv op_dm_mv"
    set index 0
    foreach probe [concat $gate_probes $probes] {
        puts $handle "let probe$index = $probe"
        puts $handle "print probe$index"
        incr index
    }
    puts $handle "noise v(outp, outn) vnoise dec 20 $band_low [expr {1.2 * $band_high}]"
    puts $handle "setplot noise1"
    puts $handle "wrdata [file join $folder noise_phi$phase.data] inoise_spectrum"
    # the second analysis lists every device's part, from which the OTA's own is summed
    puts $handle "noise v(xp, xn) vnoise dec 20 $wide_low [expr {1.2 * $wide_high}] 1"
    puts $handle "setplot noise3"
    puts $handle "let ota_x = [join [lmap source $ota_sources {string cat $source ^2}] { + }]"
    puts $handle "wrdata [file join $folder x_phi$phase.data] ota_x"
    puts $handle "quit"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    set text [measure::ngspice $folder $deck noise_phi$phase.log]
    measure::settled $text {op_cm_mv op_dm_mv} noise_phi$phase.log \
        "the phase-$phase frozen operating point is not the settled one"
    set gates 0.0
    set switches 0.0
    set index 0
    foreach probe [concat $gate_probes $probes] {
        if {![regexp -line "^probe$index\\s*=\\s*(\\S+)" $text - value] || ![string is double -strict $value]} {
            error "phase $phase: $probe was not printed; see [file join $folder noise_phi$phase.log]"
        }
        if {$index < [llength $gate_probes]} {
            set gates [expr {$gates + abs($value)}]
        } else {
            set switches [expr {$switches + abs($value)}]
        }
        incr index
    }
    lappend x_capacitance [expr {$gates + $switches}]
    lappend x_switches $switches
    set table [measure::read_table [file join $folder noise_phi$phase.data]]
    lappend spectra [list [dict get $table frequency] [dict get $table inoise_spectrum]]
    set table [measure::read_table [file join $folder x_phi$phase.data]]
    lappend x_variance [measure::integrate [dict get $table frequency] [dict get $table ota_x] $wide_low $wide_high]
}

# OTA noise at X is pumped to the input like its offset, by (Cin + Cd + Cdump) / Cd
set ratio [netlist::filter_ratio $netlist P [netlist::mim_edge_um $::env(SIGNOFF_CAP)]]
dict with ratio {}
set pump [expr {($cin + $cd + $cdump) / $cd}]
set ota_power [measure::pumped_noise $spectra $pump $band_low $band_high]

# kT/C of every sampling event, weighted by its path to the state
set c_x [expr {$ckeep + $cx + $wire_ff + 1e15 * [tcl::mathfunc::max {*}$x_capacitance]}]
set c_s [expr {$cin + $cd + $cdump}]
set ktc_power [measure::ktc_noise $kt $period $band_low $band_high $a $gain [expr {$c_s * 1e-15}] [expr {$c_x * 1e-15}] \
    [expr {$cint * 1e-15}] [expr {$ckeep / ($ckeep + $cdump)}]]

# OTA noise frozen on X when S leaves it and when Y leaves it
# The loop holds the OTA's gates at virtual ground, so their capacitance carries none of this charge: the clocked
# check of these weights (make noise-check) put X's share at ckeep and its wiring alone.
set c_x_held [expr {$ckeep + $cx + $wire_ff + 1e15 * [tcl::mathfunc::max {*}$x_switches]}]
lassign [measure::x_sample_weights $cin $cd $cdump $ckeep $cint $c_s $c_x_held] weights1 weights2
set sampled_power [measure::sampled_noise [list [list [lindex $x_variance 0] {*}$weights1] [list [lindex $x_variance 1] {*}$weights2]] \
    $period $band_low $band_high]

measure::figure ota_noise_uvrms [expr {sqrt($ota_power) * 1e6}]
measure::figure sampled_noise_uvrms [expr {sqrt($sampled_power) * 1e6}]
measure::figure x_noise_phi1_uvrms [expr {sqrt([lindex $x_variance 0]) * 1e6}]
measure::figure x_noise_phi2_uvrms [expr {sqrt([lindex $x_variance 1]) * 1e6}]
measure::figure x_weight_phi1 [lindex $weights1 0]
measure::figure x_weight_phi2 [expr {[lindex $weights2 0] + [lindex $weights2 1]}]
measure::figure ktc_noise_uvrms [expr {sqrt($ktc_power) * 1e6}]
measure::figure x_capacitance_ff $c_x
measure::figure noise_uvrms [expr {sqrt($ota_power + $sampled_power + $ktc_power) * 1e6}]
