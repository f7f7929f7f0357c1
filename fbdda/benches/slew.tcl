# FBDDA slew rate and class AB drive

# Usage: tclsh fbdda/benches/slew.tcl FILE
# Reads the table that slew.sp writes (time, input, output and one
# finger's current of each output device) and prints sr_vus, the smaller
# of the rising and falling 10 to 90 % slew of the output, and
# drive_ratio, the greatest peak current of an output device during the
# measured steps over its current at the first sample.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval okaweave::slew {
    variable devices {m9a m9b m10a m10b}
}

# full steps of the input: from below 10 % of its range to above 90 %,
# or back, each as a list of direction and mid-level crossing time
proc okaweave::slew::edges {times input} {
    set low [tcl::mathfunc::min {*}$input]
    set high [tcl::mathfunc::max {*}$input]
    set range [expr {$high - $low}]
    if {$range <= 0} {
        error "slew: the input never moves"
    }
    set middle [expr {($low + $high) / 2.0}]
    set state ""
    set since ""
    set result {}
    foreach time $times value $input {
        if {$value < $low + 0.1 * $range} {
            set now low
        } elseif {$value > $high - 0.1 * $range} {
            set now high
        } else {
            continue
        }
        if {$state ne "" && $now ne $state} {
            set direction [expr {$now eq "high" ? "rise" : "fall"}]
            lappend result [list $direction [okaweave::wave::crossing $times $input $middle $since]]
        }
        set state $now
        set since $time
    }
    return $result
}

# 10 to 90 % slew of the output after an edge, in V/us
# The levels are read 2 % of the hold before each edge's middle, because
# the input pair's and Cc's feedthrough moves the output within the 1 ns
# edge itself. The output must have settled to 1 % of its step and must
# reach the input's level to 2 % of the input's step, so a buffer that
# loses its common mode reads as a failure, not as a slow edge.
proc okaweave::slew::edge_rate {times input output direction start stop} {
    set guard [expr {0.02 * ($stop - $start)}]
    set before [expr {$start - $guard}]
    set after [expr {$stop - $guard}]
    set initial [okaweave::wave::value_at $times $output $before]
    set final [okaweave::wave::value_at $times $output $after]
    set step [expr {$final - $initial}]
    if {($direction eq "rise") != ($step > 0) || $step == 0} {
        error "slew: the output steps [format %.4g $step] V on a $direction of the input"
    }
    set tail [okaweave::wave::value_at $times $output [expr {$stop - 0.1 * ($stop - $start)}]]
    if {abs($final - $tail) > 0.01 * abs($step)} {
        error "slew: the output hasn't settled within the hold after the $direction at [format %.4g $start] s"
    }
    set target [okaweave::wave::value_at $times $input $after]
    set input_step [expr {$target - [okaweave::wave::value_at $times $input $before]}]
    if {abs($final - $target) > 0.02 * abs($input_step)} {
        error "slew: the output settles at [format %.4g $final] V after the $direction at [format %.4g $start] s, not at its target of [format %.4g $target] V"
    }
    set first [okaweave::wave::crossing $times $output [expr {$initial + 0.1 * $step}] $start]
    set second [okaweave::wave::crossing $times $output [expr {$initial + 0.9 * $step}] $start]
    if {$first eq "" || $second eq "" || $second <= $first} {
        error "slew: no 10 to 90 % crossing of the output after the $direction at [format %.4g $start] s"
    }
    return [dict create rate [expr {0.8 * abs($step) / ($second - $first) / 1e6}] step $step]
}

# figures of one table
proc okaweave::slew::figures {path} {
    variable devices
    set table [okaweave::wave::read_table $path time [list input output {*}$devices] slew]
    set times [dict get $table time]
    set output [dict get $table output]

    set found [edges $times [dict get $table input]]
    set directions [lsort [lmap edge $found {lindex $edge 0}]]
    if {[lsort -unique $directions] ne {fall rise}} {
        error "slew: the input makes '[join $directions]' steps, it needs a rise and a fall"
    }

    # rate of every edge, each held until the next edge or the end
    set rates [dict create]
    set count [llength $found]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $found $index] direction start
        set stop [expr {$index + 1 < $count ? [lindex $found [expr {$index + 1}] 1] : [lindex $times end]}]
        set edge [edge_rate $times [dict get $table input] $output $direction $start $stop]
        if {![dict exists $rates $direction] || [dict get $edge rate] < [dict get $rates $direction]} {
            dict set rates $direction [dict get $edge rate]
        }
    }
    set result [dict create sr_vus [expr {min([dict get $rates rise], [dict get $rates fall])}] \
        sr_rise_vus [dict get $rates rise] sr_fall_vus [dict get $rates fall]]

    # drive of each device from the first edge on, against the first sample
    set first [lindex $found 0 1]
    foreach device $devices {
        set currents [dict get $table $device]
        set quiescent [expr {abs([lindex $currents 0])}]
        if {$quiescent <= 0} {
            error "slew: $device carries no current at the first sample"
        }
        set peak 0.0
        foreach time $times current $currents {
            if {$time >= $first && abs($current) > $peak} {
                set peak [expr {abs($current)}]
            }
        }
        set ratio [expr {$peak / $quiescent}]
        if {![dict exists $result drive_ratio] || $ratio > [dict get $result drive_ratio]} {
            dict set result drive_ratio $ratio
            dict set result drive_peak_ua [expr {$peak * 1e6}]
            dict set result drive_quiescent_ua [expr {$quiescent * 1e6}]
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh fbdda/benches/slew.tcl FILE (FILE in \$SIGNOFF_DIR when that is set)"
        exit 2
    }
    okaweave::wave::post [lindex $argv 0] okaweave::slew::figures
}
