# ----------------------------------------------------------------------------
# limits.test  reader of the specification rows of a configuration
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval limits_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases limits]
}
source [file join $limits_test::root sizer limits.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc limits_test::rows {name} {
    variable cases
    limits::read [file join $cases $name.toml]
}

# Fields of one row as the reader returns them.
proc limits_test::fields {name row} {
    set row [limits::row [rows $name] $row $name]
    list [limits::kind $row] [limits::limit $row] [dict get $row stretch] \
        [dict get $row unit] [dict get $row samples] [dict get $row statistic]
}

# Error of a read, with the project root taken out.
proc limits_test::failure {name} {
    variable root
    if {![catch {rows $name} message]} {
        return "no error"
    }
    string map [list $root/ {}] $message
}

# ----------------------------------------------------------------------------
# Rows read
# ----------------------------------------------------------------------------

test limits-read-1 {every row of a file and its include, and no other table} {
    lsort [dict keys [limits_test::rows rows]]
} {band goal included lower upper}

test limits-read-2 {a row with a min only} {
    limits_test::fields rows lower
} {min 150 false mV {} {}}

test limits-read-3 {a row with a max only, past a trailing comment} {
    limits_test::fields rows upper
} {max 1.5 false ns {} {}}

test limits-read-4 {a row with both is a band, with its samples and statistic} {
    limits_test::fields rows band
} {band {-50 50} false mV 10 3sigma}

test limits-read-5 {a stretch row with an inline table and a list of corners} {
    limits_test::fields rows goal
} {min 0.9 true {} {} {}}

test limits-read-6 {a row of an included file, stretch given as false} {
    limits_test::fields rows included
} {max 1e1 false % {} {}}

test limits-read-7 {figure and place of a row} {
    set row [limits::row [limits_test::rows rows] included rows.toml]
    list [dict get $row figure] [dict get $row where]
} {bench.included_pct tests/cases/limits/rows.limits.toml:10}

test limits-read-8 {a band closed to one value is read} {
    limits_test::fields closed_band band
} {band {50 50} false {} {} {}}

test limits-read-9 {one sample is read} {
    limits_test::fields one_sample upper
} {max 1.5 false {} 1 {}}

# The rows are counted a second way, as the [[spec]] headers of each
# configuration and of the limits file it includes.
proc limits_test::headers {args} {
    variable root
    set count 0
    foreach name $args {
        set handle [open [file join $root signoff $name]]
        incr count [regexp -all -line {^\[\[spec\]\]\s*$} [read $handle]]
        close $handle
    }
    return $count
}

test limits-read-10 {both sign-off configurations are read whole} {
    list [expr {[dict size [limits::read [file join $limits_test::root signoff pulsegen.toml]]]
                == [limits_test::headers pulsegen.toml pulsegen.limits.toml]}] \
        [expr {[dict size [limits::read [file join $limits_test::root signoff pulsegen_sg13g2.toml]]]
               == [limits_test::headers pulsegen_sg13g2.toml pulsegen_sg13g2.limits.toml]}] \
        [expr {[limits_test::headers pulsegen.toml pulsegen.limits.toml] > 20}]
} {1 1 1}

test limits-read-11 {a relative path is taken from the folder given} {
    set rows [limits::read tests/cases/limits/rows.toml $limits_test::root]
    dict get $rows upper where
} {tests/cases/limits/rows.toml:32}

# ----------------------------------------------------------------------------
# Rows refused
# ----------------------------------------------------------------------------

test limits-fail-1 {a row asked for that is not there} -body {
    limits::row [limits_test::rows rows] amplitude rows.toml
} -returnCodes error -result {rows.toml: no row amplitude}

test limits-fail-2 {a garbled limit} {
    limits_test::failure garbled_limit
} {tests/cases/limits/garbled_limit.toml:4: max '1.5x' is not a number}

test limits-fail-3 {a limit given as a string} {
    limits_test::failure string_limit
} {tests/cases/limits/string_limit.toml:4: max of row upper, "1.5", is not a number}

test limits-fail-4 {a limit with a leading zero} {
    limits_test::failure octal_limit
} {tests/cases/limits/octal_limit.toml:4: max '010' is not a number}

test limits-fail-5 {an infinite limit} {
    limits_test::failure infinite_limit
} {tests/cases/limits/infinite_limit.toml:4: max of row upper, 1e999, is not a number}

test limits-fail-6 {a unit after the limit} {
    limits_test::failure trailing_text
} {tests/cases/limits/trailing_text.toml:4: unreadable text 'ns'}

test limits-fail-7 {a row given in the file and in its include} {
    limits_test::failure twice
} {tests/cases/limits/twice.toml:8: row included given twice, first at tests/cases/limits/twice.limits.toml:1}

test limits-fail-8 {a row given twice in one file} {
    limits_test::failure twice_in_file
} {tests/cases/limits/twice_in_file.toml:6: row upper given twice, first at tests/cases/limits/twice_in_file.toml:1}

test limits-fail-9 {a missing include} {
    limits_test::failure missing_include
} {tests/cases/limits/missing_include.toml:1: include tests/cases/limits/absent.toml: no such file}

test limits-fail-10 {a file that includes itself} {
    limits_test::failure circular
} {tests/cases/limits/circular.toml:1: include tests/cases/limits/circular.toml forms a loop}

test limits-fail-11 {a missing configuration} {
    limits_test::failure absent
} {tests/cases/limits/absent.toml: no such file}

test limits-fail-12 {a line without =} {
    limits_test::failure unreadable
} {tests/cases/limits/unreadable.toml:4: unreadable line 'max      1.5'}

test limits-fail-13 {a key that no row may hold} {
    limits_test::failure unknown_key
} {tests/cases/limits/unknown_key.toml:4: unknown key maximum in a [[spec]] row}

test limits-fail-14 {a row without a limit} {
    limits_test::failure no_limit
} {tests/cases/limits/no_limit.toml:1: row upper has neither min nor max}

test limits-fail-15 {a row without a figure} {
    limits_test::failure no_figure
} {tests/cases/limits/no_figure.toml:1: a [[spec]] row without its figure}

test limits-fail-16 {a min just above the max} {
    limits_test::failure inverted_band
} {tests/cases/limits/inverted_band.toml:1: row band has its min 50 above its max 49.99}

test limits-fail-17 {stretch as a string} {
    limits_test::failure stretch_text
} {tests/cases/limits/stretch_text.toml:5: stretch of row goal, "yes", is not true or false}

test limits-fail-18 {no samples} {
    limits_test::failure no_samples
} {tests/cases/limits/no_samples.toml:5: samples of row upper, 0, is not a whole number of at least 1}

test limits-fail-19 {a statistic that sign-off does not know} {
    limits_test::failure unknown_statistic
} {tests/cases/limits/unknown_statistic.toml:6: statistic of row upper, 'median', is none of mean, sigma, sigma/mean, 3sigma}

test limits-fail-20 {a list left open} {
    limits_test::failure unclosed_list
} {tests/cases/limits/unclosed_list.toml:5: list of corners not closed}

test limits-fail-21 {a string left open} {
    limits_test::failure unclosed_string
} {tests/cases/limits/unclosed_string.toml:2: unclosed string}

test limits-fail-22 {a single spec table} {
    limits_test::failure spec_table
} {tests/cases/limits/spec_table.toml:1: [spec] cannot be read, only [[spec]] rows}

test limits-fail-23 {a missing configuration under the folder given} -body {
    limits::read tests/cases/limits/absent.toml $limits_test::root
} -returnCodes error -result {tests/cases/limits/absent.toml: no such file}

cleanupTests
