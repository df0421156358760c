# ----------------------------------------------------------------------------
# mismatch_study.tcl  distribution of the mismatch study figures
# ----------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] sizer limits.tcl]
source [file join [file dirname [file normalize [info script]]] runlog.tcl]

namespace eval study {
    # figure             unit  row
    variable figures {
        duration_ns         ns    duration_mc
        amplitude_mv        mV    amplitude_mc
        tuning_ratio        {}    tuning_ratio_mc
        return_spacing_ps   ps    return_spacing_mc
        vtune_error_mv      mV    vtune_error_mc
        idle_error_mv       mV    idle_error_mc
        op_excursion_v      V     op_excursion_mc
        supply_ma           mA    supply_current
        ringing_pct         %     ringing
        correlation         {}    correlation
        net_area_pct        %     net_area
    }

    # a sample past this figure is kept out of every other row
    variable operating_point op_excursion_v

    # unit, kind, limit and weight of every figure, from the configuration
    variable criteria {}
}

# ----------------------------------------------------------------------------
# Figures and limits
# ----------------------------------------------------------------------------

# Takes each figure's limit, its kind and its weight from the row it is
# judged against. The row must be of the same figure and unit, so that a
# limit is never applied to a figure it was not written for.
proc study::configure {path} {
    variable figures
    variable criteria
    set rows [limits::read $path]
    set result {}
    foreach {figure unit name} $figures {
        set row [limits::row $rows $name $path]
        set where [dict get $row where]
        if {[lindex [split [dict get $row figure] .] end] ne $figure} {
            error "$where: row $name judges [dict get $row figure], not $figure"
        }
        if {[dict get $row unit] ne $unit} {
            error "$where: row $name is in '[dict get $row unit]', $figure in '$unit'"
        }
        dict set result $figure [dict create unit $unit kind [limits::kind $row] \
                limit [limits::limit $row] \
                weight [expr {[dict get $row stretch] ? "stretch" : "binding"}]]
    }
    set criteria $result
}

proc study::names {} {
    variable figures
    set names {}
    foreach {figure unit name} $figures {
        lappend names $figure
    }
    return $names
}

proc study::figure {figure} {
    variable criteria
    if {$criteria eq ""} {
        error "no configuration read"
    }
    if {![dict exists $criteria $figure]} {
        error "no figure $figure"
    }
    return [dict get $criteria $figure]
}

proc study::past {figure value} {
    set limit [dict get [figure $figure] limit]
    switch [dict get [figure $figure] kind] {
        max  {return [expr {$value > $limit}]}
        min  {return [expr {$value < $limit}]}
        band {return [expr {$value < [lindex $limit 0] || $value > [lindex $limit 1]}]}
    }
}

proc study::limit_text {figure {with_unit 0}} {
    set limit [dict get [figure $figure] limit]
    set unit  [dict get [figure $figure] unit]
    switch [dict get [figure $figure] kind] {
        max  {set text "at most $limit"}
        min  {set text "at least $limit"}
        band {set text "[lindex $limit 0] to [lindex $limit 1]"}
    }
    if {$with_unit && $unit ne ""} {
        append text " $unit"
    }
    if {[dict get [figure $figure] weight] eq "stretch"} {
        append text ", stretch"
    }
    return $text
}

# The bench writes four decimals, so every value is printed with four. A
# figure just past its limit then never rounds onto the limit.
proc study::decimals {value} {
    if {$value eq ""} {
        return n/a
    }
    set text [format %.4f $value]
    if {$text eq "-0.0000"} {
        set text 0.0000
    }
    return $text
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc study::read_log {path} {
    set text [runlog::text $path]

    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set where $path:$line_number
        set line [string trim $line]
        if {$line eq "" || [string match "point *" $line]} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name text]} {
            error "$where: unreadable line '$line'"
        }
        if {[dict exists $values $name]} {
            error "$where: $name given twice"
        }
        dict set values $name [runlog::value $where $name $text]
    }

    foreach name [names] {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}

# Returns the corner and the figures of every sample, in sample order.
proc study::read_folder {folder} {
    if {![file isdirectory $folder]} {
        error "$folder: no such folder"
    }
    set runs [file join $folder mismatch]
    if {![file isdirectory $runs]} {
        error "$runs: no such folder"
    }
    set names [glob -nocomplain -types d -tails -directory $runs *]
    if {$names eq ""} {
        error "$runs: no sample folders"
    }

    set corners {}
    set numbers {}
    foreach name $names {
        if {![regexp {^([A-Za-z0-9]+)_sample_([1-9][0-9]*)$} $name -> corner number]} {
            error "[file join $runs $name]: not a CORNER_sample_N folder"
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
        dict set numbers $number $name
    }
    if {[llength $corners] > 1} {
        error "$runs: samples of more than one corner ([join [lsort $corners] {, }])"
    }

    set samples {}
    foreach number [lsort -integer [dict keys $numbers]] {
        set path [file join $runs [dict get $numbers $number] post.log]
        dict set samples $number [read_log $path]
    }
    return [dict create corner [lindex $corners 0] samples $samples]
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# Sigma is the sample deviation (n - 1), left empty below two values.
proc study::statistics {values} {
    set count [llength $values]
    if {$count == 0} {
        return [dict create least {} mean {} sigma {} greatest {}]
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set sigma {}
    if {$count > 1} {
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($squares / ($count - 1))}]
    }
    return [dict create least [tcl::mathfunc::min {*}$values] mean $mean \
            sigma $sigma greatest [tcl::mathfunc::max {*}$values]]
}

# Returns the sample number and value of the worst sample. A tie goes to the
# first sample.
proc study::worst {kind pairs} {
    set best_number {}
    set best_value  {}
    foreach {number value} $pairs {
        switch $kind {
            max  {set score $value}
            min  {set score [expr {-$value}]}
            band {set score [expr {abs($value)}]}
        }
        if {$best_number eq "" || $score > $best_score} {
            set best_number $number
            set best_value  $value
            set best_score  $score
        }
    }
    return [list $best_number $best_value]
}

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

# Returns the rows of one corner, the samples kept out by their operating
# point, the failed samples and the three-sigma band of every band figure.
proc study::judge {samples} {
    variable operating_point

    set excluded {}
    dict for {number values} $samples {
        if {[past $operating_point [dict get $values $operating_point]]} {
            lappend excluded $number
        }
    }

    set rows {}
    set bands {}
    set failed {}
    foreach figure [names] {
        set kind    [dict get [figure $figure] kind]
        set binding [expr {[dict get [figure $figure] weight] eq "binding"}]
        set pairs {}
        set past_count 0
        dict for {number values} $samples {
            if {$figure ne $operating_point && $number in $excluded} {
                continue
            }
            set value [dict get $values $figure]
            lappend pairs $number $value
            if {[past $figure $value]} {
                incr past_count
                if {$binding} {
                    lappend failed [list $number $figure $value]
                }
            }
        }

        set row [statistics [dict values $pairs]]
        dict set row figure $figure
        dict set row kept   [dict size $pairs]
        dict set row worst  [worst $kind $pairs]
        dict set row past   $past_count
        lappend rows $row
        if {$kind eq "band"} {
            dict set bands $figure [band $figure $row]
        }
    }

    # lsort is stable, so the figures of one sample stay in table order
    set failed [lsort -integer -index 0 $failed]
    return [dict create rows $rows excluded $excluded failed $failed bands $bands]
}

# Mean less and plus three sigma, and whether it leaves the limits. The check
# fails when sigma cannot be taken, below two kept samples.
proc study::band {figure row} {
    lassign [dict get [figure $figure] limit] low high
    set kept  [dict get $row kept]
    set sigma [dict get $row sigma]
    if {$sigma eq ""} {
        return [dict create low {} high {} kept $kept failed 1]
    }
    set mean  [dict get $row mean]
    set lower [expr {$mean - 3 * $sigma}]
    set upper [expr {$mean + 3 * $sigma}]
    return [dict create low $lower high $upper kept $kept \
            failed [expr {$lower < $low || $upper > $high}]]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

# Simple table of reStructuredText, each column as wide as its widest cell.
proc study::rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }

    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule " "]
    set lines [list $rule [table_line $widths $header] $rule]
    foreach row $rows {
        lappend lines [table_line $widths $row]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc study::table_line {widths cells} {
    set line {}
    foreach width $widths cell $cells {
        append line [format "%-*s " $width $cell]
    }
    return [string trimright $line]
}

proc study::counted {count} {
    if {$count == 1} {
        return "1 sample"
    }
    return "$count samples"
}

proc study::samples_text {numbers} {
    if {[llength $numbers] == 1} {
        return "sample [lindex $numbers 0]"
    }
    return "samples [join [lrange $numbers 0 end-1] {, }] and [lindex $numbers end]"
}

proc study::corner_text {folder corner samples judged} {
    variable operating_point
    set count    [dict size $samples]
    set excluded [dict get $judged excluded]

    set text "The figures of [counted $count] at $corner (``$folder``) are\
            given in the following table."
    if {$excluded eq ""} {
        append text " Every sample passed the operating point check, so all\
                of them are kept."
    } else {
        set kept [expr {$count - [llength $excluded]}]
        set verb [expr {[llength $excluded] == 1 ? "is" : "are"}]
        append text " [string totitle [samples_text $excluded]] failed the\
                operating point check (``$operating_point`` past\
                [dict get [figure $operating_point] limit]\
                [dict get [figure $operating_point] unit]) and $verb kept out of\
                every other row, which leaves [counted $kept]."
    }

    set header {Figure Unit Limit Kept Least Mean Sigma Greatest Worst Sample Past}
    set rows {}
    foreach row [dict get $judged rows] {
        set figure [dict get $row figure]
        lassign [dict get $row worst] worst_number worst_value
        lappend rows [list ``$figure`` [dict get [figure $figure] unit] \
                [limit_text $figure] [dict get $row kept] \
                [decimals [dict get $row least]] [decimals [dict get $row mean]] \
                [decimals [dict get $row sigma]] [decimals [dict get $row greatest]] \
                [decimals $worst_value] [expr {$worst_number eq "" ? "n/a" : $worst_number}] \
                [dict get $row past]]
    }
    set lines [list [wrap $text] "" [rst_table $header $rows]]

    dict for {figure band} [dict get $judged bands] {
        lassign [dict get [figure $figure] limit] low high
        set unit [dict get [figure $figure] unit]
        if {[dict get $band low] eq ""} {
            set text "The three-sigma spread of ``$figure`` cannot be taken\
                    from [counted [dict get $band kept]], so its check fails."
        } else {
            set text "The mean less and plus three sigma of ``$figure`` are\
                    [decimals [dict get $band low]] $unit and\
                    [decimals [dict get $band high]] $unit,"
            if {[dict get $band failed]} {
                append text " past the limits of $low $unit to $high $unit, so its check fails."
            } else {
                append text " within the limits of $low $unit to $high $unit."
            }
        }
        lappend lines "" [wrap $text]
    }
    return [join $lines \n]
}

proc study::wrap {text} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc study::failures_text {corners} {
    set rows {}
    set bands {}
    foreach {corner judged} $corners {
        foreach failure [dict get $judged failed] {
            lassign $failure number figure value
            lappend rows [list $corner $number ``$figure`` [decimals $value] \
                    [limit_text $figure 1]]
        }
        dict for {figure band} [dict get $judged bands] {
            if {[dict get $band failed]} {
                lappend bands "``$figure`` fails its three-sigma check at $corner."
            }
        }
    }

    if {$rows eq ""} {
        set lines [list [wrap "No sample failed a binding limit. The stretch rows\
                are reported only."]]
    } else {
        set lines [list [wrap "The samples that failed a binding limit are listed\
                in the following table. The stretch rows are reported only, so\
                their samples are not listed."] "" \
                [rst_table {Corner Sample Figure Value Limit} $rows]]
    }
    if {$bands ne ""} {
        lappend lines "" [wrap [join $bands " "]]
    }
    return [join $lines \n]
}

proc study::report {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh benches/mismatch_study.tcl CONFIGURATION FOLDER ..."
    }
    set folders [lassign $arguments configuration]
    configure $configuration

    set corners {}
    set sections {}
    foreach folder $folders {
        set study  [read_folder $folder]
        set corner [dict get $study corner]
        if {[dict exists $corners $corner]} {
            error "$folder: corner $corner is already given by another folder"
        }
        set samples [dict get $study samples]
        set judged  [judge $samples]
        dict set corners $corner $judged
        lappend sections [corner_text $folder $corner $samples $judged]
    }

    set command "tclsh benches/mismatch_study.tcl [join $arguments { }]"
    set lines [list ".. generated by $command, do not edit" ""]
    foreach section $sections {
        lappend lines $section ""
    }
    lappend lines [failures_text $corners]
    return [join $lines \n]\n
}

proc study::main {arguments} {
    puts -nonewline [report $arguments]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $::argv} message]} {
        puts stderr "mismatch_study: $message"
        exit 1
    }
}
