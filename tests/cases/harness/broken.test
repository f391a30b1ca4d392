# Scratch test file that fails while it is sourced

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] missing_library.tcl]

test scratch-never {never reached} -body {
    expr {1}
} -result 1

cleanupTests
