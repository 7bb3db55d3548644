#!/usr/bin/env tclsh
# Total wire capacitance of chosen nets in an extracted netlist, coupling included, with the share to each other net.
lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require gourd::wire

if {[catch {
    if {[llength $argv] < 3} {
        error "usage: net_capacitance.tcl EXTRACTED SUBCIRCUIT NET ..."
    }
    lassign $argv path name
    set handle [open $path]
    set text [read $handle]
    close $handle
    set totals [::gourd::wire::totals $text $name]
    set shares [dict create]
    foreach entry [::gourd::wire::capacitors $text $name] {
        lassign $entry - - a b farads
        foreach {net other} [list $a $b $b $a] {
            # word lines and other numbered nets are summed as one group
            regsub {[0-9]+$} $other {*} other
            set key [list $net $other]
            set before [expr {[dict exists $shares {*}$key] ? [dict get $shares {*}$key] : 0.0}]
            dict set shares {*}$key [expr {$before + $farads}]
        }
    }
    foreach net [lrange $argv 2 end] {
        if {![dict exists $totals $net]} {
            error "no capacitor on $net in $name"
        }
    }
} message]} {
    puts stderr "net_capacitance: $message"
    exit 1
}

foreach net [lrange $argv 2 end] {
    puts [format "%s %.2f fF" $net [expr {1e15 * [dict get $totals $net]}]]
    set rows {}
    dict for {other farads} [dict get $shares $net] {
        lappend rows [list $other $farads]
    }
    set rest 0.0
    foreach row [lsort -real -decreasing -index 1 $rows] {
        lassign $row other farads
        if {$farads >= 0.05e-15} {
            puts [format "  %-12s %6.2f fF" $other [expr {1e15 * $farads}]]
        } else {
            set rest [expr {$rest + $farads}]
        }
    }
    if {$rest > 0} {
        puts [format "  %-12s %6.2f fF" "others" [expr {1e15 * $rest}]]
    }
}
