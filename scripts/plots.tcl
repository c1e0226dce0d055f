#!/usr/bin/env tclsh
# Datasheet plots in doc/plots from the last run of signoff/modisc.toml and the layouts in build/layout
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root measure]
package require modisc_measure
package require modisc_netlist

set spec [file join $root build signoff modisc spec]
set work [file join $root build plots]
set plots [file join $root doc plots]
set period 1e-6
set mu \u00b5
set root_hz "\u221aHz"

# Files and logs

proc need {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "$path is missing or empty"
    }
    return $path
}

proc slurp {path} {
    set handle [open [need $path]]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    fconfigure $handle -encoding utf-8
    puts -nonewline $handle $text
    close $handle
}

proc logged {path name} {
    measure::logged [slurp $path] $name $path
}

# A figure recomputed here must match the one the bench printed, or the data are not the run's
proc agree {what value printed source} {
    if {abs($value - $printed) > 1e-4 * abs($printed) + 1e-9} {
        error "$what is $value from the data but $printed in $source, so the data are not that run's"
    }
}

# Corner and circuit for titles

proc conditions {deck corner} {
    set temp {}
    foreach card [netlist::cards [need $deck]] {
        regexp -nocase {^\.temp\s+(\S+)} $card - temp
    }
    if {$temp eq {}} {
        error "$deck sets no .temp"
    }
    return "$corner ([format %g [netlist::deck_param $deck vdd]] V, [format %g $temp] C)"
}

proc circuit {folder} {
    set names {modisc_ota OTA modisc_cmfb CMFB modisc_caparray "cap array"}
    set extracted {}
    set schematic {}
    foreach line [split [slurp [file join $folder cells.spice]] \n] {
        if {![regexp {^\* (modisc_\w+)(, extracted by Magic)?\s*$} $line - cell magic]} {
            continue
        }
        set name [expr {[dict exists $names $cell] ? [dict get $names $cell] : [string range $cell 7 end]}]
        if {$magic ne {}} {
            lappend extracted $name
        } else {
            lappend schematic $name
        }
    }
    if {![llength $extracted] && ![llength $schematic]} {
        error "$folder/cells.spice names no cell"
    }
    if {![llength $extracted]} {
        return schematic
    }
    if {![llength $schematic]} {
        return extracted
    }
    set list [join [lrange $extracted 0 end-1] ", "]
    return "[expr {$list eq {} ? {} : "$list and "}][lindex $extracted end] extracted, the rest schematic"
}

# gnuplot

proc table {name rows} {
    set path [file join $::work $name.dat]
    spill $path [join $rows \n]\n
    return $path
}

proc draw {name commands} {
    set script [file join $::work $name.gp]
    set image [file join $::plots $name.png]
    file delete $image
    spill $script "set encoding utf8
set terminal pngcairo size 640,400 font 'Sans,9' linewidth 1.2
set output '$image'
$commands
unset output
"
    # gnuplot warns and carries on when a column is empty, so any output counts as a failure
    if {[catch {exec gnuplot $script 2>@1} output] || [string trim $output] ne {}} {
        error "gnuplot failed on $script: $output"
    }
    report $image
}

proc report {image} {
    if {![file isfile $image] || [file size $image] == 0} {
        error "no $image was written"
    }
    set size [file size $image]
    puts [format "%-40s %5.1f kB" [file tail $image] [expr {$size / 1000.0}]]
    if {$size > 60000} {
        puts stderr "[file tail $image] is larger than 60 kB"
    }
}

# Step response

# axes shared by the step plots, for a run to stop
proc step_axes {stop} {
    return "set xlabel 'time (${::mu}s)'
set ylabel 'held differential output (mV)'
set xrange \[0:[expr {$stop * 1e6}]\]
set yrange \[-20:440\]
set key bottom right
set grid"
}

proc plot_step {} {
    global mu period
    set folder [file join $::spec step tt]
    set deck [need [file join $folder run.sp]]
    set step_at [netlist::deck_param $deck step_at]
    set stop [netlist::deck_param $deck stop]

    set table [measure::read_table [file join $folder step.data]]
    set times [dict get $table time]
    set values [dict get $table vdiff]
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        error "step.data ends at [lindex $times end] s, before the deck's stop of $stop s"
    }
    # cycles and fit exactly as benches/step.tcl takes them
    set cycles [measure::step_cycles $step_at $stop $period]
    set before_cycles [dict get $cycles before]
    set after_cycles [dict get $cycles after]
    set before_values [measure::held_samples $times $values [lindex $before_cycles 0] [lindex $before_cycles end]]
    set after_values [measure::held_samples $times $values [lindex $after_cycles 0] [lindex $after_cycles end]]
    set fit [measure::step_fit $before_cycles $before_values $after_cycles $after_values]
    set tau [dict get $fit tau]
    set corner_hz [expr {1.0 / (2.0 * acos(-1) * $tau * $period)}]
    agree corner_hz $corner_hz [logged [file join $folder post.log] corner_hz] post.log

    # step_fit returns no transient amplitudes, so they are solved again at its tau
    set origin [lindex $before_cycles 0]
    set rows {}
    foreach cycles [list $before_cycles $after_cycles] values [list $before_values $after_values] after {0 1} {
        foreach n $cycles y $values {
            set decay [expr {exp(-($n - $origin) / $tau)}]
            lappend rows [list 1.0 $after [expr {$after ? 0.0 : $decay}] [expr {$after ? $decay : 0.0}] $y]
        }
    }
    lassign [measure::least_squares $rows] rest height before_amplitude after_amplitude

    set held {}
    set curve {}
    foreach cycles [list $before_cycles $after_cycles] values [list $before_values $after_values] after {0 1} {
        foreach n $cycles y $values {
            set decay [expr {exp(-($n - $origin) / $tau)}]
            set y_fit [expr {$after ? $rest + $height + $after_amplitude * $decay : $rest + $before_amplitude * $decay}]
            set time [expr {($n + 0.25) * $period * 1e6}]
            lappend held [format "%.6g %.6g" $time [expr {$y * 1e3}]]
            lappend curve [format "%.6g %.6g" $time [expr {$y_fit * 1e3}]]
        }
        lappend curve {}
    }
    set held [table step_held $held]
    set curve [table step_fit $curve]

    draw step "
set title 'Step response at [conditions $deck tt], [circuit $folder]'
[step_axes $stop]
plot '$held' using 1:2 with points pt 7 ps 0.5 lc rgb '#8fb4e0' title 'output held in phase 1, one sample a cycle', \\
     '$curve' using 1:2 with lines lw 1.2 lc rgb '#b02418' title sprintf('exponential fit, corner %.1f Hz ({/Symbol t} = %.2f ${mu}s)', $corner_hz, [expr {$tau * $period * 1e6}])
"
}

# Model against transistors

proc plot_model {} {
    global mu period
    set folder [file join $::spec model tt]
    set deck [need [file join $folder step run.sp]]
    set stop [netlist::deck_param $deck stop]
    set log [file join $folder command.log]
    set error_pct [logged $log corner_error_pct]
    set model_hz [logged $log model_corner_hz]
    set transistor_hz [logged $log transistor_corner_hz]

    set table [measure::read_table [file join $folder step step.data]]
    set last [expr {int(floor($stop / $period)) - 1}]
    set transistor [measure::held_samples [dict get $table time] [dict get $table vdiff] 1 $last]
    set transistor_rows {}
    foreach n [measure::lseq_from 1 $last] y $transistor {
        lappend transistor_rows [format "%.6g %.6g" [expr {($n + 0.25) * $period * 1e6}] [expr {$y * 1e3}]]
    }
    # the model's cycle n is the value that the replica holds in cycle n + 1
    set table [measure::read_table [file join $folder model_step.data]]
    set model_rows {}
    foreach n [dict get $table cycle] y [dict get $table vout] {
        lappend model_rows [format "%.6g %.6g" [expr {($n + 1.25) * $period * 1e6}] [expr {$y * 1e3}]]
    }
    if {[llength $model_rows] < $last - 1} {
        error "model_step.data holds [llength $model_rows] cycles, fewer than the transistor step's $last"
    }
    set transistor_rows [table model_transistor $transistor_rows]
    set model_rows [table model_step $model_rows]

    draw model_step "
set title 'Model step at [conditions [file join $folder header.spice] tt], [circuit $folder]'
[step_axes $stop]
plot '$transistor_rows' using 1:2 with points pt 7 ps 0.5 lc rgb '#8fb4e0' title sprintf('transistors, corner %.1f Hz', $transistor_hz), \\
     '$model_rows' using 1:2 with lines lw 1.2 lc rgb '#b02418' title sprintf('model, corner %.1f Hz (%+.2f%%)', $model_hz, $error_pct)
"
}

# Loop gain

proc loop_gain {path start stop} {
    lassign [measure::tian_loop_gain $path] frequencies reals imaginaries
    if {[lindex $frequencies 0] > $start * 1.001 || [lindex $frequencies end] < $stop * 0.999} {
        error "$path covers [lindex $frequencies 0] to [lindex $frequencies end] Hz, not the sweep's $start to $stop Hz"
    }
    set magnitudes [lmap re $reals im $imaginaries {expr {20.0 * log10(hypot($re, $im))}}]
    set phases [measure::unwrapped_phase $reals $imaginaries]
    # same reference as measure::phase_margin, where the margin is 180 degrees plus the phase
    set offset [expr {360.0 * round([lindex $phases 0] / 360.0)}]
    set rows {}
    foreach f $frequencies magnitude $magnitudes phase $phases {
        lappend rows [format "%.6g %.6g %.6g" $f $magnitude [expr {$phase - $offset}]]
    }
    return [list [measure::phase_margin $frequencies $reals $imaginaries] $rows]
}

proc plot_loop_gain {} {
    set plot {}
    foreach phase {1 2} color {#1f5fa8 #d0402a} {
        set folder [file join $::spec stb_phi$phase tt]
        set deck [file join $folder run.sp]
        if {![regexp -line {^ac\s+dec\s+\S+\s+(\S+)\s+(\S+)} [slurp $deck] - start stop]} {
            error "$deck runs no ac sweep"
        }
        set start [netlist::spice_number $start]
        set stop [netlist::spice_number $stop]
        lassign [loop_gain [file join $folder dm.data] $start $stop] margin rows
        agree "phase-$phase margin" [dict get $margin margin] [logged [file join $folder post.log] pm_deg] post.log
        set data [table loop_gain_phi$phase $rows]
        set key [format "phase %d, margin %.1f deg at %.2f MHz" $phase [dict get $margin margin] [expr {[dict get $margin crossover] / 1e6}]]
        lappend magnitude "'$data' using 1:2 with lines lw 1.5 lc rgb '$color' title '$key'"
        lappend angle "'$data' using 1:3 with lines lw 1.5 lc rgb '$color' notitle"
    }
    set folder [file join $::spec stb_phi1 tt]

    draw loop_gain "
set multiplot layout 2,1 title 'Differential loop gain at [conditions [file join $folder run.sp] tt], [circuit $folder]' margins 0.11,0.97,0.11,0.91 spacing 0,0.04
set logscale x
set xrange \[$start:$stop\]
set format x ''
set grid
set ylabel 'magnitude (dB)'
set key top right
set arrow from $start,0 to $stop,0 nohead dt 2 lc rgb 'gray40'
plot [join $magnitude {, }]
unset arrow
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set yrange \[-270:0\]
set ytics 45
set arrow from $start,-180 to $stop,-180 nohead dt 2 lc rgb 'gray40'
plot [join $angle {, }]
unset multiplot
"
}

# Noise

proc plot_noise {} {
    global mu root_hz
    set folder [file join $::spec noise tt]
    set log [file join $folder command.log]
    foreach name {ota_noise_uvrms sampled_noise_uvrms ktc_noise_uvrms noise_uvrms} {
        set $name [logged $log $name]
    }
    set low 1.0
    set high 2000.0

    # inoise_spectrum is at the OTA input, and noise.tcl pumps it to the filter input by (Cin + Cd + Cdump) / Cd
    set header [need [file join $folder header.spice]]
    if {![regexp {parameters_cap_(nom|low|high)\.spice} [slurp $header] - cap]} {
        error "$header names no cap corner"
    }
    set ratio [netlist::filter_ratio [file join $folder cells.spice] P [netlist::mim_edge_um [string map {nom typ} $cap]]]
    set pump [expr {([dict get $ratio cin] + [dict get $ratio cd] + [dict get $ratio cdump]) / [dict get $ratio cd]}]

    set worst 0.0
    set plot {}
    foreach phase {1 2} color {#1f5fa8 #d0402a} {
        set path [file join $folder noise_phi$phase.data]
        set table [measure::read_table $path]
        set frequencies [dict get $table frequency]
        if {[lindex $frequencies 0] > $low || [lindex $frequencies end] < $high} {
            error "$path covers [lindex $frequencies 0] to [lindex $frequencies end] Hz, not $low to $high Hz"
        }
        set densities [lmap density [dict get $table inoise_spectrum] {expr {$pump * $density}}]
        set power [measure::integrate $frequencies [lmap density $densities {expr {$density * $density}}] $low $high]
        set uvrms [expr {sqrt($power) * 1e6}]
        set worst [expr {max($worst, $uvrms)}]
        set data [table noise_phi$phase [lmap f $frequencies density $densities {format "%.6g %.6g" $f [expr {$density * 1e6}]}]]
        lappend plot "'$data' using 1:2 with lines lw 1.5 lc rgb '$color' title sprintf('OTA, phase-$phase network, %.1f ${mu}Vrms', $uvrms)"
    }
    agree ota_noise_uvrms $worst $ota_noise_uvrms command.log

    # the sampled parts are white at the input over this band, drawn at their mean density
    foreach uvrms [list $sampled_noise_uvrms $ktc_noise_uvrms] label {"OTA noise sampled on X" "kT/C of the sampling events"} color {#2e8b57 #7b4fa0} {
        lappend plot "[expr {$uvrms / sqrt($high - $low)}] with lines dt 2 lw 1.5 lc rgb '$color' title sprintf('$label, %.1f ${mu}Vrms', $uvrms)"
    }

    draw noise "
set title 'Input noise at [conditions $header tt], [circuit $folder]'
set logscale xy
set xrange \[$low:$high\]
set yrange \[0.3:100\]
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'noise density at INP/INN (${mu}V/$root_hz)'
set grid
set key top right
set label sprintf('estimate 1 Hz to 2 kHz: %.1f ${mu}Vrms', $noise_uvrms) at graph 0.03,0.06
plot [join $plot {, }]
"
}

# Split sweep

# Filter capacitance against the worst corner's full noise estimate, from the sweep's record doc/split_sweep.csv:
# the points that passed, those that each constraint stopped, and the chosen point, which scripts/caparray.tcl
# types out by default
proc plot_sweep {} {
    global mu
    set rows [lsearch -all -inline -not -glob [split [string trim [slurp [file join $::root doc split_sweep.csv]]] \n] #*]
    set header [split [lindex $rows 0] ,]
    foreach column {point filter_pf noise_tt noise_ss_cold noise_ff_hot passes stopped_by} {
        set at($column) [lsearch -exact $header $column]
        if {$at($column) < 0} {
            error "doc/split_sweep.csv has no column $column"
        }
    }
    set caparray [slurp [file join $::root scripts caparray.tcl]]
    if {![regexp -line {^set split \{(\d+) (\d+) (\d+) (\d+)\}$} $caparray - cin ckeep cdump cint]
            || ![regexp -line {^set unit_um (\S+)$} $caparray - unit]} {
        error "scripts/caparray.tcl sets no default split and unit"
    }
    set chosen $cin/$ckeep/$cdump/$cint@$unit
    set groups [dict create passed {} noise {} phase {} startup {} drawing {} chosen {}]
    foreach row [lrange $rows 1 end] {
        set fields [split $row ,]
        set worst [tcl::mathfunc::max {*}[lmap column {noise_tt noise_ss_cold noise_ff_hot} {lindex $fields $at($column)}]]
        set line "[lindex $fields $at(filter_pf)] $worst"
        set stopped [lindex $fields $at(stopped_by)]
        if {[lindex $fields $at(point)] eq $chosen} {
            if {![lindex $fields $at(passes)]} {
                error "the chosen point $chosen did not pass the sweep: $stopped"
            }
            dict lappend groups chosen $line
        } elseif {[lindex $fields $at(passes)]} {
            dict lappend groups passed $line
        } elseif {[string match noise* $stopped]} {
            dict lappend groups noise $line
        } elseif {[string match phase-1* $stopped]} {
            dict lappend groups phase $line
        } elseif {[string match start-up* $stopped]} {
            dict lappend groups startup $line
        } elseif {[string match "the array script*" $stopped]} {
            dict lappend groups drawing $line
        } else {
            error "doc/split_sweep.csv: [lindex $fields $at(point)] was stopped by '$stopped', which no group takes"
        }
    }
    if {![llength [dict get $groups chosen]]} {
        error "doc/split_sweep.csv holds no row of the chosen point $chosen"
    }
    set plot {}
    set styles [list \
        noise "pt 2 ps 0.9 lc rgb '#9a9a9a'" "stopped by noise above 150 ${mu}Vrms" \
        phase "pt 8 ps 0.9 lc rgb '#d0402a'" "stopped by the phase-1 step" \
        startup "pt 4 ps 0.9 lc rgb '#7b4fa0'" "stopped by start-up" \
        drawing "pt 12 ps 1.2 lc rgb '#e08a00'" "passed, but the array script can't draw it" \
        passed "pt 7 ps 0.9 lc rgb '#1f5fa8'" "passed" \
        chosen "pt 5 ps 1.8 lc rgb '#2e8b57'" "chosen, [string map {@ " at "} $chosen] um"]
    foreach {group style title} $styles {
        if {[llength [dict get $groups $group]]} {
            lappend plot "'[table sweep_$group [dict get $groups $group]]' using 1:2 with points $style title \"$title\""
        }
    }
    draw split_sweep "
set title 'Split sweep on schematics: worst of tt, ss\\_cold and ff\\_hot'
set logscale xy
set xrange \[2:50\]
set yrange \[40:500\]
set xlabel 'filter capacitance of both halves (pF)'
set ylabel 'full noise estimate, 1 Hz to 2 kHz (${mu}Vrms)'
set grid
set key bottom left
set arrow from 2,150 to 50,150 nohead dt 2 lc rgb '#444444'
set arrow from 15.9,40 to 15.9,500 nohead dt 2 lc rgb '#444444'
plot [join $plot {, }]
"
}

# Trim

proc search_runs {folder} {
    set rows {}
    foreach run [lsort [glob -nocomplain -type d -directory $folder search_code*]] {
        if {![regexp {search_code0*(\d+)$} $run - code]} {
            error "$run is not named for a code"
        }
        lappend rows [list $code [logged [file join $run post.log] offset_mv]]
    }
    if {[llength $rows] < 2} {
        error "$folder holds fewer than two search runs"
    }
    logged [file join $folder command.log] code
    return [lsort -integer -index 0 $rows]
}

proc plot_trim {} {
    set folder [file join $::spec trim tt]
    set log [file join $folder command.log]
    set conditions "tt ([format %g [logged $log trim_vdd_v]] V, [format %g [logged $log trim_temp_c]] C)"
    set samples [glob -nocomplain -type d -directory [file join $::spec trim] tt_sample_*]
    if {![llength $samples]} {
        error "[file join $::spec trim] holds no mismatch sample at tt"
    }

    set plot {}
    set colors {#1f77b4 #ff7f0e #2ca02c #9467bd #8c564b #e377c2 #17becf #bcbd22}
    foreach sample [lsort -dictionary $samples] {
        regexp {(\d+)$} $sample - number
        set data [table trim_sample$number [lmap row [search_runs $sample] {join $row}]]
        set color [lindex $colors [expr {($number - 1) % [llength $colors]}]]
        lappend plot "'$data' using 1:2 with linespoints pt 7 ps 0.6 lc rgb '$color' title 'sample $number'"
    }
    set data [table trim_nominal [lmap row [search_runs $folder] {join $row}]]
    lappend plot "'$data' using 1:2 with linespoints pt 5 ps 0.8 lw 2 lc rgb 'black' title 'nominal'"

    draw trim "
set title 'Trim search at $conditions, [circuit $folder]'
set xlabel 'trim code'
set ylabel 'input-referred offset (mV)'
set xrange \[0:31\]
set xtics 0,4,31
set mxtics 4
set grid
set key bottom left maxrows 5 spacing 1.1 box opaque
set arrow from 0,0 to 31,0 nohead dt 2 lc rgb 'gray40'
plot [join $plot {, }]
"
}

# Layouts

proc plot_layout {cell} {
    set layout [need [file join $::root build layout $cell.mag]]
    set folder [file join $::work gds]
    file mkdir $folder
    set gds [file join $folder $cell.gds]
    set script [file join $folder $cell.tcl]
    set log [file join $folder $cell.log]
    file delete $gds
    spill $script "cd [file dirname $layout]
load $cell
gds write $gds
quit -noprompt
"
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    # Magic exits 0 even when the script stops at an error, so the GDS itself is the check
    catch {exec magic -dnull -noconsole -rcfile [need $rc] $script </dev/null >$log 2>@1}
    if {![file isfile $gds] || [file size $gds] == 0} {
        error "Magic wrote no $gds; see $log"
    }

    set image [file join $::plots layout_$cell.png]
    file delete $image
    set layers [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    if {![file isfile $layers]} {
        set layers {}
    }
    if {[catch {exec klayout -b -r [file join $::root scripts layout_image.py] -rd gds=$gds -rd image=$image -rd layers=$layers 2>@1} output]} {
        error "KLayout failed on $gds: $output"
    }
    report $image
}

# Plots

# names the picture in any error, since the measurement procs do not name their file
proc render {image args} {
    if {[catch $args message]} {
        error "$image: $message"
    }
}

proc main {} {
    foreach tool {gnuplot magic klayout} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not installed"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file mkdir $::work $::plots

    render step.png plot_step
    render model_step.png plot_model
    render loop_gain.png plot_loop_gain
    render noise.png plot_noise
    render trim.png plot_trim
    render split_sweep.png plot_sweep
    foreach cell {modisc_ota modisc_cmfb modisc_caparray} {
        render layout_$cell.png plot_layout $cell
    }
}

if {[catch main message]} {
    puts stderr "plots: $message"
    exit 1
}
