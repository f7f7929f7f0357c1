# Two common-centroid pairs in one block

# draw two nfet pairs about one centre inside one p-tap guard ring
# Sides A and B (D1, D2, G1, G2) share the source S1, sides C and D (D3,
# D4, G3, G4) the source S2. Each pair is laid as pair_centroid lays it,
# A B B A over B A A B, and the second pair's rows sit between the first
# pair's, so that both pairs have their centroid at the block's centre.
# A row holds one pair, because the fingers of a row share their source
# diffusion. -fingers counts the active fingers of one row, -ratio those
# of one side, -ring the contact rows of the guard ring (1 to 4).
proc okaweave::pair_quad {args} {
    set defaults [dict create w 2 l 0.5 fingers 4 ratio 4 ring 1 kit $okaweave::kit]
    set options [okaweave::draw::options pair_quad sky130_fd_pr__nfet_01v8 $defaults $args]
    set row_count [okaweave::draw::pair_check pair_quad $options]
    if {[dict get $options ring] < 1} {
        error "pair_quad: -ring 0 leaves the pairs without their guard ring (use 1 to 4)"
    }
    set most $okaweave::draw::row_count_most
    if {2 * $row_count > $most} {
        error "pair_quad: [dict get $options ratio] fingers per side give [expr {2 * $row_count}] rows for both pairs, above $most, the most rows signed off"
    }

    # each pair as the common-centroid pair lays it, the first pair's
    # rows outside and the second pair's between them
    set outer [okaweave::draw::centroid_rows pair_quad $options $row_count A B]
    set inner [okaweave::draw::centroid_rows pair_quad $options $row_count C D]
    set half [expr {$row_count / 2}]
    set rows [concat [lrange $outer 0 $half-1] $inner [lrange $outer $half end]]
    return [okaweave::draw::rows [cellname list window] $options $rows $okaweave::draw::quad_wiring]
}

# write the subcircuit of a drawn pair block
proc okaweave::pair_quad_spice {layout} {
    return [okaweave::draw::subckt $layout]
}

# four sides on their own drains and gates, two sources
set okaweave::draw::quad_wiring {
    model sky130_fd_pr__nfet_01v8
    tap ptap
    body B
    drain {A D1 B D2 C D3 D D4}
    gate {A G1 B G2 C G3 D G4}
    source {A S1 B S1 C S2 D S2}
    role {A side1 B side2 C side3 D side4}
    spines {G1 G2 G3 G4 D1 D2 D3 D4 S1 S2}
    ports {D1 D2 D3 D4 G1 G2 G3 G4 S1 S2 B}
}
