#!/usr/bin/env tclsh
# Runs a slice bench on a copy of the extracted column whose monitor wire is scaled by wire_scale.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require gourd::wire

# The architecture's toggling wire budget of one column
set budget 55e-15

if {[catch {
    if {[llength $argv] < 1} {
        error "usage: wire.tcl BENCH_SCRIPT \[ARGUMENT ...\]"
    }
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_WIRE_SCALE} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "$name is not set (run with --at wire_scale=F)"
        }
    }
    set factor $::env(SIGNOFF_WIRE_SCALE)

    # The bitlines' own wire is held unless bitline_scale is given, which
    # serves to separate the bitline's 1/C_BL effect from the monitor's wire
    set bitlineFactor 1
    if {[info exists ::env(SIGNOFF_BITLINE_SCALE)] && $::env(SIGNOFF_BITLINE_SCALE) ne {}} {
        set bitlineFactor $::env(SIGNOFF_BITLINE_SCALE)
    }
    set handle [open $::env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle

    # SCALED COPY
    # signoff's own extracted-netlist key refuses a netlist with less than
    # half of Magic's capacitance, so the copy is written here and handed
    # to the bench in place of signoff's netlist.
    set scaled [::gourd::wire::scale $text $factor column $bitlineFactor]
    set path [file join $::env(SIGNOFF_DIR) column_wire_scaled.spice]
    set handle [open $path w]
    puts -nonewline $handle $scaled
    close $handle

    lassign [::gourd::wire::toggling_sum $text] sum part
    lassign [::gourd::wire::toggling_sum $scaled] scaledSum -
    set budgetScale [::gourd::wire::budget_scale $sum $part $budget]

    # Wire on each bitline with its monitor input, joined in the slice
    set totals [::gourd::wire::totals $scaled]
    foreach {bitline input} {BL MBL BLB MBLB} {
        set wire($bitline) 0.0
        foreach net [list $bitline $input] {
            if {![dict exists $totals $net]} {
                error "the extracted column has no capacitor on $net"
            }
            set wire($bitline) [expr {$wire($bitline) + [dict get $totals $net]}]
        }
    }
} message]} {
    puts stderr "wire: $message"
    exit 1
}

puts [format "wire_scale = %s" $factor]
puts [format "bitline_scale = %s" $bitlineFactor]
puts [format "toggling_wire_ff = %.2f" [expr {1e15 * $sum}]]
puts [format "toggling_wire_held_ff = %.2f" [expr {1e15 * ($sum - $part)}]]
puts [format "toggling_wire_scaled_ff = %.2f" [expr {1e15 * $scaledSum}]]
puts [format "budget_scale = %.4f" $budgetScale]
puts [format "bl_wire_ff = %.2f" [expr {1e15 * $wire(BL)}]]
puts [format "blb_wire_ff = %.2f" [expr {1e15 * $wire(BLB)}]]
flush stdout

set ::env(SIGNOFF_NETLIST) $path
set status [catch {exec tclsh {*}$argv >@ stdout 2>@ stderr}]
exit [expr {$status ? 1 : 0}]
