# Test harness on scratch folders

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Refuse to run inside a scratch harness: one that ignored its folder would source this file again
# and recurse without end.
if {[info exists env(CHANNEL_SCRATCH_HARNESS)]} {
    error "harness.test sourced by a scratch harness run"
}

# Run the harness on a scratch folder of the given case files; returns the exit code and the output
proc run_harness {name files} {
    global root env
    set dir [file join $root build tests $name]
    file delete -force $dir
    file mkdir $dir
    foreach file $files {
        file copy [file join $root tests cases harness $file] $dir
    }
    set code 0
    set env(CHANNEL_SCRATCH_HARNESS) 1
    set failed [catch {exec [info nameofexecutable] [file join $root tests all.tcl] $dir 2>@1} output options]
    unset env(CHANNEL_SCRATCH_HARNESS)
    if {$failed} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} { error "harness did not run: $output" }
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    file delete -force $dir
    list $code $output
}

proc closing_line {output} {
    lindex [split [string trim $output] \n] end
}

test harness-pass {a folder of passing tests exits 0} -body {
    lassign [run_harness harness_pass {passing.test}] code output
    list $code [closing_line $output]
} -result {0 {1 passed, 0 failed}}

test harness-source-error {a file that fails to source makes the harness fail, next to a passing one} -body {
    lassign [run_harness harness_broken {passing.test broken.test}] code output
    list [expr {$code != 0}] [string match "*Test file error*" $output] [closing_line $output]
} -result {1 1 {1 passed, 0 failed}}

test harness-empty {a folder with no tests fails} -body {
    lindex [run_harness harness_empty {}] 0
} -result 1

cleanupTests
