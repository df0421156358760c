# ----------------------------------------------------------------------------
# window.tcl  predicted lobes and the sizer's window check
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Lobes
# ----------------------------------------------------------------------------

# Predicted lobes and duration at a corner and source setting, ps. The two
# cells are sized alike, so both ramps cross together.
proc sizer::lobes {design corner vtune {residual {}}} {
    set kit [dict get $design kit]
    if {$residual eq ""} {
        set residual [residuals $design $corner]
    }
    set crossing [crossing_ps $kit [dict get $design bias] [dict get $design cell] $corner $vtune]
    set positive [expr {$crossing + [dict get $residual positive]}]
    set negative [expr {$crossing + [dict get $residual negative]}]
    return [dict create crossing $crossing positive $positive negative $negative \
                duration [expr {$positive + $negative + [dict get $kit tails_ns $corner] * 1e3}]]
}

# Figures of the window check at the design as sized. They hold, per corner,
# the ratio of each lobe and of the duration between the span ends, and the
# duration at ss at the top of the span in ns.
proc sizer::window_figures {design} {
    variable corners
    set kit [dict get $design kit]
    lassign [dict get $kit span] bottom top
    set figures [dict create]
    foreach corner $corners {
        set residual [residuals $design $corner]
        set low  [lobes $design $corner $bottom $residual]
        set high [lobes $design $corner $top $residual]
        foreach key {positive negative duration} {
            set least [dict get $low $key]
            dict set figures $corner $key [expr {$least > 0 ? [dict get $high $key] / $least : 0.0}]
        }
        if {$corner eq "ss"} {
            dict set figures longest_ns [expr {[dict get $high duration] * 1e-3}]
        }
    }
    return $figures
}

# Least and greatest target at mid-span at tt that the window holds, by
# bisection on the mid-span lobe with the chains as sized. Fifty halvings of
# the 1 ps to 5000 ps range leave it under 1e-11 ps wide.
proc sizer::window {design} {
    variable search_steps
    set kit [dict get $design kit]
    set residual [residuals $design tt]
    set offset [expr {[dict get $kit tails_ns tt] * 1e3 + [dict get $residual positive] + [dict get $residual negative]}]
    set limits {}
    foreach {kind low high} {least 1.0 5000.0 greatest 1.0 5000.0} {
        for {set step 0} {$step < $search_steps} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            if {[catch {side_for_lobe $design $middle} side]} {
                set low $middle
                continue
            }
            set trial [dict replace $design cell [dict replace [dict get $design cell] side $side]]
            set figures [window_figures $trial]
            if {$kind eq "least"} {
                if {[llength [ratio_failures $figures]]} { set low $middle } else { set high $middle }
            } else {
                if {[llength [duration_failures $figures]]} { set high $middle } else { set low $middle }
            }
        }
        lappend limits [expr {(2 * ($kind eq "least" ? $high : $low) + $offset) * 1e-3}]
    }
    return $limits
}

# Refuses a design whose pairs miss the span or whose prediction misses the
# window, naming every limit that failed and the window's computed limits.
proc sizer::check_cells {design} {
    set kit [dict get $design kit]
    set failures [common_mode_failures $kit [dict get $design bias] [dict get $design cell]]
    if {[llength $failures]} {
        error "the pair's common-mode range misses the span on [dict get $kit name]: [join $failures {; }]"
    }
    set failures [window_failures [window_figures $design]]
    if {[llength $failures]} {
        lassign [window $design] least greatest
        error [format "target %.3f ns lies outside the window of %.3f ns to %.3f ns on %s: %s" \
                   [dict get $design target] $least $greatest [dict get $kit name] [join $failures {; }]]
    }
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

# Window limits on the figures of window_figures. Returns the limits that
# failed, the ratios first.
proc sizer::window_failures {figures} {
    return [concat [ratio_failures $figures] [duration_failures $figures]]
}

# Ratios that a longer target raises, and the duration that it lengthens, so
# the window's bisection bounds the target from either side with each.
proc sizer::ratio_failures {figures} {
    variable ratio_hold
    variable corners
    set failures {}
    foreach corner $corners {
        foreach key {positive negative duration} {
            set ratio [dict get $figures $corner $key]

            # Rounding to six decimals lets a ratio that meets the hold within
            # floating-point error pass. The test is negated so that a figure
            # that compares false either way (NaN) is never passed.
            if {!([format %.6f $ratio] >= $ratio_hold)} {
                lappend failures [format "the %s ratio is %.3f at %s, below %.2f" \
                                      [expr {$key eq "duration" ? "duration" : "$key-lobe"}] $ratio $corner $ratio_hold]
            }
        }
    }
    return $failures
}

proc sizer::duration_failures {figures} {
    variable duration_hold_ns
    set longest [dict get $figures longest_ns]

    # rounded and negated as for the ratios
    if {!([format %.6f $longest] <= $duration_hold_ns)} {
        return [list [format "the duration at ss at the top of the span is %.3f ns, above %.2f ns" \
                          $longest $duration_hold_ns]]
    }
    return {}
}
