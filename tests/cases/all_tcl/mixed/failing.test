# ----------------------------------------------------------------------------
# failing.test  a fake test file whose one case fails
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

test mixed_failing-1.1 {50 Ohm beside 5 kOhm against a wrong figure} -body {
    format %.3f [expr {50.0 * 5000.0 / (50.0 + 5000.0)}]
} -result 50.000

cleanupTests
