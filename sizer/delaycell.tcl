# ----------------------------------------------------------------------------
# delaycell.tcl  sizes the delay cells, their bias and VTUNE input
# ----------------------------------------------------------------------------

namespace eval sizer {
    variable delaycell_keys {
        tap_fraction pin_current_ua source_ohm tap_pf reference_ua reference_fet
        source_fet pedestal_l tail_ua ramp_ua sink_ua pair_fet load_swing
        restore_fet switch_fet reset_fet input_fet analog_finger crossing_ratio
        headroom_v pedestal_margin reference_ohm_um load_ohm_um resistor_scale
        mim_ff_um2 mim_dw ramp_gate_share segment_max
    }

    # low end of the pair table, taken as the device's threshold
    variable threshold_density 0.5

    # reference currents already solved, by kit, corner and sizes
    variable reference_memo
    array set reference_memo {}

    # Fixed-point limits. Each step cuts the error of the reference current
    # about tenfold and that of the pair's source node about sixfold, so the
    # default designs of both kits settle in under ten steps.
    variable reference_steps      30
    variable reference_tolerance  1e-9
    variable source_steps         20
    variable source_tolerance_v   1e-6
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc sizer::grid_round {kit value} {
    set grid [dict get $kit grid]
    return [expr {round($value / $grid) * $grid}]
}

# Total width and finger count of an analog device, each finger on the grid
# and no wider than analog_finger.
proc sizer::analog {kit width length} {
    set widest [dict get $kit analog_finger]
    set count [expr {max(1, int(ceil($width / $widest - 1e-9)))}]
    set finger [expr {max([grid_round $kit [expr {double($width) / $count}]], [dict get $kit wmin])}]
    return [dict create w [format %.3f [expr {$finger * $count}]] nf $count l $length]
}

# Resistance of a resistor of one role, ohm, from its segments.
proc sizer::resistor_ohm {kit role corner length count} {
    lassign [dict get $kit ${role}_ohm_um] per_um ends
    return [expr {[dict get $kit resistor_scale $role $corner] * $count * ($per_um * $length + $ends)}]
}

# Segments of one length that make a resistance at tt, each no longer than
# segment_max.
proc sizer::segments {kit role ohm} {
    lassign [dict get $kit ${role}_ohm_um] per_um ends
    set least [dict get $kit [expr {$role eq "load" ? "divider_lmin" : "reference_lmin"}]]
    set count [expr {max(1, int(ceil(($ohm / $per_um) / [dict get $kit segment_max] - 1e-9)))}]
    set length [grid_round $kit [expr {($ohm / $count - $ends) / $per_um}]]
    if {$length < $least} {
        error [format "a %s resistor of %.0f ohm needs segments of %.3f um, below the least %s um" \
                   $role $ohm $length $least]
    }
    return [list [format %.3f $length] $count]
}

proc sizer::mim_ff {kit corner side} {
    set dw [dict get $kit mim_dw $corner]
    return [expr {[dict get $kit mim_ff_um2 $corner] * ($side + $dw) * ($side + $dw)}]
}

# Side of a square MIM for a capacitance at tt.
proc sizer::mim_side {kit capacitance} {
    set side [grid_round $kit [expr {sqrt($capacitance / [dict get $kit mim_ff_um2 tt]) - [dict get $kit mim_dw tt]}]]
    if {$side < [dict get $kit mim_min]} {
        error [format "a ramp capacitor of %.1f fF needs a MIM side of %.3f um, below the least %s um" \
                   $capacitance $side [dict get $kit mim_min]]
    }
    return [format %.3f $side]
}

# Gate capacitance of a device of any length, fF, scaled from the table's
# figure at the kit's shortest length.
proc sizer::gate_ff {kit type corner edge device} {
    set finger [expr {double([dict get $device w]) / [dict get $device nf]}]
    return [expr {[model::figure $type $corner cg_$edge $finger] * [dict get $device w]
                  * [dict get $device l] / [dict get $kit lmin]}]
}

proc sizer::drain_ff {type corner edge device} {
    set finger [expr {double([dict get $device w]) / [dict get $device nf]}]
    return [expr {[model::figure $type $corner cd_$edge $finger] * [dict get $device w]}]
}

# ----------------------------------------------------------------------------
# Bias and VTUNE input
# ----------------------------------------------------------------------------

# Reference current at a corner, set by the resistor from VDD into the
# diode. It is solved by fixed-point iteration on the diode's gate-source
# voltage until a step changes it by less than reference_tolerance of itself.
proc sizer::reference_ua {kit bias corner} {
    variable reference_memo
    variable reference_steps
    variable reference_tolerance
    set ohm [resistor_ohm $kit reference $corner [dict get $bias resistor_l] [dict get $bias resistor_segments]]
    if {!($ohm > 0)} {
        error [format "the reference resistor at %s is %s ohm, not positive" $corner $ohm]
    }
    set diode [dict get $bias diode]
    set key [list [dict get $kit name] [dict get $kit vdd] $corner $ohm $diode [dict get $kit reference_ua]]
    if {[info exists reference_memo($key)]} {
        return $reference_memo($key)
    }
    set current [dict get $kit reference_ua]
    for {set step 1} {1} {incr step} {
        set vgs [model::vgs [dict get $kit nfet] $corner [dict get $diode l] 0 \
                     [expr {double($current) / [dict get $diode w]}]]
        set next [expr {([dict get $kit vdd] - $vgs) / $ohm * 1e6}]
        set change [expr {abs($next - $current)}]
        set current $next
        if {$change <= $reference_tolerance * abs($current)} {
            break
        }
        if {$step >= $reference_steps} {
            error [format "the reference current at %s did not converge in %d steps, last change %.3g uA" \
                       $corner $reference_steps $change]
        }
    }
    set reference_memo($key) $current
    return $current
}

# Crossing level of the pairs, V, for a source setting behind source_ohm.
proc sizer::tap_v {kit bias corner vtune} {
    set vdd [dict get $kit vdd]
    set total [resistor_ohm $kit reference $corner [dict get $bias divider_l] \
                   [expr {[dict get $bias top_segments] + [dict get $bias bottom_segments]}]]
    set pin [expr {$vtune + ($vdd - $vtune) * [dict get $kit source_ohm] / ($total + [dict get $kit source_ohm])}]
    set fraction [expr {double([dict get $bias bottom_segments])
                        / ([dict get $bias top_segments] + [dict get $bias bottom_segments])}]
    return [dict create pin $pin tap [expr {$pin + ($vdd - $pin) * $fraction}] \
                current_ua [expr {($vdd - $pin) / $total * 1e6}]]
}

proc sizer::pedestal_v {kit bias corner} {
    set diode [dict get $bias pedestal]
    return [model::vgs [dict get $kit nfet] $corner [dict get $diode l] 0 \
                [expr {[reference_ua $kit $bias $corner] / [dict get $diode w]}]]
}

# The divider's segments give the tap fraction nearest the kit's, in the
# fewest segments, and its total keeps the pin current at pin_current_ua at
# the corner of lowest resistance. The pedestal diode sits the crossing
# ratio's gap below the tap at the bottom of the span, at tt.
proc sizer::bias {kit} {
    set vdd [dict get $kit vdd]
    lassign [dict get $kit span] bottom top
    set bias [dict create]

    # reference
    set diode [analog $kit [dict get $kit reference_fet w] [dict get $kit reference_fet l]]
    set current [dict get $kit reference_ua]
    set vgs [model::vgs [dict get $kit nfet] tt [dict get $diode l] 0 [expr {double($current) / [dict get $diode w]}]]
    lassign [segments $kit reference [expr {($vdd - $vgs) / ($current * 1e-6)}]] length count
    dict set bias diode $diode
    dict set bias resistor_l $length
    dict set bias resistor_segments $count
    dict set bias source [analog $kit [dict get $kit source_fet w] [dict get $kit source_fet l]]

    # VTUNE divider
    set fraction [dict get $kit tap_fraction]

    # The first count within 0.005 of the fraction is taken. Otherwise the
    # nearest count up to 40 is kept, which is within 1/80 of any fraction
    # from 1/40 to 39/40.
    set best {}
    for {set count 2} {$count <= 40} {incr count} {
        set lower [expr {max(1, min($count - 1, round($fraction * $count)))}]
        set miss [expr {abs(double($lower) / $count - $fraction)}]
        if {$best eq "" || $miss < [lindex $best 2] - 1e-9} {
            set best [list $count $lower $miss]
        }
        if {$miss < 0.005} {
            break
        }
    }
    lassign $best count lower
    set lowest [tcl::mathfunc::min {*}[dict values [dict get $kit resistor_scale reference]]]
    set total [expr {($vdd - $bottom) / ([dict get $kit pin_current_ua] * 1e-6) / $lowest}]
    set per_segment [expr {$total / $count}]
    lassign [dict get $kit reference_ohm_um] per_um ends
    set segment [grid_round $kit [expr {($per_segment - $ends) / $per_um}]]
    if {$segment < [dict get $kit reference_lmin]} {
        error "the VTUNE divider needs segments of $segment um, below the least [dict get $kit reference_lmin] um"
    }
    dict set bias divider_l [format %.3f $segment]
    dict set bias top_segments [expr {$count - $lower}]
    dict set bias bottom_segments $lower
    dict set bias tap_side [mim_side $kit [expr {[dict get $kit tap_pf] * 1e3}]]

    # pedestal
    set gap [expr {(1 - $fraction) * ($top - $bottom) / ([dict get $kit crossing_ratio] - 1)}]
    set pedestal [expr {[dict get [tap_v $kit $bias tt $bottom] tap] - $gap}]
    set length [dict get $kit pedestal_l]
    set density [model::density [dict get $kit nfet] tt $length 0 $pedestal]
    dict set bias pedestal [analog $kit [expr {[reference_ua $kit $bias tt] / $density}] $length]
    return $bias
}

# ----------------------------------------------------------------------------
# Cell devices
# ----------------------------------------------------------------------------

# A copy of a diode for a current ratio. It takes whole fingers of the diode
# where the ratio gives them, and otherwise one device of the ratio's width.
proc sizer::mirror {kit diode ratio} {
    set fingers [expr {$ratio * [dict get $diode nf]}]
    if {$fingers >= 1 && abs($fingers - round($fingers)) < 0.02} {
        set count [expr {int(round($fingers))}]
        set finger [expr {double([dict get $diode w]) / [dict get $diode nf]}]
        return [dict create w [format %.3f [expr {$finger * $count}]] nf $count l [dict get $diode l]]
    }
    return [analog $kit [expr {[dict get $diode w] * $ratio}] [dict get $diode l]]
}

# Every mirror copies the reference diode or the source diode at its length,
# so widths follow the current ratios of the kit's design currents.
proc sizer::cell_devices {kit bias} {
    set reference [dict get $kit reference_ua]
    set diode  [dict get $bias diode]
    set source [dict get $bias source]
    set tail_ua [dict get $kit tail_ua]
    set cell [dict create]
    dict set cell tail [mirror $kit $diode [expr {double($tail_ua) / $reference}]]
    dict set cell sink [mirror $kit $diode [expr {double([dict get $kit sink_ua]) / $reference}]]
    dict set cell ramp [mirror $kit $source [expr {double([dict get $kit ramp_ua]) / $reference}]]
    dict set cell pair [analog $kit [expr {$tail_ua / 2.0 / [dict get $kit pair_fet density]}] [dict get $kit pair_fet l]]
    foreach {key name} {restore restore_fet switch switch_fet reset reset_fet} {
        dict set cell $key [analog $kit [dict get $kit $name w] [dict get $kit $name l]]
    }
    dict set cell input [dict create kind inv wn [dict get $kit input_fet wn] nfn 1 \
                             wp [dict get $kit input_fet wp] nfp 1]
    lassign [segments $kit load [expr {[dict get $kit load_swing] / ($tail_ua * 1e-6)}]] length count
    dict set cell load_l $length
    dict set cell load_segments $count
    return $cell
}

# Capacitance on the ramp node besides the MIM, fF. It holds the share of
# the pair device's gate that the ramp charges and the drains of both
# switches.
proc sizer::ramp_parasitic_ff {kit cell corner} {
    return [expr {[dict get $kit ramp_gate_share] * [gate_ff $kit n $corner rise [dict get $cell pair]]
                  + [drain_ff p $corner rise [dict get $cell switch]]
                  + [drain_ff n $corner rise [dict get $cell reset]]}]
}

# Load a cell's input puts on the net that starts it, fF.
proc sizer::cell_input_ff {kit cell} {
    return [model::input_ff tt [dict get $cell input] rise]
}

# ----------------------------------------------------------------------------
# Cell timing
# ----------------------------------------------------------------------------

proc sizer::currents {kit bias cell corner} {
    set reference [reference_ua $kit $bias $corner]
    set diode  [dict get $bias diode w]
    set source [dict get $bias source w]
    return [dict create reference $reference \
                tail [expr {$reference * [dict get $cell tail w] / $diode}] \
                sink [expr {$reference * [dict get $cell sink w] / $diode}] \
                ramp [expr {$reference * [dict get $cell ramp w] / $source}]]
}

proc sizer::ramp_ff {kit cell corner} {
    return [expr {[mim_ff $kit $corner [dict get $cell side]] + [ramp_parasitic_ff $kit $cell $corner]}]
}

# Ramp crossing time, ps, from the pedestal to the tap at a source setting.
proc sizer::crossing_ps {kit bias cell corner vtune} {
    set rise [expr {[dict get [tap_v $kit $bias $corner $vtune] tap] - [pedestal_v $kit $bias $corner]}]
    set ramp [dict get [currents $kit $bias $cell $corner] ramp]
    return [expr {[ramp_ff $kit $cell $corner] * $rise / $ramp * 1e3}]
}

# The fixed part of a cell at a corner in ps, and the restore stage's output
# transition. The delay adds the input inverter, the pair's load resistor
# charging the drain, and the restore device driving out_ff.
proc sizer::fixed_ps {kit bias cell corner tin out_ff} {
    set input [dict get $cell input]
    set gates [expr {[gate_ff $kit p $corner fall [dict get $cell switch]]
                     + [gate_ff $kit n $corner fall [dict get $cell reset]]}]
    set first [dict get [model::stage $corner $input fall $gates $tin] delay]

    set restore [dict get $cell restore]
    set drain [expr {[drain_ff n $corner fall [dict get $cell pair]] + [gate_ff $kit p $corner fall $restore]}]
    set load [resistor_ohm $kit load $corner [dict get $cell load_l] [dict get $cell load_segments]]
    set decide [expr {log(2) * $load * $drain * 1e-3}]

    set out [expr {$out_ff + [drain_ff p $corner rise $restore] + [drain_ff n $corner rise [dict get $cell sink]]}]
    set finger [expr {double([dict get $restore w]) / [dict get $restore nf]}]
    set ohm [expr {[model::figure p $corner reff $finger] / [dict get $restore w]
                   * [dict get $restore l] / [dict get $kit lmin]}]
    set drive [expr {$ohm * $out * 1e-3}]
    return [dict create delay [expr {$first + $decide + $drive}] tout [expr {2.2 / log(2) * $drive}] \
                input $first decide $decide restore $drive]
}

# Return of a cell on the falling input edge, ps. The reset switch pulls the
# ramp from VDD back through the tap, the pair returns, and the sink pulls
# the output down to half VDD.
proc sizer::return_ps {kit bias cell corner vtune tin out_ff} {
    variable threshold_density
    set vdd [dict get $kit vdd]
    set input [dict get $cell input]
    set gates [expr {[gate_ff $kit p $corner rise [dict get $cell switch]]
                     + [gate_ff $kit n $corner rise [dict get $cell reset]]}]
    set first [dict get [model::stage $corner $input rise $gates $tin] delay]

    set reset [dict get $cell reset]
    set pedestal [pedestal_v $kit $bias $corner]
    set threshold [model::vgs [dict get $kit nfet_lvt] $corner [dict get $cell pair l] 0 $threshold_density]

    # The table's saturation current is taken at full gate drive, so it is
    # scaled by the square of the reset switch's overdrive with its source at
    # the pedestal, as for a square-law device. The overdrive is held at 50 mV
    # or more so that a pedestal within a threshold of VDD gives a slow return
    # instead of a zero or negative current.
    set drive [expr {max(0.05, $vdd - $pedestal - $threshold) / ($vdd - $threshold)}]
    set reset_ua [expr {[model::figure n $corner isat [dict get $reset w]] * [dict get $reset w] * $drive * $drive}]
    set tap [dict get [tap_v $kit $bias $corner $vtune] tap]
    set discharge [expr {[ramp_ff $kit $cell $corner] * ($vdd - $tap) / $reset_ua * 1e3}]

    set restore [dict get $cell restore]
    set drain [expr {[drain_ff n $corner rise [dict get $cell pair]] + [gate_ff $kit p $corner rise $restore]}]
    set load [resistor_ohm $kit load $corner [dict get $cell load_l] [dict get $cell load_segments]]
    set out [expr {$out_ff + [drain_ff p $corner fall $restore] + [drain_ff n $corner fall [dict get $cell sink]]}]
    set sink [dict get [currents $kit $bias $cell $corner] sink]
    return [expr {$first + $discharge + log(2) * $load * $drain * 1e-3 + $out * $vdd / 2.0 / $sink * 1e3}]
}

# ----------------------------------------------------------------------------
# Own checks of the cells
# ----------------------------------------------------------------------------

# Headroom of the pair's tail at the bottom of the span, of the ramp source
# at the top, and the pedestal's distance below the bottom tap, per corner.
proc sizer::common_mode {kit bias cell corner} {
    variable threshold_density
    variable source_steps
    variable source_tolerance_v
    lassign [dict get $kit span] bottom top
    set vdd [dict get $kit vdd]
    set currents [currents $kit $bias $cell $corner]
    set pair [dict get $cell pair]
    set tail [dict get $cell tail]
    set ramp [dict get $cell ramp]

    set low [dict get [tap_v $kit $bias $corner $bottom] tap]
    set density [expr {[dict get $currents tail] / 2.0 / [dict get $pair w]}]

    # pair source node, by fixed-point iteration through the body effect
    set node 0.0
    for {set step 1} {1} {incr step} {
        set next [expr {$low - [model::vgs [dict get $kit nfet_lvt] $corner [dict get $pair l] $node $density]}]
        set change [expr {abs($next - $node)}]
        set node $next
        if {$change <= $source_tolerance_v} {
            break
        }
        if {$step >= $source_steps} {
            error [format "the pair's source node at %s did not converge in %d steps, last change %.3g V" \
                       $corner $source_steps $change]
        }
    }

    set tail_density [expr {[dict get $currents tail] / [dict get $tail w]}]
    set saturation [expr {[model::vgs [dict get $kit nfet] $corner [dict get $tail l] 0 $tail_density]
                          - [model::vgs [dict get $kit nfet] $corner [dict get $tail l] 0 $threshold_density]}]

    set high [dict get [tap_v $kit $bias $corner $top] tap]
    set ramp_density [expr {[dict get $currents ramp] / [dict get $ramp w]}]
    set source [expr {[model::vgs [dict get $kit pfet_lvt] $corner [dict get $ramp l] 0 $ramp_density]
                      - [model::vgs [dict get $kit pfet_lvt] $corner [dict get $ramp l] 0 $threshold_density]}]
    return [dict create \
        tail [expr {$node - $saturation}] \
        ramp [expr {$vdd - $high - $source}] \
        pedestal [expr {$low - [pedestal_v $kit $bias $corner]}]]
}

# Every headroom at every corner, against the kit's margins. Returns the
# failures, worst first.
proc sizer::common_mode_failures {kit bias cell} {
    variable corners
    set failures {}
    foreach corner $corners {
        set room [common_mode $kit $bias $cell $corner]
        foreach {key margin what} [list \
                tail     [dict get $kit headroom_v]      "tail headroom at the bottom of the span" \
                ramp     [dict get $kit headroom_v]      "ramp source headroom at the top of the span" \
                pedestal [dict get $kit pedestal_margin] "pedestal below the bottom tap"] {
            set value [dict get $room $key]
            if {$value < $margin} {
                lappend failures [list [expr {$value - $margin}] \
                                      [format "%s is %.3f V at %s, below %.3f V" $what $value $corner $margin]]
            }
        }
    }
    return [lmap failure [lsort -real -index 0 $failures] {lindex $failure 1}]
}

# The corner at which a figure is least, and its value, from a dict of
# corner to value.
proc sizer::least_corner {figures} {
    set worst {}
    dict for {corner value} $figures {
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $corner $value]
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Device table lines
# ----------------------------------------------------------------------------

# Most pin current over the corners and the span, uA, with its corner and
# the error it gives through the source resistance, mV.
proc sizer::pin_current {kit bias} {
    variable corners
    set worst {}
    foreach corner $corners {
        foreach vtune [dict get $kit span] {
            set current [dict get [tap_v $kit $bias $corner $vtune] current_ua]
            if {$worst eq "" || $current > [lindex $worst 0]} {
                set worst [list $current $corner $vtune]
            }
        }
    }
    lassign $worst current corner vtune
    return [dict create current_ua $current corner $corner vtune $vtune \
                error_mv [expr {$current * [dict get $kit source_ohm] * 1e-3}]]
}

proc sizer::bias_line {kit bias} {
    set words {}
    foreach key {reference source pedestal} device {diode source pedestal} {
        set values [dict get $bias $device]
        lappend words ${key}_w [decimal [dict get $values w]] ${key}_nf [dict get $values nf] \
            ${key}_l [decimal [dict get $values l]]
    }
    lappend words resistor_l [decimal [dict get $bias resistor_l]] \
        resistor_segments [dict get $bias resistor_segments] \
        divider_l [decimal [dict get $bias divider_l]] \
        top_segments [dict get $bias top_segments] bottom_segments [dict get $bias bottom_segments] \
        tap_side [decimal [dict get $bias tap_side]]
    return [table_line bias pulsegen_bias $words]
}

proc sizer::cell_line {kit name cell} {
    foreach key {switch reset restore sink} {
        if {[dict get $cell $key nf] != 1} {
            error "the $key device of $name needs one finger, not [dict get $cell $key nf]"
        }
    }
    set input [dict get $cell input]
    set words [list input_nfet_w [decimal [dict get $input wn]] input_pfet_w [decimal [dict get $input wp]] \
                   input_l [decimal [dict get $kit lmin]]]
    foreach key {ramp switch reset pair tail restore sink} {
        set device [dict get $cell $key]
        set prefix [expr {$key eq "ramp" ? "source" : $key}]
        lappend words ${prefix}_w [decimal [dict get $device w]]
        if {$key in {ramp pair tail}} {
            lappend words ${prefix}_nf [dict get $device nf]
        }
        lappend words ${prefix}_l [decimal [dict get $device l]]
        if {$key eq "reset"} {
            lappend words ramp_side [decimal [dict get $cell side]]
        }
        if {$key eq "tail"} {
            lappend words load_l [decimal [dict get $cell load_l]] load_segments [dict get $cell load_segments]
        }
    }
    return [table_line delaycell $name $words]
}

# device-table line in the columns of the gate lines
proc sizer::table_line {kind name words} {
    set pairs {}
    foreach {key value} $words {
        lappend pairs "$key $value"
    }
    return [format "%-9s %-24s %s" $kind $name [join $pairs "  "]]
}
