# Settling of the whole filter after a start-up or mode change, in the deck named by the first argument with the
# .param settings that follow it (NAME=VALUE), at the trim code that nulls this corner's offset. At code 16 a
# mismatch sample's held output leaves the hold near the OTA's own offset and creeps to the filter's, about 5.5
# times larger, with the filter's 80 us time constant.
lappend auto_path [file join [file dirname [info script]] .. measure]
package require modisc_measure
package require modisc_bench

set settings [dict create]
foreach setting [lrange $argv 1 end] {
    if {![regexp {^(\w+)=(\S+)$} $setting - name value]} {
        error "usage: tclsh benches/settle.tcl DECK \[NAME=VALUE ...\], not '$setting'"
    }
    dict set settings $name $value
}
if {![llength $argv]} {
    error "usage: tclsh benches/settle.tcl DECK \[NAME=VALUE ...\]"
}
set deck [lindex $argv 0]
set folder $::env(SIGNOFF_DIR)

# offset at two codes, over the trim search's 15 us, fitted from cycle 7: away from 27 C and 1.8 V the pinned nodes
# take five cycles or more to release. The fit from cycle 3 left 131 uV rms on mismatch sample 1 at ss_cold against
# the offset bench's 50 uV, and the fit from cycle 6 left 64 and 104 uV on samples 4 and 6 at ff_hot, where the step
# from cycle 6 to 7 still lay 0.35 mV off the recursion.
set codes {16 20}
foreach code $codes {
    bench::run_spice offset_$code [bench::deck offset.sp [dict create code $code stop 15u fit_from 7]]
    set text [bench::run_post offset.tcl [file join $folder offset_$code]]
    dict set offsets $code [measure::logged $text offset_mv "the offset run at code $code"]
}
set code [measure::nulling_code [lindex $codes 0] [dict get $offsets [lindex $codes 0]] \
    [lindex $codes 1] [dict get $offsets [lindex $codes 1]] 0 31]

# the deck at that code, with its own measures passed on
set text [bench::run_spice settle [bench::deck $deck [dict merge $settings [dict create code $code]]]]
puts -nonewline [bench::run_post startup.tcl [file join $folder settle]]
measure::figure code $code
measure::figure untrimmed_mv [dict get $offsets [lindex $codes 0]]
set handle [open [file join $bench::root benches $deck]]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\.meas\s+tran\s+(\w+)} $line - name]} {
        measure::figure $name [measure::logged $text $name "the $deck run"]
    }
}
close $handle
