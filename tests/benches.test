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
