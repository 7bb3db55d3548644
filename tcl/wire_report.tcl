#!/usr/bin/env tclsh
# Wire of the extracted column's monitor: the toggling sum, the budget scale and the heaviest nets.
lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require gourd::wire

set budget 55e-15
set shown 25

if {[catch {
    if {[llength $argv] != 1} {
        error "usage: wire_report.tcl EXTRACTED_COLUMN"
    }
    set handle [open [lindex $argv 0]]
    set text [read $handle]
    close $handle
    lassign [::gourd::wire::toggling_sum $text] sum part
    set budgetScale [::gourd::wire::budget_scale $sum $part $budget]
    set rows {}
    dict for {net farads} [::gourd::wire::totals $text] {
        if {[::gourd::wire::monitor_net $net] || [string toupper $net] in $::gourd::wire::strobes} {
            lappend rows [list $net $farads]
        }
    }
} message]} {
    puts stderr "wire_report: $message"
    exit 1
}

puts [format "toggling_wire_ff = %.2f" [expr {1e15 * $sum}]]
puts [format "toggling_wire_held_ff = %.2f" [expr {1e15 * ($sum - $part)}]]
puts [format "monitor_and_strobe_nets = %d" [llength $rows]]
puts [format "budget_scale = %.4f" $budgetScale]
foreach row [lrange [lsort -real -decreasing -index 1 $rows] 0 [expr {$shown - 1}]] {
    puts [format "%-20s %6.2f fF" {*}[list [lindex $row 0] [expr {1e15 * [lindex $row 1]}]]]
}
