# FBDDA slew and common-mode bench tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root fbdda benches]
set slew_script [file join $benches slew.tcl]
set cmfb_script [file join $benches cmfb.tcl]
source $slew_script
source $cmfb_script
set cases [file join $root tests cases]
set scratch [file join [tcltest::temporaryDirectory] fbdda_waves_[pid]]
file mkdir $scratch

namespace eval synthetic {}

# value of a piecewise-linear wave at a time, corners as time value pairs
proc synthetic::pwl {corners time} {
    set previous_time ""
    foreach {corner value} $corners {
        if {$time <= $corner} {
            if {$previous_time eq ""} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / double($corner - $previous_time)}]
        }
        set previous_time $corner
        set previous_value $value
    }
    return $previous_value
}

# sample times in picoseconds: a fixed step with the corners added, as
# ngspice adds its breakpoints
proc synthetic::grid {step end corners} {
    set times $corners
    for {set time 0} {$time <= $end} {incr time $step} {
        lappend times $time
    }
    return [lsort -integer -unique $times]
}

# a wrdata table with one scale, picosecond times written in seconds
proc synthetic::write_table {path names times columns} {
    set channel [open $path w]
    puts $channel [join [lmap name [list time {*}$names] {format " %-24s" $name}] ""]
    for {set row 0} {$row < [llength $times]} {incr row} {
        set line [format " %.11e" [expr {[lindex $times $row] * 1e-12}]]
        foreach column $columns {
            append line [format " %.11e" [lindex $column $row]]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

# slew.sp's input, 0 then +0.5 V at 1 us, -0.5 V at 4 us and +0.5 V at
# 7 us, each step taking 1 ns
set synthetic::input {0 0 1000000 0 1001000 0.5 4000000 0.5 4001000 -0.5 7000000 -0.5 7001000 0.5 10000000 0.5}

# output following the input after 100 ns, falling 1 V at fall V/us and
# rising 1 V at rise V/us; the first half step is not measured
proc synthetic::output_ramps {rise fall} {
    set fallen [expr {4100000 + round(1e6 / $fall)}]
    set risen [expr {7100000 + round(1e6 / $rise)}]
    return [list 0 0 1100000 0 1200000 0.5 4100000 0.5 $fallen -0.5 7100000 -0.5 $risen 0.5 10000000 0.5]
}

# device current standing at quiescent with 100 ns wide peaks, given as
# time peak pairs
proc synthetic::pulses {quiescent peaks} {
    set corners [list 0 $quiescent]
    foreach {time peak} $peaks {
        lappend corners [expr {$time - 50000}] $quiescent $time $peak [expr {$time + 50000}] $quiescent
    }
    lappend corners 10000000 $quiescent
    return $corners
}

# device currents with m9b's ratio of 15 the greatest; m10a has the
# largest peak at a ratio of 10
set synthetic::devices [dict create \
    m9a [synthetic::pulses -5e-6 {7150000 -40e-6}] \
    m9b [synthetic::pulses -2e-6 {4200000 -30e-6}] \
    m10a [synthetic::pulses 20e-6 {4200000 200e-6}] \
    m10b [synthetic::pulses 4e-6 {7150000 24e-6}]]

# a slew.dat table of piecewise-linear columns; changes replace columns
# of the fall-slower table
proc synthetic::slew_table {path changes} {
    variable input
    variable devices
    set corners [dict merge [dict create input $input output [output_ramps 10 4]] $devices $changes]
    set names {input output m9a m9b m10a m10b}
    set breakpoints {}
    foreach name $names {
        lappend breakpoints {*}[dict keys [dict get $corners $name]]
    }
    set times [grid 5000 10000000 $breakpoints]
    set columns [lmap name $names {
        set wave [dict get $corners $name]
        lmap time $times {pwl $wave $time}
    }]
    return [write_table $path $names $times $columns]
}

# the common mode when injection starts at the 1 us step's middle
set synthetic::step 1000500

# a cmfb.dat table over 6 us: the injected current steps to 10 uA at
# 1 us, and the common mode leaves before at the step's middle for
# final + peak and decays towards final with time constant tau
proc synthetic::cmfb_table {path before final peak tau {injected {0 0 1000000 0 1001000 10e-6 6000000 10e-6}}} {
    variable step
    set times [grid 2000 6000000 [list 1000000 $step 1001000]]
    set current [lmap time $times {pwl $injected $time}]
    set common [lmap time $times {
        if {$time <= $step} {
            set before
        } else {
            expr {$final + $peak * exp(-($time - $step) * 1e-12 / $tau)}
        }
    }]
    return [write_table $path {injected common} $times [list $current $common]]
}

proc near {value expected band} {
    if {abs($value - $expected) <= $band} {
        return ok
    }
    return "[format %.6g $value] is not within $band of [format %.6g $expected]"
}

proc within {value expected fraction} {
    near $value $expected [expr {abs($expected) * $fraction}]
}

# run a bench script, giving its exit status and first line of output
proc run_script {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error"}]
    }
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

puts "waves: table reader"
set plain [synthetic::write_table [file join $scratch plain.dat] {value} {0 1000 2000} {{1.5 -2.25 3}}]
test wave-table-reads "a wrdata table reads as lists by column" -body {
    set table [okaweave::wave::read_table $plain time {value}]
    list [lmap time [dict get $table time] {expr {$time * 1e9}}] [lmap value [dict get $table value] {expr {$value * 1.0}}]
} -result {{0.0 1.0 2.0} {1.5 -2.25 3.0}}
test wave-table-falling "a scale that falls at row 3 is refused" -body {
    okaweave::wave::read_table [file join $cases fbdda_waves_falling.dat] time {}
} -returnCodes error -match glob -result "*time doesn't rise at row 3"
test wave-table-twice "a header naming a column twice is refused" -body {
    okaweave::wave::read_table [file join $cases fbdda_waves_twice.dat] time {}
} -returnCodes error -match glob -result "*names a column twice*"
test wave-table-twice-asked "a column asked for twice is refused" -body {
    okaweave::wave::read_table [file join $cases fbdda_waves_twice.dat] time {value value}
} -returnCodes error -match glob -result "*names a column twice*"
test wave-table-scale-twice "a header naming the scale again, as wrdata writes without wr_singlescale, is refused as naming the scale twice" -body {
    okaweave::wave::read_table [file join $cases fbdda_waves_scale_twice.dat] time {}
} -returnCodes error -match glob -result "*with the scale once*"
test wave-table-one-row "a table of one row is refused" -body {
    okaweave::wave::read_table [file join $cases fbdda_waves_one_row.dat] time {}
} -returnCodes error -match glob -result "*holds 1 rows, too few*"

puts "waves: crossings and values"
set times {0 1 2 3 4}
set values {0 2 2 -1 -1}
test wave-crossing-rising "a rising crossing of 0.5 reads 0.25 between samples" -body {
    okaweave::wave::crossing $times $values 0.5 0
} -result 0.25
test wave-crossing-falling "a falling crossing of 0.5 after 1.5 reads 2.5" -body {
    okaweave::wave::crossing $times $values 0.5 1.5
} -result 2.5
test wave-crossing-none "a level the wave never reaches gives no crossing" -body {
    okaweave::wave::crossing $times $values 3 0
} -result {}
test wave-crossing-start-at-sample "with the start on the sample after the rising crossing, the falling one at 2.5 is found" -body {
    okaweave::wave::crossing $times $values 0.5 1
} -result 2.5
test wave-crossing-start-mid-interval "with the start between the rising crossing and the next sample, the falling one at 2.5 is found" -body {
    okaweave::wave::crossing $times $values 0.5 0.5
} -result 2.5
test wave-value-interpolates "values between and at samples read linearly" -body {
    lmap time {0.25 2.5 0 4} {okaweave::wave::value_at $times $values $time}
} -result {0.5 0.5 0 -1}
test wave-value-before "a time before the record is refused" -body {
    okaweave::wave::value_at $times $values -0.1
} -returnCodes error -match glob -result "*outside the record"
test wave-value-after "a time after the record is refused" -body {
    okaweave::wave::value_at $times $values 4.5
} -returnCodes error -match glob -result "*outside the record"

puts "waves: slew rates"
set fall_slower [synthetic::slew_table [file join $scratch fall_slower.dat] {}]
set rise_slower [synthetic::slew_table [file join $scratch rise_slower.dat] [dict create output [synthetic::output_ramps 4 10]]]
test slew-edges "the input's full steps are a fall at 4.0005 us and a rise at 7.0005 us, not the half step at 1 us" -body {
    set table [okaweave::wave::read_table $fall_slower time {input output m9a m9b m10a m10b}]
    lmap edge [okaweave::slew::edges [dict get $table time] [dict get $table input]] {
        list [lindex $edge 0] [near [expr {[lindex $edge 1] * 1e6}] [expr {[lindex $edge 0] eq "fall" ? 4.0005 : 7.0005}] 1e-6]
    }
} -result {{fall ok} {rise ok}}
test slew-edge-rate "the fall at 4 V/us held until 7 us reads 4 V/us and a step of -1 V" -body {
    set table [okaweave::wave::read_table $fall_slower time {input output m9a m9b m10a m10b}]
    set edge [okaweave::slew::edge_rate [dict get $table time] [dict get $table input] [dict get $table output] fall 4.0005e-6 7.0005e-6]
    list [within [dict get $edge rate] 4 0.01] [near [dict get $edge step] -1 1e-9]
} -result {ok ok}
test slew-fall-slower "a rise at 10 V/us and a fall at 4 V/us read within 1 %, and sr_vus is the fall's" -body {
    set figures [okaweave::slew::figures $fall_slower]
    list [within [dict get $figures sr_rise_vus] 10 0.01] [within [dict get $figures sr_fall_vus] 4 0.01] \
        [expr {[dict get $figures sr_vus] == [dict get $figures sr_fall_vus]}]
} -result {ok ok 1}
test slew-rise-slower "a rise at 4 V/us and a fall at 10 V/us read within 1 %, and sr_vus is the rise's" -body {
    set figures [okaweave::slew::figures $rise_slower]
    list [within [dict get $figures sr_rise_vus] 4 0.01] [within [dict get $figures sr_fall_vus] 10 0.01] \
        [expr {[dict get $figures sr_vus] == [dict get $figures sr_rise_vus]}]
} -result {ok ok 1}

puts "waves: slew drive"
set m10b_greatest [synthetic::slew_table [file join $scratch m10b_greatest.dat] \
    [dict create m10b [synthetic::pulses 4e-6 {7150000 100e-6}]]]
set early_peak [synthetic::slew_table [file join $scratch early_peak.dat] \
    [dict create m9a [synthetic::pulses -5e-6 {1150000 -800e-6 7150000 -40e-6}]]]
proc drive {figures ratio peak quiescent} {
    list [within [dict get $figures drive_ratio] $ratio 1e-6] \
        [within [dict get $figures drive_peak_ua] $peak 1e-6] \
        [within [dict get $figures drive_quiescent_ua] $quiescent 1e-6]
}
test slew-drive-m9b "m9b's 2 to 30 uA wins at a ratio of 15 over m10a's larger peak at a ratio of 10" -body {
    drive [okaweave::slew::figures $fall_slower] 15 30 2
} -result {ok ok ok}
test slew-drive-m10b "m10b's 4 to 100 uA wins at a ratio of 25" -body {
    drive [okaweave::slew::figures $m10b_greatest] 25 100 4
} -result {ok ok ok}
test slew-drive-early-peak "m9a's 800 uA peak during the half step at 1 us, before the first full step, doesn't count" -body {
    drive [okaweave::slew::figures $early_peak] 15 30 2
} -result {ok ok ok}

puts "waves: slew refusals"
set against [synthetic::slew_table [file join $scratch against.dat] [dict create output \
    {0 0 1100000 0 1200000 0.5 4100000 0.5 4350000 1.5 7100000 1.5 7200000 0.5 10000000 0.5}]]
set unsettled [synthetic::slew_table [file join $scratch unsettled.dat] [dict create output \
    {0 0 1100000 0 1200000 0.5 4100000 0.5 7050000 -0.5 7100000 -0.5 7200000 0.5 10000000 0.5}]]
set short [synthetic::slew_table [file join $scratch short.dat] [dict create output \
    {0 0 1100000 0 1200000 0.5 4100000 0.5 4350000 -0.479 7100000 -0.479 7200000 0.5 10000000 0.5}]]
set near_target [synthetic::slew_table [file join $scratch near_target.dat] [dict create output \
    {0 0 1100000 0 1200000 0.5 4100000 0.5 4350000 -0.481 7100000 -0.481 7200000 0.5 10000000 0.5}]]
set feedthrough [synthetic::slew_table [file join $scratch feedthrough.dat] [dict create output \
    {0 0 1100000 0 1200000 0.5 4000000 0.5 4001000 0.48 4100000 0.48 4350000 -0.5 7000000 -0.5 7001000 -0.48 7100000 -0.48 7200000 0.5 10000000 0.5}]]
set rise_only [synthetic::slew_table [file join $scratch rise_only.dat] [dict create \
    input {0 -0.5 4000000 -0.5 4001000 0.5 10000000 0.5} \
    output {0 -0.5 4100000 -0.5 4200000 0.5 10000000 0.5}]]
set no_current [synthetic::slew_table [file join $scratch no_current.dat] \
    [dict create m10a {0 0 4100000 0 4200000 200e-6 4300000 20e-6 10000000 20e-6}]]
test slew-against "an output that rises 1 V on a fall of the input is refused" -body {
    okaweave::slew::figures $against
} -returnCodes error -match glob -result "*output steps 1 V on a fall*"
test slew-unsettled "an output still ramping at the end of the fall's hold is refused" -body {
    okaweave::slew::figures $unsettled
} -returnCodes error -match glob -result "*hasn't settled within the hold after the fall*"
test slew-short "an output that settles 21 mV short of -0.5 V, over 2 % of the 1 V input step, is refused" -body {
    okaweave::slew::figures $short
} -returnCodes error -match glob -result "*settles at -0.479 V after the fall*not at its target of -0.5 V"
test slew-near-target "an output that settles 19 mV short of -0.5 V is measured" -body {
    dict exists [okaweave::slew::figures $near_target] sr_vus
} -result 1
test slew-feedthrough "a 20 mV kick within each 1 ns input edge doesn't read as an unsettled output" -body {
    dict exists [okaweave::slew::figures $feedthrough] sr_vus
} -result 1
test slew-rise-only "an input with a rise and no fall is refused" -body {
    okaweave::slew::figures $rise_only
} -returnCodes error -match glob -result "*makes 'rise' steps, it needs a rise and a fall"
test slew-no-current "a device with no current at the first sample is refused" -body {
    okaweave::slew::figures $no_current
} -returnCodes error -match glob -result "*m10a carries no current at the first sample"
test slew-missing-file "a missing table is refused" -body {
    okaweave::slew::figures [file join $scratch none.dat]
} -returnCodes error -match glob -result "slew: can't read*"
test slew-garbled-number "a table with a word in place of a number is refused" -body {
    okaweave::slew::figures [file join $cases fbdda_waves_slew_word.dat]
} -returnCodes error -match glob -result "*line 4 holds '5.0e-01V', not a finite number"
test slew-garbled-header "a table naming vop in place of output is refused" -body {
    okaweave::slew::figures [file join $cases fbdda_waves_slew_header.dat]
} -returnCodes error -match glob -result "*header reads*"
test slew-garbled-short "a line with a missing field is refused" -body {
    okaweave::slew::figures [file join $cases fbdda_waves_slew_short.dat]
} -returnCodes error -match glob -result "*line 3 has 6 fields, expected 7"

puts "waves: slew command"
test slew-command-prints "the script prints the six figures of a good table" -body {
    set output [exec [info nameofexecutable] $slew_script $fall_slower]
    set names {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {[string is double -strict $value]} {
            lappend names $name
        }
    }
    lsort $names
} -result {drive_peak_ua drive_quiescent_ua drive_ratio sr_fall_vus sr_rise_vus sr_vus}
test slew-command-no-args "the script without a file exits 2" -body {
    run_script $slew_script
} -match glob -result {2 {usage: *}}
test slew-command-bad-file "the script on a garbled table exits 1" -body {
    run_script $slew_script [file join $cases fbdda_waves_slew_header.dat]
} -match glob -result {1 {*header reads*}}

puts "waves: common-mode settling"
set ln100 [expr {log(100)}]
set falling_cm [synthetic::cmfb_table [file join $scratch falling_cm.dat] 1.2e-3 -3e-3 -40e-3 200e-9]
set rising_cm [synthetic::cmfb_table [file join $scratch rising_cm.dat] 1e-3 2.5e-3 25e-3 150e-9]
test cmfb-settle-200ns "a decay with tau 200 ns reads tau ln 100 within 2 %" -body {
    within [dict get [okaweave::cmfb::figures $falling_cm] cm_settle_ns] [expr {200 * $ln100}] 0.02
} -result ok
test cmfb-settle-150ns "a decay with tau 150 ns reads tau ln 100 within 2 %" -body {
    within [dict get [okaweave::cmfb::figures $rising_cm] cm_settle_ns] [expr {150 * $ln100}] 0.02
} -result ok
test cmfb-error-negative "a common mode settling 3 mV below VCM reads cm_error_mv -3" -body {
    near [dict get [okaweave::cmfb::figures $falling_cm] cm_error_mv] -3 1e-6
} -result ok
test cmfb-error-positive "a common mode settling 2.5 mV above VCM reads cm_error_mv 2.5" -body {
    near [dict get [okaweave::cmfb::figures $rising_cm] cm_error_mv] 2.5 1e-6
} -result ok
test cmfb-shift-negative "from 1.2 mV before the step to -3 mV reads cm_shift_mv -4.2" -body {
    near [dict get [okaweave::cmfb::figures $falling_cm] cm_shift_mv] -4.2 1e-6
} -result ok
test cmfb-shift-positive "from 1 mV before the step to 2.5 mV reads cm_shift_mv 1.5" -body {
    near [dict get [okaweave::cmfb::figures $rising_cm] cm_shift_mv] 1.5 1e-6
} -result ok

# The reference is the last sample, so the common mode must drift less
# than a tenth of the 1 % band over the record's last tenth. For a
# decay from its peak at the step's middle over the 4.9995 us after it,
# that holds while exp(-0.9 x) (1 - exp(-0.1 x)) <= 0.001 (1 - exp(-x)),
# with x the span over tau. The limit on tau is found by bisection.
set span 4.9995e-6
set low 1.0
set high 50.0
for {set index 0} {$index < 100} {incr index} {
    set middle [expr {($low + $high) / 2}]
    if {exp(-0.9 * $middle) * (1 - exp(-0.1 * $middle)) > 0.001 * (1 - exp(-$middle))} {
        set low $middle
    } else {
        set high $middle
    }
}
set limit [expr {$span / $high}]
set far_past [synthetic::cmfb_table [file join $scratch far_past.dat] 0 -3e-3 -40e-3 [expr {2 * $limit}]]
set just_past [synthetic::cmfb_table [file join $scratch just_past.dat] 0 -3e-3 -40e-3 [expr {1.05 * $limit}]]
set just_inside [synthetic::cmfb_table [file join $scratch just_inside.dat] 0 -3e-3 -40e-3 [expr {0.95 * $limit}]]
test cmfb-settle-far-past "a decay with twice the limiting tau, still drifting over the record's last tenth, is refused" -body {
    okaweave::cmfb::figures $far_past
} -returnCodes error -match glob -result "*still moves*over the record's last tenth*"
test cmfb-settle-just-past "a decay with tau 5 % over the limit, drifting just more than a tenth of the band, is refused" -body {
    okaweave::cmfb::figures $just_past
} -returnCodes error -match glob -result "*still moves*over the record's last tenth*"
test cmfb-settle-just-inside "a decay with tau 5 % under the limit passes" -body {
    dict exists [okaweave::cmfb::figures $just_inside] cm_settle_ns
} -result 1
test cmfb-settle-just-inside-reads "a decay with tau 5 % under the limit reads tau ln 100 within 2 %" -body {
    within [dict get [okaweave::cmfb::figures $just_inside] cm_settle_ns] [expr {0.95 * $limit * 1e9 * $ln100}] 0.02
} -result ok

puts "waves: common-mode refusals"
set still_times [synthetic::grid 2000 6000000 {1000000 1001000}]
set still [synthetic::write_table [file join $scratch still.dat] {injected common} $still_times \
    [list [lmap time $still_times {synthetic::pwl {0 0 1000000 0 1001000 10e-6} $time}] \
        [lmap time $still_times {expr {0.5e-3}}]]]
set no_step [synthetic::cmfb_table [file join $scratch no_step.dat] 0 -3e-3 -40e-3 200e-9 {0 0 6000000 0}]
test cmfb-still "a common mode that never moves is refused" -body {
    okaweave::cmfb::figures $still
} -returnCodes error -match glob -result "*common mode doesn't move after the step"
test cmfb-no-step "an injected current that never steps is refused" -body {
    okaweave::cmfb::figures $no_step
} -returnCodes error -match glob -result "*injected current never steps"
test cmfb-missing-file "a missing table is refused" -body {
    okaweave::cmfb::figures [file join $scratch none.dat]
} -returnCodes error -match glob -result "cmfb: can't read*"
test cmfb-garbled-number "a table with a word in place of a number is refused" -body {
    okaweave::cmfb::figures [file join $cases fbdda_waves_cmfb_word.dat]
} -returnCodes error -match glob -result "*line 4 holds '1.0e-03mV', not a finite number"
test cmfb-garbled-header "a table naming cm in place of common is refused" -body {
    okaweave::cmfb::figures [file join $cases fbdda_waves_cmfb_header.dat]
} -returnCodes error -match glob -result "*header reads*"
test cmfb-garbled-short "a line with a missing field is refused" -body {
    okaweave::cmfb::figures [file join $cases fbdda_waves_cmfb_short.dat]
} -returnCodes error -match glob -result "*line 3 has 2 fields, expected 3"

puts "waves: common-mode command"
test cmfb-command-prints "the script prints the four figures of a good table named in SIGNOFF_DIR" -body {
    set env(SIGNOFF_DIR) $scratch
    set output [exec [info nameofexecutable] $cmfb_script [file tail $falling_cm]]
    set names {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {[string is double -strict $value]} {
            lappend names $name
        }
    }
    lsort $names
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result {cm_error_mv cm_excursion_mv cm_settle_ns cm_shift_mv}
test cmfb-command-no-args "the script without a file exits 2" -body {
    run_script $cmfb_script
} -match glob -result {2 {usage: *}}
test cmfb-command-bad-file "the script on a garbled table exits 1" -body {
    run_script $cmfb_script [file join $cases fbdda_waves_cmfb_word.dat]
} -match glob -result {1 {*not a finite number}}

file delete -force $scratch
cleanupTests
