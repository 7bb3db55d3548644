source [file join [file dirname [info script]] common.tcl]

# TABLES

test read-good "a wrdata file reads into named columns" -body {
    set table [::gourd::measure::read_table [file join $casesDir ramp.data]]
    list [dict keys $table] [lindex [dict get $table v(bl)] 2]
} -result {{time v(bl) v(clk)} 0.000000e+00}

test read-missing "a missing file is an error" -body {
    ::gourd::measure::read_table [file join $casesDir no_such.data]
} -returnCodes error -match glob -result {*no waveform file*}

test read-garbled "a field that is no number is an error" -body {
    ::gourd::measure::read_table [file join $casesDir garbled.data]
} -returnCodes error -match glob -result {*line 3 holds '1.2oo000e+00'*}

test read-short-row "a row with a field missing is an error" -body {
    ::gourd::measure::read_table [file join $casesDir short_row.data]
} -returnCodes error -match glob -result {*line 3 has 2 fields, expected 3*}

test read-headless "a file without vector names is an error" -body {
    ::gourd::measure::read_table [file join $casesDir headless.data]
} -returnCodes error -match glob -result {*a number*where a name belongs*}

test column-missing "asking for a vector that was not saved is an error" -body {
    ::gourd::measure::column [dict create time {0 1}] q
} -returnCodes error -match glob -result {*no vector 'q'*}

# CROSSINGS

test crossing-fall "a falling ramp crosses half supply at its middle" -body {
    lassign [pwl_samples {{0 1.2} {1e-9 1.2} {2e-9 0}} 10e-12 3e-9] times values
    format %.4g [::gourd::measure::crossing $times $values 0.6 fall]
} -result 1.5e-09

test crossing-wrong-edge "a falling ramp has no rising crossing" -body {
    lassign [pwl_samples {{0 1.2} {1e-9 1.2} {2e-9 0}} 10e-12 3e-9] times values
    ::gourd::measure::crossing $times $values 0.6 rise
} -result {}

test crossing-window "a crossing before the window is not taken" -body {
    lassign [pwl_samples {{0 0} {1e-9 1.2} {2e-9 0} {3e-9 1.2}} 10e-12 3e-9] times values
    format %.4g [::gourd::measure::crossing $times $values 0.6 rise 1e-9]
} -result 2.5e-09

test crossing-direction "a direction other than rise or fall is an error" -body {
    ::gourd::measure::crossing {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test value-outside "a sample outside the run is an error" -body {
    ::gourd::measure::value_at {0 1e-9} {0 1} 2e-9
} -returnCodes error -match glob -result {*outside*}

# FALL TIME

test fall-1ns "a 1 ns full-swing ramp falls from 80% to 30% in 0.5 ns" -body {
    lassign [pwl_samples {{0 1.2} {1e-9 1.2} {2e-9 0}} 5e-12 4e-9] times values
    format %.3g [::gourd::measure::fall_time $times $values 1.2 0 4e-9]
} -result 5e-10

test fall-2ns "a ramp twice as slow gives twice the fall time" -body {
    lassign [pwl_samples {{0 1.2} {1e-9 1.2} {3e-9 0}} 5e-12 4e-9] times values
    format %.3g [::gourd::measure::fall_time $times $values 1.2 0 4e-9]
} -result 1e-09

test fall-rising "a rising bitline has no fall time" -body {
    lassign [pwl_samples {{0 0} {1e-9 0} {2e-9 1.2}} 5e-12 4e-9] times values
    ::gourd::measure::fall_time $times $values 1.2 0 4e-9
} -returnCodes error -match glob -result {*never fell through 80%*}

test fall-stuck "a bitline that stops at half supply is an error" -body {
    lassign [pwl_samples {{0 1.2} {1e-9 1.2} {2e-9 0.6}} 5e-12 4e-9] times values
    ::gourd::measure::fall_time $times $values 1.2 0 4e-9
} -returnCodes error -match glob -result {*not 30%*}

# WORST CASE

test worst-max-ascending "the largest value is found at the end" -body {
    ::gourd::measure::worst {1.1 2.2 3.3} max
} -result 3.3

test worst-max-descending "the largest value is found at the start" -body {
    ::gourd::measure::worst {3.3 2.2 1.1} max
} -result 3.3

test worst-min-both-orders "the smallest value is found in either order" -body {
    list [::gourd::measure::worst {1.1 2.2 3.3} min] [::gourd::measure::worst {3.3 2.2 1.1} min]
} -result {1.1 1.1}

test worst-empty "an empty list is an error, never zero" -body {
    ::gourd::measure::worst {} max
} -returnCodes error -match glob -result {*no values*}

test worst-garbled "a word that is no number is an error" -body {
    ::gourd::measure::worst {1.0 abc} max
} -returnCodes error -match glob -result {*'abc' is not a number*}

test peak-window "the peak is taken inside the window only" -body {
    lassign [pwl_samples {{0 0} {1e-9 0.9} {2e-9 0} {3e-9 0.2} {4e-9 0}} 10e-12 4e-9] times values
    format %.3g [::gourd::measure::peak $times $values 2e-9 4e-9]
} -result 0.2
