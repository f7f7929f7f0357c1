# FBDDA common-mode window against ngspice on the schematic

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set sizing [file join $root fbdda sizing]
foreach file {ngspice.tcl size.tcl} {
    source [file join $sizing $file]
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set netlist [file join $root build fbdda fbdda.spice]
set design $okaweave::fbdda::design
set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
set corners [okaweave::fbdda::read_corners [file join $root signoff fbdda.limits.toml]]
set margin [dict get $okaweave::fbdda::bounds window_margin]
set scratch [file join [file normalize /tmp] okaweave_fbdda_window_[pid]]
file delete -force $scratch
file mkdir $scratch

# an edge of the simulated window within this of the hand edge, and
# the sweep out to this past the hand edge
set band 0.04
set reach 0.1

# groups whose VDS less VDSAT moves with VCM, one finger read of each
set groups {
    mtp nfet_01v8 mtn nfet_01v8 mct nfet_01v8 m10a nfet_01v8 m10b nfet_01v8
    m1 nfet_01v8 m2 nfet_01v8 m3 nfet_01v8 m4 nfet_01v8 mc1 nfet_01v8 mc2 nfet_01v8
    m9a pfet_01v8_lvt m9b pfet_01v8_lvt
}

# body voltages at which the input device's VGS is held
set body_points {0.2 0.5}

# sweep rows as VCM, the least margin and the group that has it
proc least_margins {path} {
    set names [dict keys $::groups]
    set rows {}
    foreach row [okaweave::fbdda::read_columns $path [expr {[llength $names] + 1}]] {
        set least ""
        foreach name $names value [lrange $row 1 end] {
            if {[regexp -nocase {nan|inf} $value]} {
                error "window: $path reads '$value' for $name at VCM [lindex $row 0] V"
            }
            if {$least eq "" || $value < $least} {
                set least $value
                set device $name
            }
        }
        lappend rows [list [lindex $row 0] $least $device]
    }
    return $rows
}

# VCM where the least margin first falls under margin, walking from the
# first row, read linearly between the rows about it
proc crossing {rows margin} {
    lassign [lindex $rows 0] vcm least device
    if {$least < $margin} {
        error "window: the sweep starts at VCM $vcm V with $device [format %.3f $least] V over VDSAT, under [format %.3f $margin] V"
    }
    foreach row [lrange $rows 1 end] {
        lassign $row next_vcm next_least next_device
        if {$next_least < $margin} {
            set edge [expr {$vcm + ($margin - $least) * ($next_vcm - $vcm) / ($next_least - $least)}]
            return [list $edge $next_device]
        }
        set vcm $next_vcm
        set least $next_least
    }
    error "window: the least margin stays over [format %.3f $margin] V out to VCM $vcm V"
}

# a wrdata table of VCM and one margin for every group
proc write_margins {name rows} {
    set path [file join $::scratch $name.data]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row]
    }
    close $channel
    return $path
}

# rows where every group reads value, m9a reading its own
proc synthetic_rows {points} {
    set rows {}
    foreach {vcm value m9a} $points {
        set row [list $vcm]
        foreach name [dict keys $::groups] {
            if {$name eq "m9a"} {
                lappend row $m9a
            } else {
                lappend row $value
            }
        }
        lappend rows $row
    }
    return $rows
}

# write a deck and run it in a folder of its own
# Run without the hsa mode that ngspice.tcl sets for the characterisation.
# At sf_cold_low the buffer's sweeps then took a fourteenth of the time
# and read within 0.5 mV of the same sweeps in hsa mode.
proc run_window_deck {corner name lines} {
    set folder [file join $::scratch $corner $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder corner.inc] w]
    puts $channel [okaweave::fbdda::corner_cards $::library [dict get $::corners $corner]]
    close $channel
    set channel [open [file join $folder $name.sp] w]
    puts $channel [join $lines \n]
    close $channel

    # run it once
    puts "window: ngspice $name deck at $corner"
    set started [clock milliseconds]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b $name.sp" 2>@1} log]
    puts [format "window: ngspice %s deck at %s ended in %.1f s" $name $corner [expr {([clock milliseconds] - $started) / 1000.0}]]
    set errors [regexp -all -inline -line {^.*(?:Error|error:|failed!|aborted).*$} $log]
    if {$status != 0 || [llength $errors] > 0} {
        error "window: the $name deck at $corner failed: [lindex [concat $errors [list [lindex [split $log \n] end]]] 0]"
    }
    return [list $folder $log]
}

# hand window at one corner
proc hand_window {corner} {
    set vdd [dict get $::corners $corner vdd]
    set figures [okaweave::fbdda::evaluate $::design $::process $corner $vdd]
    return [okaweave::fbdda::vcm_window $::design $::process $corner $vdd [dict get $figures vsg9] $::margin]
}

# the buffer's sweep from the design VCM down and up, and the input
# device's VGS against its body, at one corner
proc simulate {corner} {
    global groups design netlist body_points reach
    set vcm [dict get $design vcm]
    set swing [dict get $design swing]
    set result [dict create]

    # sweep the buffer's VCM both ways
    set saves {}
    set margins {}
    foreach {name model} $groups {
        set device "@m.xdut.x${name}_1.msky130_fd_pr__$model"
        lappend saves "$device\[vds\]" "$device\[vdsat\]" "$device\[id\]" "$device\[gm\]"
        lappend margins "let margin_$name = abs($device\[vds\]) - abs($device\[vdsat\])" \
            "let sizing_$name = abs($device\[vds\]) - 2 * abs($device\[id\]) / $device\[gm\]"
    }
    set columns [lmap name [dict keys $groups] {set name margin_$name}]
    set sizing_columns [lmap name [dict keys $groups] {set name sizing_$name}]
    set lines [list "* FBDDA common-mode window at $corner" ".include corner.inc" ".include $netlist" \
        "Vsupply vdd 0 [dict get $::corners $corner vdd]" "Vcm vcm 0 $vcm" "Vswing swing 0 $swing" "Ibias vdd ibias 2u" \
        "* port p at the crest, port n at the trough, each output on its own pair" \
        "Epp vpp vcm swing 0 1" "Enp vnp vcm swing 0 -1" "Xdut vpp vop vnp von vop von vcm ibias vdd 0 fbdda" \
        ".nodeset v(vop)=[expr {$vcm + $swing}] v(von)=[expr {$vcm - $swing}]" \
        ".control" "set wr_singlescale" "save [join $saves]"]
    set window [hand_window $corner]
    set low [expr {[dict get $window floor] - $reach}]
    set high [expr {[dict get $window ceiling] + $reach}]
    foreach {sweep to step} [list down [format %.3f $low] -0.025 up [format %.3f $high] 0.025] {
        lappend lines "dc Vcm $vcm $to $step" {*}$margins "wrdata $sweep.data [join $columns]" \
            "wrdata ${sweep}_sizing.data [join $sizing_columns]"
    }
    lappend lines "quit" ".endc" ".end"
    lassign [run_window_deck $corner buffer $lines] folder
    foreach sweep {down up} {
        dict set result $sweep [least_margins [file join $folder $sweep.data]]
        dict set result ${sweep}_sizing [least_margins [file join $folder ${sweep}_sizing.data]]
    }

    # input device's VGS at its current with its source above its body
    set role [dict get $design roles input]
    set vds [dict get $role vds]
    set current [expr {[dict get $role id_finger] * [dict get $role fingers]}]
    set lines [list "* FBDDA input device against its body at $corner" ".include corner.inc" \
        "Vgate gate 0 0.6" "Vdrain drain 0 $vds" "Vsource source 0 0" \
        [okaweave::fbdda::finger_lines body_ drain gate source 0 $role] ".control"]
    foreach vsb [list 0 {*}$body_points] {
        set tag [string map {. _} $vsb]
        lappend lines "alter Vsource dc = $vsb" "alter Vdrain dc = [expr {$vds + $vsb}]" \
            "dc Vgate 0.3 1.6 1m" "let drain_current = -i(Vdrain)" \
            "meas dc gate_$tag find v(gate) when drain_current=$current" \
            "let vgs_$tag = gate_$tag - $vsb" "echo \"vgs_$tag = \$&vgs_$tag\""
    }
    lappend lines "quit" ".endc" ".end"
    lassign [run_window_deck $corner body $lines] folder log
    foreach vsb [list 0 {*}$body_points] {
        dict set result vgs $vsb [okaweave::fbdda::echoed $log vgs_[string map {. _} $vsb]]
    }
    return $result
}

# simulated figures of a corner, run on the first case that asks
proc simulated {corner} {
    if {![dict exists $::simulated $corner]} {
        dict set ::simulated $corner [list [catch {simulate $corner} result] $result]
    }
    lassign [dict get $::simulated $corner] status result
    if {$status} {
        error $result
    }
    return $result
}
set simulated [dict create]

# hand edge against the simulated one
proc edge_holds {corner key sweep} {
    set window [hand_window $corner]
    lassign [crossing [dict get [simulated $corner] $sweep] $::margin] edge device
    set hand [dict get $window $key]
    puts [format "window: %s at %s, hand %.3f V (%s), ngspice %.3f V (%s)" $key $corner $hand \
        [dict get $window ${key}_device] $edge [string toupper $device]]
    if {abs($edge - $hand) <= $::band} {
        return ok
    }
    return [format "ngspice puts the %s at %.3f V, %.0f mV from the hand %.3f V" $key $edge [expr {($edge - $hand) * 1e3}] $hand]
}

puts "window: crossing of synthetic sweeps"
test crossing-between "a least margin of 0.08 then 0.02 V crosses 0.05 V halfway" -body {
    set rows [least_margins [write_margins between [synthetic_rows {1.09 0.2 0.2 1.115 0.08 0.3 1.14 0.02 0.3}]]]
    lassign [crossing $rows 0.05] edge device
    list [format %.4f $edge] $device
} -result {1.1275 mtp}
test crossing-device "the group with the least margin names the edge" -body {
    set rows [least_margins [write_margins device [synthetic_rows {1.09 0.3 0.2 1.115 0.3 0.06 1.14 0.3 0.04}]]]
    lassign [crossing $rows 0.05] edge device
    list [format %.4f $edge] $device
} -result {1.1275 m9a}
test crossing-downward "a sweep walking down reads its crossing as well" -body {
    set rows [least_margins [write_margins downward [synthetic_rows {1.09 0.2 0.2 1.065 0.06 0.3 1.04 0.04 0.3}]]]
    format %.4f [lindex [crossing $rows 0.05] 0]
} -result 1.0525
test crossing-none "a margin that never falls under 50 mV stops" -body {
    crossing [least_margins [write_margins none [synthetic_rows {1.09 0.2 0.2 1.115 0.1 0.1}]]] 0.05
} -returnCodes error -match glob -result {*stays over 0.050 V*}
test crossing-start "a sweep that starts under 50 mV stops" -body {
    crossing [least_margins [write_margins start [synthetic_rows {1.09 0.04 0.2 1.115 0.1 0.1}]]] 0.05
} -returnCodes error -match glob -result {*starts at VCM 1.09 V*under 0.050 V*}
test sweep-nan "a margin that reads nan stops" -body {
    least_margins [write_margins nan [synthetic_rows {1.09 0.2 nan 1.115 0.1 0.1}]]
} -returnCodes error -match glob -result {*'nan' for m9a*}
test sweep-garbled "a row with a column missing stops" -body {
    set rows [synthetic_rows {1.09 0.2 0.2}]
    least_margins [write_margins garbled [list [lrange [lindex $rows 0] 0 end-1]]]
} -returnCodes error -match glob -result {*columns, not 14*}
test sweep-missing "a missing sweep file stops" -body {
    least_margins [file join $scratch no_such_sweep.data]
} -returnCodes error -match glob -result {*can't read*}

foreach corner {sf_cold_low ss_cold_low} {
    puts "window: hand window against ngspice at $corner"
    test floor-bsim-$corner "the floor at $corner within 40 mV of the VCM where the buffer's least margin, with BSIM's vdsat, falls under 50 mV" -body {
        edge_holds $corner floor down
    } -result ok
    test ceiling-bsim-$corner "the ceiling at $corner within 40 mV of the VCM where the buffer's least margin, with BSIM's vdsat, falls under 50 mV" -body {
        edge_holds $corner ceiling up
    } -result ok
    test floor-sizing-$corner "the floor at $corner within 40 mV of ngspice's, with VDSAT taken as 2 ID / gm as the sizing takes it" -body {
        edge_holds $corner floor down_sizing
    } -result ok
    test ceiling-sizing-$corner "the ceiling at $corner within 40 mV of ngspice's, with VDSAT taken as 2 ID / gm as the sizing takes it" -body {
        edge_holds $corner ceiling up_sizing
    } -result ok
    foreach vsb $body_points {
        test body-$corner-$vsb "the input device's VGS at vsb $vsb V by the square-root law within 2 mV of ngspice at $corner" -body {
            set vgs [dict get [simulated $corner] vgs]
            set vds [dict get $design roles input vds]
            set shift [expr {[dict get $vgs $vsb] - [dict get $vgs 0]}]
            set hand [expr {[dict get [okaweave::fbdda::input_at $process $corner $vds $vsb] vgs] \
                - [dict get [okaweave::fbdda::input_at $process $corner $vds 0] vgs]}]
            expr {abs($shift - $hand) <= 0.002 ? "ok" : "ngspice shifts VGS by [format %.4f $shift] V, the law by [format %.4f $hand] V"}
        } -result ok
    }
}

file delete -force $scratch
cleanupTests
