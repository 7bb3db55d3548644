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

# WORSE OF TWO MONITORS

test worse-ratio-high-first "2.6 is farther from 2.1 than 1.8, listed first" -body {
    ::gourd::search::worse_ratio {ratio_0 2.6 ratio_1 1.8}
} -result {ratio_0 2.6}

test worse-ratio-high-second "2.6 is farther from 2.1 than 1.8, listed second" -body {
    ::gourd::search::worse_ratio {ratio_0 1.8 ratio_1 2.6}
} -result {ratio_1 2.6}

test worse-ratio-low-first "1.5 is farther from 2.1 than 2.5, listed first" -body {
    ::gourd::search::worse_ratio {ratio_0 1.5 ratio_1 2.5}
} -result {ratio_0 1.5}

test worse-ratio-low-second "1.5 is farther from 2.1 than 2.5, listed second" -body {
    ::gourd::search::worse_ratio {ratio_0 2.5 ratio_1 1.5}
} -result {ratio_1 1.5}

test worse-ratio-not-largest "the worse ratio is not simply the larger one" -body {
    lindex [::gourd::search::worse_ratio {ratio_0 1.4 ratio_1 2.7}] 1
} -result 1.4

test worse-ratio-garbled "a ratio of nan is an error" -body {
    ::gourd::search::worse_ratio {ratio_0 nan ratio_1 2.0}
} -returnCodes error -match glob -result {*not a number*}

test worse-ratio-empty "no ratios is an error" -body {
    ::gourd::search::worse_ratio {}
} -returnCodes error -match glob -result {*no trip ratios*}

# FIRST FLAG FROM A GUESS

set calls 0
proc counted_step {threshold x} { incr ::calls; expr {$x >= $threshold ? 1 : 0} }

test near-above-guess "a step at 2.3 above a guess of 2.2 is bracketed within 0.15" -body {
    set result [::gourd::search::first_flag_near {step_at 2.3} 1.0 2.2 4.0 0.3 0.15 8]
    list [expr {[dict get $result low] < 2.3}] [expr {[dict get $result high] >= 2.3}] \
        [expr {[dict get $result high] - [dict get $result low] <= 0.15}]
} -result {1 1 1}

test near-below-guess "a step at 1.7 below a guess of 2.2 is bracketed within 0.15" -body {
    set result [::gourd::search::first_flag_near {step_at 1.7} 1.0 2.2 4.0 0.3 0.15 8]
    list [expr {[dict get $result low] < 1.7}] [expr {[dict get $result high] >= 1.7}] \
        [expr {[dict get $result high] - [dict get $result low] <= 0.15}]
} -result {1 1 1}

test near-far "a step at 3.6, far above the guess, is still found" -body {
    set result [::gourd::search::first_flag_near {step_at 3.6} 1.0 2.2 4.0 0.3 0.15 10]
    list [expr {[dict get $result low] < 3.6}] [expr {[dict get $result high] >= 3.6}] \
        [expr {[dict get $result high] - [dict get $result low] <= 0.15}]
} -result {1 1 1}

test near-count "a step next to the guess costs five trials with both ends" -body {
    set ::calls 0
    ::gourd::search::first_flag_near {counted_step 2.1} 1.0 2.2 4.0 0.3 0.15 8
    set ::calls
} -result 5

proc drops_out {x} { expr {$x >= 2.0 && $x < 3.5 ? 1 : 0} }

test near-drops-out "a flag that is gone again at the high end is an error" -body {
    ::gourd::search::first_flag_near drops_out 1.0 2.2 4.0 0.3 0.15 8
} -returnCodes error -match glob -result {*not monotonic*}

test near-low-end "a flag at the low end is an error" -body {
    ::gourd::search::first_flag_near {step_at 0.5} 1.0 2.2 4.0 0.3
} -returnCodes error -match glob -result {*already at the low end*}

test near-never "no flag up to the high end is an error" -body {
    ::gourd::search::first_flag_near {step_at 9} 1.0 2.2 4.0 0.6 0.15 12
} -returnCodes error -match glob -result {*no flag up to*}

test near-garbled "a trial that returns no 0 or 1 is an error" -body {
    ::gourd::search::first_flag_near garbled 1.0 2.2 4.0 0.3
} -returnCodes error -match glob -result {*not 0 or 1*}

# START-UP

set startupOps {{W 15 0} {R 15} {R 14} {R 15}}

test valid-first-read "ERR right in every read is valid from the first read, cycle 2" -body {
    ::gourd::search::valid_from $startupOps {0 1 0 1}
} -result 2

test valid-missed-first "a missed first degraded read moves validity to cycle 3" -body {
    ::gourd::search::valid_from $startupOps {0 0 0 1}
} -result 3

test valid-false-flag "a flagged healthy read moves validity to cycle 4" -body {
    ::gourd::search::valid_from $startupOps {0 1 1 1}
} -result 4

test valid-swapped "ERR high for the healthy row and low for the degraded one is never valid" -body {
    ::gourd::search::valid_from $startupOps {0 0 1 0}
} -returnCodes error -match glob -result {*never became valid*}

test valid-garbled "an ERR level that is not 0 or 1 is an error" -body {
    ::gourd::search::valid_from $startupOps {0 1 nan 1}
} -returnCodes error -match glob -result {*not 0 or 1*}

test valid-short "fewer ERR levels than operations is an error" -body {
    ::gourd::search::valid_from $startupOps {0 1 0}
} -returnCodes error -match glob -result {*operations against*}
