# ----------------------------------------------------------------------------
# sizer.tcl  sizes the monocycle generator for a kit
# ----------------------------------------------------------------------------

set sizer_here [file dirname [file normalize [info script]]]
source [file join $sizer_here devtable.tcl]
source [file join $sizer_here model.tcl]
source [file join $sizer_here limits.tcl]

namespace eval sizer {
    variable root [file dirname $::sizer_here]

    # the sizer's holds on its own prediction
    variable amplitude_margin 1.3
    variable ratio_hold       1.7
    variable duration_hold_ns 1.3
    variable corners          {tt ss ff}

    # bounded searches
    variable longest_chain    41
    variable search_steps     50

    # Most passes over the chains, taper and fixed delays. Both kits settle
    # in eight passes or fewer at the default target.
    variable chain_passes     12

    # edge that each path delivers on the rising trigger
    variable path_edges {taper rise ffe fall fre rise sfe fall}

    # reference square wave and the pulse window after its edge, ps, edges
    # from 0 % to 100 %
    variable trigger_start_ps  2000.0
    variable trigger_ps        5000.0
    variable trigger_high_ps   50000.0
    variable trigger_period_ps 100000.0
    variable pulse_window_ps   20000.0

    # the delay-cell bench's sharp edge, 0 % to 100 %, and its start
    variable bench_edge_ps     20.0
    variable bench_start_ps    10000.0

    # An odd count keeps one point at mid-span, where the benches hold the
    # second method and the prediction.
    variable span_points       5
}

foreach part {outstage chains delaycell window views} {
    source [file join $sizer_here $part.tcl]
}

# ----------------------------------------------------------------------------
# Whole design
# ----------------------------------------------------------------------------

# The chains are matched in pairs at tt. The FRE chain equals cell 2's fixed
# delay and the SFE chain, and the FFE chain equals cell 1's fixed delay and
# the FRE chain, each corrected by the output-stage paths that open and close
# the lobe. Each fixed delay depends on the chain that its cell drives and on
# the edge that starts it, so the chains, the taper and the fixed delays are
# sized together in passes until they settle. The ramp capacitor comes last,
# for the target at mid-span at tt.
proc sizer::design {kit target} {
    variable delaycell_keys
    variable trigger_ps
    variable chain_passes
    foreach key $delaycell_keys {
        if {![dict exists $kit $key]} {
            error "kit [dict get $kit name] lacks the delay-cell key $key"
        }
    }

    # reference currents solved from tables loaded before are void
    array unset ::sizer::reference_memo *
    set bias [bias $kit]
    set cell [cell_devices $kit $bias]
    set input_ff [cell_input_ff $kit $cell]

    # output stage, fed by the edge of a chain stage at a fan-out of 4
    set sharp [dict get [model::stage tt [inverter $kit 1.0] fall \
                             [expr {4 * [model::input_ff tt [inverter $kit 1.0] fall]}] 60.0] tout]
    set stage [output_stage $kit $sharp]
    set loads [port_loads $kit $stage]
    set paths [output_paths $kit $stage tt $sharp]

    set ab_tin $sharp
    set tout1 $sharp
    set settled {}
    for {set pass 1} {1} {incr pass} {
        # cell 2 and the SFE chain
        set sfe [chain $kit sfe $tout1 [dict get $loads sfe] 0.0]
        set out2 [expr {[model::input_ff tt [lindex $sfe 0] rise] + [wire_ff $kit 1 [widest [lindex $sfe 0]]]}]
        set fixed2 [fixed_ps $kit $bias $cell tt $tout1 $out2]
        set sfe_ps [total_ps [walk $kit sfe $sfe tt [dict get $fixed2 tout] [dict get $loads sfe]]]

        # FRE chain, after cell 1
        set fre_target [expr {[dict get $fixed2 delay] + $sfe_ps + [dict get $paths n_off] - [dict get $paths n_on]}]
        set fre [chain $kit fre $tout1 [dict get $loads fre] $fre_target \
                     [list sizer::cell1_edge $kit $bias $cell $ab_tin $input_ff]]
        set out1 [cell1_load $kit $input_ff [lindex $fre 0]]
        set fixed1 [fixed_ps $kit $bias $cell tt $ab_tin $out1]
        set tout1 [dict get $fixed1 tout]
        set fre_ps [total_ps [walk $kit fre $fre tt $tout1 [dict get $loads fre]]]

        # FFE chain and taper
        set ffe_target [expr {[dict get $fixed1 delay] + $fre_ps + [dict get $paths p_off] - [dict get $paths p_on]}]
        set ffe [chain $kit ffe $ab_tin [dict get $loads ffe] $ffe_target]
        set ab_load [expr {[model::input_ff tt [lindex $ffe 0] rise] + $input_ff
                           + [wire_ff $kit 1 [widest [lindex $ffe 0]]]}]
        set taper [taper $kit $ab_load]
        set walked [walk $kit taper [dict get $taper stages] tt [expr {0.8 * $trigger_ps}] $ab_load]
        set ab_tin [dict get [lindex $walked end] tout]

        # A pass that leaves every stage, and both fed-back edges to 0.01 ps,
        # as the pass before has settled.
        set state [list $sfe $fre $ffe [dict get $taper stages] [format %.2f $tout1] [format %.2f $ab_tin]]
        if {$state eq $settled} {
            break
        }
        if {$pass >= $chain_passes} {
            error [format "the chains did not settle in %d passes, cell 1's edge last at %.2f ps and AB's at %.2f ps" \
                       $chain_passes $tout1 $ab_tin]
        }
        set settled $state
    }

    set design [dict create kit $kit target $target stage $stage loads $loads \
                    taper $taper ab_load $ab_load ffe $ffe fre $fre sfe $sfe \
                    fre_target $fre_target ffe_target $ffe_target \
                    bias $bias cell $cell out1 $out1 out2 $out2 passes $pass]
    foreach corner {tt ss ff} {
        dict set design residual $corner [residuals $design $corner]
    }
    dict set design lobe_ps [lobe_ps $design $target]
    dict set design cell side [side_for_lobe $design [dict get $design lobe_ps]]
    return $design
}

# Load on cell 1's output, fF, which is the first FRE stage, cell 2's input
# and the wire between them.
proc sizer::cell1_load {kit input_ff first} {
    return [expr {[model::input_ff tt $first rise] + $input_ff + [wire_ff $kit 1 [widest $first]]}]
}

# Output transition of cell 1 at tt into a first FRE stage. The FRE chain is
# sized with it, because a chain sized for the edge of another first stage
# loads the cell differently, and on SG13G2 the passes then flip between two
# chain lengths.
proc sizer::cell1_edge {kit bias cell tin input_ff first} {
    return [dict get [fixed_ps $kit $bias $cell tt $tin [cell1_load $kit $input_ff $first]] tout]
}

# Mid-span lobe at tt that gives a target duration, ps, with the tails and
# what the matched chains leave over at tt.
proc sizer::lobe_ps {design target} {
    set kit [dict get $design kit]
    set residual [residuals $design tt]
    set lobe [expr {($target * 1e3 - [dict get $kit tails_ns tt] * 1e3
                     - [dict get $residual positive] - [dict get $residual negative]) / 2.0}]
    if {$lobe <= 0} {
        error [format "target %.3f ns leaves no ramp time after the tails and fixed delays" $target]
    }
    return $lobe
}

# MIM side whose ramp crosses the mid-span tap in lobe ps at tt.
proc sizer::side_for_lobe {design lobe} {
    set kit  [dict get $design kit]
    set bias [dict get $design bias]
    set cell [dict get $design cell]
    lassign [dict get $kit span] bottom top
    set rise [expr {[dict get [tap_v $kit $bias tt [expr {($bottom + $top) / 2.0}]] tap] - [pedestal_v $kit $bias tt]}]
    set ramp [dict get [currents $kit $bias $cell tt] ramp]
    set total [expr {$ramp * $lobe / $rise * 1e-3}]
    set mim [expr {$total - [ramp_parasitic_ff $kit $cell tt]}]
    if {$mim <= 0} {
        error [format "a lobe of %.0f ps needs less capacitance than the ramp node already holds" $lobe]
    }
    return [mim_side $kit $mim]
}

# Every chain stage at a corner, in the order of devtable::stages, each with
# its path, the transition it sees and its predicted delay, and the fixed
# delays of both cells.
proc sizer::predict {design corner} {
    variable trigger_ps
    set kit   [dict get $design kit]
    set bias  [dict get $design bias]
    set cell  [dict get $design cell]
    set loads [dict get $design loads]
    set taper [walk $kit taper [dict get $design taper stages] $corner [expr {0.8 * $trigger_ps}] \
                   [dict get $design ab_load]]
    set ab_tin [dict get [lindex $taper end] tout]
    set fixed1 [fixed_ps $kit $bias $cell $corner $ab_tin [dict get $design out1]]
    set fixed2 [fixed_ps $kit $bias $cell $corner [dict get $fixed1 tout] [dict get $design out2]]
    set result [dict create taper $taper]
    dict set result ffe [walk $kit ffe [dict get $design ffe] $corner $ab_tin [dict get $loads ffe]]
    dict set result fre [walk $kit fre [dict get $design fre] $corner [dict get $fixed1 tout] [dict get $loads fre]]
    dict set result sfe [walk $kit sfe [dict get $design sfe] $corner [dict get $fixed2 tout] [dict get $loads sfe]]
    return [dict create stages $result fixed1 $fixed1 fixed2 $fixed2]
}

# Fixed delay that each lobe keeps at a corner in ps, which is what the
# matched chains and the output-stage paths leave over of the cells' fixed
# delays. Positive widens the lobe.
proc sizer::residuals {design corner} {
    if {[dict exists $design residual $corner]} {
        return [dict get $design residual $corner]
    }
    set kit [dict get $design kit]
    set predicted [predict $design $corner]
    set stages [dict get $predicted stages]
    set sharp [dict get [lindex [dict get $stages fre] end] tout]
    set paths [output_paths $kit [dict get $design stage] $corner $sharp]
    foreach path {ffe fre sfe} {
        set $path [total_ps [dict get $stages $path]]
    }
    set fixed1 [dict get $predicted fixed1 delay]
    set fixed2 [dict get $predicted fixed2 delay]
    return [dict create \
        positive [expr {$fixed1 + $fre + [dict get $paths p_off] - $ffe - [dict get $paths p_on]}] \
        negative [expr {$fixed2 + $sfe + [dict get $paths n_off] - $fre - [dict get $paths n_on]}] \
        crossover [expr {[dict get $paths n_on] - [dict get $paths p_off]}] \
        fixed1 $fixed1 fixed2 $fixed2]
}

# Return spacings on the falling trigger edge at a corner and source
# setting in ps, from FFE to FRE at the NOR inputs and from FRE to SFE at the
# NAND inputs.
proc sizer::return_spacing {design corner vtune} {
    variable trigger_ps
    set kit   [dict get $design kit]
    set bias  [dict get $design bias]
    set cell  [dict get $design cell]
    set loads [dict get $design loads]
    set vdd [dict get $kit vdd]
    set taper [walk $kit taper [dict get $design taper stages] $corner [expr {0.8 * $trigger_ps}] \
                   [dict get $design ab_load] 1]
    set ab_tin [dict get [lindex $taper end] tout]
    set back1 [return_ps $kit $bias $cell $corner $vtune $ab_tin [dict get $design out1]]
    set sink [dict get [currents $kit $bias $cell $corner] sink]
    set slow1 [expr {[dict get $design out1] * 0.8 * $vdd / $sink * 1e3}]
    set back2 [return_ps $kit $bias $cell $corner $vtune $slow1 [dict get $design out2]]
    set slow2 [expr {[dict get $design out2] * 0.8 * $vdd / $sink * 1e3}]
    set ffe [total_ps [walk $kit ffe [dict get $design ffe] $corner $ab_tin [dict get $loads ffe] 1]]
    set fre [total_ps [walk $kit fre [dict get $design fre] $corner $slow1 [dict get $loads fre] 1]]
    set sfe [total_ps [walk $kit sfe [dict get $design sfe] $corner $slow2 [dict get $loads sfe] 1]]
    return [dict create ffe_fre [expr {$back1 + $fre - $ffe}] fre_sfe [expr {$back2 + $sfe - $fre}] \
                cell1 $back1 cell2 $back2]
}

# ----------------------------------------------------------------------------
# Own checks
# ----------------------------------------------------------------------------

# Every width must be positive, on the kit grid and at or above the kit
# minimum, and every predicted stage delay a finite number.
proc sizer::check {design} {
    set kit [dict get $design kit]
    set stages [list {*}[dict get $design taper stages] {*}[dict get $design ffe] \
                    {*}[dict get $design fre] {*}[dict get $design sfe]]
    foreach key {nor nand invp invn} {
        lappend stages [dict get $design stage $key]
    }
    foreach stage $stages {
        foreach type {n p} {
            set width [dict get $stage w$type]
            set finger [expr {$width / [dict get $stage nf$type]}]
            if {!($finger >= [dict get $kit finger_min] - 1e-9) || !($finger <= [dict get $kit finger_max] + 1e-9)} {
                error "a finger of $finger um of the $type device lies outside [dict get $kit finger_min] to [dict get $kit finger_max] um"
            }
            if {![devtable::on_grid $finger [dict get $kit grid]]} {
                error "a finger of $finger um of the $type device is off the [dict get $kit grid] um grid"
            }
        }
    }
    foreach corner {tt ss ff} {
        dict for {path walked} [dict get [predict $design $corner] stages] {
            foreach stage $walked {
                set delay [dict get $stage delay]
                if {![string is double -strict $delay] || $delay != $delay || abs($delay) > 1e5} {
                    error "the $path chain has a stage delay of $delay ps at $corner"
                }
            }
        }
    }
    set taper [dict get $design taper]
    if {[dict get $taper fanout] > 8} {
        error [format "the taper needs a fan-out of %.2f, above the table's 8" [dict get $taper fanout]]
    }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc sizer::usage {} {
    return "usage: tclsh sizer/sizer.tcl ?-target NS? ?-char DIR? ?-kits DIR? -out DIR KIT"
}

proc sizer::main {arguments} {
    variable root
    set target 0.7
    set chardir [file join $root char]
    set out {}
    set command [list tclsh sizer/sizer.tcl {*}$arguments]
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -target {
                if {![string is double -strict $value] || !($value > 0)} {
                    error "target '$value' is not a positive number of ns"
                }
                set target [expr {double($value)}]
            }
            -char { set chardir $value }
            -kits { set ::devtable::kit_folder $value }
            -out  { set out $value }
            default { error [usage] }
        }
    }
    if {[llength $arguments] != 1 || $out eq ""} {
        error [usage]
    }
    set kit [devtable::kit [lindex $arguments 0]]
    model::load $kit $chardir
    set design [design $kit $target]
    check $design
    check_cells $design
    dict set design window [window $design]

    set name [dict get $kit name]
    set devices [device_table $design $command]
    set table [devtable::read_text $devices $name.devices]
    file mkdir $out
    store [dict create \
        [file join $out $name.devices] $devices \
        [file join $out $name.stages] [table::text $name.stages $command \
            {path instance edge tin_ps load_ff fanout delay_ps tout_ps} [stage_rows $design tt]] \
        [file join $out stagedelay.inc] [bench_include $design $table $command] \
        [file join $out delaycell.inc] [cell_include $design $command] \
        [file join $out $name.stimulus] [stimulus_include $design $command]]
    return $design
}

proc sizer::report {design} {
    variable corners
    variable span_points
    set kit  [dict get $design kit]
    set bias [dict get $design bias]
    set cell [dict get $design cell]
    lassign [dict get $kit span] bottom top
    set predicted [predict $design tt]
    set lines [list [format "sizer: %s, target %.3f ns at mid-span at tt, window %.3f to %.3f ns" \
                         [dict get $kit name] [dict get $design target] {*}[dict get $design window]]]
    foreach path {taper ffe fre sfe} {
        lappend lines [format "sizer: %-5s %2d stages, %.0f ps at tt" $path \
                           [llength [dict get $predicted stages $path]] \
                           [total_ps [dict get $predicted stages $path]]]
    }
    lappend lines [format "sizer: ramp capacitor side %s um, %.1f fF with the ramp node at tt" \
                       [dict get $cell side] [ramp_ff $kit $cell tt]]
    set rooms {}
    foreach corner $corners {
        dict set rooms $corner [common_mode $kit $bias $cell $corner]
    }
    set least {}
    foreach key {tail ramp pedestal} {
        lassign [least_corner [dict map {corner room} $rooms {dict get $room $key}]] corner value
        lappend least [format "%.3f V %s (%s)" $value $key $corner]
    }
    lappend lines "sizer: least headroom [join $least {, }]"
    foreach corner $corners {
        set currents [currents $kit $bias $cell $corner]
        set residual [residuals $design $corner]
        set low  [lobes $design $corner $bottom $residual]
        set high [lobes $design $corner $top $residual]
        set room [dict get $rooms $corner]
        set pin [tap_v $kit $bias $corner $bottom]
        set durations {}
        for {set k 0} {$k < $span_points} {incr k} {
            set vtune [expr {$bottom + $k * ($top - $bottom) / ($span_points - 1.0)}]
            lappend durations [format %.3f [expr {[dict get [lobes $design $corner $vtune $residual] duration] * 1e-3}]]
        }
        set spacing_low  [return_spacing $design $corner $bottom]
        set spacing_high [return_spacing $design $corner $top]
        lappend lines \
            [format "sizer: %s reference %.1f uA, tail %.1f uA, ramp %.1f uA, pedestal %.3f V, pin %.2f uA (%.1f mV)" \
                 $corner [dict get $currents reference] [dict get $currents tail] [dict get $currents ramp] \
                 [pedestal_v $kit $bias $corner] [dict get $pin current_ua] \
                 [expr {($bottom - [dict get $pin pin]) * -1e3}]] \
            [format "sizer: %s fixed %.0f and %.0f ps, residue %+.0f ps positive, %+.0f ps negative, crossover %+.0f ps" \
                 $corner [dict get $residual fixed1] [dict get $residual fixed2] \
                 [dict get $residual positive] [dict get $residual negative] [dict get $residual crossover]] \
            [format "sizer: %s crossing %.0f to %.0f ps, lobes %.0f to %.0f ps and %.0f to %.0f ps, duration %.3f to %.3f ns" \
                 $corner [dict get $low crossing] [dict get $high crossing] \
                 [dict get $low positive] [dict get $high positive] \
                 [dict get $low negative] [dict get $high negative] \
                 [expr {[dict get $low duration] * 1e-3}] [expr {[dict get $high duration] * 1e-3}]] \
            [format "sizer: %s duration %s ns at the %d span points" $corner [join $durations {, }] $span_points] \
            [format "sizer: %s headroom %.3f V tail, %.3f V ramp, %.3f V pedestal" \
                 $corner [dict get $room tail] [dict get $room ramp] [dict get $room pedestal]] \
            [format "sizer: %s return spacing %.0f ps FFE to FRE, %.0f ps FRE to SFE (least over the span)" \
                 $corner [expr {min([dict get $spacing_low ffe_fre], [dict get $spacing_high ffe_fre])}] \
                 [expr {min([dict get $spacing_low fre_sfe], [dict get $spacing_high fre_sfe])}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizer::main $argv} design]} {
        puts stderr "sizer: [lindex [split $design \n] 0]"
        exit 1
    }
    puts [sizer::report $design]
}
