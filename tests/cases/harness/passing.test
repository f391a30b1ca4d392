# Scratch test file that passes

package require tcltest 2
namespace import ::tcltest::*

test scratch-sum {two and two} -body {
    expr {2 + 2}
} -result 4

cleanupTests
