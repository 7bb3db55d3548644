source [file join [file dirname [info script]] common.tcl]

# OPERATIONS

test ops-unknown "an unknown operation is an error" -body {
    ::gourd::cycles::check_ops {{W 15 1} {X 3}}
} -returnCodes error -match glob -result {*unknown kind 'X'*}

test ops-row-range "a row outside 0 to 15 is an error" -body {
    ::gourd::cycles::check_ops {{R 16}}
} -returnCodes error -match glob -result {*row '16'*}

test ops-data "write data other than 0 or 1 is an error" -body {
    ::gourd::cycles::check_ops {{W 3 2}}
} -returnCodes error -match glob -result {*data '2'*}

test ops-empty "an empty sequence is an error" -body {
    ::gourd::cycles::check_ops {}
} -returnCodes error -match glob -result {*empty*}

test expected-data "reads return the data last written to their row" -body {
    ::gourd::cycles::expected {{W 15 0} {W 14 1} {R 15} {R 14} {I} {W 15 1} {R 15}} {}
} -result {{} {} 0 1 {} {} 1}

test expected-unwritten "a read of a row never written is an error" -body {
    ::gourd::cycles::expected {{W 15 0} {R 14}} {}
} -returnCodes error -match glob -result {*reads row 14*}

# STIMULUS

test stimulus-launch "inputs for cycle 1 change 0.25 ns after the first rising edge, the stated hold time" -body {
    set text [::gourd::cycles::stimulus {{W 15 0} {R 15}}]
    regexp -line {^vwe we_source 0 pwl\((.*)\)$} $text - points
    set points
} -result {0 {vdd} {(1-0.5)*tclk+0.25e-9} {vdd} {(1-0.5)*tclk+0.25e-9+100e-12} 0}

test stimulus-address "the address bits follow the row, A0 the lowest" -body {
    set text [::gourd::cycles::stimulus {{R 14} {R 13}}]
    set found {}
    foreach pin {a0 a1 a2 a3} {
        regexp -line "^v$pin ${pin}_source 0 pwl\\((.*)\\)\$" $text - points
        lappend found [lindex $points 1]
    }
    set found
} -result {0 vdd vdd vdd}

test stimulus-source-resistance "every pin is driven through a resistance" -body {
    set text [::gourd::cycles::stimulus {{R 1}}]
    llength [regexp -all -inline -line {^r\S+ \S+_source \S+ 200$} $text]
} -result 8

# CLOCK EDGES

test edges-pairs "a 10 ns clock gives rise and fall pairs at its 50% points" -body {
    lassign [pwl_samples {{0 0} {5e-9 0} {5.1e-9 1.2} {10e-9 1.2} {10.1e-9 0} {15e-9 0} {15.1e-9 1.2} {20e-9 1.2} {20.1e-9 0}} 10e-12 22e-9] times values
    set result {}
    foreach pair [::gourd::cycles::edges $times $values 1.2] {
        lappend result [lmap t $pair {format %.4g $t}]
    }
    set result
} -result {{5.05e-09 1.005e-08} {1.505e-08 2.005e-08}}
