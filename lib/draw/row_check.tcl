# Row layout limits

# The largest row and row count are those of the edge cells that are
# signed off with the library.
set okaweave::draw::row_fingers_most 40
set okaweave::draw::row_count_most 4

# check the limits that every row of fingers shares
# Below L = 0.26 um the kit alternates gate contacts between the top and
# bottom of the row, where the gate tracks can't reach them. Above
# W = 25 um the middle of a row is more than 15 um from its taps (LU.2).
proc okaweave::draw::row_check {generator options} {
    set l [dict get $options l]
    if {$l < 0.26 - 1e-9} {
        error "$generator: -l $l um is below 0.26 um, where the kit alternates gate contacts"
    }
    if {[dict get $options w] > 25 + 1e-9} {
        error "$generator: -w [dict get $options w] um is above 25 um, where a row's middle is more than 15 um from its taps"
    }
}

# check a row's active fingers against the largest row signed off
proc okaweave::draw::row_length_check {generator fingers} {
    variable row_fingers_most
    if {$fingers > $row_fingers_most} {
        error "$generator: a row of $fingers active fingers is above $row_fingers_most, the longest row signed off"
    }
}
