# Pair rows

# check a pair's rows and return the row count
proc okaweave::draw::pair_check {generator options} {
    row_check $generator $options
    set fingers [dict get $options fingers]
    set ratio [dict get $options ratio]
    if {$fingers % 2 != 0} {
        error "$generator: -fingers $fingers per row must be even (two fingers share each drain)"
    }
    if {$ratio % 2 != 0} {
        error "$generator: -ratio $ratio fingers per side must be even (two fingers share each drain)"
    }
    set ring [dict get $options ring]
    if {![string is integer -strict $ring] || $ring < 0 || $ring > 4} {
        error "$generator: -ring must be a whole number of contact rows from 0 (no ring) to 4, got '$ring'"
    }
    if {(2 * $ratio) % $fingers != 0} {
        error "$generator: $ratio fingers per side don't fill whole rows of $fingers"
    }
    row_length_check $generator $fingers
    set row_count [expr {2 * $ratio / $fingers}]
    variable row_count_most
    if {$row_count > $row_count_most} {
        error "$generator: $ratio fingers per side give $row_count rows of $fingers, above $row_count_most, the most rows signed off"
    }
    return $row_count
}

# parse a pair's options and choose its wiring
# A pfet pair sits in an n-well of its own whose taps are tied to S, so
# its devices carry their bodies on their sources and the cell has no B.
proc okaweave::draw::pair_options {generator defaults arguments} {
    set devices {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
    set defaults [dict merge $defaults [dict create device nfet_01v8 kit $okaweave::kit]]
    set device [dict get [arguments $generator $defaults $arguments] device]
    if {$device ni $devices} {
        error "$generator: unknown -device '$device' (expected [join $devices {, }])"
    }
    set options [options $generator sky130_fd_pr__$device $defaults $arguments]
    set wiring [dict replace $okaweave::draw::pair_wiring model sky130_fd_pr__$device]
    if {$device ne "nfet_01v8"} {
        if {[string is integer -strict [dict get $options ring]] && [dict get $options ring] != 0} {
            error "$generator: -ring [dict get $options ring] can't join a pfet pair, whose n-well is tied to its source (use -ring 0)"
        }
        dict set wiring tap ntap
        dict set wiring body S
        dict set wiring ports {D1 D2 G1 G2 S}
    }
    return [list $options $wiring]
}

# pair sides A and B on their own drains and gates
set okaweave::draw::pair_wiring {
    model sky130_fd_pr__nfet_01v8
    tap ptap
    body B
    drain {A D1 B D2}
    gate {A G1 B G2}
    role {A side1 B side2}
    spines {G1 G2 D1 D2 S}
    ports {D1 D2 G1 G2 S B}
}

# rows of one common-centroid pair, A B B A over B A A B
# first and second name the two sides. The centroid needs each side
# equally in every row, so -fingers must be a multiple of 4, and an even
# count of rows, so that every two rows share one centroid.
proc okaweave::draw::centroid_rows {generator options row_count first second} {
    set fingers [dict get $options fingers]
    if {$fingers % 4 != 0} {
        error "$generator: -fingers $fingers per row must be a multiple of 4 to hold both sides equally"
    }
    if {$row_count % 2 != 0} {
        error "$generator: [dict get $options ratio] fingers per side give $row_count rows for each pair, and a centroid needs an even count"
    }
    set rows {}
    for {set row 0} {$row < $row_count} {incr row} {
        set pattern {}
        for {set unit 0} {$unit < $fingers / 2} {incr unit} {
            lappend pattern [lindex [list $first $second] [expr {(($unit + 1) / 2 + $row) % 2}]]
        }
        lappend rows $pattern
    }
    return $rows
}
