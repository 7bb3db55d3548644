package require tcltest 2
package require gourd::measure
package require gourd::cycles
package require gourd::score
package require gourd::search

set casesDir [file join [file dirname [file normalize [info script]]] cases]

# tcltest's test, noting the name of every case that fails
proc test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::gourd_failed $name
    }
}

# A sampled waveform: a piecewise-linear list of {time value} corners,
# sampled every step seconds up to stop.
proc pwl_samples {corners step stop} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop + 1e-18} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        set previous [lindex $corners 0]
        set value [lindex $previous 1]
        foreach corner [lrange $corners 1 end] {
            lassign $previous t0 v0
            lassign $corner t1 v1
            if {$t >= $t0 && $t <= $t1} {
                set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
            if {$t > $t1} { set value $v1 }
            set previous $corner
        }
        lappend values $value
    }
    return [list $times $values]
}
