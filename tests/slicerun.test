source [file join [file dirname [info script]] common.tcl]
package require gourd::slicerun

# LOG SCAN

test log-finished "a log that reached the end of its transient passes" -body {
    ::gourd::slicerun::check_log [file join $casesDir ngspice_finished.txt] trial.sp
} -result {}

test log-timestep "a timestep too small is an error even with data rows after it" -body {
    ::gourd::slicerun::check_log [file join $casesDir ngspice_timestep.txt] trial.sp
} -returnCodes error -match glob -result {*reported 'timestep too small' on trial.sp*}

test log-error "an ngspice error line fails the run" -body {
    ::gourd::slicerun::check_log [file join $casesDir ngspice_error.txt] trial.sp
} -returnCodes error -match glob -result {*reported 'Error: ' on trial.sp*}

test log-unfinished "a log that stops before the data rows is an error" -body {
    ::gourd::slicerun::check_log [file join $casesDir ngspice_unfinished.txt] trial.sp
} -returnCodes error -match glob -result {*did not finish*}

test log-garbled "a garbled log with no rows is an error" -body {
    ::gourd::slicerun::check_log [file join $casesDir ngspice_garbled.txt] trial.sp
} -returnCodes error -match glob -result {*did not finish*}

test log-missing "a missing log is an error" -body {
    ::gourd::slicerun::check_log [file join $casesDir no_such.txt] trial.sp
} -returnCodes error -match glob -result {*no ngspice log*}

# START STATES

test contents-default "the critical cell starts at 0, Q at 0 and the write driver holds the 1 to come" -body {
    set text [::gourd::slicerun::checkerboard_ic xs xcritical]
    list [string match {*v(xcritical.q)=0 v(xcritical.qb)={vdd}*} $text] \
        [string match {*v(xs.xcolumn.xsense.hold)=0 v(xs.xcolumn.xsense.holdb)={vdd}*} $text] \
        [string match {*v(xs.xcolumn.xwrite.data)={vdd} v(xs.xcolumn.xwrite.datab)=0*} $text]
} -result {1 1 1}

test contents-critical-one "a critical cell that starts at 1 gives Q at 1 and a write of 0 to come" -body {
    set text [::gourd::slicerun::checkerboard_ic xs xcritical 1]
    list [string match {*v(xcritical.q)={vdd} v(xcritical.qb)=0*} $text] \
        [string match {*v(xs.xcolumn.xsense.hold)={vdd} v(xs.xcolumn.xsense.holdb)=0*} $text] \
        [string match {*v(xs.xcolumn.xwrite.data)=0 v(xs.xcolumn.xwrite.datab)={vdd}*} $text]
} -result {1 1 1}

test contents-latches "both monitor latches clear, ERR low, the row 15 write latched" -body {
    set text [::gourd::slicerun::checkerboard_ic xs xcritical]
    list [regexp -all {v\(xs\.xcolumn\.flag_[tc]\)=0} $text] \
        [string match {*v(xs.xcolumn.xerr.s)={vdd} v(xs.xcolumn.xerr.sb)=0*} $text] \
        [regexp -all {v\(xs\.al[0-3]\)=\{vdd\}} $text] \
        [string match "*v(xs.xcontrol.wex)=0 v(xs.xcontrol.wel)={vdd}*" $text]
} -result {2 1 4 1}

test contents-opposite "the slow-clock contents start the critical cell at 1 and the 16 drawn cells of its column at 1" -body {
    set text [::gourd::slicerun::opposite_ic xs xcritical]
    list [string match {*v(xcritical.q)={vdd}*} $text] [regexp -all {v\(xs\.xcolumn\.xcell[0-9]+\.q\)=\{vdd\}} $text]
} -result {1 16}

test contents-bad-bit "a start value other than 0 or 1 fails" -body {
    ::gourd::slicerun::checkerboard_ic xs xcritical 2
} -returnCodes error -match glob -result {*not 0 or 1*}

# SCHEMATIC OR EXTRACTED COLUMN

test column-schematic "a netlist without the column keeps its schematic and hierarchical names" -body {
    set files [::gourd::slicerun::column_files [file join $casesDir netlist_schematic.spice]]
    list [lindex $files 0] [::gourd::slicerun::column_net xs xsense.hold] \
        [string match {*v(xs.xcolumn.xcell0.q)=*} [::gourd::slicerun::checkerboard_ic xs xcritical]]
} -result {netlists/column.spice xs.xcolumn.xsense.hold 1}

test column-extracted "a netlist that holds the column drops its schematic and takes the flat names" -body {
    set files [::gourd::slicerun::column_files [file join $casesDir netlist_extracted.spice]]
    set text [::gourd::slicerun::checkerboard_ic xs xcritical]
    list [expr {"netlists/column.spice" in $files}] [::gourd::slicerun::column_net xs xerr.sb] \
        [regexp -all {v\(xs\.xcolumn\.xcell[0-9]+_q\)} $text] [string match {*xcolumn.xcell0.q*} $text] \
        [string match {*v(xcritical.q)=0*} $text]
} -cleanup {
    ::gourd::slicerun::column_files [file join $casesDir netlist_schematic.spice]
} -result {0 xs.xcolumn.xerr_sb 16 0 1}

test wire-schematic "the slice keeps its bitline wire estimate on the column's schematic" -body {
    ::gourd::slicerun::column_files [file join $casesDir netlist_schematic.spice]
    ::gourd::slicerun::core_parameters
} -result {}

test wire-extracted "the slice drops its bitline wire estimate on the extracted column" -body {
    ::gourd::slicerun::column_files [file join $casesDir netlist_extracted.spice]
    ::gourd::slicerun::core_parameters
} -cleanup {
    ::gourd::slicerun::column_files [file join $casesDir netlist_schematic.spice]
} -result { bitline_wire=0}

test column-missing-netlist "a netlist that cannot be read fails" -body {
    ::gourd::slicerun::column_files [file join $casesDir no_such.spice]
} -returnCodes error -match glob -result {*cannot read the netlist*}
