# Guard ring cell

# parse and check a ring generator's options
# Rows stop at 4, a 1.49 um tap: the tests draw up to that through Magic's
# full rules, and no cell of the library takes more than 2.
proc okaweave::draw::ring_options {generator kind arguments} {
    set options [arguments $generator \
        [dict create w 10 l 10 fingers 1 ratio 1 kit $okaweave::kit] $arguments]

    kit_check $generator ::sky130::guard_ring $options

    # inner box
    variable ring_hole
    set hole [dict get $ring_hole $kind]
    set reason [dict get {ptap "p+ implant spacing" nwell "n-well spacing"} $kind]
    foreach key {w l} {
        length_check $generator $key [dict get $options $key] $hole "the minimum hole of $hole um ($reason across the hole)"
    }

    # rows and ratio
    set rows [dict get $options fingers]
    if {![string is integer -strict $rows] || $rows < 1 || $rows > 4} {
        error "$generator: -fingers must be a whole number of contact rows from 1 to 4, got '$rows'"
    }
    if {[dict get $options ratio] ne "1"} {
        error "$generator: -ratio [dict get $options ratio] is not accepted, a ring has no ratio (only 1)"
    }
    return $options
}

# draw a labelled guard ring into the edit cell and return its dict
proc okaweave::draw::ring_cell {generator kind arguments} {
    set options [ring_options $generator $kind $arguments]
    set cell [cellname list window]
    set ring [ring $kind 0 0 [dict get $options w] [dict get $options l] [dict get $options fingers]]

    # label the bottom side's metal
    lassign [dict get $ring centre] - bottom
    set half [expr {[dict get $ring metal_width] / 2.0}]
    pin B metal1 1 0 [expr {$bottom - $half}] [dict get $options w] [expr {$bottom + $half}]
    return [dict create cell $cell ports {B} devices {} device_area_um2 0.0 ring $ring]
}
