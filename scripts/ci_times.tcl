# Time of each check and each bench in the last signoff run of every configuration, from report.json and the
# run folders' file times, as rows for the datasheet's CI table
package require json

set root [file normalize [file join [file dirname [info script]] ..]]

# latest file time under a folder
proc newest {folder} {
    set latest 0
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            set latest [expr {max($latest, [newest $path])}]
        } else {
            set latest [expr {max($latest, [file mtime $path])}]
        }
    }
    return $latest
}

# one simulation: from its first command line written to its last file
proc run_seconds {folder} {
    set starts {}
    foreach path [glob -nocomplain -directory $folder *.cmd] {
        lappend starts [file mtime $path]
    }
    if {![llength $starts]} {
        error "$folder holds no command line"
    }
    return [expr {[newest $folder] - [tcl::mathfunc::min {*}$starts]}]
}

set reports [lsort [glob -nocomplain -directory [file join $root build signoff] */report.json]]
if {![llength $reports]} {
    error "no build/signoff/*/report.json: run make test first"
}
puts "| Configuration | Check or bench | Runs | Seconds in all | Longest run (s) |"
puts "|---|---|---|---|---|"
foreach report $reports {
    set folder [file dirname $report]
    set name [file tail $folder]
    set handle [open $report]
    set data [json::json2dict [read $handle]]
    close $handle
    dict for {check result} [dict get $data checks] {
        if {[dict get $result status] ne "n/a"} {
            puts "| $name | $check check | | [format %.0f [dict get $result seconds]] | |"
        }
    }
    foreach bench [lsort [glob -nocomplain -types d -directory [file join $folder spec] *]] {
        set runs [glob -nocomplain -types d -directory $bench *]
        set total 0
        set longest 0
        foreach run $runs {
            set seconds [run_seconds $run]
            incr total $seconds
            set longest [expr {max($longest, $seconds)}]
        }
        puts "| $name | [file tail $bench] | [llength $runs] | $total | $longest |"
    }
}
