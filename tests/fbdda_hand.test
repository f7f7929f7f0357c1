# FBDDA hand figures against ngspice on the schematic

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set sizing [file join $root fbdda sizing]
source [file join $sizing size.tcl]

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

# figures of one line that signoff sim prints: "BENCH CORNER: a=1, b=2"
proc parse_figures {bench corner output} {
    if {![regexp -line "^$bench $corner: (.*)\$" $output - line]} {
        error "no figures for $bench at $corner in: [string range $output 0 300]"
    }
    set figures [dict create]
    foreach pair [split $line ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair - name value] || ![string is double -strict $value]} {
            error "$bench at $corner printed '$line', which doesn't read as name=number pairs"
        }
        dict set figures $name $value
    }
    return $figures
}

# one figure of a bench at a corner, from signoff sim on the schematic
proc simulated {bench name {corner tt}} {
    global root
    if {![dict exists $::simulated $bench $corner]} {
        puts "hand: signoff sim $bench at $corner"
        # signoff takes the working folder as the project's root, and a
        # copy of the project (tests/planted.test) must not share its runs
        set here [pwd]
        cd $root
        # the schematic's run, with its pre-layout loads
        set status [catch {exec signoff sim signoff/fbdda.toml $bench --schematic --corner $corner \
            -D view=schematic -D layout= -D extracted= -D levels=build/fbdda/levels.spice 2>@1} output]
        cd $here
        if {$status} {
            error "signoff sim $bench failed: [string range $output 0 300]"
        }
        dict set ::simulated $bench $corner [parse_figures $bench $corner $output]
    }
    if {![dict exists $::simulated $bench $corner $name]} {
        error "$bench printed no $name at $corner"
    }
    return [dict get $::simulated $bench $corner $name]
}
set simulated [dict create]

# hand figures at tt from the sizing
set design $okaweave::fbdda::design
set corners [okaweave::fbdda::read_corners [file join $root signoff fbdda.limits.toml]]
set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
set hand [okaweave::fbdda::evaluate $design $process tt [dict get $corners tt vdd]]

puts "hand: the band"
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
test parse-good "a printed line reads as figures" -body {
    parse_figures op tt "op tt: idd_ua=89.8, i9a_ua=11.07\nrow supply_current, met"
} -result {idd_ua 89.8 i9a_ua 11.07}
test parse-garbled "a figure that isn't a number is refused" -body {
    parse_figures op tt "op tt: idd_ua=lots, i9a_ua=11.07"
} -returnCodes error -match glob -result "*doesn't read*"
test parse-missing "output with no line for the bench is refused" -body {
    parse_figures op tt "op tt_mm: idd_ua=89.8"
} -returnCodes error -match glob -result "no figures*"

puts "hand: eq. 11, 6, the unity-gain frequency and eq. 3 at tt"
foreach device {i9a_ua i9b_ua i10a_ua i10b_ua} {
    test standby-$device "eq. 11 against the summed .op current $device" -body {
        within_factor [simulated op $device] [expr {[dict get $hand standby_eq11] * 1e6}]
    } -result ok
}
test dc-gain "eq. 6 against openloop's gain" -body {
    within_factor [expr {10 ** ([simulated openloop gain_db] / 20)}] [expr {10 ** ([dict get $hand gain_db] / 20)}]
} -result ok
test unity "gm1 / (2 pi Cc) against openloop's unity-gain frequency" -body {
    within_factor [simulated openloop ugf_mhz] [expr {[dict get $hand unity] / 1e6}]
} -result ok
test hand-range "eq. 3 against the input at which one device carries 99 % of its tail" -body {
    within_factor [simulated range range_mv] [expr {[okaweave::fbdda::linear_range [dict get $hand tail] [dict get $hand input_k]] * 1e3}]
} -result ok

puts "hand: noise, slew and the CMFB loop at tt"
set sized [okaweave::fbdda::size $design $process $corners [okaweave::fbdda::read_generated [file join $root build sizing cells.tcl] okaweave::fbdda::drawn]]
foreach {frequency name} {1e3 vn_1k_nv 1e5 vn_100k_nv} {
    test noise-$name "eqs. 4 and 5 against the noise bench's $name" -body {
        within_factor [simulated noise $name] [expr {[dict get $sized noise $frequency total] * 1e9}]
    } -result ok
}

# Each output's peak current, less its standby current, charges the
# load, the CMFB capacitor and Cc; the differential output moves twice
# as fast as either output.
test hand-slew "peak drive current over the output's load against the slew bench" -body {
    set fingers [dict get $design devices M9 fingers]
    set drive [expr {([simulated slew drive_peak_ua] - [simulated slew drive_quiescent_ua]) * $fingers * 1e-6}]
    set load [expr {[dict get $hand cl] + [dict get $hand cc]}]
    within_factor [simulated slew sr_vus] [expr {2 * [okaweave::fbdda::slew_rate $drive $load] / 1e6}]
} -result ok
test slew-miller-tt "a tail into each Cc against the slew bench at tt" -body {
    within_factor [simulated slew sr_vus] [expr {[dict get $hand slew_miller] / 1e6}]
} -result ok
test slew-miller-ff_hot_high "a tail into each Cc against the slew bench at ff_hot_high" -body {
    set fast [okaweave::fbdda::evaluate $design $process ff_hot_high [dict get $corners ff_hot_high vdd]]
    within_factor [simulated slew sr_vus ff_hot_high] [expr {[dict get $fast slew_miller] / 1e6}]
} -result ok
test cmfb-settling "the CMFB loop's 1 % settling from its hand unity-gain frequency against the cmfb bench" -body {
    within_factor [simulated cmfb cm_settle_ns] [expr {[okaweave::fbdda::settling_time [dict get $hand cmfb_unity] 0.01] * 1e9}]
} -result ok
test cmfb-unity-loop "the CMFB loop's hand unity-gain frequency against the loop bench's cm_ugf_mhz" -body {
    within_factor [simulated loop cm_ugf_mhz] [expr {[dict get $hand cmfb_unity] / 1e6}]
} -result ok

test cmfb-settling-loop "the cmfb bench's settling against a first-order loop at the loop bench's cm_ugf_mhz" -body {
    within_factor [simulated cmfb cm_settle_ns] [expr {[okaweave::fbdda::settling_time [expr {[simulated loop cm_ugf_mhz] * 1e6}] 0.01] * 1e9}]
} -result ok

puts "hand: the CM loop at DC"
foreach corner {tt sf_cold_low fs_hot_high} {
    test cm-shift-$corner "the output CM shift per uA drawn from X1 and X2 against the cm_shift bench at $corner" -body {
        set figures [okaweave::fbdda::evaluate $design $process $corner [dict get $corners $corner vdd]]
        within_factor [simulated cm_shift cm_shift_mv_per_ua $corner] [expr {[dict get $figures cm_shift] * 1e-3}]
    } -result ok
}

puts "hand: the loop's phase margin against the open-loop phase"
test margin-second-look "Tian's margin in the buffer lies within 15 degrees of the open-loop margin" -body {
    set tian [simulated loop pm_deg]
    set open [simulated openloop open_pm_deg]
    expr {abs($tian - $open) < 15 ? "ok" : "loop reads $tian degrees, openloop $open"}
} -result ok

puts "hand: the output common mode's variance against 30 samples"
source [file join $root fbdda variance.tcl]

# sigma of one figure from the mismatch line of signoff sim
proc sample_sigma {output bench name} {
    if {![regexp -line "^$bench tt mismatch: (.*)\$" $output - line]} {
        error "no mismatch line for $bench in: [string range $output 0 300]"
    }
    if {![regexp "(?:^|, )$name=\\S+\\(sigma (\\S+)\\)" $line - sigma] || ![string is double -strict $sigma]} {
        error "$bench printed '$line', which gives no sigma of $name"
    }
    return $sigma
}

test sample-sigma-good "the sigma of each figure is read from the mismatch line" -body {
    set line "offset tt mismatch: vos_mv=-2.5797..2.5342(sigma 1.52), cm_error_mv=-8.4291..7.592(sigma 4.02)"
    list [sample_sigma $line offset vos_mv] [sample_sigma $line offset cm_error_mv]
} -result {1.52 4.02}
test sample-sigma-garbled "a sigma that isn't a number is refused" -body {
    sample_sigma "offset tt mismatch: cm_error_mv=-8.4..7.6(sigma lots)" offset cm_error_mv
} -returnCodes error -match glob -result "*gives no sigma*"
test sample-sigma-missing "output with no mismatch line is refused" -body {
    sample_sigma "offset tt: vos_mv=1.2" offset cm_error_mv
} -returnCodes error -match glob -result "no mismatch line*"

# the variance table, run once when a case asks for it
proc variance {key} {
    global root
    if {![info exists ::variance]} {
        set folder [file join [tcltest::temporaryDirectory] fbdda_hand_variance_[pid]]
        set ::variance [okaweave::fbdda::variance::run [file join $root build fbdda fbdda.spice] \
            [file join $root build fbdda levels.spice] $folder]
        file delete -force $folder
    }
    return [dict get $::variance table $key]
}

# the offset bench's 30 samples, run once when a case asks for them
proc samples {} {
    global root
    if {![info exists ::samples]} {
        puts "hand: signoff sim offset, 30 samples at tt"
        set here [pwd]
        cd $root
        set ::samples_status [catch {exec signoff sim signoff/fbdda.toml offset --schematic --corner tt \
            -D view=schematic -D layout= -D extracted= -D levels=build/fbdda/levels.spice 2>@1} ::samples]
        cd $here
    }
    return $::samples
}

test variance-samples-run "signoff sim runs the offset bench's samples" -body {
    samples
    set ::samples_status
} -result 0
test variance-cm "the variance table's output CM sigma against the 30 samples' sigma" -body {
    within_factor [sample_sigma [samples] offset cm_error_mv] [variance cm]
} -result ok
test variance-dm "the variance table's differential sigma against the 30 samples' offset sigma" -body {
    within_factor [sample_sigma [samples] offset vos_mv] [variance dm]
} -result ok

cleanupTests
