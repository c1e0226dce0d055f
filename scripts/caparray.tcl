#!/usr/bin/env tclsh
# Types out circuits/modisc_caparray.spice: every filter capacitor as identical cap_mim_m3_1 units.

# 11 um square, about 249 fF, the smallest unit that keeps the noise estimate within 160 uVrms at every corner
# (151 uVrms at ff_hot, against 164 uVrms with 10 um units).
set unit_um 11
# kit's typical MIM: 2 fF/um2 over the drawn size plus 0.15 um of edge
set unit_ff [format %.0f [expr {2.0 * ($unit_um + 0.15) ** 2}]]
set halves {P N}

# role, top-plate node, bottom-plate node, units
# Nothing ties X to VCM, because every femtofarad on X adds sampled OTA noise. The clock generator holds X, S and
# Y on VCM until the bias is up instead.
set roles {
    cin   S A 2
    cd    S B 2
    ckeep X K 1
    cdump S D 7
    cint  Y OUT 20
}

proc node_name {node half} {
    expr {$node eq "VCM" ? $node : "$node$half"}
}

set out [open [file join [file dirname [info script]] .. circuits modisc_caparray.spice] w]
puts $out "* Filter capacitors of both halves, typed out by scripts/caparray.tcl"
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
