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

# NUMBERS

test finite-words "finite numbers pass, nan, inf and words do not" -body {
    lmap word {1.5 -2e-9 0 nan NaN -nan inf -Inf 1e400 abc {}} {::gourd::measure::finite $word}
} -result {1 1 1 0 0 0 0 0 0 0 0}

test read-nan "a nan in a waveform is an error" -body {
    ::gourd::measure::read_table [file join $casesDir nan.data]
} -returnCodes error -match glob -result {*line 3 holds 'nan', not a number*}

test read-inf "an inf in a waveform is an error" -body {
    ::gourd::measure::read_table [file join $casesDir inf.data]
} -returnCodes error -match glob -result {*line 3 holds 'inf', not a number*}

test worst-nan-either-place "a nan among numbers is an error wherever it stands" -body {
    lmap values {{nan 1.0 2.0} {1.0 nan 2.0} {1.0 2.0 nan}} {
        list [catch {::gourd::measure::worst $values max}] [catch {::gourd::measure::worst $values min}]
    }
} -result {{1 1} {1 1} {1 1}}

test worst-inf "an infinite value is an error, never the worst" -body {
    list [catch {::gourd::measure::worst {1.0 inf} max} message] $message \
        [catch {::gourd::measure::worst {-Inf 1.0} min}]
} -result {1 {measure: 'inf' is not a number} 1}

test peak-nan "a nan inside the window is an error" -body {
    ::gourd::measure::peak {0 1e-9 2e-9} {0.1 nan 0.2} 0 2e-9
} -returnCodes error -match glob -result {*'nan'*not a number*}

test peak-min-both-orders "the lowest value is found in either order" -body {
    list [::gourd::measure::peak {0 1 2} {0.3 0.2 0.1} 0 2 min] [::gourd::measure::peak {0 1 2} {0.1 0.2 0.3} 0 2 min]
} -result {0.1 0.1}

# TRIP RATIO

test trip-ratio-known "falls of 0.70 and 0.74 ns over 0.36 ns give a ratio of 2" -body {
    format %.4f [::gourd::measure::trip_ratio 0.70e-9 0.74e-9 0.36e-9]
} -result 2.0000

test trip-ratio-factor "a healthy fall twice as long halves the ratio" -body {
    format %.4f [::gourd::measure::trip_ratio 0.70e-9 0.74e-9 0.72e-9]
} -result 1.0000

test trip-ratio-bracket-mean "the ratio is the mean of the bracket, not either end" -body {
    format %.4f [::gourd::measure::trip_ratio 0.60e-9 1.00e-9 0.40e-9]
} -result 2.0000

test trip-ratio-swapped "a bracket whose unflagged cell is the slower is an error" -body {
    ::gourd::measure::trip_ratio 0.74e-9 0.70e-9 0.36e-9
} -returnCodes error -match glob -result {*more slowly than the flagged one*}

test trip-ratio-garbled "a nan, a word or a zero healthy fall is an error" -body {
    list [catch {::gourd::measure::trip_ratio 0.7e-9 0.74e-9 nan}] \
        [catch {::gourd::measure::trip_ratio abc 0.74e-9 0.36e-9}] \
        [catch {::gourd::measure::trip_ratio 0.7e-9 inf 0.36e-9}] \
        [catch {::gourd::measure::trip_ratio 0.7e-9 0.74e-9 0}] \
        [catch {::gourd::measure::trip_ratio -0.7e-9 0.74e-9 0.36e-9}]
} -result {1 1 1 1 1}
