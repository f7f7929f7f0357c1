# Straight wire

# paint a straight wire reaching half a width past both ends
proc okaweave::draw::strap {layer width x1 y1 x2 y2} {
    if {$x1 != $x2 && $y1 != $y2} {
        error "strap: $layer run from ($x1, $y1) to ($x2, $y2) is neither horizontal nor vertical"
    }
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}
