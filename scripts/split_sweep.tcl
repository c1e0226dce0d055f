#!/usr/bin/env tclsh
# Split and unit sweep of the filter capacitors, on schematics: for each point a copy of the committed tree (HEAD)
# in build/sweep/POINT/ with the array typed out by scripts/caparray.tcl, the noise bench at the three corners, and,
# where the full estimate is at most 150 uVrms at each and Cdump is larger than Ckeep, the phase-1 step at the three
# corners (0.1% within 450 ns) and the start-up at ss_cold_rc_low (40 us). A point passes only if the array script
# also draws it. Writes build/sweep/sweep.csv and prints it.
#   tclsh scripts/split_sweep.tcl ?-jobs N? ?POINT ...?      POINT is CIN/CKEEP/CDUMP/CINT@UNIT, for example 3/1/3/60@7
# With no points it runs the grid below. Cd equals Cin at every point, and each split keeps a = 1/80.

set root [file normalize [file join [file dirname [info script]] ..]]
set sweep [file join $root build sweep]
set jobs 6
set worker {}
set points {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    switch -- [lindex $argv $index] {
        -jobs { set jobs [lindex $argv [incr index]] }
        -worker { set worker [lindex $argv [incr index]] }
        default { lappend points [lindex $argv $index] }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    error "usage: tclsh scripts/split_sweep.tcl ?-jobs N? ?CIN/CKEEP/CDUMP/CINT@UNIT ...?"
}

set noise_max 150.0
set corners {tt ss_cold ff_hot}

# a grid of splits with a = Cin*Ckeep/((Ckeep+Cdump)*Cint) = 1/80 in whole units, Cdump larger than Ckeep and
# at most 80 Cint units, each at units from 5 um to 11 um
if {![llength $points]} {
    foreach split {1/1/3/20 2/1/3/40 3/1/3/60 4/1/3/80 3/1/2/80 1/1/4/16 2/1/4/32 3/1/4/48 4/1/4/64
            3/1/5/40 2/1/7/20 4/1/7/40 1/2/3/32 2/2/3/64} {
        foreach unit {5 6 7 8 9 11} {
            lappend points $split@$unit
        }
    }
}

proc parse_point {point} {
    if {![regexp {^(\d+)/(\d+)/(\d+)/(\d+)@(\d+(?:\.\d+)?)$} $point - cin ckeep cdump cint unit]} {
        error "'$point' is not a point CIN/CKEEP/CDUMP/CINT@UNIT"
    }
    if {$cin * $ckeep * 80 != ($ckeep + $cdump) * $cint} {
        error "$point: a = $cin*$ckeep/(($ckeep+$cdump)*$cint) is not 1/80"
    }
    return [list $cin $ckeep $cdump $cint $unit]
}

# filter capacitance of both halves in pF, with the caparray script's unit value
proc filter_pf {cin ckeep cdump cint unit} {
    set unit_ff [format %.0f [expr {2.0 * ($unit + 0.15) ** 2}]]
    return [expr {2 * (2 * $cin + $ckeep + $cdump + $cint) * $unit_ff / 1000.0}]
}

# the figure NAME that signoff sim printed for BENCH at CORNER
proc sim_figure {text bench corner name} {
    if {![regexp -line "^$bench $corner: (.*)$" $text - figures]} {
        error "signoff sim printed no figures of $bench at $corner:\n$text"
    }
    if {![regexp "(?:^|, )$name=(\[^,\\s\]+)" $figures - value] || ![string is double -strict $value]} {
        error "$bench at $corner printed no number $name: $figures"
    }
    return $value
}

# Empty when layout/modisc_caparray.tcl draws the point's array in its tree, else the script's own error. It pairs
# each unit of a half with a twin at the point reflection, X's single Ckeep unit with an odd Cdump unit, and keeps
# every net's band in a column unbroken. Magic stops at a script's first error and still exits 0, so the written
# cell is what counts.
proc drawable {} {
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $magicrc layout/modisc_caparray.tcl </dev/null} log
    if {[file isfile build/layout/modisc_caparray.mag] && [file size build/layout/modisc_caparray.mag] > 0} {
        return ""
    }
    if {[regexp -line {^Error parsing "[^"]*": (.*)$} $log - message]} {
        return [string map {, ;} $message]
    }
    return "magic wrote no cell"
}

# signoff sim of one bench at one corner; a row it finds unmet makes it exit non-zero, so its text is read either way
proc sim {bench corner} {
    catch {exec signoff sim signoff/checks/split_sweep.toml $bench --corner $corner --schematic --samples 0 2>@1} text
    return $text
}

# one point, run by a worker of its own in its own folder
proc run_point {point} {
    lassign [parse_point $point] cin ckeep cdump cint unit
    set name [string map {/ - @ _} $point]
    set tree [file join $::sweep $name]
    file delete -force $tree
    file mkdir $tree
    exec git -C $::root archive --format=tar HEAD | tar -xf - -C $tree
    cd $tree
    exec tclsh scripts/caparray.tcl -split $cin/$ckeep/$cdump/$cint -unit $unit -out circuits/modisc_caparray.spice
    set row [dict create point $point filter_pf [format %.2f [filter_pf $cin $ckeep $cdump $cint $unit]]]
    set passing [expr {$cdump > $ckeep}]
    set stopped [expr {$passing ? "" : "Cdump not larger than Ckeep"}]
    set drawn [drawable]
    dict set row drawn [expr {$drawn eq ""}]
    foreach corner $::corners {
        set text [sim noise $corner]
        set noise [sim_figure $text noise $corner noise_uvrms]
        dict set row noise_$corner [format %.1f $noise]
        if {$noise > $::noise_max && $passing} {
            set passing 0
            set stopped "noise [format %.1f $noise] uVrms at $corner"
        }
    }
    if {$passing} {
        set worst 0.0
        foreach corner $::corners {
            set error [sim_figure [sim phase_steps $corner] phase_steps $corner phase1_error_pct]
            dict set row phase1_pct_$corner [format %.4f $error]
            if {abs($error) > abs($worst)} {
                set worst $error
                set worst_corner $corner
            }
        }
        if {abs($worst) > 0.1} {
            set passing 0
            set stopped "phase-1 step [format %.3f $worst]% at $worst_corner"
        }
    }
    if {$passing} {
        set text [sim startup ss_cold_rc_low]
        set settle [sim_figure $text startup ss_cold_rc_low settle_us]
        dict set row startup_us_ss_cold_rc_low [format %.1f $settle]
        if {$settle > 40.0} {
            set passing 0
            set stopped "start-up [format %.1f $settle] us at ss_cold_rc_low"
        }
    }
    if {$passing && $drawn ne ""} {
        set passing 0
        set stopped "the array script can't draw it: $drawn"
    }
    dict set row passes $passing
    dict set row stopped_by $stopped
    return $row
}

set columns {point filter_pf noise_tt noise_ss_cold noise_ff_hot phase1_pct_tt phase1_pct_ss_cold phase1_pct_ff_hot
    startup_us_ss_cold_rc_low drawn passes
    stopped_by}

# worker mode: one point, its row as a Tcl dict on stdout
if {$worker ne ""} {
    puts [run_point $worker]
    exit 0
}

foreach point $points {
    parse_point $point
}
# the workers copy HEAD, which must not move while they run
set commit [exec git -C $root rev-parse --short HEAD]
file mkdir $sweep
set pending $points
set running 0
set rows [dict create]
proc finished {channel point} {
    append ::output($point) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        error "the sweep's worker for $point failed: $message\n$::output($point)"
    }
    dict set ::rows $point [string trim $::output($point)]
    incr ::running -1
}
while {[llength $pending] || $running} {
    while {$running < $jobs && [llength $pending]} {
        set point [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set ::output($point) ""
        set channel [open |[list tclsh [file normalize [info script]] -worker $point 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $point]
        incr running
    }
    vwait ::running
}

set lines [list "# written by scripts/split_sweep.tcl, every point on a copy of commit $commit" [join $columns ,]]
foreach point $points {
    set row [dict get $rows $point]
    lappend lines [join [lmap column $columns {expr {[dict exists $row $column] ? [dict get $row $column] : ""}}] ,]
}
set handle [open [file join $sweep sweep.csv] w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
