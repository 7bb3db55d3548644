source [file join [file dirname [info script]] common.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs a bench's post script with the given environment; returns its exit
# status and its error output.
proc run_post {script environment} {
    set names {SIGNOFF_DIR SIGNOFF_VDD}
    foreach name $names {
        if {[info exists ::env($name)]} { set saved($name) $::env($name) }
        unset -nocomplain ::env($name)
    }
    foreach {name value} $environment { set ::env($name) $value }
    set status [catch {exec tclsh [file join $::root benches $script] 2>@1} output]
    foreach name $names {
        unset -nocomplain ::env($name)
        if {[info exists saved($name)]} { set ::env($name) $saved($name) }
    }
    # exec adds its own line when the child exits non-zero
    regsub {\nchild process exited abnormally$} [string trim $output] {} output
    return [list $status $output]
}

proc case_folder {name file} {
    set folder [file join [::tcltest::temporaryDirectory] post_$name]
    file mkdir $folder
    file copy -force [file join $::casesDir $file] [file join $folder $name.data]
    return $folder
}

foreach bench {checkerboard readmc loading slowclock} {
    test post-$bench-no-dir "$bench fails without SIGNOFF_DIR" -body {
        run_post $bench.tcl {SIGNOFF_VDD 1.2}
    } -result [list 1 "$bench: SIGNOFF_DIR is not set"]

    test post-$bench-garbled "$bench fails on a garbled waveform" -body {
        lassign [run_post $bench.tcl [list SIGNOFF_DIR [case_folder $bench garbled.data] SIGNOFF_VDD 1.2]] status output
        list $status [string match "*not a number*" $output]
    } -result {1 1}

    test post-$bench-missing-vector "$bench fails on a waveform without its vectors" -body {
        lassign [run_post $bench.tcl [list SIGNOFF_DIR [case_folder $bench ramp.data] SIGNOFF_VDD 1.2]] status output
        list $status [string match "$bench: *" $output]
    } -result {1 1}
}
