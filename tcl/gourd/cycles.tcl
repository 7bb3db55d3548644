package provide gourd::cycles 1.0
package require gourd::measure

namespace eval ::gourd::cycles {
    namespace export check_ops stimulus expected edges
}

# OPERATIONS
#
# An operation is a list: {W row data}, {R row} or {I}. Cycle n starts at
# the n-th rising edge of CLK, which stimulus places at (n + 0.5) tclk, so
# every run opens with half a cycle of precharge.

proc ::gourd::cycles::check_ops {ops} {
    if {[llength $ops] == 0} {
        error "cycles: empty operation list"
    }
    set index 0
    foreach op $ops {
        set kind [lindex $op 0]
        switch -- $kind {
            W {
                if {[llength $op] != 3} { error "cycles: operation $index '$op' is not {W row data}" }
                lassign $op - row data
                if {![string is integer -strict $row] || $row < 0 || $row > 15} { error "cycles: operation $index row '$row'" }
                if {$data ni {0 1}} { error "cycles: operation $index data '$data'" }
            }
            R {
                if {[llength $op] != 2} { error "cycles: operation $index '$op' is not {R row}" }
                set row [lindex $op 1]
                if {![string is integer -strict $row] || $row < 0 || $row > 15} { error "cycles: operation $index row '$row'" }
            }
            I {
                if {[llength $op] != 1} { error "cycles: operation $index '$op' is not {I}" }
            }
            default { error "cycles: operation $index has unknown kind '$kind'" }
        }
        incr index
    }
}

# Expected read data, one entry a cycle (empty for writes and idle cycles),
# from the memory contents in start (a dict row -> bit).
proc ::gourd::cycles::expected {ops start} {
    check_ops $ops
    set memory $start
    set result {}
    set index 0
    foreach op $ops {
        switch -- [lindex $op 0] {
            W {
                dict set memory [lindex $op 1] [lindex $op 2]
                lappend result {}
            }
            R {
                set row [lindex $op 1]
                if {![dict exists $memory $row]} {
                    error "cycles: operation $index reads row $row, which holds no known value"
                }
                lappend result [dict get $memory $row]
            }
            I { lappend result {} }
        }
        incr index
    }
    return $result
}

# STIMULUS
#
# PWL sources for CLK, EN, WE, A0..A3 and D. Times are ngspice expressions
# in tclk, so one file serves every clock period. Each source drives its
# macro pin through a source resistance.

proc ::gourd::cycles::stimulus {ops {resistance 200} {edge 100e-12} {launch 0.25e-9}} {
    check_ops $ops
    set count [llength $ops]

    # values per cycle
    foreach pin {EN WE A0 A1 A2 A3 D} { set levels($pin) {} }
    set lastRow 0
    set lastData 0
    foreach op $ops {
        lassign $op kind row data
        switch -- $kind {
            W { set en 1; set we 1; set lastRow $row; set lastData $data }
            R { set en 1; set we 0; set lastRow $row }
            I { set en 0; set we 0 }
        }
        lappend levels(EN) $en
        lappend levels(WE) $we
        foreach bit {0 1 2} { lappend levels(A$bit) [expr {($lastRow >> $bit) & 1}] }
        lappend levels(A3) [expr {($lastRow >> 3) & 1}]
        lappend levels(D) $lastData
    }

    set lines {}
    lappend lines "* CLOCK"
    set points [list 0 0]
    for {set n 0} {$n <= $count} {incr n} {
        set rise "($n+0.5)*tclk"
        set fall "($n+1)*tclk"
        lappend points "{$rise}" 0 "{$rise+$edge}" "{vdd}" "{$fall}" "{vdd}" "{$fall+$edge}" 0
    }
    lappend lines "vclk clk_source 0 pwl([join $points { }])"
    lappend lines "rclk clk_source CLK $resistance"

    lappend lines "* INPUTS"
    foreach pin {EN WE A0 A1 A2 A3 D} {
        set first [lindex $levels($pin) 0]
        set points [list 0 [expr {$first ? "{vdd}" : 0}]]
        set previous $first
        for {set n 1} {$n < $count} {incr n} {
            set level [lindex $levels($pin) $n]
            if {$level == $previous} { continue }
            set change "($n-0.5)*tclk+$launch"
            set from [expr {$previous ? "{vdd}" : 0}]
            set to [expr {$level ? "{vdd}" : 0}]
            lappend points "{$change}" $from "{$change+$edge}" $to
            set previous $level
        }
        set source [string tolower $pin]
        lappend lines "v$source ${source}_source 0 pwl([join $points { }])"
        lappend lines "r$source ${source}_source $pin $resistance"
    }
    return [join $lines \n]
}

# CLOCK EDGES

# Rising and falling 50% crossings of CLK, paired into cycles.
# Returns a list of {rise fall} pairs.
proc ::gourd::cycles::edges {times clock vdd} {
    set half [expr {0.5 * $vdd}]
    set result {}
    set from -1e99
    while 1 {
        set rise [::gourd::measure::crossing $times $clock $half rise $from]
        if {$rise eq {}} { break }
        set fall [::gourd::measure::crossing $times $clock $half fall $rise]
        if {$fall eq {}} { break }
        lappend result [list $rise $fall]
        set from $fall
    }
    return $result
}
