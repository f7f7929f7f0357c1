# Pair layout limits

# check the row layout's own limits and return the row count
# Below L = 0.26 um the kit alternates gate contacts between the top and
# bottom of the row, where the gate tracks can't reach them. Above
# W = 25 um the middle of a row is more than 15 um from its taps (LU.2).
proc okaweave::draw::pair_check {generator options} {
    set l [dict get $options l]
    set fingers [dict get $options fingers]
    set ratio [dict get $options ratio]
    if {$l < 0.26 - 1e-9} {
        error "$generator: -l $l um is below 0.26 um, where the kit alternates gate contacts"
    }
    if {[dict get $options w] > 25 + 1e-9} {
        error "$generator: -w [dict get $options w] um is above 25 um, where a row's middle is more than 15 um from its taps"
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
