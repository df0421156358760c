# ----------------------------------------------------------------------------
# outstage_hand.test  output-stage lobe peaks against the hand figure
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval outstage {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Field notes, section 2: |Vgs| = |Vds| = 1.8 V, L 0.15 um, tt, 27 C
    variable isat_n_ua   505.0
    variable isat_p_ua   191.0

    # divider at OUT, from the divider bench at tt on the extracted cell
    variable load_ohm    50.0
    variable divider_ohm 5830.0

    # The hand figure takes |Vds| at 1.8 V, but a driver sees about 0.8 V, where
    # the short pfet keeps about two thirds of its current and the nfet four fifths;
    # the lobe still reaches its plateau inside the 0.4 ns window. The floor of 0.6
    # leaves room below the pfet's two thirds. Only the gate kick at the window's
    # end, a few per cent, lifts a lobe above the full-Vds figure, so the ceiling
    # is 1.1.
    variable low  0.6
    variable high 1.1

    # The driver is sized for 1.3 times the specification's 150 mV at ss on the
    # extraction with wire resistance, and no more. The band above the target
    # is 10 %, so that a finger step or a wiring change fits, while a driver a
    # fifth too wide fails.
    variable band_low  195.0
    variable band_high 214.5

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable simulated [dict create]
}

source [file join $outstage::root sizer devtable.tcl]

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

proc outstage::parallel {first second} {
    return [expr {$first * $second / ($first + $second)}]
}

proc outstage::driver_widths {table_path} {
    set table [devtable::read $table_path]
    set cell [dict get $table cells pulsegen_outstage]
    return [list [dict get $cell wdp] [dict get $cell wdn]]
}

# Returns the positive and the negative lobe peak in mV.
proc outstage::hand_peaks {wdp wdn} {
    variable isat_n_ua
    variable isat_p_ua
    variable load_ohm
    variable divider_ohm
    set ohm [parallel $load_ohm $divider_ohm]
    set positive [expr {$wdp * $isat_p_ua * 1e-6 * $ohm * 1e3}]
    set negative [expr {-$wdn * $isat_n_ua * 1e-6 * $ohm * 1e3}]
    return [list $positive $negative]
}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

# Returns an empty string for a peak that holds, or else what is wrong with it.
proc outstage::judge {sense simulated hand} {
    variable low
    variable high
    if {$sense eq "positive" && $simulated <= 0} {
        return "positive lobe peak is $simulated mV, not above 0"
    }
    if {$sense eq "negative" && $simulated >= 0} {
        return "negative lobe peak is $simulated mV, not below 0"
    }
    set ratio [expr {$simulated / $hand}]
    if {$ratio < $low || $ratio > $high} {
        return [format "%s lobe peak %.1f mV is %.3f of the hand figure %.1f mV, outside %.2f to %.2f" \
                    $sense $simulated $ratio $hand $low $high]
    }
    return ""
}

# Returns an empty string for an amplitude inside the sizing band.
proc outstage::band_problem {amplitude} {
    variable band_low
    variable band_high
    if {$amplitude < $band_low || $amplitude > $band_high} {
        return [format "amplitude %.1f mV at ss lies outside the sizing band %.1f to %.1f mV" \
                    $amplitude $band_low $band_high]
    }
    return ""
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

proc outstage::figure {text corner name} {
    variable number
    if {![regexp -line "^outstage ${corner}: .*\\m${name}=(\\S*?)(?:,|\$)" $text -> value]} {
        error "signoff printed no $name at $corner"
    }
    if {![regexp "^${number}\$" $value]} {
        error "signoff printed $name as '$value', which is no number"
    }
    return [expr {double($value)}]
}

proc outstage::view_switches {} {
    set view [expr {[info exists ::env(OUTSTAGE_VIEW)] ? $::env(OUTSTAGE_VIEW) : "extracted"}]
    switch -- $view {
        extracted { return {} }
        schematic { return {--schematic} }
    }
    error "OUTSTAGE_VIEW is '$view'; it takes schematic or extracted"
}

# One signoff run of each view serves every case, so its outcome is kept, a
# failure too. It writes to a folder of its own, since signoff refuses a
# folder in use and the bench may be running by hand at the same time.
proc outstage::simulate {switches} {
    variable root
    variable simulated
    if {![dict exists $simulated $switches]} {
        set folder build/signoff/outstage_hand[join $switches {}]
        set command [list signoff sim signoff/pulsegen.toml outstage --corner tt,ss \
                         --samples 0 {*}$switches --out $folder]
        set here [pwd]
        cd $root
        set failed [catch {exec {*}$command 2>@1} output]
        cd $here
        if {$failed} {
            set output "'[join $command]' failed:\n$output"
        }
        dict set simulated $switches [list $failed $output]
    }
    lassign [dict get $simulated $switches] failed output
    if {$failed} {
        error $output
    }
    return $output
}

# The first lobe of the load must be the positive one.
proc outstage::check_lobe {sense name} {
    variable root
    lassign [hand_peaks {*}[driver_widths [file join $root sizer sky130.devices]]] positive negative
    set hand [expr {$sense eq "positive" ? $positive : $negative}]
    return [judge $sense [figure [simulate [view_switches]] tt $name] $hand]
}

# The band holds in the view that the driver is sized for, whatever view the
# hand comparison runs in.
proc outstage::check_band {} {
    return [band_problem [figure [simulate {}] ss amplitude_mv]]
}

# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

test outstage_hand-1.1 {load seen by a driver is 50 Ohm beside the divider} -body {
    format %.3f [outstage::parallel 50.0 5830.0]
} -result 49.575

test outstage_hand-1.2 {hand peaks of a 15 um pfet and a 5.4 um nfet} -body {
    lassign [outstage::hand_peaks 15.0 5.4] positive negative
    format "%.1f %.1f" $positive $negative
} -result {142.0 -135.2}

test outstage_hand-1.3 {driver widths come from the device table} -body {
    lassign [outstage::driver_widths [file join $outstage::root sizer sky130.devices]] wdp wdn
    expr {$wdp > 0 && $wdn > 0}
} -result 1

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

test outstage_hand-2.1 {just inside the floor passes} -body {
    outstage::judge positive [expr {0.61 * 141.8}] 141.8
} -result {}

test outstage_hand-2.2 {just past the floor fails} -body {
    expr {[outstage::judge positive [expr {0.59 * 141.8}] 141.8] ne ""}
} -result 1

test outstage_hand-2.3 {just inside the ceiling passes} -body {
    outstage::judge negative [expr {1.09 * -135.0}] -135.0
} -result {}

test outstage_hand-2.4 {just past the ceiling fails} -body {
    expr {[outstage::judge negative [expr {1.11 * -135.0}] -135.0] ne ""}
} -result 1

test outstage_hand-2.5 {a lobe twice its usual share of the hand figure fails} -body {
    expr {[outstage::judge positive [expr {2 * 0.7 * 141.8}] 141.8] ne ""}
} -result 1

test outstage_hand-2.6 {a lobe half its usual share of the hand figure fails} -body {
    expr {[outstage::judge negative [expr {0.5 * 0.8 * -135.0}] -135.0] ne ""}
} -result 1

test outstage_hand-2.7 {a positive lobe that swings down fails} -body {
    outstage::judge positive -97.6 141.8
} -result {positive lobe peak is -97.6 mV, not above 0}

test outstage_hand-2.8 {a negative lobe that swings up fails} -body {
    outstage::judge negative 112.7 -135.0
} -result {negative lobe peak is 112.7 mV, not below 0}

# ----------------------------------------------------------------------------
# Sizing band
# ----------------------------------------------------------------------------

test outstage_hand-2.9 {just under the target fails} -body {
    expr {[outstage::band_problem 194.9] ne ""}
} -result 1

test outstage_hand-2.10 {just over the target passes} -body {
    outstage::band_problem 195.1
} -result {}

test outstage_hand-2.11 {just inside the top of the band passes} -body {
    outstage::band_problem 214.4
} -result {}

test outstage_hand-2.12 {just past the top of the band fails} -body {
    outstage::band_problem 214.6
} -result {amplitude 214.6 mV at ss lies outside the sizing band 195.0 to 214.5 mV}

test outstage_hand-2.13 {a driver of twice the width fails the band} -body {
    expr {[outstage::band_problem [expr {2 * 200.1}]] ne ""}
} -result 1

test outstage_hand-2.14 {a driver of half the width fails the band} -body {
    expr {[outstage::band_problem [expr {0.5 * 200.1}]] ne ""}
} -result 1

# ----------------------------------------------------------------------------
# Reading signoff's output
# ----------------------------------------------------------------------------

test outstage_hand-3.1 {figures are read by name and corner} -body {
    set printed [join {
        "outstage tt: idle_mv=900.21, first_lobe_mv=97.568, second_lobe_mv=-112.7"
        "outstage ss: idle_mv=900.22, first_lobe_mv=91.2, amplitude_mv=200.11"
        "Not a sign-off."} \n]
    list [outstage::figure $printed tt first_lobe_mv] [outstage::figure $printed tt second_lobe_mv] \
         [outstage::figure $printed ss first_lobe_mv] [outstage::figure $printed ss amplitude_mv]
} -result {97.568 -112.7 91.2 200.11}

test outstage_hand-3.2 {a missing figure is an error} -body {
    outstage::figure "outstage tt: idle_mv=900.21, second_lobe_mv=-112.7" tt first_lobe_mv
} -returnCodes error -result {signoff printed no first_lobe_mv at tt}

test outstage_hand-3.3 {a figure that is no number is an error} -body {
    outstage::figure "outstage tt: first_lobe_mv=nan, second_lobe_mv=-112.7" tt first_lobe_mv
} -returnCodes error -result {signoff printed first_lobe_mv as 'nan', which is no number}

test outstage_hand-3.4 {a failed run prints no figure} -body {
    outstage::figure "outstage tt: layout of pulsegen_outstage: there is no file build/gds/pulsegen_outstage.gds" tt second_lobe_mv
} -returnCodes error -result {signoff printed no second_lobe_mv at tt}

test outstage_hand-3.5 {a figure of another corner is not taken} -body {
    outstage::figure "outstage tt: amplitude_mv=225.4" ss amplitude_mv
} -returnCodes error -result {signoff printed no amplitude_mv at ss}

# ----------------------------------------------------------------------------
# Simulated lobes
# ----------------------------------------------------------------------------

test outstage_hand-4.1 {simulated first lobe is the positive one, against the hand figure} -body {
    outstage::check_lobe positive first_lobe_mv
} -result {}

test outstage_hand-4.2 {simulated second lobe is the negative one, against the hand figure} -body {
    outstage::check_lobe negative second_lobe_mv
} -result {}

test outstage_hand-4.3 {simulated slow-corner amplitude lies in the sizing band} -body {
    outstage::check_band
} -result {}

cleanupTests
