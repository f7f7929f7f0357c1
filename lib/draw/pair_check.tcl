# Pair layout limits

# Checks that the row layout of a matched pair adds to the kit's own:
# below L = 0.26 um the kit alternates gate contacts between the top
# and bottom of the row, which the gate tracks above the row can't reach.
# Fingers come in units of two around a shared drain. Returns the number
# of rows.
proc okaweave::draw::pair_check {generator options} {
    set l [dict get $options l]
    set fingers [dict get $options fingers]
    set ratio [dict get $options ratio]
    if {$l < 0.26 - 1e-9} {
        error "$generator: -l $l um is below 0.26 um, where the kit alternates gate contacts"
    }
    if {$fingers % 2 != 0} {
        error "$generator: -fingers $fingers per row must be even (two fingers share each drain)"
    }
    if {$ratio % 2 != 0} {
        error "$generator: -ratio $ratio fingers per side must be even (two fingers share each drain)"
    }
    if {(2 * $ratio) % $fingers != 0} {
        error "$generator: $ratio fingers per side don't fill whole rows of $fingers"
    }
    return [expr {2 * $ratio / $fingers}]
}
