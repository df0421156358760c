# ----------------------------------------------------------------------------
# passing.test  a fake test file beside a kept size draw
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

test draws_passing-1.1 {two 10 kOhm legs in parallel} -body {
    format %.1f [expr {10.0 * 10.0 / (10.0 + 10.0)}]
} -result 5.0

cleanupTests
