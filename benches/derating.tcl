# ----------------------------------------------------------------------------
# derating.tcl  lobe derating of the output drivers at ss
# ----------------------------------------------------------------------------

set derating_here [file dirname [file normalize [info script]]]
source [file join [file dirname $derating_here] sizer sizer.tcl]
source [file join $derating_here runlog.tcl]

namespace eval derating {
    variable root [file dirname $::derating_here]
    variable corner ss
}

# ----------------------------------------------------------------------------
# Derating
# ----------------------------------------------------------------------------

# Lobe peak over the drivers' saturation current times the load in parallel
# with the divider. A derating above 1 would need more than the saturation
# current at a lower drain voltage, so it is refused as a bad input.
proc derating::derating {peak_mv isat_ma load_ohm divider_ohm} {
    foreach {name value} [list lobe $peak_mv "saturation current" $isat_ma \
                              load $load_ohm divider $divider_ohm] {
        if {!($value > 0)} {
            error "the $name is $value, not positive"
        }
    }
    set ohm [expr {double($load_ohm) * $divider_ohm / ($load_ohm + $divider_ohm)}]
    set result [expr {$peak_mv / ($isat_ma * $ohm)}]
    if {$result > 1} {
        error [format "a derating of %.4f is above 1" $result]
    }
    return $result
}

# Both lobes from the outstage and divider runs at ss under a run folder's
# spec folder, with the drivers of the table that the stage was drawn from.
proc derating::measure {table_path folder {chardir {}}} {
    variable root
    variable corner
    if {$chardir eq ""} {
        set chardir [file join $root char]
    }
    set table [devtable::read $table_path]
    set kit [dict get $table kit]
    model::load $kit $chardir

    set stage {}
    foreach name [dict get $table order] {
        if {[dict get $table cells $name kind] eq "outstage"} {
            set stage [dict get $table cells $name]
        }
    }
    if {$stage eq ""} {
        error "$table_path: no output stage"
    }

    set lobes [runlog::figures [file join $folder outstage $corner run.log] {top_mv bottom_mv base_mv}]
    set divider [runlog::figures [file join $folder divider $corner run.log] {divider_kohm}]
    set divider_ohm [expr {1e3 * [dict get $divider divider_kohm]}]
    set peaks [dict create \
        p [expr {[dict get $lobes top_mv] - [dict get $lobes base_mv]}] \
        n [expr {[dict get $lobes base_mv] - [dict get $lobes bottom_mv]}]]

    set result [dict create kit $kit divider_ohm $divider_ohm]
    foreach type {p n} {
        set width [dict get $stage wd$type]
        set fingers [dict get $stage nfd$type]
        set isat [model::isat_ma $type $corner $width $fingers]
        set peak [dict get $peaks $type]
        if {[catch {derating $peak $isat [dict get $kit load_ohm] $divider_ohm} value]} {
            error "$type lobe: $value"
        }
        dict set result $type [dict create width $width fingers $fingers peak_mv $peak \
                                   isat_ma $isat derating $value]
    }
    return $result
}

proc derating::report {measured} {
    set kit [dict get $measured kit]
    set lines {}
    foreach type {p n} {
        set lobe [dict get $measured $type]
        lappend lines [format "derating: %s %s lobe %.2f mV, drivers %s um in %d fingers, saturation current %.4f mA at ss, divider %.3f kOhm, derating %.4f, kit file %s" \
                           [dict get $kit name] $type [dict get $lobe peak_mv] [dict get $lobe width] \
                           [dict get $lobe fingers] [dict get $lobe isat_ma] \
                           [expr {[dict get $measured divider_ohm] / 1e3}] \
                           [dict get $lobe derating] [dict get $kit lobe_derating $type]]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc derating::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh benches/derating.tcl TABLE SPECFOLDER"
    }
    puts [report [measure {*}$arguments]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {derating::main $::argv} message]} {
        puts stderr "derating: $message"
        exit 1
    }
}
