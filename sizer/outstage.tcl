# ----------------------------------------------------------------------------
# outstage.tcl  sizes the output stage and its gates
# ----------------------------------------------------------------------------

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
# Output stage
# ----------------------------------------------------------------------------

# Drivers for amplitude_margin times the specification's amplitude at ss, in
# the fewest fingers of at most driver_finger, each rounded up to the driver
# step. The n lobe grows more from ss to tt than the p lobe (lobe_gain), so
# the ss amplitude is split between the lobes such that their peaks match at
# tt, which keeps the pulse's net area small.
proc sizer::drivers {kit} {
    set result {}
    dict for {type lobe_ma} [lobe_currents $kit] {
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

# Least amplitude of the specification, mV, from the amplitude row of the
# kit's sign-off configuration.
proc sizer::amplitude_mv {kit} {
    variable root
    if {![dict exists $kit configuration]} {
        error "kit [dict get $kit name] names no sign-off configuration (configuration)"
    }
    set path [dict get $kit configuration]
    set row [limits::row [limits::read $path $root] amplitude $path]
    if {[dict get $row min] eq ""} {
        error "[dict get $row where]: row amplitude has no min"
    }
    if {[dict get $row unit] ne "mV"} {
        error "[dict get $row where]: row amplitude is in '[dict get $row unit]', not mV"
    }
    return [dict get $row min]
}

# Current of each lobe at ss, mA, p first.
proc sizer::lobe_currents {kit} {
    variable amplitude_margin
    set load [dict get $kit load_ohm]
    set divider [dict get $kit divider_ohm]
    set ohm [expr {double($load) * $divider / ($load + $divider)}]
    set total_ma [expr {double([amplitude_mv $kit]) * $amplitude_margin / $ohm}]
    foreach type {p n} {
        if {![dict exists $kit lobe_gain $type]} {
            error "kit [dict get $kit name] gives no $type lobe gain (lobe_gain)"
        }
        set gain [dict get $kit lobe_gain $type]
        if {![string is double -strict $gain] || !($gain > 0)} {
            error "kit [dict get $kit name] gives the $type lobe gain '$gain', which is not a positive number"
        }
        dict set gains $type $gain
    }
    set sum [expr {[dict get $gains p] + [dict get $gains n]}]
    return [dict create \
        p [expr {$total_ma * [dict get $gains n] / $sum}] \
        n [expr {$total_ma * [dict get $gains p] / $sum}]]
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
# delay, by bisection. make builds the stage from a width. Fifty halvings of
# the 10 um range that the output stage gives leave it under 1e-14 um wide.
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
