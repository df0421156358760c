# ----------------------------------------------------------------------------
# settling_bench.test  step and figures of the tap settling bench
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval settling {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cases  [file join $root tests cases settling]
    variable runs   0
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc settling::scratch {} {
    variable runs
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set path [file join $base settling_bench.[pid] [incr runs]]
    file delete -force $path
    file mkdir $path
    return $path
}

# Runs the bench's circuit and step on a stand-in from tests/cases/settling,
# with its text changed by map, and returns every figure printed as a dict of
# name to value.
proc settling::run {case {map {}}} {
    variable root
    variable cases
    set folder [scratch]
    set handle [open [file join $cases $case]]
    set standin [string map $map [read $handle]]
    close $handle
    set handle [open [file join $folder standin.sp] w]
    puts -nonewline $handle $standin
    close $handle

    # ngspice reads .spiceinit from the folder it starts in, as signoff sets it.
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa"
    puts $handle "set num_threads=1"
    close $handle

    set handle [open [file join $folder deck.sp] w]
    puts $handle "tap settling bench on a stand-in"
    puts $handle ".param vdd = 1.8"
    puts $handle ".include [file join $folder standin.sp]"
    puts $handle ".include [file join $root benches settling.cir]"
    puts $handle ".end"
    close $handle

    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1; true"]
    foreach line [split $output \n] {
        if {[regexp {Error|error:|Unknown subckt} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^([a-z0-9_]+) = (\S+)$} $output] {
        if {[dict exists $figures $name]} {
            error "ngspice printed $name twice"
        }
        dict set figures $name $value
    }
    if {![dict exists $figures tap_settle_us]} {
        error "ngspice printed no tap_settle_us"
    }
    return $figures
}

proc settling::figure {case {map {}}} {
    return [dict get [run $case $map] tap_settle_us]
}

# Time from the step until the tap is back within 1 % of its step, in us,
# for a rising step of amplitude and a later upward kick, both decaying with
# tau (us). The step's rest lies below the final value and the kick above it,
# and the two share tau, so the band is left in closed form.
proc settling::hand {tau amplitude kick kick_at} {
    set step_at 1.0005
    set weight [expr {abs($kick * exp($kick_at / $tau) - $amplitude * exp($step_at / $tau))}]
    return [expr {$tau * log($weight / (0.01 * $amplitude)) - 1.0}]
}

proc settling::near {value hand {tolerance 0.005}} {
    return [expr {abs($value - $hand) <= $tolerance * $hand}]
}

# ----------------------------------------------------------------------------
# Each side of the limit
# ----------------------------------------------------------------------------

# (Rtap + 10 kOhm) Ctap ln 100 is 4.951 us and 5.052 us.
test settling-inside {a tap settling in 4.95 us reads under 5 us, near R C ln 100} -body {
    set value [settling::figure standin.sp {990k 1.065meg}]
    set hand  [expr {1.075 * log(100)}]
    list [expr {$value < 5}] [settling::near $value $hand]
} -result {1 1}

test settling-past {a tap settling in 5.05 us reads over 5 us, near R C ln 100} -body {
    set value [settling::figure standin.sp {990k 1.087meg}]
    set hand  [expr {1.097 * log(100)}]
    list [expr {$value > 5}] [settling::near $value $hand]
} -result {1 1}

test settling-step {the stand-in steps from the bottom to the top of the span} -body {
    set figures [settling::run standin.sp]
    list [format %.3f [dict get $figures tap_low_v]] \
         [format %.3f [dict get $figures tap_high_v]] \
         [format %.1f [dict get $figures tap_step_mv]]
} -result {0.600 1.200 600.0}

# 710 kOhm with the source, in parallel with 1.3 MOhm, on 1.5 pF: 3.172 us.
# Either leg alone would give 4.90 us or 8.98 us.
test settling-divider {a divider settles with the Thevenin resistance of both legs} -body {
    set value [settling::figure divider.sp]
    set hand  [expr {710e3 * 1.3e6 / (710e3 + 1.3e6) * 1.5e-12 * 1e6 * log(100)}]
    settling::near $value $hand
} -result 1

# The tap falls as VTUNE rises, through 1.065 MOhm with no source in its path.
test settling-falling {a falling tap reads as a rising one} -body {
    set figures [settling::run standin.sp {
        {Rtap   VTUNE VX   990k} {Einv   INV   VSS  VDD VTUNE 1
Rtap   INV   VX   1.065meg}}]
    list [expr {[dict get $figures tap_step_mv] < 0}] \
         [settling::near [dict get $figures tap_settle_us] [expr {1.065 * log(100)}]]
} -result {1 1}

# ----------------------------------------------------------------------------
# The last time outside the band
# ----------------------------------------------------------------------------

# A 12 mV kick 8 us in is smaller than the 600 mV step before it, and a 900 mV
# kick 6 us in is larger. Either sets the figure, since it leaves the band
# last.
test settling-small-late {a small kick after the step sets the figure} -body {
    set value [settling::figure standin.sp {{Ikick  VSS   VX   0} {Ikick  VSS   VX   pulse(0 1u 8u 1n 1n 11n 1)}}]
    set hand  [settling::hand 1.0 600 12 8.006]
    list [expr {$value > 7}] [settling::near $value $hand]
} -result {1 1}

test settling-large-late {a kick larger than the step after it sets the figure} -body {
    set value [settling::figure standin.sp {{Ikick  VSS   VX   0} {Ikick  VSS   VX   pulse(0 75u 6u 1n 1n 11n 1)}}]
    set hand  [settling::hand 1.0 600 900 6.006]
    list [expr {$value > 10}] [settling::near $value $hand]
} -result {1 1}

# ----------------------------------------------------------------------------
# Taps that never settle
# ----------------------------------------------------------------------------

# A time constant of 20 us leaves the tap moving at the end of the run, and
# the figure is read against where it stands then.
test settling-slow {a tap twenty times too slow reads far past the limit} -body {
    set value [settling::figure standin.sp {{Ctap   VX    VSS  1p} {Ctap   VX    VSS  20p}}]
    expr {$value > 15 && $value <= 16}
} -result 1

test settling-never {a tap that barely moves keeps the whole run, without an error} -body {
    set figures [settling::run standin.sp {{Ctap   VX    VSS  1p} {Ctap   VX    VSS  1u}}]
    list [dict get $figures tap_settle_us] [dict get $figures run_us]
} -result {16 16}

test settling-stuck {a tap held at VDD keeps the whole run} -body {
    settling::figure standin.sp {{Rtap   VTUNE VX} {Rtap   VDD   VX}}
} -result 16

# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

test settling-missing-cell {a deck without the bias cell stops with an ngspice error} -body {
    settling::run standin.sp {{.subckt pulsegen_bias} {.subckt pulsegen_other}}
} -returnCodes error -match glob -result {ngspice*}

test settling-missing-span {a deck without the span stops with an ngspice error} -body {
    settling::run standin.sp {{.param span_high = 1.2} {}}
} -returnCodes error -match glob -result {ngspice*}

test settling-garbled-span {a span that is not a number stops with an ngspice error} -body {
    settling::run standin.sp {{span_high = 1.2} {span_high = fast}}
} -returnCodes error -match glob -result {ngspice*}

cleanupTests
