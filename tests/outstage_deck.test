# ----------------------------------------------------------------------------
# outstage_deck.test  output-stage bench measurements on an ideal stand-in
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval deck {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable bench  [file join $root benches outstage.sp]
    variable stub   [file join $root tests cases outstage stub.sp]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    variable scratch   {}
    variable runs      0
    variable stub_runs [dict create]

    # 2 mA into 50 Ohm beside the stand-in's 5 kOhm
    variable hand_lobe_mv [expr {2.0 * 50.0 * 5000.0 / 5050.0}]
}

# ----------------------------------------------------------------------------
# Running the bench
# ----------------------------------------------------------------------------

proc deck::folder {} {
    variable scratch
    variable runs
    if {$scratch eq ""} {
        set base /tmp
        if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
            set base $::env(TMPDIR)
        }
        set scratch [file normalize [file join $base outstage_deck.[pid]]]
        file delete -force $scratch
    }
    set path [file join $scratch [incr runs]]
    file mkdir $path
    return $path
}

# The bench deck with the stand-in and its parameters ahead of the .end card.
proc deck::compose {extra} {
    variable bench
    set handle [open $bench r]
    set text [read $handle]
    close $handle
    if {![regsub -line {^\.end\s*$} $text "$extra\n.end" text]} {
        error "$bench has no .end card"
    }
    return $text
}

# Returns a dict of every figure that ngspice printed as 'name = number'.
proc deck::figures {output} {
    variable number
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp "^(\[a-z_\]\[a-z0-9_\]*)\\s*=\\s*(\\S+)" $line -> name value]} {
            if {![regexp "^${number}\$" $value]} {
                error "ngspice printed $name as '$value', which is no number"
            }
            dict set values $name [expr {double($value)}]
        }
    }
    return $values
}

proc deck::figure {values name} {
    if {![dict exists $values $name]} {
        error "ngspice printed no $name"
    }
    return [dict get $values $name]
}

proc deck::simulate {extra} {
    set here [folder]
    set path [file join $here outstage_stub.sp]
    set handle [open $path w]
    puts -nonewline $handle [compose $extra]
    close $handle
    set handle [open [file join $here .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa"
    close $handle
    catch {exec sh -c "cd '$here' && ngspice -b outstage_stub.sp 2>&1"} output
    return [figures $output]
}

# Several cases read the same run, so each setting is simulated once.
proc deck::with_stub {sense offset} {
    variable stub
    variable stub_runs
    set key [list $sense $offset]
    if {![dict exists $stub_runs $key]} {
        dict set stub_runs $key [simulate [join [list ".include $stub" \
                                    ".param stub_sense=$sense stub_offset=$offset"] \n]]
    }
    return [dict get $stub_runs $key]
}

proc deck::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# ----------------------------------------------------------------------------
# Lobe order
# ----------------------------------------------------------------------------

test outstage_deck-1.1 {lobes in order give a positive lead and a positive first lobe} -body {
    set values [deck::with_stub 1 0]
    list [deck::near [deck::figure $values lobe_lead_ps] 400 20] \
         [expr {[deck::figure $values first_lobe_mv] > 0}] \
         [expr {[deck::figure $values second_lobe_mv] < 0}]
} -result {ok 1 1}

test outstage_deck-1.2 {exchanged lobes give a negative lead and a negative first lobe} -body {
    set values [deck::with_stub -1 0]
    list [deck::near [deck::figure $values lobe_lead_ps] -400 20] \
         [expr {[deck::figure $values first_lobe_mv] < 0}] \
         [expr {[deck::figure $values second_lobe_mv] > 0}]
} -result {ok 1 1}

# ----------------------------------------------------------------------------
# Amplitude against the hand figure
# ----------------------------------------------------------------------------

test outstage_deck-2.1 {each lobe of the stand-in reaches 2 mA into 49.5 Ohm} -body {
    set values [deck::with_stub 1 0]
    list [deck::near [deck::figure $values first_lobe_mv] $deck::hand_lobe_mv 1.0] \
         [deck::near [deck::figure $values second_lobe_mv] [expr {-$deck::hand_lobe_mv}] 1.0] \
         [deck::near [deck::figure $values amplitude_mv] [expr {2 * $deck::hand_lobe_mv}] 2.0]
} -result {ok ok ok}

# ----------------------------------------------------------------------------
# Idle level, just inside and just past 50 mV on either side
# ----------------------------------------------------------------------------

test outstage_deck-3.1 {idle 49 mV above VDD/2} -body {
    deck::near [deck::figure [deck::with_stub 1 0.049] idle_error_mv] 49.0 0.1
} -result ok

test outstage_deck-3.2 {idle 51 mV above VDD/2} -body {
    deck::near [deck::figure [deck::with_stub 1 0.051] idle_error_mv] 51.0 0.1
} -result ok

test outstage_deck-3.3 {idle 49 mV below VDD/2} -body {
    deck::near [deck::figure [deck::with_stub 1 -0.049] idle_error_mv] -49.0 0.1
} -result ok

test outstage_deck-3.4 {idle 51 mV below VDD/2} -body {
    deck::near [deck::figure [deck::with_stub 1 -0.051] idle_error_mv] -51.0 0.1
} -result ok

# ----------------------------------------------------------------------------
# Return edges
# ----------------------------------------------------------------------------

# The stand-in has no gate delay, so the reversed return opens both windows
# for 50 ps each and the load moves, while the ordered return opens none.
test outstage_deck-4.1 {edges returning in order leave the load still} -body {
    expr {[deck::figure [deck::with_stub 1 0] return_ordered_pct] < 0.01}
} -result 1

test outstage_deck-4.2 {edges returning reversed move the load} -body {
    expr {[deck::figure [deck::with_stub 1 0] return_reversed_pct] > 10}
} -result 1

# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------

test outstage_deck-5.1 {a bench without the cell prints no figure} -body {
    deck::figure [deck::simulate {}] lobe_lead_ps
} -returnCodes error -result {ngspice printed no lobe_lead_ps}

test outstage_deck-5.2 {a figure that is no number is an error} -body {
    deck::figures "idle_mv = 900.1\nlobe_lead_ps = nan"
} -returnCodes error -result {ngspice printed lobe_lead_ps as 'nan', which is no number}

test outstage_deck-5.3 {a deck with no .end card is refused} -setup {
    set saved $deck::bench
    set deck::bench [file join $deck::root tests cases outstage stub.sp]
} -body {
    deck::compose {}
} -cleanup {
    set deck::bench $saved
} -returnCodes error -match glob -result {*has no .end card}

cleanupTests
file delete -force $deck::scratch
