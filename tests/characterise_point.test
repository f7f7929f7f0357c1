# FBDDA characterisation against a second simulation

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set sizing [file join $root fbdda sizing]
foreach file {corners.tcl extract.tcl ngspice.tcl design.tcl size.tcl} {
    source [file join $sizing $file]
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
set corners [okaweave::fbdda::read_corners [file join $root signoff fbdda.limits.toml]]
set role [dict get $okaweave::fbdda::design roles input]
set figures [dict get $process tt roles input]
set scratch [file join [file normalize /tmp] okaweave_characterise_point_[pid]]
file delete -force $scratch

# ratio of two values within a band
proc ratio_within {value expected band} {
    set ratio [expr {$value / $expected}]
    if {$ratio >= 1 - $band && $ratio <= 1 + $band} {
        return ok
    }
    return "[format %.6g $value] against [format %.6g $expected] (ratio [format %.3f $ratio])"
}

# The input device at tt, biased from process.tcl, measured by BSIM's own
# operating point: at the characterised bias, deep in weak inversion and
# in strong inversion.
puts "characterise_point: input device at tt"
set fingers [dict get $role fingers]
set width [expr {[dict get $role w] * $fingers}]
set length [dict get $role l]
set vds [dict get $role vds]
set bias [dict get [okaweave::fbdda::role_at $process tt input $vds] vgs]
set weak [expr {[dict get $figures vth] - 0.15}]
set strong [expr {[dict get $figures vth] + 0.4}]
set lines {}
foreach {name gate} [list bias $bias weak $weak strong $strong] {
    lappend lines "Vg_$name g_$name 0 $gate ac [expr {$name eq "bias" ? 1 : 0}]" "Vd_$name d_$name 0 $vds" \
        [okaweave::fbdda::finger_lines ${name}_ d_$name g_$name 0 0 $role]
}
lappend lines "Hout out 0 Vd_bias 1"
set deck [file join $scratch point.sp]
file mkdir $scratch
set channel [open $deck w]
puts $channel "* input device at one point\n.include corner.inc\n.include devices.inc\n.control\nop"
foreach name {bias weak strong} {
    puts $channel "let id_$name = -i(vd_$name)\necho \"id_$name = \$&id_$name\""
    foreach key {gm gds vth vdsat} {
        puts $channel "let ${key}_$name = @m.x${name}_1.msky130_fd_pr__nfet_01v8\[$key\]\necho \"${key}_$name = \$&${key}_$name\""
    }
}
puts $channel "noise v(out) Vg_bias dec 10 100 1e4\nsetplot previous\nlet density = inoise_spectrum\[10\]\nlet frequency = frequency\[10\]\necho \"noise_1k = \$&density\"\necho \"noise_at = \$&frequency\"\nquit\n.endc\n.end"
close $channel
set log [okaweave::fbdda::run_deck [file join $scratch point] $deck \
    [dict create corner.inc [okaweave::fbdda::corner_cards $library [dict get $corners tt]] devices.inc [join $lines \n]]]
proc value {name} {
    okaweave::fbdda::echoed $::log $name
}
set current [dict get $okaweave::fbdda::design roles input id_finger]

test point-current "the characterised VGS gives each finger its planned current" -body {
    ratio_within [value id_bias] [expr {$current * $fingers}] 0.02
} -result ok
test point-gm "gm/ID from the grid against BSIM's gm at the bias" -body {
    ratio_within [dict get [okaweave::fbdda::role_at $process tt input $vds] gm_id] \
        [expr {[value gm_bias] / ([value id_bias] / $fingers)}] 0.05
} -result ok
test point-lambda "gds/ID from the grid against BSIM's gds at the bias" -body {
    ratio_within [dict get [okaweave::fbdda::role_at $process tt input $vds] lambda] \
        [expr {[value gds_bias] / ([value id_bias] / $fingers)}] 0.15
} -result ok
test point-vdsat "2 ID / gm against BSIM's own VDSAT, within a factor 1.5 for the other definition" -body {
    ratio_within [dict get [okaweave::fbdda::role_at $process tt input $vds] vdsat] [value vdsat_bias] 0.5
} -result ok
test point-vth "the extrapolated VTH against BSIM's VTH at the bias, within 60 mV" -body {
    expr {abs([dict get $figures vth] - [value vth_bias]) < 0.06}
} -result 1
test point-slope "n against 1 / (gm/ID UT) 150 mV under VTH" -body {
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    ratio_within [dict get $figures n] [expr {1.0 / ([value gm_weak] / ([value id_weak] / $fingers) * $thermal)}] 0.1
} -result ok
test point-k "K' against gm^2 / 2 ID at 0.4 V over VTH" -body {
    set id [expr {[value id_strong] / $fingers}]
    ratio_within [dict get $figures kprime] [expr {[value gm_strong] ** 2 / (2 * $id) * $length / [dict get $role w]}] 0.3
} -result ok
test point-flicker "kf and the thermal floor give the gate noise at 1 kHz" -body {
    set area [expr {$width * $length * 1e-12}]
    set predicted [expr {sqrt([dict get $figures thermal_noise] + [dict get $figures kf] / ([dict get $figures cox] * $area * [value noise_at]))}]
    ratio_within $predicted [value noise_1k] 0.1
} -result ok

# mismatch at another seed
puts "characterise_point: 100 input pairs at seed 4242"
set lines [list ".option seed=4242" "Vtop top 0 1.8"]
for {set pair 1} {$pair <= 100} {incr pair} {
    foreach side {a b} {
        set node input_${side}_$pair
        lappend lines "I$node top $node [expr {$current * $fingers}]" [okaweave::fbdda::finger_lines ${node}_ $node $node 0 0 $role]
    }
}
set cards "[okaweave::fbdda::corner_models $library tt_mm typ typ]\n.temp 27"
set log [okaweave::fbdda::run_deck [file join $scratch mismatch] [file join $sizing mismatch.sp] \
    [dict create corner.inc $cards pairs.inc [join $lines \n]]]
test point-mismatch "sigma of the pairs' VGS difference at another seed, within 25 %" -body {
    set differences {}
    for {set pair 1} {$pair <= 100} {incr pair} {
        lappend differences [expr {[value input_a_$pair] - [value input_b_$pair]}]
    }
    ratio_within [okaweave::fbdda::sigma $differences] [dict get $process mismatch input sigma_dvgs] 0.25
} -result ok

file delete -force $scratch
cleanupTests
