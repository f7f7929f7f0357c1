# Tap strip

# draw a horizontal substrate or well tap contacted up to metal1
# kind is ptap (p+ on the substrate) or ntap (n+ in an n-well drawn by the
# caller). The contact areas are painted whole; Magic cuts them into arrays
# on output.
proc okaweave::draw::tap {kind x1 x2 y} {
    switch -- $kind {
        ptap {lassign {psd psc} implant contact}
        ntap {lassign {nsd nsc} implant contact}
        default {error "tap: unknown tap kind $kind (expected ptap or ntap)"}
    }
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    rect $implant $left [expr {$y - 0.205}] $right [expr {$y + 0.205}]
    rect $contact [expr {$left + 0.12}] [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$left + 0.04}] [expr {$y - 0.085}] [expr {$right - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$left + 0.12}] [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$left + 0.06}] [expr {$y - 0.145}] [expr {$right - 0.06}] [expr {$y + 0.145}]
}
