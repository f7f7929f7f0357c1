# Substrate tap strip

# draw a horizontal p-tap contacted up to metal1
# The contact areas are painted whole; Magic cuts them into arrays on
# output.
proc okaweave::draw::ptap {x1 x2 y} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    rect psd $left [expr {$y - 0.205}] $right [expr {$y + 0.205}]
    rect psc [expr {$left + 0.12}] [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$left + 0.04}] [expr {$y - 0.085}] [expr {$right - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$left + 0.12}] [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$left + 0.06}] [expr {$y - 0.145}] [expr {$right - 0.06}] [expr {$y + 0.145}]
}
