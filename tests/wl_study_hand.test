# Input-pair study point against the hand sizing

package require tcltest
namespace import tcltest::*

set point r30_l1
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests ngspice_helpers.tcl]
source [file join $root study wl_sweep sweep.tcl]

# Keep the study's runs in a folder of this test's own inside the project,
# since build_design refuses paths outside it. build/wl_study belongs to
# make wl-study.
set okaweave::study::build [file join $root build tests wl_study_hand_[pid]]
file delete -force $okaweave::study::build
set started [clock milliseconds]

# a band that a factor of 2 falls outside, either way
proc within_factor {value expected} {
    if {$value <= 0 || $expected <= 0} {
        return "[format %.4g $value] and [format %.4g $expected] must both be positive"
    }
    set ratio [expr {double($value) / $expected}]
    if {$ratio > 1 / 1.6 && $ratio < 1.6} {
        return ok
    }
    return "[format %.4g $value] is [format %.3g $ratio] times the hand figure [format %.4g $expected]"
}

# print one simulated figure beside its hand figure, and hold it in the band
proc compare {label simulated hand unit} {
    puts [format "wl_study_hand: %s simulated %.4g %s, hand %.4g %s, ratio %.3f" \
        $label $simulated $unit $hand $unit [expr {double($simulated) / $hand}]]
    return [within_factor $simulated $hand]
}

# hand noise and least Cc from the point's input roles at tt and ff_cold_high
proc hand_point {name} {
    set corners {tt ff_cold_high}
    foreach corner $corners {
        puts "wl_study_hand: characterising $name at $corner"
        okaweave::study::step_characterise $name $corner
    }
    puts "wl_study_hand: hand figures of $name"
    set figures [okaweave::study::hand_figures $name [okaweave::study::point_process $name $corners]]
    return [dict create \
        noise_1k_nv [expr {[dict get $figures noise 1e3 total] * 1e9}] \
        noise_100k_nv [expr {[dict get $figures noise 1e5 total] * 1e9}] \
        cc_ff_pf [expr {[dict get $figures hand_cc_ff] * 1e12}]]
}

# simulated input noise at tt on the point's schematic
proc noise_point {name} {
    puts "wl_study_hand: preparing $name"
    okaweave::study::step_prepare $name
    okaweave::study::step_noise $name
    lassign [okaweave::study::point $name] entry folder
    return [okaweave::study::read_figures [file join $folder noise.tcl]]
}

# simulated least Cc for the phase margin at ff_cold_high alone
# The side is rounded and squared into pF as step_cc does, from the
# committed design's Cc unit.
proc cc_point {name} {
    global root
    set process [okaweave::fbdda::read_generated [file join $root fbdda sizing process.tcl] okaweave::fbdda::process]
    set drawn [okaweave::fbdda::read_generated [file join $root fbdda sizing design.tcl] okaweave::fbdda::design]
    set reference [dict get $drawn passives cc w]
    set unit_pf [expr {[dict get $process tt passives cc] * 1e12 / ($reference * $reference)}]

    # bisect the unit side
    set search $okaweave::study::cc_side
    puts "wl_study_hand: searching the least Cc of $name at ff_cold_high"
    set found [okaweave::study::bisect [list okaweave::study::cc_meets $name ff_cold_high] \
        [dict get $search low] [dict get $search high] [dict get $search steps]]
    set side [format %.4f [dict get $found value]]
    return [dict create side_um $side cc_ff_pf [expr {$unit_pf * $side * $side}]]
}

puts "wl_study_hand: the band"
test band-inside "1.59 times and 1/1.59 times are inside" -body {
    list [within_factor 1.59 1] [within_factor [expr {1 / 1.59}] 1]
} -result {ok ok}
test band-outside "1.61 times and 1/1.61 times are outside" -body {
    list [string match *times* [within_factor 1.61 1]] [string match *times* [within_factor [expr {1 / 1.61}] 1]]
} -result {1 1}
test band-factor-two "twice and half are outside" -body {
    list [string match *times* [within_factor 2 1]] [string match *times* [within_factor 0.5 1]]
} -result {1 1}
test band-sign "a negative figure is refused" -body {
    string match "*positive*" [within_factor -1 1]
} -result 1

puts "wl_study_hand: the study's folder and the sizing's cells"
test scratch-folder "the point's folder lies in this test's scratch folder" -body {
    lindex [okaweave::study::point $point] 1
} -result [file join $okaweave::study::build $point]
test sizing-cells "make sizing has drawn build/sizing/cells.tcl, which the hand figures read" -body {
    file readable [file join $root build sizing cells.tcl]
} -result 1

puts "wl_study_hand: noise of $point at tt, eqs. 4 and 5 against the noise bench"
foreach {frequency name label} {1k noise_1k_nv "1 kHz" 100k noise_100k_nv "100 kHz"} {
    test study-noise-$frequency "eqs. 4 and 5 against the noise bench at $label on $point" -body {
        compare "noise at $label" [shared_value [list noise_point $point] $name] \
            [shared_value [list hand_point $point] $name] nV/rtHz
    } -result ok
}

puts "wl_study_hand: least Cc of $point for [dict get $okaweave::study::margins pm_min_deg] degrees at ff_cold_high"
test study-cc-ff_cold_high "the sizing's least Cc against the loop bench's at ff_cold_high on $point" -body {
    compare "least Cc at ff_cold_high" [shared_value [list cc_point $point] cc_ff_pf] \
        [shared_value [list hand_point $point] cc_ff_pf] pF
} -result ok

puts "wl_study_hand: the study's files in the scratch folder"
test runs-in-scratch "the point's parts, noise and loop runs were written in the scratch folder" -body {
    set folder [file join $okaweave::study::build $point]
    list [file exists [file join $folder part tt.tcl]] [file exists [file join $folder part ff_cold_high.tcl]] \
        [file exists [file join $folder noise.tcl]] [llength [glob -nocomplain -directory [file join $folder sim] loop-*]]
} -result [list 1 1 1 [expr {[dict get $okaweave::study::cc_side steps] + 2}]]

puts [format "wl_study_hand: %s done in %.0f s" $point [expr {([clock milliseconds] - $started) / 1000.0}]]
file delete -force $okaweave::study::build
cleanupTests
