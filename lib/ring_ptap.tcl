# P-tap guard ring

# draw a p-tap ring around a -w by -l hole into the edit cell
# -fingers counts the contact rows across the ring.
proc okaweave::ring_ptap {args} {
    return [okaweave::draw::ring_cell ring_ptap ptap $args]
}

# write the subcircuit of a drawn p-tap ring
proc okaweave::ring_ptap_spice {layout} {
    return [okaweave::draw::subckt $layout]
}
