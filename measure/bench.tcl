# Command benches: the project's bench decks run from a command, with sign-off's header and netlist
package require modisc_measure

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Deck from a bench of the project: its includes made absolute, the given .param values set in place of the deck's
# own, and .meas lines dropped where a shorter run leaves their window. Conditions are cards placed after the
# header, such as a .temp of other than the corner's. A largest step given to the run (SIGNOFF_TMAX, from signoff sim
# --at tmax=...) is set in every deck that has a tmax of its own.
proc bench::deck {bench settings {conditions {}} {drop_measures 0}} {
    variable root
    set optional {}
    if {[info exists ::env(SIGNOFF_TMAX)] && ![dict exists $settings tmax]} {
        dict set settings tmax $::env(SIGNOFF_TMAX)
        lappend optional tmax
    }
    set source [file join $root benches $bench]
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle
    set deck [list "[lindex $lines 0] (command bench)" ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\""]
    lappend deck {*}$conditions
    set found {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -inline -all {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".include"} {
            set line ".include \"[file normalize [file join [file dirname $source] [string trim [lindex $words 1] {"'}]]]\""
        } elseif {$keyword eq ".param"} {
            dict for {name value} $settings {
                if {[regsub -nocase "\\m$name\\s*=\\s*\\S+" $line "$name=$value" line]} {
                    lappend found $name
                }
            }
        } elseif {$drop_measures && $keyword eq ".meas"} {
            continue
        }
        lappend deck $line
    }
    dict for {name value} $settings {
        if {$name ni $found && $name ni $optional} {
            error "$source has no .param $name to set"
        }
    }
    return [join $deck \n]
}

# Runs a deck in its own folder under this run's and returns what it printed
proc bench::run_spice {name text} {
    set place [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $place
    set handle [open [file join $place run.sp] w]
    puts $handle $text
    close $handle
    return [measure::ngspice $place run.sp run.log]
}

# Runs one of the project's bench scripts on a folder and returns the figures it printed
proc bench::run_post {script place} {
    variable root
    set log [file join $place post.log]
    if {[catch {exec env SIGNOFF_DIR=$place tclsh [file join $root benches $script] > $log 2>@1} message]} {
        error "$script failed on $place: $message; see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

package provide modisc_bench 1.0
