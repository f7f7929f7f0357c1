# FBDDA hand equations

# Equation numbers are those of "A CMOS Fully Balanced Differential
# Difference Amplifier and Its Applications", Sections II and III. Every
# proc takes and returns SI units.
namespace eval okaweave::fbdda {
    variable boltzmann 1.380649e-23
    variable pi 3.141592653589793
}

# eq. 3: input range of a pair with tail current io
proc okaweave::fbdda::linear_range {io k} {
    return [expr {sqrt(2.0 * $io / $k)}]
}

# eq. 4: thermal input noise density (V2/Hz)
proc okaweave::fbdda::noise_thermal {gmn gmp kelvin} {
    variable boltzmann
    set kt [expr {$boltzmann * $kelvin}]
    return [expr {32.0 / 3 * $kt / $gmn + 16.0 / 3 * $kt * ($gmp / $gmn) ** 2 / $gmp}]
}

# eq. 5: flicker input noise density (V2/Hz)
# kn and kp are in V2 F, with a device's gate noise kf / (Cox W L f).
proc okaweave::fbdda::noise_flicker {frequency cox kn wn ln kp lp mobility_ratio} {
    return [expr {2.0 / ($cox * $frequency) * (2 * $kn / ($wn * $ln) + $mobility_ratio * $kp * $ln / ($wn * $lp ** 2))}]
}

# flicker density carried from the frequency where kf was fitted, with
# the characterised slope af
proc okaweave::fbdda::flicker_at {density fitted frequency af} {
    return [expr {$density * ($fitted / double($frequency)) ** $af}]
}

# eq. 6: DC gain, with the CMFB resistor rcm on each output
proc okaweave::fbdda::dc_gain {gmn rds1 rds3 rds5 gm9 gm10 rds9 rds10 rcm} {
    return [expr {$gmn * [parallel $rds1 $rds3 $rds5] * ($gm9 + $gm10) * [parallel $rds9 $rds10 $rcm]}]
}

# eq. 11: standby current of each output device in the split loops
# Each output device is a copy of its string's first diode, and the
# floating device a copy of the string's second, at one current density,
# so the loop sets the output current by the first ratio alone.
proc okaweave::fbdda::standby_current {string_current output_fingers diode_fingers} {
    return [expr {$string_current * double($output_fingers) / $diode_fingers}]
}

# unity-gain frequency of the differential gain
proc okaweave::fbdda::unity_gain_frequency {gm1 cc} {
    variable pi
    return [expr {$gm1 / (2 * $pi * $cc)}]
}

# unity-gain frequency with the Miller zero and the output pole
# Above the zero at 1 / (Cc (Rc - 1/gm2)) the gain falls slower than
# gm1 / (w Cc), and above the output pole faster again. The crossing of
# |gm1 (1 + s tz) / (s Cc (1 + s / wp))| is the positive root of a
# quadratic in w^2, which exists for every zero.
proc okaweave::fbdda::miller_unity {gm1 cc rc gm2 pole} {
    variable pi
    if {$pole <= 0} {
        error "sizing: the output pole must be above zero, got $pole"
    }
    set zero_time [expr {$cc * ($rc - 1.0 / $gm2)}]
    set wp [expr {2 * $pi * $pole}]
    set a [expr {$cc ** 2 / $wp ** 2}]
    set b [expr {$cc ** 2 - ($gm1 * $zero_time) ** 2}]
    set root [expr {sqrt($b ** 2 + 4 * $a * $gm1 ** 2)}]

    # take the root in the form that doesn't cancel
    if {$b >= 0} {
        set square [expr {2 * $gm1 ** 2 / ($b + $root)}]
    } else {
        set square [expr {($root - $b) / (2 * $a)}]
    }
    return [expr {sqrt($square) / (2 * $pi)}]
}

# second pole of the Miller-compensated stage
# c1 is the capacitance at the first-stage node, cl at the output.
proc okaweave::fbdda::output_pole {gm2 cc c1 cl} {
    variable pi
    return [expr {$gm2 * $cc / ($c1 * $cl + $cc * ($c1 + $cl)) / (2 * $pi)}]
}

# slew rate of a node: current over capacitance (V/s)
proc okaweave::fbdda::slew_rate {current capacitance} {
    return [expr {double($current) / $capacitance}]
}

# time for a first-order loop of unity-gain frequency unity to settle
# to a fraction of its step
proc okaweave::fbdda::settling_time {unity fraction} {
    variable pi
    return [expr {-log($fraction) / (2 * $pi * $unity)}]
}

# phase margin in degrees
# The zero of the Miller branch lies at 1 / (Cc (Rc - 1/gm2)), in the left
# half plane once rc exceeds 1/gm2, and rc with c1 adds a pole.
proc okaweave::fbdda::phase_margin {unity pole gm2 cc rc c1} {
    variable pi
    set degrees [expr {180 / $pi}]
    set zero [expr {atan(2 * $pi * $unity * $cc * ($rc - 1.0 / $gm2))}]
    set resistor_pole [expr {1.0 / (2 * $pi * $rc * $c1)}]
    return [expr {90 - $degrees * (atan($unity / $pole) + atan($unity / $resistor_pole) - $zero)}]
}

# 3 sigma input offset of both pairs and the loads
# sigma_pair and sigma_load are the VGS differences of one pair and of
# the two loads; a load's difference refers to the input by gm5 / gm1.
proc okaweave::fbdda::offset_3sigma {sigma_pair sigma_load gm1 gm5} {
    return [expr {3 * sqrt(2 * $sigma_pair ** 2 + ($gm5 / $gm1 * $sigma_load) ** 2)}]
}

# Pelgrom's law: VGS difference of two devices of one area (um2)
proc okaweave::fbdda::pair_sigma {avt area} {
    return [expr {$avt / sqrt($area)}]
}

# resistors in parallel
proc okaweave::fbdda::parallel {args} {
    set conductance 0.0
    foreach resistance $args {
        if {$resistance <= 0} {
            error "parallel: resistance $resistance must be above zero"
        }
        set conductance [expr {$conductance + 1.0 / $resistance}]
    }
    return [expr {1.0 / $conductance}]
}

# current of a copy that sees another VDS than its reference
# The copy carries its density current at vgs_table; at vgs it carries
# that current times exp(gm/ID (vgs - vgs_table)).
proc okaweave::fbdda::copy_current {current gm_id vgs vgs_table} {
    return [expr {$current * exp($gm_id * ($vgs - $vgs_table))}]
}

# least and greatest entries of a dict of corner to value
proc okaweave::fbdda::least {values} {
    return [extreme $values <]
}

proc okaweave::fbdda::greatest {values} {
    return [extreme $values >]
}

proc okaweave::fbdda::extreme {values order} {
    if {[dict size $values] == 0} {
        error "extreme: no values"
    }
    set chosen {}
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "extreme: $key has '$value', not a number"
        }
        if {$chosen eq "" || [expr "\$value $order \$best"]} {
            set chosen $key
            set best $value
        }
    }
    return [list $chosen $best]
}
