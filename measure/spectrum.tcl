# SNDR, SNR and THD of a tone in a band, from a long record sampled once a clock
package require Tcl 8.6
package require math::fourier
package provide modisc_spectrum 1.0

namespace eval spectrum {
    # 5-term Blackman-Harris, sidelobes near -125 dB
    variable terms {0.3232153788877343 0.4714921439576260 0.1755341299601972 0.0284969901061499 0.0012613570882927}

    # Each tone and harmonic is summed over 5 bins either side of its nearest bin. The transform of a
    # 5-term cosine window is zero from 5 bins out, so these 11 bins hold its whole main lobe wherever the
    # tone falls between bins, and the DC lobe is bins 0 to 5 for the same reason.
    variable lobe 5

    variable shortest 65536
}

proc spectrum::sndr {samples sample_rate tone_hz band_low band_high} {
    variable lobe
    variable shortest

    # Arguments
    foreach {name value} [list "sample rate" $sample_rate tone $tone_hz "band low edge" $band_low "band high edge" $band_high] {
        if {![string is double -strict $value] || $value != $value} {
            error "the $name '$value' is not a number"
        }
    }
    if {$sample_rate <= 0.0} {
        error "the sample rate $sample_rate is not positive"
    }
    if {$band_low < 0.0 || $band_low >= $band_high} {
        error "the band $band_low to $band_high Hz is empty or starts below zero"
    }
    if {$band_high > $sample_rate / 2.0} {
        error "the band edge $band_high Hz lies above half the sample rate"
    }
    if {$tone_hz < $band_low || $tone_hz > $band_high} {
        error "the tone at $tone_hz Hz lies outside the band $band_low to $band_high Hz"
    }
    set count [llength $samples]
    if {$count < $shortest} {
        error "the spectrum needs at least $shortest samples, not $count"
    }
    if {$count & ($count - 1)} {
        error "the record of $count samples is not a power of two long"
    }
    set index 0
    foreach value $samples {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "sample $index is not a number: '$value'"
        }
        incr index
    }

    # Bins
    set width [expr {double($sample_rate) / $count}]
    set half [expr {$count / 2}]
    set tone_bin [expr {round($tone_hz / $width)}]
    if {$tone_bin < 2 * $lobe + 2} {
        error "the tone at $tone_hz Hz lies within [expr {2 * $lobe + 2}] bins of DC, too close for a record of $count samples"
    }
    set first [expr {max(int(ceil($band_low / $width)), $lobe + 1)}]
    set last [expr {int(floor($band_high / $width))}]

    # Components
    set components [list 1 $tone_bin]
    for {set order 2} {$order * $tone_hz <= $band_high} {incr order} {
        lappend components $order [expr {round($order * $tone_hz / $width)}]
    }
    set top $last
    set claimed [dict create]
    foreach {order centre} $components {
        for {set bin [expr {$centre - $lobe}]} {$bin <= min($centre + $lobe, $half)} {incr bin} {
            dict set claimed $bin $order
        }
        set top [expr {max($top, min($centre + $lobe, $half))}]
    }

    set power [power_spectrum $samples $top]

    # Noise
    set noise_sum 0.0
    set noise_bins 0
    for {set bin $first} {$bin <= $last} {incr bin} {
        if {![dict exists $claimed $bin]} {
            set noise_sum [expr {$noise_sum + [lindex $power $bin]}]
            incr noise_bins
        }
    }
    if {!$noise_bins} {
        error "the tone and its harmonics cover the whole band, so no bin is left for the noise"
    }
    set floor [expr {$noise_sum / $noise_bins}]

    # The noise under the tone and harmonic lobes is filled in at the mean of the free band bins, so SNR
    # does not depend on how many harmonics fall in the band. Bins below band_low and in the DC lobe are
    # left out, and the noise is not scaled up for them.
    set noise [expr {$floor * ($last - $first + 1)}]

    # Tone and harmonics, less the noise in their lobes
    set lobe_power [dict create]
    set lobe_bins [dict create]
    foreach {order centre} $components {
        dict set lobe_power $order 0.0
        dict set lobe_bins $order 0
    }
    dict for {bin order} $claimed {
        dict incr lobe_bins $order
        dict set lobe_power $order [expr {[dict get $lobe_power $order] + [lindex $power $bin]}]
    }
    set tone_lobe [dict get $lobe_power 1]
    set tone_noise [expr {$floor * [dict get $lobe_bins 1]}]

    # Noise alone over one lobe often reaches twice its mean, so a tone must stand ten times above it.
    if {$tone_lobe <= 10.0 * $tone_noise} {
        error "no tone at $tone_hz Hz stands above the noise"
    }
    set tone [expr {$tone_lobe - $tone_noise}]

    set harmonic 0.0
    set harmonics [dict create]
    foreach {order centre} [lrange $components 2 end] {
        set share [expr {[dict get $lobe_power $order] - $floor * [dict get $lobe_bins $order]}]
        set harmonic [expr {$harmonic + $share}]
        dict set harmonics $order [expr {sqrt(max($share, 0.0))}]
    }
    set harmonic [expr {max($harmonic, 0.0)}]

    dict create \
        sndr_db [expr {10.0 * log10($tone / ($noise + $harmonic))}] \
        snr_db [expr {10.0 * log10($tone / $noise)}] \
        thd_db [expr {10.0 * log10($harmonic / $tone)}] \
        tone_rms [expr {sqrt($tone)}] \
        noise_rms [expr {sqrt($noise)}] \
        harmonic_rms [expr {sqrt($harmonic)}] \
        harmonics $harmonics \
        bins $width \
        tone_bin $tone_bin \
        noise_bins $noise_bins
}

# One-sided power of each bin from 0 to top, for the mean-free, windowed record. Bins are scaled by the
# window's power sum rather than its coherent gain, so a lobe sum reads a tone's mean square and a bin sum
# reads noise power with no further noise-bandwidth factor (2.2 bins for this window).
proc spectrum::power_spectrum {samples top} {
    set count [llength $samples]
    set half [expr {$count / 2}]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    lassign [window $count] window power_sum

    # Even samples as real parts and odd ones as imaginary parts, so one FFT of half the length serves
    set pairs {}
    foreach {even odd} $samples {even_weight odd_weight} $window {
        lappend pairs [list [expr {($even - $mean) * $even_weight}] [expr {($odd - $mean) * $odd_weight}]]
    }
    set folded [math::fourier::dft $pairs]

    # Unfold
    set scale [expr {2.0 / ($count * $power_sum)}]
    set step [expr {2.0 * acos(-1.0) / $count}]
    set result {}
    for {set bin 0} {$bin <= $top} {incr bin} {
        lassign [lindex $folded [expr {$bin % $half}]] a_re a_im
        lassign [lindex $folded [expr {($half - $bin) % $half}]] b_re b_im
        set even_re [expr {($a_re + $b_re) / 2.0}]
        set even_im [expr {($a_im - $b_im) / 2.0}]
        set odd_re [expr {($a_im + $b_im) / 2.0}]
        set odd_im [expr {($b_re - $a_re) / 2.0}]
        set c [expr {cos($step * $bin)}]
        set s [expr {-sin($step * $bin)}]
        set re [expr {$even_re + $odd_re * $c - $odd_im * $s}]
        set im [expr {$even_im + $odd_re * $s + $odd_im * $c}]
        lappend result [expr {$scale * ($re * $re + $im * $im)}]
    }
    return $result
}

# Periodic window of the given length and the sum of its squares
proc spectrum::window {count} {
    variable terms
    lassign $terms a0 a1 a2 a3 a4
    set step [expr {2.0 * acos(-1.0) / $count}]
    set values {}
    set power_sum 0.0
    for {set n 0} {$n < $count} {incr n} {
        set c1 [expr {cos($step * $n)}]
        set c2 [expr {2.0 * $c1 * $c1 - 1.0}]
        set c3 [expr {2.0 * $c1 * $c2 - $c1}]
        set c4 [expr {2.0 * $c2 * $c2 - 1.0}]
        set value [expr {$a0 - $a1 * $c1 + $a2 * $c2 - $a3 * $c3 + $a4 * $c4}]
        lappend values $value
        set power_sum [expr {$power_sum + $value * $value}]
    }
    list $values $power_sum
}
