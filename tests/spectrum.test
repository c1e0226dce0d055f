# Tests of the SNDR measurement on records with known tone, harmonics and noise
package require tcltest
namespace import tcltest::test

lappend auto_path [file join [file dirname [file normalize [info script]]] .. measure]
package require modisc_spectrum

namespace eval spectrum_test {
    variable pi [expr {acos(-1)}]
    variable cache [dict create]
}

# Record helpers

# White Gaussian noise by Box-Muller from Tcl's own seeded generator
proc spectrum_test::noise {count rms seed} {
    variable cache
    variable pi
    set key [list noise $count $rms $seed]
    if {![dict exists $cache $key]} {
        expr {srand($seed)}
        set values {}
        for {set n 0} {$n < $count} {incr n 2} {
            set radius [expr {$rms * sqrt(-2.0 * log(rand()))}]
            set angle [expr {2.0 * $pi * rand()}]
            lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
        }
        dict set cache $key $values
    }
    dict get $cache $key
}

# Sum of sines, each given as amplitude, frequency and phase, at 1 MHz
proc spectrum_test::tones {count sines} {
    variable pi
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {amplitude frequency phase} $sines {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $n / 1e6 + $phase)}]
        }
        lappend values $value
    }
    return $values
}

proc spectrum_test::add {first second} {
    lmap a $first b $second {expr {$a + $b}}
}

# Reading of a tone on one of the seeded 2 mV noise records, kept for the tests that compare readings
proc spectrum_test::reading {seed amplitude frequency {low 1} {high 2000}} {
    variable cache
    set key [list reading $seed $amplitude $frequency $low $high]
    if {![dict exists $cache $key]} {
        set count 131072
        set record [add [tones $count [list $amplitude $frequency 0.3]] [noise $count 2e-3 $seed]]
        dict set cache $key [spectrum::sndr $record 1e6 $frequency $low $high]
    }
    dict get $cache $key
}

# SNR of a sine in white noise of the given rms spread evenly up to 500 kHz
proc spectrum_test::known_snr {amplitude rms low high} {
    expr {20.0 * log10($amplitude / sqrt(2.0) / ($rms * sqrt(($high - $low) / 5e5)))}
}

proc spectrum_test::within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc spectrum_test::mean_of {key seeds amplitude frequency} {
    set sum 0.0
    foreach seed $seeds {
        set sum [expr {$sum + [dict get [reading $seed $amplitude $frequency] $key]}]
    }
    expr {$sum / [llength $seeds]}
}

# Tone in white noise

# One record's noise reading scatters by about 0.6 dB (one sigma) at 2^17 samples in a 2 kHz band,
# so these tests average four seeded records.
test spectrum-noise "a 0.25 V tone at 200 Hz in 2 mV of white noise reads the SNR and SNDR the noise rms gives" -body {
    set expected [spectrum_test::known_snr 0.25 2e-3 1 2000]
    list [spectrum_test::within [spectrum_test::mean_of snr_db {1 2 3 4} 0.25 200] $expected 0.5] \
        [spectrum_test::within [spectrum_test::mean_of sndr_db {1 2 3 4} 0.25 200] $expected 0.5]
} -result {1 1}

test spectrum-bins "the bin width is the sample rate over the length, and 200 Hz is nearest bin 26" -body {
    set result [spectrum_test::reading 1 0.25 200]
    list [dict get $result bins] [dict get $result tone_bin]
} -result {7.62939453125 26}

test spectrum-tone-rms "the tone reads its own rms, not its amplitude or twice its power" -body {
    spectrum_test::within [dict get [spectrum_test::reading 1 0.25 200] tone_rms] [expr {0.25 / sqrt(2.0)}] 1e-4
} -result 1

test spectrum-doubled "the same noise under a tone of twice the amplitude reads 6.02 dB more" -body {
    set single [spectrum_test::reading 1 0.25 200]
    set double [spectrum_test::reading 1 0.5 200]
    list [spectrum_test::within [expr {[dict get $double snr_db] - [dict get $single snr_db]}] 6.0206 0.02] \
        [spectrum_test::within [expr {[dict get $double tone_rms] / [dict get $single tone_rms]}] 2.0 1e-3]
} -result {1 1}

test spectrum-kilohertz "a tone at 1 kHz reads the same SNR as at 200 Hz on the same noise" -body {
    spectrum_test::within [spectrum_test::mean_of snr_db {1 2 3 4} 0.25 1000] \
        [spectrum_test::mean_of snr_db {1 2 3 4} 0.25 200] 0.5
} -result 1

# Over 13000 bins the noise reading scatters by only 0.07 dB, which checks the window's noise scaling closely.
test spectrum-wideband "white noise read from 1 Hz to 100 kHz under a 20 kHz tone gives the SNR its rms gives" -body {
    spectrum_test::within [dict get [spectrum_test::reading 1 0.25 20000 1 100000] snr_db] \
        [spectrum_test::known_snr 0.25 2e-3 1 100000] 0.25
} -result 1

# Harmonics

# Tone of 0.25 V with second and third harmonics at the given levels in dBc, in 0.2 mV of noise
proc spectrum_test::distorted {second third} {
    set count 65536
    set record [tones $count [list 0.25 200 0.3 \
        [expr {0.25 * 10 ** ($second / 20.0)}] 400 0.7 \
        [expr {0.25 * 10 ** ($third / 20.0)}] 600 1.9]]
    set result [spectrum::sndr [add $record [noise $count 2e-4 5]] 1e6 200 1 2000]
    set tone [dict get $result tone_rms]
    set noise [expr {(2e-4) ** 2 * (2000 - 1) / 5e5}]
    set distortion [expr {10 ** ($second / 10.0) + 10 ** ($third / 10.0)}]
    set sndr [expr {-10.0 * log10($distortion + $noise / (0.25 ** 2 / 2.0))}]
    list [within [dict get $result thd_db] [expr {10.0 * log10($distortion)}] 0.3] \
        [within [dict get $result sndr_db] $sndr 0.3] \
        [within [expr {20.0 * log10([dict get $result harmonics 2] / $tone)}] $second 0.3] \
        [within [expr {20.0 * log10([dict get $result harmonics 3] / $tone)}] $third 0.3]
}

test spectrum-harmonics "a second harmonic at -70 dBc and a third at -60 dBc read apart and in THD and SNDR" -body {
    spectrum_test::distorted -70.0 -60.0
} -result {1 1 1 1}

test spectrum-harmonics-swapped "a second harmonic at -60 dBc and a third at -70 dBc read apart and in THD and SNDR" -body {
    spectrum_test::distorted -60.0 -70.0
} -result {1 1 1 1}

# Records that fail

test spectrum-short "a record shorter than 2^16 samples fails" -body {
    spectrum::sndr [lrepeat 32768 0.0] 1e6 200 1 2000
} -returnCodes error -result {the spectrum needs at least 65536 samples, not 32768}

test spectrum-empty "an empty record fails" -body {
    spectrum::sndr {} 1e6 200 1 2000
} -returnCodes error -result {the spectrum needs at least 65536 samples, not 0}

test spectrum-length "a record that is not a power of two long fails" -body {
    spectrum::sndr [lrepeat 100000 0.0] 1e6 200 1 2000
} -returnCodes error -result {the record of 100000 samples is not a power of two long}

test spectrum-garbled "a sample that is not a number fails" -body {
    spectrum::sndr [lreplace [spectrum_test::noise 65536 2e-3 1] 1000 1000 0.1x] 1e6 200 1 2000
} -returnCodes error -result {sample 1000 is not a number: '0.1x'}

test spectrum-outside "a tone outside the band fails" -body {
    spectrum::sndr [spectrum_test::noise 65536 2e-3 1] 1e6 3000 1 2000
} -returnCodes error -result {the tone at 3000 Hz lies outside the band 1 to 2000 Hz}

test spectrum-band-reversed "a band whose low edge is not below its high edge fails" -body {
    spectrum::sndr [spectrum_test::noise 65536 2e-3 1] 1e6 200 2000 1
} -returnCodes error -match glob -result {the band 2000 to 1 Hz is empty*}

test spectrum-band-nyquist "a band reaching above half the sample rate fails" -body {
    spectrum::sndr [spectrum_test::noise 65536 2e-3 1] 1e6 200 1 600e3
} -returnCodes error -result {the band edge 600e3 Hz lies above half the sample rate}

test spectrum-near-dc "a tone whose lobe would reach the DC lobe fails" -body {
    spectrum::sndr [spectrum_test::noise 65536 2e-3 1] 1e6 50 1 2000
} -returnCodes error -match glob -result {the tone at 50 Hz lies within 12 bins of DC*}

test spectrum-absent "a record of noise alone fails rather than reading the noise as a tone" -body {
    spectrum::sndr [spectrum_test::noise 65536 2e-3 1] 1e6 200 1 2000
} -returnCodes error -result {no tone at 200 Hz stands above the noise}
