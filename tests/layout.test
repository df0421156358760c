# ----------------------------------------------------------------------------
# layout.test  tests of the layout generator's drawings and refusals
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval layout {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable cases    [file join $root tests cases]
    variable table    [file join $root sizer sky130.devices]
    variable build    [file join $root layout build.tcl]
    variable finger   {under the 0.80 um that its source and drain bars need}

    variable scratch  {}
    variable folders  0
    variable chains   {}
    variable sweep    {}
}

source [file join $layout::root sizer devtable.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Each run gets a fresh work folder, since Magic reads any .mag it finds
# there in place of the cell being drawn.
proc layout::folder {} {
    variable scratch
    variable folders
    if {$scratch eq ""} {
        set base /tmp
        if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
            set base $::env(TMPDIR)
        }
        set scratch [file normalize [file join $base layout.[pid]]]
        file delete -force $scratch
    }
    set path [file join $scratch [incr folders]]
    file mkdir $path
    return $path
}

proc layout::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc layout::magicrc {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# exit, refusal, cells, GDS files, empty ones
proc layout::draw {table {make_gds 1}} {
    variable root
    variable cases
    variable build

    # fresh folders
    set folder [folder]
    set work [file join $folder work]
    set gds  [file join $folder gds]
    file mkdir $work
    if {$make_gds} {
        file mkdir $gds
    }

    # run
    set command [list env TABLE=$table GDS=$gds \
                     magic -dnull -noconsole -rcfile [magicrc] $build]
    set here [pwd]
    cd $work
    try {
        set status [catch {
            exec {*}$command < /dev/null > [file join $folder stdout] 2> [file join $folder stderr]
        } message options]
    } finally {
        cd $here
    }
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set code [lindex $errorcode 2]
    }

    # outcome
    set refusal {}
    foreach line [split [slurp [file join $folder stderr]] \n] {
        if {[string match layout:* $line]} {
            set refusal [string map [list $cases/ {} $root/ {} $folder/ {}] $line]
            break
        }
    }
    set drawn {}
    foreach line [split [slurp [file join $folder stdout]] \n] {
        if {[regexp {^layout: drew (\S+)$} $line -> name]} {
            lappend drawn $name
        }
    }

    # GDS files
    set written [lsort [glob -nocomplain -tails -directory $gds *.gds]]
    set empty {}
    foreach name $written {
        if {[file size [file join $gds $name]] == 0} {
            lappend empty $name
        }
    }
    return [list $code $refusal $drawn $written $empty]
}

# glob per field
proc layout::match_fields {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pattern $expected value $actual {
        if {![string match $pattern $value]} {
            return 0
        }
    }
    return 1
}
customMatch layout_fields layout::match_fields

# The sample chains table is drawn once and its folder and outcome kept,
# since every chains test reads the same drawing.
proc layout::chains {} {
    variable chains
    variable cases
    variable folders
    variable scratch
    if {$chains eq ""} {
        set outcome [draw [file join $cases chains_sample.devices]]
        set chains [list [file join $scratch $folders] $outcome]
    }
    return $chains
}

# labels of a saved cell as name, layer and port index (empty for a plain label)
proc layout::labels {mag} {
    set labels {}
    set lines [split [slurp $mag] \n]
    foreach line $lines next [lrange $lines 1 end] {
        if {[lindex $line 0] ne "rlabel"} {
            continue
        }
        set index ""
        if {[lindex $next 0] eq "port"} {
            set index [lindex $next 1]
        }
        lappend labels [list [lindex $line end] [lindex $line 1] $index]
    }
    return $labels
}

# Extracts a cell from its GDS keeping the hierarchy and returns its ports
# and, sorted, each instance with its nets and cell.
proc layout::extract {gds cell} {
    set folder [folder]
    set handle [open [file join $folder extract.tcl] w]
    puts $handle [join [list "gds read $gds" "load $cell" "extract all" \
                            "ext2spice hierarchy on" "ext2spice format ngspice" \
                            "ext2spice -o $cell.spice" "quit -noprompt"] \n]
    close $handle

    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile [magicrc] extract.tcl < /dev/null > log 2>@1
    } finally {
        cd $here
    }

    set ports {}
    set instances {}
    set inside 0
    foreach line [split [slurp [file join $folder $cell.spice]] \n] {
        if {[lrange $line 0 1] eq [list .subckt $cell]} {
            set inside 1
            set ports [lrange $line 2 end]
        } elseif {$inside && [lindex $line 0] eq ".ends"} {
            break
        } elseif {$inside && [string match X* $line]} {
            lappend instances [list [string range [lindex $line 0] 1 end] {*}[lrange $line 1 end]]
        }
    }
    return [list $ports [lsort -index 0 $instances]]
}

# cells of a table that the generator draws, sorted
proc layout::drawn_cells {path} {
    set table [devtable::read $path]
    set cells {}
    foreach name [dict get $table order] {
        if {[dict get $table cells $name kind] ni {bias delaycell generator}} {
            lappend cells $name
        }
    }
    return [lsort $cells]
}

# The sweep table is drawn once and its folder and outcome kept, as for the
# chains sample.
proc layout::sweep {} {
    variable sweep
    variable cases
    variable folders
    variable scratch
    if {$sweep eq ""} {
        set outcome [draw [file join $cases layout_inverter_sweep.devices]]
        set sweep [list [file join $scratch $folders] $outcome]
    }
    return $sweep
}

# Netlist of a table's chains cell, which holds a subcircuit for each of its
# inverters, written as the Makefile writes it.
proc layout::schematic {table} {
    variable root
    set folder  [folder]
    set xschem  [file join $folder xschem]
    set netlist [file join $folder netlist]
    set tclsh   [info nameofexecutable]
    exec $tclsh [file join $root sizer xschem_writer.tcl] $table $xschem 2>@1
    exec $tclsh [file join $root sizer netlist.tcl] -kit sky130 $xschem $netlist pulsegen_chains 2>@1
    return [file join $netlist pulsegen_chains.spice]
}

# Cells that fail signoff's LVS, each with signoff's reason. signoff extract
# keeps a build folder where it is started, so it runs in a scratch folder.
proc layout::lvs {gds schematic cells} {
    variable root
    set folder [folder]
    set config [file join $folder lvs.toml]
    set handle [open $config w]
    puts $handle "include   = \"[file join $root signoff pulsegen.limits.toml]\""
    puts $handle {[library]}
    puts $handle "cells     = \[[join [lmap cell $cells {string cat \" $cell \"}] {, }]\]"
    puts $handle "layout    = \"[file join $gds {{cell}.gds}]\""
    puts $handle "schematic = \"$schematic\""
    close $handle

    set extracted [file join $folder extracted]
    set here [pwd]
    cd $folder
    try {
        catch {exec signoff extract $config {*}$cells --to $extracted 2>@1} output
    } finally {
        cd $here
    }

    # A cell with neither a netlist nor a reason means signoff did not run.
    set failures {}
    foreach cell $cells {
        if {[regexp -line "^FAIL\\s+$cell: (.*)\$" $output -> reason]} {
            dict set failures $cell $reason
        } elseif {![file isfile [file join $extracted $cell.spice]]} {
            error "signoff extract gave no outcome for $cell:\n$output"
        }
    }
    return $failures
}

# ----------------------------------------------------------------------------
# Committed table
# ----------------------------------------------------------------------------

# The committed table comes from the sizer, so its cells are read from it.
test layout-committed {the committed table draws every cell but the bias, the delay cells and the generator to a GDS file} -body {
    lassign [layout::draw $layout::table] code refusal drawn written empty
    list $code $refusal [lsort $drawn] $written $empty
} -result [list 0 {} [layout::drawn_cells $layout::table] \
               [lsort [lmap cell [layout::drawn_cells $layout::table] {string cat $cell .gds}]] {}]

# ----------------------------------------------------------------------------
# Finger limit
# ----------------------------------------------------------------------------

# These fingers all pass the table's 0.42 um kit minimum; only the layout
# generator's 0.8 um limit tells them apart.
test layout-narrow_finger {an nfet finger of 0.6 um is refused} -body {
    layout::draw [file join $layout::cases layout_narrow_finger.devices]
} -result [list 1 "layout: device mn has a finger of 0.6 um, $layout::finger" {} {} {}]

test layout-narrow_pfet_finger {pfet fingers of 0.6 um from a split width are refused} -body {
    layout::draw [file join $layout::cases layout_narrow_pfet_finger.devices]
} -result [list 1 "layout: device mp has a finger of 0.6 um, $layout::finger" {} {} {}]

test layout-minimum_finger {an nfet finger of exactly 0.8 um draws} -body {
    layout::draw [file join $layout::cases layout_minimum_finger.devices]
} -result {0 {} pulsegen_inv_a pulsegen_inv_a.gds {}}

test layout-split_finger {three fingers of 0.8 um from 2.4 um draw despite rounding} -body {
    layout::draw [file join $layout::cases layout_split_finger.devices]
} -result {0 {} pulsegen_inv_a pulsegen_inv_a.gds {}}

# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

test layout-short_segment {divider segments so short that a junction meets the OUT plate are refused} -body {
    layout::draw [file join $layout::cases layout_short_segment.devices]
} -result {1 {layout: divider segments of l 1.0 um put a junction on the OUT plate} {pulsegen_nor2_os pulsegen_nand2_os pulsegen_inv_osp pulsegen_inv_osn} {pulsegen_inv_osn.gds pulsegen_inv_osp.gds pulsegen_nand2_os.gds pulsegen_nor2_os.gds} {}}

# ----------------------------------------------------------------------------
# Tables that fail
# ----------------------------------------------------------------------------

test layout-garbled_table {a table that does not parse fails with the table's message} -body {
    layout::draw [file join $layout::cases unbalanced_brace.devices]
} -result [list 1 "layout: unbalanced_brace.devices:5: cannot parse 'inv  pulsegen_inv_a  wn \{1.2  nfn 1  wp 2.4  nfp 1  l 0.15'" {} {} {}]

test layout-unknown_kit {a table naming a kit without a kit file} -body {
    layout::draw [file join $layout::cases unknown_kit.devices]
} -result {1 {layout: unknown_kit.devices:3: unknown kit 'nokit' (kits: ihp-sg13g2, sky130)} {} {} {}}

test layout-missing_table {a table that does not exist} -body {
    layout::draw [file join $layout::cases no_such_table.devices]
} -result {1 {layout: device table 'no_such_table.devices' does not exist} {} {} {}}

# ----------------------------------------------------------------------------
# Output folder
# ----------------------------------------------------------------------------

# Magic's gds write only prints when it cannot open its file, so a run into
# a folder that does not exist must be caught by the generator itself.
test layout-missing_gds_folder {a GDS folder that does not exist fails the run} -body {
    layout::draw [file join $layout::cases layout_minimum_finger.devices] 0
} -match layout_fields -result {1 layout:* * {} {}}

# ----------------------------------------------------------------------------
# Delay chains
# ----------------------------------------------------------------------------

test layout-chains {the sample chains table draws its gates first and then both blocks} -body {
    lindex [layout::chains] 1
} -result {0 {} {pulsegen_nor2_os pulsegen_nand2_os pulsegen_inv_osp pulsegen_inv_osn pulsegen_inv_a pulsegen_inv_b pulsegen_inv_c pulsegen_outstage pulsegen_chains} {pulsegen_chains.gds pulsegen_inv_a.gds pulsegen_inv_b.gds pulsegen_inv_c.gds pulsegen_inv_osn.gds pulsegen_inv_osp.gds pulsegen_nand2_os.gds pulsegen_nor2_os.gds pulsegen_outstage.gds} {}}

test layout-chains_ports {the chains cell carries its nine ports in order} -body {
    set ports {}
    set mag [file join [lindex [layout::chains] 0] work pulsegen_chains.mag]
    foreach label [lsort -integer -index 2 [lsearch -all -inline -not -index 2 [layout::labels $mag] {}]] {
        lappend ports [lindex $label 0]
    }
    set ports
} -result {TRIG D1 D2 AB FFE FRE SFE VDD VSS}

test layout-chains_probes {every inner net of the chains carries a plain metal2 label in the top cell} -body {
    set mag [file join [lindex [layout::chains] 0] work pulsegen_chains.mag]
    lsort -index 0 [lsearch -all -inline -index 2 [layout::labels $mag] {}]
} -result {{ffe_1 metal2 {}} {ffe_2 metal2 {}} {fre_1 metal2 {}} {taper_1 metal2 {}}}

# Each stage must come out of extraction between the nets of the schematic,
# which also shows that no track joins two paths.
test layout-chains_extracted {the extracted chains cell wires each stage as the schematic does} -body {
    layout::extract [file join [lindex [layout::chains] 0] gds pulsegen_chains.gds] pulsegen_chains
} -result {{TRIG D1 D2 AB FFE FRE SFE VDD VSS} {{xffe1 AB ffe_1 VDD VSS pulsegen_inv_c} {xffe2 ffe_1 ffe_2 VDD VSS pulsegen_inv_c} {xffe3 ffe_2 FFE VDD VSS pulsegen_inv_c} {xfre1 D1 fre_1 VDD VSS pulsegen_inv_c} {xfre2 fre_1 FRE VDD VSS pulsegen_inv_b} {xsfe1 D2 SFE VDD VSS pulsegen_inv_c} {xtaper1 TRIG taper_1 VDD VSS pulsegen_inv_a} {xtaper2 taper_1 AB VDD VSS pulsegen_inv_b}}}

test layout-chains_listed_first {a chains cell listed ahead of its inverters still draws after them} -body {
    set table [file join [layout::folder] chains_first.devices]
    set handle [open $table w]
    puts $handle "kit sky130"
    puts $handle "chains pulsegen_chains taper pulsegen_inv_a ffe pulsegen_inv_a fre pulsegen_inv_a sfe pulsegen_inv_a"
    puts $handle "inv pulsegen_inv_a wn 1.0 nfn 1 wp 2.0 nfp 1 l 0.15"
    close $handle
    layout::draw $table
} -result {0 {} {pulsegen_inv_a pulsegen_chains} {pulsegen_chains.gds pulsegen_inv_a.gds} {}}

# ----------------------------------------------------------------------------
# Bias and delay cells
# ----------------------------------------------------------------------------

# The generator has no drawing of these kinds, so it names each one it leaves
# out and draws the rest of the table.
test layout-delaycell_sample {a table with a bias and two delay cells draws every other cell} -body {
    set outcome [layout::draw [file join $layout::cases delaycell_sample.devices]]
    set stdout [layout::slurp [file join $layout::scratch $layout::folders stdout]]
    list {*}$outcome [lsearch -all -inline [split $stdout \n] {layout: left out *}]
} -result {0 {} {pulsegen_nor2_os pulsegen_nand2_os pulsegen_inv_osp pulsegen_inv_osn pulsegen_inv_a pulsegen_inv_b pulsegen_inv_c pulsegen_outstage pulsegen_chains} {pulsegen_chains.gds pulsegen_inv_a.gds pulsegen_inv_b.gds pulsegen_inv_c.gds pulsegen_inv_osn.gds pulsegen_inv_osp.gds pulsegen_nand2_os.gds pulsegen_nor2_os.gds pulsegen_outstage.gds} {} {{layout: left out pulsegen_bias, as no bias cell is drawn yet} {layout: left out pulsegen_delay1, as no delaycell cell is drawn yet} {layout: left out pulsegen_delay2, as no delaycell cell is drawn yet}}}

test layout-bias_only {a table of one bias cell draws nothing and succeeds} -body {
    layout::draw [file join $layout::cases bias_minimum.devices]
} -result {0 {} {} {} {}}

# ----------------------------------------------------------------------------
# Inverter sizes
# ----------------------------------------------------------------------------

test layout-inverter_sweep {the sweep table draws every inverter and its chains cell} -body {
    lassign [lindex [layout::sweep] 1] code refusal drawn written empty
    list $code $refusal [lsort $drawn] [llength $written] $empty
} -result [list 0 {} [layout::drawn_cells [file join $layout::cases layout_inverter_sweep.devices]] 21 {}]

# Magic names a kit device cell after a short hash of its parameters, which
# the n devices of these two inverters share.
test layout-inverter_device_cells {devices whose Magic cell names collide are drawn as cells of their own} -body {
    set gds [file join [lindex [layout::sweep] 0] gds]
    set cells {}
    foreach inverter {pulsegen_inv_1p75_3p50 pulsegen_inv_2p70_5p40} {
        foreach instance [lindex [layout::extract [file join $gds $inverter.gds] $inverter] 1] {
            lappend cells [lindex $instance end]
        }
    }
    set nfets [lsearch -all -inline $cells *nfet*]
    string map [list [lindex $nfets 0] hashed] $nfets
} -result {hashed hashed_1}

test layout-inverter_lvs {every inverter of the sweep table passes LVS against its schematic} -body {
    set table [file join $layout::cases layout_inverter_sweep.devices]
    set cells [lsearch -all -inline [layout::drawn_cells $table] pulsegen_inv_*]
    layout::lvs [file join [lindex [layout::sweep] 0] gds] [layout::schematic $table] $cells
} -result {}

# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

if {$layout::scratch ne ""} {
    file delete -force $layout::scratch
}
cleanupTests
