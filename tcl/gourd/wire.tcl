package provide gourd::wire 1.0

namespace eval ::gourd::wire {
    namespace export capacitors nets monitor_net scale totals toggling_sum

    # MONITOR NETS
    # Nets inside the two transition detectors, the two pulse detectors and
    # the error register take their instance's prefix in the flat
    # extraction. The nets between those blocks are named here; done_t and
    # done_c are the pulse detectors' completion outputs, once drawn.
    variable prefixes {xdetect_t_ xdetect_c_ xpulse_t_ xpulse_c_ xerr_}
    variable between {pulse_t pulse_c low_t low_c flag_t flag_c done_t done_c}

    # The bitlines and the monitor inputs keep their capacitance, because
    # the trip ratio scales as 1/C_BL and the bitline has its own budget.
    variable held {BL BLB MBL MBLB}

    # The strobes that the wire budget counts with the monitor
    variable strobes {ARM CLR ECLK}
}

# NETLIST

# Lines of the subcircuit name in text, with their line numbers in text
# (from 0), as a list of {number line}. A missing or unterminated
# subcircuit is an error.
proc ::gourd::wire::body {text name} {
    set lines [split $text \n]
    set start {}
    set result {}
    set number 0
    foreach line $lines {
        if {$start eq {}} {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
                set start $number
            }
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            return $result
        } else {
            lappend result [list $number $line]
        }
        incr number
    }
    if {$start eq {}} {
        error "wire: no subcircuit $name in the netlist"
    }
    error "wire: subcircuit $name has no .ends"
}

# A capacitance in farads from a SPICE value: a number with an optional
# scale suffix (a, f, p, n, u, m). Anything else is an error.
proc ::gourd::wire::value {word} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([afpnum]?)$} $word - number suffix]} {
        error "wire: '$word' is not a capacitance"
    }
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set farads [expr {$number * [dict get $scales [string tolower $suffix]]}]
    if {$farads < 0} {
        error "wire: negative capacitance '$word'"
    }
    return $farads
}

# The capacitors of subcircuit name, as a list of {number name a b farads}.
# Magic writes one capacitor a line, so a capacitor line of another form
# or a continuation line in the subcircuit is an error.
proc ::gourd::wire::capacitors {text {name column}} {
    set result {}
    foreach entry [body $text $name] {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        if {[string index [lindex $fields 0] 0] eq "+"} {
            error "wire: continuation line [expr {$number + 1}] in subcircuit $name: $line"
        }
        if {![string match -nocase c* [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 4} {
            error "wire: capacitor line [expr {$number + 1}] has [llength $fields] fields: $line"
        }
        lassign $fields device a b word
        lappend result [list $number $device $a $b [value $word]]
    }
    return $result
}

# NET CLASSES

proc ::gourd::wire::monitor_net {net} {
    variable prefixes
    variable between
    set lower [string tolower $net]
    if {$lower in $between} {
        return 1
    }
    foreach prefix $prefixes {
        if {[string match $prefix* $lower]} {
            return 1
        }
    }
    return 0
}

proc ::gourd::wire::held_net {net} {
    variable held
    return [expr {[string toupper $net] in $held}]
}

# A capacitor scales when it touches a monitor net and no held net.
proc ::gourd::wire::scaled {a b} {
    if {[held_net $a] || [held_net $b]} {
        return 0
    }
    return [expr {[monitor_net $a] || [monitor_net $b]}]
}

# SCALING

# text with every capacitor of subcircuit name that touches a monitor net
# and no held net multiplied by factor, and every capacitor that touches a
# held net multiplied by heldFactor. Other lines are kept as they are.
proc ::gourd::wire::scale {text factor {name column} {heldFactor 1}} {
    foreach value [list $factor $heldFactor] {
        if {![string is double -strict $value] || $value < 0} {
            error "wire: scale factor '$value' is not a number of at least 0"
        }
    }
    set lines [split $text \n]
    foreach entry [capacitors $text $name] {
        lassign $entry number device a b farads
        if {[scaled $a $b]} {
            lset lines $number [format "%s %s %s %.6g" $device $a $b [expr {$farads * $factor}]]
        } elseif {$heldFactor != 1 && ([held_net $a] || [held_net $b])} {
            lset lines $number [format "%s %s %s %.6g" $device $a $b [expr {$farads * $heldFactor}]]
        }
    }
    return [join $lines \n]
}

# SUMS

# Total capacitance of every net of subcircuit name, in farads, as a dict.
# A coupling capacitor counts for both of its nets, and one between a net
# and itself once.
proc ::gourd::wire::totals {text {name column}} {
    set result [dict create]
    foreach entry [capacitors $text $name] {
        lassign $entry - - a b farads
        foreach net [lsort -unique [list $a $b]] {
            set before [expr {[dict exists $result $net] ? [dict get $result $net] : 0.0}]
            dict set result $net [expr {$before + $farads}]
        }
    }
    return $result
}

# The toggling wire of the monitor in farads: the total capacitance of
# every monitor net and of the strobes ARM, CLR and ECLK, each net counted
# whole. Returns {sum scaledPart}, where scaledPart is the share carried by
# capacitors that a wire scale multiplies, so the sum at scale f is
# sum + (f - 1) scaledPart.
proc ::gourd::wire::toggling_sum {text {name column}} {
    variable strobes
    set sum 0.0
    set part 0.0
    foreach entry [capacitors $text $name] {
        lassign $entry - - a b farads
        set count 0
        foreach net [lsort -unique [list $a $b]] {
            if {[monitor_net $net] || [string toupper $net] in $strobes} {
                incr count
            }
        }
        set sum [expr {$sum + $count * $farads}]
        if {[scaled $a $b]} {
            set part [expr {$part + $count * $farads}]
        }
    }
    return [list $sum $part]
}

# The scale at which the toggling wire equals budget farads, or an error
# when the held part alone exceeds it.
proc ::gourd::wire::budget_scale {sum part budget} {
    if {!($part > 0)} {
        error "wire: no toggling wire scales"
    }
    set factor [expr {($budget - ($sum - $part)) / $part}]
    if {$factor <= 0} {
        error [format "wire: the held toggling wire, %.1f fF, exceeds the budget of %.1f fF alone" \
            [expr {1e15 * ($sum - $part)}] [expr {1e15 * $budget}]]
    }
    return $factor
}

# The nets of subcircuit name: its ports and every node of its devices.
# Device nodes are the words before the first parameter (name=value) or,
# for a two-terminal element, the first two words after the name.
proc ::gourd::wire::nets {text {name column}} {
    set result [dict create]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)$" $text - ports]} {
        error "wire: no subcircuit $name in the netlist"
    }
    foreach port [regexp -all -inline {\S+} $ports] {
        if {[string first = $port] < 0} { dict set result $port 1 }
    }
    foreach entry [body $text $name] {
        set fields [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[llength $fields] < 3} { continue }
        set kind [string tolower [string index [lindex $fields 0] 0]]
        switch -- $kind {
            x {
                set nodes {}
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} { break }
                    lappend nodes $field
                }
                # the last word before the parameters is the model
                set nodes [lrange $nodes 0 end-1]
            }
            m { set nodes [lrange $fields 1 4] }
            c - r - d - v - i { set nodes [lrange $fields 1 2] }
            default { set nodes {} }
        }
        foreach node $nodes { dict set result $node 1 }
    }
    return [lsort [dict keys $result]]
}

# An error naming the first of names that is no net of subcircuit name.
proc ::gourd::wire::require_nets {text names {name column}} {
    set nets [nets $text $name]
    foreach net $names {
        if {$net ni $nets} {
            error "wire: net $net is not in the extracted $name"
        }
    }
}
