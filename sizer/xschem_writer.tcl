# ----------------------------------------------------------------------------
# xschem_writer.tcl  xschem schematics and symbols from the device table
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] devtable.tcl]

namespace eval xschem_writer {
    variable generator  sizer/xschem_writer.tcl
    variable version    {xschem version=3.4.7 file_version=1.2}

    # Kit symbols, each with its pins at rotation 0 and the end of each label
    # stub, then its instance properties with the device values filled in.
    # rhigh has no body pin, so its body net goes in as a property.
    variable kit_symbols {
        sky130_fd_pr/nfet_01v8.sym {
            pins        {D {20 -30 20 -50}  G {-20 0 -20 0}  S {20 30 20 50}    B {20 0 80 0}}
            properties  {name=$name  W=$width  L=$length  nf=$fingers  mult=1
                         model=$model  spiceprefix=X}
        }
        sky130_fd_pr/pfet_01v8.sym {
            pins        {D {20 30 20 50}    G {-20 0 -20 0}  S {20 -30 20 -50}  B {20 0 80 0}}
            properties  {name=$name  W=$width  L=$length  nf=$fingers  mult=1
                         model=$model  spiceprefix=X}
        }
        sky130_fd_pr/res_high_po_0p35.sym {
            pins        {P {0 -30 0 -50}    M {0 30 0 50}    B {-20 0 -20 0}}
            properties  {name=$name  W=$width  L=$length  mult=1
                         model=$model  spiceprefix=X}
        }
        sky130_fd_pr/nfet_01v8_lvt.sym {
            pins        {D {20 -30 20 -50}  G {-20 0 -20 0}  S {20 30 20 50}    B {20 0 80 0}}
            properties  {name=$name  W=$width  L=$length  nf=$fingers  mult=1
                         model=$model  spiceprefix=X}
        }
        sky130_fd_pr/pfet_01v8_lvt.sym {
            pins        {D {20 30 20 50}    G {-20 0 -20 0}  S {20 -30 20 -50}  B {20 0 80 0}}
            properties  {name=$name  W=$width  L=$length  nf=$fingers  mult=1
                         model=$model  spiceprefix=X}
        }
        sky130_fd_pr/res_xhigh_po_0p35.sym {
            pins        {P {0 -30 0 -50}    M {0 30 0 50}    B {-20 0 -20 0}}
            properties  {name=$name  W=$width  L=$length  mult=1
                         model=$model  spiceprefix=X}
        }
        sky130_fd_pr/cap_mim_m3_1.sym {
            pins        {c0 {0 -30 0 -50}   c1 {0 30 0 50}}
            properties  {name=$name  W=$width  L=$length  MF=1
                         model=$model  spiceprefix=X}
        }
        sg13g2_pr/sg13_lv_nmos.sym {
            pins        {D {20 -30 20 -50}  G {-20 0 -20 0}  S {20 30 20 50}    B {20 0 80 0}}
            properties  {name=$name  w=${width}u  l=${length}u  ng=$fingers  m=1
                         model=$model  spiceprefix=X}
        }
        sg13g2_pr/sg13_lv_pmos.sym {
            pins        {D {20 30 20 50}    G {-20 0 -20 0}  S {20 -30 20 -50}  B {20 0 80 0}}
            properties  {name=$name  w=${width}u  l=${length}u  ng=$fingers  m=1
                         model=$model  spiceprefix=X}
        }
        sg13g2_pr/rhigh.sym {
            pins        {P {0 -30 0 -50}    M {0 30 0 50}}
            properties  {name=$name  w=${width}u  l=${length}u  b=0  m=1
                         model=$model  body=$bulk  spiceprefix=X}
        }
        sg13g2_pr/cap_cmim.sym {
            pins        {c0 {0 -30 0 -50}   c1 {0 30 0 50}}
            properties  {name=$name  w=${width}u  l=${length}u  m=1
                         model=$model  spiceprefix=X}
        }
    }

    # pin directions, with the exceptions of the chains kind, which drives
    # the edges that the output stage takes in
    variable directions {
        A      in     B      in     FFE    in     FRE    in     SFE    in
        Y      out    OUT    out    VDD    inout  VSS    inout
        TRIG   in     D1     in     D2     in     AB     out
        IN     in     VTUNE  in     VX     inout  NB     inout  PB     inout
        V0     inout
    }
    variable kind_directions {
        chains {FFE out  FRE out  SFE out}
    }

    # Symbol side of the inout pins other than the rails. The bias nets leave
    # the bias cell on its right and enter a delay cell on its left.
    variable inout_sides {
        bias       right
        delaycell  left
    }

    variable pin_symbols {
        in     devices/ipin.sym
        out    devices/opin.sym
        inout  devices/iopin.sym
    }

    # file being written
    variable lines   {}
    variable labels  0
    variable kit     {}
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

proc xschem_writer::coordinate {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return $value
}

proc xschem_writer::emit {args} {
    variable lines
    lappend lines [join $args]
}

# The note opens the v record rather than the file: xschem skips a line ahead
# of the record with a warning and then reads the file as version 1.0.
proc xschem_writer::begin {table_name} {
    variable generator
    variable version
    variable lines   {}
    variable labels  0
    emit "v {* generated by $generator from $table_name, do not edit"
    emit $version
    emit "}"
    emit "G {}"
}

proc xschem_writer::finish {} {
    variable lines
    return "[join $lines \n]\n"
}

proc xschem_writer::instance {symbol x y flip properties} {
    emit "C {$symbol}" [coordinate $x] [coordinate $y] 0 $flip "{$properties}"
}

proc xschem_writer::line {x1 y1 x2 y2} {
    emit "L 4" [coordinate $x1] [coordinate $y1] [coordinate $x2] [coordinate $y2] "{}"
}

proc xschem_writer::text {string x y size flip {properties {}}} {
    emit "T {$string}" [coordinate $x] [coordinate $y] 0 $flip $size $size "{$properties}"
}

proc xschem_writer::box {x y properties} {
    emit "B 5" [coordinate [expr {$x - 2.5}]] [coordinate [expr {$y - 2.5}]] \
        [coordinate [expr {$x + 2.5}]] [coordinate [expr {$y + 2.5}]] "{$properties}"
}

proc xschem_writer::wire {x1 y1 x2 y2 net} {
    emit N [coordinate $x1] [coordinate $y1] [coordinate $x2] [coordinate $y2] "{lab=$net}"
}

proc xschem_writer::label {x y pin net} {
    variable labels
    lassign $pin dx dy ex ey
    if {$ex != $dx || $ey != $dy} {
        wire [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x + $ex}] [expr {$y + $ey}] $net
    }
    instance devices/lab_pin.sym [expr {$x + $ex}] [expr {$y + $ey}] \
        [expr {$ex < 0 ? 0 : 1}] "name=l[incr labels] lab=$net"
}

# ----------------------------------------------------------------------------
# Cell symbols
# ----------------------------------------------------------------------------

proc xschem_writer::direction {kind port} {
    variable directions
    variable kind_directions
    if {[dict exists $kind_directions $kind $port]} {
        return [dict get $kind_directions $kind $port]
    }
    return [dict get $directions $port]
}

proc xschem_writer::side {kind port} {
    variable inout_sides
    switch -- [direction $kind $port] {
        in    { return left }
        out   { return right }
    }
    switch -- $port {
        VDD   { return top }
        VSS   { return bottom }
    }
    return [dict get $inout_sides $kind]
}

# Returns the body half-height and the pins as {name direction x y} in port
# order: inputs left, outputs right, the bias nets on their kind's side, VDD
# on top and VSS at the bottom.
proc xschem_writer::symbol_pins {kind} {
    set ports [devtable::ports $kind]
    set sides {left {} right {} top {} bottom {}}
    foreach port $ports {
        dict lappend sides [side $kind $port] $port
    }
    set left  [llength [dict get $sides left]]
    set right [llength [dict get $sides right]]
    set half  [expr {10 * max($left, $right) + 10}]

    set pins {}
    foreach port $ports {
        set side [side $kind $port]
        switch -- $side {
            top {
                set x 0
                set y [expr {-$half - 20}]
            }
            bottom {
                set x 0
                set y [expr {$half + 20}]
            }
            default {
                set row [dict get $sides $side]
                set x [expr {$side eq "left" ? -60 : 60}]
                set y [expr {20 * [lsearch $row $port] - 10 * ([llength $row] - 1)}]
            }
        }
        lappend pins [list $port [direction $kind $port] $x $y]
    }
    return [list $half $pins]
}

proc xschem_writer::symbol {table_name kind} {
    begin $table_name
    emit "K {type=subcircuit"
    emit {format="@name @pinlist @symname"}
    emit {template="name=x1"}
    emit "}"
    emit "V {}"
    emit "S {}"
    emit "E {}"
    lassign [symbol_pins $kind] half pins

    # body
    line -40 -$half  40 -$half
    line  40 -$half  40  $half
    line  40  $half -40  $half
    line -40  $half -40 -$half

    # pins, in port order, which is the order of @pinlist
    foreach pin $pins {
        lassign $pin name direction x y
        if {$x < 0} {
            line $x $y -40 $y
            text $name -35 $y 0.2 0 {vcenter=true}
        } elseif {$x > 0} {
            line 40 $y $x $y
            text $name 35 $y 0.2 1 {vcenter=true}
        } elseif {$y < 0} {
            line 0 $y 0 -$half
            text $name 0 [expr {5 - $half}] 0.2 0 {hcenter=true}
        } else {
            line 0 $y 0 $half
            text $name 0 [expr {$half - 15}] 0.2 0 {hcenter=true}
        }
        box $x $y "name=$name dir=$direction"
    }

    # names
    text @symname 0 [expr {$half + 25}] 0.25 0 {hcenter=true}
    text @name 0 [expr {-$half - 45}] 0.25 0 {hcenter=true}
    return [finish]
}

# ----------------------------------------------------------------------------
# Cell schematics
# ----------------------------------------------------------------------------

# kit device by role
proc xschem_writer::device {role name x y width fingers length nets} {
    variable kit
    variable kit_symbols
    set symbol [dict get $kit ${role}_symbol]
    if {![dict exists $kit_symbols $symbol]} {
        error "the writer does not know the symbol $symbol of kit [dict get $kit name]"
    }
    set model [dict get $kit ${role}_model]
    set bulk  {}
    if {[dict exists $nets B]} {
        set bulk [dict get $nets B]
    }

    set properties {}
    foreach template [dict get $kit_symbols $symbol properties] {
        lappend properties [subst -nocommands -nobackslashes $template]
    }
    instance $symbol $x $y 0 [join [concat $properties {{}}] \n]
    dict for {terminal pin} [dict get $kit_symbols $symbol pins] {
        label $x $y $pin [dict get $nets $terminal]
    }
}

proc xschem_writer::resistor {name x y length nets {role divider}} {
    variable kit
    device $role $name $x $y [dict get $kit ${role}_width] 1 $length $nets
}

# A resistor leg of count segments in series from one net to another, the
# inner nodes named after the leg. One segment keeps the leg's own name.
proc xschem_writer::resistor_leg {name x y length count from to {role divider}} {
    set net $from
    for {set k 1} {$k <= $count} {incr k} {
        set next [expr {$k == $count ? $to : "[string tolower $name]_$k"}]
        set instance [expr {$count == 1 ? $name : "$name$k"}]
        resistor $instance [expr {$x + 120 * ($k - 1)}] $y $length [list P $net M $next B VSS] $role
        set net $next
    }
}

# Square MIM, whose top plate is c0 in both kits.
proc xschem_writer::capacitor {name x y side top bottom} {
    device mim $name $x $y $side 1 $side [list c0 $top c1 $bottom]
}

proc xschem_writer::subcell {table child name x y nets} {
    instance $child.sym $x $y 0 "name=$name"
    lassign [symbol_pins [dict get $table cells $child kind]] half pins
    foreach pin $pins {
        lassign $pin port direction dx dy
        label $x $y [list $dx $dy $dx $dy] [dict get $nets $port]
    }
}

proc xschem_writer::schematic {table table_name name} {
    variable kit [dict get $table kit]
    variable pin_symbols
    set cell [dict get $table cells $name]
    set kind [dict get $cell kind]
    dict with cell {}

    begin $table_name
    emit "K {}"
    emit "V {}"
    emit "S {}"
    emit "E {}"

    # cell pins
    set row 0
    foreach port [devtable::ports $kind] {
        set symbol [dict get $pin_symbols [direction $kind $port]]
        instance $symbol -300 [expr {40 * $row - 100}] 0 "name=p[incr row] lab=$port"
    }

    # devices
    switch -- $kind {
        inv {
            device pfet MP  0 -100  $wp $nfp $l {D Y  G A  S VDD  B VDD}
            device nfet MN  0  100  $wn $nfn $l {D Y  G A  S VSS  B VSS}
        }
        nand2 {
            device pfet MPA    0 -120  $wp $nfp $l {D Y   G A  S VDD  B VDD}
            device pfet MPB  240 -120  $wp $nfp $l {D Y   G B  S VDD  B VDD}
            device nfet MNA    0   60  $wn $nfn $l {D Y   G A  S n1   B VSS}
            device nfet MNB    0  220  $wn $nfn $l {D n1  G B  S VSS  B VSS}
        }
        nor2 {
            device pfet MPA    0 -220  $wp $nfp $l {D p1  G A  S VDD  B VDD}
            device pfet MPB    0  -60  $wp $nfp $l {D Y   G B  S p1   B VDD}
            device nfet MNA    0  100  $wn $nfn $l {D Y   G A  S VSS  B VSS}
            device nfet MNB  240  100  $wn $nfn $l {D Y   G B  S VSS  B VSS}
        }
        outstage {
            set rails {VDD VDD  VSS VSS}
            subcell $table $nor   xnor     0 -160  [list A FFE       B FRE  Y nor_out   {*}$rails]
            subcell $table $invp  xinvp  320 -160  [list A nor_out          Y gate_p    {*}$rails]
            device pfet MDP  600 -160  $wdp $nfdp $l {D OUT  G gate_p  S VDD  B VDD}
            subcell $table $nand  xnand    0  160  [list A FRE       B SFE  Y nand_out  {*}$rails]
            subcell $table $invn  xinvn  320  160  [list A nand_out         Y gate_n    {*}$rails]
            device nfet MDN  600  160  $wdn $nfdn $l {D OUT  G gate_n  S VSS  B VSS}
            resistor_leg RTOP  840 -100  $rl $nrl VDD OUT
            resistor_leg RBOT  840  100  $rl $nrl OUT VSS
        }
        chains {
            set rails {VDD VDD  VSS VSS}
            set row -1
            set previous {}
            foreach stage [devtable::stages $cell] {
                lassign $stage path instance child from to
                if {$path ne $previous} {
                    incr row
                    set column 0
                    set previous $path
                }
                subcell $table $child $instance [expr {200 * $column}] [expr {240 * $row}] \
                    [list A $from  Y $to  {*}$rails]
                incr column
            }
        }
        bias {
            # reference
            resistor_leg RB    0 -320  $resistor_l $resistor_segments  VDD NB reference
            device nfet      MB      0 -120  $reference_w $reference_nf $reference_l  {D NB  G NB  S VSS  B VSS}

            # mirrors and pedestal
            device nfet      MBP   240 -120  $reference_w $reference_nf $reference_l  {D PB  G NB  S VSS  B VSS}
            device pfet_lvt  MPB   480 -120  $source_w    $source_nf    $source_l     {D PB  G PB  S VDD  B VDD}
            device pfet_lvt  MPV   720 -120  $source_w    $source_nf    $source_l     {D V0  G PB  S VDD  B VDD}
            device nfet      MV    960 -120  $pedestal_w  $pedestal_nf  $pedestal_l   {D V0  G V0  S VSS  B VSS}

            # tuning divider
            resistor_leg RDB   0   80  $divider_l $bottom_segments VTUNE VX reference
            resistor_leg RDT   0  240  $divider_l $top_segments    VX VDD reference
            capacitor    CT    0  400  $tap_side  VX VSS
        }
        delaycell {
            # input inverter, ramp and restore
            device pfet      MPI     0 -320  $input_pfet_w  1         $input_l    {D inb    G IN     S VDD   B VDD}
            device pfet_lvt  MR    240 -320  $source_w      $source_nf $source_l  {D src    G PB     S VDD   B VDD}
            device pfet_lvt  MS    480 -320  $switch_w      1         $switch_l   {D ramp   G inb    S src   B VDD}
            device pfet_lvt  MO    720 -320  $restore_w     1         $restore_l  {D OUT    G drain  S VDD   B VDD}
            device nfet      MNI     0 -120  $input_nfet_w  1         $input_l    {D inb    G IN     S VSS   B VSS}
            device nfet_lvt  MZ    240 -120  $reset_w       1         $reset_l    {D ramp   G inb    S V0    B VSS}
            device nfet      MK    480 -120  $sink_w        1         $sink_l     {D OUT    G NB     S VSS   B VSS}
            capacitor    CR    0   80  $ramp_side  ramp VSS

            # comparator pair and load
            device nfet_lvt  M1      0  280  $pair_w  $pair_nf $pair_l  {D drain  G ramp   S tail  B VSS}
            device nfet_lvt  M2    240  280  $pair_w  $pair_nf $pair_l  {D VDD    G VX     S tail  B VSS}
            device nfet      MT    480  280  $tail_w  $tail_nf $tail_l  {D tail   G NB     S VSS   B VSS}
            resistor_leg RL    0  480  $load_l $load_segments  VDD drain
        }
        generator {
            # Cell 2 starts from the restored output of cell 1, ahead of the
            # FRE chain, so that no fixed delay is left inside the lobes.
            set rails {VDD VDD  VSS VSS}
            set tuning {VX VX  NB NB  PB PB  V0 V0}
            subcell $table $chains   xchains     0    0  [list TRIG TRIG  D1 D1  D2 D2  AB AB \
                                                             FFE FFE  FRE FRE  SFE SFE  {*}$rails]
            subcell $table $bias     xbias       0  320  [list VTUNE VTUNE  {*}$tuning  {*}$rails]
            subcell $table $delay1   xdelay1   320  320  [list IN AB   OUT D1  {*}$tuning  {*}$rails]
            subcell $table $delay2   xdelay2   640  320  [list IN D1   OUT D2  {*}$tuning  {*}$rails]
            subcell $table $outstage xoutstage 320    0  [list FFE FFE  FRE FRE  SFE SFE  OUT OUT  {*}$rails]
        }
    }
    return [finish]
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc xschem_writer::store {path text} {
    if {[file isdirectory $path]} {
        error "cannot write $path: it is a directory"
    }
    set partial $path.[pid].partial
    if {[catch {
        set handle [open $partial w]
        fconfigure $handle -translation lf -encoding utf-8
        puts -nonewline $handle $text
        close $handle
        unset handle
        file rename -force $partial $path
    } problem options]} {
        if {[info exists handle]} {
            catch {close $handle}
        }
        catch {file delete -force $partial}
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set problem [lindex $code 2]
        }
        error "cannot write $path: $problem"
    }
}

proc xschem_writer::write_all {table_path outdir} {
    set table [devtable::read $table_path]
    set table_name [file tail $table_path]
    file mkdir $outdir
    foreach name [dict get $table order] {
        set kind [dict get $table cells $name kind]
        store [file join $outdir $name.sym] [symbol $table_name $kind]
        store [file join $outdir $name.sch] [schematic $table $table_name $name]
    }
    return [llength [dict get $table order]]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh sizer/xschem_writer.tcl TABLE OUTDIR"
        exit 1
    }
    lassign $argv table_path outdir
    if {[catch {xschem_writer::write_all $table_path $outdir} result]} {
        puts stderr "xschem_writer: [lindex [split $result \n] 0]"
        exit 1
    }
    puts "xschem_writer: $result cells in $outdir"
}
