# ----------------------------------------------------------------------------
# devtable.tcl  device table reader and checker
# ----------------------------------------------------------------------------

namespace eval devtable {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # keys of each cell kind, and what each key holds
    variable kinds {
        inv       {wn width nfn count wp width nfp count l length}
        nand2     {wn width nfn count wp width nfp count l length}
        nor2      {wn width nfn count wp width nfp count l length}
        outstage  {nor cell:nor2 nand cell:nand2 invp cell:inv invn cell:inv
                   wdp width nfdp count wdn width nfdn count l length
                   rl rlength nrl count}
        chains    {taper cells:inv ffe cells:inv fre cells:inv sfe cells:inv}
        bias      {reference_w width      reference_nf count     reference_l length
                   source_w width         source_nf count        source_l plength
                   pedestal_w width       pedestal_nf count      pedestal_l length
                   resistor_l xlength     resistor_segments count
                   divider_l xlength      top_segments count     bottom_segments count
                   tap_side side}
        delaycell {input_nfet_w finger    input_pfet_w finger    input_l length
                   source_w width         source_nf count        source_l plength
                   switch_w finger        switch_l plength
                   reset_w finger         reset_l length         ramp_side side
                   pair_w width           pair_nf count          pair_l length
                   tail_w width           tail_nf count          tail_l length
                   load_l rlength         load_segments count
                   restore_w finger       restore_l plength
                   sink_w finger          sink_l length}
        generator {chains cell:chains bias cell:bias delay1 cell:delaycell
                   delay2 cell:delaycell outstage cell:outstage}
    }

    # Least value of each key type that has one, as the kit key and the words
    # of the message. A finger is the width of a device of one finger, a
    # plength the length of a low-Vt pfet, an xlength that of a reference
    # resistor segment and a side that of a square MIM.
    variable minimums {
        finger   {wmin            {the kit minimum}}
        length   {lmin            {the kit minimum}}
        plength  {pfet_lvt_lmin   {the low-Vt pfet minimum}}
        rlength  {divider_lmin    {the resistor minimum}}
        xlength  {reference_lmin  {the reference resistor minimum}}
        side     {mim_min         {the MIM minimum}}
    }
}

# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

proc devtable::kits {} {
    variable root
    variable kit_folder
    if {![info exists kit_folder]} {
        set kit_folder [file join $root sizer kits]
    }
    set names {}
    foreach path [lsort [glob -nocomplain -directory $kit_folder *.tcl]] {
        lappend names [file rootname [file tail $path]]
    }
    return $names
}

proc devtable::kit {name} {
    variable kit_folder
    if {$name ni [kits]} {
        error "unknown kit '$name' (kits: [join [kits] {, }])"
    }
    return [source [file join $kit_folder $name.tcl]]
}

# ----------------------------------------------------------------------------
# Value checks
# ----------------------------------------------------------------------------

proc devtable::on_grid {value grid} {
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Plain decimals only, because Tcl would read 0x1 as hex and 012 as octal
# while ngspice and Magic read them otherwise.
proc devtable::number {where key text} {
    if {![regexp {^-?([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $text]} {
        error "$where: $key '$text' is not a number"
    }
    scan $text %f value
    return $value
}

proc devtable::check_value {where key type text kit} {
    variable minimums
    set grid [dict get $kit grid]
    switch -- $type {
        count {
            if {![regexp {^[1-9][0-9]*$} $text]} {
                error "$where: $key '$text' must be a whole number of at least 1"
            }
            return $text
        }
        width - finger - length - plength - rlength - xlength - side {
            set value [number $where $key $text]
            if {$value <= 0} {
                error "$where: $key $text must be positive"
            }
            if {![on_grid $value $grid]} {
                error "$where: $key $text is off the $grid um grid"
            }
            if {[dict exists $minimums $type]} {
                lassign [dict get $minimums $type] limit named
                set least [dict get $kit $limit]
                if {$value < $least - 1e-9} {
                    error "$where: $key $text is below $named $least um"
                }
            }
            return $text
        }
        cells:inv {
            if {[catch {llength $text} count] || $count < 1} {
                error "$where: $key '$text' is not a list of one or more cells"
            }
            foreach name $text {
                if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
                    error "$where: $key names '$name', which is not a plain lower-case name"
                }
            }
            return $text
        }
        default {
            return $text
        }
    }
}

# A finger must be on grid and no narrower than the kit allows.
proc devtable::check_fingers {where cell width_key count_key kit} {
    set width [dict get $cell $width_key]
    set count [dict get $cell $count_key]
    set finger [expr {$width / $count}]
    if {![on_grid $finger [dict get $kit grid]]} {
        error "$where: $width_key $width over $count_key $count gives an off-grid finger of $finger um"
    }
    if {$finger < [dict get $kit wmin] - 1e-9} {
        error "$where: finger width $finger um is below the kit minimum [dict get $kit wmin] um"
    }
}

# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

# Returns a dict: kit (the kit dict), cells (name -> dict with kind and keys),
# order (cell names as listed).
proc devtable::read {path} {
    if {![file exists $path]} {
        error "device table '$path' does not exist"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return [read_text $text $path]
}

# The same from text, with path naming it in messages.
proc devtable::read_text {text path} {
    variable kinds
    set kit {}
    set cells [dict create]
    set order {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            error "$where: cannot parse '$line'"
        }
        set words $line
        set head [lindex $words 0]

        # kit line
        if {$head eq "kit"} {
            if {$count != 2} {
                error "$where: a kit line holds exactly one kit name"
            }
            if {$kit ne ""} {
                error "$where: the kit is given twice"
            }
            if {[catch {kit [lindex $words 1]} kit]} {
                error "$where: $kit"
            }
            continue
        }
        if {$kit eq ""} {
            error "$where: the first entry must be the kit line"
        }
        if {![dict exists $kinds $head]} {
            error "$where: unknown cell kind '$head'"
        }
        if {$count % 2 != 0} {
            error "$where: '$line' does not pair every key with a value"
        }

        # cell line
        set name [lindex $words 1]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "$where: cell name '$name' is not a plain lower-case name"
        }
        if {[dict exists $cells $name]} {
            error "$where: cell '$name' is listed twice"
        }
        set spec [dict get $kinds $head]
        set cell [dict create kind $head]
        foreach {key text} [lrange $words 2 end] {
            if {![dict exists $spec $key]} {
                error "$where: kind $head has no key '$key'"
            }
            if {[dict exists $cell $key]} {
                error "$where: key '$key' is given twice"
            }
            dict set cell $key [check_value $where $key [dict get $spec $key] $text $kit]
        }
        foreach key [dict keys $spec] {
            if {![dict exists $cell $key]} {
                error "$where: cell '$name' lacks key '$key'"
            }
        }
        switch -- $head {
            inv - nand2 - nor2 {
                check_fingers $where $cell wn nfn $kit
                check_fingers $where $cell wp nfp $kit
            }
            outstage {
                check_fingers $where $cell wdp nfdp $kit
                check_fingers $where $cell wdn nfdn $kit
            }
            bias {
                check_fingers $where $cell reference_w reference_nf $kit
                check_fingers $where $cell source_w source_nf $kit
                check_fingers $where $cell pedestal_w pedestal_nf $kit
            }
            delaycell {
                check_fingers $where $cell source_w source_nf $kit
                check_fingers $where $cell pair_w pair_nf $kit
                check_fingers $where $cell tail_w tail_nf $kit
            }
        }
        dict set cell line $number
        dict set cells $name $cell
        lappend order $name
    }
    if {$kit eq ""} {
        error "$path: no kit line and no cells"
    }

    # references between cells
    foreach name $order {
        set cell [dict get $cells $name]
        set spec [dict get $kinds [dict get $cell kind]]
        dict for {key type} $spec {
            if {![regexp {^cells?:(.*)$} $type -> want]} {
                continue
            }
            foreach target [dict get $cell $key] {
                if {![dict exists $cells $target]} {
                    error "$path:[dict get $cell line]: $key names '$target', which the table does not list"
                }
                if {[dict get $cells $target kind] ne $want} {
                    error "$path:[dict get $cell line]: $key names '$target', which is not a $want"
                }
            }
        }
    }
    return [dict create kit $kit cells $cells order $order]
}

# Cells that a cell instantiates, in a fixed order.
proc devtable::children {table name} {
    set cell [dict get $table cells $name]
    switch -- [dict get $cell kind] {
        outstage {
            return [list [dict get $cell nor] [dict get $cell invp] \
                        [dict get $cell nand] [dict get $cell invn]]
        }
        chains {
            set stages {}
            foreach path {taper ffe fre sfe} {
                lappend stages {*}[dict get $cell $path]
            }
            return [lsort -unique $stages]
        }
        generator {
            return [lsort -unique [lmap key {chains bias delay1 delay2 outstage} {dict get $cell $key}]]
        }
        default {
            return {}
        }
    }
}

# Stages of a chains cell as path, instance, cell, input net and output
# net, from TRIG through the taper to AB and on to FFE, and from D1 to FRE
# and D2 to SFE. The last stage of each path drives the path's port.
proc devtable::stages {cell} {
    set stages {}
    foreach path {taper ffe fre sfe} from {TRIG AB D1 D2} to {AB FFE FRE SFE} {
        set names [dict get $cell $path]
        set count [llength $names]
        set net $from
        for {set k 1} {$k <= $count} {incr k} {
            set next [expr {$k == $count ? $to : "${path}_$k"}]
            lappend stages [list $path x$path$k [lindex $names $k-1] $net $next]
            set net $next
        }
    }
    return $stages
}

# Port order of each kind, shared by the schematic and layout writers.
proc devtable::ports {kind} {
    switch -- $kind {
        inv       { return {A Y VDD VSS} }
        nand2     -
        nor2      { return {A B Y VDD VSS} }
        outstage  { return {FFE FRE SFE OUT VDD VSS} }
        chains    { return {TRIG D1 D2 AB FFE FRE SFE VDD VSS} }
        bias      { return {VTUNE VX NB PB V0 VDD VSS} }
        delaycell { return {IN OUT VX NB PB V0 VDD VSS} }
        generator { return {TRIG VTUNE OUT VDD VSS} }
    }
    error "unknown cell kind '$kind'"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[llength $argv] != 2 || $command ni {check cells}} {
        puts stderr "usage: tclsh sizer/devtable.tcl check|cells TABLE"
        exit 2
    }
    if {[catch {devtable::read [lindex $argv 1]} table]} {
        puts stderr "devtable: $table"
        exit 1
    }
    if {$command eq "cells"} {
        puts [dict get $table order]
    } else {
        puts "[lindex $argv 1]: kit [dict get $table kit name], [llength [dict get $table order]] cells"
    }
}
