# ----------------------------------------------------------------------------
# build.tcl  draws every cell of a device table
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set status [catch {
    source $here/../sizer/devtable.tcl
    source $here/pulsegen.tcl
    source $here/cells.tcl

    foreach name {TABLE GDS} {
        if {![info exists env($name)]} {
            error "set $name to the device table and the GDS folder"
        }
    }

    set table [devtable::read $env(TABLE)]
    if {[dict get $table kit name] ne "sky130"} {
        error "the layout generator draws sky130 only, not [dict get $table kit name]"
    }
    set frame [pg::frame $table]
    set drawn [dict create]

    # gates first, then the cells that place them
    set gates {}
    set blocks {}
    foreach name [dict get $table order] {
        set kind [dict get $table cells $name kind]
        if {$kind in {bias delaycell generator}} {
            puts "layout: left out $name, as no $kind cell is drawn yet"
        } elseif {$kind in {outstage chains}} {
            lappend blocks $name
        } else {
            lappend gates $name
        }
    }
    foreach name [concat $gates $blocks] {
        set cell [dict get $table cells $name]
        switch -- [dict get $cell kind] {
            inv      { dict set drawn $name [pg::draw_inv $name $cell $frame $env(GDS)] }
            nand2    -
            nor2     { dict set drawn $name [pg::draw_gate2 $name $cell $frame $env(GDS)] }
            outstage { dict set drawn $name [pg::draw_outstage $name $cell $drawn $frame $env(GDS)] }
            chains   { dict set drawn $name [pg::draw_chains $name $cell $drawn $frame $env(GDS)] }
        }
        puts "layout: drew $name"
    }
} message]

if {$status} {
    puts stderr "layout: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
