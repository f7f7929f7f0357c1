# N-well guard ring

# draw an n-well ring with its n-tap around a -w by -l hole into the edit cell
# -fingers counts the contact rows across the ring.
proc okaweave::ring_nwell {args} {
    return [okaweave::draw::ring_cell ring_nwell nwell $args]
}

# write the subcircuit of a drawn n-well ring
proc okaweave::ring_nwell_spice {layout} {
    return [okaweave::draw::subckt $layout]
}
