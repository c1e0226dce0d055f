# Tests of the measurement code behind the benches
package require tcltest
namespace import tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root measure]
package require modisc_measure
package require modisc_netlist
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# exponential fit

if {[info commands lseq] eq ""} {
    proc lseq {count} {
        set result {}
        for {set n 0} {$n < $count} {incr n} { lappend result $n }
        return $result
    }
}

# step on an unsettled start: rest 2 mV, a start error of 75 mV still decaying, then a step of height
proc unsettled_step {tau rest start height first step last} {
    set before_cycles {}; set before_values {}; set after_cycles {}; set after_values {}
    for {set n $first} {$n < $step} {incr n} {
        lappend before_cycles $n
        lappend before_values [expr {$rest + $start * exp(-$n / $tau)}]
    }
    for {set n [expr {$step + 2}]} {$n <= $last} {incr n} {
        lappend after_cycles $n
        lappend after_values [expr {$rest + $start * exp(-$n / $tau) + $height * (1.0 - exp(-($n - $step) / $tau))}]
    }
    list $before_cycles $before_values $after_cycles $after_values
}

test stepfit-unsettled "the height comes from the asymptotes, not from the unsettled value before the step" -body {
    set fit [measure::step_fit {*}[unsettled_step 79.5 0.002 0.075 0.392 15 41 379]]
    list [near [dict get $fit height] 0.392 1e-6] [near [dict get $fit tau] 79.5 1e-3] [near [dict get $fit rest] 0.002 1e-6]
} -result {1 1 1}

test stepfit-falling "a falling step from a start error of the other sign keeps both signs" -body {
    set fit [measure::step_fit {*}[unsettled_step 40.0 -0.001 -0.03 -0.2 10 30 300]]
    list [near [dict get $fit height] -0.2 1e-6] [near [dict get $fit final] -0.201 1e-6]
} -result {1 1}

test stepfit-short "too few samples after the step fail" -body {
    measure::step_fit {1 2 3 4} {0 0 0 0} {6 7} {1 1}
} -returnCodes error -match glob -result {*at least*}

test stepfit-flat "a record with no step fails rather than giving a time constant" -body {
    measure::step_fit {0 1 2 3} [lrepeat 4 0.3] {5 6 7 8 9 10 11 12} [lrepeat 8 0.3]
} -returnCodes error -match glob -result *

test stepfit-garbled "a sample that is not a number fails" -body {
    lassign [unsettled_step 79.5 0.0 0.0 0.4 0 20 100] bc bv ac av
    lset av 5 nan-ish
    measure::step_fit $bc $bv $ac $av
} -returnCodes error -match glob -result {*not a number*}

test stepfit-uneven "cycle and value lists of different lengths fail" -body {
    measure::step_fit {1 2 3 4 5} {0 0 0 0} {6 7 8 9 10 11 12 13} {1 1 1 1 1 1 1 1}
} -returnCodes error -match glob -result {*as many*}

test peak-both-orders "the peak is the largest magnitude wherever it stands" -body {
    list [measure::peak_magnitude {0.3 -0.6 0.1} {0.4 0.8 0.0}] [measure::peak_magnitude {0.1 -0.6 0.3} {0.0 0.8 0.4}]
} -result {1.0 1.0}

test peak-garbled "a value that is not a number fails" -body {
    measure::peak_magnitude {0.3 x} {0.4 0.1}
} -returnCodes error -match glob -result {*not a number*}

test golden-minimum "the search finds an interior minimum, not an end of the range" -body {
    near [measure::golden_minimum {apply {{x} {expr {($x - 3.0) ** 2}}}} 0.0 10.0] 3.0 1e-6
} -result 1

test tau-from-a "a = 1/80 gives 79.5 periods" -body {
    near [measure::tau_from_a [expr {1.0 / 80}]] 79.499 0.001
} -result 1

test tau-from-a-range "a outside 0 to 1 fails" -body {
    measure::tau_from_a 1.5
} -returnCodes error -match glob -result {*outside*}

# phase margin of T = A0 / ((1 + jf/p1)(1 + jf/p2))

proc two_pole {a0 p1 p2} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 20.0)}]
        set x1 [expr {$f / $p1}]
        set x2 [expr {$f / $p2}]
        # 1 / ((1 + j x1)(1 + j x2)) = (1 - x1 x2 - j(x1 + x2)) / |.|^2
        set re [expr {1.0 - $x1 * $x2}]
        set im [expr {-($x1 + $x2)}]
        set magnitude [expr {$re * $re + $im * $im}]
        lappend frequencies $f
        lappend reals [expr {$a0 * $re / $magnitude}]
        lappend imaginaries [expr {$a0 * $im / $magnitude}]
    }
    return [list $frequencies $reals $imaginaries]
}

# With A0 = 1000, p1 = 10 kHz, p2 = 10 MHz the unity crossing lies at 7.86 MHz and the margin is 51.8 deg.
test pm-two-pole "margin and crossover of a two-pole loop" -body {
    set fc [expr {1e7 * sqrt((sqrt(1.0 + 4.0e6 * 1e-6 * 1e6 * 0 + 4.0 * (1000.0 * 1e4 / 1e7) ** 2) - 1.0) / 2.0)}]
    set margin [dict create {*}[measure::phase_margin {*}[two_pole 1000.0 1e4 1e7]]]
    set exact [expr {180.0 - atan($fc / 1e4) * 180.0 / acos(-1) - atan($fc / 1e7) * 180.0 / acos(-1)}]
    list [near [dict get $margin margin] $exact 0.3] [near [dict get $margin crossover] $fc [expr {0.01 * $fc}]]
} -result {1 1}

test pm-second-pole "a second pole twice as low lowers the margin" -body {
    set high [dict get [measure::phase_margin {*}[two_pole 1000.0 1e4 2e7]] margin]
    set low [dict get [measure::phase_margin {*}[two_pole 1000.0 1e4 1e7]] margin]
    expr {$high - $low > 10.0}
} -result 1

test pm-positive-feedback "a loop whose sign is swapped does not read as stable" -body {
    lassign [two_pole 1000.0 1e4 1e7] f re im
    set margin [dict get [measure::phase_margin $f [lmap x $re {expr {-$x}}] [lmap x $im {expr {-$x}}]] margin]
    expr {$margin < 0.0 || $margin > 180.0}
} -result 1

test pm-below-one "a loop gain that starts below one fails" -body {
    measure::phase_margin {*}[two_pole 0.5 1e4 1e7]
} -returnCodes error -match glob -result {*not above one*}

test pm-garbled "columns of unequal length fail" -body {
    measure::phase_margin {1 2 3 4} {1 2 3} {0 0 0 0}
} -returnCodes error -match glob -result *

# Tian's formula against a loop with a known answer: a source -A v_x behind Zy driving a load Zx,
# for which T = A Zx / (Zx + Zy), B = -(A + Zy/Zx) and D = -(1 + A) Zx/Zy.
test tian-known "Tian's T for a loaded Thevenin loop" -body {
    set results {}
    foreach {a r} {100.0 1.0 100.0 0.25 -3.0 4.0} {
        set b [expr {-($a + 1.0 / $r)}]
        set d [expr {-(1.0 + $a) * $r}]
        lassign [measure::tian $b 0.0 $d 0.0] re im
        lappend results [near $re [expr {$a * $r / (1.0 + $r)}] 1e-9] [near $im 0.0 1e-12]
    }
    set results
} -result {1 1 1 1 1 1}

test tian-complex "Tian's T with a complex gain" -body {
    # A = 10 - 20j, r = 0.5: T = A/3
    set a_re 10.0; set a_im -20.0; set r 0.5
    set b_re [expr {-($a_re + 1.0 / $r)}]; set b_im [expr {-$a_im}]
    set d_re [expr {-(1.0 + $a_re) * $r}]; set d_im [expr {-$a_im * $r}]
    lassign [measure::tian $b_re $b_im $d_re $d_im] re im
    list [near $re [expr {$a_re / 3.0}] 1e-9] [near $im [expr {$a_im / 3.0}] 1e-9]
} -result {1 1}

# tone amplitude

proc tone {count amplitude frequency drift offset} {
    lmap n [lseq $count] {expr {$offset + $drift * $n + $amplitude * sin(2.0 * acos(-1) * $frequency * 1e-6 * $n + 0.3)}}
}

test tone-known "a 1 mV tone on a drifting offset" -body {
    near [measure::tone_amplitude [tone 200 1e-3 100e3 2e-5 0.01] 1e-6 100e3] 1e-3 1e-6
} -result 1

test tone-other-frequency "a tone at 50 kHz is not read at 100 kHz" -body {
    expr {[measure::tone_amplitude [tone 200 1e-3 50e3 0.0 0.0] 1e-6 100e3] < 1e-5}
} -result 1

test tone-partial-period "a record that is not a whole number of periods fails" -body {
    measure::tone_amplitude [tone 205 1e-3 100e3 0.0 0.0] 1e-6 100e3
} -returnCodes error -match glob -result {*whole number*}

# offset recursion fit, with a fixed

proc recursion {count a start final} {
    lmap n [lseq $count] {expr {$start * pow(1.0 - $a, $n) + $final * (1.0 - pow(1.0 - $a, $n))}}
}

test recursion-positive "a 2 mV end point from a zero start" -body {
    set fit [measure::recursion_fit [recursion 57 [expr {1.0 / 80}] 0.0 2e-3] [expr {1.0 / 80}]]
    list [near [dict get $fit final] 2e-3 1e-9] [near [dict get $fit rms] 0.0 1e-9]
} -result {1 1}

test recursion-negative "a negative end point from a non-zero start" -body {
    set fit [measure::recursion_fit [recursion 57 [expr {1.0 / 80}] 0.5e-3 -1.3e-3] [expr {1.0 / 80}]]
    list [near [dict get $fit final] -1.3e-3 1e-9] [near [dict get $fit start] 0.5e-3 1e-9]
} -result {1 1}

# A 2.0 mV offset seen through a = 1/80 must not come out near 1.4 mV when a is held at its true value.
test recursion-fixed-a "holding a keeps a 2 mV offset at 2 mV" -body {
    set fit [measure::recursion_fit [recursion 40 [expr {1.0 / 80}] 0.0 2.0e-3] [expr {1.0 / 80}]]
    near [dict get $fit final] 2.0e-3 1e-6
} -result 1

test recursion-bad-a "a of zero fails" -body {
    measure::recursion_fit {0 1 2 3 4} 0.0
} -returnCodes error -match glob -result {*outside*}

# samples, integrals and settling

# noise sums

test ktc-known "kT/C with equal capacitors worked by hand" -body {
    # 250 + 500 + 500 fF of kT gives 5e-33 C2, 1e-8 V2 of state, 8e-11 V2 in 1 kHz at a = 0.5
    near [expr {sqrt([measure::ktc_noise 4e-21 1e-6 0.0 1000.0 0.5 1.0 1e-12 1e-12 1e-12 0.5])}] 8.944e-6 1e-9
} -result 1

test ktc-share "charge at S counts only through the split" -body {
    set whole [measure::ktc_noise 4e-21 1e-6 0.0 1000.0 0.5 1.0 1e-12 1e-12 1e-12 1.0]
    set half [measure::ktc_noise 4e-21 1e-6 0.0 1000.0 0.5 1.0 1e-12 1e-12 1e-12 0.5]
    near [expr {$whole / $half}] [expr {2000.0 / 1250.0}] 1e-12
} -result 1

test ktc-garbled "a negative capacitance fails" -body {
    measure::ktc_noise 4e-21 1e-6 0.0 1000.0 0.5 1.0 -1e-12 1e-12 1e-12 0.5
} -returnCodes error -match glob -result {*not a positive number*}

proc flat_spectrum {density} {
    list {1.0 10.0 100.0 1000.0 2400.0} [lrepeat 5 $density]
}

test pumped-known "a flat 100 nV/rtHz pumped 5.5 times over 1 Hz to 2 kHz" -body {
    near [expr {sqrt([measure::pumped_noise [list [flat_spectrum 1e-7]] 5.5 1.0 2000.0])}] [expr {5.5e-7 * sqrt(1999.0)}] 1e-12
} -result 1

test pumped-worst-both-orders "the noisier phase is kept in either order" -body {
    set quiet [flat_spectrum 1e-7]
    set loud [flat_spectrum 2e-7]
    list [near [measure::pumped_noise [list $quiet $loud] 1.0 1.0 2000.0] [expr {4e-14 * 1999.0}] 1e-20] \
        [near [measure::pumped_noise [list $loud $quiet] 1.0 1.0 2000.0] [expr {4e-14 * 1999.0}] 1e-20]
} -result {1 1}

test pumped-short "a spectrum that stops short of the band fails" -body {
    measure::pumped_noise [list {{1.0 10.0 1995.0} {1e-7 1e-7 1e-7}}] 1.0 1.0 2000.0
} -returnCodes error -match glob -result {*outside the data*}

test sampled-known "one white sample a cycle, weight 2, over 2 kHz of a 1 MHz clock" -body {
    # 1e-8 V2 times 4 times 2 us times 2 kHz
    near [measure::sampled_noise {{1e-8 2.0 0.0}} 1e-6 0.0 2000.0] 1.6e-10 1e-22
} -result 1

test sampled-difference "a first difference passes only its small in-band part" -body {
    # 1 - z^-1 at 2 kHz of 1 MHz: 2 T sigma^2 (2 B - 2 sin(2 pi B T) / (2 pi T)), near (2 pi T)^2 B^3 / 3 times 2 T sigma^2
    set power [measure::sampled_noise {{1e-8 1.0 -1.0}} 1e-6 0.0 2000.0]
    set small_angle [expr {2e-6 * 1e-8 * (2.0 * acos(-1.0) * 1e-6) ** 2 * 2000.0 ** 3 / 3.0}]
    list [near $power $small_angle 1e-3] [expr {$power < 1e-3 * [measure::sampled_noise {{1e-8 1.0 0.0}} 1e-6 0.0 2000.0]}]
} -result {1 1}

test sampled-adds-phases "phases add in power, in either order" -body {
    set loud {4e-8 1.0 0.0}
    set quiet {1e-8 3.0 0.0}
    set sum [expr {2e-6 * 2000.0 * (4e-8 + 9e-8)}]
    list [near [measure::sampled_noise [list $loud $quiet] 1e-6 0.0 2000.0] $sum 1e-12] \
        [near [measure::sampled_noise [list $quiet $loud] 1e-6 0.0 2000.0] $sum 1e-12]
} -result {1 1}

test sampled-garbled "a negative variance fails" -body {
    measure::sampled_noise {{-1e-8 1.0 0.0}} 1e-6 0.0 2000.0
} -returnCodes error -match glob -result {*not a variance*}

test sampled-band "a band above half the clock fails" -body {
    measure::sampled_noise {{1e-8 1.0 0.0}} 1e-6 0.0 6e5
} -returnCodes error -match glob -result {*half the clock*}

test weights-dc-sum "the two phases' DC weights add up to C at S over Cin" -body {
    # 2, 2, 7, 1 and 20 units with 0.65 units of extra capacitance on X
    lassign [measure::x_sample_weights 2.0 2.0 7.0 1.0 20.0 11.0 1.65] phase1 phase2
    set dc [expr {[lindex $phase1 0] + [lindex $phase2 0] + [lindex $phase2 1]}]
    list [near $dc 5.5 1e-12] [near [lindex $phase1 0] [expr {(11.0 - 7.0 * 1.65) / 2.0}] 1e-12] \
        [near [expr {[lindex $phase2 0] + [lindex $phase2 1]}] [expr {7.0 * 1.65 / 2.0}] 1e-12]
} -result {1 1 1}

test weights-garbled "a missing capacitance fails" -body {
    measure::x_sample_weights 2.0 2.0 7.0 1.0 20.0 11.0 {}
} -returnCodes error -match glob -result {*not a positive number*}

test sample-interpolates "linear interpolation between points" -body {
    measure::sample {0 1 2} {0 10 30} {0.5 1.5 2}
} -result {5.0 20.0 30}

test sample-outside "a point outside the data fails" -body {
    measure::sample {0 1 2} {0 10 30} {3}
} -returnCodes error -match glob -result {*outside*}

test integrate-known "trapezoidal integral of a ramp over part of its span" -body {
    near [measure::integrate {0 1 2 3} {0 1 2 3} 0.5 2.5] 3.0 1e-12
} -result 1

test settled-known "settling time is the last time outside the band" -body {
    measure::settled_after {0 1 2 3 4 5} {0 0.5 0.95 1.02 0.999 1.0} 1.0 0.01
} -result 3

test settled-never "a record still moving at its end fails" -body {
    measure::settled_after {0 1 2} {0 1 0} 1.0 0.01
} -returnCodes error -match glob -result {*never*}

# an exponential from 10 mV towards 1 mV with a 5-cycle time constant, held once a cycle
proc decay {count tau} {
    set values {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend values [expr {1e-3 + 9e-3 * exp(-$cycle / double($tau))}]
    }
    return $values
}

test settle-time-known "settles within 2 mV once 9 mV has decayed to 2 mV, after 5 ln 4.5 = 7.5 cycles" -body {
    measure::settle_time [measure::lseq_upto 40] [decay 40 5] 0.002
} -result 7

test settle-time-sign "the same decay upside down settles at the same cycle" -body {
    measure::settle_time [measure::lseq_upto 40] [lmap value [decay 40 5] {expr {-$value}}] 0.002
} -result 7

test settle-time-band "half the band takes ln 2 times the time constant longer" -body {
    measure::settle_time [measure::lseq_upto 40] [decay 40 5] 0.001
} -result 10

test settle-time-moving "a tail still decaying with an 80-cycle time constant is refused" -body {
    measure::settle_time [measure::lseq_upto 40] [decay 40 80] 0.002
} -returnCodes error -match glob -result {*still moving*}

test settle-time-short "fewer than 20 samples are refused" -body {
    measure::settle_time [measure::lseq_upto 10] [decay 10 5] 0.002
} -returnCodes error -match glob -result {*at least 20*}

test nulling-code-known "+5 mV at code 16 with 2 mV a code is nulled at 18.5, rounded to 19" -body {
    measure::nulling_code 16 5.0 20 -3.0 0 31
} -result 19

test nulling-code-sign "-5 mV at code 16 is nulled at code 13.5, rounded to 14" -body {
    measure::nulling_code 16 -5.0 20 -13.0 0 31
} -result 14

test nulling-code-order "the two readings in either order give the same code" -body {
    list [measure::nulling_code 16 4.1 20 -4.1 0 31] [measure::nulling_code 20 -4.1 16 4.1 0 31]
} -result {18 18}

test nulling-code-range "a code past the range is held at its end" -body {
    list [measure::nulling_code 16 40.0 20 32.0 0 31] [measure::nulling_code 16 -40.0 20 -48.0 0 31]
} -result {31 0}

test nulling-code-rising "an offset that rises with the code is refused" -body {
    measure::nulling_code 16 1.0 20 3.0 0 31
} -returnCodes error -match glob -result {*does not fall*}

test nulling-code-garbled "a reading that is not a number is refused" -body {
    measure::nulling_code 16 nan 20 3.0 0 31
} -returnCodes error -match glob -result {*not a number*}

# data files

test table-garbled "a non-number in a data file fails" -body {
    measure::read_table [file join $cases garbled.data]
} -returnCodes error -match glob -result {*not a number*}

test table-short-row "a short row fails" -body {
    measure::read_table [file join $cases short_row.data]
} -returnCodes error -match glob -result {*fields*}

test table-no-header "a file without vector names fails" -body {
    measure::read_table [file join $cases no_header.data]
} -returnCodes error -match glob -result {*header*}

test table-missing "a missing file fails" -body {
    measure::read_table [file join $cases nothing.data]
} -returnCodes error -match glob -result {*no data file*}

# netlist capacitors

test ratio-counts "a = 1/80 and gain 1 from unit counts" -body {
    set ratio [netlist::filter_ratio [file join $cases caparray_80.spice] P 0.15]
    list [near [dict get $ratio a] [expr {1.0 / 80}] 1e-12] [near [dict get $ratio gain] 1.0 1e-12]
} -result {1 1}

test ratio-edge "the edge shift cancels between identical units" -body {
    set low [netlist::filter_ratio [file join $cases caparray_80.spice] P 0.055]
    set high [netlist::filter_ratio [file join $cases caparray_80.spice] P 0.245]
    near [dict get $low a] [dict get $high a] 1e-12
} -result 1

test ratio-cx "X's capacitor to VCM is read in either plate order and leaves the ratio alone" -body {
    set ratio [netlist::filter_ratio [file join $cases caparray_cx.spice] P 0.15]
    set unit [expr {2.0 * 7.15 * 7.15}]
    list [near [dict get $ratio cx] [expr {3 * $unit}] 1e-9] [near [dict get $ratio a] [expr {1.0 / 80}] 1e-12] \
        [dict get [netlist::filter_ratio [file join $cases caparray_80.spice] P 0.15] cx]
} -result {1 1 0.0}

test ratio-missing-role "an array without Cint fails" -body {
    netlist::filter_ratio [file join $cases caparray_nocint.spice] P 0.15
} -returnCodes error -match glob -result {*cint*}

test ratio-missing-half "the N half of a one-half array fails" -body {
    netlist::filter_ratio [file join $cases caparray_nocint.spice] N 0.15
} -returnCodes error -match glob -result *

test coupling-halves "X's net coupling per half, from split elements named in either order" -body {
    set coupling [netlist::x_coupling [file join $cases x_coupling.spice] modisc_caparray]
    list [near [dict get $coupling P] 0.23 1e-9] [near [dict get $coupling N] 0.38 1e-9] \
        [near [dict get $coupling worst] 0.38 1e-9]
} -result {1 1 1}

test coupling-swapped "the larger half wins with the halves swapped" -body {
    set coupling [netlist::x_coupling [file join $cases x_coupling_swapped.spice] modisc_caparray]
    list [near [dict get $coupling P] 0.38 1e-9] [near [dict get $coupling N] 0.23 1e-9] \
        [near [dict get $coupling worst] 0.38 1e-9]
} -result {1 1 1}

test coupling-missing-net "a netlist with nothing on YN fails" -body {
    netlist::x_coupling [file join $cases x_coupling_no_yn.spice] modisc_caparray
} -returnCodes error -match glob -result {*YN*}

test coupling-garbled "a capacitor value that is no number fails" -body {
    netlist::x_coupling [file join $cases x_coupling_garbled.spice] modisc_caparray
} -returnCodes error -match glob -result {*not a SPICE number*}

test coupling-other-cell "a netlist without the subcircuit fails" -body {
    netlist::x_coupling [file join $cases x_coupling.spice] modisc_core
} -returnCodes error -match glob -result {*no subcircuit*}

test s-y-coupling "S to Y net coupling of each half, split elements in either order" -body {
    set coupling [netlist::net_coupling [file join $cases s_coupling.spice] modisc_caparray S Y]
    list [near [dict get $coupling P] 0.9 1e-9] [near [dict get $coupling N] 1.4 1e-9] \
        [near [dict get $coupling worst] 1.4 1e-9]
} -result {1 1 1}

test s-y-coupling-missing "a half without S fails" -body {
    netlist::net_coupling [file join $cases x_coupling.spice] modisc_caparray S Y
} -returnCodes error -match glob -result {*touches S*}

test edge-typ "the PDK's typical MIM edge shift is 0.15 um" -constraints pdk -body {
    near [netlist::mim_edge_um typ] 0.15 1e-9
} -result 1

test edge-corners "high caps have a wider edge than low caps" -constraints pdk -body {
    expr {[netlist::mim_edge_um high] > [netlist::mim_edge_um low]}
} -result 1

test number-suffix "SPICE suffixes" -body {
    list [near [netlist::spice_number 2.5u] 2.5e-6 1e-20] [netlist::spice_number 1meg] [netlist::spice_number 40]
} -result {1 1000000.0 40.0}

test number-garbled "a word that is no number fails" -body {
    netlist::spice_number 4x.2
} -returnCodes error -match glob -result {*not a SPICE number*}

# CMFB level shift

test shift-known "outputs 1.12 V and 0.72 V on a 0.9 V reference and a 0.64 V bias want 0.66 V" -body {
    list [near [measure::level_shift_error 0.66 1.12 0.72 0.9 0.64] 0.0 1e-12] \
        [near [measure::level_shift_error 0.67 1.12 0.72 0.9 0.64] 0.01 1e-12] \
        [near [measure::level_shift_error 0.65 0.72 1.12 0.9 0.64] -0.01 1e-12]
} -result {1 1 1}

test shift-one-side "a sense node that follows one output alone is off by half the differential" -body {
    near [measure::level_shift_error [expr {0.72 - 0.9 + 0.64}] 1.12 0.72 0.9 0.64] -0.2 1e-12
} -result 1

test shift-garbled "a value that is not a number fails" -body {
    measure::level_shift_error 0.66 1.1.2 0.72 0.9 0.64
} -returnCodes error -match glob -result {*not a number*}

test shift-nan "a value that is NaN fails" -body {
    measure::level_shift_error 0.66 1.12 NaN 0.9 0.64
} -returnCodes error -match glob -result {*not a number*}

test largest-both-orders "the largest magnitude wins in either order and keeps its sign" -body {
    list [measure::largest_magnitude {0.002 -0.003}] [measure::largest_magnitude {-0.003 0.002}] \
        [measure::largest_magnitude {0.004 -0.003 0.001}]
} -result {-0.003 -0.003 0.004}

test largest-empty "no values fail" -body {
    measure::largest_magnitude {}
} -returnCodes error -match glob -result {*no values*}

test largest-garbled "a value that is not a number fails" -body {
    measure::largest_magnitude {0.001 x}
} -returnCodes error -match glob -result {*not a number*}

test held-shift-known "a 3 mV step from cycle 5 in a 20 mV record reads 3 mV against the undisturbed run" -body {
    set times {}
    set plain {}
    set stepped {}
    for {set n 0} {$n <= 400} {incr n} {
        set time [expr {$n * 25e-9}]
        lappend times $time
        lappend plain 0.02
        lappend stepped [expr {$time >= 5e-6 ? 0.023 : 0.02}]
    }
    list [near [measure::held_shift $times $stepped $times $plain 2 8] 0.003 1e-12] \
        [near [measure::held_shift $times $plain $times $stepped 2 8] -0.003 1e-12] \
        [near [measure::held_shift $times $stepped $times $plain 2 4] 0.0 1e-12]
} -result {1 1 1}

test held-shift-worst "the larger of two unequal excursions wins in either order" -body {
    set times {0 1e-6 2e-6 3e-6 4e-6}
    set reference {0 0 0 0 0}
    list [measure::held_shift $times {0 0.001 -0.002 0 0} $times $reference 0 3 1e-6 0] \
        [measure::held_shift $times {0 -0.002 0.001 0 0} $times $reference 0 3 1e-6 0]
} -result {-0.002 -0.002}

test held-shift-short "a reference that ends before the last cycle fails" -body {
    measure::held_shift {0 1e-6 2e-6 3e-6} {0 0 0 0} {0 1e-6} {0 0} 0 2
} -returnCodes error -match glob -result {*outside the data*}

test held-shift-garbled "a value that is not a number fails" -body {
    measure::held_shift {0 1e-6 2e-6 3e-6} {0 x 0 0} {0 1e-6 2e-6 3e-6} {0 0 0 0} 0 2 1e-6 0
} -returnCodes error -match glob -result {*not a number*}

test window-mean "a ramp from 0 to 2 over 2 s has a mean of 1.5 between 1 s and 2 s" -body {
    near [measure::window_mean {0 1 2} {0 1 2} 1 2] 1.5 1e-12
} -result 1

test window-mean-outside "a window beyond the record fails" -body {
    measure::window_mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside*}

# figures read back from a simulator log
set log "op_cm_mv = -3.25\n  op_dm_mv = 1\nop_dm_mv_max = 7\nop_o1_cm_mv = 1.2.3\n"
test logged-value "a value at the start of its line reads back, and a longer name does not stand in" -body {
    list [measure::logged $log op_cm_mv run.log] [measure::logged "op_dm_mv_max = 7\nop_dm_mv = 0.5" op_dm_mv run.log]
} -result {-3.25 0.5}

test logged-indented "a name that does not start its line is not read" -body {
    measure::logged $log op_dm_mv run.log
} -returnCodes error -result {run.log prints no op_dm_mv}

test logged-garbled "a value that is not a number fails" -body {
    measure::logged $log op_o1_cm_mv run.log
} -returnCodes error -result {run.log prints no op_o1_cm_mv}

test logged-missing "a name the log does not print fails, naming the log" -body {
    measure::logged $log op_ota_ua noise.log
} -returnCodes error -result {noise.log prints no op_ota_ua}

# phase unwrapping

test unwrapped-phase-falling "a phase falling through -180 degrees keeps falling" -body {
    set degrees {0 -90 -170 -190 -270 -350}
    set pi [expr {acos(-1)}]
    set phases [measure::unwrapped_phase [lmap d $degrees {expr {cos($d * $pi / 180)}}] [lmap d $degrees {expr {sin($d * $pi / 180)}}]]
    lmap phase $phases {expr {round($phase)}}
} -result {0 -90 -170 -190 -270 -350}

test unwrapped-phase-rising "a phase rising through 180 degrees keeps rising, the other way round" -body {
    set degrees {100 170 190 260}
    set pi [expr {acos(-1)}]
    set phases [measure::unwrapped_phase [lmap d $degrees {expr {cos($d * $pi / 180)}}] [lmap d $degrees {expr {sin($d * $pi / 180)}}]]
    lmap phase $phases {expr {round($phase)}}
} -result {100 170 190 260}

test unwrapped-phase-garbled "a part that is not a number fails" -body {
    measure::unwrapped_phase {1.0 0.5x} {0.0 0.5}
} -returnCodes error -match glob -result {*}

# step fit windows

test step-cycles-step-bench "the step bench's step at 40.2 us in 400 us" -body {
    set cycles [measure::step_cycles 40.2e-6 400e-6]
    list [dict get $cycles step] [lindex [dict get $cycles before] 0] [lindex [dict get $cycles before] end] \
        [lindex [dict get $cycles after] 0] [lindex [dict get $cycles after] end]
} -result {41 12 40 43 399}

test step-cycles-model-bench "the model bench's shorter run to 240 us ends at cycle 239" -body {
    lindex [dict get [measure::step_cycles 40.2e-6 240e-6] after] end
} -result 239

test step-cycles-too-short "a run that ends soon after the step fails" -body {
    measure::step_cycles 40.2e-6 48e-6
} -returnCodes error -match glob -result {*too few cycles*}

test step-cycles-garbled "a stop that is not a number fails" -body {
    measure::step_cycles 40.2e-6 400u
} -returnCodes error -match glob -result {*}

# loop gain tables

test tian-loop-gain-table "a table of injections gives each point's loop gain as tian does" -setup {
    set path [file join [tcltest::temporaryDirectory] loop.data]
    set handle [open $path w]
    puts $handle " f b_re b_im d_re d_im"
    puts $handle " 1e3 -100.0 0.0 -99.0 0.0"
    puts $handle " 1e6 -2.0 1.0 -1.5 0.5"
    close $handle
} -body {
    lassign [measure::tian_loop_gain $path] frequencies reals imaginaries
    set expected [list [measure::tian -100.0 0.0 -99.0 0.0] [measure::tian -2.0 1.0 -1.5 0.5]]
    list $frequencies [expr {[lindex $reals 0] == [lindex $expected 0 0] && [lindex $imaginaries 1] == [lindex $expected 1 1]}]
} -cleanup {
    file delete $path
} -result {{1e3 1e6} 1}

test tian-loop-gain-column "a table without one of the injections' columns fails" -setup {
    set path [file join [tcltest::temporaryDirectory] loop.data]
    set handle [open $path w]
    puts $handle " f b_re b_im d_re"
    puts $handle " 1e3 -100.0 0.0 -99.0"
    puts $handle " 1e6 -2.0 1.0 -1.5"
    close $handle
} -body {
    measure::tian_loop_gain $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*has no column d_im}

# model parameters

test settling-error-under "an output 1 mV short of a 100 mV step leaves 1%, falling or rising" -body {
    list [format %.6f [measure::settling_error 0.105 0.006 0.005]] [format %.6f [measure::settling_error -0.095 0.004 0.005]]
} -result {0.010000 0.010000}

test settling-error-over "an overshoot reads negative" -body {
    format %.6f [measure::settling_error 0.105 0.004 0.005]
} -result -0.010000

test settling-error-small-step "a step of 10 mV is too small to read" -body {
    measure::settling_error 0.015 0.005 0.005
} -returnCodes error -match glob -result {*too little to read its settling}

test settling-error-garbled "a held value that is not a number fails" -body {
    measure::settling_error 0.105 0.006x 0.005
} -returnCodes error -result {the settling held '0.006x' is not a number}

test state-noise-known "100 uVrms from 1 Hz to 2 kHz at a = 1/80 and unity gain is 19.77 uV a cycle" -body {
    format %.2f [expr {[measure::state_noise 100e-6 0.0125 1.0 1e-6 1.0 2000.0] * 1e6}]
} -result 19.77

test state-noise-gain "the state noise follows a times the gain, so a gain of 2 doubles it" -body {
    expr {[measure::state_noise 100e-6 0.0125 2.0 1e-6 1.0 2000.0] / [measure::state_noise 100e-6 0.0125 1.0 1e-6 1.0 2000.0]}
} -result 2.0

test state-noise-band "a band above half the clock fails" -body {
    measure::state_noise 100e-6 0.0125 1.0 1e-6 1.0 6e5
} -returnCodes error -match glob -result {band 1.0 to 6e5 does not fit*}

test error-polynomial-known "a known cubic of both signs comes back" -body {
    set outputs {}
    set errors {}
    for {set n -25} {$n <= 25} {incr n} {
        set v [expr {$n * 0.02}]
        lappend outputs $v
        lappend errors [expr {2e-6 + $v / 12000.0 - 3e-5 * $v * $v + 4e-4 * $v ** 3}]
    }
    lassign [measure::error_polynomial $outputs $errors 0.5] constant slope square cube
    list [format %.4g $constant] [format %.5g [expr {1.0 / $slope}]] [format %.4g $square] [format %.4g $cube]
} -result {2e-06 12000 -3e-05 0.0004}

test error-polynomial-reach "points beyond the reach are left out of the fit" -body {
    set outputs {}
    set errors {}
    for {set n -30} {$n <= 30} {incr n} {
        set v [expr {$n * 0.02}]
        lappend outputs $v
        lappend errors [expr {abs($v) > 0.5 ? 1.0 : $v / 12000.0}]
    }
    format %.5g [expr {1.0 / [lindex [measure::error_polynomial $outputs $errors 0.5] 1]}]
} -result 12000

test error-polynomial-few "too few points within reach fail" -body {
    measure::error_polynomial {0.1 0.2 0.3} {1e-5 2e-5 3e-5} 0.5
} -returnCodes error -match glob -result {only 3 points*}

test error-polynomial-garbled "an error that is not a number fails" -body {
    measure::error_polynomial {0.1 0.2} {1e-5 2e-5x} 0.5
} -returnCodes error -match glob -result {*not numbers}

# ngspice runs

test ngspice-printed "a printed value reaches the caller, with the messages kept apart" -constraints pdk -setup {
    set place [file join [tcltest::temporaryDirectory] ngspice_run]
    file mkdir $place
    set handle [open [file join $place divider.sp] w]
    puts $handle "divider\nv1 in 0 1.8\nr1 in mid 1k\nr2 mid 0 2k\n.control\nop\nlet half = v(mid)\nprint half\nquit\n.endc\n.end"
    close $handle
} -body {
    format %.4f [measure::logged [measure::ngspice $place divider.sp run.log] half divider]
} -cleanup {
    file delete -force $place
} -result 1.2000

test ngspice-error "a deck that ngspice refuses fails" -constraints pdk -setup {
    set place [file join [tcltest::temporaryDirectory] ngspice_run]
    file mkdir $place
    set handle [open [file join $place broken.sp] w]
    puts $handle "broken\nv1 in 0 1.8\nx1 in 0 nosuchcell\n.control\nop\nquit\n.endc\n.end"
    close $handle
} -body {
    measure::ngspice $place broken.sp run.log
} -cleanup {
    file delete -force $place
} -returnCodes error -match glob -result {*}

# settled operating points

test settled-within "figures within 20 mV of zero, of either sign, pass" -body {
    measure::settled "op_cm_mv = 19.9\nop_dm_mv = -19.9\n" {op_cm_mv op_dm_mv} run.log "it did not settle"
} -result {}

test settled-outside "a figure 20.1 mV off fails with the bench's consequence, the other way round too" -body {
    list [catch {measure::settled "op_cm_mv = 20.1\nop_dm_mv = 0\n" {op_cm_mv op_dm_mv} run.log "it did not settle"} first] $first \
        [catch {measure::settled "op_cm_mv = 0\nop_dm_mv = -20.1\n" {op_cm_mv op_dm_mv} run.log "it did not settle"} second] $second
} -result {1 {op_cm_mv = 20.1 lies outside 20 mV, so it did not settle} 1 {op_dm_mv = -20.1 lies outside 20 mV, so it did not settle}}

test settled-missing "a figure the log does not print fails" -body {
    measure::settled "op_cm_mv = 1\n" {op_cm_mv op_dm_mv} run.log "it did not settle"
} -returnCodes error -result {run.log prints no op_dm_mv}
