# ----------------------------------------------------------------------------
# char_methods.test  characterisation tables against a second method
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval methods {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable vdd   1.8
    variable half  0.9
    variable figures {}

    # SKY130 junction terms read from the model card with showmod
    variable card {cjd mjd pbd cjswd mjswd pbswd cjswgd mjswgd pbswgd cgdo}

    # trigger-edge figures of the architecture, section 4.2 (tt, Wn 1 um,
    # Wp 2 um): delay on the rising and the falling edge, and output fall time
    variable noted {rising 200e-12 falling 397e-12 fall 621e-12}
}

source [file join $methods::root char tables.tcl]

# ----------------------------------------------------------------------------
# Second-method deck, SKY130 at tt
# ----------------------------------------------------------------------------

# Instance line written out by hand, with the junctions of the kit's symbols.
proc methods::device {name drain gate source body model width length} {
    set area      [expr {$width * 0.29}]
    set perimeter [expr {2.0 * ($width + 0.29)}]
    return "X$name $drain $gate $source $body sky130_fd_pr__$model w=$width l=$length\
            nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc methods::inverter {name input output} {
    list [device ${name}n $output $input 0 0 nfet_01v8 1 0.15] \
         [device ${name}p $output $input vdd vdd pfet_01v8 2 0.15]
}

proc methods::deck {} {
    variable vdd
    variable half
    variable card
    set lines [list "* second methods for the characterisation tables, sky130 tt" \
        ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt" \
        ".temp 27" "Vdd vdd 0 $vdd"]
    set control {}

    # small-signal gate capacitance along each half swing
    set cases {
        cgr_n nfet_01v8 1 vdd 0   0
        cgf_n nfet_01v8 1 0   0   0.9
        cgr_p pfet_01v8 2 vdd vdd 0
        cgf_p pfet_01v8 2 0   vdd 0.9
    }
    foreach {name model width drain rail start} $cases {
        for {set k 0} {$k < 12} {incr k} {
            set bias [expr {$start + ($k + 0.5) * $half / 12.0}]
            lappend lines "V${name}_$k g${name}_$k 0 dc $bias ac 1" \
                [device ${name}_$k $drain g${name}_$k $rail $rail $model $width 0.15]
            lappend control "let ${name}_$k = -imag(i(v${name}_$k))/(2*pi*1e6)" \
                "print ${name}_$k"
        }
    }

    # drain with its gate off, for the model card
    lappend lines "Vcard card 0 0" [device card card 0 0 0 nfet_01v8 1 0.15]

    # saturation current from the slope of a discharge
    lappend lines [device dis_n dn vdd 0 0 nfet_01v8 1 0.15] "Cdis_n dn 0 1p" \
        [device dis_p dp 0 vdd vdd pfet_01v8 2 0.15] "Cdis_p dp 0 1p" \
        ".ic v(dn)=$vdd v(dp)=0"

    # inverter with its output on its input rests at its threshold
    lappend lines {*}[inverter self vm vm]

    # pair devices diode connected and fed 5 uA/um
    lappend lines "Ipair_n vdd pair_n 20u" \
        [device pair_n pair_n pair_n 0 0 nfet_01v8_lvt 4 0.5] \
        "Ipair_p pair_p 0 20u" \
        [device pair_p pair_p pair_p vdd vdd pfet_01v8 4 0.5]

    # unit stage on the 5 ns trigger edge into four copies of itself
    lappend lines "Vtrig trig 0 pwl(0 0 1n 0 6n $vdd 30n $vdd 35n 0)" \
        {*}[inverter stage trig st]
    foreach copy {1 2 3 4} {
        lappend lines {*}[inverter load$copy st sl]
    }

    lappend lines "" ".control" "op" \
        "let vm = v(vm)" "let vgs_n = v(pair_n)" "let vgs_p = $vdd - v(pair_p)" \
        "print vm vgs_n vgs_p" \
        "echo card_begin" "showmod m.xcard.msky130_fd_pr__nfet_01v8 : $card" "echo card_end" \
        "ac lin 1 1meg 1meg" {*}$control \
        "tran 10p 40n uic" \
        "meas tran dis_n trig v(dn) val=[expr {$vdd - 0.01}] fall=1 targ v(dn) val=[expr {$vdd - 0.06}] fall=1" \
        "meas tran dis_p trig v(dp) val=0.01 rise=1 targ v(dp) val=0.06 rise=1" \
        "meas tran rising trig v(trig) val=$half rise=1 targ v(st) val=$half fall=1" \
        "meas tran falling trig v(trig) val=$half fall=1 targ v(st) val=$half rise=1" \
        "meas tran fall trig v(st) val=[expr {0.9 * $vdd}] fall=1 targ v(st) val=[expr {0.1 * $vdd}] fall=1" \
        ".endc" ".end"
    return [join $lines \n]\n
}

# Runs the deck once and keeps every figure it printed, the model card's
# terms included.
proc methods::figures {} {
    variable figures
    variable card
    if {$figures ne ""} {
        return $figures
    }
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base char_methods.[pid]]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder methods.sp] w]
    puts -nonewline $handle [deck]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ngbehavior=hsa"
    close $handle

    set here [pwd]
    cd $folder
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b methods.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed on the second-method deck: [string range $output end-600 end]"
    }

    set values [dict create]
    set in_card 0
    foreach line [split $output \n] {
        if {[regexp {^\s*Error} $line]} {
            error "ngspice reported: $line"
        }
        if {[string trim $line] eq "card_begin"} {
            set in_card 1
        } elseif {[string trim $line] eq "card_end"} {
            set in_card 0
        } elseif {$in_card && [regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> key value]
                && $key in $card} {
            dict set values $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)} $line -> key value]} {
            dict set values $key $value
        }
    }
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "ngspice printed $key as '$value'"
        }
    }
    set figures $values
    return $figures
}

proc methods::figure {name} {
    set values [figures]
    if {![dict exists $values $name]} {
        error "the second-method deck printed no $name"
    }
    return [dict get $values $name]
}

# One figure of a committed table, found by its key columns.
proc methods::committed {kit table column args} {
    variable root
    set contents [table::read [file join $root char $kit $table.tab]]
    set found [table::select $contents {*}$args]
    if {[llength $found] != 1} {
        error "$kit/$table.tab has [llength $found] rows for '$args'"
    }
    return [table::field $contents [lindex $found 0] $column]
}

proc methods::within {measured reference tolerance} {
    set error [expr {abs($measured - $reference) / abs($reference)}]
    if {$error <= $tolerance} {
        return ok
    }
    return [format "%.4g against %.4g is %.1f %% off" $measured $reference [expr {100 * $error}]]
}

# Charge of a junction from zero bias to v, from its zero-bias capacitance,
# grading and built-in potential.
proc methods::junction {capacitance grading potential v} {
    expr {$capacitance * $potential / (1.0 - $grading)
          * ((1.0 + $v / $potential) ** (1.0 - $grading) - 1.0)}
}

# Drain charge of the nfet of width 1 um from drain voltage a to b, gate at 0.
proc methods::card_charge {from to} {
    set width     1e-6
    set area      [expr {0.29 * $width * 1e-6}]
    set perimeter [expr {2.0 * (1e-6 + 0.29e-6)}]
    set charge 0.0
    # bottom, sidewall away from the gate, and sidewall along the gate
    foreach {c m p} [list \
            [expr {[figure cjd] * $area}]                   [figure mjd]    [figure pbd] \
            [expr {[figure cjswd] * ($perimeter - $width)}] [figure mjswd]  [figure pbswd] \
            [expr {[figure cjswgd] * $width}]               [figure mjswgd] [figure pbswgd]] {
        set charge [expr {$charge + [junction $c $m $p $to] - [junction $c $m $p $from]}]
    }
    set overlap [expr {[figure cgdo] * $width * ($to - $from)}]
    return [expr {abs($charge + $overlap)}]
}

# ----------------------------------------------------------------------------
# Resistance against a hand figure from the saturation current
# ----------------------------------------------------------------------------

# A constant current Isat removes C VDD/2 in C VDD/(2 Isat), so Reff is near
# VDD/(2 Isat). Every row of both kits must lie within 30 % of it.
test reff-hand-1 {Reff of every device and corner near VDD/(2 Isat)} {
    set off {}
    foreach {kit vdd} {sky130 1.8 ihp-sg13g2 1.2} {
        set table [table::read [file join $methods::root char $kit main.tab]]
        foreach row [dict get $table rows] {
            set reff [table::field $table $row reff_ohm_um]
            set isat [table::field $table $row isat_ua_um]
            set hand [expr {$vdd / (2.0 * $isat * 1e-6)}]
            set result [methods::within $reff $hand 0.30]
            if {$result ne "ok"} {
                lappend off "$kit [lrange $row 0 1]: $result"
            }
        }
    }
    set off
} {}

# ----------------------------------------------------------------------------
# Gate charge against small-signal capacitance
# ----------------------------------------------------------------------------

foreach {name model column width} {
    cgr_n nfet cg_rise_ff_um 1
    cgf_n nfet cg_fall_ff_um 1
    cgr_p pfet cg_rise_ff_um 2
    cgf_p pfet cg_fall_ff_um 2
} {
    test cg-ac-$name "$column of the $model by charge against the mean AC capacitance" {
        set sum 0.0
        for {set k 0} {$k < 12} {incr k} {
            set sum [expr {$sum + [methods::figure ${name}_$k]}]
        }
        set ac [expr {$sum / 12.0 / $width * 1e15}]
        methods::within [methods::committed sky130 main $column \
            device sky130_fd_pr__${model}_01v8 corner tt w_um $width] $ac 0.05
    } ok
}

# ----------------------------------------------------------------------------
# Drain charge against the model card's junction terms
# ----------------------------------------------------------------------------

test cd-card-1 {cd_rise of the nfet against the junction and overlap terms} {
    set hand [expr {[methods::card_charge 0 0.9] / 0.9 / 1.0 * 1e15}]
    methods::within [methods::committed sky130 main cd_rise_ff_um \
        device sky130_fd_pr__nfet_01v8 corner tt w_um 1] $hand 0.10
} ok

test cd-card-2 {cd_fall of the nfet against the junction and overlap terms} {
    set hand [expr {[methods::card_charge 0.9 1.8] / 0.9 / 1.0 * 1e15}]
    methods::within [methods::committed sky130 main cd_fall_ff_um \
        device sky130_fd_pr__nfet_01v8 corner tt w_um 1] $hand 0.10
} ok

# ----------------------------------------------------------------------------
# Saturation current against a discharge
# ----------------------------------------------------------------------------

test isat-tran-1 {nfet current from the slope of a 1 pF discharge} {
    set current [expr {1e-12 * 0.05 / [methods::figure dis_n] / 1.0 * 1e6}]
    methods::within [methods::committed sky130 main isat_ua_um \
        device sky130_fd_pr__nfet_01v8 corner tt w_um 1] $current 0.03
} ok

test isat-tran-2 {pfet current from the slope of a 1 pF charge} {
    set current [expr {1e-12 * 0.05 / [methods::figure dis_p] / 2.0 * 1e6}]
    methods::within [methods::committed sky130 main isat_ua_um \
        device sky130_fd_pr__pfet_01v8 corner tt w_um 2] $current 0.03
} ok

# ----------------------------------------------------------------------------
# Threshold and pair voltage against operating points
# ----------------------------------------------------------------------------

test threshold-op-1 {threshold of ratio 2 against a self-biased inverter} {
    methods::within [methods::committed sky130 threshold vm_v ratio 2] \
        [methods::figure vm] 0.01
} ok

test pair-op-1 {nfet_01v8_lvt gate-source voltage against a diode fed 5 uA/um} {
    methods::within [methods::committed sky130 pair vgs_v \
        device sky130_fd_pr__nfet_01v8_lvt corner tt l_um 0.5 vsb_v 0 j_ua_um 5] \
        [methods::figure vgs_n] 0.03
} ok

test pair-op-2 {pfet_01v8 gate-source voltage against a diode fed 5 uA/um} {
    methods::within [methods::committed sky130 pair vgs_v \
        device sky130_fd_pr__pfet_01v8 corner tt l_um 0.5 vsb_v 0 j_ua_um 5] \
        [methods::figure vgs_p] 0.03
} ok

# ----------------------------------------------------------------------------
# Transition table against the trigger edge
# ----------------------------------------------------------------------------

# The 5 ns trigger ramp has a 10 % to 90 % time of 4 ns, which lies between
# two rows of the table.
proc methods::from_table {edge column} {
    variable root
    set table [table::read [file join $root char sky130 transition.tab]]
    set xs {}
    set ys {}
    foreach row [table::select $table ratio 2 fanout 4 out_edge $edge] {
        lappend xs [table::field $table $row tin_ps]
        lappend ys [table::field $table $row $column]
    }
    return [expr {[table::interpolate $xs $ys 4000] * 1e-12}]
}

test transition-direct-1 {delay on the rising trigger against the table} {
    methods::within [methods::from_table fall delay_ps] [methods::figure rising] 0.05
} ok

test transition-direct-2 {delay on the falling trigger against the table} {
    methods::within [methods::from_table rise delay_ps] [methods::figure falling] 0.05
} ok

test transition-direct-3 {output fall time on the rising trigger against the table} {
    methods::within [methods::from_table fall tout_ps] [methods::figure fall] 0.05
} ok

test transition-noted-1 {the direct run against the figures of the architecture} {
    set off {}
    foreach {name value} $methods::noted {
        set result [methods::within [methods::figure $name] $value 0.15]
        if {$result ne "ok"} {
            lappend off "$name: $result"
        }
    }
    set off
} {}

cleanupTests
