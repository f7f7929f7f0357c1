# FBDDA hand sizing tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set sizing [file join $root fbdda sizing]
source [file join $sizing size.tcl]
set cases [file join $root tests cases]

# relative difference within a band
proc near {value expected band} {
    if {abs($value / $expected - 1) <= $band} {
        return ok
    }
    return "[format %.6g $value] is not within [expr {$band * 100}] % of [format %.6g $expected]"
}

# equations against hand figures
puts "sizing: equations"
test linear-range "eq. 3: 20 uA in K = 10 mA/V2 gives 63.25 mV" -body {
    near [okaweave::fbdda::linear_range 20e-6 10e-3] 0.0632456 1e-4
} -result ok
test thermal-noise "eq. 4: gmn 200 uS and gmp 100 uS at 300 K give 2.7613e-16 V2/Hz" -body {
    near [okaweave::fbdda::noise_thermal 200e-6 100e-6 300] 2.76130e-16 1e-4
} -result ok
test flicker-noise "eq. 5 at 1 kHz with 40/1 inputs and 2 um loads gives 1.2969e-14 V2/Hz" -body {
    near [okaweave::fbdda::noise_flicker 1000 8e-3 1e-24 40e-6 1e-6 1e-24 2e-6 0.3] 1.296875e-14 1e-6
} -result ok
test dc-gain "eq. 6: 200 uS into 400 kohm, 400 uS into 150 kohm gives 4800" -body {
    near [okaweave::fbdda::dc_gain 200e-6 1e6 1e6 2e6 200e-6 200e-6 600e3 600e3 300e3] 4800 1e-9
} -result ok
test dc-gain-rcm "eq. 6: Rcm on the output lowers the gain" -body {
    expr {[okaweave::fbdda::dc_gain 200e-6 1e6 1e6 2e6 200e-6 200e-6 600e3 600e3 300e3] \
        < [okaweave::fbdda::dc_gain 200e-6 1e6 1e6 2e6 200e-6 200e-6 600e3 600e3 3e9]}
} -result 1
test standby "eq. 11: a 2 uA string at 12:2 fingers gives 12 uA" -body {
    near [okaweave::fbdda::standby_current 2e-6 12 2] 12e-6 1e-9
} -result ok
test unity "200 uS into 4 pF crosses at 7.958 MHz" -body {
    near [okaweave::fbdda::unity_gain_frequency 200e-6 4e-12] 7.95775e6 1e-5
} -result ok
test output-pole "400 uS, Cc 4 pF, C1 0.2 pF, CL 2.4 pF give 23.41 MHz" -body {
    near [okaweave::fbdda::output_pole 400e-6 4e-12 0.2e-12 2.4e-12] 23.4051e6 1e-4
} -result ok
test phase-margin-nulled "Rc at 1/gm2 leaves the two poles alone: 70.13 degrees" -body {
    near [okaweave::fbdda::phase_margin 8e6 24e6 400e-6 4e-12 2500 0.2e-12] 70.125 1e-4
} -result ok
test phase-margin-zero "Rc of twice 1/gm2 adds a left-half-plane zero: 95.38 degrees" -body {
    near [okaweave::fbdda::phase_margin 8e6 24e6 400e-6 4e-12 5000 0.2e-12] 95.376 1e-4
} -result ok
test phase-margin-rhp "Rc under 1/gm2 leaves a right-half-plane zero that takes phase" -body {
    expr {[okaweave::fbdda::phase_margin 8e6 24e6 400e-6 4e-12 1000 0.2e-12] < 70.125}
} -result 1
test offset "1 mV pairs and 2 mV loads at gm5/gm1 of 0.5 give 5.196 mV" -body {
    near [okaweave::fbdda::offset_3sigma 1e-3 2e-3 200e-6 100e-6] 5.19615e-3 1e-5
} -result ok
test pelgrom "5 mV um over 25 um2 gives 1 mV" -body {
    near [okaweave::fbdda::pair_sigma 5e-3 25] 1e-3 1e-9
} -result ok
test copy-current "10 mV more gate at gm/ID 20 gives exp(0.2)" -body {
    near [okaweave::fbdda::copy_current 10e-6 20 0.61 0.6] 12.2140e-6 1e-5
} -result ok
test float-share-even "equal output currents split the floating pair evenly" -body {
    near [okaweave::fbdda::float_share 12e-6 12e-6 1.5 1.2] 1.0 1e-6
} -result ok
test float-share-hand "M9 at twice M10 with unit exponents splits at 4/3" -body {
    near [okaweave::fbdda::float_share 24e-6 12e-6 1 1] [expr {4.0 / 3}] 1e-6
} -result ok
test float-share-other "M10 at twice M9 splits at 2/3" -body {
    near [okaweave::fbdda::float_share 12e-6 24e-6 1 1] [expr {2.0 / 3}] 1e-6
} -result ok
test parallel-zero "a zero resistance stops" -body {
    okaweave::fbdda::parallel 1e3 0
} -returnCodes error -match glob -result {*must be above zero*}

# least and greatest in both orders
test least-first "least of a lower value first" -body {
    okaweave::fbdda::least {ss 61.5 fs 60.2}
} -result {fs 60.2}
test least-last "least of a lower value last" -body {
    okaweave::fbdda::least {fs 60.2 ss 61.5}
} -result {fs 60.2}
test greatest-first "greatest of a higher value first" -body {
    okaweave::fbdda::greatest {ff 101.0 tt 88.0}
} -result {ff 101.0}
test greatest-last "greatest of a higher value last" -body {
    okaweave::fbdda::greatest {tt 88.0 ff 101.0}
} -result {ff 101.0}
test least-garbled "a garbled value stops" -body {
    okaweave::fbdda::least {tt 88.0 ff 1o1}
} -returnCodes error -match glob -result {*not a number*}
test least-empty "no values stop" -body {
    okaweave::fbdda::least {}
} -returnCodes error -match glob -result {*no values*}
test gain-order "the gain table lists the least gain first, whatever the order given" -body {
    set values {tt 68.0 fs 61.0 ss 66.0}
    list [lsort -command [list okaweave::fbdda::by_value $values] [dict keys $values]] \
        [lsort -command [list okaweave::fbdda::by_value $values] [lreverse [dict keys $values]]]
} -result {{fs ss tt} {fs ss tt}}

# limits that make sizing enforces
puts "sizing: limits"
proc passing {} {
    set windows {floating_pair 0.1 tail 0.1 load 0.1}
    set corners {}
    foreach corner {tt ss_cold_low sf_cold_low ff_hot_high fs_hot_high} {
        dict set corners $corner [dict create windows $windows supply 90e-6 unity 7e6 gain_db 65]
    }
    return [dict create corners $corners ratio_doubled 130e-6 cc_bounds {least 2e-12 cap 5e-12 drawn 4e-12} area 12000]
}
test limits-pass "a design inside every bound passes" -body {
    okaweave::fbdda::failures [passing]
} -result {}
test limits-window "a window 1 mV under zero at fs_hot_high fails" -body {
    set figures [passing]
    dict set figures corners fs_hot_high windows load -0.001
    okaweave::fbdda::failures $figures
} -result {{window load at fs_hot_high is -0.001 V, under zero}}
test limits-window-edge "a window 1 mV over zero passes" -body {
    set figures [passing]
    dict set figures corners sf_cold_low windows floating_pair 0.001
    okaweave::fbdda::failures $figures
} -result {}
test limits-supply "105.1 uA at ff_hot_high fails" -body {
    set figures [passing]
    dict set figures corners ff_hot_high supply 105.1e-6
    okaweave::fbdda::failures $figures
} -result {{supply current at ff_hot_high is 105.1 uA, over 105 uA}}
test limits-supply-edge "104.9 uA passes" -body {
    set figures [passing]
    dict set figures corners ff_hot_high supply 104.9e-6
    okaweave::fbdda::failures $figures
} -result {}
test limits-fault "a doubled tail ratio reading exactly 120 uA fails" -body {
    set figures [passing]
    dict set figures ratio_doubled 120e-6
    okaweave::fbdda::failures $figures
} -result {{supply current with the tail ratio doubled is 120.0 uA, not above 120 uA}}
test limits-fault-edge "a doubled tail ratio at 120.1 uA passes" -body {
    set figures [passing]
    dict set figures ratio_doubled 120.1e-6
    okaweave::fbdda::failures $figures
} -result {}
test limits-unity "5.49 MHz at ss_cold_low fails" -body {
    set figures [passing]
    dict set figures corners ss_cold_low unity 5.49e6
    okaweave::fbdda::failures $figures
} -result {{unity-gain frequency at ss_cold_low is 5.49 MHz, under 5.5 MHz}}
test limits-gain "59.9 dB at fs_hot_high fails" -body {
    set figures [passing]
    dict set figures corners fs_hot_high gain_db 59.9
    okaweave::fbdda::failures $figures
} -result {{DC gain at fs_hot_high is 59.9 dB, under 60 dB}}
test limits-gain-edge "60.1 dB passes" -body {
    set figures [passing]
    dict set figures corners fs_hot_high gain_db 60.1
    okaweave::fbdda::failures $figures
} -result {}
test limits-cc-cap "Cc just over its cap fails" -body {
    set figures [passing]
    dict set figures cc_bounds drawn 5.01e-12
    okaweave::fbdda::failures $figures
} -match glob -result {{Cc of 5.01 pF is over its 5.00 pF cap*}}
test limits-cc-least "Cc just under its least value fails" -body {
    set figures [passing]
    dict set figures cc_bounds drawn 1.99e-12
    okaweave::fbdda::failures $figures
} -match glob -result {{Cc of 1.99 pF is under the 2.00 pF*}}
test limits-area "20001 um2 of cells fails" -body {
    set figures [passing]
    dict set figures area 20001
    okaweave::fbdda::failures $figures
} -match glob -result {{drawn cells take 20001 um2*}}

# the command against bad inputs
puts "sizing: inputs"
proc run_sizing {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::sizing size.tcl] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error"}]
    }
    return [list $status [lindex [split [string trim $output] \n] 0]]
}
set cells [file join $cases sizing_cells.tcl]
test input-missing-process "a missing process.tcl fails" -body {
    run_sizing -process [file join $cases no_such_process.tcl] -cells $cells
} -match glob -result {1 {*can't read*no_such_process.tcl*}}
test input-garbled-process "a garbled process.tcl fails" -body {
    run_sizing -process [file join $cases sizing_process_garbled.tcl] -cells $cells
} -match glob -result {1 {*can't be read as Tcl*}}
test input-other-design "a process.tcl characterised for other densities fails" -body {
    run_sizing -process [file join $cases sizing_process_other.tcl] -cells $cells
} -match glob -result {1 {*role input was characterised with id_finger*run make characterise*}}
test input-missing-cells "a missing cell area file fails" -body {
    run_sizing -cells [file join $cases no_such_cells.tcl]
} -match glob -result {1 {*can't read*no_such_cells.tcl*}}
test input-unknown-option "an unknown option fails" -body {
    run_sizing -corners tt
} -match glob -result {2 {*unknown option*}}

# characterisation held by the design
test process-missing-corner "a process.tcl without a corner stops" -body {
    set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
    dict unset process fs_hot_high
    okaweave::fbdda::check_process $process $okaweave::fbdda::design {tt fs_hot_high}
} -returnCodes error -match glob -result {*no characterisation at fs_hot_high*}
test process-missing-figure "a role without its flicker figure stops" -body {
    set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
    dict unset process tt roles load kf
    okaweave::fbdda::check_process $process $okaweave::fbdda::design {tt}
} -returnCodes error -match glob -result {*no kf for load at tt*}
test process-other-passive "a process.tcl characterised with other Miller capacitor units stops" -body {
    set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
    dict set process design passives cc w 20
    okaweave::fbdda::check_process $process $okaweave::fbdda::design {tt}
} -returnCodes error -match glob -result "*passive cc was characterised with w 20, the design has [dict get $okaweave::fbdda::design passives cc w]*"
test process-same-number "a density written another way is the same number" -body {
    set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
    dict set process design roles float_p id_finger 2.5e-7
    okaweave::fbdda::check_process $process $okaweave::fbdda::design {tt}
} -result {}
test role-outside "a VDS outside the characterised table stops" -body {
    set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
    okaweave::fbdda::role_at $process tt load 0.05
} -returnCodes error -match glob -result {*not at VDS = 0.050 V*}
test role-between "a VDS between rows reads between them" -body {
    set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
    set low [dict get [okaweave::fbdda::role_at $process tt input 0.5] vgs]
    set high [dict get [okaweave::fbdda::role_at $process tt input 0.55] vgs]
    set middle [dict get [okaweave::fbdda::role_at $process tt input 0.525] vgs]
    expr {abs($middle - ($low + $high) / 2) < 1e-9}
} -result 1

# operating point and Cc bound on the characterised process
puts "sizing: operating point at tt"
set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
set corners [okaweave::fbdda::read_corners [file join $root signoff fbdda.limits.toml]]
set design $okaweave::fbdda::design
set typical [okaweave::fbdda::evaluate $design $process tt 1.8]
test evaluate-standby "M9 and M10 carry one standby current" -body {
    expr {[dict get $typical i9] == [dict get $typical i10]}
} -result 1
test evaluate-eq11 "the standby current stays within 20 % of eq. 11 at tt" -body {
    near [dict get $typical i9] [dict get $typical standby_eq11] 0.2
} -result ok
test evaluate-supply "the supply current is the sum of its branches" -body {
    near [dict get $typical supply] [tcl::mathop::+ {*}[dict values [dict get $typical branches]]] 1e-12
} -result ok
test evaluate-ratio-doubled "doubling the tail ratio adds both tails" -body {
    set doubled [okaweave::fbdda::evaluate $design $process tt 1.8 2 1]
    near [expr {[dict get $doubled supply] - [dict get $typical supply]}] [dict get $typical branches tails] 1e-9
} -result ok
test evaluate-one-tail "doubling port p's tail alone adds one tail" -body {
    set doubled [okaweave::fbdda::evaluate $design $process tt 1.8 1 2]
    near [expr {[dict get $doubled supply] - [dict get $typical supply]}] [expr {[dict get $typical branches tails] / 2}] 1e-9
} -result ok
test evaluate-cm-transconductance "the CM loop's DC transconductance is the CMFB pair's gm times M7 over MCD, over 2" -body {
    set ratio [expr {double([dict get $design devices M7-M8 fingers]) / [dict get $design devices MCD fingers]}]
    near [dict get $typical cm_transconductance] [expr {[dict get $typical cmfb_gm] * $ratio / 2}] 1e-12
} -result ok
test evaluate-cm-shift "the output CM shift per ampere drawn is the inverse of that transconductance" -body {
    near [expr {[dict get $typical cm_shift] * [dict get $typical cm_transconductance]}] 1 1e-12
} -result ok
test evaluate-load-split "moving fingers from the fixed loads to the CMFB part lowers the first stage's gain" -body {
    set shifted $design
    dict set shifted devices M5-M6 fingers 16
    set split [okaweave::fbdda::evaluate $shifted $process tt 1.8]
    expr {[dict get $split first_stage_db] < [dict get $typical first_stage_db]}
} -result 1

# the tail copies and the load reference
proc size_refused {design} {
    set drawn [okaweave::fbdda::read_generated [file join $::root build sizing cells.tcl] okaweave::fbdda::drawn]
    catch {okaweave::fbdda::size $design $::process $::corners $drawn} message
    return $message
}
set reference [dict get $design devices MRL fingers]
test size-reference-unequal "MLR two fingers over MRL is refused" -body {
    set copy $design
    dict set copy devices MLR fingers [expr {$reference + 2}]
    size_refused $copy
} -match glob -result {*MRL and MLR must have equal fingers*}
test size-reference-equal "MLR and MRL both two fingers larger pass the check" -body {
    set copy $design
    dict set copy devices MLR fingers [expr {$reference + 2}]
    dict set copy devices MRL fingers [expr {$reference + 2}]
    string match {*MRL and MLR*} [size_refused $copy]
} -result 0
test size-copy-off-by-one "fixed loads one finger over the tail copy's rule are refused" -body {
    set copy $design
    dict set copy devices M5-M6 fingers [expr {[dict get $design devices M5-M6 fingers] + 1}]
    size_refused $copy
} -match glob -result {*M5-M6 has * fingers, but tail_ratio * gives*}

test evaluate-unity "the UGF is the Miller stage's crossing with the zero and the output pole" -body {
    set gm2 [expr {[dict get $typical gm9] + [dict get $typical gm10]}]
    set unity [dict get $typical unity]
    set w [expr {2 * 3.141592653589793 * $unity}]
    set zero_time [expr {[dict get $typical cc] * ([dict get $process tt passives rc] - 1.0 / $gm2)}]
    set ratio [expr {$w / (2 * 3.141592653589793 * [dict get $typical pole])}]
    near [expr {[dict get $typical gm1] * sqrt(1 + ($w * $zero_time) ** 2) / ($w * [dict get $typical cc] * sqrt(1 + $ratio ** 2))}] 1 1e-9
} -result ok
test miller-unity-no-lift "with Rc at 1/gm2 and the pole far out the UGF is gm1 over 2 pi Cc" -body {
    near [okaweave::fbdda::miller_unity 200e-6 4e-12 5000 2e-4 1e15] 7.95775e6 1e-5
} -result ok
test miller-unity-lift "a lift of 0.6 with the pole far out raises the UGF by 1.25, either sign of the zero" -body {
    list [near [okaweave::fbdda::miller_unity 200e-6 4e-12 8000 2e-4 1e15] [expr {1.25 * 7.95775e6}] 1e-5] \
        [near [okaweave::fbdda::miller_unity 200e-6 4e-12 2000 2e-4 1e15] [expr {1.25 * 7.95775e6}] 1e-5]
} -result {ok ok}
test miller-unity-full-lift "a lift of exactly 1 crosses at the geometric mean of gm1 / (2 pi Cc) and the 20 MHz pole" -body {
    near [okaweave::fbdda::miller_unity 200e-6 4e-12 10000 2e-4 20e6] [expr {sqrt(7.95775e6 * 20e6)}] 1e-5
} -result ok
test miller-unity-pole "with no zero a pole at the crossing's own frequency lowers it by the root of the golden ratio" -body {
    near [okaweave::fbdda::miller_unity 200e-6 4e-12 5000 2e-4 7.95775e6] [expr {7.95775e6 / sqrt((1 + sqrt(5)) / 2)}] 1e-5
} -result ok
test miller-unity-no-pole "an output pole at zero stops" -body {
    okaweave::fbdda::miller_unity 200e-6 4e-12 5000 2e-4 0
} -returnCodes error -match glob -result {*output pole must be above zero*}
test most-cc-unity "the greatest Cc gives 5.5 MHz at ss_hot_low, and 10 % more gives under 5.5 MHz" -body {
    set most [okaweave::fbdda::most_cc $design $process ss_hot_low 1.62 5.5e6]
    set base [okaweave::fbdda::evaluate $design $process ss_hot_low 1.62]
    set gm2 [expr {[dict get $base gm9] + [dict get $base gm10]}]
    set rc [dict get $process ss_hot_low passives rc]
    set unities {}
    foreach cc [list $most [expr {1.1 * $most}]] {
        set pole [okaweave::fbdda::output_pole $gm2 $cc [dict get $base c1] [dict get $base cl]]
        lappend unities [okaweave::fbdda::miller_unity [dict get $base gm1] $cc $rc $gm2 $pole]
    }
    list [format %.3f [expr {[lindex $unities 0] / 1e6}]] [expr {[lindex $unities 1] < 5.5e6}]
} -result {5.500 1}
test least-cc-margin "the least Cc gives 60 degrees at ff_cold_high, and 10 % less gives under 60" -body {
    set least [okaweave::fbdda::least_cc $design $process ff_cold_high 1.98 60]
    set base [okaweave::fbdda::evaluate $design $process ff_cold_high 1.98]
    set gm2 [expr {[dict get $base gm9] + [dict get $base gm10]}]
    set rc [dict get $process ff_cold_high passives rc]
    set margins {}
    foreach cc [list $least [expr {0.9 * $least}]] {
        set pole [okaweave::fbdda::output_pole $gm2 $cc [dict get $base c1] [dict get $base cl]]
        set unity [okaweave::fbdda::miller_unity [dict get $base gm1] $cc $rc $gm2 $pole]
        lappend margins [format %.2f [okaweave::fbdda::phase_margin $unity $pole $gm2 $cc $rc [dict get $base c1]]]
    }
    list [lindex $margins 0] [expr {[lindex $margins 1] < 60}]
} -result {60.00 1}
test least-cc-unreached "a margin that Cc can't reach stops" -body {
    okaweave::fbdda::least_cc $design $process ff_cold_high 1.98 179
} -returnCodes error -match glob -result {*doesn't cross 179 degrees*}

cleanupTests
