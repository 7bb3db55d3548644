source [file join [file dirname [info script]] common.tcl]
package require gourd::wire

proc read_case {name} {
    set handle [open [file join $::casesDir $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc capacitor_values {text} {
    set result [dict create]
    foreach entry [::gourd::wire::capacitors $text] {
        dict set result [lindex $entry 1] [format %.4g [expr {1e15 * [lindex $entry 4]}]]
    }
    return $result
}

# SCALING

test scale-known "monitor nets scale by f, the bitlines, the cells and the strobes alone do not" -body {
    capacitor_values [::gourd::wire::scale [read_case wire_column.spice] 0.2]
} -result {Cw0 0.4 Cw1 0.2 Cw2 3 Cw3 4 Cw4 0.5 Cw5 1.5 Cw6 0.05}

test scale-double "a factor of 2 doubles the monitor's wire" -body {
    capacitor_values [::gourd::wire::scale [read_case wire_column.spice] 2]
} -result {Cw0 4 Cw1 2 Cw2 3 Cw3 4 Cw4 0.5 Cw5 1.5 Cw6 0.5}

test scale-held-coupling "a coupling between a monitor net and a held bitline keeps its value" -body {
    set text [::gourd::wire::scale [read_case wire_column.spice] 0.1]
    list [regexp -line {^Cw2 low_t MBL 3e-15$} $text] [::gourd::wire::scaled low_t MBL] [::gourd::wire::scaled MBLB xpulse_c_repr]
} -result {1 0 0}

test scale-bitlines "a bitline factor scales the held nets' capacitors alone, the monitor's by their own factor" -body {
    capacitor_values [::gourd::wire::scale [read_case wire_column.spice] 0.2 column 0.5]
} -result {Cw0 0.4 Cw1 0.2 Cw2 1.5 Cw3 2 Cw4 0.5 Cw5 1.5 Cw6 0.05}

test scale-bad-bitline-factor "a bitline factor that is not a number fails" -body {
    ::gourd::wire::scale [read_case wire_column.spice] 0.2 column -1
} -returnCodes error -match glob -result {*'-1' is not a number*}

test scale-outside-column "a capacitor outside the column's subcircuit is left alone" -body {
    regexp -line {^c1 BL VSS 1f$} [::gourd::wire::scale [read_case wire_column.spice] 0.1]
} -result 1

test scale-garbled "a capacitor line cut short fails" -body {
    ::gourd::wire::scale [read_case wire_garbled.spice] 0.5
} -returnCodes error -match glob -result {*capacitor line 4 has 3 fields*}

test scale-bad-value "a capacitance that is not a number fails" -body {
    ::gourd::wire::scale ".subckt column A VSS\nCw0 pulse_t VSS 2x15\n.ends column" 0.5
} -returnCodes error -match glob -result {*'2x15' is not a capacitance*}

test scale-no-column "a netlist without the column fails" -body {
    ::gourd::wire::scale [read_case netlist_schematic.spice] 0.5
} -returnCodes error -match glob -result {*no subcircuit column*}

test scale-bad-factor "a factor that is not a number fails" -body {
    ::gourd::wire::scale [read_case wire_column.spice] abc
} -returnCodes error -match glob -result {*not a number*}

# SUMS

test toggling-known "the toggling wire counts a coupling once for each counted net it touches" -body {
    lassign [::gourd::wire::toggling_sum [read_case wire_column.spice]] sum part
    list [format %.3f [expr {1e15 * $sum}]] [format %.3f [expr {1e15 * $part}]]
} -result {9.000 4.500}

test totals-known "net totals add every capacitor on the net" -body {
    set totals [::gourd::wire::totals [read_case wire_column.spice]]
    list [format %.2f [expr {1e15 * [dict get $totals CLR]}]] [format %.2f [expr {1e15 * [dict get $totals VSS]}]]
} -result {2.50 7.50}

test budget-known "the budget scale brings the toggling wire to the budget" -body {
    format %.4f [::gourd::wire::budget_scale 9e-15 6.5e-15 5e-15]
} -result 0.3846

test budget-out-of-reach "a held part above the budget fails" -body {
    ::gourd::wire::budget_scale 9e-15 6.5e-15 2e-15
} -returnCodes error -match glob -result {*exceeds the budget*}

# NETS

test nets-known "ports and device nodes are nets, models and parameters are not" -body {
    set nets [::gourd::wire::nets [read_case wire_column.spice]]
    list [expr {"xdetect_t_xn" in $nets}] [expr {"xpulse_t_sider" in $nets}] [expr {"ARM" in $nets}] \
        [expr {"sg13_lv_pmos" in $nets}] [expr {"done_t" in $nets}]
} -result {1 1 1 0 0}

test nets-present "probed nets that the column holds pass" -body {
    ::gourd::wire::require_nets [read_case wire_column.spice] {pulse_t xpulse_t_repr}
} -result {}

test nets-absent "a probed net that the column lacks fails by name" -body {
    ::gourd::wire::require_nets [read_case wire_column.spice] {pulse_t done_t}
} -returnCodes error -match glob -result {*net done_t is not in the extracted column*}
