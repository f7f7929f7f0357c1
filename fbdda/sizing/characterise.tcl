# FBDDA process characterisation

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach file {corners.tcl extract.tcl ngspice.tcl design.tcl} {
    source [file join $here $file]
}
set limits [file join $root signoff fbdda.limits.toml]
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set step 0.025
set pairs 100
set seed 1225
set leakage_floor 1e-11

namespace eval okaweave::fbdda {}

# characterise one role at one corner
proc okaweave::fbdda::characterise_role {folder corner name role vsb} {
    set fingers [dict get $role fingers]
    set current [expr {[dict get $role id_finger] * $fingers}]
    set width [expr {[dict get $role w] * $fingers}]
    set length [dict get $role l]
    set include "* $name\n.param pol=[dict get $role pol] id=$current vsb=$vsb vds_bias=[dict get $role vds]\n"
    append include [finger_lines dut d g 0 b $role]
    set log [run_deck $folder [file join $::here characterise.sp] [dict create corner.inc [corner_cards $::library $corner] role.inc $include]]

    # bias check
    set id_bias [echoed $log id_bias]
    if {abs($id_bias / $current - 1) > 0.01} {
        error "characterise: $name biased at $id_bias A, not $current A"
    }

    # grid figures
    set curves [grid_curves [read_columns [file join $folder grid.data] 4]]
    set vdd [dict get $corner vdd]
    set saturated [curve_at $curves [expr {$::step * floor($vdd / $::step + 1e-9)}]]
    set fit [strong_fit $saturated [expr {$width / $length}]]
    set figures [dict create w $width l $length id $current vsb $vsb \
        kprime [dict get $fit kprime] vth [dict get $fit vth] \
        n [weak_slope $saturated [dict get $corner temp] [expr {$::leakage_floor * $fingers}]] \
        vgs_diode [diode_vgs $curves $current]]
    set table {}
    for {set index 4} {$index * $::step <= $vdd - $::step + 1e-9} {incr index 2} {
        set vds [format %.3f [expr {$index * $::step}]]
        set point [operating_point $curves $vds $current $::step]
        lappend table [list $vds {*}[lmap key {vgs gm_id lambda vdsat} {format %.6g [dict get $point $key]}]]
    }
    dict set figures table $table

    # noise and capacitance
    set cox [expr {[echoed $log cgg_on] / ($width * $length * 1e-12)}]
    set noise [flicker [read_columns [file join $folder noise.data] 2] $cox [expr {$width * $length * 1e-12}]]
    dict set figures cox $cox
    dict set figures cgg_bias [echoed $log cgg_bias]
    dict set figures kf [dict get $noise kf]
    dict set figures af [dict get $noise af]
    dict set figures thermal_noise [dict get $noise thermal]
    return $figures
}

# characterise every passive at one corner
proc okaweave::fbdda::characterise_passives {folder corner passives} {
    set lines {}
    foreach name {rc rcm} {
        set part [dict get $passives $name]
        set chain {}
        lappend lines "V$name ${name}_0 0 1"
        for {set segment 1} {$segment <= [dict get $part segments]} {incr segment} {
            lappend lines "X${name}$segment ${name}_[expr {$segment - 1}] ${name}_$segment 0 sky130_fd_pr__[dict get $part model] L=[dict get $part l]"
        }
        lappend lines "V${name}_end ${name}_[dict get $part segments] 0 0"
    }
    foreach name {cc ccm} {
        set part [dict get $passives $name]
        lappend lines "V$name ${name}_top 0 0 ac 1"
        for {set unit 1} {$unit <= [dict get $part units]} {incr unit} {
            lappend lines "X${name}$unit ${name}_top 0 sky130_fd_pr__[dict get $part model] W=[dict get $part w] L=[dict get $part l]"
        }
    }
    set log [run_deck $folder [file join $::here passives.sp] [dict create corner.inc [corner_cards $::library $corner] passives.inc [join $lines \n]]]
    return [dict create rc [echoed $log r_rc] rcm [echoed $log r_rcm] cc [echoed $log c_cc] ccm [echoed $log c_ccm]]
}

# write a dict as Tcl, one entry a line
proc okaweave::fbdda::write_dict {path header variable value} {
    set channel [open $path.part w]
    puts $channel $header
    puts $channel "set $variable \{"
    dict for {key entry} $value {
        puts $channel "    [list $key $entry]"
    }
    puts $channel "\}"
    close $channel
    file rename -force $path.part $path
}

# run from the command line
# The study of study/wl_sweep sources this file for characterise_role
# alone, so the commands run only when the file is the script.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}
set design $okaweave::fbdda::design
set roles [dict get $design roles]
set command [lindex $argv 0]
set folder [file join $root build sizing characterise]

switch -- $command {
    corner {
        lassign [lrange $argv 1 end] name out
        set corners [okaweave::fbdda::read_corners $limits]
        if {![dict exists $corners $name]} {
            error "characterise: $limits has no corner $name"
        }
        set corner [dict get $corners $name]
        set result [dict create vdd [dict get $corner vdd] temp [dict get $corner temp] \
            res [dict get $corner res] cap [dict get $corner cap]]

        # roles whose body follows another role's diode come last
        set order [concat [dict keys [dict filter $roles script {key role} {expr {![dict exists $role body]}}]] \
            [dict keys [dict filter $roles script {key role} {dict exists $role body}]]]
        foreach role_name $order {
            set role [dict get $roles $role_name]
            set vsb 0
            if {[dict exists $role vsb]} {
                set vsb [dict get $role vsb]
            } elseif {[dict exists $role body]} {
                set vsb [format %.4f [dict get $result roles [dict get $role body] vgs_diode]]
            }
            puts "characterise: $name $role_name"
            dict set result roles $role_name \
                [okaweave::fbdda::characterise_role [file join $folder $name $role_name] $corner $role_name $role $vsb]
        }
        puts "characterise: $name passives"
        dict set result passives [okaweave::fbdda::characterise_passives [file join $folder $name passives] \
            $corner [dict get $design passives]]
        okaweave::fbdda::write_dict $out "# characterisation at $name" part [dict create $name $result]
    }
    mismatch {
        lassign [lrange $argv 1 end] out
        set corner [dict get [okaweave::fbdda::read_corners $limits] tt]
        dict set corner process tt_mm
        set lines [list ".option seed=$seed" "Vtop top 0 1.8"]
        set measured {input load}
        foreach role_name $measured {
            set role [dict get $roles $role_name]
            set current [expr {[dict get $role id_finger] * [dict get $role fingers]}]
            for {set pair 1} {$pair <= $pairs} {incr pair} {
                foreach side {a b} {
                    set node ${role_name}_${side}_$pair
                    if {[dict get $role pol] > 0} {
                        lappend lines "I$node top $node $current" \
                            [okaweave::fbdda::finger_lines ${node}_ $node $node 0 0 $role]
                    } else {
                        lappend lines "I$node $node 0 $current" \
                            [okaweave::fbdda::finger_lines ${node}_ $node $node top top $role]
                    }
                }
            }
        }
        set cards "[okaweave::fbdda::corner_models $library tt_mm typ typ]\n.temp [dict get $corner temp]"
        set deck_folder [file join $folder mismatch]
        puts "characterise: mismatch, $pairs pairs of [join $measured { and }] at seed $seed"
        set log [okaweave::fbdda::run_deck $deck_folder [file join $here mismatch.sp] [dict create corner.inc $cards pairs.inc [join $lines \n]]]
        set result [dict create seed $seed pairs $pairs]
        foreach role_name $measured {
            set role [dict get $roles $role_name]
            set differences {}
            for {set pair 1} {$pair <= $pairs} {incr pair} {
                set a [okaweave::fbdda::echoed $log ${role_name}_a_$pair]
                set b [okaweave::fbdda::echoed $log ${role_name}_b_$pair]
                lappend differences [expr {$a - $b}]
            }
            set area [expr {[dict get $role w] * [dict get $role fingers] * [dict get $role l]}]
            set spread [okaweave::fbdda::sigma $differences]
            dict set result $role_name [dict create sigma_dvgs $spread area_um2 $area avt_mv_um [expr {$spread * 1e3 * sqrt($area)}]]
        }
        okaweave::fbdda::write_dict $out "# mismatch" part [dict create mismatch $result]
    }
    merge {
        lassign [lrange $argv 1 end] out
        set process [dict create]
        foreach file [lrange $argv 2 end] {
            set process [dict merge $process [okaweave::fbdda::read_generated $file part]]
        }
        dict set process design [dict create roles $roles passives [dict get $design passives]]
        set header "# Generated by fbdda/sizing/characterise.tcl (make characterise) on the kit's combined\n"
        append header "# models, from fbdda/sizing/design.tcl and signoff/fbdda.limits.toml; do not edit.\n"
        append header "# Corners: [join [lsearch -all -inline -not [dict keys $process] {[dm]*}] {, }]; mismatch at tt, seed $seed."
        okaweave::fbdda::write_dict $out $header okaweave::fbdda::process $process
    }
    default {
        error "characterise: use 'corner NAME OUT', 'mismatch OUT' or 'merge OUT PART...', not '$command'"
    }
}
