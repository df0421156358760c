# ----------------------------------------------------------------------------
# char.tcl  runs the characterisation benches and writes the tables
# ----------------------------------------------------------------------------

namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    variable active  0
    variable results [dict create]
    variable number  {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

source [file join $char::here tables.tcl]
source [file join $char::here benches.tcl]

# ----------------------------------------------------------------------------
# Kits
# ----------------------------------------------------------------------------

proc char::kit_names {folder} {
    set names {}
    foreach path [lsort [glob -nocomplain -directory $folder *.tcl]] {
        lappend names [file rootname [file tail $path]]
    }
    return $names
}

# Reads a kit file and resolves its model paths, which must all exist.
proc char::kit {folder name} {
    set names [kit_names $folder]
    if {$name ni $names} {
        error "unknown kit '$name' (kits: [join $names {, }])"
    }
    set kit [source [file join $folder $name.tcl]]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the models of $name cannot be found"
    }
    set library [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [dict get $kit library]]
    if {![file isfile $library]} {
        error "$name: model library $library does not exist"
    }
    dict set kit library_path $library
    set osdi {}
    foreach path [dict get $kit osdi] {
        set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $path]
        if {![file isfile $path]} {
            error "$name: compiled model $path does not exist"
        }
        lappend osdi $path
    }
    dict set kit osdi_paths $osdi
    return $kit
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The kit's behaviour is set as sign-off sets it, because multi-finger
# devices read differently without it.
proc char::spiceinit {kit} {
    set lines [list "set num_threads=1"]
    if {[dict get $kit behaviour] ne ""} {
        lappend lines "set ngbehavior=[dict get $kit behaviour]"
    }
    foreach path [dict get $kit osdi_paths] {
        lappend lines "osdi '$path'"
    }
    return [join $lines \n]\n
}

proc char::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc char::start {id run} {
    variable active
    variable results
    set folder [dict get $run folder]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder deck.sp] [dict get $run deck]
    write_file [file join $folder .spiceinit] [spiceinit [dict get $run kit]]

    # the child takes its working folder from ours, for its .spiceinit
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$failed} {
        dict set results $id [dict create status 1 output "cannot start ngspice: $channel"]
        return
    }
    fconfigure $channel -blocking 0
    dict set results $id [dict create status {} output {}]
    fileevent $channel readable [list char::collect $id $channel $folder]
    incr active
}

proc char::collect {id channel folder} {
    variable active
    variable results
    set output [dict get $results $id output][read $channel]
    dict set results $id output $output
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    write_file [file join $folder run.log] $output
    dict set results $id status $status
    incr active -1
}

# Runs every deck, at most jobs at a time, one ngspice thread each.
proc char::run_all {runs jobs} {
    variable active
    variable results
    set results [dict create]
    set ::env(OMP_NUM_THREADS) 1
    set queue [dict keys $runs]
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $jobs && [llength $queue] > 0} {
            set id [lindex $queue 0]
            set queue [lrange $queue 1 end]
            start $id [dict get $runs $id]
        }
        if {$active > 0} {
            vwait char::active
        }
    }
    return $results
}

# Figures a run printed as 'name = number', checked against those it must print.
proc char::figures {name output expected} {
    variable number
    set errors {}
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*Error\M} $line]} {
            lappend errors [string trim $line]
        } elseif {[regexp {^([a-z_][a-z0-9_]*)\s*=\s*(\S+)} $line -> key value]} {
            if {[dict exists $values $key]} {
                continue
            }
            if {![regexp "^${number}\$" $value]} {
                error "$name: ngspice printed $key as '$value', which is no number"
            }
            dict set values $key [expr {double($value)}]
        }
    }
    if {$errors ne ""} {
        error "$name: ngspice reported [lindex $errors 0]"
    }
    set missing {}
    foreach key $expected {
        if {![dict exists $values $key]} {
            lappend missing $key
        }
    }
    if {$missing ne ""} {
        error "$name: ngspice printed no [lindex $missing 0]\
                ([llength $missing] of [llength $expected] figures missing)"
    }
    return $values
}

# ----------------------------------------------------------------------------
# Figures into rows
# ----------------------------------------------------------------------------

# Least-squares slope of y against x.
proc char::slope {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a slope needs two or more points, with one y for each x"
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "a slope needs two or more different x values"
    }
    return [expr {$sxy / $sxx}]
}

proc char::main_rows {kit corner values} {
    set half [expr {[dict get $kit vdd] / 2.0}]
    lassign [bench::widths $kit] unit_wn unit_wp
    set rows {}
    foreach type {n p} model [list [dict get $kit nfet] [dict get $kit pfet]] \
            unit [list $unit_wn $unit_wp] edge {tf tr} {
        set scale_index 0
        foreach scale [dict get $kit scales] {
            incr scale_index
            set s $scale_index
            set width [expr {$scale * $unit}]
            set loads  {}
            set delays {}
            set index 0
            foreach load [dict get $kit loads_ff] {
                incr index
                lappend loads [expr {$scale * $load * 1e-15}]
                lappend delays [dict get $values $edge${s}_$index]
            }
            set charge {}
            foreach name {qgr qgf qdr qdf} {
                lappend charge [table::sig4 [expr {abs([dict get $values ${name}_${type}_$s])
                        / $half / $width * 1e15}]]
            }
            lappend rows [list $model $corner [table::sig4 $width] \
                [table::sig4 [expr {[slope $loads $delays] * $width}]] \
                {*}$charge \
                [table::sig4 [expr {[dict get $values isat_${type}_$s] / $width * 1e6}]]]
        }
    }
    return $rows
}

proc char::pair_rows {kit corner values} {
    set rows {}
    foreach point [bench::pair_points $kit] {
        lassign $point tag model type length vsb
        set density_index 0
        foreach density [dict get $kit pair_densities] {
            incr density_index
            lappend rows [list $model $corner [table::sig4 $length] \
                [table::sig4 $vsb] [table::sig4 $density] \
                [table::sig4 [dict get $values vgs${tag}_$density_index]]]
        }
    }
    return $rows
}

proc char::transition_rows {kit values} {
    set rows {}
    foreach stage [bench::stages $kit] {
        lassign $stage stage_tag ratio fanout
        foreach edge {fall rise} {
            set letter [string index $edge 0]
            set transition_index 0
            foreach transition [dict get $kit transitions_ps] {
                incr transition_index
                set tag ${transition_index}_$stage_tag
                lappend rows [list [table::sig4 $ratio] [table::sig4 $fanout] \
                    $edge [table::sig4 $transition] \
                    [table::sig4 [expr {[dict get $values d$letter$tag] * 1e12}]] \
                    [table::sig4 [expr {[dict get $values s$letter$tag] * 1e12}]]]
            }
        }
    }
    return $rows
}

proc char::threshold_rows {kit values} {
    set rows {}
    set ratio_index 0
    foreach ratio [dict get $kit ratios] {
        incr ratio_index
        lappend rows [list [table::sig4 $ratio] [table::sig4 [dict get $values vm$ratio_index]]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

set char::columns {
    main       {device corner w_um reff_ohm_um cg_rise_ff_um cg_fall_ff_um
                cd_rise_ff_um cd_fall_ff_um isat_ua_um}
    pair       {device corner l_um vsb_v j_ua_um vgs_v}
    transition {ratio fanout out_edge tin_ps delay_ps tout_ps}
    threshold  {ratio vm_v}
}

# Writes the tables of one kit into a scratch folder, then puts that folder in
# place of the old one, so a failed run never leaves a partial set behind.
proc char::write_kit {folder command tables} {
    variable columns
    set scratch $folder.partial
    file delete -force $scratch
    file mkdir $scratch
    if {[catch {
        dict for {name rows} $tables {
            table::write [file join $scratch $name.tab] $command \
                    [dict get $columns $name] $rows
        }
    } message]} {
        file delete -force $scratch
        error $message
    }
    file delete -force $folder
    file rename $scratch $folder
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc char::usage {} {
    return "usage: tclsh char/char.tcl ?-out DIR? ?-runs DIR? ?-jobs N? ?-corners LIST? ?-kits DIR? KIT ..."
}

proc char::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc char::main {arguments} {
    variable root
    variable here
    set options [dict create -out [file join $root char] \
        -runs [file join $root build char runs] -jobs [cores] -corners {} \
        -kits [file join $here kits]]
    set command "tclsh char/char.tcl [join $arguments]"
    set names {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[dict exists $options $word]} {
            if {[llength $arguments] == 0} {
                error "$word needs a value\n[usage]"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string index $word 0] eq "-"} {
            error "unknown option $word\n[usage]"
        } else {
            lappend names $word
        }
    }
    if {$names eq ""} {
        error "no kit named\n[usage]"
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number of one or more, not '$jobs'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    # every kit and corner is checked before anything runs
    set kits [dict create]
    foreach name $names {
        set kit [kit [dict get $options -kits] $name]
        set corners [split [dict get $options -corners] ,]
        if {$corners eq ""} {
            set corners [dict keys [dict get $kit corners]]
        }
        foreach corner $corners {
            if {![dict exists $kit corners $corner]} {
                error "$name has no corner '$corner' (corners: [join [dict keys [dict get $kit corners]] {, }])"
            }
        }
        dict set kit chosen $corners
        dict set kits $name $kit
    }

    set runs [dict create]
    dict for {name kit} $kits {
        foreach corner [dict get $kit chosen] {
            set benches main
            if {$corner eq "tt"} {
                lappend benches transition
            }
            foreach bench $benches {
                set deck [bench::$bench $kit $corner]
                dict set runs $name/${bench}_$corner [dict merge $deck [dict create \
                    kit $kit folder [file join [dict get $options -runs] $name ${bench}_$corner]]]
            }
        }
    }

    set results [run_all $runs $jobs]

    set failures {}
    dict for {name kit} $kits {
        if {[catch {
            set tables [dict create main {} pair {}]
            foreach corner [dict get $kit chosen] {
                foreach bench {main transition} {
                    set id $name/${bench}_$corner
                    if {![dict exists $runs $id]} {
                        continue
                    }
                    set result [dict get $results $id]
                    set log [file join [dict get $runs $id folder] run.log]
                    if {[dict get $result status] != 0} {
                        set tail [lrange [split [string trim [dict get $result output]] \n] end-19 end]
                        error "$id: ngspice failed (see $log)\n[join $tail \n]"
                    }
                    set values [figures $id [dict get $result output] \
                            [dict get $runs $id figures]]
                    if {$bench eq "main"} {
                        dict lappend tables main {*}[main_rows $kit $corner $values]
                        dict lappend tables pair {*}[pair_rows $kit $corner $values]
                    } else {
                        dict set tables transition [transition_rows $kit $values]
                        dict set tables threshold [threshold_rows $kit $values]
                    }
                }
            }
            file mkdir [dict get $options -out]
            write_kit [file join [dict get $options -out] $name] $command $tables
        } message]} {
            lappend failures $message
        } else {
            puts "char: $name tables written under [dict get $options -out]/$name"
        }
    }
    if {$failures ne ""} {
        error [join $failures \n]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $::argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
