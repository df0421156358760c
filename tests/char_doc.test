# ----------------------------------------------------------------------------
# char_doc.test  characterisation datasheet against the committed tables
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval chardoc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable columns {corner w_um reff_ohm_um cg_rise_ff_um cg_fall_ff_um
                      cd_rise_ff_um cd_fall_ff_um isat_ua_um}
}

source [file join $chardoc::root char tables.tcl]

# Rows of the main table of the datasheet, each a device and its fields.
proc chardoc::rows {} {
    variable root
    set handle [open [file join $root doc characterisation.rst]]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^(sky130_fd_pr__\S+|sg13_lv_\S+)\s+(tt|ss|ff)\s} $line]} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    return $rows
}

test doc-1 {every row of the datasheet's main table is in the committed tables} {
    set differ {}
    set rows [chardoc::rows]
    foreach kit {sky130 ihp-sg13g2} {
        set table [table::read [file join $chardoc::root char $kit main.tab]]
        foreach row [dict get $table rows] {
            set wanted [list [table::field $table $row device]]
            foreach column $chardoc::columns {
                lappend wanted [table::field $table $row $column]
            }
            if {$wanted ni $rows} {
                lappend differ $wanted
            }
        }
    }
    list [llength $rows] $differ
} {24 {}}

cleanupTests
