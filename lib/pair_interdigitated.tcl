# Interdigitated pair

# draw an interdigitated pair into the edit cell
# -fingers counts the active fingers of one row, -ratio those of one side,
# -ring the contact rows of a p-tap guard ring (0 for none), -device the
# kit flavour. A pfet pair's n-well is tied to S and takes no ring.
proc okaweave::pair_interdigitated {args} {
    lassign [okaweave::draw::pair_options pair_interdigitated {w 2 l 0.5 fingers 4 ratio 2 ring 0} $args] options wiring
    set row_count [okaweave::draw::pair_check pair_interdigitated $options]
    set units [expr {[dict get $options fingers] / 2}]

    # alternate units, carrying on from row to row
    set rows {}
    for {set row 0} {$row < $row_count} {incr row} {
        set pattern {}
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend pattern [lindex {A B} [expr {($row * $units + $unit) % 2}]]
        }
        lappend rows $pattern
    }
    return [okaweave::draw::rows [cellname list window] $options $rows $wiring]
}

# write the subcircuit of a drawn interdigitated pair
proc okaweave::pair_interdigitated_spice {layout} {
    return [okaweave::draw::subckt $layout]
}
