# Common-centroid pair

# draw a common-centroid pair into the edit cell
# -fingers counts the active fingers of one row, -ratio those of one side,
# -ring the contact rows of a p-tap guard ring (0 for none), -device the
# kit flavour. A pfet pair's n-well is tied to S and takes no ring.
proc okaweave::pair_centroid {args} {
    lassign [okaweave::draw::pair_options pair_centroid {w 2 l 0.5 fingers 4 ratio 4 ring 0} $args] options wiring
    set row_count [okaweave::draw::pair_check pair_centroid $options]
    set rows [okaweave::draw::centroid_rows pair_centroid $options $row_count A B]
    return [okaweave::draw::rows [cellname list window] $options $rows $wiring]
}

# write the subcircuit of a drawn common-centroid pair
proc okaweave::pair_centroid_spice {layout} {
    return [okaweave::draw::subckt $layout]
}
