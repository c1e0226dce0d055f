# Runs every test file and ends with a count line
package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::testConstraint pdk [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory $::env(PDK_ROOT)/sky130A]}]

# Known misses are the rows of signoff/pending whose reason begins with "test miss:", keyed by the test's name.
# They run after the others and are reported without failing the run, but one that passes fails it, so that its
# row is removed.
set misses [dict create]
set handle [open [file join [tcltest::testsDirectory] .. signoff pending]]
foreach line [split [read $handle] \n] {
    if {[regexp {^([\w-]+)\s+test miss:\s*(.+)$} $line - key reason]} {
        dict set misses $key $reason
    }
}
close $handle

proc run_files {} {
    foreach file [lsort [glob -directory [tcltest::testsDirectory] *.test]] {
        uplevel #0 [list source $file]
    }
}

tcltest::configure -skip [dict keys $misses]
run_files
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)

set found 0
set now_passing 0
if {[dict size $misses]} {
    tcltest::configure -skip {} -match [dict keys $misses]
    foreach name {Total Passed Failed Skipped} {
        set tcltest::numTests($name) 0
    }
    run_files
    set found [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
    set now_passing $tcltest::numTests(Passed)
    puts "known misses: $tcltest::numTests(Failed) of [dict size $misses] failed as listed in signoff/pending"
}
puts "measure: $passed passed, $failed failed, [expr {$skipped - [dict size $misses]}] skipped"
if {$now_passing} {
    puts "measure: a known miss now passes, so its row must leave signoff/pending"
}
exit [expr {$failed > 0 || $passed == 0 || $now_passing > 0 || $found != [dict size $misses]}]
