# FBDDA hand sizing

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach file {corners.tcl extract.tcl equations.tcl evaluate.tcl window.tcl design.tcl} {
    source [file join $here $file]
}

# window_margin is both each device's least VDS over VDSAT at the edges
# of the common-mode window and VCM's least distance inside them.
namespace eval okaweave::fbdda {
    variable bounds {
        supply_max 105e-6
        fault_min 120e-6
        unity_min 5.5e6
        gain_min_db 60
        phase_margin_min 60
        area_max 20000
        window_margin 0.05
    }
    variable window_corners {ss_cold_low sf_cold_low ff_hot_high fs_hot_high}
}

# Miller stage's figures at one Cc, the corner's other figures held
proc okaweave::fbdda::miller_at {base rc cc} {
    set gm2 [expr {[dict get $base gm9] + [dict get $base gm10]}]
    set pole [output_pole $gm2 $cc [dict get $base c1] [dict get $base cl]]
    set unity [miller_unity [dict get $base gm1] $cc $rc $gm2 $pole]
    return [dict create unity $unity margin [phase_margin $unity $pole $gm2 $cc $rc [dict get $base c1]]]
}

# Cc at which one Miller figure crosses its target at one corner
# Bisection on a log scale within 20 times the corner's drawn Cc either
# way. rising tells whether the figure grows with Cc, and the end
# returned is the one that meets the target. name and label word the
# error when the range holds no crossing.
proc okaweave::fbdda::cc_crossing {design process corner vdd figure target rising name label} {
    set base [evaluate $design $process $corner $vdd]
    set drawn [dict get $base cc]
    set rc [dict get $process $corner passives rc]
    set low [expr {$drawn / 20}]
    set high [expr {$drawn * 20}]
    foreach bound [list $low $high] expected [list [expr {!$rising}] $rising] {
        if {([dict get [miller_at $base $rc $bound] $figure] >= $target) != $expected} {
            error "sizing: the $name at $corner doesn't cross $label between [format %.2f [expr {$low * 1e12}]] and [format %.2f [expr {$high * 1e12}]] pF"
        }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {([dict get [miller_at $base $rc $middle] $figure] >= $target) == $rising} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {$rising ? $high : $low}]
}

# least Cc for the phase margin bound at one corner
proc okaweave::fbdda::least_cc {design process corner vdd target} {
    return [cc_crossing $design $process $corner $vdd margin $target 1 "phase margin" "$target degrees"]
}

# greatest Cc for the unity-gain frequency bound at one corner
proc okaweave::fbdda::most_cc {design process corner vdd target} {
    return [cc_crossing $design $process $corner $vdd unity $target 0 "unity-gain frequency" "[expr {$target / 1e6}] MHz"]
}

# every figure of the sizing
proc okaweave::fbdda::size {design process corners drawn} {
    variable bounds
    check_process $process $design [dict keys $corners]

    # the schematic draws the tails and the fixed loads from tail_ratio
    foreach device [dict keys [dict get $design tail_copies]] {
        set fingers [copy_fingers $design $device]
        if {[dict get $design devices $device fingers] != $fingers} {
            error "sizing: $device has [dict get $design devices $device fingers] fingers, but tail_ratio [dict get $design tail_ratio] gives $fingers"
        }
    }

    # A fixed-load finger carries what an MB finger does only while the
    # load reference chain keeps one current in every finger.
    if {[dict get $design devices MRL fingers] != [dict get $design devices MLR fingers]} {
        error "sizing: MRL and MLR must have equal fingers"
    }
    set figures [dict create]
    dict for {corner entry} $corners {
        set vdd [dict get $entry vdd]
        dict set figures corners $corner [evaluate $design $process $corner $vdd]
    }

    # common-mode window of the unity buffer
    dict set figures window [vcm_windows $design $process $corners [dict get $figures corners] [dict get $bounds window_margin]]

    # faulted tails at tt
    set vdd [dict get $corners tt vdd]
    dict set figures one_tail_doubled [dict get [evaluate $design $process tt $vdd 1 2] supply]
    dict set figures ratio_doubled [dict get [evaluate $design $process tt $vdd 2 1] supply]

    # Cc bounds, each as the drawn value at tt
    set nominal [dict get $process tt passives cc]
    set hot [dict get $figures corners ss_hot_low]
    set cap [expr {[most_cc $design $process ss_hot_low [dict get $corners ss_hot_low vdd] [dict get $bounds unity_min]] \
        * $nominal / [dict get $process ss_hot_low passives cc]}]
    set least [expr {[least_cc $design $process ff_cold_high [dict get $corners ff_cold_high vdd] [dict get $bounds phase_margin_min]] \
        * $nominal / [dict get $process ff_cold_high passives cc]}]
    dict set figures cc_bounds [dict create least $least cap $cap drawn $nominal]

    # noise, range and offset at tt
    set typical [dict get $figures corners tt]
    set roles [dict get $design roles]
    set input_area [expr {[dict get $roles input w] * [dict get $design devices M1-M4 fingers] * [dict get $roles input l]}]
    set kelvin [expr {[dict get $corners tt temp] + 273.15}]
    set thermal [noise_thermal [dict get $typical gm1] [dict get $typical gm5] $kelvin]
    set mobility [expr {[role $process tt load kprime] / [role $process tt input kprime]}]
    set noise [dict create]
    set fitted 1e3
    set flicker_fitted [noise_flicker $fitted [role $process tt input cox] [role $process tt input kf] \
        [expr {[dict get $roles input w] * [dict get $design devices M1-M4 fingers] * 1e-6}] [expr {[dict get $roles input l] * 1e-6}] \
        [role $process tt load kf] [expr {[dict get $roles load l] * 1e-6}] $mobility]
    foreach frequency {1e3 1e5} {
        # kf is fitted at 1 kHz; the input pair's slope carries it on,
        # since its term is the larger
        set flicker [flicker_at $flicker_fitted $fitted $frequency [role $process tt input af]]
        dict set noise $frequency [dict create thermal $thermal flicker $flicker total [expr {sqrt($thermal + $flicker)}]]
    }
    dict set figures noise $noise
    dict set figures linear_range [linear_range [dict get $typical tail] [dict get $typical input_k]]
    set offset [offset_3sigma [dict get $process mismatch input sigma_dvgs] [dict get $process mismatch load sigma_dvgs] \
        [dict get $typical gm1] [dict get $typical gm5]]
    dict set figures offset $offset

    # drawn area
    set area 0
    dict for {name cell} [dict get $design cells] {
        if {![dict exists $drawn $name area_um2]} {
            error "sizing: the drawn cells hold no area for $name; run make sizing again"
        }
        set area [expr {$area + [dict get $drawn $name area_um2] * [dict get $cell count]}]
    }
    dict set figures area $area
    return $figures
}

# every figure that breaks its bound, as one line each
proc okaweave::fbdda::failures {figures} {
    variable bounds
    variable window_corners
    set failed {}
    foreach corner $window_corners {
        dict for {name value} [dict get $figures corners $corner windows] {
            if {$value < 0} {
                lappend failed "window $name at $corner is [format %.3f $value] V, under zero"
            }
        }
    }
    dict for {corner entry} [dict get $figures corners] {
        if {[dict get $entry supply] > [dict get $bounds supply_max]} {
            lappend failed "supply current at $corner is [micro [dict get $entry supply]] uA, over [format %g [expr {[dict get $bounds supply_max] * 1e6}]] uA"
        }
        if {[dict get $entry unity] < [dict get $bounds unity_min]} {
            lappend failed "unity-gain frequency at $corner is [format %.2f [expr {[dict get $entry unity] / 1e6}]] MHz, under [expr {[dict get $bounds unity_min] / 1e6}] MHz"
        }
        if {[dict get $entry gain_db] < [dict get $bounds gain_min_db]} {
            lappend failed "DC gain at $corner is [format %.1f [dict get $entry gain_db]] dB, under [dict get $bounds gain_min_db] dB"
        }
    }
    if {[dict get $figures ratio_doubled] <= [dict get $bounds fault_min]} {
        lappend failed "supply current with the tail ratio doubled is [micro [dict get $figures ratio_doubled]] uA, not above [format %g [expr {[dict get $bounds fault_min] * 1e6}]] uA"
    }
    set bounds_cc [dict get $figures cc_bounds]
    if {[dict get $bounds_cc drawn] > [dict get $bounds_cc cap]} {
        lappend failed "Cc of [format %.2f [expr {[dict get $bounds_cc drawn] * 1e12}]] pF is over its [format %.2f [expr {[dict get $bounds_cc cap] * 1e12}]] pF cap for [expr {[dict get $bounds unity_min] / 1e6}] MHz at ss_hot_low"
    }
    if {[dict get $bounds_cc drawn] < [dict get $bounds_cc least]} {
        lappend failed "Cc of [format %.2f [expr {[dict get $bounds_cc drawn] * 1e12}]] pF is under the [format %.2f [expr {[dict get $bounds_cc least] * 1e12}]] pF that [dict get $bounds phase_margin_min] degrees at ff_cold_high needs"
    }
    if {[dict get $figures area] > [dict get $bounds area_max]} {
        lappend failed "drawn cells take [format %.0f [dict get $figures area]] um2, over [dict get $bounds area_max] um2 before routing"
    }
    return $failed
}

# print rows under a header, columns padded
proc okaweave::fbdda::table {title header rows} {
    puts "\n$title\n"
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set line [lmap width $widths {string repeat - $width}]
    foreach row [list $header $line {*}$rows] {
        puts "| [join [lmap width $widths cell $row {format %-*s $width $cell}] { | }] |"
    }
}

proc okaweave::fbdda::micro {value} {
    return [format %.1f [expr {$value * 1e6}]]
}

# print the whole sizing
proc okaweave::fbdda::report {design process corners figures drawn} {
    variable window_corners
    variable bounds

    # devices
    set rows {}
    dict for {name device} [dict get $design devices] {
        set role [dict get $design roles [dict get $device role]]
        lappend rows [list $name [dict get $role model] [dict get $role w] [dict get $role l] [dict get $device fingers] \
            [dict get $device count] [micro [device_current $design $name]] [dict get $device about]]
    }
    table "Devices (W and L of each finger in um, planned current of one device)" \
        {device model W L fingers count uA about} $rows

    # passives
    set rows {}
    dict for {name part} [dict get $design passives] {
        set size [expr {[dict exists $part units] ? "[dict get $part units] x [dict get $part w] x [dict get $part l] um" : "[dict get $part segments] x [dict get $part w] x [dict get $part l] um"}]
        set typical [dict get $process tt passives $name]
        set value [expr {[string match c* $name] ? "[format %.3f [expr {$typical * 1e12}]] pF" : "[format %.1f [expr {$typical / 1e3}]] kohm"}]
        lappend rows [list $name [dict get $part model] $size $value [dict get $part about]]
    }
    table "Passives (value at tt)" {part model size value about} $rows
    puts "\nTail ratio: [dict get $design tail_ratio] (each tail [micro [expr {[dict get $design tail_ratio] * [dict get $design ibias]}]] uA from IBIAS [micro [dict get $design ibias]] uA)"

    # windows
    set names [dict keys [dict get $figures corners tt windows]]
    set rows {}
    foreach name $names {
        set row [list $name]
        foreach corner $window_corners {
            lappend row [format %.3f [dict get $figures corners $corner windows $name]]
        }
        lappend rows $row
    }
    foreach {label key} {"half M9's VSG less load VDSAT (V)" load_half "load gate (V)" load_gate "PMOS string bottom node (V)" string_bottom "NMOS string top node (V)" string_top \
            "M9 VSG (V)" vsg9 "M10 VGS (V)" vgs10} {
        set row [list $label]
        foreach corner $window_corners {
            lappend row [format %.3f [dict get $figures corners $corner $key]]
        }
        lappend rows $row
    }
    foreach {label key} {"M9 standby (uA)" i9 "M10 standby (uA)" i10} {
        set row [list $label]
        foreach corner $window_corners {
            lappend row [micro [dict get $figures corners $corner $key]]
        }
        lappend rows $row
    }
    table "Stack windows (V above saturation; outputs at VCM)" [list window {*}$window_corners] $rows
    window_report $design [dict get $figures window] [dict get $bounds window_margin]

    # supply current
    set rows {}
    dict for {corner entry} [dict get $figures corners] {
        set branches [dict get $entry branches]
        lappend rows [list $corner {*}[lmap key {tails floating strings cmfb outputs} {micro [dict get $branches $key]}] [micro [dict get $entry supply]]]
    }
    lappend rows [list "tt, one tail doubled" - - - - - [micro [dict get $figures one_tail_doubled]]]
    lappend rows [list "tt, tail ratio doubled" - - - - - [micro [dict get $figures ratio_doubled]]]
    table "Supply current (uA, IBIAS and the pfet reference branches, [micro [expr {[dict get $design ibias] + [dict get $design reference_current]}]] uA in all, counted; bound 105 uA, fault above 120 uA)" \
        {corner tails floating strings cmfb outputs total} $rows

    # gain and speed
    set rows {}
    set gains [dict create]
    dict for {corner entry} [dict get $figures corners] {
        dict set gains $corner [dict get $entry gain_db]
    }
    foreach corner [lsort -command [list okaweave::fbdda::by_value $gains] [dict keys $gains]] {
        set entry [dict get $figures corners $corner]
        lappend rows [list $corner [format %.1f [dict get $entry gain_db]] [format %.1f [dict get $entry first_stage_db]] \
            [micro [dict get $entry gm1]] [format %.0f [expr {[dict get $entry rcm] / 1e3}]] \
            [format %.2f [expr {[dict get $entry cc] * 1e12}]] [format %.2f [expr {[dict get $entry unity] / 1e6}]] \
            [format %.1f [expr {[dict get $entry pole] / 1e6}]] [format %.1f [dict get $entry phase_margin]]]
    }
    table "DC gain (eq. 6, Rcm on each output), least first, and speed" \
        {corner "gain dB" "first stage dB" "gm1 uS" "Rcm kohm" "Cc pF" "UGF MHz" "output pole MHz" "phase margin deg"} $rows

    # CM loop at DC
    set rows {}
    foreach corner [dict keys [dict get $figures corners]] {
        set entry [dict get $figures corners $corner]
        lappend rows [list $corner [micro [dict get $entry cmfb_gm]] [micro [dict get $entry cm_transconductance]] \
            [format %.2f [expr {[dict get $entry cm_shift] * 1e-3}]]]
    }
    table "Common-mode loop at DC (each first-stage node)" \
        {corner "CMFB pair gm uS" "transconductance uS" "output CM shift mV per uA drawn"} $rows
    set supplies [dict create]
    set unities [dict create]
    dict for {corner entry} [dict get $figures corners] {
        dict set supplies $corner [dict get $entry supply]
        dict set unities $corner [dict get $entry unity]
    }
    lassign [least $gains] corner value
    puts "\nLeast DC gain: [format %.1f $value] dB at $corner"
    lassign [least $unities] corner value
    puts "Least unity-gain frequency: [format %.2f [expr {$value / 1e6}]] MHz at $corner"
    lassign [greatest $supplies] corner value
    puts "Greatest supply current: [micro $value] uA at $corner"
    puts "Pole at the gates of M7 and M8, inside the CMFB loop: [format %.2f [expr {[dict get $figures corners tt load_gate_pole] / 1e6}]] MHz at tt"
    set bounds_cc [dict get $figures cc_bounds]
    puts "Cc at tt: [format %.2f [expr {[dict get $bounds_cc drawn] * 1e12}]] pF, within [format %.2f [expr {[dict get $bounds_cc least] * 1e12}]] pF (60 degrees at ff_cold_high, low MIM) and [format %.2f [expr {[dict get $bounds_cc cap] * 1e12}]] pF (5.5 MHz at ss_hot_low, high MIM)"

    # noise, range, offset, area
    set rows {}
    dict for {frequency entry} [dict get $figures noise] {
        lappend rows [list [format %g $frequency] [format %.1f [expr {sqrt([dict get $entry thermal]) * 1e9}]] \
            [format %.1f [expr {sqrt([dict get $entry flicker]) * 1e9}]] [format %.1f [expr {[dict get $entry total] * 1e9}]]]
    }
    table "Input noise at tt (nV/rtHz)" {"frequency Hz" "thermal, eq. 4" "flicker, eq. 5" total} $rows
    set typical [dict get $figures corners tt]
    puts "\nMiller-limited differential slew at tt, a tail into each Cc: [format %.1f [expr {[dict get $typical slew_miller] / 1e6}]] V/us"
    puts "CMFB loop at tt: unity gain at [format %.2f [expr {[dict get $typical cmfb_unity] / 1e6}]] MHz, 1 % settling in [format %.0f [expr {[settling_time [dict get $typical cmfb_unity] 0.01] * 1e9}]] ns"
    puts "\nLinear range at tt (eq. 3): [format %.0f [expr {[dict get $figures linear_range] * 1e3}]] mV"
    puts "Offset at tt, 3 sigma of both pairs and the loads: [format %.2f [expr {[dict get $figures offset] * 1e3}]] mV"
    set rows {}
    dict for {name cell} [dict get $design cells] {
        set entry [dict get $drawn $name]
        lappend rows [list $name [expr {[dict exists $cell call] ? [dict get $cell call] : "mim_array units [dict get $cell mim], plate and guard ring"}] \
            [format %.2f [dict get $entry width_um]] [format %.2f [dict get $entry height_um]] [dict get $cell count] \
            [format %.0f [expr {[dict get $entry area_um2] * [dict get $cell count]}]]]
    }
    lappend rows [list total - - - - [format %.0f [dict get $figures area]]]
    table "Drawn area of the library cells (um2)" {cell options "width um" "height um" count area} $rows
}

proc okaweave::fbdda::by_value {values left right} {
    return [expr {[dict get $values $left] < [dict get $values $right] ? -1 : [dict get $values $left] > [dict get $values $right]}]
}

# run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -process [file join $here process.tcl] -cells [file join $root build sizing cells.tcl] \
        -design [file join $here design.tcl]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            puts stderr "sizing: unknown option '$key' (use -process, -cells or -design)"
            exit 2
        }
        dict set options $key $value
    }
    if {[catch {
        set design [okaweave::fbdda::read_generated [dict get $options -design] okaweave::fbdda::design]
        set corners [okaweave::fbdda::read_corners [file join $root signoff fbdda.limits.toml]]
        set process [okaweave::fbdda::read_generated [dict get $options -process] okaweave::fbdda::process]
        set drawn [okaweave::fbdda::read_generated [dict get $options -cells] okaweave::fbdda::drawn]
        set figures [okaweave::fbdda::size $design $process $corners $drawn]
        okaweave::fbdda::report $design $process $corners $figures $drawn
        set failed [concat [okaweave::fbdda::failures $figures] [okaweave::fbdda::window_failures [dict get $figures window] \
            [dict get $design vcm] [dict get $okaweave::fbdda::bounds window_margin]]]
    } message]} {
        puts stderr $message
        puts "sizing: FAIL, the sizing could not be computed"
        exit 1
    }
    if {[llength $failed] > 0} {
        puts ""
        foreach line $failed {
            puts "sizing: $line"
        }
        puts "sizing: FAIL, [llength $failed] figures out of bounds"
        exit 1
    }
    puts "\nsizing: PASS"
}
