# ----------------------------------------------------------------------------
# pulsegen.tcl  Magic layout generator for the monocycle cells
# ----------------------------------------------------------------------------

namespace eval pg {
    # drawn rules, um
    variable rail        0.48
    variable ring_inset  0.30
    variable margin      0.30
    variable via         0.26
    variable gate_gap    0.30
    variable channel     2.00
    variable finger_min  0.80

    # device geometry of the kit generator, um
    variable ring_half   0.085
    variable well_over   0.265
    variable pad_n       {0.160 0.390}
    variable pad_p       {0.205 0.435}
    variable strip_half  0.115
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc pg::internal_units {um} {
    return [expr {int(round($um * 200.0))}]
}

proc pg::paint {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box values [internal_units $left] [internal_units $bottom] [internal_units $right] [internal_units $top]
    if {[catch {magic::paint $layer} problem]} {
        error "paint $layer $x1 $y1 $x2 $y2 failed: $problem"
    }
}

# Via1 centred on (x, y), one via wide and height tall. Metal1 is stretched
# vertically and metal2 horizontally to give the directional enclosure of
# via.4a and via.5a.
proc pg::via1 {x y {height 0.26}} {
    variable via
    set half [expr {$via / 2.0}]
    set tall [expr {$height / 2.0}]
    paint metal1 [expr {$x - $half}] [expr {$y - $tall - 0.03}] \
                 [expr {$x + $half}] [expr {$y + $tall + 0.03}]
    paint metal2 [expr {$x - $half - 0.03}] [expr {$y - $tall}] \
                 [expr {$x + $half + 0.03}] [expr {$y + $tall}]
    paint via1 [expr {$x - $half}] [expr {$y - $tall}] \
               [expr {$x + $half}] [expr {$y + $tall}]
}

proc pg::pin {name layer x1 y1 x2 y2 index} {
    paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# A plain label on a net, not a port, for probes of the extracted cell.
proc pg::net_label {name layer x1 y1 x2 y2} {
    paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc pg::shift {dx dy} {
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# Magic's gencell names a device cell after a 30-bit hash of its parameter
# values, and paints a device whose name is taken into the cell already
# there, over the other device. An nfet of 1.75 um and one of two 1.35 um
# fingers share a name this way, and the merged cell shorts gate, source and
# drain. So the cell is drawn here as gencell draws it, under the hashed name
# while that is free or holds the same parameters and with a suffix
# otherwise. Places the cell as instance name and returns the cell.
proc pg::generate {generator name args} {
    set library [namespace qualifiers $generator]
    set type    [namespace tail $generator]
    set parameters [${generator}_check [magic::gencell_defaults $type $library $args]]
    set hashed  ${type}_[magic::get_gencell_hash $parameters]

    # free name, or the one already holding these parameters
    set cell $hashed
    set k 0
    while {[cellname list exists $cell] ne "0"
           && [cellname list property $cell parameters] ne $parameters} {
        set cell ${hashed}_[incr k]
    }

    set units [units]
    units internal
    if {[cellname list exists $cell] eq "0"} {
        cellname create $cell
        magic::pushstack $cell
        ${generator}_draw $parameters
        property library $library
        property gencell $type
        property parameters $parameters
        magic::popstack
    }
    box values 0 0 0 0
    set instance [getcell $cell]
    units {*}$units
    select cell $instance
    identify $name
    return $cell
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

# Places a guarded transistor from the kit generator centred on (cx, cy) and
# returns its geometry. The ring is contacted to metal1 on the rail side.
proc pg::fet {type name finger nf l cx cy} {
    variable finger_min
    if {$finger < $finger_min - 1e-9} {
        error "device $name has a finger of $finger um, under the $finger_min um that its source and drain bars need"
    }
    if {$type eq "n"} {
        set generator sky130::sky130_fd_pr__nfet_01v8
        set ring_via  {viagb 100}
    } else {
        set generator sky130::sky130_fd_pr__pfet_01v8
        set ring_via  {viagt 100}
    }
    set cell  [generate $generator $name w $finger l $l nf $nf guard 1 {*}$ring_via]
    set fixed [cellname property $cell FIXED_BBOX]
    select cell $name
    shift [expr {[internal_units $cx] + [lindex $fixed 0]}] [expr {[internal_units $cy] + [lindex $fixed 1]}]
    select clear

    set pitch [expr {$l + 0.33}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    return [dict create type $type finger $finger nf $nf l $l cx $cx cy $cy \
                ringx [expr {[lindex $fixed 2] / 200.0}] \
                ringy [expr {[lindex $fixed 3] / 200.0}] \
                pitch $pitch columns $columns]
}

proc pg::outer {device side} {
    variable ring_half
    dict with device {
        switch -- $side {
            left   { return [expr {$cx - $ringx - $ring_half}] }
            right  { return [expr {$cx + $ringx + $ring_half}] }
            bottom { return [expr {$cy - $ringy - $ring_half}] }
            top    { return [expr {$cy + $ringy + $ring_half}] }
        }
    }
}

# Joins the alternating gate contacts with metal1 bars above and below the
# fingers and a strap inside the ring, then runs the chosen bar to x_to.
# The strap keeps 0.14 um from the via1 landing on the outer strip.
# Returns the bar's y range.
proc pg::fet_gate {device side x_to} {
    variable pad_n
    variable pad_p
    variable strip_half
    dict with device {}
    lassign [expr {$type eq "n" ? $pad_n : $pad_p}] near far

    set first [lindex $columns 0]
    set last  [lindex $columns end]
    if {$x_to <= $cx} {
        set strap [list [expr {$first - 0.41}] [expr {$first - 0.27}]]
    } else {
        set strap [list [expr {$last + 0.27}] [expr {$last + 0.41}]]
    }
    set top_y    [list [expr {$cy + $finger / 2.0 + $near}] [expr {$cy + $finger / 2.0 + $far}]]
    set bottom_y [list [expr {$cy - $finger / 2.0 - $far}] [expr {$cy - $finger / 2.0 - $near}]]

    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {($first + [lindex $columns [expr {$k + 1}]]) / 2.0}]
        set first [lindex $columns [expr {$k + 1}]]
    }
    set low  [expr {min([lindex $strap 0], [lindex $gates 0] - 0.145)}]
    set high [expr {max([lindex $strap 1], [lindex $gates end] + 0.145)}]
    paint metal1 $low [lindex $top_y 0] $high [lindex $top_y 1]
    paint metal1 $low [lindex $bottom_y 0] $high [lindex $bottom_y 1]
    paint metal1 [lindex $strap 0] [lindex $bottom_y 0] [lindex $strap 1] [lindex $top_y 1]

    set bar [expr {$side eq "top" ? $top_y : $bottom_y}]
    paint metal1 [expr {min($low, $x_to)}] [lindex $bar 0] [expr {max($high, $x_to)}] [lindex $bar 1]
    return $bar
}

# Drops via1 on every source (set s) or drain (set d) column in the upper
# or lower half of the fingers and joins them with a metal2 bar run to x_to.
# A bar taller than one via becomes a via array on output. Returns the bar's
# y range.
proc pg::fet_bar {device set half x_to {height 0.26}} {
    variable via
    dict with device {}
    if {$half eq "upper"} {
        set y2 [expr {$cy + $finger / 2.0 - 0.03}]
        set y1 [expr {$y2 - $height}]
    } else {
        set y1 [expr {$cy - $finger / 2.0 + 0.03}]
        set y2 [expr {$y1 + $height}]
    }
    set picked {}
    set k 0
    foreach x $columns {
        if {($set eq "s") == ($k % 2 == 0)} {
            lappend picked $x
        }
        incr k
    }
    foreach x $picked {
        via1 $x [expr {($y1 + $y2) / 2.0}] $height
    }
    set low  [expr {min([lindex $picked 0] - $via / 2.0 - 0.03, $x_to)}]
    set high [expr {max([lindex $picked end] + $via / 2.0 + 0.03, $x_to)}]
    paint metal2 $low $y1 $high $y2
    return [list $y1 $y2]
}

# ----------------------------------------------------------------------------
# Row frame
# ----------------------------------------------------------------------------

# One frame serves every cell of a table so that rails and channels line up
# when cells abut. Device centres and channel tracks follow from the widest
# finger of each type.
proc pg::frame {table} {
    variable rail
    variable ring_inset
    variable channel
    variable ring_half
    variable well_over
    set widest_n 0.0
    set widest_p 0.0
    dict for {name cell} [dict get $table cells] {
        switch -- [dict get $cell kind] {
            outstage {
                set widest_n [expr {max($widest_n, [dict get $cell wdn] / [dict get $cell nfdn])}]
                set widest_p [expr {max($widest_p, [dict get $cell wdp] / [dict get $cell nfdp])}]
            }
            chains - bias - delaycell - generator {
                # no devices of its own, or none drawn
                continue
            }
            default {
                set widest_n [expr {max($widest_n, [dict get $cell wn] / [dict get $cell nfn])}]
                set widest_p [expr {max($widest_p, [dict get $cell wp] / [dict get $cell nfp])}]
            }
        }
    }

    # generator ring half-heights for the widest fingers
    set ring_n [expr {$widest_n / 2.0 + 0.785}]
    set ring_p [expr {$widest_p / 2.0 + 0.830}]
    set channel_bottom [expr {$ring_inset + 2 * $ring_n + $ring_half + 0.2}]
    set channel_top    [expr {$channel_bottom + $channel}]
    set height [expr {$channel_top + 0.2 + $well_over + 2 * $ring_p + $ring_inset}]
    set height [expr {ceil($height / 0.01) * 0.01}]
    return [dict create height $height rail $rail divider [dict get $table kit divider] \
                ring_n_bottom $ring_inset ring_p_top [expr {$height - $ring_inset}] \
                well_bottom [expr {$channel_top + 0.2}] \
                channel_bottom $channel_bottom channel_top $channel_top \
                track_y [expr {$channel_bottom + 0.45}] \
                track_f [expr {$channel_bottom + 1.15}]]
}

proc pg::rails {frame x1 x2} {
    set height [dict get $frame height]
    set rail   [dict get $frame rail]
    paint metal1 $x1 0 $x2 $rail
    paint metal1 $x1 [expr {$height - $rail}] $x2 $height
}

# Centre of an n device whose ring sits on the ground rail, and of a p
# device whose ring sits on the supply rail.
proc pg::n_centre_y {frame finger} {
    return [expr {[dict get $frame ring_n_bottom] + $finger / 2.0 + 0.785}]
}

proc pg::p_centre_y {frame finger} {
    return [expr {[dict get $frame ring_p_top] - $finger / 2.0 - 0.830}]
}

# ----------------------------------------------------------------------------
# Gate columns
# ----------------------------------------------------------------------------

# A column holds one n device over the ground rail and one p device under
# the supply rail. Its gate strap runs on the input side (x_gate), the
# source vias and drain strap on the other side (x_source, x_drain). With
# direction -1 the column is mirrored about x0. The options set the drain
# strap width, the source and drain bar height and the source feed width,
# which the output drivers widen to keep their series resistance low.
proc pg::column {frame x0 direction n_spec p_spec args} {
    variable margin
    variable gate_gap
    variable ring_half
    set options [dict merge {strap 0.26 bar 0.26 feed 0.26} $args]

    set result [dict merge $options [dict create direction $direction]]
    set x_gate [expr {$x0 + $direction * $margin}]
    dict set result x_gate [list $x_gate [expr {$x_gate + $direction * 0.32}]]
    set edge [expr {$x_gate + $direction * (0.32 + $gate_gap)}]

    set far $edge
    foreach {key spec} [list n $n_spec p $p_spec] {
        if {$spec eq ""} {
            continue
        }
        lassign $spec name width nf l
        set finger [expr {$width / double($nf)}]
        if {$key eq "n"} {
            set cy [n_centre_y $frame $finger]
        } else {
            set cy [p_centre_y $frame $finger]
        }

        # place once to learn the ring size, then centre it from the edge
        set probe [fet $key $name $finger $nf $l 0 $cy]
        set half [expr {[dict get $probe ringx] + $ring_half}]
        set cx [expr {$edge + $direction * $half}]
        select cell $name
        shift [internal_units $cx] 0
        select clear
        dict set probe cx $cx
        set columns {}
        foreach x [dict get $probe columns] {
            lappend columns [expr {$x + $cx}]
        }
        dict set probe columns $columns
        dict set result $key $probe
        set far [expr {$direction > 0 ? max($far, $cx + $half) : min($far, $cx - $half)}]
    }
    set feed  [dict get $options feed]
    set strap [dict get $options strap]
    set x_source [expr {$far + $direction * ($margin + $feed / 2.0)}]
    set x_drain  [expr {$x_source + $direction * ($feed / 2.0 + 0.2 + $strap / 2.0)}]
    dict set result x_source $x_source
    dict set result x_drain  $x_drain
    dict set result right    [expr {$x_drain + $direction * ($strap / 2.0 + $margin)}]
    return $result
}

# Width of a column, learned by drawing it in a scratch cell.
proc pg::column_width {frame direction n_spec p_spec args} {
    set keep [cellname list self]
    load pulsegen_scratch
    select top cell
    erase *
    set column [column $frame 0 $direction $n_spec $p_spec {*}$args]
    load $keep
    return [expr {abs([dict get $column right])}]
}

# Gate strap of a column from the n gate bar to the p gate bar, or over the
# part of that span where devices exist.
proc pg::column_gate {column frame} {
    set x_gate [dict get $column x_gate]
    set y1 [dict get $frame channel_bottom]
    set y2 [dict get $frame channel_top]
    if {[dict exists $column n]} {
        set bar [fet_gate [dict get $column n] top [lindex $x_gate 0]]
        set y1 [lindex $bar 0]
    }
    if {[dict exists $column p]} {
        set bar [fet_gate [dict get $column p] bottom [lindex $x_gate 0]]
        set y2 [lindex $bar 1]
    }
    paint metal1 [lindex $x_gate 0] $y1 [lindex $x_gate 1] $y2
    return [list [lindex $x_gate 0] $y1 [lindex $x_gate 1] $y2]
}

# Source of a device to its rail: bar to the source via, metal1 to the rail.
proc pg::column_source_rail {column frame key} {
    set device [dict get $column $key]
    set x [dict get $column x_source]
    set bar_height [dict get $column bar]
    set half_feed [expr {[dict get $column feed] / 2.0}]
    set half [expr {$key eq "n" ? "lower" : "upper"}]
    set bar [fet_bar $device s $half [expr {$x + [dict get $column direction] * ($half_feed + 0.03)}] $bar_height]
    set y [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
    via1 $x $y $bar_height
    if {$key eq "n"} {
        paint metal1 [expr {$x - $half_feed}] 0 [expr {$x + $half_feed}] [lindex $bar 1]
    } else {
        paint metal1 [expr {$x - $half_feed}] [lindex $bar 0] [expr {$x + $half_feed}] [dict get $frame height]
    }
}

# Drain bar of a device run out to the drain strap; returns the bar y range.
proc pg::column_drain {column key} {
    set device [dict get $column $key]
    set x [dict get $column x_drain]
    set half [expr {$key eq "n" ? "upper" : "lower"}]
    set reach [expr {$x + [dict get $column direction] * [dict get $column strap] / 2.0}]
    return [fet_bar $device d $half $reach [dict get $column bar]]
}

proc pg::drain_strap {column y1 y2} {
    set x [dict get $column x_drain]
    set half [expr {[dict get $column strap] / 2.0}]
    paint metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    return [list [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]]
}

# ----------------------------------------------------------------------------
# Cell frame, wells and ports
# ----------------------------------------------------------------------------

proc pg::begin {name} {
    load $name
    snap internal
    select top cell
    erase *
    catch {delete}
}

# One n-well over the whole width of the p level, so that abutting cells
# share it and the 1.27 um well spacing never arises between them.
proc pg::well {frame x1 x2} {
    paint nwell $x1 [dict get $frame well_bottom] $x2 [dict get $frame height]
}

proc pg::rail_pins {frame x1 x2 vdd_index vss_index} {
    set height [dict get $frame height]
    set rail   [dict get $frame rail]
    pin VDD metal1 $x1 [expr {$height - $rail}] $x2 $height $vdd_index
    pin VSS metal1 $x1 0 $x2 $rail $vss_index
}

# Magic only prints a warning when it cannot open the stream file, so the
# written file is checked here.
proc pg::finish {name gds} {
    select top cell
    save $name
    set path [file join $gds $name.gds]
    file delete -force $path
    gds write $path
    if {![file isfile $path] || [file size $path] == 0} {
        error "could not write $path"
    }
}
