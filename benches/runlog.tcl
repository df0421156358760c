# ----------------------------------------------------------------------------
# runlog.tcl  figures printed in an ngspice run log
# ----------------------------------------------------------------------------

namespace eval runlog {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# The value is converted with scan, because expr would read 010 as octal 8.
# An exponent out of range comes back from scan as Inf.
proc runlog::value {where name text} {
    variable number
    if {![regexp $number $text]} {
        error "$where: $name '$text' is not a finite number"
    }
    set value [scan $text %f]
    if {abs($value) == Inf} {
        error "$where: $name '$text' is not a finite number"
    }
    return $value
}

# The whole text of a log, or an error naming it.
proc runlog::text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path} handle]} {
        error "$path: cannot be read: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Each wanted figure must be printed exactly once, as a measure ("name =
# value", with or without a trailing at= or with=) or an echo. Every other
# line of the log is passed over.
proc runlog::figures {path names} {
    set text [text $path]

    set values [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name rest]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$path:$line_number: $name printed twice"
        }
        regexp {^(\S*)\s*((at|with)=.*)?$} [string trim $rest] -> word
        if {![info exists word]} {
            error "$path:$line_number: $name '[string trim $rest]' is not a finite number"
        }
        dict set values $name [value $path:$line_number $name $word]
        unset word
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}
