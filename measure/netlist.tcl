# Capacitors and parameters read back from the simulated netlist
package require Tcl 8.6
package provide modisc_netlist 1.0

namespace eval netlist {}

# Lines of a SPICE file with continuation lines joined and comments dropped
proc netlist::cards {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# The value of .param name in a deck, as a number
proc netlist::deck_param {path name} {
    set found {}
    foreach card [cards $path] {
        if {![string match -nocase .param* $card]} {
            continue
        }
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*([^\s{}']+)} [string range $card 6 end]] {
            if {[string equal -nocase $key $name]} {
                set found $value
            }
        }
    }
    if {$found eq {}} {
        error "$path sets no .param $name"
    }
    return [spice_number $found]
}

# 2.5u -> 2.5e-06
proc netlist::spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $word - number suffix]} {
        error "'$word' is not a SPICE number"
    }
    if {$suffix eq {}} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Edge shift of cap_mim_m3_1 in um at a cap corner (typ, low or high), from the PDK's parameter file
proc netlist::mim_edge_um {corner} {
    set file [dict get {typ nom nom nom low low high high} $corner]
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$file.spice]
    foreach card [cards $path] {
        if {[regexp {sw_cap_mim_dw\s*=\s*\{([-+.\de]+)\+corner_factor\*([-+.\de]+)\}} $card - base shift]} {
            return [expr {($base + $shift) * 1e6}]
        }
    }
    error "$path gives no sw_cap_mim_dw"
}

# Capacitance of each MIM between two nodes of a subcircuit, summed by unordered node pair, in fF
proc netlist::mim_pairs {path subcircuit edge_um} {
    set pairs [dict create]
    set inside 0
    foreach card [cards $path] {
        set words [split [regsub -all {\s+} $card " "] " "]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subcircuit]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match -nocase *cap_mim_m3_1* $card]} {
            continue
        }
        if {![regexp -nocase {\mw\s*=\s*(\S+)} $card - width] || ![regexp -nocase {\ml\s*=\s*(\S+)} $card - length]} {
            error "$card: a MIM without w and l"
        }
        if {[regexp -nocase {\m(m|mult)\s*=} $card]} {
            error "$card: a MIM with a multiplier"
        }
        set nodes [lsort [list [string toupper [lindex $words 1]] [string toupper [lindex $words 2]]]]
        set value [expr {2.0 * ([spice_number $width] + $edge_um) * ([spice_number $length] + $edge_um)}]
        dict set pairs $nodes [expr {[dict exists $pairs $nodes] ? [dict get $pairs $nodes] + $value : $value}]
    }
    if {![dict size $pairs]} {
        error "$path holds no MIM in $subcircuit"
    }
    return $pairs
}

# Charge ratio a and gain Cin/Cd of one half of the split-capacitor integrator
proc netlist::filter_ratio {path half edge_um} {
    set pairs [mim_pairs $path modisc_caparray $edge_um]
    set roles [dict create cin [list S A] cd [list S B] ckeep [list X K] cdump [list S D] cint [list Y OUT]]
    foreach {role nodes} $roles {
        set key [lsort [lmap node $nodes {string cat $node $half}]]
        if {![dict exists $pairs $key]} {
            error "modisc_caparray has no capacitor $role between [join $key { and }]"
        }
        set $role [dict get $pairs $key]
    }
    # X's common-mode capacitor to VCM, where there is one, loads X but leaves the ratio alone
    set key [lsort [list X$half VCM]]
    set cx [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
    set a [expr {$cd * $ckeep / ($cint * ($ckeep + $cdump))}]
    return [dict create a $a gain [expr {$cin / $cd}] cin $cin cd $cd ckeep $ckeep cdump $cdump cint $cint cx $cx]
}

# Instance lines of a subcircuit as lists: name, nodes..., model (the last word before parameters)
proc netlist::instances {path subcircuit} {
    set found {}
    set inside 0
    foreach card [cards $path] {
        set words [split [regsub -all {\s+} $card " "] " "]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subcircuit]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [string match {[xXcC]*} $first]} {
            lappend found [lmap word $words {if {[string match *=* $word]} break; set word}]
        }
    }
    if {![llength $found]} {
        error "$path holds no subcircuit $subcircuit with instances"
    }
    return $found
}

# Capacitance between each unordered pair of nets in a subcircuit, summed over every capacitor that joins them, in
# fF, and every net that an element touches
proc netlist::couplings {path subcircuit} {
    set pairs [dict create]
    set nets [dict create]
    set inside 0
    foreach card [cards $path] {
        set words [split [regsub -all {\s+} $card " "] " "]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subcircuit]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] eq "."} {
            continue
        }
        set nodes [lmap word [lrange $words 1 end] {
            if {[string match *=* $word]} break
            string toupper $word
        }]
        set capacitor [expr {[string index $first 0] eq "c"}]
        foreach node [expr {$capacitor ? [lrange $nodes 0 1] : [lrange $nodes 0 end-1]}] {
            dict set nets $node 1
        }
        if {!$capacitor} {
            continue
        }
        if {[llength $words] < 4} {
            error "$card: a capacitor without a value"
        }
        set key [lsort [list [string toupper [lindex $words 1]] [string toupper [lindex $words 2]]]]
        set value [expr {[spice_number [lindex $words 3]] * 1e15}]
        dict set pairs $key [expr {[dict exists $pairs $key] ? [dict get $pairs $key] + $value : $value}]
    }
    if {![dict size $nets]} {
        error "$path holds no subcircuit $subcircuit with elements"
    }
    return [dict create pairs $pairs nets [dict keys $nets]]
}

# X's net coupling to its own side, |C(X,OUT) + C(X,Y) - C(X,OUT') - C(X,Y')| with ' the other half, for each half
# and the larger of the two, in fF
proc netlist::x_coupling {path subcircuit} {
    net_coupling $path $subcircuit X {OUT Y}
}

# Net coupling of a node of each half to the given nets of its own half, less that to the other half's
proc netlist::net_coupling {path subcircuit node targets} {
    set found [couplings $path $subcircuit]
    set pairs [dict get $found pairs]
    foreach name [list $node {*}$targets] {
        foreach half {P N} {
            if {"$name$half" ni [dict get $found nets]} {
                error "no element of $subcircuit touches $name$half"
            }
        }
    }
    set result [dict create]
    foreach half {P N} other {N P} {
        set net 0.0
        foreach target $targets {
            foreach {end sign} [list $target$half 1 $target$other -1] {
                set key [lsort [list $node$half $end]]
                if {[dict exists $pairs $key]} {
                    set net [expr {$net + $sign * [dict get $pairs $key]}]
                }
            }
        }
        dict set result $half [expr {abs($net)}]
    }
    dict set result worst [expr {max([dict get $result P], [dict get $result N])}]
    return $result
}
