# ----------------------------------------------------------------------------
# model.tcl  per-edge stage delay model from characterisation tables
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] char tables.tcl]

namespace eval model {
    variable main_columns {device corner w_um reff_ohm_um cg_rise_ff_um cg_fall_ff_um
                           cd_rise_ff_um cd_fall_ff_um isat_ua_um}
    variable transition_columns {ratio fanout out_edge tin_ps delay_ps tout_ps}
    variable figures {reff reff_ohm_um cg_rise cg_rise_ff_um cg_fall cg_fall_ff_um
                      cd_rise cd_rise_ff_um cd_fall cd_fall_ff_um isat isat_ua_um}
    variable corners {tt ss ff}

    # loaded tables
    variable devices    {}
    variable transition {}
    variable ratios     {}
    variable fanouts    {}
    variable tins       {}
    variable intercepts {}
    variable unit       {}
    variable pair       {}
    variable pair_columns {device corner l_um vsb_v j_ua_um vgs_v}
}

# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

proc model::require_columns {path table wanted} {
    foreach column $wanted {
        if {$column ni [dict get $table columns]} {
            error "$path: no column $column"
        }
    }
}

proc model::number {path row column table} {
    set text [table::field $table $row $column]
    if {![table::is_number $text]} {
        error "$path: $column '$text' is no number in row '$row'"
    }
    return [expr {double($text)}]
}

# Reads main.tab and transition.tab of the kit under chardir.
proc model::load {kit chardir} {
    variable main_columns
    variable transition_columns
    variable figures
    variable corners
    variable devices    [dict create]
    variable transition [dict create]
    variable unit       [dict create n 1.0 p [dict get $kit stage_ratio]]

    set folder [file join $chardir [dict get $kit name]]

    # device figures per type, corner and width
    set path [file join $folder main.tab]
    set main [table::read $path]
    require_columns $path $main $main_columns
    set types [dict create [dict get $kit nfet] n [dict get $kit pfet] p]
    foreach row [dict get $main rows] {
        set device [table::field $main $row device]
        if {![dict exists $types $device]} {
            continue
        }
        set type   [dict get $types $device]
        set corner [table::field $main $row corner]
        set values [dict create w [number $path $row w_um $main]]
        foreach {name column} $figures {
            set value [number $path $row $column $main]
            if {$value <= 0} {
                error "$path: $column $value is not positive in row '$row'"
            }
            dict set values $name $value
        }
        set rows {}
        if {[dict exists $devices $type $corner]} {
            set rows [dict get $devices $type $corner]
        }
        dict set devices $type $corner [linsert $rows end $values]
    }
    foreach type {n p} {
        foreach corner $corners {
            if {![dict exists $devices $type $corner]} {
                error "$path: no rows of the $type device at $corner"
            }
            dict set devices $type $corner [lsort -real -index 1 [dict get $devices $type $corner]]
        }
    }

    # delay and output transition against input transition, tt
    set path [file join $folder transition.tab]
    set table [table::read $path]
    require_columns $path $table $transition_columns
    foreach row [dict get $table rows] {
        set ratio  [number $path $row ratio $table]
        set fanout [number $path $row fanout $table]
        set edge   [table::field $table $row out_edge]
        if {$edge ni {rise fall}} {
            error "$path: edge '$edge' is neither rise nor fall"
        }
        set tin [number $path $row tin_ps $table]
        dict lappend transition [list $ratio $fanout $edge] \
            [list $tin [number $path $row delay_ps $table] [number $path $row tout_ps $table]]
    }
    variable ratios  [lsort -real -unique [lmap key [dict keys $transition] {lindex $key 0}]]
    variable fanouts [lsort -real -unique [lmap key [dict keys $transition] {lindex $key 1}]]
    set first [lsort -real -index 0 [lindex [dict values $transition] 0]]
    variable tins    [lmap point $first {lindex $point 0}]
    foreach ratio $ratios {
        foreach fanout $fanouts {
            foreach edge {rise fall} {
                set key [list $ratio $fanout $edge]
                if {![dict exists $transition $key]} {
                    error "$path: no rows for ratio $ratio, fan-out $fanout, $edge"
                }
                set points [lsort -real -index 0 [dict get $transition $key]]
                if {[lmap point $points {lindex $point 0}] ne $tins} {
                    error "$path: ratio $ratio, fan-out $fanout, $edge lacks an input transition"
                }
                dict set transition $key $points
            }
        }
    }
    if {[llength $ratios] < 2 || [llength $fanouts] < 2 || [llength $tins] < 2} {
        error "$path: the table needs two or more ratios, fan-outs and transitions"
    }
    intercepts
    load_pair $kit [file join $folder pair.tab]
}

# Gate-source voltage of the pair, tail, mirror and pedestal devices against
# current density, per device, corner, length and source-bulk voltage.
proc model::load_pair {kit path} {
    variable pair_columns
    variable corners
    variable pair [dict create]
    set table [table::read $path]
    require_columns $path $table $pair_columns
    set wanted [list [dict get $kit nfet] [dict get $kit nfet_lvt] [dict get $kit pfet_lvt]]
    foreach row [dict get $table rows] {
        set device [table::field $table $row device]
        if {$device ni $wanted} {
            continue
        }
        set key [list $device [table::field $table $row corner] [number $path $row l_um $table] \
                     [number $path $row vsb_v $table]]
        set vgs [number $path $row vgs_v $table]
        if {$vgs <= 0} {
            error "$path: vgs_v $vgs is not positive in row '$row'"
        }
        dict lappend pair $key [list [number $path $row j_ua_um $table] $vgs]
    }
    foreach device [lsort -unique $wanted] {
        foreach corner $corners {
            if {[llength [pair_keys $device $corner]] == 0} {
                error "$path: no rows of $device at $corner"
            }
        }
    }
    dict for {key points} $pair {
        set points [lsort -real -index 0 $points]
        if {[llength $points] < 2} {
            error "$path: $key needs two or more current densities"
        }
        dict set pair $key $points
    }
}

proc model::pair_keys {device corner} {
    variable pair
    return [lsearch -all -inline -exact -index 0 [lsearch -all -inline -exact -index 1 [dict keys $pair] $corner] $device]
}

# Lengths and source-bulk voltages characterised for a device.
proc model::pair_axis {device corner index} {
    return [lsort -real -unique [lmap key [pair_keys $device $corner] {lindex $key $index}]]
}

# Gate-source voltage for a current density in uA/um, linear in the log of
# the density and in the source-bulk voltage. The length must be one that
# was characterised, and density and source-bulk voltage are held at the
# table's edges.
proc model::vgs {device corner length vsb density} {
    variable pair
    set lengths [pair_axis $device $corner 2]
    set match [lsearch -real -exact $lengths $length]
    if {$match < 0} {
        error "no gate-source figures of $device at $corner for l $length um (lengths: $lengths)"
    }
    set length [lindex $lengths $match]
    if {!($density > 0)} {
        error "current density $density uA/um of $device is not positive"
    }
    set biases [pair_axis $device $corner 3]
    set vsb [clamp $vsb [lindex $biases 0] [lindex $biases end]]
    set values {}
    foreach bias $biases {
        set points [dict get $pair [list $device $corner $length $bias]]
        set xs [lmap point $points {expr {log([lindex $point 0])}}]
        set ys [lmap point $points {lindex $point 1}]
        set x [clamp [expr {log($density)}] [lindex $xs 0] [lindex $xs end]]
        lappend values [table::interpolate $xs $ys $x]
    }
    if {[llength $biases] == 1} {
        return [lindex $values 0]
    }
    return [table::interpolate $biases $values $vsb]
}

# Current density in uA/um at which a device needs a gate-source voltage,
# by bisection over the table's densities. Outside them it is an error. Each
# step halves the logarithm of the range, so 60 steps leave even ten decades
# within a factor of 1 + 1e-16.
proc model::density {device corner length vsb voltage} {
    variable pair
    set key [lindex [pair_keys $device $corner] 0]
    set points [dict get $pair $key]
    set low  [lindex $points 0 0]
    set high [lindex $points end 0]
    set least [vgs $device $corner $length $vsb $low]
    set most  [vgs $device $corner $length $vsb $high]
    if {$voltage < $least || $voltage > $most} {
        error [format "%s at %s needs %.3f V to %.3f V of gate-source voltage over its table, not %.3f V" \
                   $device $corner $least $most $voltage]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[vgs $device $corner $length $vsb $middle] < $voltage} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Delay at the sharpest input edge, extended to zero fan-out by least squares
# over the fan-outs, for each ratio and edge.
proc model::intercepts {} {
    variable ratios
    variable fanouts
    variable transition
    variable intercepts [dict create]
    foreach ratio $ratios {
        foreach edge {rise fall} {
            set sx 0.0
            set sy 0.0
            set sxx 0.0
            set sxy 0.0
            foreach fanout $fanouts {
                set delay [lindex [dict get $transition [list $ratio $fanout $edge]] 0 1]
                set sx  [expr {$sx + $fanout}]
                set sy  [expr {$sy + $delay}]
                set sxx [expr {$sxx + $fanout * $fanout}]
                set sxy [expr {$sxy + $fanout * $delay}]
            }
            set count [llength $fanouts]
            set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
            dict set intercepts $ratio $edge [expr {($sy - $slope * $sx) / $count}]
        }
    }
}

# ----------------------------------------------------------------------------
# Device figures
# ----------------------------------------------------------------------------

# One figure of the n or p device at a corner for a finger width, linear
# between the characterised widths and held at the nearest outside them.
proc model::figure {type corner name width} {
    variable devices
    if {![dict exists $devices $type $corner]} {
        error "no figures of the $type device at $corner"
    }
    set xs {}
    set ys {}
    foreach values [dict get $devices $type $corner] {
        lappend xs [dict get $values w]
        lappend ys [dict get $values $name]
    }
    if {[llength $xs] == 1 || $width <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$width >= [lindex $xs end]} {
        return [lindex $ys end]
    }
    return [table::interpolate $xs $ys $width]
}

# ----------------------------------------------------------------------------
# Transition table
# ----------------------------------------------------------------------------

proc model::clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# Linear weights of the two neighbours of x in a rising list.
proc model::bracket {xs x} {
    set x [clamp $x [lindex $xs 0] [lindex $xs end]]
    set index 0
    while {$index < [llength $xs] - 2 && $x > [lindex $xs [expr {$index + 1}]]} {
        incr index
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs [expr {$index + 1}]]
    set weight [expr {($x - $x0) / double($x1 - $x0)}]
    return [list $x0 [expr {1.0 - $weight}] $x1 $weight]
}

# Delay or output transition (column 1 or 2) of the table, linear in ratio,
# fan-out and input transition, each held at the edge of the table.
proc model::lookup {column ratio fanout edge tin} {
    variable ratios
    variable fanouts
    variable tins
    variable transition
    set index [dict get {delay 1 tout 2} $column]
    set result 0.0
    foreach {r rw} [bracket $ratios $ratio] {
        foreach {f fw} [bracket $fanouts $fanout] {
            set points [dict get $transition [list $r $f $edge]]
            foreach {t tw} [bracket $tins $tin] {
                set position [lsearch -exact -real -index 0 $points $t]
                set value [lindex $points $position $index]
                set result [expr {$result + $rw * $fw * $tw * $value}]
            }
        }
    }
    return $result
}

proc model::intercept {ratio edge} {
    variable ratios
    variable intercepts
    set result 0.0
    foreach {r weight} [bracket $ratios $ratio] {
        set result [expr {$result + $weight * [dict get $intercepts $r $edge]}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

# A stage is a dict of wn, wp (total widths, um), nfn, nfp and kind (inv,
# nand2 or nor2). Returns the n and p widths in the pull-down and pull-up
# paths, their series count for an edge, and the drain widths on the output.
proc model::topology {stage edge} {
    dict with stage {}
    switch -- $kind {
        inv   { set series [dict create n 1 p 1]; set drains [list $wn $wp] }
        nand2 { set series [dict create n 2 p 1]; set drains [list $wn [expr {2 * $wp}]] }
        nor2  { set series [dict create n 1 p 2]; set drains [list [expr {2 * $wn}] $wp] }
        default { error "no delay model for a $kind stage" }
    }
    return [list $series $drains]
}

# Gate capacitance of one input for its edge, fF.
proc model::input_ff {corner stage edge} {
    dict with stage {}
    return [expr {[figure n $corner cg_$edge [expr {$wn / $nfn}]] * $wn
                  + [figure p $corner cg_$edge [expr {$wp / $nfp}]] * $wp}]
}

proc model::opposite {edge} {
    return [dict get {rise fall fall rise} $edge]
}

# Step delay of the reference form for one edge, ps: Reff of the device that
# drives the edge over its width, times drain and load capacitance.
proc model::step_ps {corner stage edge load_ff} {
    lassign [topology $stage $edge] series drains
    set type [expr {$edge eq "fall" ? "n" : "p"}]
    set width   [dict get $stage w$type]
    set fingers [dict get $stage nf$type]
    set reff [figure $type $corner reff [expr {$width / $fingers}]]
    set drain_ff [expr {[figure n $corner cd_$edge [expr {[dict get $stage wn] / [dict get $stage nfn]}]] * [lindex $drains 0]
                        + [figure p $corner cd_$edge [expr {[dict get $stage wp] / [dict get $stage nfp]}]] * [lindex $drains 1]}]
    set ohm [expr {$reff * [dict get $series $type] / $width}]
    return [expr {$ohm * ($drain_ff + $load_ff) * 1e-3}]
}

# Returns delay, output transition and fan-out of a stage for its output
# edge, with load_ff on its output and an input transition of tin_ps. The
# step delay is corrected from the transition table twice: by the part of a
# real stage's delay at the sharpest input edge that the step leaves out
# (the table's zero fan-out intercept less the unit inverter's own drain
# term), and by the change of delay from the sharpest edge to tin_ps at the
# stage's fan-out. The table is taken at tt, and both corrections are scaled
# by the driving device's Reff at the corner over its Reff at tt.
proc model::stage {corner stage edge load_ff tin_ps} {
    variable unit
    variable tins
    lassign [topology $stage $edge] series drains
    set type [expr {$edge eq "fall" ? "n" : "p"}]
    set ratio [expr {([dict get $stage wp] / [dict get $series p])
                     / ([dict get $stage wn] / [dict get $series n])}]
    set fanout [expr {$load_ff / [input_ff tt $stage [opposite $edge]]}]

    set unit_stage [dict create kind inv wn [dict get $unit n] wp $ratio nfn 1 nfp 1]
    set own [expr {[intercept $ratio $edge] - [step_ps tt $unit_stage $edge 0.0]}]
    set sharp [lindex $tins 0]
    set slope [expr {[lookup delay $ratio $fanout $edge $tin_ps]
                     - [lookup delay $ratio $fanout $edge $sharp]}]
    set unit_width [dict get $unit $type]
    set scale [expr {[figure $type $corner reff $unit_width] / [figure $type tt reff $unit_width]}]

    set delay [expr {[step_ps $corner $stage $edge $load_ff] + $scale * ($own + $slope)}]
    set tout  [expr {$scale * [lookup tout $ratio $fanout $edge $tin_ps]}]
    return [dict create delay $delay tout $tout fanout $fanout]
}

# Saturation current of a device in mA for a total width and finger count.
proc model::isat_ma {type corner width fingers} {
    return [expr {[figure $type $corner isat [expr {$width / $fingers}]] * $width * 1e-3}]
}
