source [file join [file dirname [info script]] common.tcl]

set script [file join [file dirname [file dirname [file normalize [info script]]]] tcl trip_mismatch.tcl]

# A spec folder as signoff sim leaves it: values.csv and one run.log a
# sample. ratios is a dict corner -> list of 30 ratios (none for a search
# that found no trip point, silent for a log with neither), scales likewise or
# empty for 2.5 throughout, and timing a dict figure -> list of 30 values
# for tt, in place of the fixed ones below.
proc mismatch_folder {name ratios {scales {}} {timing {}}} {
    set folder [file join [::tcltest::temporaryDirectory] mismatch_$name]
    file delete -force $folder
    file mkdir $folder
    set lines [list row,where,value,unit,netlist]
    dict for {corner values} $ratios {
        set sample 0
        foreach value $values {
            incr sample
            if {$value ni {none silent}} {
                lappend lines "trip_ratio_mismatch,$corner sample $sample,$value,,schematic"
            }
            set scale 2.5
            if {[dict exists $scales $corner]} { set scale [lindex [dict get $scales $corner] [expr {$sample - 1}]] }
            set figures [dict create done_after_flag_ps 120.5 done_lead_ns 1.25 flag_lead_ns 1.37]
            if {$corner eq "tt"} {
                dict for {figure list} $timing { dict set figures $figure [lindex $list [expr {$sample - 1}]] }
            }
            file mkdir [file join $folder trip_blocks ${corner}_sample_$sample]
            set handle [open [file join $folder trip_blocks ${corner}_sample_$sample run.log] w]
            if {$value eq "none"} {
                puts $handle "th_ps = 371.2\ntrip: no trip point between scales 1.3 and 3.9\ntrip_scale = 1.32"
            } elseif {$value eq "silent"} {
                puts $handle "th_ps = 371.2\ntrip_scale = 1.32"
            } else {
                puts $handle "th_ps = 371.2\ntrip_ratio = $value\ntrip_scale = $scale"
            }
            dict for {figure figureValue} $figures {
                if {$figureValue ne "absent"} { puts $handle "$figure = $figureValue" }
            }
            close $handle
        }
    }
    set handle [open [file join $folder values.csv] w]
    puts $handle [join $lines \n]
    close $handle
    return $folder
}

proc run_mismatch {folder} {
    set note [file join $folder note.md]
    set status [catch {exec tclsh $::script $folder $note {make trip-mismatch} 2>@1} output]
    return [list $status $output]
}

proc alternating {low high} {
    set values {}
    for {set i 0} {$i < 15} {incr i} { lappend values $low $high }
    return $values
}

test mismatch-known "ratios of 1.9 and 2.1 give a mean of 2 and a sigma of 0.102" -body {
    lassign [run_mismatch [mismatch_folder known [dict create tt [alternating 1.9 2.1]]]] status output
    list $status [regexp {\| tt \| 30 \| 2.000 \| 0.102 \| 2.305 \| 2.100 \(sample 2\) \| 1.900 \(sample 1\) \| 0 \|} $output]
} -result {0 1}

test mismatch-order "the highest and lowest samples are found in either order" -body {
    lassign [run_mismatch [mismatch_folder order [dict create ss_cold [alternating 2.8 1.4]]]] status output
    list $status [regexp {\| ss_cold \| 30 \| 2.100 \| 0.712 \| 4.236 \| 2.800 \(sample 1\) \| 1.400 \(sample 2\) \| 30 \|} $output]
} -result {0 1}

test mismatch-nan "a nan ratio fails" -body {
    set values [alternating 1.9 2.1]
    lset values 7 nan
    lindex [run_mismatch [mismatch_folder nan [dict create tt $values]]] 0
} -result 1

test mismatch-short "a missing sample fails" -body {
    lassign [run_mismatch [mismatch_folder short [dict create tt [lrange [alternating 1.9 2.1] 1 end]]]] status output
    list $status [string match "*29 samples, 30 expected*" $output]
} -result {1 1}

test mismatch-range "a sample whose search never found a trip point fails" -body {
    set scales [lrepeat 30 2.5]
    lset scales 4 3.9
    lassign [run_mismatch [mismatch_folder range [dict create tt [alternating 1.9 2.1]] [dict create tt $scales]]] status output
    list $status [string match "*no trip point*tt sample 5*" $output]
} -result {1 1}

test mismatch-missing "a missing values file fails" -body {
    set folder [file join [::tcltest::temporaryDirectory] mismatch_none]
    file mkdir $folder
    lassign [run_mismatch $folder] status output
    list $status [string match "*no *values.csv*" $output]
} -result {1 1}

test mismatch-done-order "the smallest DONE after FLAG and the negative ones are found wherever they stand" -body {
    set after [lrepeat 30 100.0]
    lset after 0 -20.0
    lset after 29 -35.5
    set lead [lrepeat 30 1.5]
    lset lead 0 0.25
    lset lead 29 0.75
    lassign [run_mismatch [mismatch_folder done_order [dict create tt [alternating 1.9 2.1]] {} [dict create done_after_flag_ps $after done_lead_ns $lead]]] status output
    list $status [regexp {\| tt \| -35.5 \(sample 30\) \| 2 \| 0.250 \(sample 1\) \| 0 \| 1.370 \(sample 1\) \| 0 \|} $output]
} -result {0 1}

test mismatch-flag-late "a FLAG after the capture counts below 0 and stays apart from the DONE lead" -body {
    set flag [lrepeat 30 1.0]
    lset flag 11 -0.125
    lassign [run_mismatch [mismatch_folder flag_late [dict create tt [alternating 1.9 2.1]] {} [dict create flag_lead_ns $flag]]] status output
    list $status [regexp {\| tt \| 120.5 \(sample 1\) \| 0 \| 1.250 \(sample 1\) \| 0 \| -0.125 \(sample 12\) \| 1 \|} $output]
} -result {0 1}

test mismatch-done-garbled "a DONE lead of nan fails" -body {
    set lead [lrepeat 30 1.0]
    lset lead 3 nan
    lassign [run_mismatch [mismatch_folder done_nan [dict create tt [alternating 1.9 2.1]] {} [dict create done_lead_ns $lead]]] status output
    list $status [string match "*no done_lead_ns*sample_4*" $output]
} -result {1 1}

test mismatch-done-missing "a log without DONE after FLAG fails" -body {
    set after [lrepeat 30 50.0]
    lset after 6 absent
    lassign [run_mismatch [mismatch_folder done_missing [dict create tt [alternating 1.9 2.1]] {} [dict create done_after_flag_ps $after]]] status output
    list $status [string match "*no done_after_flag_ps*sample_7*" $output]
} -result {1 1}

test mismatch-no-trip "a sample without a trip point is listed and counted outside, and the rest keep their statistics" -body {
    set values [alternating 1.9 2.1]
    lset values 29 none
    lassign [run_mismatch [mismatch_folder no_trip [dict create ss_cold $values]]] status output
    list $status [regexp {\| ss_cold \| 29 \| 1.997 \| [0-9.]+ \| [0-9.]+ \| 2.100 \(sample 2\) \| 1.900 \(sample 1\) \| 1 \|} $output] \
        [string match "*ss_cold sample 30 (no trip point between scales 1.3 to 3.9)*" $output]
} -result {1 1 1}

test mismatch-no-reason "a sample with neither a ratio nor a reason fails" -body {
    set values [alternating 1.9 2.1]
    lset values 3 silent
    lassign [run_mismatch [mismatch_folder no_reason [dict create tt $values]]] status output
    list $status [string match "*tt sample 4 has no trip ratio and no reason*" $output]
} -result {1 1}

test mismatch-logs-only "with no rows in the values file the ratios come from the samples' logs" -body {
    set folder [mismatch_folder logs_only [dict create tt [alternating 1.9 2.1]]]
    set handle [open [file join $folder values.csv] w]
    puts $handle row,where,value,unit,netlist
    close $handle
    lassign [run_mismatch $folder] status output
    list $status [regexp {\| tt \| 30 \| 2.000 \| 0.102 \| 2.305 \| 2.100 \(sample 2\) \| 1.900 \(sample 1\) \| 0 \|} $output]
} -result {0 1}
