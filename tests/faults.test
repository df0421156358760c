# ----------------------------------------------------------------------------
# faults.test  every planted fault builds on its own copy
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval faults {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases faults]
    variable configs {signoff/pulsegen.toml signoff/pulsegen_sg13g2.toml}
    variable scratch {}
    variable copies  0
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc faults::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The [[fault]] tables of a configuration, each a dict of its keys. Only
# quoted strings are read, as every key of a fault is one; anything else in
# a fault table is refused rather than skipped.
proc faults::entries {path} {
    set entries {}
    set entry   {}
    set inside  0
    set number  0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend entries $entry
            }
            set inside [expr {$line eq "\[\[fault\]\]"}]
            set entry {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            error "[file tail $path] line $number: '$line' is not a key with a quoted value"
        }
        if {[dict exists $entry $key]} {
            error "[file tail $path] line $number: $key is given twice"
        }
        dict set entry $key $value
    }
    if {$inside} {
        lappend entries $entry
    }

    foreach entry $entries {
        foreach key {name patch build fails} {
            if {![dict exists $entry $key]} {
                error "[file tail $path]: a fault has no $key"
            }
        }
    }
    return $entries
}

# Builds of every configuration, each patch and build command once.
proc faults::builds {} {
    variable root
    variable configs
    set builds {}
    foreach config $configs {
        foreach entry [entries [file join $root $config]] {
            dict set builds [list [dict get $entry patch] [dict get $entry build]] \
                [dict get $entry name]
        }
    }
    return $builds
}

# A copy of the checkout as it stands, tracked and untracked files alike,
# with nothing of build/.
proc faults::copy {} {
    variable root
    variable scratch
    variable copies
    if {$scratch eq ""} {
        set base /tmp
        if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
            set base $::env(TMPDIR)
        }
        set scratch [file normalize [file join $base faults.[pid]]]
        file delete -force $scratch
    }
    set folder [file join $scratch [incr copies]]
    set listed [exec git -C $root ls-files --cached --others --exclude-standard]
    foreach name [split $listed \n] {
        set source [file join $root $name]
        if {$name eq "" || ![file isfile $source]} {
            continue
        }
        file mkdir [file dirname [file join $folder $name]]
        file copy $source [file join $folder $name]
    }
    return $folder
}

# exit status of patch and build, with the tail of the build's output
proc faults::build {patch command} {
    variable root
    set folder [copy]
    if {[catch {exec patch -p1 -s -d $folder -i [file join $root $patch]} output]} {
        return [list patch $output]
    }
    set log [file join $folder fault_build.out]
    set status [catch {exec sh -c "cd '$folder' && $command > '$log' 2>&1"}]
    set tail [lrange [split [string trim [slurp $log]] \n] end-9 end]
    file delete -force $folder
    return [list $status [join $tail \n]]
}

# ----------------------------------------------------------------------------
# Reading the fault tables
# ----------------------------------------------------------------------------

test faults-entries-1 {two fault tables among other tables} {
    set found {}
    foreach entry [faults::entries [file join $faults::cases two.toml]] {
        lappend found [dict get $entry name] [dict get $entry fails]
    }
    set found
} {first spec:amplitude second lvs}

test faults-entries-2 {a value without quotes is refused} -body {
    faults::entries [file join $faults::cases unquoted.toml]
} -returnCodes error -result {unquoted.toml line 7: 'build = make kits' is not a key with a quoted value}

test faults-entries-3 {a fault without a build is refused} -body {
    faults::entries [file join $faults::cases no_build.toml]
} -returnCodes error -result {no_build.toml: a fault has no build}

test faults-entries-4 {a key given twice is refused} -body {
    faults::entries [file join $faults::cases twice.toml]
} -returnCodes error -result {twice.toml line 6: patch is given twice}

test faults-entries-5 {a missing configuration is refused} -body {
    faults::entries [file join $faults::cases absent.toml]
} -returnCodes error -match glob -result {couldn't open *absent.toml*}

# ----------------------------------------------------------------------------
# Patches
# ----------------------------------------------------------------------------

foreach {key name} [faults::builds] {
    lassign $key patch command
    test faults-header-$name "$patch says it is a deliberate test bug" {
        string match "This is a deliberate test bug.*" [faults::slurp [file join $faults::root $patch]]
    } 1
}

# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

# A fault whose build fails would be a crash under sign-off, not a catch.
foreach {key name} [faults::builds] {
    lassign $key patch command
    set label [string map {" " _} $command]
    test faults-build-$name-$label "$patch applies and '$command' exits 0" -body {
        faults::build $patch $command
    } -match glob -result {0 *}
}

file delete -force $faults::scratch
cleanupTests
