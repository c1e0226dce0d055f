# MODISC CMFB layout from the PDK's device generators, written to build/layout/modisc_cmfb.mag
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/modisc_cmfb.tcl

file mkdir build/layout
file delete build/layout/modisc_cmfb.mag
cd build/layout

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via2 and via3 stacked on a 0.5 um metal3 pad, which meets the metal3 minimum area
proc via23 {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# a gate contact's metal1, 0.29 um wide, from row + from to row + to
proc gate_strip {x row from to} {
    rect m1 [expr {$x - 0.145}] [expr {$row + $from}] [expr {$x + 0.145}] [expr {$row + $to}]
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
}

# ports numbered in the schematic's order
set ports {OUTP OUTN CMC VCM VBN O1A O1B CML VREF1 VBPL P1 P1B P2 P2B VDD VSS}
proc pin {name layer x y} {
    global ports
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# kit devices
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15]
set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.15]
foreach size {4 5 7} {
    set mim($size) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
}

# The generators draw in the default units, so microns are set only after them.
load modisc_cmfb
snap internal
units microns

# Floorplan in um. Each loop takes a half of eight switch columns, its P side mirrored onto its N side. Rows from
# the bottom are the P1 bus, NMOS, the P2 and P2B buses, PMOS, the P1B bus, the bridges between columns, the two
# reference buses, the refresh caps and the sense caps.
set pitch 2.4
set left 1.6
set right [expr {$left + 16 * $pitch}]
set nmos_row 2.0
set pmos_row 5.4
set bridge_row 7.1
set top_ref_bus [expr {$bridge_row + 1.0}]
set bottom_ref_bus [expr {$bridge_row + 1.8}]

# Every other metal3 must stay 1.34 um from a cap's MIM layer, which sets the space above the buses.
set refresh_row [expr {$bottom_ref_bus + 1.7}]

# One loop. Columns hold the instance suffix of each gate and the nets at its left and right source/drain.
# Nets are the P output, the bottom-plate and top-plate references, the sense node and the N output.
proc loop {x0 columns nets caps refresh sense} {
    global nfet pfet mim pitch nmos_row pmos_row bridge_row refresh_row top_ref_bus bottom_ref_bus
    lassign $nets outp ref_bottom ref_top sense_top outn
    lassign $caps sense_p sense_n refresh_p refresh_n
    lassign $refresh rsize rx
    lassign $sense ssize sx
    set sense_row [expr {$refresh_row + $rsize + 1.6}]
    set tab [expr {$sense_row - 0.9}]
    set ends [dict create $ref_bottom $bottom_ref_bus $ref_top $top_ref_bus $outp $tab $outn $tab]

    # switches
    set k 0
    foreach {suffix left_net right_net} $columns {
        set xc [expr {$x0 + $pitch * ($k + 0.5)}]
        incr k
        place $nfet xn$suffix $xc $nmos_row
        place $pfet xp$suffix $xc $pmos_row
        foreach side {-1 1} {
            set x [expr {$xc + 0.22 * $side}]
            via1 $x $nmos_row
            via1 $x $pmos_row
            set net [expr {$side < 0 ? $left_net : $right_net}]
            if {[dict exists $ends $net]} {
                set end [dict get $ends $net]
                rect m2 [expr {$x - 0.13}] [expr {$nmos_row - 0.16}] [expr {$x + 0.13}] $end
                via2 $x $end
            } else {
                rect m2 [expr {$x - 0.13}] [expr {$nmos_row - 0.16}] [expr {$x + 0.13}] [expr {$bridge_row + 0.3}]
            }
        }

        # Gates reach their bus from the contact on the bus side. The other contact stays, lengthened to the
        # metal1 minimum area.
        set outward [expr {[string index $suffix end] eq "1" ? -1 : 1}]
        gate_strip $xc $nmos_row [expr {0.37 * $outward}] [expr {1.2 * $outward}]
        gate_strip $xc $nmos_row [expr {-0.37 * $outward}] [expr {-0.67 * $outward}]
        gate_strip $xc $pmos_row [expr {-0.415 * $outward}] [expr {-1.2 * $outward}]
        gate_strip $xc $pmos_row [expr {0.415 * $outward}] [expr {0.715 * $outward}]
    }

    # bridges between the columns that share a node
    foreach k {1 3 4 5 7} {
        set xm [expr {$x0 + $pitch * $k}]
        set reach [expr {$pitch / 2 - 0.09}]
        rect m2 [expr {$xm - $reach}] $bridge_row [expr {$xm + $reach}] [expr {$bridge_row + 0.3}]
    }

    # reference buses
    set half [expr {$x0 + 4 * $pitch}]
    foreach {net y k} [list $ref_top $top_ref_bus 2.5 $ref_bottom $bottom_ref_bus 1.5] {
        set from [expr {$x0 + $pitch * $k - 0.25}]
        set to [expr {$x0 + $pitch * (8 - $k) + 0.25}]
        rect m3 $from [expr {$y - 0.2}] $to [expr {$y + 0.2}]
        pin $net m3 [expr {$x0 + $pitch * $k}] $y
    }

    # refresh caps, bottom plates through metal3 tabs, top plates by metal4 risers
    place $mim($rsize) $refresh_p [expr {$x0 + $rx}] [expr {$refresh_row + $rsize / 2.0}] h
    place $mim($rsize) $refresh_n [expr {2 * $half - $x0 - $rx}] [expr {$refresh_row + $rsize / 2.0}]
    foreach k {1 7} {
        set xm [expr {$x0 + $pitch * $k}]
        rect m2 [expr {$xm - 0.15}] $bridge_row [expr {$xm + 0.15}] [expr {$refresh_row - 0.9}]
        rect m3 [expr {$xm - 0.25}] [expr {$refresh_row - 1.1}] [expr {$xm + 0.25}] [expr {$refresh_row - 0.2}]
        via2 $xm [expr {$refresh_row - 0.9}]
    }
    foreach k {3 5} {
        set xm [expr {$x0 + $pitch * $k}]
        via23 $xm [expr {$bridge_row + 0.15}]
        rect m4 [expr {$xm - 0.2}] [expr {$bridge_row - 0.05}] [expr {$xm + 0.2}] [expr {$refresh_row + 0.5}]
    }

    # sense caps, top plates joined over the centre
    place $mim($ssize) $sense_p [expr {$x0 + $sx}] [expr {$sense_row + $ssize / 2.0}] h
    place $mim($ssize) $sense_n [expr {2 * $half - $x0 - $sx}] [expr {$sense_row + $ssize / 2.0}]
    foreach x [list [expr {$x0 + 0.98}] [expr {2 * $half - $x0 - 0.98}]] net [list $outp $outn] {
        rect m3 [expr {$x - 0.25}] [expr {$tab - 0.2}] [expr {$x + 0.25}] [expr {$sense_row - 0.2}]
        pin $net m3 $x $tab
    }
    via23 $half [expr {$bridge_row + 0.15}]
    rect m4 [expr {$half - 0.2}] [expr {$bridge_row - 0.05}] [expr {$half + 0.2}] [expr {$sense_row + 0.8}]
    set plate [expr {$x0 + $sx + $ssize / 2.0 + 0.435}]
    rect m4 $plate [expr {$sense_row + 0.3}] [expr {2 * $half - $plate}] [expr {$sense_row + 0.8}]
    pin $sense_top m4 $half [expr {$sense_row + 0.55}]
}

loop $left {
    rbp2 OUTP RBP  rbp1 RBP VCM  rtp1 VBN RTP  rtp2 RTP CMC
    rtn2 CMC RTN  rtn1 RTN VBN  rbn1 VCM RBN  rbn2 RBN OUTN
} {OUTP VCM VBN CMC OUTN} {xcsp xcsn xcrp xcrn} {5 5.5} {7 4.6}

loop [expr {$left + 8 * $pitch}] {
    lba2 O1A LBA  lba1 LBA VREF1  lta1 VBPL LTA  lta2 LTA CML
    ltb2 CML LTB  ltb1 LTB VBPL  lbb1 VREF1 LBB  lbb2 LBB O1B
} {O1A VREF1 VBPL CML O1B} {xcsa xcsb xcra xcrb} {4 5.0} {5 4.05}

# gate buses
set gate_buses [list P1 [expr {$nmos_row - 1.35}] P2 [expr {$nmos_row + 1.35}] \
    P2B [expr {$pmos_row - 1.35}] P1B [expr {$pmos_row + 1.35}]]
foreach {net y} $gate_buses {
    rect m1 0 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    pin $net m1 0.3 $y
}

# tap rings joined in local interconnect, one metal1 pad for each supply
set first [expr {$left + $pitch / 2}]
set last [expr {$right - $pitch / 2}]
rect li [expr {$first - 0.875}] [expr {$nmos_row - 1.08}] [expr {$last + 0.875}] [expr {$nmos_row - 0.91}]
rect li [expr {$first - 0.875}] [expr {$pmos_row + 0.955}] [expr {$last + 0.875}] [expr {$pmos_row + 1.125}]
rect nwell [expr {$first - 1.055}] [expr {$pmos_row - 1.305}] [expr {$last + 1.055}] [expr {$pmos_row + 1.305}]
foreach {net y} [list VSS $nmos_row VDD $pmos_row] {
    rect li [expr {$left - 0.9}] [expr {$y - 0.2}] [expr {$first - 0.75}] [expr {$y + 0.2}]
    rect m1 [expr {$left - 0.745}] [expr {$y - 0.2}] [expr {$left - 0.455}] [expr {$y + 0.2}]
    rect mcon [expr {$left - 0.685}] [expr {$y - 0.085}] [expr {$left - 0.515}] [expr {$y + 0.085}]
    pin $net m1 [expr {$left - 0.6}] $y
}

select top cell
puts "modisc_cmfb bounding box [box values] um"
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
quit -noprompt
