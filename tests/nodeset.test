source [file join [file dirname [info script]] common.tcl]
package require gourd::nodeset

# OPERATING POINT FROM A LOG

test solution-known "the solution table gives every node, lower case, and no branch current" -body {
    set solution [::gourd::nodeset::solution [file join $casesDir ngspice_solution.txt]]
    list [dict size $solution] [dict get $solution xs.xcolumn.xsense.taila] \
        [dict get $solution bl] [dict exists $solution vdd#branch]
} -result {8 1.05614 1.2 0}

test solution-missing "a missing log is an error" -body {
    ::gourd::nodeset::solution [file join $casesDir no_such.txt]
} -returnCodes error -match glob -result {*no ngspice log*}

test solution-no-table "a log without the solution table is an error" -body {
    ::gourd::nodeset::solution [file join $casesDir ngspice_error.txt]
} -returnCodes error -match glob -result {*no initial transient solution*}

test solution-empty "a table that holds no node is an error" -body {
    ::gourd::nodeset::solution [file join $casesDir ngspice_unfinished.txt]
} -returnCodes error -match glob -result {*is empty*}

test solution-nan "a node at nan is an error" -body {
    ::gourd::nodeset::solution [file join $casesDir ngspice_solution_nan.txt]
} -returnCodes error -match glob -result {*'nan' for xs.xcolumn.xerr.xff.net9*}

test solution-garbled "a line that is not a name and a number is an error" -body {
    ::gourd::nodeset::solution [file join $casesDir ngspice_solution_garbled.txt]
} -returnCodes error -match glob -result {*unreadable solution line*}

# NODES WITH A START VALUE

test ic-nodes "names of an .ic and its continuation lines, and nothing from a .nodeset" -body {
    ::gourd::nodeset::ic_nodes [join {
        "* deck"
        ".IC v(xs.A)={vdd} v(b.c)=0"
        "+ v( xcritical.q )=0"
        ".nodeset v(xs.other)=0"
        "+ v(xs.also)=0"
    } \n]
} -result {b.c xcritical.q xs.a}

# NODESET TEXT

test lines-known "values as fractions of the supply, top-level and excluded nodes left out" -body {
    set solution [::gourd::nodeset::solution [file join $casesDir ngspice_solution.txt]]
    ::gourd::nodeset::lines $solution 1.2 {xcritical.q xs.xcolumn.flag_t}
} -result [join {
    .nodeset
    "+ v(xs.xcolumn.xsense.taila)={0.8801*vdd}"
    "+ v(xs.xcolumn.xpulse_t.xrcr.1)=0"
    "+ v(xs.xcolumn.xerr.xff.net9)={0.8551*vdd}"
    "+ v(xs.xcolumn.xwrite.gblb_mid)=0"
} \n]

test lines-half-supply "a solution at half the supply gives half the fraction, and a rail node stays at the rail" -body {
    ::gourd::nodeset::lines [dict create x.a 0.6 x.b 1.2] 1.2 {}
} -result ".nodeset\n+ v(x.a)={0.5*vdd}\n+ v(x.b)={vdd}"

test lines-bad-supply "a supply that is not a positive number is an error" -body {
    list [catch {::gourd::nodeset::lines [dict create x.a 0.6] 0 {}}] \
        [catch {::gourd::nodeset::lines [dict create x.a 0.6] nan {}}] \
        [catch {::gourd::nodeset::lines [dict create x.a 0.6] {} {}}]
} -result {1 1 1}

test lines-nothing-left "a solution with no node left to set is an error" -body {
    ::gourd::nodeset::lines [dict create bl 1.2 x.a 0.6] 1.2 {x.a}
} -returnCodes error -match glob -result {*no node*}
