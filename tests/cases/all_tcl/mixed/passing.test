# ----------------------------------------------------------------------------
# passing.test  a fake test file whose one case passes
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

test mixed_passing-1.1 {50 Ohm beside 5 kOhm} -body {
    format %.3f [expr {50.0 * 5000.0 / (50.0 + 5000.0)}]
} -result 49.505

cleanupTests
