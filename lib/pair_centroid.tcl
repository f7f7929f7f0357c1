# Common-centroid pair

# draw a common-centroid pair into the edit cell
# -fingers counts the active fingers of one row, -ratio those of one side,
# -ring the contact rows of a p-tap guard ring (0 for none), -device the
# kit flavour. A pfet pair's n-well is tied to S and takes no ring.
proc okaweave::pair_centroid {args} {
    lassign [okaweave::draw::pair_options pair_centroid {w 2 l 0.5 fingers 4 ratio 4 ring 0} $args] options wiring
    set row_count [okaweave::draw::pair_check pair_centroid $options]
    set fingers [dict get $options fingers]
    if {$fingers % 4 != 0} {
        error "pair_centroid: -fingers $fingers per row must be a multiple of 4 to hold both sides equally"
    }
    if {$row_count % 2 != 0} {
        error "pair_centroid: [dict get $options ratio] fingers per side give $row_count rows, and the centroid needs an even count"
    }

    # lay units A B B A over B A A B
    set rows {}
    for {set row 0} {$row < $row_count} {incr row} {
        set pattern {}
        for {set unit 0} {$unit < $fingers / 2} {incr unit} {
            lappend pattern [lindex {A B} [expr {(($unit + 1) / 2 + $row) % 2}]]
        }
        lappend rows $pattern
    }
    return [okaweave::draw::rows [cellname list window] $options $rows $wiring]
}

# write the subcircuit of a drawn common-centroid pair
proc okaweave::pair_centroid_spice {layout} {
    return [okaweave::draw::subckt $layout]
}
