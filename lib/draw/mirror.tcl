# Current mirror in one row

# order the units of a 1:N mirror so that both sides share one centroid
# The pattern is a palindrome with the reference units spread evenly, so
# a linear gradient along the row moves both sides alike.
proc okaweave::draw::mirror_pattern {generator reference_units ratio} {
    set total [expr {$reference_units * (1 + $ratio)}]
    if {$reference_units % 2 == 1 && $total % 2 == 0} {
        error "$generator: [expr {2 * $reference_units}] reference fingers at 1:$ratio can't share one centroid with the output (use an even number of reference units or an even ratio)"
    }
    set pattern [lrepeat $total B]
    for {set unit 0} {$unit < ($reference_units + 1) / 2} {incr unit} {
        set place [expr {(2 * $unit + 1) * (1 + $ratio) / 2}]
        lset pattern $place A
        lset pattern [expr {$total - 1 - $place}] A
    }
    return $pattern
}

# parse a mirror's options, check them and draw the row
proc okaweave::draw::mirror {generator devices tap_kind arguments} {
    set defaults [dict create w 2 l 1 fingers 2 ratio 2 device [lindex $devices 0] kit $okaweave::kit]
    set device [dict get [arguments $generator $defaults $arguments] device]
    if {$device ni $devices} {
        error "$generator: unknown -device '$device' (expected [join $devices { or }])"
    }
    set options [options $generator sky130_fd_pr__$device $defaults $arguments]
    row_check $generator $options

    # reference units of two fingers
    set fingers [dict get $options fingers]
    if {$fingers % 2 != 0} {
        error "$generator: -fingers $fingers of the reference must be even (two fingers share each drain)"
    }
    row_length_check $generator [expr {$fingers * (1 + [dict get $options ratio])}]
    set pattern [mirror_pattern $generator [expr {$fingers / 2}] [dict get $options ratio]]

    set wiring [dict create model sky130_fd_pr__$device tap $tap_kind \
        drain {A REF B OUT} gate {A REF B REF} role {A reference B output} \
        spines {REF OUT S} ports {REF OUT S B}]
    return [rows [cellname list window] $options [list $pattern] $wiring]
}
