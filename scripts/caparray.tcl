#!/usr/bin/env tclsh
# Types out circuits/modisc_caparray.spice: every filter capacitor as identical cap_mim_m3_1 units.

# Default split and unit, the chosen point of the split sweep (scripts/split_sweep.tcl; doc/datasheet.rst, "Split
# and unit"): Cin = Cd = 4, Ckeep 1, Cdump 7 and Cint 40 units of 8 um, 14.9 pF. Of the points that kept the full
# noise estimate within 150 uVrms and the phase-1 step within 0.1% at every corner on schematics, and that the array
# script draws, it is the least noisy at 15.9 pF or less; the one with less capacitance, the same split of 7 um
# units, left phase 1 0.123% short at ss_cold on the extracted blocks. The sweep types out other points with
#   tclsh scripts/caparray.tcl ?-split CIN/CKEEP/CDUMP/CINT? ?-unit UM? ?-out PATH?
# Cd always equals Cin, for unity passband gain.
set split {4 1 7 40}
set unit_um 8
set out_path [file join [file dirname [info script]] .. circuits modisc_caparray.spice]
foreach {option value} $argv {
    switch -- $option {
        -split { set split [split $value /] }
        -unit { set unit_um $value }
        -out { set out_path $value }
        default { error "usage: tclsh scripts/caparray.tcl ?-split CIN/CKEEP/CDUMP/CINT? ?-unit UM? ?-out PATH?" }
    }
}
if {[llength $argv] % 2 || [llength $split] != 4 || ![string is double -strict $unit_um] || $unit_um <= 0} {
    error "usage: tclsh scripts/caparray.tcl ?-split CIN/CKEEP/CDUMP/CINT? ?-unit UM? ?-out PATH?"
}
foreach count $split {
    if {![string is integer -strict $count] || $count < 1} {
        error "the split $split holds a count that is not a positive integer"
    }
}
lassign $split cin_units ckeep_units cdump_units cint_units
# kit's typical MIM: 2 fF/um2 over the drawn size plus 0.15 um of edge
set unit_ff [format %.0f [expr {2.0 * ($unit_um + 0.15) ** 2}]]
set halves {P N}

# role, top-plate node, bottom-plate node, units
# Nothing ties X to VCM, because every femtofarad on X adds sampled OTA noise. The clock generator holds X, S and
# Y on VCM until the bias is up instead.
set roles [list \
    cin   S A $cin_units \
    cd    S B $cin_units \
    ckeep X K $ckeep_units \
    cdump S D $cdump_units \
    cint  Y OUT $cint_units]

proc node_name {node half} {
    expr {$node eq "VCM" ? $node : "$node$half"}
}

set out [open $out_path w]
puts $out "* Filter capacitors of both halves, typed out by scripts/caparray.tcl (split [join $split /], $unit_um um unit)"
puts $out ""
set ports {}
foreach half $halves {
    foreach node {S X Y A B K D OUT} {
        lappend ports $node$half
    }
}
lappend ports VCM
puts $out ".subckt modisc_caparray [join $ports]"
puts $out "* Units of about $unit_ff fF ($unit_um um square) so that every ratio is a count and the cap corner's edge shift cancels."
puts $out "* The bottom plate goes to the driven side of each capacitor, so its substrate capacitance loads a low-impedance node."
puts $out "* VCM carries only the layout's dummy units."
foreach half $halves {
    foreach {role top bottom count} $roles {
        puts $out ""
        puts $out "* $role $half, $count units"
        for {set index 1} {$index <= $count} {incr index} {
            puts $out "x${role}_[string tolower $half]$index [node_name $top $half] [node_name $bottom $half] sky130_fd_pr__cap_mim_m3_1 w=$unit_um l=$unit_um"
        }
    }
}
puts $out ".ends modisc_caparray"
close $out
