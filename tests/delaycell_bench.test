# ----------------------------------------------------------------------------
# delaycell_bench.test  sweep and figures of the delay-cell bench
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval bench {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cases  [file join $root tests cases delaycell_bench]
    variable runs   0
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc bench::scratch {} {
    variable runs
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set path [file join $base delaycell_bench.[pid] [incr runs]]
    file delete -force $path
    file mkdir $path
    return $path
}

# Runs the bench's circuit and sweep on the ideal stand-ins, with the text
# of the stimulus and the stand-ins changed by map, and returns every figure
# printed as a dict of name to the list of its values.
proc bench::run {{map {}}} {
    variable root
    variable cases
    set folder [scratch]
    foreach name {stimulus.sp standins.sp} {
        set handle [open [file join $cases $name]]
        set text [string map $map [read $handle]]
        close $handle
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set handle [open [file join $folder deck.sp] w]
    puts $handle "delay-cell bench on stand-ins"
    puts $handle ".param vdd = 1.8"
    puts $handle ".param point = 0"
    puts $handle ".include [file join $folder stimulus.sp]"
    puts $handle ".include [file join $folder standins.sp]"
    puts $handle ".include [file join $root benches delaycell.cir]"
    puts $handle ".end"
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa"
    close $handle
    set output [exec sh -c "cd '$folder' && ngspice -b deck.sp 2>&1; true"]
    # A measure of a cell that never switches fails by design.
    foreach line [split $output \n] {
        if {[regexp {Error|error:|Unknown subckt} $line] && ![regexp {measure|meas tran} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^([a-z0-9_]+) = (\S+)$} $output] {
        dict lappend figures $name $value
    }
    if {![dict exists $figures crossing_ratio2]} {
        error "ngspice printed no crossing_ratio2"
    }
    return $figures
}

proc bench::rounded {values {digits 3}} {
    return [lmap value $values {format %.${digits}f $value}]
}

# ----------------------------------------------------------------------------
# Cells that switch and one that never does
# ----------------------------------------------------------------------------

test bench-dead-delay {a cell that never switches keeps half the trigger period} -body {
    dict get [bench::run] delay1_ps
} -result {50000 50000 50000 50000 50000}

test bench-dead-ratio {a cell that never switches gets a crossing ratio of 0} -body {
    set figures [bench::run]
    list [dict get $figures crossing_ratio1] [dict get $figures delay_ratio1]
} -result {0 0}

# The ideal ramp crosses the tap, which follows VTUNE, VTUNE ns after the
# edge, so the delays run from 0.6 ns to 1.2 ns in 150 ps steps.
test bench-ideal-delays {the ideal cell's delays by hand} -body {
    bench::rounded [lmap value [dict get [bench::run] delay2_ps] {expr {$value / 1000.0}}] 2
} -result {0.60 0.75 0.90 1.05 1.20}

test bench-ideal-ratio {the ideal cell's crossing ratio is 2 and its line straight} -body {
    set figures [bench::run]
    list [format %.2f [lindex [dict get $figures crossing_ratio2] 0]] \
         [expr {[lindex [dict get $figures nonlinearity2_pct] 0] < 0.1}]
} -result {2.00 1}

# With a predicted fixed part of 300 ps the crossing part runs from 0.3 ns to
# 0.9 ns, a ratio of 3. A fixed part added instead of taken off would give
# 1.5, below the 1.7 that the row holds.
test bench-fixed-subtracted {the predicted fixed part is taken off both delays} -body {
    set figures [bench::run {{fixed2_tt = 0} {fixed2_tt = 300}}]
    set delays [dict get $figures delay2_ps]
    set hand [expr {([lindex $delays 4] - 300) / ([lindex $delays 0] - 300)}]
    list [format %.2f $hand] [format %.2f [lindex [dict get $figures crossing_ratio2] 0]]
} -result {3.01 3.01}

# The pin draws VTUNE over 1 GOhm and 1 MOhm, 0.6 nA at 0.6 V, which is
# 0.006 mV across the 10 kOhm source.
test bench-pin-error {the pin error by hand at each span point} -body {
    lmap value [dict get [bench::run] vtune_error_mv] vtune {0.6 0.75 0.9 1.05 1.2} {
        expr {abs($value - $vtune / 1.001e9 * 1e4 * 1e3) < 0.001}
    }
} -result {1 1 1 1 1}

test bench-span {the five span points from the sizer's span} -body {
    dict get [bench::run] vtune_v
} -result {0.6 0.75 0.9 1.05 1.2}

test bench-span-count {the stimulus's count of points sets the sweep} -body {
    set figures [bench::run {{span_points  = 5} {span_points  = 3} {span_step    = 0.15} {span_step    = 0.3}}]
    list [dict get $figures vtune_v] [bench::rounded [dict get $figures crossing_ratio2] 2]
} -result {{0.6 0.9 1.2} 2.00}

# ----------------------------------------------------------------------------
# Pedestal and ramp crossing
# ----------------------------------------------------------------------------

# The stand-in pedestal is 0.7 V against a prediction of 0.65 V.
test bench-pedestal {the pedestal from V0, against the sizer's} -body {
    set figures [bench::run]
    list [dict get $figures pedestal_v] [dict get $figures pedestal_sizer_v] \
         [format %.1f [dict get $figures pedestal_error_mv]]
} -result {0.7 0.65 50.0}

test bench-crossing-dead {a ramp that never reaches the tap keeps the trigger's high time} -body {
    dict get [bench::run] crossing1_ps
} -result 50000

# With the ideal cell in place of cell 1, its ramp of 1 V/ns from 0 V meets
# the tap at mid-span, 0.9 V less 0.1 % across the 1 MOhm, 899.1 ps after
# the edge by hand. The bench reads about 2 ps less, as the reset switch
# leaves the ramp 1 mV up and the switch opens between time points. The
# error is taken against the prediction of 1000 ps, so it is near -10 %.
test bench-crossing-ideal {cell 1's mid-span crossing by hand} -body {
    set figures [bench::run {{.subckt pulsegen_delay1} {.subckt pulsegen_delay2}
                             {.subckt pulsegen_delay2} {.subckt pulsegen_delay1}}]
    set crossing [dict get $figures crossing1_ps]
    list [expr {abs($crossing - 899.1) < 5}] [dict get $figures crossing1_sizer_ps] \
         [expr {abs([dict get $figures crossing1_error_pct] - ($crossing - 1000) / 10.0) < 0.001}]
} -result {1 1000 1}

# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

test bench-missing-cell {a deck without cell 2 stops with an ngspice error} -body {
    bench::run {{.subckt pulsegen_delay2} {.subckt pulsegen_other}}
} -returnCodes error -match glob -result {ngspice*}

test bench-missing-span {a deck without the span stops with an ngspice error} -body {
    bench::run {{.param span_step    = 0.15} {}}
} -returnCodes error -match glob -result {ngspice*}

test bench-missing-count {a deck without the count of points stops with an ngspice error} -body {
    bench::run {{.param span_points  = 5} {}}
} -returnCodes error -match glob -result {ngspice*}

test bench-missing-pedestal {a deck without the sizer's pedestal stops with an ngspice error} -body {
    bench::run {{pedestal_ss = 0.65} {}}
} -returnCodes error -match glob -result {ngspice*}

cleanupTests
