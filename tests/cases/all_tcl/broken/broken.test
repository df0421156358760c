# ----------------------------------------------------------------------------
# broken.test  a fake test file that stops while loading
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

test broken-1.1 {a case before the stop passes} -body {
    expr {2 * 3}
} -result 6

test broken-1.2 {a case before the stop fails} -body {
    expr {2 * 3}
} -result 7

source [file join [file dirname [info script]] helpers.tcl]

test broken-1.3 {a case after the stop never runs} -body {
    expr {2 * 3}
} -result 6

cleanupTests
