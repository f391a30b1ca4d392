#!/usr/bin/env tclsh
# Project tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Take the test folder from the command line, tests/ by default
set testdir $here
if {$argc > 0} {
    set testdir [file normalize [lindex $argv 0]]
}
file mkdir [file join $root build tests]
configure -testdir $testdir -tmpdir [file join $root build tests] -singleproc 1 -verbose {pass error}

set failed 0
set passed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    # called for each file and once more for the whole run, so the last call holds the totals
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}

# A file that fails while it is sourced runs none of its tests and counts no failure, so the
# result of runAllTests is kept as well.
set file_errors [runAllTests]
puts "$passed passed, $failed failed"
exit [expr {$file_errors || $failed > 0 || $passed == 0}]
