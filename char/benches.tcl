# ----------------------------------------------------------------------------
# benches.tcl  ngspice decks of the characterisation benches
# ----------------------------------------------------------------------------

namespace eval bench {}

# Each deck proc returns a dict of the deck text and the figures that its run
# must print, so a run that prints fewer is caught.

# ----------------------------------------------------------------------------
# Netlist pieces
# ----------------------------------------------------------------------------

proc bench::num {value} {
    return [format %.6g $value]
}

# Sizes are written as plain numbers on the instance line, because a width
# passed through a parameter can land in another model bin than the same
# width written out.
proc bench::device {kit name drain gate source body model width length} {
    set units [dict get $kit units]
    set line  "X$name $drain $gate $source $body $model\
            w=[num $width]$units l=[num $length]$units"
    set diffusion [dict get $kit diffusion]
    if {$diffusion eq ""} {
        return "$line ng=1"
    }
    set area      [num [expr {$width * $diffusion}]]
    set perimeter [num [expr {2.0 * ($width + $diffusion)}]]
    return "$line nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc bench::inverter {kit name input output wn wp} {
    set length [dict get $kit length]
    return [list \
        [device $kit ${name}n $output $input 0 0 [dict get $kit nfet] $wn $length] \
        [device $kit ${name}p $output $input vdd vdd [dict get $kit pfet] $wp $length]]
}

# Model library, temperature and supply of one corner.
proc bench::header {kit corner title} {
    set settings [dict get $kit corners $corner]
    set vdd      [dict get $kit vdd]
    set temp     [dict get $settings temp]
    return [list \
        "* $title, [dict get $kit name] $corner, $vdd V, $temp C" \
        ".lib \"[dict get $kit library_path]\" [dict get $settings section]" \
        ".temp $temp" \
        "" \
        "Vdd vdd 0 $vdd"]
}

proc bench::widths {kit} {
    set wn [dict get $kit unit_wn]
    return [list $wn [expr {$wn * [dict get $kit unit_ratio]}]]
}

# Pair points as tag, device, type, length and source-body voltage. The tag
# names the instances of the point and, with a density index, its figures.
proc bench::pair_points {kit} {
    set points {}
    set device_index 0
    foreach {model type} [dict get $kit pair_devices] {
        incr device_index
        set length_index 0
        foreach length [dict get $kit pair_lengths] {
            incr length_index
            set vsb_index 0
            foreach vsb [dict get $kit pair_vsb] {
                incr vsb_index
                lappend points [list ${device_index}_${length_index}_$vsb_index \
                        $model $type $length $vsb]
            }
        }
    }
    return $points
}

# Stages of the transition bench as tag, width ratio and fan-out.
proc bench::stages {kit} {
    set stages {}
    set ratio_index 0
    foreach ratio [dict get $kit ratios] {
        incr ratio_index
        set fanout_index 0
        foreach fanout [dict get $kit fanouts] {
            incr fanout_index
            lappend stages [list ${ratio_index}_$fanout_index $ratio $fanout]
        }
    }
    return $stages
}

# ----------------------------------------------------------------------------
# Main bench
# ----------------------------------------------------------------------------

# Resistance, charges and saturation current of the unit devices, and the
# gate-source voltage of the pair candidates, at one corner.
proc bench::main {kit corner} {
    set vdd    [dict get $kit vdd]
    set half   [num [expr {$vdd / 2.0}]]
    set nfet   [dict get $kit nfet]
    set pfet   [dict get $kit pfet]
    set length [dict get $kit length]
    lassign [widths $kit] unit_wn unit_wp
    set lines     [header $kit $corner "main bench"]
    set operating {}
    set control   {}
    set figures   {}

    # Each figure is taken at the unit widths and at every scale of them,
    # because the current per um of a narrow device is a few % lower.
    lappend lines "" "* input of the resistance chains" \
            "Vin in 0 pulse(0 $vdd 200p 50p 50p 2n 4n)"
    set scale_index 0
    foreach scale [dict get $kit scales] {
        incr scale_index
        set wn [expr {$scale * $unit_wn}]
        set wp [expr {$scale * $unit_wp}]
        set s  $scale_index

        # resistance: inverter driven by a copy of itself into each load
        lappend lines "" "* pull-down and pull-up resistance, scale $scale"
        set index 0
        foreach load [dict get $kit loads_ff] {
            incr index
            set tag ${s}_$index
            lappend lines {*}[inverter $kit shape$tag in a$tag $wn $wp]
            lappend lines {*}[inverter $kit copy$tag a$tag b$tag $wn $wp]
            lappend lines {*}[inverter $kit dut$tag b$tag y$tag $wn $wp]
            lappend lines "Cload$tag y$tag 0 [num [expr {$scale * $load}]]f"
            lappend control \
                "meas tran tf$tag trig v(b$tag) val=$half rise=1 targ v(y$tag) val=$half fall=1" \
                "meas tran tr$tag trig v(b$tag) val=$half fall=1 targ v(y$tag) val=$half rise=1"
            lappend figures tf$tag tr$tag
        }

        # gate and drain charge over half the swing, each from the state
        # that a stage holds before its input or output moves
        lappend lines "" "* gate and drain charge, scale $scale"
        set steps [list \
            qgr_n $nfet $wn gate 0     vdd \
            qgf_n $nfet $wn gate $vdd  0 \
            qgr_p $pfet $wp gate 0     vdd \
            qgf_p $pfet $wp gate $vdd  0 \
            qdr_n $nfet $wn drain 0    0 \
            qdf_n $nfet $wn drain $vdd 0 \
            qdr_p $pfet $wp drain 0    vdd \
            qdf_p $pfet $wp drain $vdd vdd]
        foreach {name model width terminal start other} $steps {
            set rail [expr {[string index $name end] eq "n" ? 0 : "vdd"}]
            set node ${name}_$s
            lappend lines "V$node $node 0 pwl(0 $start 1n $start 1.1n $half)"
            if {$terminal eq "gate"} {
                lappend lines [device $kit $node $other $node $rail $rail $model $width $length]
            } else {
                lappend lines [device $kit $node $node $other $rail $rail $model $width $length]
            }
            lappend control "meas tran $node integ i(v$node) from=0.9n to=1.5n"
            lappend figures $node
        }

        # saturation current at full gate drive
        lappend lines "" "* saturation current, scale $scale" \
            "Visat_n_$s sn$s 0 $vdd" \
            [device $kit isat_n_$s sn$s sn$s 0 0 $nfet $wn $length] \
            "Visat_p_$s sp$s 0 0" \
            [device $kit isat_p_$s sp$s sp$s vdd vdd $pfet $wp $length]
        lappend operating "let isat_n_$s = abs(i(visat_n_$s))" \
            "let isat_p_$s = abs(i(visat_p_$s))" "print isat_n_$s isat_p_$s"
        lappend figures isat_n_$s isat_p_$s
    }

    # pair candidates: gate swept against the source, drain at mid-supply
    lappend lines "" "* pair gate-source voltage" "Vsweep sweep 0 0"
    set pair_control {}
    set width [dict get $kit pair_width]
    foreach point [pair_points $kit] {
        lassign $point tag model type pair_length vsb
        if {$type eq "n"} {
            lappend lines "Vs$tag s$tag 0 [num $vsb]" \
                "Eg$tag g$tag s$tag sweep 0 1" \
                [device $kit pair$tag d$tag g$tag s$tag 0 $model $width $pair_length]
        } else {
            lappend lines "Vs$tag s$tag 0 [num [expr {$vdd - $vsb}]]" \
                "Eg$tag g$tag s$tag 0 sweep 1" \
                [device $kit pair$tag d$tag g$tag s$tag vdd $model $width $pair_length]
        }
        lappend lines "Vd$tag d$tag 0 $half"
        lappend pair_control "let id$tag = abs(i(vd$tag))"
        set density_index 0
        foreach density [dict get $kit pair_densities] {
            incr density_index
            set current [num [expr {$density * $width * 1e-6}]]
            lappend pair_control "meas dc vgs${tag}_$density_index when id$tag=$current"
            lappend figures vgs${tag}_$density_index
        }
    }

    lappend lines "" ".control" "op" {*}$operating \
        "tran 1p 4.5n" {*}$control \
        "dc vsweep 0 $vdd 1m" {*}$pair_control \
        ".endc" ".end"
    return [dict create deck [join $lines \n]\n figures $figures]
}

# ----------------------------------------------------------------------------
# Transition bench
# ----------------------------------------------------------------------------

# Delay and output transition of a stage against the transition of a ramp at
# its input, for each width ratio and fan-out, and the switching threshold of
# each ratio. The transition is the 10 % to 90 % time, so the ramp runs for
# 1.25 times as long.
proc bench::transition {kit corner} {
    set vdd  [dict get $kit vdd]
    set half [num [expr {$vdd / 2.0}]]
    set low  [num [expr {0.1 * $vdd}]]
    set high [num [expr {0.9 * $vdd}]]
    set wn   [dict get $kit unit_wn]
    set settle 3e-9
    set start  0.2e-9
    set lines   [header $kit $corner "transition bench"]
    set control {}
    set figures {}

    lappend lines "" "* ramp input and the threshold sweep" \
        ".param tin=[lindex [dict get $kit transitions_ps] 0]p" \
        ".param ramp={1.25*tin} tstart=[num $start] tback={tstart+ramp+[num $settle]}" \
        "Vin in 0 pwl(0 0 {tstart} 0 {tstart+ramp} $vdd {tback} $vdd {tback+ramp} 0)" \
        "Vdc dcin 0 0"

    # switching threshold of each ratio, unloaded
    set ratio_index 0
    foreach ratio [dict get $kit ratios] {
        incr ratio_index
        lappend lines {*}[inverter $kit vm$ratio_index dcin m$ratio_index \
                $wn [expr {$wn * $ratio}]]
        lappend control "meas dc vm$ratio_index when v(m$ratio_index)=v(dcin)"
        lappend figures vm$ratio_index
    }
    set control [linsert $control 0 "dc vdc 0 $vdd 0.5m"]

    # stage into a copy of itself scaled by the fan-out
    lappend lines "" "* stages"
    foreach stage [stages $kit] {
        lassign $stage tag ratio fanout
        set wp [expr {$wn * $ratio}]
        lappend lines {*}[inverter $kit dut$tag in y$tag $wn $wp]
        lappend lines {*}[inverter $kit load$tag y$tag z$tag \
                [expr {$wn * $fanout}] [expr {$wp * $fanout}]]
    }

    set transition_index 0
    foreach transition [dict get $kit transitions_ps] {
        incr transition_index
        set ramp  [expr {1.25 * $transition * 1e-12}]
        set stop  [expr {$start + 2.0 * ($ramp + $settle)}]
        set step  [expr {min(10e-12, max(1e-12, $transition * 1e-12 / 30.0))}]
        lappend control "alterparam tin=${transition}p" "reset" \
            "tran [num $step] [num $stop]"
        foreach stage [stages $kit] {
            set out y[lindex $stage 0]
            set tag ${transition_index}_[lindex $stage 0]
            lappend control \
                "meas tran df$tag trig v(in) val=$half rise=1 targ v($out) val=$half fall=1" \
                "meas tran dr$tag trig v(in) val=$half fall=1 targ v($out) val=$half rise=1" \
                "meas tran sf$tag trig v($out) val=$high fall=1 targ v($out) val=$low fall=1" \
                "meas tran sr$tag trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
            lappend figures df$tag dr$tag sf$tag sr$tag
        }
    }

    lappend lines "" ".control" {*}$control ".endc" ".end"
    return [dict create deck [join $lines \n]\n figures $figures]
}
