# P+ poly resistor array

namespace eval okaweave::draw {
    variable res_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
}

# parse and check the resistor array's options
proc okaweave::draw::res_options {arguments} {
    variable res_widths
    set options [arguments res_array \
        [dict create w 1.41 l 5 fingers 4 ratio 0 kit $okaweave::kit] $arguments]

    kit_check res_array ::sky130::sky130_fd_pr__res_high_po_0p35_draw $options

    # width from the kit's list
    set w [dict get $options w]
    set widths [dict keys $res_widths]
    length_check res_array w $w [lindex $widths 0] "the narrowest kit width [lindex $widths 0] um"
    set model ""
    foreach {width suffix} $res_widths {
        if {abs($w - $width) < 1e-9} {
            set model sky130_fd_pr__res_high_po_$suffix
        }
    }
    if {$model eq ""} {
        error "res_array: -w $w um is not a kit width (expected [join $widths {, }])"
    }

    # The body is 0.16 um shorter than L. At the kit minimum of L = 0.5 um
    # it is 0.34 um long, which Magic's rules refuse (P+ poly.1a, 0.35 um),
    # so L starts at 0.51 um.
    set l [dict get $options l]
    length_check res_array l $l 0.51 "0.51 um, where the body reaches the 0.35 um P+ poly width (P+ poly.1a)"
    okaweave::draw::kit_length_check res_array l $l

    # segments and tap
    set fingers [dict get $options fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "res_array: -fingers must be a whole number of segments of at least 1, got '$fingers'"
    }
    set ratio [dict get $options ratio]
    if {![string is integer -strict $ratio] || $ratio < 0 || $ratio >= $fingers} {
        error "res_array: -ratio must be 0 (no tap) or a segment count below -fingers $fingers, got '$ratio'"
    }
    dict set options model $model
    return $options
}

# draw one kit segment in a cell of its own
# The kit draws around the origin of the edit cell, so the segment is
# drawn once and placed for every position of the row.
proc okaweave::draw::res_segment {cell model w l} {
    set parent [cellname list window]
    load $cell -silent
    box values 0 0 0 0
    set parameters [dict merge [::sky130::${model}_defaults] [list w $w l $l nx 1 m 1 guard 0]]
    ::sky130::${model}_draw $parameters
    save $cell
    load $parent -silent
}

# draw a serpentine of res_high_po segments in a p-tap ring
# -fingers counts the active segments, -ratio the segments from P to TAP
# (0 for no tap).
proc okaweave::res_array {args} {
    set options [okaweave::draw::res_options $args]
    dict with options {}
    set cell [cellname list window]

    # Each segment is 2.08 um longer than L at either end (the poly contact
    # heads). Segments keep the kit's 0.48 um spacing, and the ring keeps
    # the 0.48 um spacing from poly resistor to diffusion (poly.9).
    set clearance 0.48
    set pitch [expr {$w + 0.48}]
    set head 2.08
    set height [expr {$l + 2 * $head}]
    set centre_y [okaweave::draw::on_grid [expr {$clearance + $height / 2.0}]]
    set count [expr {$fingers + 2}]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        lappend centres [okaweave::draw::on_grid [expr {$clearance + $w / 2.0 + $index * $pitch}]]
    }

    # place dummies and segments
    set segment_cell ${cell}_segment
    okaweave::draw::res_segment $segment_cell $model $w $l
    foreach x $centres {
        getcell $segment_cell child 0 0 parent ${x}um ${centre_y}um
    }

    # ring and its label
    set inner_right [expr {2 * $clearance + $count * $pitch - 0.48}]
    set inner_top [expr {2 * $clearance + $height}]
    set ring [okaweave::draw::ring ptap 0 0 $inner_right $inner_top 1]
    lassign [dict get $ring centre] ring_left - ring_right
    lassign [dict get $ring outer] - outer_bottom - outer_top
    set half [expr {[dict get $ring metal_width] / 2.0}]
    set ports [expr {$ratio > 0 ? {P N TAP B} : {P N B}}]
    okaweave::draw::pin B metal1 [llength $ports] [expr {$ring_left - $half}] 0 [expr {$ring_left + $half}] $inner_top

    # Straps sit 0.22 um inside the outer end of each contact head, where
    # the kit's metal1 covers every width.
    set bottom [expr {$centre_y - $height / 2.0 + 0.22}]
    set top [expr {$centre_y + $height / 2.0 - 0.22}]

    # tie both ends of each dummy to the ring
    foreach {x ring_x} [list [lindex $centres 0] $ring_left [lindex $centres end] $ring_right] {
        foreach y [list $bottom $top] {
            okaweave::draw::strap metal1 0.32 $x $y $ring_x $y
        }
    }

    # join the segments end to end
    set devices [list [dict create model $model w $w l $l r0 B r1 B b B role dummy]]
    set previous P
    for {set segment 1} {$segment <= $fingers} {incr segment} {
        set y [expr {$segment % 2 == 1 ? $top : $bottom}]
        if {$segment == $fingers} {
            set next N
        } elseif {$segment == $ratio} {
            set next TAP
        } else {
            set next net$segment
        }
        lappend devices [dict create model $model w $w l $l r0 $previous r1 $next b B role active]
        if {$segment < $fingers} {
            okaweave::draw::strap metal1 0.32 [lindex $centres $segment] $y [lindex $centres $segment+1] $y
        }
        set previous $next
    }
    lappend devices [dict create model $model w $w l $l r0 B r1 B b B role dummy]

    # Ports rise to metal2 and run straight out over the ring, which is
    # metal1 all round.
    set exits [list P [lindex $centres 1] $bottom N [lindex $centres $fingers] \
        [expr {$fingers % 2 == 1 ? $top : $bottom}]]
    if {$ratio > 0} {
        set x [expr {([lindex $centres $ratio] + [lindex $centres $ratio+1]) / 2.0}]
        lappend exits TAP [okaweave::draw::on_grid $x] [expr {$ratio % 2 == 1 ? $top : $bottom}]
    }
    foreach {name x y} $exits {
        okaweave::draw::via $x $y metal1 metal2
        set edge [expr {$y == $top ? $outer_top : $outer_bottom}]
        okaweave::draw::pin $name metal2 [expr {[lsearch $ports $name] + 1}] \
            [expr {$x - 0.16}] $y [expr {$x + 0.16}] $edge
    }

    return [dict create cell $cell ports $ports devices $devices \
        device_area_um2 [expr {$fingers * $w * $l}] ring $ring]
}

# write the subcircuit of a drawn resistor array
# The kit's fixed-width models take no W, so each segment gets L alone.
proc okaweave::res_array_spice {layout} {
    return [okaweave::draw::subckt $layout {r0 r1 b} {L l} XR]
}
