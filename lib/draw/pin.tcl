# Port label on metal

# label a port over a box on one metal, with its index in the port order
proc okaweave::draw::pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
