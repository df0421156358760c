# ----------------------------------------------------------------------------
# limits.tcl  specification rows of a sign-off configuration
# ----------------------------------------------------------------------------

namespace eval limits {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # keys that sign-off allows in a [[spec]] row
    variable row_keys {
        name figure min max unit about stretch cell at corners reason samples
        statistic out_of_reach
    }
    variable statistics {mean sigma sigma/mean 3sigma}

    # Decimal numbers only. TOML forbids a leading zero, and Tcl would read
    # one as octal.
    variable number {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}

    # text and place of the file being parsed
    variable text
    variable position
    variable shown
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Returns a dict of every [[spec]] row of a configuration and the files it
# includes, by row name. A relative configuration path is taken from the
# given folder or else the working one, an include from the project root, as
# sign-off takes them. Messages show each path as it was written.
proc limits::read {path {folder {}}} {
    set full [file normalize [file join $folder $path]]
    if {![file isfile $full]} {
        error "$path: no such file"
    }
    set rows {}
    load $path $full {} rows
    return $rows
}

# The row of a name, or an error naming the row and the configuration.
proc limits::row {rows name configuration} {
    if {![dict exists $rows $name]} {
        error "$configuration: no row $name"
    }
    return [dict get $rows $name]
}

# min, max or band, the last for a row with both
proc limits::kind {row} {
    set low  [expr {[dict get $row min] ne ""}]
    set high [expr {[dict get $row max] ne ""}]
    if {$low && $high} {
        return band
    }
    if {$low} {
        return min
    }
    return max
}

# The limit as written, the band as a list of its ends.
proc limits::limit {row} {
    switch [kind $row] {
        min  {return [dict get $row min]}
        max  {return [dict get $row max]}
        band {return [list [dict get $row min] [dict get $row max]]}
    }
}

# ----------------------------------------------------------------------------
# Files and includes
# ----------------------------------------------------------------------------

proc limits::load {shown_path full_path visited rows_name} {
    variable root
    upvar 1 $rows_name rows
    lappend visited $full_path

    set table {}
    set row {}
    foreach statement [parse $shown_path $full_path] {
        lassign $statement line type key value
        set where $shown_path:$line

        if {$type eq "header"} {
            if {$row ne ""} {
                add_row $row rows
                set row {}
            }
            set table $key
            if {$key eq "spec" && $value} {
                set row [dict create where $where keys {}]
            } elseif {$key eq "spec" || [string match spec.* $key]} {
                error "$where: \[$key\] cannot be read, only \[\[spec\]\] rows"
            }
            continue
        }

        if {$row ne ""} {
            row_key $where row $key $value
        } elseif {$table eq "" && $key eq "include"} {
            foreach include [include_paths $where $value] {
                set full [file normalize [file join $root $include]]
                if {![file isfile $full]} {
                    error "$where: include $include: no such file"
                }
                if {$full in $visited} {
                    error "$where: include $include forms a loop"
                }
                load $include $full $visited rows
            }
        }
    }
    if {$row ne ""} {
        add_row $row rows
    }
}

proc limits::include_paths {where value} {
    lassign $value type content
    switch $type {
        string {return [list $content]}
        array {
            set paths {}
            foreach item $content {
                if {[lindex $item 0] ne "string"} {
                    error "$where: include holds something other than a path"
                }
                lappend paths [lindex $item 1]
            }
            return $paths
        }
    }
    error "$where: include is not a path"
}

# ----------------------------------------------------------------------------
# Spec rows
# ----------------------------------------------------------------------------

proc limits::row_key {where row_name key value} {
    variable row_keys
    upvar 1 $row_name row
    if {$key ni $row_keys} {
        error "$where: unknown key $key in a \[\[spec\]\] row"
    }
    if {[dict exists $row keys $key]} {
        error "$where: $key given twice in one row"
    }
    dict set row keys $key [list $where {*}$value]
}

proc limits::add_row {row rows_name} {
    variable number
    variable statistics
    upvar 1 $rows_name rows
    set where [dict get $row where]
    set keys  [dict get $row keys]

    set result [dict create name {} figure {} min {} max {} stretch false \
                    unit {} samples {} statistic {} where $where]
    foreach key {name figure unit statistic} {
        if {[dict exists $keys $key]} {
            dict set result $key [text_value $keys $key]
        }
    }
    foreach key {name figure} {
        if {[dict get $result $key] eq ""} {
            error "$where: a \[\[spec\]\] row without its $key"
        }
    }
    set name [dict get $result name]

    foreach key {min max} {
        if {![dict exists $keys $key]} {
            continue
        }
        lassign [dict get $keys $key] at type text
        if {$type ne "number" || ![regexp $number $text] || abs([scan $text %f]) == Inf} {
            error "$at: $key of row $name, [shown_value $type $text], is not a number"
        }
        dict set result $key $text
    }
    set low  [dict get $result min]
    set high [dict get $result max]
    if {$low eq "" && $high eq ""} {
        error "$where: row $name has neither min nor max"
    }
    if {$low ne "" && $high ne "" && [scan $low %f] > [scan $high %f]} {
        error "$where: row $name has its min $low above its max $high"
    }

    if {[dict exists $keys stretch]} {
        lassign [dict get $keys stretch] at type text
        if {$type ne "boolean"} {
            error "$at: stretch of row $name, [shown_value $type $text], is not true or false"
        }
        dict set result stretch $text
    }
    if {[dict exists $keys samples]} {
        lassign [dict get $keys samples] at type text
        if {$type ne "number" || ![regexp {^[1-9][0-9]*$} $text]} {
            error "$at: samples of row $name, [shown_value $type $text], is not a whole number of at least 1"
        }
        dict set result samples $text
    }
    set statistic [dict get $result statistic]
    if {$statistic ne "" && $statistic ni $statistics} {
        error "[lindex [dict get $keys statistic] 0]: statistic of row $name, '$statistic',\
                is none of [join $statistics {, }]"
    }

    if {[dict exists $rows $name]} {
        error "$where: row $name given twice, first at [dict get $rows $name where]"
    }
    dict set rows $name $result
}

proc limits::text_value {keys key} {
    lassign [dict get $keys $key] at type text
    if {$type ne "string"} {
        error "$at: $key, [shown_value $type $text], is not a string"
    }
    return $text
}

proc limits::shown_value {type text} {
    switch $type {
        string  {return "\"$text\""}
        array   {return "a list"}
        table   {return "a table"}
        default {return $text}
    }
}

# ----------------------------------------------------------------------------
# TOML subset
# ----------------------------------------------------------------------------

# Returns the statements of a file, each as line, type and key, and the
# value: {header NAME ARRAY} or {key NAME {TYPE CONTENT}}. A number keeps the
# text it was written with.
proc limits::parse {shown_path full_path} {
    variable text
    variable position
    variable shown
    if {[catch {open $full_path} handle]} {
        error "$shown_path: cannot be read: $handle"
    }
    set text [::read $handle]
    close $handle
    set position 0
    set shown $shown_path

    set statements {}
    while 1 {
        skip_blank 1
        if {$position >= [string length $text]} {
            break
        }
        set line [line_at $position]
        if {[string index $text $position] eq "\["} {
            set array [expr {[string index $text $position+1] eq "\["}]
            incr position [expr {$array ? 2 : 1}]
            skip_blank 0
            set key [parse_key]
            skip_blank 0
            set close [expr {$array ? "\]\]" : "\]"}]
            if {[string range $text $position [expr {$position + [string length $close] - 1}]] ne $close} {
                fail "unclosed table header"
            }
            incr position [string length $close]
            end_of_line
            lappend statements [list $line header $key $array]
        } else {
            set start $position
            set key [parse_key]
            skip_blank 0
            if {[string index $text $position] ne "="} {
                fail "unreadable line '[line_from $start]'"
            }
            incr position
            skip_blank 0
            set value [parse_value $key]
            end_of_line
            lappend statements [list $line key $key $value]
        }
    }
    return $statements
}

proc limits::line_at {at} {
    variable text
    return [expr {[regexp -all \n [string range $text 0 [expr {$at - 1}]]] + 1}]
}

proc limits::line_from {at} {
    variable text
    regexp -start $at {\A[^\n]*} $text rest
    return [string trim $rest]
}

proc limits::fail {message {at {}}} {
    variable position
    variable shown
    if {$at eq ""} {
        set at $position
    }
    error "$shown:[line_at $at]: $message"
}

# Spaces and tabs, and with newlines also line ends and comments.
proc limits::skip_blank {newlines} {
    variable text
    variable position
    set pattern [expr {$newlines ? {\A(?:[ \t\r\n]+|#[^\n]*)+} : {\A[ \t]+}}]
    if {[regexp -start $position -indices $pattern $text range]} {
        set position [expr {[lindex $range 1] + 1}]
    }
}

proc limits::end_of_line {} {
    variable text
    variable position
    skip_blank 0
    if {[string index $text $position] eq "#"} {
        regexp -start $position -indices {\A#[^\n]*} $text range
        set position [expr {[lindex $range 1] + 1}]
    }
    if {[string index $text $position] eq "\r"} {
        incr position
    }
    set next [string index $text $position]
    if {$next ne "\n" && $next ne ""} {
        fail "unreadable text '[line_from $position]'"
    }
}

# Bare or quoted parts joined by dots.
proc limits::parse_key {} {
    variable text
    variable position
    set parts {}
    while 1 {
        if {[regexp -start $position {\A[A-Za-z0-9_-]+} $text part]} {
            incr position [string length $part]
        } elseif {[string index $text $position] in {\" '}} {
            set part [lindex [parse_string] 1]
        } else {
            fail "unreadable line '[line_from $position]'"
        }
        lappend parts $part
        skip_blank 0
        if {[string index $text $position] ne "."} {
            break
        }
        incr position
        skip_blank 0
    }
    return [join $parts .]
}

proc limits::parse_value {key} {
    variable text
    variable position
    variable number
    set first [string index $text $position]
    switch -- $first {
        \" - ' {return [parse_string]}
        \[     {return [parse_array $key]}
        \{     {return [parse_table $key]}
    }
    if {![regexp -start $position {\A[^ \t\r\n,\]\}#]+} $text token]} {
        fail "$key has no value"
    }
    incr position [string length $token]
    if {$token in {true false}} {
        return [list boolean $token]
    }
    if {[regexp $number $token]} {
        return [list number $token]
    }
    if {[regexp {^[-+0-9.]} $token]} {
        fail "$key '$token' is not a number"
    }
    fail "$key '$token' is not a value"
}

# Basic and literal strings on one line. Escapes other than these few are
# refused rather than guessed.
proc limits::parse_string {} {
    variable text
    variable position
    set quote [string index $text $position]
    if {[string range $text $position $position+2] eq [string repeat $quote 3]} {
        fail "multi-line strings are not read"
    }
    incr position
    set value {}
    while 1 {
        set char [string index $text $position]
        if {$char eq "" || $char eq "\n"} {
            fail "unclosed string"
        }
        incr position
        if {$char eq $quote} {
            return [list string $value]
        }
        if {$char eq "\\" && $quote eq "\""} {
            set escape [string index $text $position]
            incr position
            switch -- $escape {
                \" {append value \"}
                \\ {append value \\}
                n  {append value \n}
                t  {append value \t}
                default {fail "unknown escape \\$escape in a string"}
            }
            continue
        }
        append value $char
    }
}

proc limits::parse_array {key} {
    variable text
    variable position
    set start $position
    incr position
    set items {}
    while 1 {
        skip_blank 1
        if {[string index $text $position] eq "\]"} {
            incr position
            return [list array $items]
        }
        lappend items [parse_value $key]
        skip_blank 1
        switch -- [string index $text $position] {
            , {incr position}
            \] {
                incr position
                return [list array $items]
            }
            default {fail "list of $key not closed" $start}
        }
    }
}

proc limits::parse_table {key} {
    variable text
    variable position
    set start $position
    incr position
    set pairs {}
    skip_blank 0
    if {[string index $text $position] eq "\}"} {
        incr position
        return [list table $pairs]
    }
    while 1 {
        skip_blank 0
        set name [parse_key]
        skip_blank 0
        if {[string index $text $position] ne "="} {
            fail "no = after $name in $key"
        }
        incr position
        skip_blank 0
        lappend pairs $name [parse_value $name]
        skip_blank 0
        switch -- [string index $text $position] {
            , {incr position}
            \} {
                incr position
                return [list table $pairs]
            }
            default {fail "table of $key not closed" $start}
        }
    }
}
