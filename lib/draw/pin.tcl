# Port label on metal

# label a port over a box on one metal, with its index in the port order
# Each pin is also kept by cell in okaweave::draw::pins, so that a block
# can route to the cells it places.
proc okaweave::draw::pin {name layer index x1 y1 x2 y2} {
    variable pins
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    dict lappend pins [cellname list window] [list $name $layer \
        [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]]
}
set okaweave::draw::pins [dict create]
