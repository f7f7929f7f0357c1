# PNP array placement

# Outline and pitch of the kit's two fixed pnp_05v5 cells in um, keyed by
# emitter side. The kit steps its own arrays by pitch, which is where the
# collector rings of neighbours abut and the n-wells sit 1.27 um apart.
namespace eval okaweave::draw {
    variable pnp_shapes {
        0.68 {model sky130_fd_pr__pnp_05v5_W0p68L0p68 size 3.98 pitch 3.72}
        3.40 {model sky130_fd_pr__pnp_05v5_W3p40L3p40 size 6.70 pitch 6.44}
    }
}

# parse and check a pnp array's options
proc okaweave::draw::pnp_options {generator arguments} {
    variable pnp_shapes
    set options [arguments $generator \
        [dict create w 0.68 l 0.68 fingers 1 ratio 8 dummies 0 kit $okaweave::kit] $arguments]

    kit_check $generator ::sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68_draw $options

    # emitter size, one of the kit's two
    foreach key {w l} {
        length_check $generator $key [dict get $options $key] 0.68 "the kit's smaller pnp_05v5 of 0.68 um"
    }
    set size ""
    foreach side [dict keys $pnp_shapes] {
        if {abs([dict get $options w] - $side) < 1e-9 && abs([dict get $options l] - $side) < 1e-9} {
            set size $side
        }
    }
    if {$size eq ""} {
        error "$generator: -w [dict get $options w] -l [dict get $options l] is not a kit pnp_05v5 (W and L both 0.68 or both 3.40)"
    }
    dict set options w $size
    dict set options l $size

    # counts
    set ratio [dict get $options ratio]
    if {![string is integer -strict $ratio] || $ratio < 1 || $ratio > 8} {
        error "$generator: -ratio must be a whole number from 1 to 8 (outer devices around the unit), got '$ratio'"
    }
    if {[dict get $options fingers] ne "1"} {
        error "$generator: -fingers [dict get $options fingers] is not accepted, a kit pnp_05v5 is one fixed device (only 1)"
    }
    if {[dict get $options dummies] ni {0 1}} {
        error "$generator: -dummies must be 0 or 1 (a ring of dummy devices all round), got '[dict get $options dummies]'"
    }
    return $options
}

# Outer positions of the 3 x 3 block used at each ratio, as column and row
# steps from the unit. Every set but those of 1 and 7 sums to zero, so the
# outer group shares the unit's centroid. No single position or set of
# seven can, and those two sit one pitch and 1/7 pitch to the side.
namespace eval okaweave::draw {
    variable pnp_outer {
        1 {{1 0}}
        2 {{-1 0} {1 0}}
        3 {{1 0} {0 -1} {-1 1}}
        4 {{-1 0} {1 0} {0 -1} {0 1}}
        5 {{-1 0} {0 1} {1 1} {1 -1} {-1 -1}}
        6 {{-1 -1} {1 -1} {-1 1} {1 1} {0 -1} {0 1}}
        7 {{-1 -1} {0 -1} {1 -1} {-1 0} {-1 1} {0 1} {1 1}}
        8 {{-1 -1} {0 -1} {1 -1} {-1 0} {1 0} {-1 1} {0 1} {1 1}}
    }
}

# roles of the array positions, rows from the bottom and columns from the left
# U is the unit, N a device of the outer group and D a dummy.
proc okaweave::draw::pnp_pattern {ratio dummies} {
    variable pnp_outer
    set count [expr {3 + 2 * $dummies}]
    set centre [expr {$count / 2}]
    set pattern [lrepeat $count [lrepeat $count D]]
    lset pattern $centre $centre U
    foreach step [dict get $pnp_outer $ratio] {
        lassign $step column row
        lset pattern [expr {$centre + $row}] [expr {$centre + $column}] N
    }
    return $pattern
}
