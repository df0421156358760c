# ----------------------------------------------------------------------------
# sizer_taper.test  first taper stages against one ngspice run
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval taper {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tolerance 0.25
    variable figures {}
}

source [file join $taper::root sizer sizer.tcl]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Instance line with the junctions of the kit's symbols, one finger.
proc taper::device {name drain gate source body model width} {
    set area      [expr {$width * 0.29}]
    set perimeter [expr {2.0 * ($width + 0.29)}]
    return "X$name $drain $gate $source $body sky130_fd_pr__$model w=$width l=0.15\
            nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Every finger is drawn as its own one-finger device, as the kit's symbol
# netlists a multi-finger device with the same junctions per finger.
proc taper::inverter {name input output stage} {
    set lines {}
    foreach {type model supply} {n nfet_01v8 0  p pfet_01v8 vdd} {
        set fingers [dict get $stage nf$type]
        set finger [expr {[dict get $stage w$type] / $fingers}]
        for {set k 1} {$k <= $fingers} {incr k} {
            lappend lines [device $name$type$k $output $input $supply $supply $model $finger]
        }
    }
    return $lines
}

# The committed SKY130 design at the default target: both taper stages, the
# first FFE stage as a real load on AB, and the rest of each net's load (the
# floorplan's wire and the stand-in for delay cell 1) as capacitors.
proc taper::deck {design} {
    set kit [dict get $design kit]
    lassign [dict get $design taper stages] first second
    set ffe [lindex [dict get $design ffe] 0]
    set wire_1 [sizer::wire_ff $kit [sizer::widest $first] [sizer::widest $second]]
    set wire_ab [expr {[dict get $design ab_load] - [model::input_ff tt $ffe rise]}]
    set lines [list "* first taper stages against the model, sky130 tt" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".temp 27" \
        "Vdd vdd 0 1.8" \
        "Vtrig trig 0 pwl(0 0 1n 0 6n 1.8)" \
        {*}[inverter t1 trig n1 $first] \
        {*}[inverter t2 n1 ab $second] \
        {*}[inverter f1 ab ffe1 $ffe] \
        "C1 n1 0 ${wire_1}f" \
        "Cab ab 0 ${wire_ab}f" \
        ".tran 1p 12n" \
        ".meas tran first trig v(trig) val=0.9 rise=1 targ v(n1) val=0.9 fall=1" \
        ".meas tran second trig v(n1) val=0.9 fall=1 targ v(ab) val=0.9 rise=1" \
        ".control" "set num_threads=1" ".endc" ".end"]
    return "[join $lines \n]\n"
}

proc taper::simulate {design} {
    variable figures
    if {[dict size $figures] > 0} {
        return $figures
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sizer_taper.[pid]]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder taper.sp] w]
    puts -nonewline $handle [deck $design]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa"
    close $handle
    set output [exec sh -c "cd '$folder' && ngspice -b taper.sp 2>&1"]
    if {[regexp -line {^Error.*$} $output problem]} {
        error "ngspice: $problem"
    }
    foreach name {first second} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $name delay"
        }
        dict set figures $name [expr {$value * 1e12}]
    }
    return $figures
}

# The model's figure without the wire resistance, which the schematic lacks.
proc taper::predicted {design index} {
    set kit [dict get $design kit]
    set stage [lindex [dict get [sizer::predict $design tt] stages taper] $index]
    return [expr {[dict get $stage delay] - [dict get $kit wire_ps [dict get $stage edge]]}]
}

proc taper::judge {predicted simulated} {
    variable tolerance
    set error [expr {abs($predicted - $simulated) / abs($simulated)}]
    if {$error <= $tolerance} {
        return ok
    }
    return [format "predicted %.1f ps against %.1f ps simulated, %.0f %% off" \
                $predicted $simulated [expr {100 * $error}]]
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

proc taper::design {} {
    set kit [devtable::kit sky130]
    model::load $kit [file join $taper::root char]
    return [sizer::design $kit 0.7]
}

test taper-first {the first stage on the trigger edge within 25 %} -body {
    set design [taper::design]
    taper::judge [taper::predicted $design 0] [dict get [taper::simulate $design] first]
} -result ok

test taper-second {the second stage on the first stage's edge within 25 %} -body {
    set design [taper::design]
    taper::judge [taper::predicted $design 1] [dict get [taper::simulate $design] second]
} -result ok

test taper-judge-past {an error just past 25 % fails the judge} -body {
    taper::judge 125.1 100.0
} -result {predicted 125.1 ps against 100.0 ps simulated, 25 % off}

test taper-judge-inside {an error just inside 25 % passes, above and below} -body {
    list [taper::judge 124.9 100.0] [taper::judge 75.1 100.0]
} -result {ok ok}

cleanupTests
