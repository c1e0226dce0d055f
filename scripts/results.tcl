#!/usr/bin/env tclsh
# Writes the results tables of README.md and doc/datasheet.rst from the last whole run of each configuration.
package require json

# Replaces the text from the line starting with first up to the end of the line holding last
proc replace_between {path first last lines} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first $first $text]
    set end [string first $last $text]
    if {$start < 0 || $end < $start} {
        error "[file tail $path] has no '$first' and '$last' markers"
    }
    set text "[string range $text 0 [expr {$start - 1}]][join $lines \n][string range $text [expr {$end + [string length $last]}] end]"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {$argc != 1 || [string trim [lindex $argv 0]] eq ""} {
    error "usage: tclsh scripts/results.tcl RUN, where RUN names the run that made build/signoff (for example \"the clean-clone .ci/run of commit abc1234\")"
}
set run [lindex $argv 0]

# Datasheet table: every row of each configuration at each corner, from the last run of each

# name, limits, unit and stretch of each [[spec]] row in a configuration and the files it includes
proc spec_rows {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text - included]} {
        set rows [spec_rows [file join $::root $included]]
    }
    foreach block [split [regsub -all {\n(?=\[)} $text "\x01"] "\x01"] {
        if {![string match {\[\[spec\]\]*} $block]} {
            continue
        }
        set row [dict create min {} max {} unit {} stretch false about {} corners {tt ss_cold ff_hot}]
        if {[regexp -line {^corners\s*=\s*\[([^\]]*)\]} $block - listed]} {
            dict set row corners [regexp -all -inline {\w+} $listed]
        }
        foreach key {name min max unit stretch about} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\\n\]*)\"?\\s*$" $block - value]} {
                dict set row $key $value
            }
        }
        lappend rows $row
    }
    return $rows
}

# Where a row's figure comes from: the model's rows name the model, the detector's its bench, the others their
# configuration's netlist
proc row_source {name source} {
    set model {model_agreement "model against the transistors" model_agreement_typical "model against the transistors"
        sndr "model" brownout_fall "brown-out detector alone, schematic" brownout_rise "brown-out detector alone, schematic"
        brownout_floor "brown-out detector alone, schematic"}
    if {[dict exists $model $name]} {
        return [dict get $model $name]
    }
    return $source
}

proc limit_text {row} {
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne {} && $max ne {}} { return "$min to $max" }
    if {$min ne {}} { return "at least $min" }
    if {$max ne {}} { return "at most $max" }
    return "reported"
}

# values.csv as a dict: row -> corner -> list of {where value}
proc run_values {config} {
    set path [file join $::root build signoff $config spec values.csv]
    if {![file exists $path]} {
        error "$path is missing: run signoff run signoff/$config.toml first"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with its header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+),("[^"]*"|[^,]*),([^,]+),([^,]*),(\w+)$} $line - row where value unit netlist]} {
            error "$path: unreadable line '$line'"
        }
        set where [string trim $where \"]
        set corner [lindex [split $where " ,"] 0]
        set entries {}
        if {[dict exists $values $row $corner]} {
            set entries [dict get $values $row $corner]
        }
        dict set values $row $corner [linsert $entries end [list $where $value]]
    }
    return $values
}

proc cell_text {entries} {
    if {![llength $entries]} {
        return "not run"
    }
    if {[llength $entries] == 1} {
        lassign [lindex $entries 0] where value
        if {[regexp {sigma of (\d+) samples} $where - count]} {
            return "σ [format %.4g $value] ($count samples)"
        }
        return [format %.5g $value]
    }
    set numbers [lsort -real [lmap entry $entries {lindex $entry 1}]]
    return "[format %.5g [lindex $numbers 0]] to [format %.5g [lindex $numbers end]] ([llength $numbers] samples)"
}

set sources {
    modisc "transistors, OTA, CMFB and array extracted"
    modisc_schematic "schematic"
    modisc_ota "extracted layout"
    modisc_cmfb "extracted layout"
    modisc_caparray "extracted layout"
}
set lines [list ".. figures: typed out by scripts/results.tcl from the last signoff run of each configuration" ""]
lappend lines ".. csv-table::" "   :header: \"Row\", \"Limit\", \"tt\", \"ss_cold\", \"ff_hot\", \"Unit\", \"Source\"" ""
foreach {config source} $sources {
    set values [run_values $config]
    foreach row [spec_rows [file join $root signoff $config.toml]] {
        set name [dict get $row name]
        set row_source [row_source $name $source]
        if {[dict get $row stretch] eq "true"} {
            append row_source " (stretch)"
        }
        set cells {}
        foreach corner {tt ss_cold ff_hot} {
            if {$corner ni [dict get $row corners]} {
                lappend cells "—"
                continue
            }
            set entries {}
            if {[dict exists $values $name $corner]} {
                set entries [dict get $values $name $corner]
            }
            lappend cells [cell_text $entries]
        }
        set label [expr {$config eq "modisc" ? $name : "$name ($config)"}]
        lappend lines "   \"$label\", \"[limit_text $row]\", \"[join $cells {", "}]\", \"[dict get $row unit]\", \"$row_source\""
    }
}
lappend lines "" ".. end of figures"

set datasheet [file join $root doc datasheet.rst]
replace_between $datasheet ".. figures:" ".. end of figures" $lines

# Datasheet table of the model bench's parameters and figures at each corner
set figures {
    capacitor_a "a from the capacitors" ""
    ota_gain "OTA DC gain, phase-2 load" "V/V"
    x_parasitic_ff "X's own capacitance" "fF"
    settling_error "phase-2 settling error" ""
    phase1_settling_error "phase-1 settling error" ""
    offset_mv "offset at code 16, input-referred" "mV"
    state_noise_uv "state noise per cycle" "uV"
    vx_square "virtual-ground error, square term" "1/V"
    vx_cube "virtual-ground error, cube term" "1/V^2"
    model_a "model's a with the OTA's gain" ""
    model_gain "model's DC gain" "V/V"
    model_corner_hz "model's step corner" "Hz"
    transistor_corner_hz "transistors' step corner" "Hz"
    corner_error_pct "model against transistors" "%"
    sndr_db "SNDR, 200 Hz at 0.5 Vpp" "dB"
    snr_db "SNR" "dB"
    harmonics_uvrms "harmonics in the band" "uVrms"
}
set logs {}
foreach corner {tt ss_cold ff_hot} {
    set path [file join $root build signoff modisc spec model $corner command.log]
    if {![file exists $path]} {
        error "$path is missing: run signoff run signoff/modisc.toml first"
    }
    set handle [open $path]
    lappend logs [read $handle]
    close $handle
}
set lines [list ".. model: typed out by scripts/results.tcl from the model bench's logs in the last signoff run" ""]
lappend lines ".. csv-table::" "   :header: \"Parameter or figure\", \"Name\", \"tt\", \"ss_cold\", \"ff_hot\", \"Unit\"" ""
foreach {name label unit} $figures {
    set cells [lmap log $logs {
        if {![regexp -line "^$name = (\\S+)$" $log - value]} {
            error "the model bench's log prints no $name"
        }
        format %.5g $value
    }]
    lappend lines "   \"$label\", \"$name\", \"[join $cells {", "}]\", \"$unit\""
}
lappend lines "" ".. end of model"

replace_between $datasheet ".. model:" ".. end of model" $lines

# README results table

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

# a Source column, from each row's about text
set abouts [dict create]
foreach row [spec_rows [file join $root signoff modisc.toml]] {
    dict set abouts [dict get $row about] [row_source [dict get $row name] "transistors, OTA, CMFB and array extracted"]
}
set table_lines {}
foreach line [split $rows \n] {
    set cells [split [string trim $line |] |]
    set about [string trim [lindex $cells 0]]
    if {$about eq "Row"} {
        lappend table_lines "$line Source |"
    } elseif {[string match {---*} $about]} {
        lappend table_lines "$line---|"
    } elseif {[dict exists $abouts $about]} {
        lappend table_lines "$line [dict get $abouts $about] |"
    } else {
        error "$table has a row '$about' that no \[\[spec\]\] of signoff/modisc.toml describes"
    }
}

set lines [list "<!-- results: typed out by scripts/results.tcl from the last signoff run -->"]
lappend lines "From \`signoff run signoff/modisc.toml\` in $run, on $when, verdict $verdict. Where names the corner (and mismatch sample) of the worst value; Status is sign-off's own word, which calls the partly extracted filter \"the schematic\", and Source says what the figure was simulated on."
lappend lines ""
lappend lines [join $table_lines \n]
lappend lines "<!-- end of results -->"

replace_between [file join $root README.md] "<!-- results:" "<!-- end of results -->" $lines
