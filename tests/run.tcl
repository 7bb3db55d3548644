#!/usr/bin/env tclsh
package require tcltest 2

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]

# Cases that fail today and are kept as listed misses. A name here is
# reported but does not fail the run; one that passes must leave the list.
set misses {}

# scratch files of the cases go under build/, never into the tree
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
::tcltest::configure -testdir $here -file *.test -verbose {} -singleproc 1 -tmpdir $scratch
set failedNames {}
proc ::tcltest::cleanupTestsHook {} {}

set passed 0
set failed 0
set missed 0
foreach file [lsort [glob -directory $here *.test]] {
    set ::tcltest::numTests(Passed) 0
    set ::tcltest::numTests(Failed) 0
    set ::tcltest::numTests(Total) 0
    set ::tcltest::failFiles {}
    array unset ::tcltest::createdNewFiles
    set ::gourd_failed {}
    source $file
    incr passed $::tcltest::numTests(Passed)
    foreach name $::gourd_failed {
        if {$name in $misses} {
            incr missed
            puts "listed miss: $name"
        } else {
            incr failed
            puts "FAILED: $name"
        }
    }
}
foreach name $misses {
    puts "listed miss still open: $name"
}
puts "$passed passed, [expr {$failed + $missed}] failed"
if {$missed} { puts "of the failures, $missed are listed misses" }
exit [expr {$failed > 0}]
