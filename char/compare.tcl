# ----------------------------------------------------------------------------
# compare.tcl  rebuilt characterisation tables against the committed ones
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] tables.tcl]

namespace eval compare {
    variable tolerance 0.01
}

# Returns the problems of one kit; every table on either side must have its
# counterpart on the other.
proc compare::kit {committed rebuilt name} {
    variable tolerance
    set old_folder [file join $committed $name]
    set new_folder [file join $rebuilt $name]
    set problems {}
    foreach folder [list $old_folder $new_folder] {
        if {![file isdirectory $folder]} {
            lappend problems "$folder: no such folder"
        }
    }
    if {$problems ne ""} {
        return $problems
    }
    set old_names [lsort [glob -nocomplain -tails -directory $old_folder *.tab]]
    set new_names [lsort [glob -nocomplain -tails -directory $new_folder *.tab]]
    if {$old_names eq ""} {
        lappend problems "$old_folder: no tables"
    }
    foreach table $new_names {
        if {$table ni $old_names} {
            lappend problems "$new_folder/$table has no committed counterpart"
        }
    }
    foreach table $old_names {
        lappend problems {*}[table::compare [file join $old_folder $table] \
                [file join $new_folder $table] $tolerance]
    }
    return $problems
}

proc compare::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh char/compare.tcl COMMITTED REBUILT KIT ..."
    }
    set kits [lassign $arguments committed rebuilt]
    set problems {}
    foreach name $kits {
        set found [kit $committed $rebuilt $name]
        if {$found eq ""} {
            puts "compare: $name tables within 1 % of the committed ones"
        }
        lappend problems {*}$found
    }
    return $problems
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $::argv} problems]} {
        puts stderr "compare: $problems"
        exit 1
    }
    foreach problem $problems {
        puts stderr "compare: $problem"
    }
    exit [expr {[llength $problems] > 0}]
}
