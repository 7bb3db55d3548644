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
