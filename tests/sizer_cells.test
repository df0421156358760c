# ----------------------------------------------------------------------------
# sizer_cells.test  delay cells, bias, window and common-mode refusals
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval cells {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cases  [file join $root tests cases sizer]
    variable tclsh  [info nameofexecutable]
    variable runs   0
}

source [file join $cells::root sizer sizer.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc cells::scratch {} {
    variable runs
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set path [file join $base sizer_cells.[pid] [incr runs]]
    file delete -force $path
    file mkdir $path
    return $path
}

# Exit code, first line of output and the files left behind.
proc cells::run {args} {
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

proc cells::design {{kit_name sky130} {target 0.7}} {
    variable root
    set kit [devtable::kit $kit_name]
    model::load $kit [file join $root char]
    return [sizer::design $kit $target]
}

# Window figures with every limit just inside, and one figure changed.
proc cells::figures {args} {
    set figures [dict create longest_ns 1.2]
    foreach corner {tt ss ff} {
        dict set figures $corner [dict create positive 2.0 negative 2.0 duration 2.0]
    }
    foreach {path value} $args {
        dict set figures {*}$path $value
    }
    return [sizer::window_failures $figures]
}

# A char folder with the committed SKY130 tables and one replaced or left out.
proc cells::char_with {name {source {}}} {
    variable root
    set char [scratch]
    file mkdir $char/sky130
    foreach table {main.tab transition.tab pair.tab threshold.tab} {
        if {$table ne $name} {
            file copy [file join $root char sky130 $table] $char/sky130
        }
    }
    if {$source ne ""} {
        file copy $source $char/sky130/$name
    }
    return $char
}

# ----------------------------------------------------------------------------
# Cell timing against a hand calculation
# ----------------------------------------------------------------------------

# The ramp crosses the tap after C (Vtap - V0) / I. The hand figures take the
# MIM from its side and the kit's area and edge figures, the rest of the
# node from the model, and the current from the mirror ratio.
test cells-hand-crossing {the mid-span crossing at tt by hand} -body {
    set design [cells::design]
    set kit  [dict get $design kit]
    set bias [dict get $design bias]
    set cell [dict get $design cell]
    set side [dict get $cell side]
    set mim [expr {2.0 * ($side + 0.15) * ($side + 0.15)}]
    set node [expr {$mim + [sizer::ramp_parasitic_ff $kit $cell tt]}]
    set current [expr {[sizer::reference_ua $kit $bias tt] * [dict get $cell ramp w] / [dict get $bias source w]}]
    set rise [expr {[dict get [sizer::tap_v $kit $bias tt 0.9] tap] - [sizer::pedestal_v $kit $bias tt]}]
    set hand [expr {$node * $rise / $current * 1e3}]
    format %.2f [expr {[sizer::crossing_ps $kit $bias $cell tt 0.9] / $hand}]
} -result 1.00

test cells-hand-reference {the reference current solves the resistor into the diode} -body {
    set design [cells::design]
    set kit  [dict get $design kit]
    set bias [dict get $design bias]
    set current [sizer::reference_ua $kit $bias ss]
    set ohm [expr {1.15 * 7376 * [dict get $bias resistor_l]}]
    set vgs [model::vgs sky130_fd_pr__nfet_01v8 ss 1 0 [expr {$current / [dict get $bias diode w]}]]
    format %.3f [expr {(1.8 - $vgs) / $ohm * 1e6 / $current}]
} -result 1.000

# The tap moves by 1 - bottom / (top + bottom) segments of the source
# setting, less the pin's drop across the source resistance.
test cells-hand-tap {the tap's share of a change of VTUNE} -body {
    set design [cells::design]
    set kit  [dict get $design kit]
    set bias [dict get $design bias]
    set bottom [dict get $bias bottom_segments]
    set share [expr {1.0 - double($bottom) / ([dict get $bias top_segments] + $bottom)}]
    set low  [dict get [sizer::tap_v $kit $bias tt 0.6] tap]
    set high [dict get [sizer::tap_v $kit $bias tt 1.2] tap]
    format %.2f [expr {($high - $low) / (0.6 * $share)}]
} -result 1.00

test cells-pin-current {the pin draws at most 0.7 uA, 7 mV through 10 kOhm} -body {
    set design [cells::design]
    set pin [sizer::pin_current [dict get $design kit] [dict get $design bias]]
    list [dict get $pin corner] [dict get $pin vtune] [expr {[dict get $pin current_ua] <= 0.7 + 1e-6}] \
         [expr {[dict get $pin error_mv] <= 7.0 + 1e-3}]
} -result {ff 0.6 1 1}

test cells-return-order {every return spacing is 50 ps or more at both span ends} -body {
    set design [cells::design]
    set short {}
    foreach corner {tt ss ff} {
        foreach vtune {0.6 1.2} {
            set spacing [sizer::return_spacing $design $corner $vtune]
            foreach key {ffe_fre fre_sfe} {
                if {[dict get $spacing $key] < 50} {
                    lappend short "$corner $vtune $key"
                }
            }
        }
    }
    set short
} -result {}

test cells-matched {the matched chains leave under 5 ps in either lobe at tt} -body {
    set residual [sizer::residuals [cells::design] tt]
    list [expr {abs([dict get $residual positive]) < 5}] [expr {abs([dict get $residual negative]) < 5}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Window limits
# ----------------------------------------------------------------------------

test cells-window-inside {figures just inside every limit pass} -body {
    cells::figures
} -result {}

test cells-window-lobe_169 {a positive-lobe ratio of 1.69 at ff is refused} -body {
    cells::figures {ff positive} 1.69
} -result {{the positive-lobe ratio is 1.690 at ff, below 1.70}}

test cells-window-lobe_170 {a positive-lobe ratio of 1.70 at ff passes} -body {
    cells::figures {ff positive} 1.70
} -result {}

test cells-window-negative_169 {a negative-lobe ratio of 1.69 at tt is refused} -body {
    cells::figures {tt negative} 1.69
} -result {{the negative-lobe ratio is 1.690 at tt, below 1.70}}

test cells-window-duration_169 {a duration ratio of 1.69 at ss is refused} -body {
    cells::figures {ss duration} 1.69
} -result {{the duration ratio is 1.690 at ss, below 1.70}}

test cells-window-duration_170 {a duration ratio of 1.70 at ss passes} -body {
    cells::figures {ss duration} 1.70
} -result {}

test cells-window-longest_131 {a duration of 1.31 ns at ss at the top is refused} -body {
    cells::figures longest_ns 1.31
} -result {{the duration at ss at the top of the span is 1.310 ns, above 1.30 ns}}

test cells-window-longest_130 {a duration of 1.30 ns at ss at the top passes} -body {
    cells::figures longest_ns 1.30
} -result {}

test cells-window-every {each limit that fails is named} -body {
    llength [cells::figures {tt positive} 1.5 {ff duration} 1.6 longest_ns 1.4]
} -result 3

test cells-window-split {the bisection's two sides see only their own limits} -body {
    set figures [dict create longest_ns 1.4]
    foreach corner {tt ss ff} {
        dict set figures $corner [dict create positive 2.0 negative 1.6 duration 2.0]
    }
    list [llength [sizer::ratio_failures $figures]] [sizer::duration_failures $figures]
} -result {3 {{the duration at ss at the top of the span is 1.400 ns, above 1.30 ns}}}

test cells-window-design {the default design is inside its window} -body {
    set design [cells::design]
    lassign [sizer::window $design] least greatest
    list [expr {$least < 0.7}] [expr {$greatest > 0.7}] \
         [sizer::window_failures [sizer::window_figures $design]]
} -result {1 1 {}}

test cells-window-greatest {at the greatest target the duration at ss is 1.3 ns} -body {
    set design [cells::design]
    set greatest [lindex [sizer::window $design] 1]
    set design [cells::design sky130 $greatest]
    format %.2f [dict get [sizer::window_figures $design] longest_ns]
} -result 1.30

test cells-run-above {a target just above the window is refused with its limits} -body {
    set greatest [lindex [sizer::window [cells::design]] 1]
    cells::run -target [format %.4f [expr {$greatest + 0.002}]] sky130
} -match glob -result {1 {sizer: target * ns lies outside the window of * ns to * ns on sky130: the duration at ss at the top of the span is 1.30* ns, above 1.30 ns} {}}

test cells-run-below {a target just below the window is refused with its limits} -body {
    set least [lindex [sizer::window [cells::design]] 0]
    cells::run -target [format %.4f [expr {$least - 0.002}]] sky130
} -match glob -result {1 {sizer: target * ns lies outside the window of * ns to * ns on sky130: the duration ratio is 1.69* at *, below 1.70} {}}

test cells-run-inside {targets just inside either end are sized} -body {
    lassign [sizer::window [cells::design]] least greatest
    list [lindex [cells::run -target [format %.4f [expr {$least + 0.002}]] sky130] 0] \
         [lindex [cells::run -target [format %.4f [expr {$greatest - 0.002}]] sky130] 0]
} -result {0 0}

# ----------------------------------------------------------------------------
# Common mode and worst corners
# ----------------------------------------------------------------------------

test cells-cm-design {the default design keeps every headroom at every corner} -body {
    set design [cells::design]
    sizer::common_mode_failures [dict get $design kit] [dict get $design bias] [dict get $design cell]
} -result {}

test cells-cm-low_span {a span that leaves ss alone short of tail headroom is refused} -body {
    cells::run -kits [file join $cells::cases low_span] sky130
} -match glob -result {1 {sizer: the pair's common-mode range misses the span on sky130: tail headroom at the bottom of the span is 0.09* V at ss, below 0.100 V} {}}

test cells-worst-first {the least of three unequal figures, least given first} -body {
    sizer::least_corner {ss 0.10 tt 0.20 ff 0.30}
} -result {ss 0.10}

test cells-worst-last {the least of three unequal figures, least given last} -body {
    sizer::least_corner {tt 0.20 ss 0.30 ff 0.10}
} -result {ff 0.10}

# Margins that fail the pedestal at tt and ff and the tail at ss alone, each
# by a different amount, so the misses come out worst first whatever the
# order of the corners: ff's pedestal, tt's pedestal, then ss's tail.
test cells-worst-order {failures are listed worst first across corners and kinds} -body {
    set design [cells::design]
    set kit [dict get $design kit]
    set bias [dict get $design bias]
    set cell [dict get $design cell]
    set tail [dict get [sizer::common_mode $kit $bias $cell ss] tail]
    set pedestal [dict get [sizer::common_mode $kit $bias $cell ss] pedestal]
    dict set kit headroom_v [expr {$tail + 0.002}]
    dict set kit pedestal_margin [expr {$pedestal - 0.005}]
    lmap failure [sizer::common_mode_failures $kit $bias $cell] {
        list [lindex $failure 0] [lindex [regexp -inline { at (tt|ss|ff),} $failure] 1]
    }
} -result {{pedestal ff} {pedestal tt} {tail ss}}

test cells-report-least {the report names the corner of each least headroom} -body {
    set design [cells::design]
    dict set design window {0.4 0.8}
    regexp -inline -line {^sizer: least headroom .*$} [sizer::report $design]
} -result {{sizer: least headroom 0.159 V tail (ss), 0.193 V ramp (ff), 0.257 V pedestal (ff)}}

# ----------------------------------------------------------------------------
# Fixed-point iterations
# ----------------------------------------------------------------------------

# Runs a script with one of the sizer's step counts set, and with no
# reference current remembered from before or after.
proc cells::with_steps {name count script} {
    set saved [set ::sizer::$name]
    set ::sizer::$name $count
    array unset ::sizer::reference_memo *
    set code [catch {uplevel 1 $script} result options]
    set ::sizer::$name $saved
    array unset ::sizer::reference_memo *
    return -options $options $result
}

# The SKY130 reference current at tt settles in six steps and the pair's
# source node at tt in nine.
test cells-reference-steps_6 {six steps settle the reference current at tt} -body {
    set design [cells::design]
    set kit  [dict get $design kit]
    set bias [dict get $design bias]
    set settled [cells::with_steps reference_steps 30 {sizer::reference_ua $kit $bias tt}]
    set short [cells::with_steps reference_steps 6 {sizer::reference_ua $kit $bias tt}]
    expr {abs($short - $settled) <= 1e-9 * $settled}
} -result 1

test cells-reference-steps_5 {five steps stop the reference current at tt} -body {
    set design [cells::design]
    set kit  [dict get $design kit]
    set bias [dict get $design bias]
    cells::with_steps reference_steps 5 {sizer::reference_ua $kit $bias tt}
} -returnCodes error -result {the reference current at tt did not converge in 5 steps, last change 1.7e-07 uA}

test cells-reference-zero_ohm {a reference resistor of no length is refused} -body {
    set design [cells::design]
    set bias [dict replace [dict get $design bias] resistor_l 0]
    cells::with_steps reference_steps 30 {sizer::reference_ua [dict get $design kit] $bias tt}
} -returnCodes error -result {the reference resistor at tt is 0.0 ohm, not positive}

test cells-source-steps_9 {nine steps settle the pair's source node at tt} -body {
    set design [cells::design]
    set kit  [dict get $design kit]
    set bias [dict get $design bias]
    set cell [dict get $design cell]
    set settled [cells::with_steps source_steps 20 {sizer::common_mode $kit $bias $cell tt}]
    set short [cells::with_steps source_steps 9 {sizer::common_mode $kit $bias $cell tt}]
    expr {abs([dict get $short tail] - [dict get $settled tail]) <= 1e-6}
} -result 1

test cells-source-steps_8 {eight steps stop the pair's source node at tt} -body {
    set design [cells::design]
    cells::with_steps source_steps 8 {
        sizer::common_mode [dict get $design kit] [dict get $design bias] [dict get $design cell] tt
    }
} -returnCodes error -result {the pair's source node at tt did not converge in 8 steps, last change 1.05e-06 V}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

test cells-run-missing_pair {a missing pair table is refused and nothing is written} -body {
    set char [cells::char_with pair.tab]
    set result [cells::run -char $char sky130]
    lset result 1 [string map [list $char/ {}] [lindex $result 1]]
} -result {1 {sizer: sky130/pair.tab: no such table} {}}

test cells-run-garbled_pair {a garbled gate-source voltage is refused} -body {
    set char [cells::char_with pair.tab [file join $cells::cases garbled_pair sky130 pair.tab]]
    set result [cells::run -char $char sky130]
    lset result 1 [string map [list $char/ {}] [lindex $result 1]]
} -match glob -result {1 {sizer: sky130/pair.tab: vgs_v '0.57x6' is no number in row *} {}}

test cells-run-nokit {an unknown kit is refused and nothing is written} -body {
    cells::run nokit
} -result {1 {sizer: unknown kit 'nokit' (kits: ihp-sg13g2, sky130)} {}}

test cells-run-missing_key {a kit without the delay-cell keys is refused} -body {
    set kits [cells::scratch]
    set handle [open $kits/sky130.tcl w]
    puts $handle "set kit \[source [file join $cells::root sizer kits sky130.tcl]\]"
    puts $handle "return \[dict remove \$kit tail_ua\]"
    close $handle
    cells::run -kits $kits sky130
} -result {1 {sizer: kit sky130 lacks the delay-cell key tail_ua} {}}

cleanupTests
