# Row layout limits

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
