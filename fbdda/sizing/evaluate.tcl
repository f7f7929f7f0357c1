# FBDDA operating point at each corner

namespace eval okaweave::fbdda {}

# check the characterisation against the design
# The characterised densities must be the design's, because every figure
# below is read at them.
proc okaweave::fbdda::check_process {process design corners} {
    if {![dict exists $process design]} {
        error "sizing: process.tcl holds no design roles"
    }
    set characterised [dict get $process design]
    foreach {group label} {roles role passives passive} {
        dict for {name entry} [dict get $design $group] {
            if {![dict exists $characterised $group $name]} {
                error "sizing: process.tcl has no $label $name; run make characterise"
            }
            dict for {key value} $entry {
                set found [expr {[dict exists $characterised $group $name $key] ? [dict get $characterised $group $name $key] : "missing"}]
                set numbers [expr {[string is double -strict $found] && [string is double -strict $value]}]
                if {$numbers ? $found != $value : $found ne $value} {
                    error "sizing: $label $name was characterised with $key $found, the design has $value; run make characterise"
                }
            }
        }
    }
    foreach corner $corners {
        if {![dict exists $process $corner roles] || ![dict exists $process $corner passives]} {
            error "sizing: process.tcl holds no characterisation at $corner"
        }
        foreach name [dict keys [dict get $design roles]] {
            if {![dict exists $process $corner roles $name]} {
                error "sizing: process.tcl has no role $name at $corner"
            }
            foreach key {kprime vth n vgs_diode table cox cgg_bias kf af thermal_noise} {
                if {![dict exists $process $corner roles $name $key]} {
                    error "sizing: process.tcl has no $key for $name at $corner"
                }
            }
        }
    }
    foreach key {input load} {
        if {![dict exists $process mismatch $key sigma_dvgs]} {
            error "sizing: process.tcl has no mismatch figure for $key"
        }
    }
}

# a role's figures at one VDS, read linearly between table rows
proc okaweave::fbdda::role_at {process corner role vds} {
    set table [dict get $process $corner roles $role table]
    set first [lindex $table 0 0]
    set last [lindex $table end 0]
    if {$vds < $first - 1e-9 || $vds > $last + 1e-9} {
        error "sizing: $role at $corner is characterised from $first to $last V, not at VDS = [format %.3f $vds] V"
    }
    for {set index 1} {$index < [llength $table]} {incr index} {
        set low [lindex $table [expr {$index - 1}]]
        set high [lindex $table $index]
        if {$vds <= [lindex $high 0] + 1e-9} {
            set fraction [expr {($vds - [lindex $low 0]) / ([lindex $high 0] - [lindex $low 0])}]
            set result [dict create]
            foreach key {vgs gm_id lambda vdsat} column {1 2 3 4} {
                dict set result $key [expr {[lindex $low $column] + $fraction * ([lindex $high $column] - [lindex $low $column])}]
            }
            return $result
        }
    }
    return [dict create vgs [lindex $table 0 1] gm_id [lindex $table 0 2] lambda [lindex $table 0 3] vdsat [lindex $table 0 4]]
}

# figures of one role at a corner that take no VDS
proc okaweave::fbdda::role {process corner role key} {
    return [dict get $process $corner roles $role $key]
}

# current of a device at its role's density
proc okaweave::fbdda::device_current {design device} {
    set entry [dict get $design devices $device]
    return [expr {[dict get $design roles [dict get $entry role] id_finger] * [dict get $entry fingers]}]
}

# operating point and figures at one corner
# The tails carry tail_ratio IBIAS, scaled in both tails by tail_scale
# and in port p's tail alone by tail_p_scale, for the fault cases.
proc okaweave::fbdda::evaluate {design process corner vdd {tail_scale 1} {tail_p_scale 1}} {
    set vcm [dict get $design vcm]
    set result [dict create corner $corner vdd $vdd]

    # output stages: split translinear loops, solved with the floating
    # pair at the VDS that the loops leave it, outputs at VCM
    set out_p_table [role_at $process $corner out_p [expr {$vdd - $vcm}]]
    set out_n_table [role_at $process $corner out_n $vcm]
    set vsg9 [dict get $out_p_table vgs]
    set vgs10 [dict get $out_n_table vgs]
    for {set pass 0} {$pass < 8} {incr pass} {
        set window [expr {$vdd - $vsg9 - $vgs10}]
        set floating_p [role_at $process $corner float_p $window]
        set floating_n [role_at $process $corner float_n $window]
        set vsg9 [expr {[role $process $corner out_p vgs_diode] + [role $process $corner float_p vgs_diode] - [dict get $floating_p vgs]}]
        set vgs10 [expr {[role $process $corner out_n vgs_diode] + [role $process $corner float_n vgs_diode] - [dict get $floating_n vgs]}]
    }
    set standby [standby_current [dict get $design string_current] [dict get $design devices M9 fingers] [dict get $design devices D1 fingers]]
    set i9 [copy_current $standby [dict get $out_p_table gm_id] $vsg9 [dict get $out_p_table vgs]]
    set standby_n [standby_current [dict get $design string_current] [dict get $design devices M10 fingers] [dict get $design devices D3 fingers]]
    set i10 [copy_current $standby_n [dict get $out_n_table gm_id] $vgs10 [dict get $out_n_table vgs]]

    # With no output current M9 and M10 carry one current, so the
    # floating pair's current splits to make them equal.
    set share [float_share $i9 $i10 [expr {[dict get $out_p_table gm_id] / [dict get $floating_p gm_id]}] \
        [expr {[dict get $out_n_table gm_id] / [dict get $floating_n gm_id]}]]
    set i9 [expr {$i9 * $share ** -([dict get $out_p_table gm_id] / [dict get $floating_p gm_id])}]
    set i10 $i9
    dict set result float_share $share
    dict set result vsg9 $vsg9
    dict set result vgs10 $vgs10
    dict set result standby_eq11 $standby
    dict set result i9 $i9
    dict set result i10 $i10

    # tails, which see VCM less the input VGS
    set input_current [expr {[dict get $design roles input id_finger] * [dict get $design devices M1-M4 fingers]}]
    set vgs1 [dict get [role_at $process $corner input 0.5] vgs]
    set tail_vds [expr {$vcm - $vgs1}]
    set bias [role_at $process $corner bias_n [expr {max($tail_vds, 0.1)}]]
    set nominal_tail [expr {[dict get $design tail_ratio] * [dict get $design ibias]}]
    set tail [copy_current $nominal_tail [dict get $bias gm_id] [role $process $corner bias_n vgs_diode] [dict get $bias vgs]]
    set tail_p [expr {$tail * $tail_scale * $tail_p_scale}]
    set tail_n [expr {$tail * $tail_scale}]
    dict set result tail $tail
    dict set result tail_vds $tail_vds
    dict set result vgs1 $vgs1

    # first stage, at port p's half tail
    set i1 [expr {$tail / 2.0}]
    set x1 [expr {$vdd - $vsg9}]
    set vds1 [expr {$x1 - $tail_vds}]
    set input [role_at $process $corner input $vds1]

    # The fixed part of each load carries its fingers' share and the
    # CMFB part the rest, each with its own flavour's output conductance.
    set load_current [expr {$tail + [dict get $design float_current]}]
    set fixed_current [expr {min([device_current $design M5-M6], $load_current)}]
    set load [role_at $process $corner load $vsg9]
    set cmfb_load [role_at $process $corner cmfb_p $vsg9]
    set gm1 [expr {[dict get $input gm_id] * $i1}]
    set gm5 [expr {[dict get $load gm_id] * $load_current}]
    set rds1 [expr {1.0 / ([dict get $input lambda] * $i1)}]
    set rds5 [expr {1.0 / ([dict get $load lambda] * $fixed_current + [dict get $cmfb_load lambda] * ($load_current - $fixed_current))}]
    dict set result vds1 $vds1
    dict set result gm1 $gm1
    dict set result gm5 $gm5
    dict set result load_vgs [dict get $load vgs]
    dict set result load_vdsat [dict get $load vdsat]
    dict set result input_vdsat [dict get $input vdsat]
    dict set result input_k [expr {[role $process $corner input kprime] * [dict get $design roles input w] * [dict get $design devices M1-M4 fingers] / [dict get $design roles input l]}]

    # second stage
    set gm9 [expr {[dict get $out_p_table gm_id] * $i9}]
    set gm10 [expr {[dict get $out_n_table gm_id] * $i10}]
    set rds9 [expr {1.0 / ([dict get $out_p_table lambda] * $i9)}]
    set rds10 [expr {1.0 / ([dict get $out_n_table lambda] * $i10)}]
    set rcm [expr {[dict get $process $corner passives rcm] / 2.0}]
    set gain [dc_gain $gm1 $rds1 $rds1 $rds5 $gm9 $gm10 $rds9 $rds10 $rcm]
    dict set result gm9 $gm9
    dict set result gm10 $gm10
    dict set result rcm $rcm
    dict set result first_stage_db [expr {20 * log10($gm1 * [parallel $rds1 $rds1 $rds5])}]
    dict set result gain_db [expr {20 * log10($gain)}]

    # frequency response
    set cc [dict get $process $corner passives cc]
    set rc [dict get $process $corner passives rc]
    set scale9 [expr {double([dict get $design devices M9 fingers]) / [dict get $design roles out_p fingers]}]
    set scale10 [expr {double([dict get $design devices M10 fingers]) / [dict get $design roles out_n fingers]}]
    set c1 [expr {$scale9 * [role $process $corner out_p cgg_bias] + $scale10 * [role $process $corner out_n cgg_bias] + [dict get $design node_wiring]}]
    set cl [expr {[dict get $design cload] + [dict get $process $corner passives ccm] + [dict get $design wiring]}]
    set gm2 [expr {$gm9 + $gm10}]
    set pole [output_pole $gm2 $cc $c1 $cl]
    set unity [miller_unity $gm1 $cc $rc $gm2 $pole]
    dict set result cc $cc
    dict set result c1 $c1
    dict set result cl $cl
    dict set result unity $unity
    dict set result pole $pole
    dict set result phase_margin [phase_margin $unity $pole $gm2 $cc $rc $c1]

    # pole at the gates of M7 and M8, inside the CMFB loop, where the
    # sense side's diode drives the CMFB part of both loads
    set diode_fingers [dict get $design devices MCD fingers]
    set diode_vsg [role $process $corner cmfb_p vgs_diode]
    set gate_load [expr {[role $process $corner cmfb_p cgg_bias] * double(2 * [dict get $design devices M7-M8 fingers] + $diode_fingers) \
        / [dict get $design roles cmfb_p fingers]}]
    set diode_gm [expr {[dict get [role_at $process $corner cmfb_p $diode_vsg] gm_id] * [device_current $design MCD]}]
    dict set result load_gate_pole [expr {$diode_gm / (2 * 3.141592653589793 * $gate_load)}]

    # CMFB loop: the sense pair's gm, copied by the diode's ratio into
    # both loads, integrated on Cc
    set cmfb_vds [expr {$vdd - $diode_vsg - ($vcm - [role $process $corner cmfb_n vgs_diode])}]
    set cmfb_gm [expr {[dict get [role_at $process $corner cmfb_n $cmfb_vds] gm_id] * [device_current $design MC1-MC2]}]
    set cmfb_ratio [expr {double([dict get $design devices M7-M8 fingers]) / [dict get $design devices MCD fingers]}]
    set cm_gm [expr {$cmfb_gm * $cmfb_ratio / 2}]
    dict set result cmfb_gm $cmfb_gm
    dict set result cmfb_unity [unity_gain_frequency $cm_gm $cc]

    # A current drawn from both first-stage nodes, as a tail-to-load
    # mismatch, moves the output common mode until the CMFB part of the
    # loads supplies it.
    dict set result cm_transconductance $cm_gm
    dict set result cm_shift [expr {1.0 / $cm_gm}]

    # Miller-limited slew: one tail's current into one Cc, on each output
    dict set result slew_miller [expr {2 * [slew_rate $tail $cc]}]

    # windows of every stack
    set float_vdsat [expr {max([dict get $floating_p vdsat], [dict get $floating_n vdsat])}]
    set sink [role_at $process $corner bias_n 0.3]
    set source [role_at $process $corner load 0.3]
    set cmfb_vgs [role $process $corner cmfb_n vgs_diode]
    set string_bottom [expr {$vdd - [role $process $corner out_p vgs_diode] - [role $process $corner float_p vgs_diode]}]
    set string_top [expr {[role $process $corner out_n vgs_diode] + [role $process $corner float_n vgs_diode]}]
    set load_gate [expr {$vdd - [dict get $load vgs]}]
    dict set result load_gate $load_gate
    dict set result load_half [expr {$vsg9 / 2 - [dict get $load vdsat]}]
    dict set result string_bottom $string_bottom
    dict set result string_top $string_top
    dict set result windows [dict create \
        floating_pair [expr {$window - $float_vdsat}] \
        tail [expr {$tail_vds - [dict get $bias vdsat]}] \
        input [expr {$vds1 - [dict get $input vdsat]}] \
        load [expr {$vsg9 - [dict get $load vdsat]}] \
        cmfb_pair [expr {$cmfb_vds - [dict get [role_at $process $corner cmfb_n $cmfb_vds] vdsat]}] \
        cmfb_tail [expr {$vcm - $cmfb_vgs - [dict get $sink vdsat]}] \
        pmos_string [expr {$string_bottom - [dict get $sink vdsat]}] \
        nmos_string [expr {$vdd - $string_top - [dict get $source vdsat]}] \
        floating_sink [expr {$vgs10 - [dict get $sink vdsat]}]]

    # supply current, IBIAS counted
    set branches [dict create \
        ibias [dict get $design ibias] \
        reference [dict get $design reference_current] \
        tails [expr {$tail_p + $tail_n}] \
        floating [expr {2 * [dict get $design float_current]}] \
        strings [expr {2 * [dict get $design string_current]}] \
        cmfb [dict get $design cmfb_current] \
        outputs [expr {2 * $i9}]]
    dict set result branches $branches
    dict set result supply [tcl::mathop::+ {*}[dict values $branches]]
    return $result
}

# share of the floating pair's current in its pfet
# At share x (1 for an even split) M9 carries i9 x^-p and M10 carries
# i10 (2 - x)^-q, where p and q are each output device's gm/ID over its
# floating partner's. Returns x where the two are equal.
proc okaweave::fbdda::float_share {i9 i10 p q} {
    set low 1e-6
    set high [expr {2 - 1e-6}]
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set difference [expr {log($i9) - $p * log($middle) - log($i10) + $q * log(2 - $middle)}]
        if {$difference > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}
