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

# pair sides A and B on their own drains and gates
set okaweave::draw::pair_wiring {
    model sky130_fd_pr__nfet_01v8
    tap ptap
    drain {A D1 B D2}
    gate {A G1 B G2}
    role {A side1 B side2}
    spines {G1 G2 D1 D2 S}
    ports {D1 D2 G1 G2 S B}
}
