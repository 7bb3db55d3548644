package provide gourd::post 1.0
package require gourd::measure

namespace eval ::gourd::post {}

# Runs body for a bench's post step: reads NAME.data from SIGNOFF_DIR and
# the supply from SIGNOFF_VDD into the caller's table and vdd, then body.
# Any error is printed under the bench's name and ends the script with 1,
# so a missing or garbled waveform never yields a figure.
proc ::gourd::post::run {name body} {
    upvar 1 table table vdd vdd
    if {[catch {
        foreach variable {SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists ::env($variable)]} {
                error "$variable is not set"
            }
        }
        set vdd $::env(SIGNOFF_VDD)
        set table [::gourd::measure::read_table [file join $::env(SIGNOFF_DIR) $name.data]]
        uplevel 1 $body
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
