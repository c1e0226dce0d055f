# Measurements on ngspice output for the MODISC benches
package require Tcl 8.6
package provide modisc_measure 1.0

namespace eval measure {}

# Data files

# Reads a wrdata file written with wr_singlescale and wr_vecnames. Returns a dict of name -> list.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "$path has no header of vector names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$path: line [expr {$count + 2}] has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path: '$value' on line [expr {$count + 2}] is not a number"
            }
            dict lappend columns $name $value
        }
        incr count
    }
    if {$count < 2} {
        error "$path holds fewer than two rows"
    }
    return $columns
}

# Linear interpolation of y(x) at each of the given points; x must rise.
proc measure::sample {xs ys points} {
    set result {}
    set index 0
    set last [expr {[llength $xs] - 1}]
    foreach point $points {
        if {$point < [lindex $xs 0] || $point > [lindex $xs end]} {
            error "sample point $point lies outside the data ([lindex $xs 0] to [lindex $xs end])"
        }
        while {$index < $last - 1 && [lindex $xs [expr {$index + 1}]] < $point} {
            incr index
        }
        set x0 [lindex $xs $index]
        set x1 [lindex $xs [expr {$index + 1}]]
        set y0 [lindex $ys $index]
        set y1 [lindex $ys [expr {$index + 1}]]
        if {$x1 == $x0} {
            lappend result $y1
        } else {
            lappend result [expr {$y0 + ($y1 - $y0) * ($point - $x0) / ($x1 - $x0)}]
        }
    }
    return $result
}

# Exponential step fit

# Step on a record whose start has not settled. A first-order system from an unknown state gives
#   before the step: y[n] = rest + D exp(-n / tau)
#   after the step:  y[n] = rest + height + E exp(-n / tau)
# with one tau, so the step height is read between the two asymptotes and the unsettled start does not enter it.
# Arguments are lists of cycle indices and values before and after the step. Returns tau (in cycles), rest,
# height, final (rest + height) and the rms residual.
proc measure::step_fit {before_cycles before_values after_cycles after_values} {
    if {[llength $before_cycles] != [llength $before_values] || [llength $after_cycles] != [llength $after_values]} {
        error "the step fit needs as many cycles as values"
    }
    if {[llength $before_values] < 4 || [llength $after_values] < 8} {
        error "the step fit needs at least 4 samples before the step and 8 after it"
    }
    foreach value [concat $before_cycles $before_values $after_cycles $after_values] {
        if {![string is double -strict $value]} {
            error "the step fit was given a sample that is not a number: $value"
        }
    }
    set origin [lindex $before_cycles 0]
    set samples {}
    foreach n $before_cycles y $before_values {
        lappend samples [list [expr {$n - $origin}] 0 $y]
    }
    foreach n $after_cycles y $after_values {
        lappend samples [list [expr {$n - $origin}] 1 $y]
    }
    set span [expr {[lindex $after_cycles end] - $origin}]
    set tau [golden_minimum [list apply {{samples tau} {dict get [measure::step_residual $samples $tau] rms}} $samples] \
        0.5 [expr {50.0 * $span}]]
    if {$tau > 40.0 * $span || $tau < 0.6} {
        error "the fitted time constant of $tau cycles lies at the end of the search range"
    }
    set fit [step_residual $samples $tau]
    set largest [tcl::mathfunc::max {*}[lmap value [concat $before_values $after_values] {expr {abs($value)}}]]
    if {abs([dict get $fit height]) <= 1e-9 * $largest + 1e-15} {
        error "the record holds no step to fit"
    }
    dict set fit tau $tau
    dict set fit final [expr {[dict get $fit rest] + [dict get $fit height]}]
    return $fit
}

# Cycles that the step fit reads for a step at step_at in a run to stop: from cycle 12, past the pinned start,
# to the cycle before the step, and from two cycles after the step's cycle to the last whole cycle
proc measure::step_cycles {step_at stop {period 1e-6}} {
    set step_cycle [expr {int(ceil($step_at / $period))}]
    set last [expr {int(floor($stop / $period + 1e-9)) - 1}]
    if {$step_cycle - 12 < 4 || $last - $step_cycle - 2 < 7} {
        error "a step at $step_at s in a run to $stop s leaves too few cycles on one side to fit"
    }
    return [dict create step $step_cycle before [lseq_from 12 [expr {$step_cycle - 1}]] \
        after [lseq_from [expr {$step_cycle + 2}] $last]]
}

# For a fixed tau, the linear unknowns rest, height, D and E of step_fit and the rms residual
proc measure::step_residual {samples tau} {
    set rows {}
    foreach sample $samples {
        lassign $sample n after y
        set e [expr {exp(-$n / $tau)}]
        lappend rows [list 1.0 [expr {double($after)}] [expr {$after ? 0.0 : $e}] [expr {$after ? $e : 0.0}] $y]
    }
    lassign [least_squares $rows] rest height before after
    set sum 0.0
    foreach row $rows {
        lassign $row one step d e y
        set error [expr {$y - $rest - $height * $step - $before * $d - $after * $e}]
        set sum [expr {$sum + $error * $error}]
    }
    return [dict create rest $rest height $height rms [expr {sqrt($sum / [llength $rows])}]]
}

# Golden-section search for the minimum of a one-argument command prefix between low and high
proc measure::golden_minimum {score low high} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [{*}$score $a]
    set fb [{*}$score $b]
    for {set step 0} {$step < 200} {incr step} {
        if {$fa < $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [{*}$score $a]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [{*}$score $b]
        }
        if {$high - $low < 1e-9 * $high} {
            break
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Time constant of V[n+1] = (1 - a) V[n] + a G Vin in samples
proc measure::tau_from_a {a} {
    if {$a <= 0.0 || $a >= 1.0} {
        error "the charge ratio a = $a lies outside 0 to 1"
    }
    return [expr {-1.0 / log(1.0 - $a)}]
}

# Loop gain read-out

# Phase margin from loop-gain samples (frequency, real, imaginary), for a loop with negative feedback whose
# gain T = -(returned / injected) starts above one. Returns crossover frequency and margin in degrees.
proc measure::phase_margin {frequencies reals imaginaries} {
    set count [llength $frequencies]
    if {$count < 3 || [llength $reals] != $count || [llength $imaginaries] != $count} {
        error "loop gain needs at least 3 points of frequency, real and imaginary part"
    }
    set magnitudes [lmap re $reals im $imaginaries {expr {hypot($re, $im)}}]
    set phases [unwrapped_phase $reals $imaginaries]
    if {[lindex $magnitudes 0] <= 1.0} {
        error "the loop gain starts at [lindex $magnitudes 0], not above one"
    }
    # Unwrapped phase starts near 0 for negative feedback at low frequency.
    set offset [expr {360.0 * round([lindex $phases 0] / 360.0)}]
    for {set index 1} {$index < $count} {incr index} {
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        set m1 [lindex $magnitudes $index]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set crossover [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$index - 1}]]
            set p1 [lindex $phases $index]
            set phase [expr {$p0 + $share * ($p1 - $p0) - $offset}]
            return [dict create crossover $crossover margin [expr {180.0 + $phase}] dc [lindex $magnitudes 0]]
        }
    }
    error "the loop gain never falls through one"
}

# Phase in degrees of each point of a sweep, unwrapped so that no step between neighbours exceeds 180 degrees
proc measure::unwrapped_phase {reals imaginaries} {
    set phases {}
    set previous {}
    set unwrap 0.0
    foreach re $reals im $imaginaries {
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne {}} {
            while {$phase + $unwrap - $previous > 180.0} { set unwrap [expr {$unwrap - 360.0}] }
            while {$phase + $unwrap - $previous < -180.0} { set unwrap [expr {$unwrap + 360.0}] }
        }
        set previous [expr {$phase + $unwrap}]
        lappend phases $previous
    }
    return $phases
}

# Frequencies and Tian's loop gain (real and imaginary parts) from a table of one pair of injections, with
# columns f b_re b_im d_re d_im
proc measure::tian_loop_gain {path} {
    set table [read_table $path]
    foreach column {f b_re b_im d_re d_im} {
        if {![dict exists $table $column]} {
            error "$path has no column $column"
        }
    }
    set reals {}
    set imaginaries {}
    foreach b_re [dict get $table b_re] b_im [dict get $table b_im] d_re [dict get $table d_re] d_im [dict get $table d_im] {
        lassign [tian $b_re $b_im $d_re $d_im] re im
        lappend reals $re
        lappend imaginaries $im
    }
    return [list [dict get $table f] $reals $imaginaries]
}

# Largest magnitude of a loop gain given as real and imaginary parts
proc measure::peak_magnitude {reals imaginaries} {
    if {![llength $reals] || [llength $reals] != [llength $imaginaries]} {
        error "the peak needs as many real as imaginary parts, and at least one"
    }
    set peak 0.0
    foreach re $reals im $imaginaries {
        if {![string is double -strict $re] || ![string is double -strict $im]} {
            error "the peak was given a value that is not a number: $re $im"
        }
        set peak [expr {max($peak, hypot($re, $im))}]
    }
    return $peak
}

# Tian's loop gain from a series voltage injection and a shunt current injection at the same break.
# B = v(return side) / v(forward side) under voltage injection, D = i(return side into the node) /
# i(node into the forward side) under current injection. T = (BD - 1) / (2 - B - D), as complex pairs.
proc measure::tian {b_re b_im d_re d_im} {
    set n_re [expr {$b_re * $d_re - $b_im * $d_im - 1.0}]
    set n_im [expr {$b_re * $d_im + $b_im * $d_re}]
    set q_re [expr {2.0 - $b_re - $d_re}]
    set q_im [expr {-$b_im - $d_im}]
    set den [expr {$q_re * $q_re + $q_im * $q_im}]
    if {$den == 0.0} {
        error "Tian's denominator is zero"
    }
    return [list [expr {($n_re * $q_re + $n_im * $q_im) / $den}] [expr {($n_im * $q_re - $n_re * $q_im) / $den}]]
}

# Tone amplitude

# Amplitude of the tone at the given frequency in uniformly spaced samples. The tone is fitted by least squares
# together with an offset and a straight-line drift, so that the drift neither leaks into nor takes from it.
# The record must span a whole number of tone periods.
proc measure::tone_amplitude {values interval frequency} {
    set count [llength $values]
    set periods [expr {$count * $interval * $frequency}]
    if {$count < 8 || abs($periods - round($periods)) > 1e-6 * $periods || round($periods) < 1} {
        error "the record of $count samples spans $periods periods, not a whole number"
    }
    set pi [expr {acos(-1)}]
    set rows {}
    set n 0
    foreach y $values {
        set phase [expr {2.0 * $pi * $frequency * $interval * $n}]
        lappend rows [list 1.0 [expr {double($n) / $count}] [expr {cos($phase)}] [expr {sin($phase)}] $y]
        incr n
    }
    lassign [least_squares $rows] - - c s
    return [expr {hypot($c, $s)}]
}

# Least-squares solution of rows {x1 .. xk y} by the normal equations and Gaussian elimination
proc measure::least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the least-squares system is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    return [lmap i [lseq_upto $size] {expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}}]
}

# Integers from first to last
proc measure::lseq_from {first last} {
    set result {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend result $i
    }
    return $result
}

proc measure::lseq_upto {count} {
    lseq_from 0 [expr {$count - 1}]
}

# Offset fit

# Fits y[n] = (1 - a)^n y0 + (1 - (1 - a)^n) final with a fixed, which is the first-order recursion from y0 towards
# final. Returns final, y0 and the rms residual.
proc measure::recursion_fit {values a} {
    set count [llength $values]
    if {$count < 4} {
        error "the recursion fit needs at least 4 samples, not $count"
    }
    if {$a <= 0.0 || $a >= 1.0} {
        error "the charge ratio a = $a lies outside 0 to 1"
    }
    set s_pp 0.0; set s_pq 0.0; set s_qq 0.0; set s_py 0.0; set s_qy 0.0
    set n 0
    foreach y $values {
        set p [expr {pow(1.0 - $a, $n)}]
        set q [expr {1.0 - $p}]
        set s_pp [expr {$s_pp + $p * $p}]
        set s_pq [expr {$s_pq + $p * $q}]
        set s_qq [expr {$s_qq + $q * $q}]
        set s_py [expr {$s_py + $p * $y}]
        set s_qy [expr {$s_qy + $q * $y}]
        incr n
    }
    set det [expr {$s_pp * $s_qq - $s_pq * $s_pq}]
    set start [expr {($s_py * $s_qq - $s_qy * $s_pq) / $det}]
    set final [expr {($s_qy * $s_pp - $s_py * $s_pq) / $det}]
    set sum 0.0
    set n 0
    foreach y $values {
        set p [expr {pow(1.0 - $a, $n)}]
        set error [expr {$y - $start * $p - $final * (1.0 - $p)}]
        set sum [expr {$sum + $error * $error}]
        incr n
    }
    return [dict create final $final start $start rms [expr {sqrt($sum / $count)}]]
}

# Offset bench run: the held output in the table at path, fitted from cycle first to the last whole cycle before
# stop with a fixed, refused above 50 uV rms. Returns the input-referred offset (the end point over the gain) and
# the rms residual.
proc measure::offset_fit {path first stop a gain} {
    set last [expr {int(floor($stop / 1e-6)) - 1}]
    if {$first != int($first) || $first < 1 || $last - $first < 5} {
        error "fit_from = $first leaves no five whole cycles to fit before the stop of $stop s"
    }
    set table [read_table $path]
    set values [held_samples [dict get $table time] [dict get $table vdiff] [expr {int($first)}] $last]
    set fit [recursion_fit $values $a]
    if {[dict get $fit rms] > 50e-6} {
        error "the recursion fit leaves [expr {[dict get $fit rms] * 1e6}] uV rms, more than 50 uV"
    }
    return [dict create offset [expr {[dict get $fit final] / $gain}] rms [dict get $fit rms]]
}

# Model parameters

# Unsettled share of a phase-2 step at the hold: the output moves from start towards final and reads held.
# Overshoot gives a negative share.
proc measure::settling_error {start held final {least 0.05}} {
    foreach {name value} [list start $start held $held final $final] {
        if {![string is double -strict $value]} {
            error "the settling $name '$value' is not a number"
        }
    }
    if {abs($start - $final) < $least} {
        error "the step moves the output by [expr {($start - $final) * 1e3}] mV, too little to read its settling"
    }
    return [expr {($held - $final) / ($start - $final)}]
}

# Per-cycle rms of white state noise that gives an input-referred rms noise over low to high, for a recursion
# whose input reaches the state through a times gain. Referred to the input, white state noise is white, with a
# one-sided density of 2 T variance / (a g)^2.
proc measure::state_noise {noise a gain period low high} {
    foreach {name value} [list noise $noise a $a gain $gain period $period] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "$name = $value is not a positive number"
        }
    }
    if {$low < 0.0 || $high <= $low || $high > 0.5 / $period} {
        error "band $low to $high does not fit below half the clock of period $period"
    }
    return [expr {$a * $gain * $noise / sqrt(2.0 * $period * ($high - $low))}]
}

# Cubic fit of an amplifier's input error against its output, over outputs within reach. Returns the constant,
# the slope (1/gain), and the square and cube terms.
proc measure::error_polynomial {outputs errors reach} {
    if {[llength $outputs] != [llength $errors]} {
        error "the error fit needs as many errors as outputs"
    }
    set rows {}
    foreach output $outputs error $errors {
        if {![string is double -strict $output] || ![string is double -strict $error]} {
            error "the error fit was given '$output' and '$error', not numbers"
        }
        if {abs($output) <= $reach} {
            lappend rows [list 1.0 $output [expr {$output * $output}] [expr {$output ** 3}] $error]
        }
    }
    if {[llength $rows] < 20} {
        error "only [llength $rows] points lie within $reach of zero, too few for the error fit"
    }
    return [least_squares $rows]
}

# Noise sums

# Largest input-referred power of the OTA's noise over the phase networks. Each spectrum is a pair of lists,
# frequencies and densities in V/sqrt(Hz) at X, and the pump ratio refers X to the input.
proc measure::pumped_noise {spectra pump low high} {
    if {![llength $spectra]} {
        error "no noise spectrum to sum"
    }
    if {![string is double -strict $pump] || $pump <= 0.0} {
        error "the pump ratio $pump is not a positive number"
    }
    set worst 0.0
    foreach spectrum $spectra {
        lassign $spectrum frequencies densities
        set power [integrate $frequencies [lmap density $densities {expr {$density * $density}}] $low $high]
        set worst [expr {max($worst, $pump * $pump * $power)}]
    }
    return $worst
}

# Input-referred power of the sampled kT/C from low to high, for both halves. Charge sampled at S reaches the
# state divided by the split (share = Ckeep / (Ckeep + Cdump)); charge left on the X side when S leaves X and
# when Y leaves X reaches it undivided. The state sequence is white and passes the same pole as the input,
# so referred to the input it is flat. Capacitances in farads, period in seconds.
proc measure::ktc_noise {kt period low high a gain c_s c_x cint share} {
    foreach {name value} [list kT $kt period $period "C at S" $c_s "C at X" $c_x Cint $cint] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "$name = $value is not a positive number"
        }
    }
    if {$share <= 0.0 || $share > 1.0 || $a <= 0.0 || $a >= 1.0 || $high <= $low} {
        error "share $share, a $a or band $low to $high is out of range"
    }
    set charge [expr {$kt * ($c_s * $share * $share + $c_s * $c_x / ($c_s + $c_x) + $c_x * $cint / ($c_x + $cint))}]
    set state_variance [expr {2.0 * $charge / ($cint * $cint)}]
    return [expr {2.0 * $state_variance * $period * ($high - $low) / ($a * $gain) ** 2}]
}

# Input-referred power from low to high of noise sampled once a cycle on X. Each phase is a list of the variance
# frozen at the phase's end (V^2) and the weights of this cycle's and the last cycle's sample at the input.
proc measure::sampled_noise {phases period low high} {
    if {![llength $phases]} {
        error "no sampled phase to sum"
    }
    if {$period <= 0.0 || $low < 0.0 || $high <= $low || $high > 0.5 / $period} {
        error "band $low to $high does not fit below half the clock of period $period"
    }
    set power 0.0
    set omega [expr {2.0 * acos(-1.0) * $period}]
    foreach phase $phases {
        lassign $phase variance this last
        if {![string is double -strict $variance] || $variance < 0.0 || ![string is double -strict $this] || ![string is double -strict $last]} {
            error "sampled phase \"$phase\" is not a variance and two weights"
        }
        # |this + last z^-1|^2 integrated over the band
        set shaped [expr {($this ** 2 + $last ** 2) * ($high - $low) + 2.0 * $this * $last * (sin($omega * $high) - sin($omega * $low)) / $omega}]
        set power [expr {$power + 2.0 * $period * $variance * $shaped}]
    }
    return $power
}

# Input weights of the voltage on X when S leaves it (phase 1) and when Y leaves it (phase 2), from charge
# conservation over one cycle. c_s is the capacitance at S, c_x at X; at DC the weights add up to c_s / cin.
proc measure::x_sample_weights {cin cd cdump ckeep cint c_s c_x} {
    foreach {name value} [list cin $cin cd $cd cdump $cdump ckeep $ckeep cint $cint "C at S" $c_s "C at X" $c_x] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "$name = $value is not a positive number"
        }
    }
    set share [expr {$ckeep / ($ckeep + $cdump)}]
    set scale [expr {$share * $cin}]
    set phase1 [list [expr {($share * ($c_s + $c_x) - $c_x) / $scale}] 0.0]
    set phase2 [list [expr {($c_x + $cint) / $scale}] [expr {-($cint + $share * $c_x) / $scale}]]
    return [list $phase1 $phase2]
}

# Integration

# Trapezoidal integral of y(x) from low to high, with x rising
proc measure::integrate {xs ys low high} {
    if {$low < [lindex $xs 0] || $high > [lindex $xs end] || $low >= $high} {
        error "integration range $low to $high lies outside the data"
    }
    set sum 0.0
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set a [expr {max($x0, $low)}]
        set b [expr {min($x1, $high)}]
        if {$b <= $a} {
            continue
        }
        set ya [expr {$y0 + ($y1 - $y0) * ($a - $x0) / ($x1 - $x0)}]
        set yb [expr {$y0 + ($y1 - $y0) * ($b - $x0) / ($x1 - $x0)}]
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return $sum
}

# Runs ngspice in batch on a deck in place and returns what it printed. The printed output goes to log and the
# messages to log.err, because a note on stderr (gmin stepping, for one) can otherwise land inside a printed line.
proc measure::ngspice {place deck log} {
    set out [file join $place $log]
    set messages $out.err
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $place $deck > $out 2> $messages} problem]} {
        error "ngspice failed on $deck: $problem; see $out and $messages"
    }
    set text {}
    foreach path [list $out $messages] {
        set handle [open $path]
        set stream [read $handle]
        close $handle
        if {[regexp -line {^(Error|ERROR|.*Timestep too small|.*simulation\(s\) aborted).*$} $stream line]} {
            error "ngspice: $line; see $path"
        }
        if {$path eq $out} {
            set text $stream
        }
    }
    return $text
}

# Number that a simulator log prints as "name = value" at the start of a line, or an error naming the log
proc measure::logged {text name source} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text - value] || ![string is double -strict $value]} {
        error "$source prints no $name"
    }
    return $value
}

# Checks that each named operating-point figure a log prints, in mV, lies within 20 mV of zero; consequence says
# what a miss means for the bench
proc measure::settled {text names source consequence} {
    foreach name $names {
        set value [logged $text $name $source]
        if {abs($value) > 20.0} {
            error "$name = $value lies outside 20 mV, so $consequence"
        }
    }
}

# Prints a figure as signoff reads it
proc measure::figure {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name has no value ($value)"
    }
    puts [format "%s = %.6g" $name $value]
}

# Replica value held through phase 1, one a cycle: read at (cycle + phase) periods for each cycle from first to last
proc measure::held_samples {times values first last {period 1e-6} {phase 0.25}} {
    if {$last < $first} {
        error "no cycles between $first and $last"
    }
    set points {}
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        lappend points [expr {($cycle + $phase) * $period}]
    }
    return [sample $times $values $points]
}

# Mean of a list
proc measure::mean {values} {
    if {![llength $values]} {
        error "the mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# First time after which every value stays within band of the final one; values are (time, value) pairs
proc measure::settled_after {times values final band} {
    set settled [lindex $times 0]
    foreach time $times value $values {
        if {abs($value - $final) > $band} {
            set settled $time
        }
    }
    if {$settled == [lindex $times end]} {
        error "never settled within $band of $final"
    }
    return $settled
}

# Time after which held samples, one a cycle from starts, stay within band of their final value, the mean of the
# last five. A tail that still moves (the mean of the last five against that of the five from fifteen cycles
# earlier by more than a quarter of band) has no final value yet, and is refused.
proc measure::settle_time {starts values band} {
    if {[llength $values] < 20 || [llength $starts] != [llength $values]} {
        error "settling needs at least 20 held samples, one for each start, and has [llength $values]"
    }
    set final [mean [lrange $values end-4 end]]
    set earlier [mean [lrange $values end-19 end-15]]
    if {abs($final - $earlier) > $band / 4.0} {
        error "still moving at the end: [format %.4g $earlier] then [format %.4g $final] fifteen cycles later, against a band of $band"
    }
    return [settled_after $starts $values $final $band]
}

# Trim code that nulls the offset, from offsets read at two codes; the offset falls as the code rises. The code is
# rounded to the nearest and kept within lowest and highest.
proc measure::nulling_code {code offset other_code other_offset lowest highest} {
    foreach value [list $code $offset $other_code $other_offset] {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
    }
    if {$other_code == $code} {
        error "the two offsets are both at code $code"
    }
    set step [expr {($offset - $other_offset) / double($other_code - $code)}]
    if {$step <= 0} {
        error "the offset does not fall from code $code to code $other_code ($offset then $other_offset)"
    }
    set nulling [expr {int(round($code + $offset / $step))}]
    return [expr {min($highest, max($lowest, $nulling))}]
}

# Mean of a waveform over the time window from low to high
proc measure::window_mean {times values low high} {
    expr {[integrate $times $values $low $high] / ($high - $low)}
}

# How far a switched-capacitor CMFB's sense node sits from output CM - reference + bias
proc measure::level_shift_error {sense plus minus reference bias} {
    foreach value [list $sense $plus $minus $reference $bias] {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
    }
    expr {$sense - (($plus + $minus) / 2.0 - $reference + $bias)}
}

# The value of largest magnitude, with its sign
proc measure::largest_magnitude {values} {
    if {![llength $values]} {
        error "no values"
    }
    set largest {}
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
        if {$largest eq {} || abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}

# Held output of a disturbed run against its undisturbed reference: the difference of largest magnitude, with its
# sign (disturbed less reference), over the cycles from first to last of both records
proc measure::held_shift {times values reference_times reference_values first last {period 1e-6} {phase 0.25}} {
    foreach value [concat $values $reference_values] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    set disturbed [held_samples $times $values $first $last $period $phase]
    set reference [held_samples $reference_times $reference_values $first $last $period $phase]
    set differences {}
    foreach value $disturbed other $reference {
        lappend differences [expr {$value - $other}]
    }
    return [largest_magnitude $differences]
}
