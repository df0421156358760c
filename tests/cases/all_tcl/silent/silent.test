# ----------------------------------------------------------------------------
# silent.test  a fake test file holding no cases
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

cleanupTests
