# Device figures from characterisation data

namespace eval okaweave::fbdda {}

# read a wrdata file of columns numbers
proc okaweave::fbdda::read_columns {path columns} {
    if {![file readable $path]} {
        error "extract: can't read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            error "extract: $path line $number has [llength $line] columns, not $columns"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "extract: $path line $number holds '$value', not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "extract: $path holds no data"
    }
    return $rows
}

# split the VGS by VDS grid into one curve for each VDS
# Rows are {vgs id vgs vds}, as wrdata writes two vectors. Returns a dict
# of VDS (to 1 mV) to a curve {vgs list, id list} in rising VGS.
proc okaweave::fbdda::grid_curves {rows} {
    set curves [dict create]
    foreach row $rows {
        lassign $row vgs id - vds
        set key [format %.3f $vds]
        dict lappend curves $key [list $vgs $id]
    }
    dict for {key points} $curves {
        set points [lsort -real -index 0 $points]
        dict set curves $key [list [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}]]
    }
    return $curves
}

# the curve at one VDS of the grid
proc okaweave::fbdda::curve_at {curves vds} {
    set key [format %.3f $vds]
    if {![dict exists $curves $key]} {
        error "extract: the grid has no curve at VDS = $vds V"
    }
    return [dict get $curves $key]
}

# VGS where a rising curve reaches a current, read in log current
proc okaweave::fbdda::vgs_at {curve current} {
    lassign $curve vgs ids
    if {$current <= 0} {
        error "extract: current $current A must be above zero"
    }
    for {set index 1} {$index < [llength $ids]} {incr index} {
        set low [lindex $ids [expr {$index - 1}]]
        set high [lindex $ids $index]
        if {$low > 0 && $low <= $current && $high >= $current && $high > $low} {
            set fraction [expr {log($current / $low) / log($high / $low)}]
            set v0 [lindex $vgs [expr {$index - 1}]]
            return [expr {$v0 + $fraction * ([lindex $vgs $index] - $v0)}]
        }
    }
    error "extract: the curve never reaches [format %.3g $current] A (it spans [format %.3g [lindex $ids 0]] to [format %.3g [lindex $ids end]] A)"
}

# current of a curve at one VGS, by linear interpolation
proc okaweave::fbdda::current_at {curve gate} {
    lassign $curve vgs ids
    set index [bracket $vgs $gate "VGS = $gate V lies outside the curve"]
    set v0 [lindex $vgs [expr {$index - 1}]]
    set i0 [lindex $ids [expr {$index - 1}]]
    return [expr {$i0 + ($gate - $v0) / ([lindex $vgs $index] - $v0) * ([lindex $ids $index] - $i0)}]
}

# index of the first point at or past x in a rising list
# The point before it lies at or below x.
proc okaweave::fbdda::bracket {xs x message} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        if {$x >= [lindex $xs [expr {$index - 1}]] && $x <= [lindex $xs $index]} {
            return $index
        }
    }
    error "extract: $message"
}

# small-signal figures at one current and VDS
# gm is the slope over one grid step either side of the bias, gds the
# slope over one VDS step either side. VDSAT is taken as 2 ID / gm, the
# overdrive of a square-law device and about 2 n UT in weak inversion.
proc okaweave::fbdda::operating_point {curves vds current step} {
    set curve [curve_at $curves $vds]
    set gate [vgs_at $curve $current]
    set spacing [expr {[lindex $curve 0 1] - [lindex $curve 0 0]}]
    set gm [expr {([current_at $curve [expr {$gate + $spacing}]] - [current_at $curve [expr {$gate - $spacing}]]) / (2 * $spacing)}]
    set above [current_at [curve_at $curves [expr {$vds + $step}]] $gate]
    set below [current_at [curve_at $curves [expr {$vds - $step}]] $gate]
    set gds [expr {($above - $below) / (2 * $step)}]
    if {$gm <= 0} {
        error "extract: gm at VDS = $vds V is $gm S"
    }
    return [dict create vgs $gate gm_id [expr {$gm / $current}] lambda [expr {$gds / $current}] \
        vdsat [expr {2 * $current / $gm}]]
}

# VGS of the diode-connected device at one current
proc okaweave::fbdda::diode_vgs {curves current} {
    set points {}
    foreach key [lsort -real [dict keys $curves]] {
        set curve [dict get $curves $key]
        if {$key >= [lindex $curve 0 0] && $key <= [lindex $curve 0 end]} {
            lappend points [list $key [current_at $curve $key]]
        }
    }
    set diagonal [list [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}]]
    return [vgs_at $diagonal $current]
}

# strong-inversion fit of a saturated curve
# Fits sqrt(ID) = sqrt(K/2) (VGS - VTH) at its steepest point, where the
# tangent of sqrt(ID) meets zero at VTH. Returns K per square (K') and VTH.
proc okaweave::fbdda::strong_fit {curve squares} {
    lassign $curve vgs ids
    set best 0
    set count [llength $vgs]
    for {set index 2} {$index < $count - 2} {incr index} {
        set slope [expr {(sqrt(max(0, [lindex $ids [expr {$index + 2}]])) - sqrt(max(0, [lindex $ids [expr {$index - 2}]]))) \
            / ([lindex $vgs [expr {$index + 2}]] - [lindex $vgs [expr {$index - 2}]])}]
        if {$slope > $best} {
            set best $slope
            set at $index
        }
    }
    if {$best <= 0} {
        error "extract: the curve never rises, so no strong-inversion fit"
    }
    if {$at >= $count - 3} {
        error "extract: sqrt(ID) is steepest at the end of the sweep, so the strong-inversion fit is not bounded"
    }
    set threshold [expr {[lindex $vgs $at] - sqrt([lindex $ids $at]) / $best}]
    return [dict create kprime [expr {2 * $best * $best / $squares}] vth $threshold]
}

# weak-inversion slope factor
# n is the least swing dVGS / d ln(ID) over 10 mV spans, in thermal
# voltages, taken above the leakage floor (floor in A).
proc okaweave::fbdda::weak_slope {curve celsius floor} {
    lassign $curve vgs ids
    set thermal [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set least {}
    set count [llength $vgs]
    for {set index 0} {$index < $count} {incr index} {
        set low [lindex $ids $index]
        if {$low <= $floor} {
            continue
        }
        set v0 [lindex $vgs $index]
        for {set next [expr {$index + 1}]} {$next < $count && [lindex $vgs $next] < $v0 + 0.01 - 1e-9} {incr next} {}
        if {$next >= $count} {
            break
        }
        set high [lindex $ids $next]
        if {$high <= $low} {
            continue
        }
        set swing [expr {([lindex $vgs $next] - $v0) / log($high / $low)}]
        if {$least eq "" || $swing < $least} {
            set least $swing
        }
    }
    if {$least eq ""} {
        error "extract: no part of the curve lies above the [format %.3g $floor] A floor"
    }
    return [expr {$least / $thermal}]
}

# flicker and thermal parts of a gate-referred noise spectrum
# Rows are {frequency density} in V/rtHz. The thermal floor is the
# density at the top frequency, the flicker part what lies above it,
# which must exceed 1 % of the floor.
# Returns the thermal density (V2/Hz), the flicker slope af between
# 10 Hz and 100 Hz, and kf with S = kf / (Cox W L f) at 1 kHz.
proc okaweave::fbdda::flicker {rows cox area} {
    set rows [lsort -real -index 0 $rows]
    set thermal [expr {[lindex $rows end 1] ** 2}]
    set spectrum [list [lmap row $rows {lindex $row 0}] [lmap row $rows {expr {[lindex $row 1] ** 2}}]]
    set at [dict create]
    foreach frequency {10 100 1000} {
        set excess [expr {[log_interpolate $spectrum $frequency] - $thermal}]
        if {$excess <= 0.01 * $thermal} {
            error "extract: no flicker noise above the thermal floor at $frequency Hz"
        }
        dict set at $frequency $excess
    }
    set af [expr {log([dict get $at 10] / [dict get $at 100]) / log(10)}]
    return [dict create thermal $thermal af $af kf [expr {[dict get $at 1000] * $cox * $area * 1000}]]
}

# a value at x, interpolated in log x and log y
proc okaweave::fbdda::log_interpolate {curve x} {
    lassign $curve xs ys
    set index [bracket $xs $x "$x lies outside [lindex $xs 0] to [lindex $xs end]"]
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys [expr {$index - 1}]]
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {exp(log($y0) + log($x / $x0) / log($x1 / $x0) * log([lindex $ys $index] / $y0))}]
}

# sample standard deviation
proc okaweave::fbdda::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "extract: a standard deviation needs two values or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# read a generated Tcl file that sets one variable
proc okaweave::fbdda::read_generated {path variable} {
    if {![file readable $path]} {
        error "sizing: can't read $path"
    }
    set reader [interp create]
    $reader eval {namespace eval okaweave::fbdda {}}
    if {[catch {$reader eval [list source $path]} message]} {
        interp delete $reader
        error "sizing: $path can't be read as Tcl: $message"
    }
    if {[catch {$reader eval [list set $variable]} value] || [catch {dict size $value}]} {
        interp delete $reader
        error "sizing: $path sets no dict $variable"
    }
    interp delete $reader
    return $value
}

# fingers of a tail copy
# The tails take tail_ratio times the IBIAS diode's fingers and the fixed
# load parts tail_ratio times their reference's, less the fingers that
# they hand to the CMFB part, so the one ratio entry sets both tails and
# the load current that they draw.
proc okaweave::fbdda::copy_fingers {design entry} {
    set ratio [dict get $design tail_ratio]
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "schematic: tail_ratio must be a whole number, got '$ratio'"
    }
    set copy [dict get $design tail_copies $entry]
    if {[llength $copy] < 1 || [llength $copy] > 2} {
        error "schematic: the tail copy $entry must name a device and at most a number of fingers, got '$copy'"
    }
    lassign $copy reference less
    if {$less eq ""} {
        set less 0
    }
    if {![dict exists $design devices $reference fingers]} {
        error "schematic: the design has no device $reference"
    }
    set fingers [expr {$ratio * [dict get $design devices $reference fingers]}]
    if {![string is integer -strict $less] || $less < 0 || $less >= $fingers} {
        error "schematic: the tail copy $entry can't hand '$less' of its $fingers fingers to the CMFB"
    }
    return [expr {$fingers - $less}]
}
