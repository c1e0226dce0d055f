#!/usr/bin/env tclsh
# Writes the results table of README.md from the last whole run of signoff/modisc.toml.
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set report [file join $root build signoff modisc report.json]
set table [file join $root build signoff modisc spec table.md]
foreach path [list $report $table] {
    if {![file exists $path]} {
        error "$path is missing: run signoff run signoff/modisc.toml first"
    }
}

set handle [open $report]
set verdict [dict get [json::json2dict [read $handle]] verdict]
close $handle
set handle [open $table]
set rows [string trim [read $handle]]
close $handle
if {![string match "| Row |*" $rows]} {
    error "$table does not start with the table's header"
}
set when [clock format [file mtime $report] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

set lines [list "<!-- results: typed out by scripts/results.tcl from the last signoff run -->"]
lappend lines "From \`signoff run signoff/modisc.toml\` on $when, verdict $verdict. Where names the corner (and mismatch sample) of the worst value."
lappend lines ""
lappend lines $rows
lappend lines "<!-- end of results -->"

set readme [file join $root README.md]
set handle [open $readme]
set text [read $handle]
close $handle
set first [string first "<!-- results:" $text]
set last [string first "<!-- end of results -->" $text]
if {$first < 0 || $last < $first} {
    error "README.md has no results markers"
}
set text "[string range $text 0 [expr {$first - 1}]][join $lines \n][string range $text [expr {$last + [string length "<!-- end of results -->"]}] end]"
set handle [open $readme w]
puts -nonewline $handle $text
close $handle
