# ----------------------------------------------------------------------------
# mismatch_study.test  mismatch study reading, statistics and limits
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval mismatch_test {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cases  [file join $root tests cases mismatch_study]
    variable config [file join $cases study.toml]
    variable tool   [file join $root benches mismatch_study.tcl]
    variable tclsh  [info nameofexecutable]
}
source $mismatch_test::tool
study::configure $mismatch_test::config

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc mismatch_test::case {name} {
    variable cases
    file join $cases $name
}

proc mismatch_test::judged {name} {
    study::judge [dict get [study::read_folder [case $name]] samples]
}

proc mismatch_test::row {judged figure} {
    foreach row [dict get $judged rows] {
        if {[dict get $row figure] eq $figure} {
            return $row
        }
    }
    error "no row $figure"
}

proc mismatch_test::field {judged figure key} {
    dict get [row $judged $figure] $key
}

# Kept, least, mean, sigma, greatest, worst sample and value, and past count
# of one row, as printed.
proc mismatch_test::summary {name figure} {
    set row [row [judged $name] $figure]
    lassign [dict get $row worst] number value
    list [dict get $row kept] \
        [study::decimals [dict get $row least]] [study::decimals [dict get $row mean]] \
        [study::decimals [dict get $row sigma]] [study::decimals [dict get $row greatest]] \
        $number [study::decimals $value] [dict get $row past]
}

proc mismatch_test::band {name} {
    set band [dict get [judged $name] bands idle_error_mv]
    list [study::decimals [dict get $band low]] [study::decimals [dict get $band high]] \
        [dict get $band failed]
}

# Error of a report on the study's configuration, with the folder of the
# cases taken out.
proc mismatch_test::failure {args} {
    variable cases
    variable config
    set folders {}
    foreach name $args {
        lappend folders [case $name]
    }
    if {![catch {study::report [list $config {*}$folders]} message]} {
        return "no error"
    }
    return [string map [list $cases/ {}] $message]
}

# Error of a report on another configuration of the cases, with the root and
# the folder of the cases taken out. The study's configuration is read again
# afterwards for the cases that follow.
proc mismatch_test::failure_with {name args} {
    variable cases
    variable config
    variable root
    set folders {}
    foreach folder $args {
        lappend folders [case $folder]
    }
    set code [catch {study::report [list [case $name] {*}$folders]} message]
    study::configure $config
    if {!$code} {
        return "no error"
    }
    return [string map [list $cases/ {} $root/ {}] $message]
}

# Exit status and output of the script run as a command.
proc mismatch_test::command {args} {
    variable cases
    variable tool
    variable tclsh
    set status 0
    if {[catch {exec $tclsh $tool {*}$args} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string map [list $cases/ {}] $output]
}

# Lines of a report with runs of blanks squeezed to one. The configuration
# is the study's unless another of the cases is named with -config.
proc mismatch_test::report_lines {args} {
    variable cases
    variable config
    set path $config
    if {[lindex $args 0] eq "-config"} {
        set args [lassign $args - name]
        set path [case $name]
    }
    set folders {}
    foreach name $args {
        lappend folders [case $name]
    }
    set lines {}
    foreach line [split [string trimright [study::report [list $path {*}$folders]] \n] \n] {
        lappend lines [regsub -all { +} [string map [list $cases/ {}] $line] { }]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

test study-read-1 {point lines, empty lines and unjudged figures are passed over} {
    set values [study::read_log [mismatch_test::case point_lines/mismatch/tt_sample_1/post.log]]
    list [dict get $values duration_ns] [dict get $values idle_error_mv] \
        [dict get $values duration_check_pct]
} {1.0831 8.249 0.0}

test study-read-2 {samples are taken in numeric order with their corner} {
    set study [study::read_folder [mismatch_test::case three_samples]]
    list [dict get $study corner] [dict keys [dict get $study samples]]
} {tt {1 2 3}}

test study-read-3 {a leading zero is read as decimal} {
    list [runlog::value post.log:1 duration_ns 010] [runlog::value post.log:1 duration_ns -.5]
} {10.0 -0.5}

test study-read-4 {an exponent out of range is refused} -body {
    runlog::value post.log:1 duration_ns 1e999
} -returnCodes error -result {post.log:1: duration_ns '1e999' is not a finite number}

test study-read-5 {a hexadecimal value is refused} -body {
    runlog::value post.log:1 duration_ns 0x1F
} -returnCodes error -result {post.log:1: duration_ns '0x1F' is not a finite number}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# duration_ns 1.2, 1.0, 1.4: mean 3.6 / 3 = 1.2, squares 0 + 0.04 + 0.04 =
# 0.08, sigma sqrt(0.08 / 2) = 0.2, worst the greatest, 1.4 in sample 3
test study-stats-1 {least, mean, sigma, greatest and worst of a max figure} {
    mismatch_test::summary three_samples duration_ns
} {3 1.0000 1.2000 0.2000 1.4000 3 1.4000 0}

# amplitude_mv 210, 200, 230: mean 640 / 3 = 213.3333, squares 11.1111 +
# 177.7778 + 277.7778 = 466.6667, sigma sqrt(466.6667 / 2) = 15.2753, worst
# the least, 200 in sample 2
test study-stats-2 {least, mean, sigma, greatest and worst of a min figure} {
    mismatch_test::summary three_samples amplitude_mv
} {3 200.0000 213.3333 15.2753 230.0000 2 200.0000 0}

test study-stats-3 {one value has no sigma} {
    study::statistics {1.5}
} {least 1.5 mean 1.5 sigma {} greatest 1.5}

test study-stats-4 {no value has no figures} {
    study::statistics {}
} {least {} mean {} sigma {} greatest {}}

# ----------------------------------------------------------------------------
# Worst sample
# ----------------------------------------------------------------------------

test study-worst-1 {greatest duration, first sample then second} {
    list [mismatch_test::field [mismatch_test::judged worst_first] duration_ns worst] \
        [mismatch_test::field [mismatch_test::judged worst_second] duration_ns worst]
} {{1 1.3} {2 1.3}}

test study-worst-2 {least amplitude, first sample then second} {
    list [mismatch_test::field [mismatch_test::judged worst_first] amplitude_mv worst] \
        [mismatch_test::field [mismatch_test::judged worst_second] amplitude_mv worst]
} {{1 180.0} {2 180.0}}

test study-worst-3 {idle error of -9 mV is worse than +8 mV, in both orders} {
    list [mismatch_test::field [mismatch_test::judged worst_first] idle_error_mv worst] \
        [mismatch_test::field [mismatch_test::judged worst_second] idle_error_mv worst]
} {{1 -9.0} {2 -9.0}}

test study-worst-4 {a tie goes to the first sample} {
    list [study::worst max {1 2.0 2 2.0}] [study::worst min {4 1.0 7 1.0}] \
        [study::worst band {1 -3.0 2 3.0}]
} {{1 2.0} {4 1.0} {1 -3.0}}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

test study-limit-1 {samples just past duration, amplitude and op excursion fail} {
    dict get [mismatch_test::judged just_past] failed
} {{1 duration_ns 1.5001} {2 amplitude_mv 149.99} {3 op_excursion_v 0.1001}}

test study-limit-2 {the sample past op excursion is kept out of every other row} {
    set judged [mismatch_test::judged just_past]
    list [dict get $judged excluded] \
        [mismatch_test::field $judged duration_ns kept] \
        [mismatch_test::field $judged duration_ns greatest] \
        [mismatch_test::field $judged amplitude_mv least] \
        [mismatch_test::field $judged op_excursion_v kept] \
        [mismatch_test::field $judged op_excursion_v worst]
} {3 3 1.5001 149.99 4 {3 0.1001}}

test study-limit-3 {each figure past its limit counts once} {
    set judged [mismatch_test::judged just_past]
    list [mismatch_test::field $judged duration_ns past] \
        [mismatch_test::field $judged amplitude_mv past] \
        [mismatch_test::field $judged op_excursion_v past]
} {1 1 1}

test study-limit-4 {samples just inside duration, amplitude and op excursion pass} {
    set judged [mismatch_test::judged just_inside]
    list [dict get $judged failed] [dict get $judged excluded] \
        [mismatch_test::field $judged duration_ns past] \
        [mismatch_test::field $judged amplitude_mv past] \
        [mismatch_test::field $judged op_excursion_v past] \
        [mismatch_test::field $judged duration_ns kept]
} {{} {} 0 0 0 3}

test study-limit-5 {stretch rows count samples past them but list none as failed} {
    set judged [mismatch_test::judged point_lines]
    list [mismatch_test::field $judged correlation past] \
        [mismatch_test::field $judged net_area_pct past] [dict get $judged failed]
} {1 1 {}}

test study-limit-6 {a value on its limit passes} {
    list [study::past duration_ns 1.5] [study::past amplitude_mv 150] \
        [study::past op_excursion_v 0.1] [study::past idle_error_mv -50] \
        [study::past idle_error_mv 50]
} {0 0 0 0 0}

test study-limit-7 {idle error past the limits on either side fails} {
    list [study::past idle_error_mv -50.0001] [study::past idle_error_mv 50.0001]
} {1 1}

# ----------------------------------------------------------------------------
# Idle error at three sigma
# ----------------------------------------------------------------------------

# idle_error_mv -16.66, 0, 16.66: mean 0, sigma sqrt(2 x 16.66^2 / 2) =
# 16.66, so three sigma reaches -49.98 and 49.98
test study-idle-1 {three sigma just inside 50 mV passes} {
    mismatch_test::band idle_inside
} {-49.9800 49.9800 0}

# as idle-1 with 16.67, which reaches -50.01 and 50.01
test study-idle-2 {three sigma just past 50 mV fails} {
    mismatch_test::band idle_past
} {-50.0100 50.0100 1}

test study-idle-3 {every sample of the failing spread is itself inside the limits} {
    set judged [mismatch_test::judged idle_past]
    list [mismatch_test::field $judged idle_error_mv past] [dict get $judged failed]
} {0 {}}

test study-idle-4 {one kept sample cannot give a spread, so the check fails} {
    set text [join [mismatch_test::report_lines point_lines]]
    list [mismatch_test::band point_lines] \
        [string match {*cannot be taken from 1 sample, so its check fails.*} $text]
} {{n/a n/a 1} 1}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

test study-report-1 {first line names the command as given} {
    lindex [mismatch_test::report_lines three_samples] 0
} {.. generated by tclsh benches/mismatch_study.tcl study.toml three_samples, do not edit}

test study-report-2 {a row of the table} {
    lsearch -inline -glob [mismatch_test::report_lines three_samples] {``duration_ns``*}
} {``duration_ns`` ns at most 1.5 3 1.0000 1.2000 0.2000 1.4000 1.4000 3 0}

test study-report-3 {failed samples are listed with corner, figure, value and limit} {
    lsearch -all -inline -glob [mismatch_test::report_lines just_past] {ss *}
} {{ss 1 ``duration_ns`` 1.5001 at most 1.5 ns} {ss 2 ``amplitude_mv`` 149.9900 at least 150 mV} {ss 3 ``op_excursion_v`` 0.1001 at most 0.1 V}}

test study-report-4 {no failed sample is said so} {
    lindex [mismatch_test::report_lines just_inside] end
} {No sample failed a binding limit. The stretch rows are reported only.}

test study-report-5 {a failing three-sigma spread is named after the failed samples} {
    lrange [mismatch_test::report_lines idle_past] end-1 end
} {{} {``idle_error_mv`` fails its three-sigma check at tt.}}

test study-report-6 {the kept-out sample is named above the table} {
    set text [join [mismatch_test::report_lines just_past]]
    list [string match {*Sample 3 failed the operating point check*} $text] \
        [string match {*which leaves 3 samples.*} $text]
} {1 1}

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

test study-fail-1 {no folder} {
    catch {study::report {}} message
    set message
} {usage: tclsh benches/mismatch_study.tcl CONFIGURATION FOLDER ...}

test study-fail-2 {a missing folder} {
    mismatch_test::failure nothing
} {nothing: no such folder}

test study-fail-3 {a folder without mismatch runs} {
    mismatch_test::failure no_mismatch
} {no_mismatch/mismatch: no such folder}

test study-fail-4 {no sample folders} {
    mismatch_test::failure no_samples
} {no_samples/mismatch: no sample folders}

test study-fail-5 {a sample folder without post.log} {
    mismatch_test::failure no_post
} {no_post/mismatch/tt_sample_2/post.log: no such file}

test study-fail-6 {a judged figure missing} {
    mismatch_test::failure missing_figure
} {missing_figure/mismatch/tt_sample_1/post.log: no tuning_ratio}

test study-fail-7 {a figure given twice} {
    mismatch_test::failure twice
} {twice/mismatch/tt_sample_1/post.log:12: duration_ns given twice}

test study-fail-8 {a garbled value} {
    mismatch_test::failure garbled
} {garbled/mismatch/tt_sample_1/post.log:1: duration_ns '1.0x31' is not a finite number}

test study-fail-9 {not a number} {
    mismatch_test::failure nan_value
} {nan_value/mismatch/tt_sample_1/post.log:2: amplitude_mv 'nan' is not a finite number}

test study-fail-10 {an infinite value} {
    mismatch_test::failure inf_value
} {inf_value/mismatch/tt_sample_1/post.log:2: amplitude_mv 'inf' is not a finite number}

test study-fail-11 {an empty value is not taken as zero} {
    mismatch_test::failure empty_value
} {empty_value/mismatch/tt_sample_1/post.log:1: duration_ns '' is not a finite number}

test study-fail-12 {a line that is no figure} {
    mismatch_test::failure unreadable
} {unreadable/mismatch/tt_sample_1/post.log:12: unreadable line 'ringing 0.0200'}

test study-fail-13 {samples of two corners in one folder} {
    mismatch_test::failure two_corners
} {two_corners/mismatch: samples of more than one corner (ss, tt)}

test study-fail-14 {a folder not named CORNER_sample_N} {
    mismatch_test::failure bad_name
} {bad_name/mismatch/tt_run_2: not a CORNER_sample_N folder}

test study-fail-15 {a sample number with a leading zero} {
    mismatch_test::failure padded_number
} {padded_number/mismatch/tt_sample_01: not a CORNER_sample_N folder}

test study-fail-16 {one corner given by two folders} {
    mismatch_test::failure three_samples idle_inside
} {idle_inside: corner tt is already given by another folder}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test study-command-1 {a report exits 0} {
    lassign [mismatch_test::command $mismatch_test::config [mismatch_test::case three_samples]] status output
    list $status [lindex [split $output \n] 0]
} {0 {.. generated by tclsh benches/mismatch_study.tcl study.toml three_samples, do not edit}}

test study-command-2 {an error exits 1 with the tool's name} {
    mismatch_test::command $mismatch_test::config [mismatch_test::case nothing]
} {1 {mismatch_study: nothing: no such folder}}

test study-command-3 {no argument exits 1} {
    mismatch_test::command
} {1 {mismatch_study: usage: tclsh benches/mismatch_study.tcl CONFIGURATION FOLDER ...}}

test study-command-4 {a configuration without a folder exits 1} {
    mismatch_test::command $mismatch_test::config
} {1 {mismatch_study: usage: tclsh benches/mismatch_study.tcl CONFIGURATION FOLDER ...}}

test study-command-5 {a missing configuration exits 1} {
    mismatch_test::command [mismatch_test::case absent.toml] [mismatch_test::case three_samples]
} {1 {mismatch_study: absent.toml: no such file}}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

# Kind, limit and weight of every figure, in table order.
proc mismatch_test::criteria {path} {
    study::configure $path
    set result {}
    foreach figure [study::names] {
        set criterion [study::figure $figure]
        lappend result [dict get $criterion kind] [dict get $criterion limit] \
            [dict get $criterion weight]
    }
    return $result
}

test study-config-1 {the SKY130 configuration holds every row of the study} -body {
    mismatch_test::criteria [file join $mismatch_test::root signoff pulsegen.toml]
} -cleanup {
    study::configure $mismatch_test::config
} -result {max 1.5 binding min 150 binding min 1.5 binding min 50 binding max 10 binding band {-50 50} binding max 0.1 binding max 5 binding max 10 binding min 0.9 stretch max 10 stretch}

test study-config-2 {the SG13G2 configuration holds every row, each a stretch row} -body {
    mismatch_test::criteria [file join $mismatch_test::root signoff pulsegen_sg13g2.toml]
} -cleanup {
    study::configure $mismatch_test::config
} -result {max 1.5 stretch min 150 stretch min 1.5 stretch min 50 stretch max 10 stretch band {-50 50} stretch max 0.1 stretch max 5 stretch max 10 stretch min 0.9 stretch max 10 stretch}

test study-config-3 {a row that the study needs and the configuration lacks} {
    mismatch_test::failure_with study_no_row.toml three_samples
} {study_no_row.toml: no row net_area}

test study-config-4 {a row in another unit than its figure} {
    mismatch_test::failure_with study_unit.toml three_samples
} {study_unit.toml:3: row duration_mc is in 'ps', duration_ns in 'ns'}

test study-config-5 {a row of another figure} {
    mismatch_test::failure_with study_figure.toml three_samples
} {study_figure.toml:3: row duration_mc judges mismatch.amplitude_mv, not duration_ns}

test study-config-6 {a garbled limit in the configuration} {
    mismatch_test::failure_with ../limits/garbled_limit.toml three_samples
} {../limits/garbled_limit.toml:4: max '1.5x' is not a number}

# three_samples reaches 1.4 ns in sample 3
test study-config-7 {a duration limit just under the longest sample fails it} -body {
    lsearch -all -inline -glob [mismatch_test::report_lines -config study_past.toml three_samples] {tt *}
} -cleanup {
    study::configure $mismatch_test::config
} -result {{tt 3 ``duration_ns`` 1.4000 at most 1.3999 ns}}

test study-config-8 {a duration limit on the longest sample passes it} -body {
    lindex [mismatch_test::report_lines -config study_on.toml three_samples] end
} -cleanup {
    study::configure $mismatch_test::config
} -result {No sample failed a binding limit. The stretch rows are reported only.}

# net area is 15 % in every sample of three_samples
test study-config-9 {stretch is taken from the rows, both ways} -body {
    set lines [mismatch_test::report_lines -config study_stretch.toml three_samples]
    list [lsearch -inline -glob $lines {``duration_ns``*}] \
        [lsearch -all -inline -glob $lines {tt *}]
} -cleanup {
    study::configure $mismatch_test::config
} -result {{``duration_ns`` ns at most 1.3, stretch 3 1.0000 1.2000 0.2000 1.4000 1.4000 3 1} {{tt 1 ``net_area_pct`` 15.0000 at most 10 %} {tt 2 ``net_area_pct`` 15.0000 at most 10 %} {tt 3 ``net_area_pct`` 15.0000 at most 10 %}}}

test study-config-10 {figures cannot be judged before a configuration is read} -body {
    set study::criteria {}
    study::past duration_ns 1.0
} -cleanup {
    study::configure $mismatch_test::config
} -returnCodes error -result {no configuration read}

cleanupTests
