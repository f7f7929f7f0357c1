# FBDDA common-mode window

namespace eval okaweave::fbdda {
    # 2 phi_F of the square-root body law
    variable surface_potential 0.7
}

# check the tables that the window reads at one corner
proc okaweave::fbdda::check_window_tables {process corner} {
    foreach role {input input_body bias_n cmfb_n cmfb_p out_p out_n} {
        if {![dict exists $process $corner roles $role table]} {
            error "window: process.tcl has no $role table at $corner"
        }
        set row 0
        foreach entry [dict get $process $corner roles $role table] {
            incr row
            if {[llength $entry] != 5} {
                error "window: row $row of the $role table at $corner has [llength $entry] entries, not 5"
            }
            foreach value $entry {
                if {![string is double -strict $value]} {
                    error "window: row $row of the $role table at $corner has '$value', not a number"
                }
            }
        }
    }
    foreach {role key} {input vsb input_body vsb cmfb_p vgs_diode} {
        if {![dict exists $process $corner roles $role $key]} {
            error "window: process.tcl has no $key for $role at $corner"
        }
        set value [dict get $process $corner roles $role $key]
        if {![string is double -strict $value]} {
            error "window: $key of $role at $corner is '$value', not a number"
        }
    }
    if {[dict get $process $corner roles input vsb] != 0 || [dict get $process $corner roles input_body vsb] <= 0} {
        error "window: the input role must be characterised at vsb 0 and input_body above it at $corner"
    }
}

# share of the characterised body shift taken at vsb
proc okaweave::fbdda::body_fraction {vsb reference} {
    variable surface_potential
    if {$vsb < 0} {
        error "window: the input source sits [format %.3f [expr {-$vsb}]] V under its body"
    }
    set root [expr {sqrt($surface_potential)}]
    return [expr {(sqrt($surface_potential + $vsb) - $root) / (sqrt($surface_potential + $reference) - $root)}]
}

# input device at one VDS with its source vsb above its body
# The input role gives vsb 0 and input_body its own vsb, and the figures
# between follow the square-root law. With 2 phi_F at 0.7 V the law
# follows ngspice's VGS within 2 mV (tests/fbdda_window.test), where a
# straight line between the two roles reads up to 5 mV low.
proc okaweave::fbdda::input_at {process corner vds vsb} {
    set flat [role_at $process $corner input $vds]
    set body [role_at $process $corner input_body $vds]
    set fraction [body_fraction $vsb [dict get $process $corner roles input_body vsb]]
    set result [dict create]
    foreach key {vgs vdsat} {
        dict set result $key [expr {[dict get $flat $key] + $fraction * ([dict get $body $key] - [dict get $flat $key])}]
    }
    return $result
}

# VGS of the CMFB pair with its source vsb above its body
# The pair has no body data of its own, so it takes the input device's
# shift, one flavour at one length.
proc okaweave::fbdda::cmfb_vgs {process corner vds vsb} {
    set shift [expr {[dict get [input_at $process $corner $vds $vsb] vgs] - [dict get [input_at $process $corner $vds 0] vgs]}]
    return [expr {[dict get [role_at $process $corner cmfb_n $vds] vgs] + $shift}]
}

# VDS at which a role sits margin above its VDSAT
proc okaweave::fbdda::saturation_vds {process corner role margin} {
    set vds [expr {[lindex [dict get $process $corner roles $role table] 0 0] + $margin}]
    for {set pass 0} {$pass < 40} {incr pass} {
        set next [expr {[dict get [role_at $process $corner $role $vds] vdsat] + $margin}]
        if {abs($next - $vds) < 1e-7} {
            return $next
        }
        set vds $next
    }
    error "window: the saturation VDS of $role at $corner doesn't settle"
}

# input device at the crest on its saturation edge
# M1's drain X1 sits at VDD less M9's VSG, which rises as M9's VSD
# falls at the crest. Past M9's own edge M9 is read at the table's first
# VDS, since M9 then sets the ceiling anyway.
proc okaweave::fbdda::crest_input_edge {design process corner vdd vsg9 margin} {
    set swing [dict get $design swing]
    set vcm [dict get $design vcm]
    set first [lindex [dict get $process $corner roles out_p table] 0 0]
    set standby [dict get [role_at $process $corner out_p [expr {$vdd - $vcm}]] vgs]
    set vds [expr {[lindex [dict get $process $corner roles input table] 0 0] + $margin}]

    # settle the drain, the edge and the body together
    for {set pass 0} {$pass < 60} {incr pass} {
        set vsd9 [expr {max($vdd - $vcm - $swing, $first)}]
        set drain [expr {$vdd - $vsg9 - ([dict get [role_at $process $corner out_p $vsd9] vgs] - $standby)}]
        set source [expr {$drain - $vds}]
        set input [input_at $process $corner $vds $source]
        set next_vds [expr {[dict get $input vdsat] + $margin}]
        set next_vcm [expr {$source + [dict get $input vgs] - $swing}]
        if {abs($next_vds - $vds) < 1e-7 && abs($next_vcm - $vcm) < 1e-7} {
            return $next_vcm
        }
        set vds $next_vds
        set vcm $next_vcm
    }
    error "window: the input device's edge at the crest at $corner doesn't settle"
}

# common-mode window of the unity buffer at one corner
# The outputs swing to VCM - swing and VCM + swing, and the pair whose
# inputs follow each output sits at its common mode. The floor is the
# least VCM, and the ceiling the greatest, that leaves every device
# margin above its VDSAT. vsg9 is M9's standby VSG from evaluate.
proc okaweave::fbdda::vcm_window {design process corner vdd vsg9 margin} {
    check_window_tables $process $corner
    set swing [dict get $design swing]
    set diode [dict get $process $corner roles cmfb_p vgs_diode]

    # floors of the trough pair's tail, the CMFB tail and M10 at the trough
    set tail [saturation_vds $process $corner bias_n $margin]
    set drain [expr {$vdd - $vsg9}]
    set floors [dict create \
        MT [expr {$swing + $tail + [dict get [input_at $process $corner [expr {$drain - $tail}] $tail] vgs]}] \
        MCT [expr {$tail + [cmfb_vgs $process $corner [expr {$vdd - $diode - $tail}] $tail]}] \
        M10 [expr {$swing + [saturation_vds $process $corner out_n $margin]}]]

    # ceilings of the CMFB pair under its diode, the crest pair and M9
    set pair [saturation_vds $process $corner cmfb_n $margin]
    set common [expr {$vdd - $diode - $pair}]
    set ceilings [dict create \
        MC1-MC2 [expr {$common + [cmfb_vgs $process $corner $pair $common]}] \
        M1-M4 [crest_input_edge $design $process $corner $vdd $vsg9 $margin] \
        M9 [expr {$vdd - $swing - [saturation_vds $process $corner out_p $margin]}]]

    # keep the highest floor and the lowest ceiling
    lassign [greatest $floors] floor_device floor
    lassign [least $ceilings] ceiling_device ceiling
    return [dict create floor $floor floor_device $floor_device ceiling $ceiling ceiling_device $ceiling_device \
        floors $floors ceilings $ceilings]
}

# window at every corner, with M9's VSG from each corner's evaluate
proc okaweave::fbdda::vcm_windows {design process corners evaluated margin} {
    set windows [dict create]
    dict for {corner entry} $corners {
        if {![dict exists $evaluated $corner vsg9]} {
            error "window: no operating point at $corner"
        }
        dict set windows $corner [vcm_window $design $process $corner [dict get $entry vdd] [dict get $evaluated $corner vsg9] $margin]
    }
    return $windows
}

# one edge of a corner's window, which must be a number
proc okaweave::fbdda::window_edge {windows corner key} {
    if {![dict exists $windows $corner $key] || ![string is double -strict [dict get $windows $corner $key]]} {
        error "window: the window at $corner has no number for its $key"
    }
    return [dict get $windows $corner $key]
}

# the corner with the least room under VCM and the one with the least over it
proc okaweave::fbdda::window_worst {windows vcm} {
    set under [dict create]
    set over [dict create]
    foreach corner [dict keys $windows] {
        dict set under $corner [expr {$vcm - [window_edge $windows $corner floor]}]
        dict set over $corner [expr {[window_edge $windows $corner ceiling] - $vcm}]
    }
    return [dict create floor [least $under] ceiling [least $over]]
}

# every corner where VCM sits less than margin inside the window
proc okaweave::fbdda::window_failures {windows vcm margin} {
    if {[dict size $windows] == 0} {
        error "window: no corner has a window"
    }
    set failed {}
    foreach corner [dict keys $windows] {
        set floor [window_edge $windows $corner floor]
        set ceiling [window_edge $windows $corner ceiling]
        if {$vcm - $floor < $margin} {
            lappend failed [format "VCM of %.3f V is %.0f mV above the floor of %.3f V at %s, set by %s, under %.0f mV" \
                $vcm [expr {($vcm - $floor) * 1e3}] $floor $corner [dict get $windows $corner floor_device] [expr {$margin * 1e3}]]
        }
        if {$ceiling - $vcm < $margin} {
            lappend failed [format "VCM of %.3f V is %.0f mV under the ceiling of %.3f V at %s, set by %s, under %.0f mV" \
                $vcm [expr {($ceiling - $vcm) * 1e3}] $ceiling $corner [dict get $windows $corner ceiling_device] [expr {$margin * 1e3}]]
        }
    }
    return $failed
}

# print the window at every corner
proc okaweave::fbdda::window_report {design windows margin} {
    set vcm [dict get $design vcm]
    set rows {}
    dict for {corner window} $windows {
        set floor [dict get $window floor]
        set ceiling [dict get $window ceiling]
        lappend rows [list $corner [format %.3f $floor] [dict get $window floor_device] [format %.3f $ceiling] \
            [dict get $window ceiling_device] [format %.0f [expr {($vcm - $floor) * 1e3}]] [format %.0f [expr {($ceiling - $vcm) * 1e3}]]]
    }
    set millivolts [format %.0f [expr {$margin * 1e3}]]
    table "Common-mode window of the unity buffer (outputs at VCM -+ [dict get $design swing] V, each device $millivolts mV over VDSAT)" \
        {corner "floor V" "floor set by" "ceiling V" "ceiling set by" "VCM - floor mV" "ceiling - VCM mV"} $rows
    set worst [window_worst $windows $vcm]
    lassign [dict get $worst floor] corner room
    puts "\nLeast room under VCM of [format %.3f $vcm] V: [format %.0f [expr {$room * 1e3}]] mV at $corner, floor set by [dict get $windows $corner floor_device] (bound $millivolts mV)"
    lassign [dict get $worst ceiling] corner room
    puts "Least room over VCM of [format %.3f $vcm] V: [format %.0f [expr {$room * 1e3}]] mV at $corner, ceiling set by [dict get $windows $corner ceiling_device] (bound $millivolts mV)"
}
