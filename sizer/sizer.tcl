# ----------------------------------------------------------------------------
# sizer.tcl  sizes the monocycle generator for a kit
# ----------------------------------------------------------------------------

set sizer_here [file dirname [file normalize [info script]]]
source [file join $sizer_here devtable.tcl]
source [file join $sizer_here model.tcl]

namespace eval sizer {
    variable root [file dirname $::sizer_here]

    # specification figures and the sizer's holds on its own prediction
    variable amplitude_mv     150.0
    variable amplitude_margin 1.3
    variable ratio_hold       1.7
    variable duration_hold_ns 1.3
    variable corners          {tt ss ff}

    # bounded searches
    variable longest_chain    41
    variable search_steps     50

    # edge that each path delivers on the rising trigger
    variable path_edges {taper rise ffe fall fre rise sfe fall}

    # the reference trigger edge, 0 % to 100 %
    variable trigger_ps       5000.0
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Total width and finger count for a wanted width: the fewest fingers of at
# most finger_max, each on the step and no narrower than finger_min.
proc sizer::fingers {kit width step} {
    set widest [dict get $kit finger_max]
    set count [expr {max(1, int(ceil($width / $widest - 1e-9)))}]
    set finger [expr {round($width / $count / $step) * $step}]
    set finger [expr {max($finger, [dict get $kit finger_min])}]
    return [list [format %.3f [expr {$finger * $count}]] $count]
}

proc sizer::inverter {kit wn {ratio {}}} {
    if {$ratio eq ""} {
        set ratio [dict get $kit stage_ratio]
    }
    set step [dict get $kit stage_step]
    lassign [fingers $kit $wn $step] wn nfn
    lassign [fingers $kit [expr {$ratio * $wn}] $step] wp nfp
    return [dict create kind inv wn $wn nfn $nfn wp $wp nfp $nfp]
}

# Input capacitance per um of n width of an inverter of the kit ratio.
proc sizer::input_per_um {kit edge} {
    set stage [inverter $kit 1.0]
    return [expr {[model::input_ff tt $stage $edge] / [dict get $stage wn]}]
}

proc sizer::widest {stage} {
    return [expr {max([dict get $stage nfn], [dict get $stage nfp])}]
}

proc sizer::column_um {kit stage} {
    lassign [dict get $kit column_um] base finger
    set columns [expr {[dict get $stage kind] eq "inv" ? 1 : 2}]
    return [expr {$columns * ($base + $finger * [widest $stage])}]
}

# Wire on a net between neighbouring cells of a row: its pin and track, the
# drain bars of the driving stage and the gate bars of the driven one, which
# grow with their fingers.
proc sizer::wire_ff {kit driver driven} {
    lassign [dict get $kit wire_ff] fixed drain gate
    return [expr {$fixed + $drain * $driver + $gate * $driven}]
}

# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

# Until the delay cells are sized, each lobe is the stand-in ramp a (V - V0)
# scaled per corner, and the duration adds both lobes and the tails.
proc sizer::duration_ns {kit slope corner vtune} {
    set lobe [expr {$slope * [dict get $kit ramp_scale $corner] * ($vtune - [dict get $kit pedestal])}]
    return [expr {2 * $lobe + [dict get $kit tails_ns $corner]}]
}

# Returns the least and greatest target at mid-span at tt that keep the
# duration ratio at ratio_hold at every corner and the duration at ss, top
# of span, at duration_hold_ns.
proc sizer::window {kit} {
    variable ratio_hold
    variable duration_hold_ns
    variable corners
    lassign [dict get $kit span] bottom top
    set middle [expr {($bottom + $top) / 2.0}]
    set pedestal [dict get $kit pedestal]
    set bracket [expr {($top - $pedestal) - $ratio_hold * ($bottom - $pedestal)}]
    if {$bracket <= 0} {
        error "the pedestal at $pedestal V leaves no duration ratio of $ratio_hold over the span"
    }
    set least 0.0
    foreach corner $corners {
        set scale [dict get $kit ramp_scale $corner]
        set tails [dict get $kit tails_ns $corner]
        set least [expr {max($least, ($ratio_hold - 1) * $tails / (2 * $scale * $bracket))}]
    }
    set scale [dict get $kit ramp_scale ss]
    set greatest [expr {($duration_hold_ns - [dict get $kit tails_ns ss]) / (2 * $scale * ($top - $pedestal))}]
    set tails [dict get $kit tails_ns tt]
    return [list [expr {$tails + 2 * $least * ($middle - $pedestal)}] \
                 [expr {$tails + 2 * $greatest * ($middle - $pedestal)}]]
}

proc sizer::check_target {kit target} {
    lassign [window $kit] least greatest
    if {$least > $greatest} {
        error [format "no target is reachable on %s: the least is %.3f ns and the greatest %.3f ns" \
                   [dict get $kit name] $least $greatest]
    }
    if {$target < $least || $target > $greatest} {
        error [format "target %.3f ns lies outside the reachable window of %.3f ns to %.3f ns on %s" \
                   $target $least $greatest [dict get $kit name]]
    }
    lassign [dict get $kit span] bottom top
    set middle [expr {($bottom + $top) / 2.0}]
    return [expr {($target - [dict get $kit tails_ns tt]) / (2 * ($middle - [dict get $kit pedestal]))}]
}

# ----------------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------------

# Drivers for amplitude_margin times the specification's amplitude at ss, in
# the fewest fingers of at most driver_finger, each rounded up to the driver
# step. Each lobe carries half the amplitude.
proc sizer::drivers {kit} {
    variable amplitude_mv
    variable amplitude_margin
    set load [dict get $kit load_ohm]
    set divider [dict get $kit divider_ohm]
    set ohm [expr {double($load) * $divider / ($load + $divider)}]
    set lobe_ma [expr {$amplitude_mv * $amplitude_margin / 2.0 / $ohm}]
    set result {}
    foreach type {p n} {
        set widest [dict get $kit driver_finger $type]
        set step [dict get $kit driver_step]
        set per_um [expr {[model::figure $type ss isat $widest] * 1e-3
                          * [dict get $kit lobe_derating $type]}]
        set width [expr {$lobe_ma / $per_um}]
        set count [expr {int(ceil($width / $widest - 1e-9))}]
        set finger [expr {ceil($width / $count / $step - 1e-9) * $step}]
        dict set result wd$type [format %.3f [expr {$count * $finger}]]
        dict set result nfd$type $count
    }
    return $result
}

# Gate capacitance of the driver gates for the edge that turns each on.
proc sizer::driver_gate_ff {drivers} {
    set p_ff [expr {[model::figure p tt cg_fall [expr {[dict get $drivers wdp] / [dict get $drivers nfdp]}]]
                    * [dict get $drivers wdp]}]
    set n_ff [expr {[model::figure n tt cg_rise [expr {[dict get $drivers wdn] / [dict get $drivers nfdn]}]]
                    * [dict get $drivers wdn]}]
    return [list $p_ff $n_ff]
}

# Smallest n width in [low, high] at which the stage delay falls to the wanted
# delay, by bisection. make builds the stage from a width.
proc sizer::width_for_delay {make edge load tin wanted low high} {
    variable search_steps
    for {set step 0} {$step < $search_steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set delay [dict get [model::stage tt [{*}$make $middle] $edge $load $tin] delay]
        if {$delay > $wanted} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

proc sizer::nand {kit wn} {
    set ratio [expr {[dict get $kit stage_ratio] / 2.0}]
    return [dict replace [inverter $kit $wn $ratio] kind nand2]
}

proc sizer::nor {kit wn} {
    set ratio [expr {[dict get $kit stage_ratio] * 2.0}]
    return [dict replace [inverter $kit $wn $ratio] kind nor2]
}

# The n-side inverter drives the n driver at the inverter fan-out, and the
# p-side inverter is sized so that it turns its driver on in the same time.
# Each gate drives its inverter at the gate fan-out. tin is the edge that
# the chains deliver.
proc sizer::output_stage {kit tin} {
    set drivers [drivers $kit]
    lassign [driver_gate_ff $drivers] gate_p gate_n
    set p_side [dict get $drivers nfdp]
    set n_side [dict get $drivers nfdn]

    set invn [inverter $kit [expr {$gate_n / [dict get $kit inverter_fanout] / [input_per_um $kit fall]}]]
    set gate_n_load [expr {$gate_n + [wire_ff $kit [widest $invn] $n_side]}]
    set nand [nand $kit 1.0]
    set per_um [expr {[model::input_ff tt $nand rise] / [dict get $nand wn]}]
    set nand [nand $kit [expr {[model::input_ff tt $invn fall] / [dict get $kit gate_fanout] / $per_um}]]
    set nand_load [expr {[model::input_ff tt $invn fall] + [wire_ff $kit [widest $nand] [widest $invn]]}]
    set nand_out [model::stage tt $nand fall $nand_load $tin]
    set wanted [dict get [model::stage tt $invn rise $gate_n_load [dict get $nand_out tout]] delay]

    # the p side follows the n side
    set make [list sizer::inverter $kit]
    set invp_wn [width_for_delay $make fall [expr {$gate_p + [wire_ff $kit 1 $p_side]}] \
                     [dict get $nand_out tout] $wanted [dict get $kit finger_min] 10.0]
    set invp [inverter $kit $invp_wn]
    set nor [nor $kit 1.0]
    set per_um [expr {[model::input_ff tt $nor fall] / [dict get $nor wn]}]
    set nor [nor $kit [expr {[model::input_ff tt $invp rise] / [dict get $kit gate_fanout] / $per_um}]]

    set stage [dict create drivers $drivers nor $nor nand $nand invp $invp invn $invn]
    dict set stage loads [dict create \
        invp [expr {[model::input_ff tt $invp rise] + [wire_ff $kit [widest $nor] [widest $invp]]}] \
        invn $nand_load \
        gate_p [expr {$gate_p + [wire_ff $kit [widest $invp] $p_side]}] \
        gate_n $gate_n_load]
    return $stage
}

# Delay from a gate input edge to the driver gate, for the four edges that
# open and close the lobes, at one corner.
proc sizer::output_paths {kit stage corner tin} {
    set paths {}
    foreach {name gate gate_edge inverter inverter_edge} {
        p_on   nor  rise invp fall
        p_off  nor  fall invp rise
        n_on   nand fall invn rise
        n_off  nand rise invn fall
    } {
        set first [model::stage $corner [dict get $stage $gate] $gate_edge \
                       [dict get $stage loads $inverter] $tin]
        set second [model::stage $corner [dict get $stage $inverter] $inverter_edge \
                        [dict get $stage loads gate_[string index $inverter end]] [dict get $first tout]]
        dict set paths $name [expr {[dict get $first delay] + [dict get $second delay]
                                    + [dict get $kit wire_ps $gate_edge] + [dict get $kit wire_ps $inverter_edge]}]
    }
    return $paths
}

# Loads of the three edge ports: the gate inputs and a net from a one-finger
# stage, and for FRE the track across the output stage from the NOR2 to the
# NAND2.
proc sizer::port_loads {kit stage} {
    set nor  [dict get $stage nor]
    set nand [dict get $stage nand]
    set drivers [dict get $stage drivers]
    set row [expr {[column_um $kit $nor] / 2.0 + [column_um $kit $nand] / 2.0
                   + [column_um $kit [dict get $stage invp]] + [column_um $kit [dict get $stage invn]]
                   + [dict get $kit divider_um]}]
    foreach type {p n} {
        set driver [dict create kind inv nfn [dict get $drivers nfd$type] nfp [dict get $drivers nfd$type]]
        set row [expr {$row + [column_um $kit $driver]}]
    }
    set track [expr {[dict get $kit track_ff_um] * $row}]
    return [dict create \
        ffe [expr {[model::input_ff tt $nor fall] + [wire_ff $kit 1 [widest $nor]]}] \
        fre [expr {[model::input_ff tt $nor rise] + [model::input_ff tt $nand rise]
                   + [wire_ff $kit 1 [widest $nor]] + $track}] \
        sfe [expr {[model::input_ff tt $nand fall] + [wire_ff $kit 1 [widest $nand]]}]]
}

# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------

proc sizer::edge_of {path count index} {
    variable path_edges
    set last [dict get $path_edges $path]
    return [expr {($count - 1 - $index) % 2 == 0 ? $last : [model::opposite $last]}]
}

# Predicted stages of a path at a corner: one dict per stage with its edge,
# input transition, load, delay, output transition and fan-out.
proc sizer::walk {kit path stages corner tin final_load} {
    set count [llength $stages]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set stage [lindex $stages $k]
        set edge [edge_of $path $count $k]
        if {$k < $count - 1} {
            set next [lindex $stages [expr {$k + 1}]]
            set load [expr {[model::input_ff $corner $next $edge] + [wire_ff $kit [widest $stage] [widest $next]]}]
        } else {
            set load $final_load
        }
        set predicted [model::stage $corner $stage $edge $load $tin]
        dict set predicted delay [expr {[dict get $predicted delay] + [dict get $kit wire_ps $edge]}]
        lappend result [dict merge $predicted [dict create edge $edge tin $tin load $load]]
        set tin [dict get $predicted tout]
    }
    return $result
}

proc sizer::total_ps {walked} {
    set sum 0.0
    foreach stage $walked {
        set sum [expr {$sum + [dict get $stage delay]}]
    }
    return $sum
}

# Stages of a chain that grows geometrically from a first stage of input
# capacitance first_ff to the load.
proc sizer::geometric {kit count first_ff load_ff} {
    set per_um [input_per_um $kit rise]
    set stages {}
    for {set k 0} {$k < $count} {incr k} {
        set input [expr {$first_ff * pow($load_ff / $first_ff, double($k) / $count)}]
        lappend stages [inverter $kit [expr {$input / $per_um}]]
    }
    return $stages
}

# The chain of the path's parity whose delay at tt comes nearest to the
# target: the fewest stages that reach it from the smallest first stage,
# then the first stage that meets it, by bisection.
proc sizer::chain {kit path tin load target} {
    variable longest_chain
    variable search_steps
    set least [model::input_ff tt [inverter $kit 0.0] rise]
    set most [expr {max($least, $load)}]
    set count [expr {$path in {taper fre} ? 2 : 1}]
    set best {}
    for {} {$count <= $longest_chain} {incr count 2} {
        set slowest [geometric $kit $count $least $load]
        set delay [total_ps [walk $kit $path $slowest tt $tin $load]]
        if {$best eq "" || abs($delay - $target) < abs([lindex $best 1] - $target)} {
            set best [list $slowest $delay]
        }
        if {$delay < $target} {
            continue
        }

        # first stage between the smallest and the load
        set low $least
        set high $most
        for {set step 0} {$step < $search_steps} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            set stages [geometric $kit $count $middle $load]
            set delay [total_ps [walk $kit $path $stages tt $tin $load]]
            if {abs($delay - $target) < abs([lindex $best 1] - $target)} {
                set best [list $stages $delay]
            }
            if {$delay > $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        break
    }
    if {$count > $longest_chain} {
        error [format "the %s chain reaches only %.0f ps of its %.0f ps target in %d stages" \
                   $path [lindex $best 1] $target $longest_chain]
    }
    return [lindex $best 0]
}

# Taper of an even number of stages from the first stage of the kit file to
# the load on AB, with the fan-out nearest 4.
proc sizer::taper {kit load} {
    set first [inverter $kit [dict get $kit taper_first wn] \
                   [expr {[dict get $kit taper_first wp] / double([dict get $kit taper_first wn])}]]
    set first_ff [model::input_ff tt $first rise]
    set ratio [expr {max($load / $first_ff, 1.0)}]
    set best 2
    for {set count 2} {$count <= 12} {incr count 2} {
        if {abs(log(pow($ratio, 1.0 / $count) / 4.0)) < abs(log(pow($ratio, 1.0 / $best) / 4.0))} {
            set best $count
        }
    }
    set fanout [expr {pow($ratio, 1.0 / $best)}]
    set per_um [input_per_um $kit rise]
    set stages [list $first]
    for {set k 1} {$k < $best} {incr k} {
        lappend stages [inverter $kit [expr {$first_ff * pow($fanout, $k) / $per_um}]]
    }
    return [dict create stages $stages fanout $fanout count $best ratio $ratio]
}

# ----------------------------------------------------------------------------
# Whole design
# ----------------------------------------------------------------------------

# The chains are matched in pairs at tt: the FRE chain equals cell 2's fixed
# delay and the SFE chain, and the FFE chain cell 1's fixed delay and the FRE
# chain, each corrected by the output-stage paths that open and close the
# lobe. The taper is sized last, and the FFE chain again for the AB edge that
# it gives.
proc sizer::design {kit target} {
    variable trigger_ps
    set slope [check_target $kit $target]
    set fixed [dict get $kit cell_fixed_ps]
    set cell_tin [dict get $kit cell_tout_ps]

    # output stage, fed by the edge of a chain stage at a fan-out of 4
    set sharp [dict get [model::stage tt [inverter $kit 1.0] fall \
                             [expr {4 * [model::input_ff tt [inverter $kit 1.0] fall]}] $cell_tin] tout]
    set stage [output_stage $kit $sharp]
    set loads [port_loads $kit $stage]
    set paths [output_paths $kit $stage tt $sharp]

    # SFE, FRE and FFE chains
    set sfe [chain $kit sfe $cell_tin [dict get $loads sfe] 0.0]
    set sfe_ps [total_ps [walk $kit sfe $sfe tt $cell_tin [dict get $loads sfe]]]
    set fre_target [expr {$fixed + $sfe_ps + [dict get $paths n_off] - [dict get $paths n_on]}]
    set fre [chain $kit fre $cell_tin [dict get $loads fre] $fre_target]
    set fre_ps [total_ps [walk $kit fre $fre tt $cell_tin [dict get $loads fre]]]
    set ffe_target [expr {$fixed + $fre_ps + [dict get $paths p_off] - [dict get $paths p_on]}]

    set ab_tin $sharp
    for {set pass 0} {$pass < 2} {incr pass} {
        set ffe [chain $kit ffe $ab_tin [dict get $loads ffe] $ffe_target]
        set ab_load [expr {[model::input_ff tt [lindex $ffe 0] rise] + [dict get $kit cell_input_ff]
                           + [wire_ff $kit 1 [widest [lindex $ffe 0]]]}]
        set taper [taper $kit $ab_load]
        set walked [walk $kit taper [dict get $taper stages] tt [expr {0.8 * $trigger_ps}] $ab_load]
        set ab_tin [dict get [lindex $walked end] tout]
    }

    return [dict create kit $kit target $target slope $slope stage $stage loads $loads \
                taper $taper ab_load $ab_load ffe $ffe fre $fre sfe $sfe \
                fre_target $fre_target ffe_target $ffe_target]
}

# Every chain stage at a corner, in the order of devtable::stages, each with
# its path, the transition it sees and its predicted delay.
proc sizer::predict {design corner} {
    variable trigger_ps
    set kit [dict get $design kit]
    set cell_tin [dict get $kit cell_tout_ps]
    set loads [dict get $design loads]
    set taper [walk $kit taper [dict get $design taper stages] $corner [expr {0.8 * $trigger_ps}] \
                   [dict get $design ab_load]]
    set result [dict create taper $taper]
    dict set result ffe [walk $kit ffe [dict get $design ffe] $corner \
                             [dict get [lindex $taper end] tout] [dict get $loads ffe]]
    dict set result fre [walk $kit fre [dict get $design fre] $corner $cell_tin [dict get $loads fre]]
    dict set result sfe [walk $kit sfe [dict get $design sfe] $corner $cell_tin [dict get $loads sfe]]
    return $result
}

# Fixed delay that each lobe keeps at a corner, ps: what the matched chains
# and the output-stage paths leave over when the cells' fixed delays are the
# stand-in. Positive widens the lobe.
proc sizer::residuals {design corner} {
    set kit [dict get $design kit]
    set fixed [dict get $kit cell_fixed_ps]
    set predicted [predict $design $corner]
    set sharp [dict get [lindex [dict get $predicted fre] end] tout]
    set paths [output_paths $kit [dict get $design stage] $corner $sharp]
    foreach path {ffe fre sfe} {
        set $path [total_ps [dict get $predicted $path]]
    }
    return [dict create \
        positive [expr {$fixed + $fre + [dict get $paths p_off] - $ffe - [dict get $paths p_on]}] \
        negative [expr {$fixed + $sfe + [dict get $paths n_off] - $fre - [dict get $paths n_on]}] \
        crossover [expr {[dict get $paths n_on] - [dict get $paths p_off]}]]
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
        dict for {path walked} [predict $design $corner] {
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
# Files
# ----------------------------------------------------------------------------

proc sizer::decimal {value} {
    set text [format %.3f $value]
    return [string trimright [string trimright $text 0] .]
}

proc sizer::cell_name {stage} {
    return [string map {. p} "pulsegen_inv_[format %.2f [dict get $stage wn]]_[format %.2f [dict get $stage wp]]"]
}

proc sizer::gate_line {kind name stage length} {
    return [format "%-9s %-24s wn %-6s nfn %-2s wp %-6s nfp %-2s l %s" $kind $name \
                [decimal [dict get $stage wn]] [dict get $stage nfn] \
                [decimal [dict get $stage wp]] [dict get $stage nfp] $length]
}

proc sizer::device_table {design command} {
    set kit [dict get $design kit]
    set stage [dict get $design stage]
    set length [decimal [dict get $kit lmin]]
    set name [dict get $kit name]
    set lines [list "# generated by $command, do not edit" \
        "# ----------------------------------------------------------------------------" \
        "# $name.devices  device table written by the sizer" \
        "# ----------------------------------------------------------------------------" \
        "# Widths and lengths are in um, each the total over the device's fingers." \
        [format "# Target %.3f ns at mid-span at tt." [dict get $design target]] \
        "" "kit $name" "" "# kind    cell                     keys"]
    foreach {kind cell key} {nor2 pulsegen_nor2_os nor  nand2 pulsegen_nand2_os nand
                             inv pulsegen_inv_osp invp  inv pulsegen_inv_osn invn} {
        lappend lines [gate_line $kind $cell [dict get $stage $key] $length]
    }
    set drivers [dict get $stage drivers]
    lassign [dict get $kit divider_leg] leg legs
    lappend lines [format "%-9s %-24s nor pulsegen_nor2_os  nand pulsegen_nand2_os  invp pulsegen_inv_osp  invn pulsegen_inv_osn  wdp %s  nfdp %s  wdn %s  nfdn %s  l %s  rl %s  nrl %s" \
                       outstage pulsegen_outstage [decimal [dict get $drivers wdp]] [dict get $drivers nfdp] \
                       [decimal [dict get $drivers wdn]] [dict get $drivers nfdn] $length $leg $legs]

    # chain stages, one cell for each size
    lappend lines ""
    set drawn {}
    set paths {}
    foreach path {taper ffe fre sfe} {
        set stages [expr {$path eq "taper" ? [dict get $design taper stages] : [dict get $design $path]}]
        set names {}
        foreach stage $stages {
            set cell [cell_name $stage]
            if {$cell ni $drawn} {
                lappend drawn $cell
                lappend lines [gate_line inv $cell $stage $length]
            }
            lappend names $cell
        }
        lappend paths $path "{$names}"
    }
    lappend lines "" [format "%-9s %-24s %s" chains pulsegen_chains [join $paths " "]]
    return "[join $lines \n]\n"
}

proc sizer::stage_rows {design corner} {
    set predicted [predict $design $corner]
    set rows {}
    foreach path {taper ffe fre sfe} {
        set k 0
        foreach stage [dict get $predicted $path] {
            incr k
            lappend rows [list $path x$path$k [dict get $stage edge] \
                              [table::sig4 [dict get $stage tin]] [table::sig4 [dict get $stage load]] \
                              [table::sig4 [dict get $stage fanout]] [table::sig4 [dict get $stage delay]] \
                              [table::sig4 [dict get $stage tout]]]
        }
    }
    return $rows
}

# Nets of a stage as the bench sees them: ports at the top, inner nets of
# the chains cell under its instance.
proc sizer::probe {net} {
    if {[string match *_* $net]} {
        return "v(xchains.$net)"
    }
    return "v([string tolower $net])"
}

# table is the device table as read back, whose chains cell names the nets.
proc sizer::bench_include {design table command} {
    variable trigger_ps
    set kit [dict get $design kit]
    set chains [dict get $table cells pulsegen_chains]
    set rows [stage_rows $design tt]
    set lobe [expr {([dict get $design target] - [dict get $kit tails_ns tt]) / 2.0 * 1e3}]
    set fixed [dict get $kit cell_fixed_ps]
    set ab_ps [expr {$trigger_ps / 2.0 + [total_ps [dict get [predict $design tt] taper]]}]

    set lines [list "* generated by $command, do not edit" \
        "" "* stand-ins for the delay cells" \
        [format ".param ab_load   = %sf" [table::sig4 [dict get $kit cell_input_ff]]] \
        [format ".param cell_edge = %sp" [table::sig4 [expr {[dict get $kit cell_tout_ps] / 0.8}]]] \
        [format ".param d1_at     = 'trig_at + %sp'" [table::sig4 [expr {$ab_ps + $fixed + $lobe}]]] \
        [format ".param d2_at     = 'trig_at + %sp'" [table::sig4 [expr {$ab_ps + 2 * ($fixed + $lobe)}]]] \
        "" "* every chain stage, edge of interest on the rising trigger"]
    set names {}
    foreach stage [devtable::stages $chains] row $rows {
        lassign $stage path instance cell from to
        set name [string range $instance 1 end]
        lappend lines {*}[stage_measures $name [probe $from] [probe $to] [lindex $row 2] [lindex $row 6]]
        lappend names error_$name
    }
    lappend lines "" [worst_measure max_error_pct $names]
    return "[join $lines \n]\n"
}

# Measures of one stage: the simulated delay of its edge from the input's to
# the output's VDD/2 crossing, the prediction in ps, and the error in % of
# the simulated delay.
proc sizer::stage_measures {name input output edge predicted} {
    set trigger [model::opposite $edge]
    return [list \
        ".meas tran sim_$name trig $input val='vdd/2' $trigger=1 targ $output val='vdd/2' $edge=1" \
        ".meas tran pred_$name param='${predicted}e-12'" \
        ".meas tran error_$name param='100*abs(sim_$name-pred_$name)/abs(sim_$name)'"]
}

proc sizer::worst_measure {result names} {
    set worst [lindex $names 0]
    foreach name [lrange $names 1 end] {
        set worst "max($worst,$name)"
    }
    return ".meas tran $result param='$worst'"
}

# All files go to partial names first and are renamed together, so a failure
# leaves none of them behind.
proc sizer::store {files} {
    dict for {path text} $files {
        if {[file isdirectory $path]} {
            error "cannot write $path: it is a directory"
        }
    }
    set written {}
    if {[catch {
        dict for {path text} $files {
            set partial $path.[pid].partial
            lappend written $partial
            set handle [open $partial w]
            fconfigure $handle -translation lf -encoding utf-8
            puts -nonewline $handle $text
            close $handle
        }
        dict for {path text} $files {
            file rename -force $path.[pid].partial $path
        }
    } problem]} {
        foreach partial $written {
            catch {file delete -force $partial}
        }
        error "cannot write the sizer's files: $problem"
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

    set name [dict get $kit name]
    set devices [device_table $design $command]
    set table [devtable::read_text $devices $name.devices]
    file mkdir $out
    store [dict create \
        [file join $out $name.devices] $devices \
        [file join $out $name.stages] [table::text $name.stages $command \
            {path instance edge tin_ps load_ff fanout delay_ps tout_ps} [stage_rows $design tt]] \
        [file join $out stagedelay.inc] [bench_include $design $table $command]]
    return $design
}

proc sizer::report {design} {
    set kit [dict get $design kit]
    set lines [list [format "sizer: %s, target %.3f ns at mid-span at tt, window %.3f to %.3f ns" \
                         [dict get $kit name] [dict get $design target] {*}[window $kit]]]
    foreach path {taper ffe fre sfe} {
        set stages [expr {$path eq "taper" ? [dict get $design taper stages] : [dict get $design $path]}]
        lappend lines [format "sizer: %-5s %2d stages, %.0f ps at tt" $path [llength $stages] \
                           [total_ps [dict get [predict $design tt] $path]]]
    }
    foreach corner {tt ss ff} {
        set residual [residuals $design $corner]
        lappend lines [format "sizer: %s lobe residual %+.0f ps positive, %+.0f ps negative, crossover %+.0f ps" \
                           $corner [dict get $residual positive] [dict get $residual negative] \
                           [dict get $residual crossover]]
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
