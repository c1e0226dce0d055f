# MODISC OTA layout from the PDK's device generators, written to build/layout/modisc_ota.mag
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/modisc_ota.tcl

file mkdir build/layout
file delete build/layout/modisc_ota.mag
cd build/layout

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200) / 200.0}}]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via2 and via3 stacked on a 0.5 um metal3 pad, which meets the metal3 minimum area
proc via23 {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# local interconnect to metal1 on a tap ring
proc tap {x y} {
    rect li [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
    identify $name
}

set ports {VIP VIM VOP VON O1A O1B CMC CML VBN VBPL VREF1 VDD VSS}
proc pin {name layer x y} {
    global ports
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# kit devices, one generator call for each size
set sizes {
    tail {nfet_01v8 2.18 1} sink {nfet_01v8 2.1 1} pair {nfet_01v8 10 2}
    load {pfet_01v8 17 2} repl {pfet_01v8 8.8 2} drv {pfet_01v8_lvt 9.4 1} rep2 {pfet_01v8_lvt 10 1}
}
foreach {kind size} $sizes {
    lassign $size type width length
    set cells($kind) [magic::gencell_makecell sky130::sky130_fd_pr__$type w $width l $length]
    set shape($kind) $size
}
# nulling resistors as in the schematic; their contacts sit 1 um past each end of the body
set rz_length 19
set rz [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $rz_length]
set cc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]

# The generators draw in the default units, so microns are set only after them.
load modisc_ota
snap internal
units microns

# Every net that leaves a row reaches a metal3 trunk at the side, or the cell edge where its port is. A side's
# trunks carry that side's nets, so the right ones mirror the left ones with VOP and O1A swapped for VON and O1B.
set swap {VOP VON O1A O1B}
set trunk_x {CMC 19.8 VBN 20.7 VSS 21.6 VDD 22.5 VREF1 23.4 O1A 24.3 VOP 25.2}
set edge 26
set reach [dict create TAIL 0]
dict for {net x} $trunk_x {
    dict lappend reach $net -$x
    dict lappend reach [string map $swap $net] $x
}
foreach {net side} {VIP -1 VIM 1 CML -1 VBPL -1} {
    dict set reach $net [expr {$side * $edge}]
}
set trunk_y [dict create]
set port_y [dict create]

# One row of devices on a pitch, centred on the axis. Each device is {kind name left right gate}, with its
# source/drain strips on the nets left and right. Its gate is top:NET or bottom:NET, through a via to a metal2
# track above or below, or bar:NET, a metal1 bar over the top contacts of its neighbours in the same group,
# joined to any strip of that net. Tracks are metal2 lines across the row at the offsets given; nets not named
# there share the local track. Each row ties its guard rings to the supply at both ends.
proc row {y devices tracks supply} {
    global cells shape reach trunk_y
    set pitch [expr {[lindex $shape([lindex $devices 0 0]) 2] + 1.6}]
    set top 0
    foreach device $devices {
        set top [expr {max($top, [lindex $shape([lindex $device 0]) 1] / 2.0)}]
    }
    set pmos [string match pfet* [lindex $shape([lindex $devices 0 0]) 0]]
    set pad [expr {$pmos ? 0.205 : 0.16}]
    set gate_track [expr {$top + ($pmos ? 0.36 : 0.32)}]
    set vias [dict create]
    set bar {}

    # Rings of unequal height would merge into contacts that are not rectangles, so a change of width leaves a
    # gap, bridged in local interconnect on the supply track.
    set xs {}
    set gaps {}
    set x 0
    set previous {}
    foreach device $devices {
        set kind [lindex $device 0]
        if {$previous ne "" && $shape($kind) ne $shape($previous)} {
            set x [expr {$x + 0.6}]
            lappend gaps [expr {$x - $pitch / 2 - 0.3}]
        }
        lappend xs $x
        set x [expr {$x + $pitch}]
        set previous $kind
    }
    set centre [expr {([lindex $xs end] + [lindex $xs 0]) / 2.0}]
    set xs [lmap x $xs {expr {$x - $centre}}]
    set ring [expr {[lindex $xs end] + $pitch / 2}]
    foreach x $gaps {
        set x [expr {$x - $centre}]
        rect li [expr {$x - 0.5}] [expr {$y + [dict get $tracks $supply] - 0.2}] [expr {$x + 0.5}] \
            [expr {$y + [dict get $tracks $supply] + 0.2}]
    }

    set k 0
    foreach device $devices {
        lassign $device kind name left right gate
        lassign $shape($kind) - width length
        set x [lindex $xs $k]
        incr k
        place $cells($kind) $name $x $y
        set strip [expr {$length / 2.0 + 0.145}]
        foreach net [list $left $right] side {-1 1} {
            set offset [expr {[dict exists $tracks $net] ? [dict get $tracks $net] : [dict get $tracks local]}]
            via1 [expr {$x + $side * $strip}] [expr {$y + $offset}]
            dict lappend vias $net,$offset [expr {$x + $side * $strip}]
        }
        lassign [split $gate :] access net
        set half [expr {$width / 2.0}]
        if {$access eq "bar"} {
            set from [expr {$x - $length / 2.0 + 0.02}]
            set to [expr {$x + $length / 2.0 - 0.02}]
            foreach strip_net [list $left $right] side {-1 1} {
                if {$strip_net eq $net} {
                    set at [expr {$x + $side * $strip}]
                    rect m1 [expr {$at - 0.115}] [expr {$y + $half - 0.2}] [expr {$at + 0.115}] \
                        [expr {$y + $half + $pad + 0.23}]
                    set from [expr {min($from, $at - 0.115)}]
                    set to [expr {max($to, $at + 0.115)}]
                }
            }
            if {[lindex $bar 0] eq $net && [lindex $bar 1] == $k - 1} {
                set from [lindex $bar 2]
            }
            set bar [list $net $k $to]
            rect m1 $from [expr {$y + $half + $pad}] $to [expr {$y + $half + $pad + 0.23}]
        } else {
            set sign [expr {$access eq "top" ? 1 : -1}]
            rect m1 [expr {$x - 0.145}] [expr {$y + $sign * ($half + $pad)}] [expr {$x + 0.145}] \
                [expr {$y + $sign * $gate_track}]
            via1 $x [expr {$y + $sign * $gate_track}]
            dict lappend vias $net,[expr {$sign * $gate_track}] $x
        }
    }

    # rings to the supply track at both ends
    foreach side {-1 1} {
        set x [expr {$side * ($ring + 0.25)}]
        tap $x [expr {$y + [dict get $tracks $supply]}]
        dict lappend vias $supply,[dict get $tracks $supply] $x
    }

    # tracks out to their trunks or ports
    dict for {key spots} $vias {
        lassign [split $key ,] net offset
        set ends $spots
        if {[dict exists $reach $net]} {
            set ends [concat $ends [dict get $reach $net]]
            foreach x [dict get $reach $net] {
                if {abs($x) >= $::edge} {
                    dict set ::port_y $net [expr {$y + $offset}]
                } else {
                    via2 $x [expr {$y + $offset}]
                    dict lappend trunk_y $x [expr {$y + $offset}]
                }
            }
        }
        set from [expr {[tcl::mathfunc::min {*}$ends] - 0.13}]
        set to [expr {[tcl::mathfunc::max {*}$ends] + 0.13}]
        rect m2 $from [expr {$y + $offset - 0.16}] $to [expr {$y + $offset + 0.16}]
    }
    return [list $ring [expr {$y - $top - ($pmos ? 0.915 : 0.87)}] [expr {$y + $top + ($pmos ? 0.915 : 0.87)}]]
}

# A left half's devices, and the right half that mirrors it with the names and side nets swapped
proc mirror {devices names {nets {}}} {
    set right {}
    foreach device [lreverse $devices] {
        lassign $device kind name left right_net gate
        set map [concat $nets $names]
        lappend right [list $kind [string map $names $name] [string map $map $right_net] \
            [string map $map $left] [string map $map $gate]]
    }
    concat $devices $right
}

# Floorplan in um, rows from the bottom: four rows of tail units with the second-stage sinks beside the first
# two, the input pair, the loads with the VBPL replica, two rows of drivers with the VREF1 replica between them,
# the nulling resistors, and the Miller caps.
set bias_tracks {VOP 0.55 VON 0.55 TAIL 0.55 local 0 VSS -0.55}
set tail_rows {0 {a b sinkp 1} 4.5 {c d sinkp 4} 9 {e f {} 0} 13.5 {g h {} 0}}
foreach {y spec} $tail_rows {
    lassign $spec stack twin sink first
    set devices {}
    if {$sink ne ""} {
        foreach k {0 1 2} {
            set nets [expr {$k % 2 ? {VSS VOP} : {VOP VSS}}]
            lappend devices [list sink xsinkp[expr {$first + $k}] {*}$nets top:CMC]
        }
    }
    set previous TAIL
    foreach k {1 2 3 4} {
        set next [expr {$k < 4 ? "tail_$stack$k" : "VSS"}]
        lappend devices [list tail xtail_$stack$k $previous $next bottom:VBN]
        set previous $next
    }
    row $y [mirror $devices [list sinkp sinkn tail_$stack tail_$twin] $swap] $bias_tracks VSS
}

# input pair common-centroid as D ABBA ABBA D, the dummies wholly on VSS
set pair {
    {pair xdummy_l VSS VSS bar:VSS}
    {pair xinp_1 O1A TAIL top:VIP}
    {pair xinm_1 TAIL O1B bottom:VIM}
    {pair xinm_2 O1B TAIL bottom:VIM}
    {pair xinp_2 TAIL O1A top:VIP}
    {pair xinp_3 O1A TAIL top:VIP}
    {pair xinm_3 TAIL O1B bottom:VIM}
    {pair xinm_4 O1B TAIL bottom:VIM}
    {pair xinp_4 TAIL O1A top:VIP}
    {pair xdummy_r VSS VSS bar:VSS}
}
row 22 $pair {O1A 2 O1B 1 TAIL -1 VSS -2 local 0} VSS

set loads {
    {repl xrepl_a2 VDD repl_a1 bar:VBPL}
    {repl xrepl_a1 repl_a1 VBPL bar:VBPL}
    {load xloada2 VDD loada_m top:CML}
    {load xloada1 loada_m O1A top:CML}
}
set load_tracks {VDD 2.4 O1A 1.2 O1B 1.2 VBPL 0 local -1.2}
set load_extent [row 38.7 [mirror $loads {repl_a repl_b loada loadb} $swap] $load_tracks VDD]

set drive_tracks {VDD 2.4 VOP 1.2 VON 1.2 VREF1 0 local -1.2}
foreach {y first stack twin} {54.4 1 a b 66.9 4 c d} {
    set devices {}
    foreach k {0 1 2} {
        set nets [expr {$k % 2 ? {VDD VOP} : {VOP VDD}}]
        lappend devices [list drv xdrvp[expr {$first + $k}] {*}$nets top:O1A]
    }
    lappend devices [list rep2 xrep2_${stack}2 VDD rep2_${stack}1 bar:VREF1] \
        [list rep2 xrep2_${stack}1 rep2_${stack}1 VREF1 bar:VREF1]
    set drive_extent [row $y [mirror $devices [list drvp drvn rep2_$stack rep2_$twin] $swap] $drive_tracks VDD]
}

# one well over the PMOS rows
set well [expr {max([lindex $load_extent 0], [lindex $drive_extent 0]) + 1.2}]
rect nwell -$well [expr {[lindex $load_extent 1] - 0.5}] $well [expr {[lindex $drive_extent 2] + 0.5}]

# Nulling resistors lie across the cell under the caps. O1A is at the outer end and ZA at the inner one, which rises
# in metal4 to the top plate. The guard ring reaches VSS from its top side.
set res_y [expr {[lindex $drive_extent 2] + 3}]
set cap_y [expr {$res_y + 14.5}]
foreach side {-1 1} name {xrzp xrzn} cap {xccp xccn} orient {h 0} {
    set half [expr {$rz_length / 2.0 + 1}]
    set xr [expr {$side * ($half + 2)}]
    place $rz $name $xr $res_y 90
    set outer [expr {$xr + $side * $half}]
    set inner [expr {$xr - $side * $half}]
    via1 $outer $res_y
    set trunk [expr {$side * [dict get $trunk_x O1A]}]
    rect m2 [expr {min($outer, $trunk) - 0.13}] [expr {$res_y - 0.16}] [expr {max($outer, $trunk) + 0.13}] \
        [expr {$res_y + 0.16}]
    via2 $trunk $res_y
    dict lappend trunk_y $trunk $res_y
    via1 $inner $res_y
    via23 $inner $res_y
    rect m4 [expr {$inner - 0.2}] [expr {$res_y - 0.2}] [expr {$inner + 0.2}] [expr {$cap_y - 8}]

    set guard [expr {$outer + $side * 0.5}]
    set vss [expr {$side * [dict get $trunk_x VSS]}]
    rect li [expr {$guard - 0.1}] [expr {$res_y + 0.7}] [expr {$guard + 0.1}] [expr {$res_y + 1.5}]
    tap $guard [expr {$res_y + 1.5}]
    rect m2 [expr {min($guard, $vss) - 0.13}] [expr {$res_y + 1.34}] [expr {max($guard, $vss) + 0.13}] \
        [expr {$res_y + 1.66}]
    via2 $vss [expr {$res_y + 1.5}]
    dict lappend trunk_y $vss [expr {$res_y + 1.5}]

    # Miller cap, its bottom plate met by the output trunk from below
    place $cc $cap [expr {$side * 13.5}] $cap_y $orient
    dict lappend trunk_y [expr {$side * [dict get $trunk_x VOP]}] [expr {$cap_y - 10.5}]
}

# trunks, with ports at their lower ends
dict for {x ys} $trunk_y {
    set low [tcl::mathfunc::min {*}$ys]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    dict for {net at} $trunk_x {
        if {$x == -$at || ($x == $at && $net in {VOP O1A})} {
            pin [expr {$x < 0 ? $net : [string map $swap $net]}] m3 $x $low
        }
    }
}
foreach net {VIP VIM CML VBPL} {
    pin $net m2 [dict get $reach $net] [dict get $port_y $net]
}

select top cell
puts "modisc_ota bounding box [box values] um"
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
quit -noprompt
