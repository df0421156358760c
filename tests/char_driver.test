# ----------------------------------------------------------------------------
# char_driver.test  characterisation driver on bad input
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval driver {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cases  [file join $root tests cases char]
    variable tclsh  [info nameofexecutable]
    variable script [file join $root char char.tcl]
    variable runs   0
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc driver::scratch {} {
    variable runs
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set path [file join $base char_driver.[pid] [incr runs]]
    file delete -force $path
    file mkdir $path
    return $path
}

# Runs the driver with the environment changed as given (an empty value
# removes the variable), and returns its exit code and output.
proc driver::run {environment args} {
    variable tclsh
    variable script
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        } else {
            lappend saved $name {}
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set code 0
    if {[catch {exec $tclsh $script {*}$args 2>@1} output options]} {
        set code -1
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] eq "CHILDSTATUS"} {
            set code [lindex $reason 2]
            regsub {\nchild process exited abnormally$} $output {} output
        }
    }
    foreach {name value} $saved {
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    return [list $code [string map [list $::env(PDK_ROOT) {$PDK_ROOT}] $output]]
}

# A stand-in ngspice ahead of the real one on PATH.
proc driver::path_with {folder} {
    variable cases
    return [file join $cases $folder]:$::env(PATH)
}

proc driver::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Refused before any run
# ----------------------------------------------------------------------------

test driver-1 {an unknown kit stops the run} {
    driver::run {} -out [driver::scratch] nokit
} {1 {char: unknown kit 'nokit' (kits: ihp-sg13g2, sky130)}}

test driver-2 {a corner the kit does not have stops the run} {
    driver::run {} -out [driver::scratch] -corners tt,sf sky130
} {1 {char: sky130 has no corner 'sf' (corners: tt, ss, ff)}}

test driver-3 {a missing model library stops the run} {
    driver::run {} -out [driver::scratch] -kits [file join $driver::cases missing_library] sky130
} {1 {char: sky130: model library $PDK_ROOT/sky130A/libs.tech/combined/missing.lib.spice does not exist}}

test driver-4 {a missing compiled model stops the run} {
    driver::run {} -out [driver::scratch] -kits [file join $driver::cases missing_osdi] ihp-sg13g2
} {1 {char: ihp-sg13g2: compiled model $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/missing.osdi does not exist}}

test driver-5 {no kit root stops the run} {
    driver::run {PDK_ROOT {}} -out [driver::scratch] sky130
} {1 {char: PDK_ROOT is not set, so the models of sky130 cannot be found}}

test driver-6 {a count of no jobs is refused} {
    driver::run {} -out [driver::scratch] -jobs 0 sky130
} {1 {char: -jobs must be a whole number of one or more, not '0'}}

test driver-7 {an unknown option is refused} {
    lindex [driver::run {} -fast sky130] 0
} 1

test driver-8 {no kit named is refused} {
    lindex [driver::run {}] 0
} 1

test driver-9 {no ngspice on PATH stops the run} {
    driver::run [list PATH [driver::scratch]] -out [driver::scratch] sky130
} {1 {char: ngspice is not on PATH}}

# ----------------------------------------------------------------------------
# Failed runs leave no table
# ----------------------------------------------------------------------------

test driver-10 {a failing ngspice stops the run and writes nothing} {
    set out [driver::scratch]
    lassign [driver::run [list PATH [driver::path_with ngspice_fails]] \
        -out $out -runs [driver::scratch] -corners tt sky130] code output
    list $code [regexp {ngspice failed} $output] [file exists [file join $out sky130]] \
        [glob -nocomplain -directory $out *]
} {1 1 0 {}}

test driver-11 {an ngspice that prints no figure stops the run} {
    set out [driver::scratch]
    lassign [driver::run [list PATH [driver::path_with ngspice_silent]] \
        -out $out -runs [driver::scratch] -corners tt sky130] code output
    list $code [regexp {ngspice printed no tf1} $output] [file exists [file join $out sky130]]
} {1 1 0}

test driver-12 {a failed run leaves the earlier tables as they were} {
    set out [driver::scratch]
    file mkdir [file join $out sky130]
    file copy [file join $driver::cases base.tab] [file join $out sky130 main.tab]
    lassign [driver::run [list PATH [driver::path_with ngspice_fails]] \
        -out $out -runs [driver::scratch] -corners tt sky130] code output
    list $code [glob -nocomplain -tails -directory $out *] \
        [glob -nocomplain -tails -directory [file join $out sky130] *] \
        [expr {[driver::read_text [file join $out sky130 main.tab]] eq
               [driver::read_text [file join $driver::cases base.tab]]}]
} {1 sky130 main.tab 1}

test driver-13 {each run has its own folder with its deck and log} {
    set runs [driver::scratch]
    driver::run [list PATH [driver::path_with ngspice_silent]] \
        -out [driver::scratch] -runs $runs -corners tt sky130
    lsort [glob -nocomplain -tails -directory [file join $runs sky130] */*]
} {main_tt/deck.sp main_tt/run.log transition_tt/deck.sp transition_tt/run.log}

cleanupTests
