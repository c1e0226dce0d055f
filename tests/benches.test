# Tests of the benches' post scripts on loop gains with known margins
package require tcltest
namespace import tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]

# Loop gain T = G / (jf (1 + jf/f2)) written as Tian's B = -T with a current ratio D far above T, so that
# (BD - 1) / (2 - B - D) gives T back. Crossing at fc with margin m degrees.
proc write_loop {path fc margin} {
    set pi [expr {acos(-1)}]
    set f2 [expr {$fc / tan((90.0 - $margin) * $pi / 180.0)}]
    set gain [expr {$fc * hypot(1.0, $fc / $f2)}]
    set handle [open $path w]
    puts $handle " frequency f b_re b_im d_re d_im"
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 20.0)}]
        # T = gain / (jf - f^2/f2)
        set den_re [expr {-$f * $f / $f2}]
        set den_im $f
        set mag2 [expr {$den_re * $den_re + $den_im * $den_im}]
        set t_re [expr {$gain * $den_re / $mag2}]
        set t_im [expr {-$gain * $den_im / $mag2}]
        puts $handle "$f $f [expr {-$t_re}] [expr {-$t_im}] 1e12 0"
    }
    close $handle
}

proc write_flat {path level} {
    set handle [open $path w]
    puts $handle " frequency f b_re b_im d_re d_im"
    for {set k 0} {$k <= 120} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 20.0)}]
        puts $handle "$f $f [expr {-$level}] 0 1e12 0"
    }
    close $handle
}

proc stb_case {op_cm cm_margin cm1_margin {x_level 0.03} {skip {}}} {
    set folder [tcltest::makeDirectory stb_case]
    file delete {*}[glob -nocomplain -directory $folder *]
    set handle [open [file join $folder run.log] w]
    puts $handle "op_cm_mv = $op_cm"
    puts $handle "op_dm_mv = 0.5"
    close $handle
    write_loop [file join $folder dm.data] 6e6 70
    write_loop [file join $folder cm.data] 2e6 $cm_margin
    write_loop [file join $folder cm1.data] 1e6 $cm1_margin
    write_flat [file join $folder xcm.data] $x_level
    foreach name $skip {
        file delete [file join $folder $name]
    }
    set ::env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $::root benches stb.tcl] 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test stb-margins "the differential margin and crossover come out as built" -body {
    set figures [stb_case -3 60 80]
    list [near [dict get $figures pm_deg] 70 0.5] [near [dict get $figures crossover_mhz] 6.0 0.1]
} -result {1 1}

test stb-worst-first "the common-mode figure is the output loop's margin when that is the lower" -body {
    near [dict get [stb_case -3 60 80] cm_pm_deg] 60 0.5
} -result 1

test stb-worst-second "and the first stage's when that is the lower" -body {
    near [dict get [stb_case -3 80 60] cm_pm_deg] 60 0.5
} -result 1

test stb-op "an output common mode 25 mV off VCM refuses the margins" -body {
    stb_case 25 60 80
} -returnCodes error -match glob -result {*not the settled one*}

test stb-x-loop "a loop through X's common mode of gain 1.2 refuses the first-stage margin" -body {
    stb_case -3 60 80 1.2
} -returnCodes error -match glob -result {*does not describe the circuit*}

test stb-missing "a missing loop file fails" -body {
    stb_case -3 60 80 0.03 cm1.data
} -returnCodes error -match glob -result {*no data file*cm1.data*}

tcltest::removeDirectory stb_case

# Open-loop gain G / ((1 + jf/p1)(1 + jf/p2)) from 10 Hz. With G = 1e4, p1 = 2 kHz and p2 = 30 MHz it crosses one
# near 17.3 MHz with a margin of 60 degrees.
proc ota_case {sign op_cm {skip {}}} {
    set folder [tcltest::makeDirectory ota_case]
    file delete {*}[glob -nocomplain -directory $folder *]
    set handle [open [file join $folder run.log] w]
    puts $handle "op_cm_mv = $op_cm"
    puts $handle "op_o1_cm_mv = -0.6"
    close $handle
    set handle [open [file join $folder ota.data] w]
    puts $handle " frequency f gain_re gain_im"
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10 * 10 ** ($k / 20.0)}]
        set a [expr {$f / 2e3}]
        set b [expr {$f / 30e6}]
        # 1 / ((1 + ja)(1 + jb)) = (1 - ab - j(a + b)) / |.|^2
        set den [expr {(1 + $a * $a) * (1 + $b * $b)}]
        set re [expr {$sign * 1e4 * (1 - $a * $b) / $den}]
        set im [expr {-$sign * 1e4 * ($a + $b) / $den}]
        puts $handle "$f $f $re $im"
    }
    close $handle
    foreach name $skip {
        file delete [file join $folder $name]
    }
    set ::env(SIGNOFF_DIR) $folder
    set figures {}
    foreach line [split [exec tclsh [file join $::root benches ota.tcl] 2>@1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test ota-figures "gain, unity-gain frequency and margin come out as built" -body {
    set figures [ota_case 1 -0.5]
    list [near [dict get $figures dc_gain_db] 80 0.1] [near [dict get $figures ugf_mhz] 17.32 0.2] \
        [near [dict get $figures pm_deg] 60 0.5]
} -result {1 1 1}

test ota-sign "an inverting gain fails" -body {
    ota_case -1 -0.5
} -returnCodes error -match glob -result {*not positive*}

test ota-op "an output common mode 25 mV off VCM refuses the figures" -body {
    ota_case 1 25
} -returnCodes error -match glob -result {*did not settle*}

test ota-missing "a missing gain file fails" -body {
    ota_case 1 -0.5 ota.data
} -returnCodes error -match glob -result {*no data file*ota.data*}

tcltest::removeDirectory ota_case

# Offset bench: held values y[n] = final + (start - final)(1 - a)^(n - 3) from cycle 3, with a of the filter's own
# capacitor array, and a glitch of 100 mV at the cycles listed, as the release of the pinned nodes leaves at a
# corner's own supply and temperature. The final value is the input offset times Cin/Cd.
proc offset_case {offset_mv fit_from {glitch {}} {skip {}}} {
    lappend ::auto_path [file join $::root measure]
    package require modisc_netlist
    set netlist [file join $::root circuits modisc_caparray.spice]
    set ratio [netlist::filter_ratio $netlist P [netlist::mim_edge_um typ]]
    set a [dict get $ratio a]
    set final [expr {$offset_mv * 1e-3 * [dict get $ratio gain]}]
    set folder [tcltest::makeDirectory offset_case]
    file delete {*}[glob -nocomplain -directory $folder *]
    set handle [open [file join $folder run.sp] w]
    puts $handle "offset case\n.param code=16\n.param stop=40u\n.param fit_from=$fit_from\n.end"
    close $handle
    set handle [open [file join $folder offset.data] w]
    puts $handle " time vdiff"
    for {set n 0} {$n < 40} {incr n} {
        set y [expr {$final + (0.02 - $final) * pow(1.0 - $a, max($n - 3, 0))}]
        if {$n in $glitch} {
            set y [expr {$y + 0.1}]
        }
        puts $handle "[expr {($n + 0.01) * 1e-6}] $y"
        puts $handle "[expr {($n + 0.99) * 1e-6}] $y"
    }
    close $handle
    foreach name $skip {
        file delete [file join $folder $name]
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_CAP) typ
    set figures {}
    foreach line [split [exec tclsh [file join $::root benches offset.tcl] 2>@1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test offset-known "a recursion towards +5 mV and towards -2 mV at the input reads back as built" -constraints pdk -body {
    list [near [dict get [offset_case 5 3] offset_mv] 5 1e-3] [near [dict get [offset_case -2 3] offset_mv] -2 1e-3]
} -result {1 1}

test offset-late-start "a glitch in cycles 3 and 4 is left out by a fit from cycle 6" -constraints pdk -body {
    near [dict get [offset_case 1.5 6 {3 4}] offset_mv] 1.5 1e-3
} -result 1

test offset-early-start "the same glitch fails a fit from cycle 3" -constraints pdk -body {
    offset_case 1.5 3 {3 4}
} -returnCodes error -match glob -result {*recursion fit leaves*}

test offset-fit-too-late "a fit start that leaves fewer than five cycles fails" -constraints pdk -body {
    offset_case 1.5 36
} -returnCodes error -match glob -result {*no five whole cycles*}

test offset-missing "a missing data file fails" -constraints pdk -body {
    offset_case 1.5 3 {} offset.data
} -returnCodes error -match glob -result {*offset.data*}

tcltest::removeDirectory offset_case
