# ----------------------------------------------------------------------------
# sizer.test  delay model, sizing steps and refusals of the sizer
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval sizing {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cases  [file join $root tests cases sizer]
    variable tclsh  [info nameofexecutable]
    variable runs   0
}

source [file join $sizing::root sizer sizer.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc sizing::scratch {} {
    variable runs
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set path [file join $base sizer_test.[pid] [incr runs]]
    file delete -force $path
    file mkdir $path
    return $path
}

# Runs the sizer and returns its exit code, its first line of output and
# the files it left in the output folder.
proc sizing::run {args} {
    variable tclsh
    variable root
    set out [scratch]
    set code 0
    if {[catch {exec $tclsh [file join $root sizer sizer.tcl] -out $out/sized {*}$args 2>@1} output options]} {
        set code -1
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] eq "CHILDSTATUS"} {
            set code [lindex $reason 2]
            regsub {\nchild process exited abnormally$} $output {} output
        }
    }
    set left [lsort [glob -nocomplain -tails -directory $out/sized *]]
    return [list $code [lindex [split $output \n] 0] $left]
}

# Loads the committed SKY130 tables, with any figure of the device rows set
# as given (type figure value ...).
proc sizing::load {args} {
    variable root
    set kit [devtable::kit sky130]
    model::load $kit [file join $root char]
    foreach {type figure value} $args {
        foreach corner {tt ss ff} {
            set rows {}
            foreach row [dict get $model::devices $type $corner] {
                lappend rows [dict replace $row $figure $value]
            }
            dict set model::devices $type $corner $rows
        }
    }
    return $kit
}

proc sizing::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within [expr {100 * $tolerance}] % of $expected"
}

# ----------------------------------------------------------------------------
# Delay model against a hand calculation
# ----------------------------------------------------------------------------

# t_fall = Reff,n / Wn x (CD + CL), with CD the falling-drain charge of both
# devices, from the committed tt rows at the unit widths.
test sizer-hand-fall {the step delay of a falling edge by hand} -body {
    sizing::load
    set stage [dict create kind inv wn 1.0 nfn 1 wp 2.0 nfp 1]
    set hand [expr {2051.0 / 1.0 * (0.671 * 1.0 + 0.553 * 2.0 + 10.0) * 1e-3}]
    sizing::near [model::step_ps tt $stage fall 10.0] $hand 0.001
} -result ok

test sizer-hand-rise {the step delay of a rising edge by hand} -body {
    sizing::load
    set stage [dict create kind inv wn 1.0 nfn 1 wp 2.0 nfp 1]
    set hand [expr {5512.0 / 2.0 * (0.8056 * 1.0 + 0.4377 * 2.0 + 10.0) * 1e-3}]
    sizing::near [model::step_ps tt $stage rise 10.0] $hand 0.001
} -result ok

# With Reff,p = Reff,n the mean of both edges of a stage of equal widths is
# the reference form CG x Reff x (CD/CG + x) for a fan-out x. At 1 um the n
# figures are the unit row's and the p figures the nearest row's.
test sizer-hand-reference {equal Reff gives the reference average delay} -body {
    sizing::load p reff 2051.0
    set width 1.0
    set stage [dict create kind inv wn $width nfn 1 wp $width nfp 1]
    set cg [model::input_ff tt $stage rise]
    set cd [expr {((0.671 + 0.553) + (0.8056 + 0.4377)) / 2.0 * $width}]
    set fanout 4.0
    set mean [expr {([model::step_ps tt $stage fall [expr {$fanout * $cg}]]
                     + [model::step_ps tt $stage rise [expr {$fanout * $cg}]]) / 2.0}]
    set reference [expr {$cg * 2051.0 / $width * ($cd / $cg + $fanout) * 1e-3}]
    sizing::near $mean $reference 1e-6
} -result ok

# A unit stage at a table fan-out and input transition comes back near the
# table's own delay, and the NAND2 falls through two n devices in series.
test sizer-model-table {a unit stage at a table point near the table} -body {
    sizing::load
    set stage [dict create kind inv wn 1.0 nfn 1 wp 2.0 nfp 1]
    set load [expr {4 * [model::input_ff tt $stage fall]}]
    set predicted [dict get [model::stage tt $stage fall $load 125.0] delay]
    sizing::near $predicted [model::lookup delay 2 4 fall 125.0] 0.10
} -result ok

test sizer-model-series {a NAND2 falls with twice the n resistance} -body {
    sizing::load
    set inverter [dict create kind inv wn 2.0 nfn 1 wp 2.0 nfp 1]
    set nand [dict replace $inverter kind nand2]
    set ratio [expr {([model::step_ps tt $nand fall 20.0] / [model::step_ps tt $inverter fall 20.0])}]
    expr {$ratio > 1.9 && $ratio < 2.1}
} -result 1

test sizer-model-held {a fan-out beyond the table is held at its edge} -body {
    sizing::load
    expr {[model::lookup delay 2 8 rise 60.0] == [model::lookup delay 2 20 rise 60.0]}
} -result 1

# ----------------------------------------------------------------------------
# Taper
# ----------------------------------------------------------------------------

proc sizing::taper {ratio} {
    set kit [load]
    set first [sizer::inverter $kit 1.0]
    set load [expr {$ratio * [model::input_ff tt $first rise]}]
    set taper [sizer::taper $kit $load]
    return [list [dict get $taper count] [format %.3f [dict get $taper fanout]]]
}

test sizer-taper-16 {a load 16 times the first stage takes 2 stages at 4} -body {
    sizing::taper 16
} -result {2 4.000}

test sizer-taper-64 {a load 64 times the first stage takes 4 stages} -body {
    sizing::taper 64
} -result {4 2.828}

test sizer-taper-300 {a load 300 times the first stage takes 4 stages near 4} -body {
    sizing::taper 300
} -result {4 4.162}

test sizer-taper-4096 {a load 4096 times the first stage takes 6 stages at 4} -body {
    sizing::taper 4096
} -result {6 4.000}

test sizer-taper-small {a load under the first stage still takes 2 stages} -body {
    sizing::taper 0.5
} -result {2 1.000}

# ----------------------------------------------------------------------------
# Chain length and passes
# ----------------------------------------------------------------------------

# Runs a script with one of the sizer's counts set, and restores it after.
proc sizing::with_count {name count script} {
    set saved [set ::sizer::$name]
    set ::sizer::$name $count
    set code [catch {uplevel 1 $script} result options]
    set ::sizer::$name $saved
    return -options $options $result
}

# The slowest SFE chains into 20 fF after a 50 ps edge take 159 ps in three
# stages and 238 ps in five, so a 200 ps target needs five.
test sizer-chain-count_5 {a 200 ps SFE chain takes five stages when five are allowed} -body {
    set kit [sizing::load]
    sizing::with_count longest_chain 5 {llength [sizer::chain $kit sfe 50.0 20.0 200.0]}
} -result 5

test sizer-chain-count_3 {a 200 ps SFE chain stops at three stages with what it reaches} -body {
    set kit [sizing::load]
    sizing::with_count longest_chain 3 {sizer::chain $kit sfe 50.0 20.0 200.0}
} -returnCodes error -result {the sfe chain reaches only 159 ps of its 200 ps target in 3 stages}

test sizer-input-edge-given {a chain with no source takes the transition it is given} -body {
    sizer::input_edge 42.0 {} {{wn 1} {wn 2}}
} -result 42.0

test sizer-input-edge-source {a chain with a source takes the edge into its first stage} -body {
    sizer::input_edge 42.0 {apply {{stage} {expr {10 * [dict get $stage wn]}}}} {{wn 3} {wn 2}}
} -result 30

# Passes that the design of a kit takes to settle, with at most count.
proc sizing::passes {kit_name {count 12}} {
    variable root
    set kit [devtable::kit $kit_name]
    model::load $kit [file join $root char]
    sizing::with_count chain_passes $count {dict get [sizer::design $kit 0.7] passes}
}

test sizer-passes-sky130 {the SKY130 chains settle in eight passes} -body {
    sizing::passes sky130
} -result 8

test sizer-passes-sg13g2 {the SG13G2 chains settle in four passes} -body {
    sizing::passes ihp-sg13g2
} -result 4

test sizer-passes-count_8 {eight passes allowed are enough for SKY130} -body {
    sizing::passes sky130 8
} -result 8

test sizer-passes-count_7 {seven passes allowed stop the SKY130 design with a message} -body {
    sizing::passes sky130 7
} -returnCodes error -match glob -result {the chains did not settle in 7 passes, cell 1's edge last at * ps and AB's at * ps}

# ----------------------------------------------------------------------------
# Lobe balance
# ----------------------------------------------------------------------------

# Lobe currents at ss for given gains, as the p and n share of the total
# and the ratio of the predicted tt peaks.
proc sizing::lobes {gains} {
    set kit [dict replace [load] lobe_gain $gains]
    set currents [sizer::lobe_currents $kit]
    set ohm [expr {50.0 * [dict get $kit divider_ohm] / (50.0 + [dict get $kit divider_ohm])}]
    set total [expr {150.0 * 1.3 / $ohm}]
    set p [dict get $currents p]
    set n [dict get $currents n]
    return [list [format %.4f [expr {$p / $total}]] [format %.4f [expr {$n / $total}]] \
                [format %.4f [expr {$p * [dict get $gains p] / ($n * [dict get $gains n])}]]]
}

test sizer-lobes-equal {equal gains split the amplitude in halves} -body {
    sizing::lobes {p 1.1 n 1.1}
} -result {0.5000 0.5000 1.0000}

test sizer-lobes-n_gains {a larger n gain gives the p lobe the larger share} -body {
    sizing::lobes {p 1.0 n 1.2}
} -result {0.5455 0.4545 1.0000}

test sizer-lobes-p_gains {a larger p gain gives the n lobe the larger share} -body {
    sizing::lobes {p 1.2 n 1.0}
} -result {0.4545 0.5455 1.0000}

test sizer-lobes-missing {a kit without lobe gains is refused by name} -body {
    sizer::lobe_currents [dict remove [sizing::load] lobe_gain]
} -returnCodes error -result {kit sky130 gives no p lobe gain (lobe_gain)}

test sizer-lobes-negative {a negative lobe gain is refused} -body {
    sizer::lobe_currents [dict replace [sizing::load] lobe_gain {p 1.0 n -1.2}]
} -returnCodes error -result {kit sky130 gives the n lobe gain '-1.2', which is not a positive number}

test sizer-lobes-text {a lobe gain that is no number is refused} -body {
    sizer::lobe_currents [dict replace [sizing::load] lobe_gain {p high n 1.2}]
} -returnCodes error -result {kit sky130 gives the p lobe gain 'high', which is not a positive number}

# ----------------------------------------------------------------------------
# Specified amplitude
# ----------------------------------------------------------------------------

# Kit of the committed tables that reads its limits from another
# configuration of the cases.
proc sizing::kit_reading {name} {
    dict replace [load] configuration tests/cases/limits/$name
}

test sizer-amplitude-kits {both kits read 150 mV from their amplitude rows} -body {
    list [sizer::amplitude_mv [devtable::kit sky130]] [sizer::amplitude_mv [devtable::kit ihp-sg13g2]]
} -result {150 150}

# 200 mV against 150 mV raises the total and both lobes by 4/3
test sizer-amplitude-read {the lobe currents follow the row's least amplitude} -body {
    set base [sizer::lobe_currents [sizing::load]]
    set raised [sizer::lobe_currents [sizing::kit_reading amplitude_200.toml]]
    list [format %.4f [expr {[dict get $raised p] / [dict get $base p]}]] \
         [format %.4f [expr {[dict get $raised n] / [dict get $base n]}]]
} -result {1.3333 1.3333}

test sizer-amplitude-missing_row {a configuration without an amplitude row is refused} -body {
    sizer::lobe_currents [sizing::kit_reading rows.toml]
} -returnCodes error -result {tests/cases/limits/rows.toml: no row amplitude}

test sizer-amplitude-max {an amplitude row without a min is refused} -body {
    sizer::lobe_currents [sizing::kit_reading amplitude_max.toml]
} -returnCodes error -result {tests/cases/limits/amplitude_max.toml:1: row amplitude has no min}

test sizer-amplitude-unit {an amplitude row in volts is refused} -body {
    sizer::lobe_currents [sizing::kit_reading amplitude_volts.toml]
} -returnCodes error -result {tests/cases/limits/amplitude_volts.toml:1: row amplitude is in 'V', not mV}

test sizer-amplitude-garbled {a garbled configuration is refused} -body {
    sizer::lobe_currents [sizing::kit_reading garbled_limit.toml]
} -returnCodes error -result {tests/cases/limits/garbled_limit.toml:4: max '1.5x' is not a number}

test sizer-amplitude-absent {a missing configuration is refused} -body {
    sizer::lobe_currents [sizing::kit_reading absent.toml]
} -returnCodes error -result {tests/cases/limits/absent.toml: no such file}

test sizer-amplitude-no_key {a kit that names no configuration is refused} -body {
    sizer::lobe_currents [dict remove [sizing::load] configuration]
} -returnCodes error -result {kit sky130 names no sign-off configuration (configuration)}

test sizer-amplitude-run {a kit without its configuration stops the run with nothing written} -body {
    set kits [sizing::scratch]
    set handle [open $kits/sky130.tcl w]
    puts $handle "set kit \[source [file join $sizing::root sizer kits sky130.tcl]\]"
    puts $handle "return \[dict remove \$kit configuration\]"
    close $handle
    sizing::run -kits $kits sky130
} -result {1 {sizer: kit sky130 names no sign-off configuration (configuration)} {}}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test sizer-run-default {the default target writes the five files} -body {
    sizing::run sky130
} -match glob -result {0 {sizer: sky130, target 0.700 ns*} {delaycell.inc sky130.devices sky130.stages sky130.stimulus stagedelay.inc}}

test sizer-run-sg13g2 {the SG13G2 kit is sized as well} -body {
    sizing::run ihp-sg13g2
} -match glob -result {0 {sizer: ihp-sg13g2, target 0.700 ns*} {delaycell.inc ihp-sg13g2.devices ihp-sg13g2.stages ihp-sg13g2.stimulus stagedelay.inc}}

test sizer-run-nokit {an unknown kit is refused and nothing is written} -body {
    sizing::run nokit
} -result {1 {sizer: unknown kit 'nokit' (kits: ihp-sg13g2, sky130)} {}}

test sizer-run-missing_table {a missing main table is refused} -body {
    set char [sizing::scratch]
    file mkdir $char/sky130
    file copy [file join $sizing::root char sky130 transition.tab] $char/sky130
    set result [sizing::run -char $char sky130]
    lset result 1 [string map [list $char/ {}] [lindex $result 1]]
} -result {1 {sizer: sky130/main.tab: no such table} {}}

test sizer-run-garbled {a garbled field of the main table is refused} -body {
    set char [sizing::scratch]
    file mkdir $char/sky130
    file copy [file join $sizing::root char sky130 transition.tab] $char/sky130
    file copy [file join $sizing::cases garbled sky130 main.tab] $char/sky130
    set result [sizing::run -char $char sky130]
    lset result 1 [string map [list $char/ {}] [lindex $result 1]]
} -match glob -result {1 {sizer: sky130/main.tab: reff_ohm_um '19x7' is no number in row *} {}}

test sizer-run-offgrid {a kit whose step puts widths off the grid is refused} -body {
    sizing::run -kits [file join $sizing::cases offgrid] sky130
} -match glob -result {1 {sizer: a finger of * um of the * device is off the 0.005 um grid} {}}

test sizer-run-bad_target {a target that is no number is refused} -body {
    sizing::run -target fast sky130
} -result {1 {sizer: target 'fast' is not a positive number of ns} {}}

test sizer-run-usage {no kit prints the usage} -body {
    sizing::run
} -result {1 {sizer: usage: tclsh sizer/sizer.tcl ?-target NS? ?-char DIR? ?-kits DIR? -out DIR KIT} {}}

test sizer-run-directory {an output in the way as a folder stops the run with nothing written} -body {
    set out [sizing::scratch]
    file mkdir $out/sky130.stages
    set code [catch {exec $sizing::tclsh [file join $sizing::root sizer sizer.tcl] -out $out sky130} output]
    list $code [lsort [glob -nocomplain -tails -directory $out *]]
} -result {1 sky130.stages}

# ----------------------------------------------------------------------------
# Bench include
# ----------------------------------------------------------------------------

test sizer-include-every_stage {one measure and one error for every chain stage} -body {
    set kit [sizing::load]
    set design [sizer::design $kit 0.7]
    set table [devtable::read_text [sizer::device_table $design test] test]
    set text [sizer::bench_include $design $table test]
    set stages [llength [devtable::stages [dict get $table cells pulsegen_chains]]]
    set worst [lindex [regexp -inline -line {^\.meas tran max_error_pct param='(.*)'$} $text] 1]
    list [expr {[regexp -all -line {^\.meas tran sim_} $text] == $stages}] \
         [expr {[regexp -all {error_[a-z]+[0-9]+} $worst] == $stages}] \
         [expr {[llength [lsort -unique [regexp -all -inline {error_[a-z]+[0-9]+} $worst]]] == $stages}]
} -result {1 1 1}

# Parameters of an include as a dict of name to value.
proc sizing::params {text} {
    set params {}
    foreach line [split $text \n] {
        if {[string match .param* $line]} {
            foreach {name equals value} [lrange $line 1 end] {
                dict set params $name $value
            }
        }
    }
    return $params
}

test sizer-stimulus-values {the stimulus of SKY130 from the kit's span and the sizer's trigger} -body {
    set params [sizing::params [sizer::stimulus_include [sizer::design [sizing::load] 0.7] test]]
    lmap name {span_low span_high span_step span_points trig_start trig_edge trig_high
               trig_period pulse_window sharp_edge sharp_start} {dict get $params $name}
} -result {0.6 1.2 0.15 5 2n 5n 50n 100n 20n 20p 10n}

test sizer-stimulus-sg13g2 {the SG13G2 span in four steps} -body {
    set params [sizing::params [sizer::stimulus_include [dict create kit [devtable::kit ihp-sg13g2]] test]]
    lmap name {span_low span_high span_step span_points} {dict get $params $name}
} -result {0.4 0.8 0.1 5}

test sizer-stimulus-first_line {the stimulus names the command that wrote it} -body {
    lindex [split [sizer::stimulus_include [dict create kit [devtable::kit sky130]] {tclsh sizer/sizer.tcl x}] \n] 0
} -result {* generated by tclsh sizer/sizer.tcl x, do not edit}

# The fixed parts are predicted for the sharp edge from 10 % to 90 %, 0.8 of
# the stimulus's edge. At 20 ps the table is flat, so the edge is set to 2 ns
# here, where 1.6 ns and 2 ns give fixed parts apart. The pedestal and the
# crossing are written as the model gives them.
test sizer-cell-include {fixed parts at 0.8 of the edge, pedestal and crossing of every corner} -body {
    set design [sizer::design [sizing::load] 0.7]
    set kept $sizer::bench_edge_ps
    set sizer::bench_edge_ps 2000.0
    set params [sizing::params [sizer::cell_include $design test]]
    set sizer::bench_edge_ps $kept
    set kit  [dict get $design kit]
    set bias [dict get $design bias]
    set cell [dict get $design cell]
    set result {}
    foreach corner {tt ss ff} {
        foreach edge {1600.0 2000.0} {
            set fixed [sizer::fixed_ps $kit $bias $cell $corner $edge [dict get $design out1]]
            lappend result [expr {[dict get $params fixed1_$corner] eq [table::sig4 [dict get $fixed delay]]}]
        }
        lappend result \
            [expr {[dict get $params pedestal_$corner] eq [table::sig4 [sizer::pedestal_v $kit $bias $corner]]}] \
            [expr {[dict get $params crossing1_$corner] eq [table::sig4 [sizer::crossing_ps $kit $bias $cell $corner 0.9]]}]
    }
    list $result [dict exists $params span_low]
} -result {{1 0 1 1 1 0 1 1 1 0 1 1} 0}

# ----------------------------------------------------------------------------
# Stage measures in ngspice
# ----------------------------------------------------------------------------

# Two ideal edges 100 ps and 200 ps after their inputs, against predictions
# that are 20 % and 30 % off, with the larger error on either stage.
proc sizing::measure {first second} {
    set folder [scratch]
    set lines [list "* stage measures against known delays" ".param vdd = 1.8" \
        "Va a 0 pwl(0 0 1n 0 1.05n 1.8)" \
        "Vb b 0 pwl(0 1.8 1.1n 1.8 1.15n 0)" \
        "Vc c 0 pwl(0 0 1.3n 0 1.35n 1.8)" \
        {*}[sizer::stage_measures one v(a) v(b) fall $first] \
        {*}[sizer::stage_measures two v(b) v(c) rise $second] \
        [sizer::worst_measure max_error_pct {error_one error_two}] \
        ".tran 1p 2n" ".control" "set num_threads=1" ".endc" ".end"]
    set handle [open [file join $folder measure.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set output [exec sh -c "cd '$folder' && ngspice -b measure.sp 2>&1"]
    set figures {}
    foreach name {sim_one sim_two error_one error_two max_error_pct} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value]} {
            error "ngspice printed no $name"
        }
        lappend figures [format %.1f [expr {$value * ($name in {sim_one sim_two} ? 1e12 : 1)}]]
    }
    return $figures
}

test sizer-measure-first_worse {the larger error on the first stage is the worst} -body {
    sizing::measure 130 160
} -result {100.0 200.0 30.0 20.0 30.0}

test sizer-measure-second_worse {the larger error on the second stage is the worst} -body {
    sizing::measure 80 260
} -result {100.0 200.0 20.0 30.0 30.0}

test sizer-measure-negative {a prediction of the wrong sign counts its whole distance} -body {
    lrange [sizing::measure -25 200] 2 2
} -result 125.0

# ----------------------------------------------------------------------------
# Own checks
# ----------------------------------------------------------------------------

proc sizing::checked {change} {
    set kit [load]
    set design [sizer::design $kit 0.7]
    set design [apply [list {design} $change] $design]
    if {[catch {sizer::check $design} message]} {
        return $message
    }
    return ok
}

test sizer-check-design {the default design passes its own checks} -body {
    sizing::checked {return $design}
} -result ok

test sizer-check-finger_max {a p finger just above 2.55 um is refused} -body {
    sizing::checked {
        dict set design stage invp wp 2.56
        dict set design stage invp nfp 1
        return $design
    }
} -result {a finger of 2.56 um of the p device lies outside 0.8 to 2.55 um}

test sizer-check-finger_at_max {a p finger of exactly 2.55 um passes} -body {
    sizing::checked {
        dict set design stage invp wp 2.55
        dict set design stage invp nfp 1
        return $design
    }
} -result ok

test sizer-check-finger_min {an n finger just below 0.8 um is refused} -body {
    sizing::checked {
        dict set design stage nand wn 0.795
        return $design
    }
} -result {a finger of 0.795 um of the n device lies outside 0.8 to 2.55 um}

test sizer-check-taper {a taper fan-out just above 8 is refused} -body {
    sizing::checked {
        dict set design taper fanout 8.01
        return $design
    }
} -result {the taper needs a fan-out of 8.01, above the table's 8}

test sizer-check-taper_at_8 {a taper fan-out of 8 passes} -body {
    sizing::checked {
        dict set design taper fanout 8.0
        return $design
    }
} -result ok

cleanupTests
