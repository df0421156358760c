# ----------------------------------------------------------------------------
# netlist.tcl  SPICE netlists of the cells from xschem in batch
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] devtable.tcl]

namespace eval netlist {}

# ----------------------------------------------------------------------------
# Expected contents
# ----------------------------------------------------------------------------

# The cell's port order is devtable::ports of the kind whose ports are the
# pins of the cell symbol, so a symbol in the wrong order is caught too.
proc netlist::cell_ports {path} {
    if {![file readable $path]} {
        error "no symbol $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 [^\{]*\{(.*)\}\s*$} $line -> properties]
                && [regexp {(?:^|\s)name=(\S+)} $properties -> name]} {
            lappend pins $name
        }
    }
    foreach kind [dict keys $devtable::kinds] {
        set ports [devtable::ports $kind]
        if {[lsort $ports] eq [lsort $pins]} {
            return $ports
        }
    }
    error "symbol $path has pins '$pins', which fit no cell kind"
}

# full model names of the devices of the kits given, or of every kit
proc netlist::kit_devices {{kits {}}} {
    if {[llength $kits] == 0} {
        set kits [devtable::kits]
    }
    set names {}
    foreach kit $kits {
        set values [devtable::kit $kit]
        foreach key {nfet pfet divider nfet_lvt pfet_lvt reference mim} {
            lappend names [dict get $values $key]
        }
    }
    return [lsort -unique $names]
}

# ----------------------------------------------------------------------------
# Netlist check
# ----------------------------------------------------------------------------

# cards, continuations joined and comments dropped
proc netlist::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend cards $line
        }
    }
    return $cards
}

proc netlist::check {text cell ports devices} {
    if {[string first "IS MISSING" $text] >= 0} {
        error "xschem left out an instance whose symbol it could not find"
    }

    set subckts [dict create]
    set calls {}
    set where {the top level}
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set head [lindex $words 0]
        switch -glob -- [string tolower $head] {
            .subckt {
                set where [lindex $words 1]
                set end [lsearch -glob $words *=*]
                if {$end < 0} {
                    set end [llength $words]
                }
                dict set subckts $where [lrange $words 2 $end-1]
            }
            .ends {
                set where {the top level}
            }
            .* {}
            x* {
                set end [lsearch -glob $words *=*]
                if {$end < 0} {
                    set end [llength $words]
                }
                lappend calls [list $where $head [lindex $words $end-1] [lrange $words 1 $end-2]]
            }
            default {
                error "$head in $where is not an X call, which the kit models need"
            }
        }
    }

    # top cell
    if {![dict exists $subckts $cell]} {
        error "no .subckt $cell"
    }
    if {[dict get $subckts $cell] ne $ports} {
        error ".subckt $cell has ports '[dict get $subckts $cell]', the cell has '$ports'"
    }

    # every call is a kit device or a sub-circuit of this netlist
    foreach call $calls {
        lassign $call where name model nodes
        if {[dict exists $subckts $model]} {
            set want [llength [dict get $subckts $model]]
            if {[llength $nodes] != $want} {
                error "$name in $where connects [llength $nodes] nets to $model, which has $want ports"
            }
        } elseif {$model ni $devices} {
            error "$name in $where calls '$model', which is neither a kit device nor defined in the netlist"
        }
    }
}

# ----------------------------------------------------------------------------
# xschem runs
# ----------------------------------------------------------------------------

proc netlist::first_problem {log} {
    foreach pattern {{not found} {^Error} {error|warning|cannot|can't}} {
        foreach line [split $log \n] {
            if {[regexp -nocase $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return "no diagnostic in the log"
}

proc netlist::run {xschem rcfile schdir outdir cell devices} {
    set schematic [file join $schdir $cell.sch]
    set target    [file join $outdir $cell.spice]
    set partial   $cell.spice.[pid].partial
    set written   [file join $outdir $partial]
    set logfile   [file join $outdir $cell.xschem.log]
    if {![file readable $schematic]} {
        error "no schematic $schematic"
    }
    set ports [cell_ports [file join $schdir $cell.sym]]
    if {[file isdirectory $target]} {
        error "cannot write $target: it is a directory"
    }
    file delete -force $target $logfile

    # The kit xschemrc opens the bespice TCP port 2022; switch it off so that
    # runs beside an open xschem or another build do not fight over it.
    set settings [join [list \
        {set undo_type memory} \
        {set top_is_subckt 1} \
        {set bespice_listen_port {}} \
        [list append XSCHEM_LIBRARY_PATH :$schdir]] {; }]
    set command [list $xschem -n -s -q -x -r --rcfile $rcfile --tcl $settings \
                     -o $outdir -N $partial $schematic]

    # Run, and count an error in the rcfile as a failure, because xschem
    # goes on to netlist with its library path cut short.
    set how {}
    if {[catch {exec {*}$command < /dev/null 2>@1} log options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set how "exited [lindex $code 2]" }
            CHILDKILLED { set how "was killed by [lindex $code 2]" }
            default     { set how "did not run" }
        }
    } elseif {![file exists $written] || [file size $written] == 0} {
        set how "wrote no netlist"
    } elseif {[regexp {Tcl_AppInit\(\) error} $log]} {
        set how "stopped in its rcfile"
    } elseif {[regexp {Symbol not found} $log]} {
        set how "missed a symbol"
    }
    if {$how ne ""} {
        file delete -force $written
        set handle [open $logfile w]
        puts $handle [join $command]
        puts -nonewline $handle $log
        close $handle
        error "xschem $how on $cell: [first_problem $log] (log in $logfile)"
    }

    # check
    set handle [open $written r]
    set text [read $handle]
    close $handle
    if {[catch {check $text $cell $ports $devices} problem]} {
        file delete -force $written
        error "$target: $problem"
    }
    file rename -force $written $target
}

proc netlist::run_all {schdir outdir cells {kit sky130}} {
    global env
    set values [devtable::kit $kit]
    set xschem [auto_execok xschem]
    if {$xschem eq ""} {
        error "xschem is not on the PATH"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set pdk [dict get $values pdk]
    set rcfile [file join $env(PDK_ROOT) $pdk libs.tech xschem xschemrc]
    if {![file readable $rcfile]} {
        error "no kit xschemrc at $rcfile"
    }

    # xschem keeps its state in ~/.xschem; make it here so that a missing or
    # read-only HOME stops the run with a plain message.
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        error "HOME is not set"
    }
    file mkdir [file join $env(HOME) .xschem]

    # Set PDK and PWD for the runs and put them back after. Both kit xschemrc
    # files build their paths from env(PDK), which names one kit for the
    # whole machine, and the SG13G2 one stops half way without env(PWD).
    set saved {}
    foreach {name value} [list PDK $pdk PWD [pwd]] {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }

    file mkdir $outdir
    set devices [kit_devices $kit]
    try {
        foreach cell $cells {
            run [lindex $xschem 0] $rcfile [file normalize $schdir] [file normalize $outdir] $cell $devices
            puts "netlist: [file join $outdir $cell.spice]"
        }
    } finally {
        foreach name {PDK PWD} {
            if {[dict exists $saved $name]} {
                set env($name) [dict get $saved $name]
            } else {
                unset env($name)
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set kit sky130
    if {[lindex $argv 0] eq "-kit"} {
        set kit  [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh sizer/netlist.tcl ?-kit KIT? SCHDIR OUTDIR CELL..."
        exit 1
    }
    lassign $argv schdir outdir
    if {[catch {netlist::run_all $schdir $outdir [lrange $argv 2 end] $kit} result]} {
        puts stderr "netlist: [lindex [split $result \n] 0]"
        exit 1
    }
}
