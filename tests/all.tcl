#!/usr/bin/env tclsh
# Project tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
file mkdir [file join [file dirname $here] build tests]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1 -verbose {pass error}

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
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
