# ----------------------------------------------------------------------------
# chains.tcl  sizes the edge chains and the trigger taper
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------

proc sizer::edge_of {path count index {returning 0}} {
    variable path_edges
    set last [dict get $path_edges $path]
    if {$returning} {
        set last [model::opposite $last]
    }
    return [expr {($count - 1 - $index) % 2 == 0 ? $last : [model::opposite $last]}]
}

# Predicted stages of a path at a corner: one dict per stage with its edge,
# input transition, load, delay, output transition and fan-out.
proc sizer::walk {kit path stages corner tin final_load {returning 0}} {
    set count [llength $stages]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set stage [lindex $stages $k]
        set edge [edge_of $path $count $k $returning]
        if {$k < $count - 1} {
            set next [lindex $stages [expr {$k + 1}]]
            set load [expr {[model::input_ff $corner $next $edge] + [wire_ff $kit [widest $stage] [widest $next]]}]
        } else {
            set load $final_load
        }
        set predicted [model::stage $corner $stage $edge $load $tin]
        dict set predicted delay [expr {[dict get $predicted delay] + [dict get $kit wire_ps $edge]}]
        lappend result [dict merge $predicted [dict create edge $edge tin $tin load $load]]
        set tin [dict get $predicted tout]
    }
    return $result
}

proc sizer::total_ps {walked} {
    set sum 0.0
    foreach stage $walked {
        set sum [expr {$sum + [dict get $stage delay]}]
    }
    return $sum
}

# Stages of a chain that grows geometrically from a first stage of input
# capacitance first_ff to the load.
proc sizer::geometric {kit count first_ff load_ff} {
    set per_um [input_per_um $kit rise]
    set stages {}
    for {set k 0} {$k < $count} {incr k} {
        set input [expr {$first_ff * pow($load_ff / $first_ff, double($k) / $count)}]
        lappend stages [inverter $kit [expr {$input / $per_um}]]
    }
    return $stages
}

# The chain of the path's parity whose delay at tt comes nearest to the
# target. It has the fewest stages that reach the target from the smallest
# first stage, and its first stage is then found by bisection. Fifty halvings
# of the range from the smallest stage to the load leave it far below the
# capacitance of one grid step of width.
proc sizer::chain {kit path tin load target {source {}}} {
    variable longest_chain
    variable search_steps
    set least [model::input_ff tt [inverter $kit 0.0] rise]
    set most [expr {max($least, $load)}]
    set count [expr {$path in {taper fre} ? 2 : 1}]
    set best {}
    for {} {$count <= $longest_chain} {incr count 2} {
        set slowest [geometric $kit $count $least $load]
        set delay [total_ps [walk $kit $path $slowest tt [input_edge $tin $source $slowest] $load]]
        if {$best eq "" || abs($delay - $target) < abs([lindex $best 1] - $target)} {
            set best [list $slowest $delay]
        }
        if {$delay < $target} {
            continue
        }

        # first stage between the smallest and the load
        set low $least
        set high $most
        for {set step 0} {$step < $search_steps} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            set stages [geometric $kit $count $middle $load]
            set delay [total_ps [walk $kit $path $stages tt [input_edge $tin $source $stages] $load]]
            if {abs($delay - $target) < abs([lindex $best 1] - $target)} {
                set best [list $stages $delay]
            }
            if {$delay > $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        break
    }
    if {$count > $longest_chain} {
        error [format "the %s chain reaches only %.0f ps of its %.0f ps target in %d stages" \
                   $path [lindex $best 1] $target $longest_chain]
    }
    return [lindex $best 0]
}

# Input transition of a candidate chain. A source, where given, is a command
# that takes the chain's first stage and returns the edge that the stage
# driving the chain gives into it.
proc sizer::input_edge {tin source stages} {
    if {$source eq ""} {
        return $tin
    }
    return [{*}$source [lindex $stages 0]]
}

# Taper of an even number of stages from the first stage of the kit file to
# the load on AB, with the fan-out nearest 4. Counts up to 12 cover a load
# 4^12 times the first stage at that fan-out.
proc sizer::taper {kit load} {
    set first [inverter $kit [dict get $kit taper_first wn] \
                   [expr {[dict get $kit taper_first wp] / double([dict get $kit taper_first wn])}]]
    set first_ff [model::input_ff tt $first rise]
    set ratio [expr {max($load / $first_ff, 1.0)}]
    set best 2
    for {set count 2} {$count <= 12} {incr count 2} {
        if {abs(log(pow($ratio, 1.0 / $count) / 4.0)) < abs(log(pow($ratio, 1.0 / $best) / 4.0))} {
            set best $count
        }
    }
    set fanout [expr {pow($ratio, 1.0 / $best)}]
    set per_um [input_per_um $kit rise]
    set stages [list $first]
    for {set k 1} {$k < $best} {incr k} {
        lappend stages [inverter $kit [expr {$first_ff * pow($fanout, $k) / $per_um}]]
    }
    return [dict create stages $stages fanout $fanout count $best ratio $ratio]
}
