# ----------------------------------------------------------------------------
# cells.tcl  gate, output-stage and delay-chain cell layouts
# ----------------------------------------------------------------------------

# Each generator draws one cell of the device table with its lower-left
# corner at the origin and returns the x of its straps in cell coordinates.

proc pg::spec {prefix cell key_w key_nf} {
    return [list $prefix [dict get $cell $key_w] [dict get $cell $key_nf] [dict get $cell l]]
}

proc pg::strap_x {column key} {
    set x [dict get $column $key]
    if {[llength $x] == 2} {
        return [expr {([lindex $x 0] + [lindex $x 1]) / 2.0}]
    }
    return $x
}

proc pg::strap_pin {name column frame index} {
    lassign [dict get $column x_gate] x1 x2
    pin $name metal1 $x1 [dict get $frame channel_bottom] $x2 [dict get $frame channel_top] $index
}

proc pg::track {frame x1 x2} {
    set y [dict get $frame track_y]
    paint metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# ----------------------------------------------------------------------------
# Inverter
# ----------------------------------------------------------------------------

proc pg::draw_inv {name cell frame gds} {
    begin $name
    set column [column $frame 0 1 [spec mn $cell wn nfn] [spec mp $cell wp nfp]]
    column_gate $column $frame
    column_source_rail $column $frame n
    column_source_rail $column $frame p
    set n_bar [column_drain $column n]
    set p_bar [column_drain $column p]
    drain_strap $column [lindex $n_bar 0] [lindex $p_bar 1]

    set width [dict get $column right]
    well $frame 0 $width
    rails $frame 0 $width
    strap_pin A $column $frame 1
    set x [dict get $column x_drain]
    pin Y metal2 [expr {$x - 0.13}] [dict get $frame channel_bottom] \
                 [expr {$x + 0.13}] [dict get $frame channel_top] 2
    rail_pins $frame 0 $width 3 4
    finish $name $gds
    return [dict create width $width a [strap_x $column x_gate] y $x]
}

# ----------------------------------------------------------------------------
# NAND2 and NOR2
# ----------------------------------------------------------------------------

# Two columns with a metal2 jog between them for the series node (n1 below
# in the NAND, p1 above in the NOR). The output joins on the channel track.
proc pg::draw_gate2 {name cell frame gds} {
    variable via
    begin $name
    set kind [dict get $cell kind]
    set first [column $frame 0 1 [spec mna $cell wn nfn] [spec mpa $cell wp nfp]]
    set x_jog [expr {[dict get $first right] + $via / 2.0}]
    set second [column $frame [expr {$x_jog + $via / 2.0}] 1 \
                    [spec mnb $cell wn nfn] [spec mpb $cell wp nfp]]
    column_gate $first $frame
    column_gate $second $frame
    set track [dict get $frame track_y]

    if {$kind eq "nand2"} {
        # series n1 from the A source to the B drain
        column_source_rail $first $frame p
        column_source_rail $second $frame n
        column_source_rail $second $frame p
        set low  [fet_bar [dict get $first n] s lower [expr {$x_jog + 0.13}]]
        set high [fet_bar [dict get $second n] d upper [expr {$x_jog - 0.13}]]
        paint metal2 [expr {$x_jog - 0.13}] [lindex $low 0] [expr {$x_jog + 0.13}] [lindex $high 1]

        set n_bar [column_drain $first n]
        set p_bar [column_drain $first p]
        drain_strap $first [lindex $n_bar 0] [lindex $p_bar 1]
        set p_bar [column_drain $second p]
        drain_strap $second [expr {$track - 0.13}] [lindex $p_bar 1]
    } else {
        # series p1 from the A drain to the B source
        column_source_rail $first $frame n
        column_source_rail $first $frame p
        column_source_rail $second $frame n
        set high [fet_bar [dict get $first p] d lower [expr {$x_jog + 0.13}]]
        set low  [fet_bar [dict get $second p] s upper [expr {$x_jog - 0.13}]]
        paint metal2 [expr {$x_jog - 0.13}] [lindex $high 0] [expr {$x_jog + 0.13}] [lindex $low 1]

        set n_bar [column_drain $first n]
        drain_strap $first [lindex $n_bar 0] [expr {$track + 0.13}]
        set n_bar [column_drain $second n]
        set p_bar [column_drain $second p]
        drain_strap $second [lindex $n_bar 0] [lindex $p_bar 1]
    }
    set x_first  [dict get $first x_drain]
    set x_second [dict get $second x_drain]
    track $frame [expr {$x_first - 0.13}] [expr {$x_second + 0.13}]

    set width [dict get $second right]
    well $frame 0 $width
    rails $frame 0 $width
    strap_pin A $first $frame 1
    strap_pin B $second $frame 2
    pin Y metal2 [expr {$x_first - 0.13}] [expr {$track - 0.13}] \
                 [expr {$x_second + 0.13}] [expr {$track + 0.13}] 3
    rail_pins $frame 0 $width 4 5
    finish $name $gds
    return [dict create width $width a [strap_x $first x_gate] b [strap_x $second x_gate] \
                y_first $x_first y_second $x_second]
}

# ----------------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------------

proc pg::place {cell x name {mirror 0}} {
    box values [internal_units $x] 0 [internal_units $x] 0
    getcell $cell
    identify $name
    if {$mirror} {
        sideways
    }
    select clear
}

# One divider segment from the kit generator, standing on the ground rail and
# centred on cx. Returns its centre and the y ranges of its terminal pads.
proc pg::resistor {device name l cx} {
    variable ring_inset
    set cell  [generate sky130::$device $name l $l guard 1 viagb 100]
    set fixed [cellname property $cell FIXED_BBOX]
    set half_x [expr {[lindex $fixed 2] / 200.0}]
    set half_y [expr {[lindex $fixed 3] / 200.0}]
    set cy [expr {$ring_inset + $half_y}]
    select cell $name
    shift [expr {[internal_units $cx] + [lindex $fixed 0]}] [expr {[internal_units $cy] + [lindex $fixed 1]}]
    select clear

    # terminal pads of the generator, measured from the centre
    set far  [expr {$half_y - 0.595}]
    set near [expr {$half_y - 2.700}]
    return [dict create cx $cx cy $cy half_x $half_x \
                top [list [expr {$cy + $near}] [expr {$cy + $far}]] \
                bottom [list [expr {$cy - $far}] [expr {$cy - $near}]]]
}

# Via1 on a segment's top or bottom pad, towards the pad's outer end for a
# junction and towards the OUT plate otherwise. Returns the via's y.
proc pg::pad_via {segment end use} {
    lassign [dict get $segment $end] low high
    if {($end eq "top") == ($use eq "junction")} {
        set y [expr {$high - 0.3}]
    } else {
        set y [expr {$low + 0.3}]
    }
    via1 [dict get $segment cx] $y
    return $y
}

# Both divider legs, every segment standing on the ground rail, the upper
# leg from VDD at the top of its first segment and the lower leg ending on
# VSS at the bottom of its last. Neighbouring segments of a leg are joined on
# metal2 at alternate ends, and each leg reaches the OUT plate from the end
# it has left over. Returns the right edge and the x of the lower leg's OUT
# end.
proc pg::divider {cell frame x out_y} {
    variable margin
    variable ring_half
    set height [dict get $frame height]
    set count  [dict get $cell nrl]
    set device [dict get $frame divider]

    set segments {}
    foreach leg {rtop rbot} {
        for {set k 1} {$k <= $count} {incr k} {
            set segment [resistor $device $leg$k [dict get $cell rl] 0]
            if {[llength $segments] == 0} {
                set ring  [expr {[dict get $segment half_x] + $ring_half}]
                set pitch [expr {2 * $ring + 0.6}]
            }
            set cx [expr {$x + $margin + $ring + $pitch * [llength $segments]}]
            select cell $leg$k
            shift [internal_units $cx] 0
            select clear
            dict set segment cx $cx
            lappend segments $segment
        }
    }
    set upper [lrange $segments 0 [expr {$count - 1}]]
    set lower [lrange $segments $count end]

    # supplies
    set first [lindex $upper 0]
    set cx [dict get $first cx]
    paint metal1 [expr {$cx - 0.125}] [expr {[lindex [dict get $first top] 1] - 0.5}] \
                 [expr {$cx + 0.125}] $height
    set last [lindex $lower end]
    set cx [dict get $last cx]
    paint metal1 [expr {$cx - 0.125}] 0 [expr {$cx + 0.125}] [expr {[lindex [dict get $last bottom] 0] + 0.5}]

    # junctions, at the bottom after an odd segment of the upper leg, and
    # counted from VSS in the lower leg so that its last segment ends low
    set ends [dict create]
    for {set k 0} {$k < $count - 1} {incr k} {
        dict set ends upper $k [expr {$k % 2 == 0 ? "bottom" : "top"}]
        dict set ends lower $k [expr {($count - 1 - $k) % 2 == 0 ? "bottom" : "top"}]
    }
    foreach leg {upper lower} {
        set list [set $leg]
        for {set k 0} {$k < $count - 1} {incr k} {
            set end  [dict get $ends $leg $k]
            set here [lindex $list $k]
            set next [lindex $list [expr {$k + 1}]]
            set y [pad_via $here $end junction]
            pad_via $next $end junction
            if {$y + 0.13 + 0.14 > [lindex $out_y 0] && $y - 0.13 - 0.14 < [lindex $out_y 1]} {
                error "divider segments of l [dict get $cell rl] um put a junction on the OUT plate"
            }
            paint metal2 [expr {[dict get $here cx] - 0.13}] [expr {$y - 0.13}] \
                         [expr {[dict get $next cx] + 0.13}] [expr {$y + 0.13}]
        }
    }

    # OUT ends, the upper leg's last segment and the lower leg's first
    set odd [expr {$count % 2}]
    foreach segment [list [lindex $upper end] [lindex $lower 0]] \
            end [list [expr {$odd ? "bottom" : "top"}] [expr {$odd ? "top" : "bottom"}]] {
        set y [pad_via $segment $end out]
        set cx [dict get $segment cx]
        set plate [expr {$end eq "top" ? [lindex $out_y 1] : [lindex $out_y 0]}]
        paint metal2 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] $plate
    }

    return [dict create right [expr {[dict get $last cx] + $ring}] \
                out_lower [dict get [lindex $lower 0] cx]]
}

# The row runs NOR2, inverter, p driver, divider, n driver, inverter and
# NAND2, the last three mirrored, so that both drivers face the divider and
# OUT stays short. FRE crosses the row under the ground rail.
proc pg::draw_outstage {name cell cells frame gds} {
    begin $name
    set track   [dict get $frame track_y]
    set bottom  [dict get $frame channel_bottom]
    set driver  {strap 0.80 bar 0.80 feed 0.60}
    set out_y   [list [expr {$bottom + 0.25}] [expr {$bottom + 1.25}]]
    set fre_y   {-0.74 -0.30}

    # NOR2 and the p-side inverter
    set x 0.0
    set nor [dict get $cells [dict get $cell nor]]
    place [dict get $cell nor] $x xnor
    set nor_a [expr {$x + [dict get $nor a]}]
    set nor_b [expr {$x + [dict get $nor b]}]
    set nor_y [expr {$x + [dict get $nor y_second]}]
    set x [expr {$x + [dict get $nor width]}]

    set invp [dict get $cells [dict get $cell invp]]
    place [dict get $cell invp] $x xinvp
    set invp_a [expr {$x + [dict get $invp a]}]
    set invp_y [expr {$x + [dict get $invp y]}]
    set x [expr {$x + [dict get $invp width]}]

    # p driver
    set drive_p [column $frame $x 1 "" [spec mdp $cell wdp nfdp] {*}$driver]
    column_gate $drive_p $frame
    column_source_rail $drive_p $frame p
    set p_bar [column_drain $drive_p p]
    drain_strap $drive_p [lindex $out_y 0] [lindex $p_bar 1]
    set well_end [expr {[outer [dict get $drive_p p] right] + 0.18}]
    set x [dict get $drive_p right]

    # divider
    set divider [divider $cell $frame $x $out_y]
    set x [dict get $divider right]

    # n driver, mirrored so that its drain faces the divider
    set width_n [column_width $frame -1 [spec mdn $cell wdn nfdn] "" {*}$driver]
    set x [expr {$x + $width_n}]
    set drive_n [column $frame $x -1 [spec mdn $cell wdn nfdn] "" {*}$driver]
    column_gate $drive_n $frame
    column_source_rail $drive_n $frame n
    set n_bar [column_drain $drive_n n]
    drain_strap $drive_n [lindex $n_bar 0] [lindex $out_y 1]

    # n-side inverter and NAND2, mirrored
    set invn [dict get $cells [dict get $cell invn]]
    place [dict get $cell invn] $x xinvn 1
    set invn_a [expr {$x + [dict get $invn width] - [dict get $invn a]}]
    set invn_y [expr {$x + [dict get $invn width] - [dict get $invn y]}]
    set x [expr {$x + [dict get $invn width]}]

    set nand [dict get $cells [dict get $cell nand]]
    place [dict get $cell nand] $x xnand 1
    set nand_a [expr {$x + [dict get $nand width] - [dict get $nand a]}]
    set nand_b [expr {$x + [dict get $nand width] - [dict get $nand b]}]
    set nand_y [expr {$x + [dict get $nand width] - [dict get $nand y_second]}]
    set right  [expr {$x + [dict get $nand width]}]

    # channel wiring
    set gate_p [strap_x $drive_p x_gate]
    set gate_n [strap_x $drive_n x_gate]
    track $frame [expr {$nor_y - 0.13}] [expr {$invp_a + 0.16}]
    via1 $invp_a $track
    track $frame [expr {$invp_y - 0.13}] [expr {$gate_p + 0.16}]
    via1 $gate_p $track
    track $frame [expr {$gate_n - 0.16}] [expr {$invn_y + 0.13}]
    via1 $gate_n $track
    track $frame [expr {$invn_a - 0.16}] [expr {$nand_y + 0.13}]
    via1 $invn_a $track

    # OUT between the drivers, over the divider
    set out_left  [expr {[dict get $drive_p x_drain] - 0.4}]
    set out_right [expr {[dict get $drive_n x_drain] + 0.4}]
    pin OUT metal2 $out_left [lindex $out_y 0] $out_right [lindex $out_y 1] 4

    # FRE under the ground rail, dropped from the gate bars of NOR2 B and
    # NAND2 A below the channel, where no other metal2 runs
    set drop [expr {[dict get $frame channel_bottom] - 0.5}]
    foreach x_fre [list $nor_b $nand_a] {
        via1 $x_fre $drop
        paint metal2 [expr {$x_fre - 0.13}] [lindex $fre_y 0] [expr {$x_fre + 0.13}] $drop
    }
    pin FRE metal2 [expr {$nor_b - 0.13}] [lindex $fre_y 0] [expr {$nand_a + 0.13}] [lindex $fre_y 1] 2

    # wells, rails and the remaining pins
    well $frame 0 $well_end
    rails $frame 0 $right
    pin FFE metal1 [expr {$nor_a - 0.16}] [dict get $frame channel_bottom] \
                   [expr {$nor_a + 0.16}] [dict get $frame channel_top] 1
    pin SFE metal1 [expr {$nand_b - 0.16}] [dict get $frame channel_bottom] \
                   [expr {$nand_b + 0.16}] [dict get $frame channel_top] 3
    rail_pins $frame 0 $right 5 6
    finish $name $gds
    return [dict create width $right]
}

# ----------------------------------------------------------------------------
# Delay chains
# ----------------------------------------------------------------------------

# The stage inverters abut in one row, the taper and FFE stages first, then
# the FRE and SFE paths, each after a gap. Each stage output runs on the
# channel track to the next gate strap. The track of the taper continues
# into the FFE path as AB, and no track crosses a gap. Every inner net is
# labelled on its track piece, since probes of an extracted cell find only
# nets named in the top cell.
proc pg::draw_chains {name cell cells frame gds} {
    begin $name
    set track  [dict get $frame track_y]
    set bottom [dict get $frame channel_bottom]
    set top    [dict get $frame channel_top]
    set gap    1.0

    set index [dict create]
    set k 0
    foreach port [devtable::ports chains] {
        dict set index $port [incr k]
    }

    # stages
    set x 0.0
    set previous ""
    set placed {}
    foreach stage [devtable::stages $cell] {
        lassign $stage path instance stage_cell input output
        if {$path ne $previous && $path in {fre sfe}} {
            set x [expr {$x + $gap}]
        }
        set inverter [dict get $cells $stage_cell]
        place $stage_cell $x $instance
        lappend placed [dict create input $input output $output \
                            a [expr {$x + [dict get $inverter a]}] \
                            y [expr {$x + [dict get $inverter y]}]]
        set x [expr {$x + [dict get $inverter width]}]
        set previous $path
    }
    set right $x

    # stage to stage on the track
    set ports [dict create]
    foreach here [lrange $placed 0 end-1] next [lrange $placed 1 end] {
        set net [dict get $here output]
        if {$net ne [dict get $next input]} {
            continue
        }
        set x1 [expr {[dict get $here y] - 0.13}]
        set x2 [expr {[dict get $next a] + 0.16}]
        track $frame $x1 $x2
        via1 [dict get $next a] $track
        if {$net eq "AB"} {
            pin AB metal2 $x1 [expr {$track - 0.13}] $x2 [expr {$track + 0.13}] [dict get $index AB]
            dict set ports AB [expr {($x1 + $x2) / 2.0}]
        } else {
            net_label $net metal2 $x1 [expr {$track - 0.13}] $x2 [expr {$track + 0.13}]
        }
    }

    # path inputs and outputs
    foreach stage $placed {
        set input  [dict get $stage input]
        set output [dict get $stage output]
        if {$input in {TRIG D1 D2}} {
            set a [dict get $stage a]
            pin $input metal1 [expr {$a - 0.16}] $bottom [expr {$a + 0.16}] $top \
                [dict get $index $input]
            dict set ports $input $a
        }
        if {$output in {FFE FRE SFE}} {
            set y [dict get $stage y]
            pin $output metal2 [expr {$y - 0.13}] $bottom [expr {$y + 0.13}] $top \
                [dict get $index $output]
            dict set ports $output $y
        }
    }

    # wells and rails
    well $frame 0 $right
    rails $frame 0 $right
    rail_pins $frame 0 $right [dict get $index VDD] [dict get $index VSS]
    finish $name $gds
    return [dict create width $right ports $ports]
}
