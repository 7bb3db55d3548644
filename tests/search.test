source [file join [file dirname [info script]] common.tcl]

proc step_at {threshold x} { expr {$x >= $threshold ? 1 : 0} }
proc bumpy {x} { expr {($x >= 1.6 && $x < 2.2) || $x >= 3.0 ? 1 : 0} }
proc linear {x} { expr {double($x)} }
proc square {x} { expr {$x * $x} }
proc falling {x} { expr {10.0 - $x} }
proc garbled {x} { return abc }

# FIRST FLAG

test first-flag-step "the search brackets a step at 2.3 within its tolerance" -body {
    set result [::gourd::search::first_flag {step_at 2.3} 1.0 4.0 4 0.02 12]
    list [expr {[dict get $result low] < 2.3}] [expr {[dict get $result high] >= 2.3}] \
        [expr {[dict get $result high] - [dict get $result low] <= 0.02}]
} -result {1 1 1}

test first-flag-step-factor "a step at 1.15 is not taken for one at 2.3" -body {
    set result [::gourd::search::first_flag {step_at 1.15} 1.0 4.0 4 0.02 12]
    format %.1f [dict get $result high]
} -result 1.2

test first-flag-bumpy "a flag that comes, goes and comes back is an error" -body {
    ::gourd::search::first_flag bumpy 1.0 4.0 7 0.02 20
} -returnCodes error -match glob -result {*not monotonic*}

test first-flag-low-end "a flag at the healthy end is an error" -body {
    ::gourd::search::first_flag {step_at 0.5} 1.0 4.0
} -returnCodes error -match glob -result {*already at the low end*}

test first-flag-never "no flag in the range is an error" -body {
    ::gourd::search::first_flag {step_at 9} 1.0 4.0
} -returnCodes error -match glob -result {*no flag up to*}

test first-flag-garbled "a trial that returns no 0 or 1 is an error" -body {
    ::gourd::search::first_flag garbled 1.0 4.0
} -returnCodes error -match glob -result {*not 0 or 1*}

test first-flag-count "the search stops at its count of trials" -body {
    ::gourd::search::first_flag {step_at 2.3} 1.0 4.0 4 1e-6 8
} -returnCodes error -match glob -result {*after 8 trials*}

# SOLVE

test solve-linear "a linear response meets 3 at 3" -body {
    format %.2f [dict get [::gourd::search::solve linear 3.0 1.0 4.0] x]
} -result 3.00

test solve-square "a square response meets 4 near 2, not 4" -body {
    set x [dict get [::gourd::search::solve square 4.0 1.0 4.0 0.02 12] x]
    expr {abs($x - 2.0) < 0.02}
} -result 1

test solve-falling "a response that falls with x is an error" -body {
    ::gourd::search::solve falling 8.0 1.0 4.0
} -returnCodes error -match glob -result {*not monotonic*}

test solve-outside "a target beyond the range is an error" -body {
    ::gourd::search::solve linear 5.0 1.0 4.0
} -returnCodes error -match glob -result {*outside*}

test solve-garbled "a trial that returns no number is an error" -body {
    ::gourd::search::solve garbled 3.0 1.0 4.0
} -returnCodes error -match glob -result {*not a number*}
