source [file join [file dirname [info script]] common.tcl]

set script [file join [file dirname [file dirname [file normalize [info script]]]] tcl net_capacitance.tcl]

proc run_script {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    # exec adds its own line when the child exits non-zero
    return [list $status [lindex [split $output \n] 0]]
}

proc report {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    if {$status} {
        error $output
    }
    return [string map {"  " " "} [regsub -all { +} $output { }]]
}

# KNOWN NETS

test total-known "a net's total adds its couplings, and numbered nets share one row" -body {
    report [file join $::casesDir net_capacitance.spice] array BL
} -result "BL 3.75 fF\n zeta 2.00 fF\n alpha 1.00 fF\n WL* 0.75 fF"

test order-reversed "the larger share comes first whichever name sorts first" -body {
    report [file join $::casesDir net_capacitance.spice] array BLB
} -result "BLB 3.01 fF\n alpha 2.00 fF\n zeta 1.00 fF\n others 0.01 fF"

test column-case "the column case's CLR adds its coupling to a monitor net and to ground" -body {
    report [file join $::casesDir wire_column.spice] column CLR
} -result "CLR 2.50 fF\n VSS 1.50 fF\n xpulse_t_repr 1.00 fF"

# BAD INPUT

test absent-net "a net without a capacitor fails by name" -body {
    run_script [file join $::casesDir net_capacitance.spice] array Q
} -result {1 {net_capacitance: no capacitor on Q in array}}

test garbled "a capacitor line cut short fails" -body {
    lindex [run_script [file join $::casesDir wire_garbled.spice] column CLR] 0
} -result 1

test missing-file "a missing netlist fails" -body {
    lindex [run_script [file join $::casesDir no_such.spice] array BL] 0
} -result 1

test no-net "a call without a net fails with its usage" -body {
    run_script [file join $::casesDir net_capacitance.spice] array
} -result {1 {net_capacitance: usage: net_capacitance.tcl EXTRACTED SUBCIRCUIT NET ...}}

