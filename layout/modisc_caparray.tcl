# MODISC filter capacitor array from the PDK's MIM generator, written to build/layout/modisc_caparray.mag
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/modisc_caparray.tcl

lappend auto_path [file join [pwd] measure]
package require modisc_netlist
set schematic [file normalize circuits/modisc_caparray.spice]
file mkdir build/layout
file delete build/layout/modisc_caparray.mag
cd build/layout

# units, roles and ports from the schematic
set ports {}
set roles [dict create]
set sizes {}
foreach card [netlist::cards $schematic] {
    set words [regexp -all -inline {\S+} $card]
    if {[string equal -nocase [lindex $words 0] .subckt]} {
        set ports [lrange $words 2 end]
    }
    if {![regexp -nocase {^x(\w+)_([pn])\d+$} [lindex $words 0] - role half]} {
        continue
    }
    set half [string toupper $half]
    lassign $words - top bottom model
    if {$model ne "sky130_fd_pr__cap_mim_m3_1" || ![regexp {\mw=(\S+)} $card - width]
            || ![regexp {\ml=(\S+)} $card - length]} {
        error "$card: not a cap_mim_m3_1 unit with w and l"
    }
    lappend sizes "$width $length"
    foreach net [list $top $bottom] {
        if {[string index $net end] ne $half} {
            error "$card: $net is not on the $half half"
        }
    }
    dict set roles $role [list [string range $top 0 end-1] [string range $bottom 0 end-1]]
    incr units($role,$half)
}
if {[llength [lsort -unique $sizes]] != 1} {
    error "$schematic holds no units, or units of different sizes: [lsort -unique $sizes]"
}
lassign [lindex $sizes 0] width length

# Placement order: X's role, then roles clear of Y and OUT with the largest first, then those on Y or OUT. X's unit
# thus has Cdump units for neighbours.
set guarded {Y OUT}
set order {}
set total 0
dict for {role nodes} $roles {
    if {$units($role,P) != $units($role,N)} {
        error "$role has $units($role,P) units in P and $units($role,N) in N"
    }
    incr total [expr {2 * $units($role,P)}]
    set rank 1
    foreach node $guarded {
        if {$node in $nodes} {
            set rank 2
        }
    }
    if {[lindex $nodes 0] eq "X"} {
        set rank 0
        if {$units($role,P) != 1} {
            error "the array wants exactly one unit a half on X"
        }
    }
    lappend order [list $role [expr {$rank * 100000 - $units($role,P)}]]
}
set order [lmap entry [lsort -integer -index 1 $order] {lindex $entry 0}]

# Columns come in multiples of four, so the halves can take them as P N N P.
set best {}
for {set columns 4} {$columns <= $total} {incr columns 4} {
    if {$total % $columns == 0} {
        set rows [expr {$total / $columns}]
        if {$best eq {} || abs($columns - $rows) < abs([lindex $best 0] - [lindex $best 1])} {
            set best [list $columns $rows]
        }
    }
}
if {$best eq {}} {
    error "$total units fill no array with a multiple of four columns"
}
lassign $best columns rows
set left_columns [dict create P {} N {}]
for {set column 0} {$column < $columns / 2} {incr column} {
    dict lappend left_columns [expr {$column % 4 in {0 3} ? "P" : "N"}] $column
}

# Each unit in the left half has its twin at the point reflection, so every pair is centred. Odd units pair up
# across roles. X's unit sits in the top row, where its wire leaves the array at once, and its twin is the odd
# Cdump unit, so Ckeep + Cdump stays centred while Ckeep alone and Cdump are off centre.
foreach half {P N} {
    set odd {}
    set entries {}
    foreach role $order {
        set count $units($role,$half)
        if {$count % 2} {
            lappend odd $role
        }
        for {set k 0} {$k < $count / 2} {incr k} {
            lappend entries [list $role $role]
        }
    }
    if {[llength $odd] % 2} {
        error "an odd number of units in $half"
    }
    set pairs {}
    foreach {first second} $odd {
        lappend pairs [list $first $second]
    }
    set entries [concat $pairs $entries]
    if {[llength $entries] != $rows * [llength [dict get $left_columns $half]]} {
        error "$half does not fill its columns"
    }
    set k 0
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        foreach column [dict get $left_columns $half] {
            lassign [lindex $entries $k] here twin
            incr k
            dict set cells $column,$row [list $half $here]
            dict set cells [expr {$columns - 1 - $column}],[expr {$rows - 1 - $row}] [list $half $twin]
        }
    }
}

proc node {role side} {
    global roles
    lindex [dict get $roles $role] [expr {$side eq "bottom"}]
}

# tops and bottoms of each column as bands of rows; every net's band must be unbroken
proc bands {column side} {
    global cells rows roles
    set found [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        lassign [dict get $cells $column,$row] half role
        if {[node $role $side] ne "X"} {
            dict lappend found [node $role $side]$half $row
        }
    }
    set sorted {}
    dict for {net list} $found {
        if {[lindex $list end] - [lindex $list 0] + 1 != [llength $list]} {
            error "$net is broken in column $column"
        }
        lappend sorted [list $net [lindex $list end]]
    }
    lsort -integer -index 1 $sorted
}

# kit unit, and its outline, top plate and bottom-plate strip
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
load $mim
snap internal
units microns
proc extent {layer} {
    box values -100 -100 100 100
    select clear
    select area $layer
    select bbox
}
lassign [extent m3] plate_left plate_bottom plate_right plate_top
lassign [extent mimcc] top_left - top_right -
lassign [extent via3] strip_left - strip_right -
set top_centre [expr {($top_left + $top_right) / 2}]
set top_inside [expr {$top_left + 0.3}]
set strip_centre [expr {($strip_left + $strip_right) / 2}]
select clear
load modisc_caparray

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200) / 200.0}}]
    paint $layer
}

proc via3 {x y} {
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x y} {
    global ports
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# Channels between columns hold metal4 tracks: bottom plates of the column on the left nearest it, a VCM shield,
# then top plates of the column on the right. A band lower in its column takes a track nearer the units, so no
# stub crosses another net's track. Coupling from S to Y bypasses the split (38 fF of it moved the time constant
# by 8%), so a VCM track separates each pair of top-plate tracks and a VCM line the rows where they meet.
set wire 0.5
set space 0.5
set margin 0.6
set slots [list 0 0]
for {set column 0} {$column < $columns} {incr column} {
    set slots [list [expr {max([lindex $slots 0], [llength [bands $column bottom]])}] \
        [expr {max([lindex $slots 1], 2 * [llength [bands $column top]] - 1)}]]
}
set channel [expr {2 * $margin + ([lindex $slots 0] + [lindex $slots 1] + 1) * ($wire + $space) - $space}]
set edge [expr {2 * $margin + $wire}]
set pitch_x [expr {$plate_right - $plate_left + $channel}]
# the generator's own row spacing, which keeps every MIM 1.34 um from the next unit's metal3
set pitch_y [expr {$plate_top - $plate_bottom + 1.2}]

# cell (c, r) for c from -1 to columns and r from -1 to rows, the outer ring being dummies
proc unit_x {column} { global pitch_x; expr {$column * $pitch_x} }
proc unit_y {row} { global pitch_y; expr {$row * $pitch_y} }
proc slot_x {channel side index} {
    global plate_left plate_right margin wire space slots columns edge
    if {$channel < 0} {
        return [expr {[unit_x -1] + $plate_left - $edge / 2}]
    }
    set from [expr {[unit_x [expr {$channel - 1}]] + $plate_right}]
    if {$channel > $columns} {
        return [expr {$from + $edge / 2}]
    }
    set to [expr {[unit_x $channel] + $plate_left}]
    switch $side {
        left { expr {$from + $margin + $wire / 2 + $index * ($wire + $space)} }
        shield { expr {$from + $margin + $wire / 2 + [lindex $slots 0] * ($wire + $space)} }
        right { expr {$to - $margin - $wire / 2 - $index * ($wire + $space)} }
    }
}

# Collectors under the array, VCM nearest it. S and Y hold charge, so VCM lines separate their collectors from
# each other and from those of the driven bottom plates. X needs none, because each half has one X unit.
foreach side {top bottom} {
    set plates($side) {}
    foreach role $order {
        if {[node $role $side] ni [concat X $plates($side)]} {
            lappend plates($side) [node $role $side]
        }
    }
}
set collectors VCM
foreach net [concat [lmap node $plates(top) {string cat $node P}] \
        [lmap node [lreverse $plates(top)] {string cat $node N}]] {
    set last [lindex $collectors end]
    if {$last ne "VCM" && [string range $last 0 end-1] ne [string range $net 0 end-1]} {
        lappend collectors VCM
    }
    lappend collectors $net
}
lappend collectors VCM {*}[lmap node $plates(bottom) {string cat $node P}] \
    {*}[lreverse [lmap node $plates(bottom) {string cat $node N}]]
set collector_top [expr {[unit_y -1] + $plate_bottom - 1.6}]
proc collector_y {index} {
    global collector_top
    expr {$collector_top - 0.3 - $index * 1.2}
}
set reach [dict create]
proc drop {net x from} {
    global reach collectors
    set index [lsearch -exact $collectors $net]
    if {$index < 0} {
        error "no collector for $net"
    }
    set y [collector_y $index]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] $from
    via3 $x $y
    dict lappend reach $net $x
}

# units
for {set column -1} {$column <= $columns} {incr column} {
    for {set row -1} {$row <= $rows} {incr row} {
        set x [unit_x $column]
        set y [unit_y $row]
        box values 0 0 0 0
        getcell $mim child 0 0 parent $x $y
        if {[dict exists $cells $column,$row]} {
            lassign [dict get $cells $column,$row] half role
            identify x${role}_[string tolower $half]_$column.$row
        } else {
            identify xdummy_$column.$row
        }
    }
}

# top plates to the channel on their left, bottom strips to the channel on their right, X up through metal5
for {set column 0} {$column < $columns} {incr column} {
    foreach side {top bottom} {
        set index 0
        set bands [bands $column $side]
        foreach band $bands {
            lassign $band net high
            if {$side eq "top"} {
                set track [slot_x $column right [expr {2 * $index}]]
            } else {
                set track [slot_x [expr {$column + 1}] left $index]
            }
            incr index
            for {set row 0} {$row < $rows} {incr row} {
                lassign [dict get $cells $column,$row] half role
                if {"[node $role $side]$half" ne $net} {
                    continue
                }
                set y [unit_y $row]
                set from [expr {[unit_x $column] + ($side eq "top" ? $top_inside : $strip_centre)}]
                rect m4 [expr {min($from, $track - $wire / 2)}] [expr {$y - $wire / 2}] \
                    [expr {max($from, $track + $wire / 2)}] [expr {$y + $wire / 2}]
            }
            drop $net $track [expr {[unit_y $high] + $wire / 2}]

            # separator up to the row gap above this band, and the line along that gap
            if {$side eq "top" && $index < [llength $bands]} {
                set separator [slot_x $column right [expr {2 * $index - 1}]]
                set gap [expr {[unit_y $high] + $pitch_y / 2}]
                drop VCM $separator [expr {$gap + $wire / 2}]
                rect m4 [expr {$separator - $wire / 2}] [expr {$gap - $wire / 2}] \
                    [expr {[unit_x $column] + $top_right}] [expr {$gap + $wire / 2}]
            }
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        lassign [dict get $cells $column,$row] half role
        if {[node $role top] ne "X"} {
            continue
        }
        if {$row != $rows - 1} {
            error "X's unit in $half is not in the top row"
        }
        set x [expr {[unit_x $column] + $top_centre}]
        set y [unit_y $row]
        box values [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        paint via4
        rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {[unit_y $rows] + $plate_top}]
        pin X$half m5 $x [expr {[unit_y $rows] + $plate_top - 0.8}]
    }
}

# Dummies in the ring rows and columns join the shields beside them, except the bottom row, whose stubs would
# cross the tracks on their way down and drop straight to the VCM collector instead.
for {set column -1} {$column <= $columns} {incr column} {
    for {set row -1} {$row <= $rows} {incr row} {
        if {[dict exists $cells $column,$row]} {
            continue
        }
        set x [unit_x $column]
        set y [unit_y $row]
        set plate [expr {$x + $top_inside}]
        set strip [expr {$x + $strip_centre}]
        if {$row < 0 && $column >= 0 && $column < $columns} {
            drop VCM [expr {$x + $top_centre}] $y
            drop VCM $strip $y
            continue
        }
        set left [slot_x $column shield 0]
        set right [slot_x [expr {$column + 1}] shield 0]
        rect m4 [expr {$left - $wire / 2}] [expr {$y - $wire / 2}] $plate [expr {$y + $wire / 2}]
        rect m4 $strip [expr {$y - $wire / 2}] [expr {$right + $wire / 2}] [expr {$y + $wire / 2}]
    }
}
for {set channel -1} {$channel <= $columns + 1} {incr channel} {
    drop VCM [slot_x $channel shield 0] [expr {[unit_y $rows] + $wire / 2}]
}

# the outer shields also feed the VCM lines between collectors
set shield_lines [lrange [lsearch -all -exact $collectors VCM] 1 end]
foreach channel [list -1 [expr {$columns + 1}]] {
    set x [slot_x $channel shield 0]
    rect m4 [expr {$x - 0.25}] [expr {[collector_y [lindex $shield_lines end]] - 0.2}] [expr {$x + 0.25}] \
        [collector_y 0]
    foreach line $shield_lines {
        via3 $x [collector_y $line]
    }
}

# collectors run from the left edge, where their ports are
set left_edge [expr {[unit_x -1] + $plate_left - $edge}]
set index -1
foreach net $collectors {
    set y [collector_y [incr index]]
    rect m3 $left_edge [expr {$y - 0.3}] [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.3}] [expr {$y + 0.3}]
    if {$index ni $shield_lines} {
        pin $net m3 [expr {$left_edge + 0.3}] $y
    }
}

# centroid offsets of every role and half from the array centre, in unit pitches
foreach half {P N} {
    foreach role $order {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        dict for {place content} $cells {
            if {$content eq [list $half $role]} {
                lassign [split $place ,] column row
                set sum_x [expr {$sum_x + $column - ($columns - 1) / 2.0}]
                set sum_y [expr {$sum_y + $row - ($rows - 1) / 2.0}]
                incr count
            }
        }
        puts [format "centroid %-6s %s  %+.3f %+.3f" $role $half [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
}

select top cell
puts "modisc_caparray $columns x $rows units in a ring of dummies, bounding box [box values] um"
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
quit -noprompt
