# ----------------------------------------------------------------------------
# all.tcl  runs every test file under tests
# ----------------------------------------------------------------------------

package require tcltest 2.5

set testdir [file dirname [file normalize [info script]]]
set script  [file normalize [info script]]
set root    [file dirname $testdir]

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

set pending [file join $root signoff pending]
if {[info exists env(PENDING)]} {
    set pending $env(PENDING)
}

if {[llength $argv] % 2} {
    puts stderr "usage: tclsh tests/all.tcl ?-pending PATH? ?-testdir DIR? ?tcltest option value ...?"
    exit 2
}
set options {}
foreach {option value} $argv {
    if {$option eq "-pending"} {
        set pending $value
    } else {
        lappend options $option $value
    }
}

# Case names are only seen when the files are sourced here, so -singleproc
# stays at 1 whatever the command line says. An empty -relateddir keeps tcltest
# from descending into folders that hold an all.tcl, such as a fake suite.
tcltest::configure -testdir $testdir -file *.test -relateddir {}
set every_file [list [tcltest::matchFiles] [tcltest::skipFiles]]
tcltest::configure {*}$options -singleproc 1
set whole_suite [expr {[list [tcltest::matchFiles] [tcltest::skipFiles]] eq $every_file}]

# ----------------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------------

# runAllTests clears its counts before it returns, so they are copied in the
# cleanup hook. A test file that stops while loading never reaches its own
# cleanupTests, which is how it is told apart from one that finished.
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
set sourced  0
set finished {}

proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable numTestFiles
    if {[file normalize [info script]] ne $::script} {
        lappend ::finished [file tail [info script]]
        return
    }
    array set ::totals [array get numTests]
    set ::sourced $numTestFiles
}

# ----------------------------------------------------------------------------
# Case names
# ----------------------------------------------------------------------------

# tcltest reports no names, so each call of test is judged by which of its
# counters moved. Only the outermost call moves a counter; a nested case is
# known by name but neither passed nor failed.
set known   {}
set passing {}
set failing {}
set marks   {}

proc note_start {command operation} {
    lappend ::marks [list $::tcltest::numTests(Passed) $::tcltest::numTests(Failed)]
}

proc note_end {command code result operation} {
    lassign [lindex $::marks end] passed failed
    set ::marks [lrange $::marks 0 end-1]
    set name [lindex $command 1]
    dict set ::known $name {}
    if {$::tcltest::numTests(Failed) > $failed} {
        dict set ::failing $name {}
    } elseif {$::tcltest::numTests(Passed) > $passed} {
        dict set ::passing $name {}
    }
}

trace add execution ::tcltest::test enter note_start
trace add execution ::tcltest::test leave note_end

# ----------------------------------------------------------------------------
# Pending list
# ----------------------------------------------------------------------------

set problems {}
set misses   {}
set draws    {}

proc problem {text} {
    lappend ::problems $text
}

proc shown {path} {
    set path [file normalize $path]
    if {[string first $::root/ $path] == 0} {
        return [string range $path [string length $::root/] end]
    }
    return $path
}

# Fills misses with name and line number, and returns whether the list was read.
# A row with a short reason still lists its case, so the case is not reported
# a second time as unlisted.
proc read_pending {path} {
    set where [shown $path]
    if {![file exists $path]} {
        problem "pending list $where does not exist"
        return 0
    }
    if {![file isfile $path]} {
        problem "pending list $where is not a file"
        return 0
    }
    if {[catch {open $path} handle]} {
        problem "pending list $where cannot be read: $handle"
        return 0
    }
    if {[catch {read $handle} text]} {
        catch {close $handle}
        problem "pending list $where cannot be read: $text"
        return 0
    }
    close $handle

    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        if {![string match miss:* $key]} {
            continue
        }
        set name [string range $key 5 end]
        if {$name eq ""} {
            problem "$where:$number: a miss row names no test"
            continue
        }
        if {[regexp -all {\S+} $reason] < 3} {
            problem "$where:$number: $key needs a reason of three words or more"
        }
        if {[string match draw:* $name]} {
            dict set ::draws [string range $name 5 end] $number
            continue
        }
        dict set ::misses $name $number
    }
    return 1
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

tcltest::runAllTests

set broken [expr {max(0, $sourced - [llength $finished])}]
set passed $totals(Passed)
set failed [expr {$totals(Failed) + $broken}]

# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

if {$broken > 0} {
    problem "$broken of $sourced test files stopped while loading"
}
if {$passed + $failed == 0} {
    problem "no test ran"
}

set where  [shown $pending]
set listed {}
if {[read_pending $pending]} {
    foreach name [lsort [dict keys $failing]] {
        if {[dict exists $misses $name]} {
            lappend listed $name
        } else {
            problem "$name failed and has no miss row in $where"
        }
    }

    # A run narrowed by -file or -notfile never meets the cases of the files it
    # leaves out, so an unknown name is only reported on the whole suite.
    foreach name [lsort [dict keys $misses]] {
        set number [dict get $misses $name]
        if {![dict exists $known $name]} {
            if {$whole_suite} {
                problem "$where:$number: miss:$name names no test in the suite"
            }
        } elseif {[dict exists $passing $name] && ![dict exists $failing $name]} {
            problem "$where:$number: miss:$name is stale, the test passed; remove the row"
        }
    }

    # A size draw that no row sees is run by hand, outside this suite, so its
    # row must name a case kept under cases/draws.
    set cases [file join [tcltest::testsDirectory] cases draws]
    foreach name [lsort [dict keys $draws]] {
        if {![file isfile [file join $cases $name.devices]]} {
            problem "$where:[dict get $draws $name]: miss:draw:$name names no case in [shown $cases]"
        } else {
            lappend listed draw:$name
        }
    }
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

foreach name $listed {
    puts "miss: $name (listed)"
}
foreach text $problems {
    puts $text
}
puts "$passed passed, $failed failed"

exit [expr {[llength $problems] > 0}]
