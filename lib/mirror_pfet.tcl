# PMOS current mirror

# draw a 1:N pfet mirror in its own n-well into the edit cell
# -fingers counts the reference's fingers, -ratio is N. B is the n-well.
proc okaweave::mirror_pfet {args} {
    return [okaweave::draw::mirror mirror_pfet {pfet_01v8 pfet_01v8_lvt} ntap $args]
}

# write the subcircuit of a drawn pfet mirror
proc okaweave::mirror_pfet_spice {layout} {
    return [okaweave::draw::subckt $layout]
}
