# ----------------------------------------------------------------------------
# devtable.test  tests of the device table reader
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tclsh [info nameofexecutable]
source [file join $root sizer devtable.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Messages are compared with the folder of each table taken out.
proc shorten {text} {
    string map [list $::cases/ {} $::root/ {}] $text
}

proc banner {name} {
    set handle [open [file join $::cases $name]]
    gets $handle line
    close $handle
    regsub {^#\s*\S+\s+} $line {} line
    return $line
}

proc read_table {path} {
    if {[catch {devtable::read $path} table]} {
        return "error: [shorten $table]"
    }
    return "kit [dict get $table kit name], [llength [dict get $table order]] cells"
}

# Returns the exit code, stdout and stderr of the checker.
proc run_checker {args} {
    lassign [chan pipe] stderr_in stderr_out
    set status [catch {
        exec $::tclsh [file join $::root sizer devtable.tcl] {*}$args 2>@ $stderr_out
    } stdout options]
    close $stderr_out
    set stderr [string trim [::read $stderr_in]]
    close $stderr_in
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $stdout {} stdout
    }
    return [list $code [shorten $stdout] [shorten $stderr]]
}

# Each expected field is a glob pattern for the same field of the result.
proc match_fields {expected actual} {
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
customMatch fields match_fields

# ----------------------------------------------------------------------------
# Committed table
# ----------------------------------------------------------------------------

test devtable-committed-read {the committed SKY130 table reads} -body {
    read_table [file join $root sizer sky130.devices]
} -match glob -result {kit sky130, * cells}

test devtable-committed-order {cells come back in table order} -body {
    set order [dict get [devtable::read [file join $root sizer sky130.devices]] order]
    list {*}[lrange $order 0 4] {*}[lrange $order end-4 end]
} -result {pulsegen_nor2_os pulsegen_nand2_os pulsegen_inv_osp pulsegen_inv_osn pulsegen_outstage pulsegen_chains pulsegen_bias pulsegen_delay1 pulsegen_delay2 pulsegen}

test devtable-sample-order {the chains sample comes back in table order} -body {
    dict get [devtable::read [file join $cases chains_sample.devices]] order
} -result {pulsegen_nor2_os pulsegen_nand2_os pulsegen_inv_osp pulsegen_inv_osn pulsegen_outstage pulsegen_inv_a pulsegen_inv_b pulsegen_inv_c pulsegen_chains}

test devtable-sample-stages {the chains sample runs from TRIG to AB and on to the three edges} -body {
    set cell [dict get [devtable::read [file join $cases chains_sample.devices]] cells pulsegen_chains]
    lmap stage [devtable::stages $cell] {lrange $stage 1 end}
} -result {{xtaper1 pulsegen_inv_a TRIG taper_1} {xtaper2 pulsegen_inv_b taper_1 AB} {xffe1 pulsegen_inv_c AB ffe_1} {xffe2 pulsegen_inv_c ffe_1 ffe_2} {xffe3 pulsegen_inv_c ffe_2 FFE} {xfre1 pulsegen_inv_c D1 fre_1} {xfre2 pulsegen_inv_b fre_1 FRE} {xsfe1 pulsegen_inv_c D2 SFE}}

test devtable-delaycell-order {the delay cell sample lists the chains sample, the bias and two delay cells} -body {
    lrange [dict get [devtable::read [file join $cases delaycell_sample.devices]] order] end-3 end
} -result {pulsegen_chains pulsegen_bias pulsegen_delay1 pulsegen_delay2}

test devtable-delaycell-keys {a delay cell keeps its keys as the table gives them} -body {
    set cell [dict get [devtable::read [file join $cases delaycell_sample.devices]] cells pulsegen_delay1]
    dict filter $cell key kind input_nfet_w input_l ramp_side load_l load_segments restore_l
} -result {kind delaycell input_nfet_w 0.42 input_l 0.15 ramp_side 4.3 load_l 7 load_segments 2 restore_l 0.35}

test devtable-delaycell-ports {the bias and delay cell ports, in order} -body {
    list [devtable::ports bias] [devtable::ports delaycell]
} -result {{VTUNE VX NB PB V0 VDD VSS} {IN OUT VX NB PB V0 VDD VSS}}

test devtable-delaycell-children {bias and delay cells place no cells of the table} -body {
    set table [devtable::read [file join $cases delaycell_sample.devices]]
    list [devtable::children $table pulsegen_bias] [devtable::children $table pulsegen_delay2]
} -result {{} {}}

test devtable-generator-ports {the generator's five pins, in order} -body {
    devtable::ports generator
} -result {TRIG VTUNE OUT VDD VSS}

test devtable-generator-children {the generator places the chains, the bias, both delay cells and the output stage} -body {
    set table [devtable::read [file join $cases generator_sample.devices]]
    devtable::children $table pulsegen
} -result {pulsegen_bias pulsegen_chains pulsegen_delay1 pulsegen_delay2 pulsegen_outstage}

test devtable-committed-generator {the committed table's generator names its five cells} -body {
    set cell [dict get [devtable::read [file join $root sizer sky130.devices]] cells pulsegen]
    dict remove $cell line
} -result {kind generator chains pulsegen_chains bias pulsegen_bias delay1 pulsegen_delay1 delay2 pulsegen_delay2 outstage pulsegen_outstage}

test devtable-committed-outstage {the output stage keeps its cells and driver} -body {
    set stage [dict get [devtable::read [file join $root sizer sky130.devices]] cells pulsegen_outstage]
    dict filter $stage key nor nand invp invn wdn nfdn
} -result {nor pulsegen_nor2_os nand pulsegen_nand2_os invp pulsegen_inv_osp invn pulsegen_inv_osn wdn 6 nfdn 3}

test devtable-committed-check {the checker passes the committed table} -body {
    run_checker check [file join $root sizer sky130.devices]
} -match fields -result {0 {sizer/sky130.devices: kit sky130, * cells} {}}

# ----------------------------------------------------------------------------
# Tables that must pass
# ----------------------------------------------------------------------------

foreach {name kit} {
    ongrid_width              sky130
    minimum_finger            sky130
    minimum_length            sky130
    bias_minimum              sky130
    delaycell_minimum         sky130
    sg13g2_bias_minimum       ihp-sg13g2
    sg13g2_delaycell_minimum  ihp-sg13g2
} {
    set path [file join $cases $name.devices]

    test devtable-read-$name [banner $name.devices] -body [list read_table $path] \
        -result "kit $kit, 1 cells"

    test devtable-check-$name [banner $name.devices] -body [list run_checker check $path] \
        -match fields -result [list 0 "$name.devices: kit $kit, 1 cells" {}]
}

# ----------------------------------------------------------------------------
# Tables that must fail at a line
# ----------------------------------------------------------------------------

# The last four rows hold text that Tcl reads as a number but ngspice reads
# differently or not at all.
foreach {name line message} {
    unbalanced_brace          5   {cannot parse 'inv  pulsegen_inv_a  wn \{1.2*'}
    key_without_value         5   {'inv *  l' does not pair every key with a value}
    text_width                5   {wn 'wide' is not a number}
    zero_width                5   {wn 0 must be positive}
    negative_width            5   {wn -1.2 must be positive}
    offgrid_width             5   {wn 1.2025 is off the 0.005 um grid}
    offgrid_finger            5   {wn 1.205 over nfn 2 gives an off-grid finger of 0.6025 um}
    narrow_finger             5   {finger width 0.4 um is below the kit minimum 0.42 um}
    short_length              5   {l 0.145 is below the kit minimum 0.15 um}
    zero_fingers              5   {nfn '0' must be a whole number of at least 1}
    fractional_fingers        5   {nfn '1.5' must be a whole number of at least 1}
    unknown_kit               3   {unknown kit 'nokit'*}
    missing_kit               3   {the first entry must be the kit line}
    repeated_kit              4   {the kit is given twice}
    duplicate_cell            6   {cell 'pulsegen_inv_a' is listed twice}
    unknown_kind              5   {unknown cell kind 'buf'}
    unknown_key               5   {kind inv has no key 'wx'}
    repeated_key              5   {key 'wn' is given twice}
    missing_key               5   {cell 'pulsegen_inv_a' lacks key 'l'}
    short_resistor            10  {rl 0.45 is below the resistor minimum 0.50 um}
    unlisted_nor              10  {nor names 'pulsegen_nor2_spare', which the table does not list}
    nor_names_inv             10  {nor names 'pulsegen_inv_osp', which is not a nor2}
    bias_short_pfet           5   {source_l 0.345 is below the low-Vt pfet minimum 0.35 um}
    bias_short_reference      5   {resistor_l 0.495 is below the reference resistor minimum 0.50 um}
    bias_short_divider        5   {divider_l 0.495 is below the reference resistor minimum 0.50 um}
    bias_small_mim            5   {tap_side 1.995 is below the MIM minimum 2.0 um}
    bias_narrow_finger        5   {finger width 0.415 um is below the kit minimum 0.42 um}
    bias_offgrid_side         5   {tap_side 27.002 is off the 0.005 um grid}
    bias_negative_pfet        5   {source_l -1 must be positive}
    bias_zero_segments        5   {resistor_segments '0' must be a whole number of at least 1}
    bias_text_side            5   {tap_side 'square' is not a number}
    delaycell_short_switch    5   {switch_l 0.345 is below the low-Vt pfet minimum 0.35 um}
    delaycell_short_load      5   {load_l 0.495 is below the resistor minimum 0.50 um}
    delaycell_small_mim       5   {ramp_side 1.995 is below the MIM minimum 2.0 um}
    delaycell_narrow_reset    5   {reset_w 0.415 is below the kit minimum 0.42 um}
    delaycell_short_pair      5   {pair_l 0.145 is below the kit minimum 0.15 um}
    delaycell_short_inverter  5   {input_l 0.145 is below the kit minimum 0.15 um}
    delaycell_narrow_finger   5   {finger width 0.415 um is below the kit minimum 0.42 um}
    delaycell_offgrid_finger  5   {pair_w 8.005 over pair_nf 2 gives an off-grid finger of 4.0025 um}
    delaycell_missing_key     5   {cell 'pulsegen_delay1' lacks key 'sink_l'}
    generator_wrong_kind      22  {chains names 'pulsegen_delay1', which is not a chains}
    generator_unlisted        22  {outstage names 'pulsegen_outstage_spare', which the table does not list}
    generator_missing_key     22  {cell 'pulsegen' lacks key 'delay2'}
    sg13g2_short_pfet         5   {source_l 0.125 is below the low-Vt pfet minimum 0.13 um}
    sg13g2_short_reference    5   {resistor_l 0.955 is below the reference resistor minimum 0.96 um}
    sg13g2_short_load         5   {load_l 0.955 is below the resistor minimum 0.96 um}
    sg13g2_small_mim          5   {ramp_side 1.135 is below the MIM minimum 1.14 um}
    nan_width                 5   {wn *}
    infinite_width            5   {wn *}
    hex_width                 5   {wn *}
    octal_fingers             5   {nfn *}
} {
    set path [file join $cases $name.devices]

    test devtable-read-$name [banner $name.devices] -body [list read_table $path] \
        -match glob -result "error: $name.devices:$line: $message"

    test devtable-check-$name [banner $name.devices] -body [list run_checker check $path] \
        -match fields -result [list 1 {} "devtable: $name.devices:$line: $message"]
}

# ----------------------------------------------------------------------------
# Tables that fail as a whole
# ----------------------------------------------------------------------------

test devtable-read-missing_table {a table that does not exist} -body {
    read_table [file join $cases no_such_table.devices]
} -result {error: device table 'no_such_table.devices' does not exist}

test devtable-check-missing_table {a table that does not exist} -body {
    run_checker check [file join $cases no_such_table.devices]
} -match fields -result {1 {} {devtable: device table 'no_such_table.devices' does not exist}}

test devtable-read-empty_table {a table holding only comments} -body {
    read_table [file join $cases empty_table.devices]
} -result {error: empty_table.devices: no kit line and no cells}

test devtable-check-empty_table {a table holding only comments} -body {
    run_checker check [file join $cases empty_table.devices]
} -match fields -result {1 {} {devtable: empty_table.devices: no kit line and no cells}}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test devtable-check-usage {the checker without a table prints its usage} -body {
    run_checker check
} -match fields -result {2 {} {usage: tclsh sizer/devtable.tcl check|cells TABLE}}

test devtable-cells {the cells command lists the sample's cells} -body {
    run_checker cells [file join $cases chains_sample.devices]
} -match fields -result {0 {pulsegen_nor2_os pulsegen_nand2_os pulsegen_inv_osp pulsegen_inv_osn pulsegen_outstage pulsegen_inv_a pulsegen_inv_b pulsegen_inv_c pulsegen_chains} {}}

cleanupTests
