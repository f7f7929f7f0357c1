# Guard ring

# Smallest inner box of each ring in um. Magic's GDS grows the p+ implant
# 0.125 um past the tap, so a p-tap ring's hole needs 0.25 um on top of
# the 0.38 um implant spacing (psdm.1 in the kit's KLayout deck). Magic's
# own rules see only the tap and pass a 0.625 um hole that the deck
# refuses. An n-well ring's hole is the n-well spacing (nwell.2a).
namespace eval okaweave::draw {
    variable ring_hole {ptap 0.63 nwell 1.27}
}

# width of a ring's tap and of its well band, in um
# Contact rows sit on a 0.36 um pitch, a 0.17 um cut and the 0.19 um mcon
# spacing, with 0.12 um of tap beyond the outer rows (licon.7). The n-well
# band holds the tap at least 0.18 um in from each edge (diff/tap.10) and
# is at least 0.84 um wide (nwell.1).
proc okaweave::draw::ring_widths {kind rows} {
    set tap [on_grid [expr {0.36 * $rows + 0.05}]]
    if {$kind eq "ptap"} {
        return [list $tap $tap]
    }
    set inset [on_grid [expr {max(0.18, (0.84 - $tap) / 2.0)}]]
    return [list $tap [on_grid [expr {$tap + 2 * $inset}]]]
}

# paint four strips of one layer from near to far outside an inner box
# Without a stop each strip runs the full length of the band, so the
# strips overlap in the corner squares; with one, each strip ends that far
# inside the corner squares.
proc okaweave::draw::ring_strips {layer inner near far {stop ""}} {
    lassign $inner left bottom right top
    if {$stop eq ""} {
        set xspan [list [expr {$left - $far}] [expr {$right + $far}]]
        set yspan [list [expr {$bottom - $far}] [expr {$top + $far}]]
    } else {
        set xspan [list [expr {$left + $stop}] [expr {$right - $stop}]]
        set yspan [list [expr {$bottom + $stop}] [expr {$top - $stop}]]
    }
    lassign $xspan xlo xhi
    lassign $yspan ylo yhi
    rect $layer $xlo [expr {$bottom - $far}] $xhi [expr {$bottom - $near}]
    rect $layer $xlo [expr {$top + $near}] $xhi [expr {$top + $far}]
    rect $layer [expr {$left - $far}] $ylo [expr {$left - $near}] $yhi
    rect $layer [expr {$right + $near}] $ylo [expr {$right + $far}] $yhi
}

# draw a closed guard ring around an inner box, in um
# A ptap ring's inner box is the inner edge of its tap, an nwell ring's
# the inner edge of its n-well band. Contacts stop 0.1 um short of the
# corner squares, so that no contact area is L-shaped and the cuts of two
# sides stay 0.22 um apart, past the 0.19 um mcon spacing.
proc okaweave::draw::ring {kind x1 y1 x2 y2 rows} {
    variable ring_hole

    # check before drawing
    if {![dict exists $ring_hole $kind]} {
        error "ring: kind $kind is not known (expected [join [dict keys $ring_hole] {, }])"
    }
    if {![string is integer -strict $rows] || $rows < 1} {
        error "ring: rows must be a whole number of at least 1, got '$rows'"
    }
    set inner [list [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]]
    lassign $inner left bottom right top
    set hole [dict get $ring_hole $kind]
    if {$right - $left < $hole - 1e-9 || $top - $bottom < $hole - 1e-9} {
        error [format "ring: inner box %.3f x %.3f um is below the %s minimum hole of %s um" \
            [expr {$right - $left}] [expr {$top - $bottom}] $kind $hole]
    }
    lassign [ring_widths $kind $rows] tap band
    set inset [expr {($band - $tap) / 2.0}]

    # well, tap and wiring all round
    if {$kind eq "nwell"} {
        ring_strips nwell $inner 0 $band
    }
    ring_strips [dict get {ptap psd nwell nsd} $kind] $inner $inset [expr {$inset + $tap}]
    ring_strips locali $inner [expr {$inset + 0.12}] [expr {$inset + $tap - 0.12}]
    ring_strips metal1 $inner [expr {$inset + 0.06}] [expr {$inset + $tap - 0.06}]

    # contact rows on the straight parts
    for {set row 0} {$row < $rows} {incr row} {
        set near [expr {$inset + 0.12 + $row * 0.36}]
        foreach layer [list [dict get {ptap psc nwell nsc} $kind] mcon] {
            ring_strips $layer $inner $near [expr {$near + 0.17}] 0.1
        }
    }

    # Each strip runs the full length of its band, so every inner box that
    # passes the checks above closes.
    set outer [list [expr {$left - $band}] [expr {$bottom - $band}] \
        [expr {$right + $band}] [expr {$top + $band}]]
    set middle [expr {$inset + $tap / 2.0}]
    set centre [list [expr {$left - $middle}] [expr {$bottom - $middle}] \
        [expr {$right + $middle}] [expr {$top + $middle}]]
    return [dict create outer [lmap value $outer {on_grid $value}] \
        centre [lmap value $centre {on_grid $value}] \
        metal_width [on_grid [expr {$tap - 0.12}]]]
}
