# Input-pair study search and choice

namespace eval okaweave::study {
    # keys that every point's result must hold, with their units
    variable result_keys {
        ratio {} l um w um fingers {}
        noise_1k_nv nV/rtHz noise_100k_nv nV/rtHz hand_noise_1k_nv nV/rtHz hand_noise_100k_nv nV/rtHz
        range_4c_v V range_4a_v V
        cc_ff_pf pF hand_cc_ff_pf pF cc_pf pF cc_corner {} pm_deg deg ugf_mhz MHz ugf_corner {}
        vgs1_v V floor_v V window_room_mv mV window_corner {}
        offset_mv mV area_pair_um2 um2 area_cc_um2 um2
    }

    # design margins of the choice
    variable margins {
        ugf_min_mhz 5.5
        pm_min_deg 55
        offset_max_mv 10
        window_min_mv 50
    }
}

# Bisect between low and high for a fixed number of steps
# meets is a command that takes a value and returns 1 where that value
# meets its target. Exactly one end must meet. The end that meets after
# the last step is returned, with every trial as value and verdict.
# scale log halves the ratio of the ends, linear their difference.
proc okaweave::study::bisect {meets low high steps {scale log}} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "bisect: the ends '$low' and '$high' must be numbers with low under high"
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "bisect: the step count must be a whole number of at least 1, got '$steps'"
    }
    if {$scale ni {log linear}} {
        error "bisect: the scale must be log or linear, got '$scale'"
    }
    if {$scale eq "log" && $low <= 0} {
        error "bisect: a log scale needs ends above zero, got $low"
    }

    # check the ends
    set trials {}
    set low_meets [verdict $meets $low]
    lappend trials $low $low_meets
    set high_meets [verdict $meets $high]
    lappend trials $high $high_meets
    if {$low_meets == $high_meets} {
        set word [expr {$low_meets ? "meet" : "miss"}]
        error "bisect: both ends $low and $high $word the target, so the range holds no crossing"
    }

    # halve the bracket
    for {set step 0} {$step < $steps} {incr step} {
        if {$scale eq "log"} {
            set middle [expr {sqrt($low * $high)}]
        } else {
            set middle [expr {($low + $high) / 2.0}]
        }
        set middle_meets [verdict $meets $middle]
        lappend trials $middle $middle_meets
        if {$middle_meets == $low_meets} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create value [expr {$low_meets ? $low : $high}] trials $trials]
}

# one verdict, which must be 0 or 1
proc okaweave::study::verdict {meets value} {
    set result [uplevel #0 [list {*}$meets $value]]
    if {$result ni {0 1}} {
        error "bisect: the target test at $value gave '$result', not 0 or 1"
    }
    return $result
}

# Read one point's result file
# The file holds a dict with every key of result_keys. A missing file, a
# missing key or a figure that is not a number stops the study.
proc okaweave::study::read_result {path} {
    variable result_keys
    if {![file readable $path]} {
        error "study: can't read the result file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "study: $path is not a dict of names and figures"
    }
    foreach {key unit} $result_keys {
        if {![dict exists $text $key]} {
            error "study: $path has no $key"
        }
        set value [dict get $text $key]
        if {$key in {cc_corner ugf_corner window_corner}} {
            if {![regexp {^[a-z_]+$} $value]} {
                error "study: $key in $path is '$value', not a corner name"
            }
        } elseif {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "study: $key in $path is '$value', not a number"
        }
    }
    return $text
}

# every design margin that a point misses, a line each
proc okaweave::study::misses {point} {
    variable margins
    set missed {}
    if {[dict get $point ugf_mhz] < [dict get $margins ugf_min_mhz]} {
        lappend missed [format "unity-gain frequency %.3f MHz at %s, under %g MHz" \
            [dict get $point ugf_mhz] [dict get $point ugf_corner] [dict get $margins ugf_min_mhz]]
    }
    if {[dict get $point pm_deg] < [dict get $margins pm_min_deg]} {
        lappend missed [format "phase margin %.2f degrees at %s, under %g degrees" \
            [dict get $point pm_deg] [dict get $point cc_corner] [dict get $margins pm_min_deg]]
    }
    if {[dict get $point offset_mv] > [dict get $margins offset_max_mv]} {
        lappend missed [format "offset 3 sigma %.3f mV, over %g mV" \
            [dict get $point offset_mv] [dict get $margins offset_max_mv]]
    }
    if {[dict get $point window_room_mv] < [dict get $margins window_min_mv]} {
        lappend missed [format "common-mode window %.1f mV inside VCM at %s, under %g mV" \
            [dict get $point window_room_mv] [dict get $point window_corner] [dict get $margins window_min_mv]]
    }
    return $missed
}

# drawn area of a point, both pair cells and both Cc arrays
proc okaweave::study::area {point} {
    return [expr {2 * ([dict get $point area_pair_um2] + [dict get $point area_cc_um2])}]
}

# Pick the point of least area among those that miss nothing
# points is a dict of name and result. Returns the chosen name; with no
# point left the study has no choice and stops.
proc okaweave::study::choose {points} {
    if {[dict size $points] == 0} {
        error "study: no points to choose from"
    }
    set found 0
    dict for {name point} $points {
        if {[llength [misses $point]] > 0} {
            continue
        }
        if {!$found || [area $point] < [area [dict get $points $chosen]]} {
            set chosen $name
            set found 1
        }
    }
    if {!$found} {
        error "study: every point misses a design margin, so none can be chosen"
    }
    return $chosen
}
