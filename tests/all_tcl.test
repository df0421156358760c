# ----------------------------------------------------------------------------
# all_tcl.test  tests of the suite runner on fake suites
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval all_tcl {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cases  [file join $root tests cases all_tcl]
    variable runner [file join $root tests all.tcl]
    variable tclsh  [info nameofexecutable]
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Returns the exit code and the output of all.tcl run on a fake suite, with the
# folder of the fake suites taken out of every path.
proc all_tcl::run {suite args} {
    variable root
    variable cases
    variable runner
    variable tclsh
    set index [lsearch -exact $args -pending]
    if {$index >= 0 && $index + 1 < [llength $args]} {
        lset args $index+1 [file join $cases [lindex $args $index+1]]
    }
    set command [list $tclsh $runner -testdir [file join $cases $suite] {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set output [string map [list $cases/ {} [file join tests cases all_tcl]/ {}] $output]
    return "exit $code\n$output"
}

# Runs all.tcl with PENDING set to a list under the fake suites.
proc all_tcl::run_with_environment {pending suite args} {
    variable cases
    set saved [array get ::env PENDING]
    set ::env(PENDING) [file join $cases $pending]
    try {
        return [run $suite {*}$args]
    } finally {
        unset ::env(PENDING)
        array set ::env $saved
    }
}

# ----------------------------------------------------------------------------
# Listed and unlisted failures
# ----------------------------------------------------------------------------

test all_tcl-1.1 {a listed failure passes and is still printed as failed} -body {
    all_tcl::run mixed -pending mixed/listed.pending
} -match glob -result "exit 0\n*==== mixed_failing-1.1 FAILED\n*\nmiss: mixed_failing-1.1 (listed)\n1 passed, 1 failed"

test all_tcl-1.2 {an unlisted failure fails, whatever other rows name it} -body {
    all_tcl::run mixed -pending mixed/unlisted.pending
} -match glob -result "exit 1\n*\nmixed_failing-1.1 failed and has no miss row in mixed/unlisted.pending\n1 passed, 1 failed"

test all_tcl-1.3 {PENDING in the environment names the list} -body {
    all_tcl::run_with_environment mixed/listed.pending mixed
} -match glob -result "exit 0\n*\nmiss: mixed_failing-1.1 (listed)\n1 passed, 1 failed"

test all_tcl-1.4 {the -pending option wins over PENDING} -body {
    all_tcl::run_with_environment mixed/unlisted.pending mixed -pending mixed/listed.pending
} -match glob -result "exit 0\n*\nmiss: mixed_failing-1.1 (listed)\n1 passed, 1 failed"

test all_tcl-1.5 {a miss row for a case left out by -match is neither stale nor unknown} -body {
    all_tcl::run mixed -pending mixed/listed.pending -match mixed_passing-*
} -match glob -result "exit 0\n*Sourced 2 Test Files.\n1 passed, 0 failed"

test all_tcl-1.6 {a miss row for a case in a file left out by -file is not unknown} -body {
    all_tcl::run mixed -pending mixed/listed.pending -file passing.test
} -match glob -result "exit 0\n*Sourced 1 Test Files.\n1 passed, 0 failed"

# ----------------------------------------------------------------------------
# Rows that fail
# ----------------------------------------------------------------------------

test all_tcl-2.1 {a miss row for a case that passed is stale} -body {
    all_tcl::run mixed -pending mixed/stale.pending
} -match glob -result "exit 1\n*\nmiss: mixed_failing-1.1 (listed)\nmixed/stale.pending:4: miss:mixed_passing-1.1 is stale, the test passed; remove the row\n1 passed, 1 failed"

test all_tcl-2.2 {a miss row for a case the suite lacks} -body {
    all_tcl::run mixed -pending mixed/unknown.pending
} -match glob -result "exit 1\n*\nmiss: mixed_failing-1.1 (listed)\nmixed/unknown.pending:4: miss:mixed_absent-1.1 names no test in the suite\n1 passed, 1 failed"

test all_tcl-2.3 {a miss row with a reason of two words} -body {
    all_tcl::run mixed -pending mixed/terse.pending
} -match glob -result "exit 1\n*\nmiss: mixed_failing-1.1 (listed)\nmixed/terse.pending:3: miss:mixed_failing-1.1 needs a reason of three words or more\n1 passed, 1 failed"

test all_tcl-2.4 {a miss row without a case name} -body {
    all_tcl::run mixed -pending mixed/nameless.pending
} -match glob -result "exit 1\n*\nmiss: mixed_failing-1.1 (listed)\nmixed/nameless.pending:4: a miss row names no test\n1 passed, 1 failed"

# ----------------------------------------------------------------------------
# Size draws
# ----------------------------------------------------------------------------

test all_tcl-2.5 {a draw row that names a kept case is listed} -body {
    all_tcl::run draws -pending draws/kept.pending
} -match glob -result "exit 0\n*\nmiss: draw:pulsegen_bias_divider_l_32.17 (listed)\n1 passed, 0 failed"

test all_tcl-2.6 {a draw row whose case is not kept} -body {
    all_tcl::run draws -pending draws/absent.pending
} -match glob -result "exit 1\n*\ndraws/absent.pending:3: miss:draw:pulsegen_delay1_reset_l_0.6 names no case in draws/cases/draws\n1 passed, 0 failed"

test all_tcl-2.7 {a draw row with a reason of two words} -body {
    all_tcl::run draws -pending draws/terse.pending
} -match glob -result "exit 1\n*\nmiss: draw:pulsegen_bias_divider_l_32.17 (listed)\ndraws/terse.pending:3: miss:draw:pulsegen_bias_divider_l_32.17 needs a reason of three words or more\n1 passed, 0 failed"

# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

test all_tcl-3.1 {a pending list that does not exist} -body {
    all_tcl::run mixed -pending mixed/no_such.pending
} -match glob -result "exit 1\n*\npending list mixed/no_such.pending does not exist\n1 passed, 1 failed"

test all_tcl-3.2 {a pending list that is a folder} -body {
    all_tcl::run mixed -pending mixed
} -match glob -result "exit 1\n*\npending list mixed is not a file\n1 passed, 1 failed"

test all_tcl-3.3 {an option without its value prints the usage} -body {
    all_tcl::run mixed -pending
} -match glob -result "exit 2\nusage: tclsh tests/all.tcl *"

# ----------------------------------------------------------------------------
# Suites that fail as a whole
# ----------------------------------------------------------------------------

test all_tcl-4.1 {a file that stops while loading fails though its failure is listed} -body {
    all_tcl::run broken -pending broken/listed.pending
} -match glob -result "exit 1\n*==== broken-1.2 FAILED\n*\nmiss: broken-1.2 (listed)\n1 of 1 test files stopped while loading\n1 passed, 2 failed"

test all_tcl-4.2 {a suite without test files} -body {
    all_tcl::run empty -pending empty/empty.pending
} -match glob -result "exit 1\n*Sourced 0 Test Files.\nno test ran\n0 passed, 0 failed"

test all_tcl-4.3 {a suite whose test file holds no cases} -body {
    all_tcl::run silent -pending empty/empty.pending
} -match glob -result "exit 1\n*Sourced 1 Test Files.\nno test ran\n0 passed, 0 failed"

cleanupTests
