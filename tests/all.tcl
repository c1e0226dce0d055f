# Runs every test file and ends with a count line
package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::testConstraint pdk [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory $::env(PDK_ROOT)/sky130A]}]
set passed 0
set failed 0
foreach file [lsort [glob -directory [tcltest::testsDirectory] *.test]] {
    source $file
}
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
tcltest::cleanupTests 1
puts "measure: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
