# NMOS current mirror

# draw a 1:N nfet mirror into the edit cell
# -fingers counts the reference's fingers, -ratio is N.
proc okaweave::mirror_nfet {args} {
    return [okaweave::draw::mirror mirror_nfet {nfet_01v8 nfet_01v8_lvt} ptap $args]
}

# write the subcircuit of a drawn nfet mirror
proc okaweave::mirror_nfet_spice {layout} {
    return [okaweave::draw::subckt $layout]
}
