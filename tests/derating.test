# ----------------------------------------------------------------------------
# derating.test  lobe derating from the outstage and divider runs
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval derating_test {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cases  [file join $root tests cases]
    variable runs   [file join $cases derating]
    variable sample [file join $cases generator_sample.devices]
    variable tool   [file join $root benches derating.tcl]
    variable tclsh  [info nameofexecutable]
}
source $derating_test::tool

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc derating_test::shorten {text} {
    variable root
    string map [list $root/ {}] $text
}

proc derating_test::failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [shorten $message]
}

proc derating_test::rounded {args} {
    format %.6f [derating::derating {*}$args]
}

proc derating_test::measure {name {table {}}} {
    variable runs
    variable sample
    if {$table eq ""} {
        set table $sample
    }
    derating::measure $table [file join $runs $name]
}

# Lobes of the good runs (98 mV and 92 mV above and below a base of 2 mV,
# divider 6.6 kOhm) over the sample's drivers, from the sizer's model.
proc derating_test::expected {type} {
    variable sample
    variable root
    set kit [dict get [devtable::read $sample] kit]
    model::load $kit [file join $root char]
    set ohm [expr {50.0 * 6600 / 6650}]
    set peak [dict get {p 98.0 n 92.0} $type]
    set isat [dict get {p {17.5 7} n {6.3 3}} $type]
    format %.6f [expr {$peak / ([model::isat_ma $type ss {*}$isat] * $ohm)}]
}

proc derating_test::command {args} {
    variable tool
    variable tclsh
    set status 0
    if {[catch {exec $tclsh $tool {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [shorten $output]
}

# ----------------------------------------------------------------------------
# Derating
# ----------------------------------------------------------------------------

test derating-1 {a lobe of half the saturation current into the load} {
    derating_test::rounded 25.0 2.0 50 50
} {0.500000}

test derating-2 {the load and the divider in either order} {
    list [derating_test::rounded 30.0 2.0 50 150] [derating_test::rounded 30.0 2.0 150 50]
} {0.400000 0.400000}

test derating-3 {a derating of exactly 1 is taken} {
    derating_test::rounded 50.0 2.0 50 50
} {1.000000}

test derating-4 {a derating just above 1 is refused} {
    derating_test::failure {derating::derating 50.01 2.0 50 50}
} {a derating of 1.0002 is above 1}

test derating-5 {a lobe just above zero is taken} {
    derating_test::rounded 0.001 2.0 50 50
} {0.000020}

test derating-6 {a lobe of zero is refused} {
    derating_test::failure {derating::derating 0.0 2.0 50 50}
} {the lobe is 0.0, not positive}

test derating-7 {a lobe of the wrong sign is refused} {
    derating_test::failure {derating::derating -25.0 2.0 50 50}
} {the lobe is -25.0, not positive}

test derating-8 {a divider of zero is refused} {
    derating_test::failure {derating::derating 25.0 2.0 50 0}
} {the divider is 0, not positive}

test derating-9 {a saturation current of zero is refused} {
    derating_test::failure {derating::derating 25.0 0 50 50}
} {the saturation current is 0, not positive}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

test derating-run-1 {each lobe from its own peak over the base, on its own drivers} {
    set result [derating_test::measure good]
    list [format %.6f [dict get $result p derating]] [format %.6f [dict get $result n derating]] \
        [dict get $result p peak_mv] [dict get $result n peak_mv] [dict get $result divider_ohm]
} [list [derating_test::expected p] [derating_test::expected n] 98.0 92.0 6600.0]

test derating-run-2 {the report names each lobe beside the kit file's figure} {
    set lines [split [derating::report [derating_test::measure good]] \n]
    list [llength $lines] [regexp {^derating: sky130 p lobe 98.00 mV, drivers 17.5 um in 7 fingers, .* kit file 0.6699$} [lindex $lines 0]] \
        [regexp {^derating: sky130 n lobe 92.00 mV, drivers 6.3 um in 3 fingers, .* kit file 0.8334$} [lindex $lines 1]]
} {2 1 1}

test derating-run-3 {a run without the divider is refused} {
    derating_test::failure {derating_test::measure no_divider}
} {tests/cases/derating/no_divider/divider/ss/run.log: no such file}

test derating-run-4 {a run without the output stage is refused} {
    derating_test::failure {derating_test::measure no_outstage}
} {tests/cases/derating/no_outstage/outstage/ss/run.log: no such file}

test derating-run-5 {a run at tt only is refused} {
    derating_test::failure {derating_test::measure tt_only}
} {tests/cases/derating/tt_only/outstage/ss/run.log: no such file}

test derating-run-6 {a garbled lobe is refused} {
    derating_test::failure {derating_test::measure garbled_lobe}
} {tests/cases/derating/garbled_lobe/outstage/ss/run.log:8: top_mv '1.0000x0e+02' is not a finite number}

test derating-run-7 {a divider of nan is refused} {
    derating_test::failure {derating_test::measure garbled_divider}
} {tests/cases/derating/garbled_divider/divider/ss/run.log:7: divider_kohm 'nan' is not a finite number}

test derating-run-8 {a missing base is refused} {
    derating_test::failure {derating_test::measure missing_base}
} {tests/cases/derating/missing_base/outstage/ss/run.log: no base_mv}

test derating-run-9 {a positive lobe below the base is refused} {
    derating_test::failure {derating_test::measure flipped_p}
} {p lobe: the lobe is -3.0, not positive}

test derating-run-10 {a negative lobe above the base is refused} {
    derating_test::failure {derating_test::measure flipped_n}
} {n lobe: the lobe is -1.0, not positive}

test derating-run-11 {a divider of zero is refused} {
    derating_test::failure {derating_test::measure zero_divider}
} {p lobe: the divider is 0.0, not positive}

test derating-run-12 {a table without an output stage is refused} {
    derating_test::failure {derating_test::measure good [file join $derating_test::cases bias_minimum.devices]}
} {tests/cases/bias_minimum.devices: no output stage}

test derating-run-13 {a missing table is refused} {
    derating_test::failure {derating_test::measure good [file join $derating_test::cases nothing.devices]}
} {device table 'tests/cases/nothing.devices' does not exist}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test derating-command-1 {a run prints both lobes and exits 0} {
    lassign [derating_test::command $derating_test::sample [file join $derating_test::runs good]] status output
    list $status [llength [split $output \n]]
} {0 2}

test derating-command-2 {an error exits 1 with the tool's name} {
    derating_test::command $derating_test::sample [file join $derating_test::runs flipped_p]
} {1 {derating: p lobe: the lobe is -3.0, not positive}}

test derating-command-3 {a missing argument exits 1 with the usage} {
    derating_test::command $derating_test::sample
} {1 {derating: usage: tclsh benches/derating.tcl TABLE SPECFOLDER}}

cleanupTests
