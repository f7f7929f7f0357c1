# Vertical PNP array

# draw a 1:N pnp_05v5 array into the edit cell
# The unit sits in the middle of a 3 x 3 block and the outer group of
# -ratio devices around it. Every device is the kit's fixed cell, so
# -w and -l pick one of its two sizes and -fingers is always 1.
proc okaweave::pnp_array {args} {
    set options [okaweave::draw::pnp_options pnp_array $args]
    set w [dict get $options w]
    set l [dict get $options l]
    set shape [dict get $okaweave::draw::pnp_shapes $w]
    set model [dict get $shape model]
    set size [dict get $shape size]
    set pitch [dict get $shape pitch]
    set pattern [okaweave::draw::pnp_pattern [dict get $options ratio] [dict get $options dummies]]
    set count [llength $pattern]
    set half [expr {$size / 2.0}]
    set width [expr {($count - 1) * $pitch + $size}]
    set cell [cellname list window]

    # place the kit devices
    set emitters {U EU N EN D B}
    set roles {U unit N outer D dummy}
    set devices {}
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $count} {incr column} {
            set x [okaweave::draw::on_grid [expr {$column * $pitch}]]
            set y [okaweave::draw::on_grid [expr {$row * $pitch}]]
            box values ${x}um ${y}um ${x}um ${y}um
            ::sky130::${model}_draw [::sky130::${model}_defaults]
            set kind [lindex $pattern $row $column]
            lappend devices [dict create model $model w $w l $l \
                c C b B e [dict get $emitters $kind] role [dict get $roles $kind] \
                column $column row $row x [expr {$x + $half}] y [expr {$y + $half}]]
        }
    }
    select clear

    # The base rings carry no metal, so each row gets a metal1 strap with
    # contacts along the bottom side of every ring (0.945 to 1.305 um up
    # in both kit cells).
    set base_x -0.6
    set base_levels {}
    for {set row 0} {$row < $count} {incr row} {
        set y [expr {$row * $pitch + 1.125}]
        lappend base_levels $y
        okaweave::draw::strap metal1 0.32 $base_x $y [expr {$width - 0.945 - 0.16}] $y
        for {set column 0} {$column < $count} {incr column} {
            set x [expr {$column * $pitch}]
            okaweave::draw::rect mcon [expr {$x + 1.065}] [expr {$y - 0.085}] \
                [expr {$x + $size - 1.065}] [expr {$y + 0.085}]
        }
        okaweave::draw::via $base_x $y metal1 metal2
    }
    okaweave::draw::strap metal2 0.32 $base_x [lindex $base_levels 0] $base_x [lindex $base_levels end]

    # tie dummy emitters down to the base strap
    foreach device $devices {
        if {[dict get $device role] eq "dummy"} {
            set x [dict get $device x]
            okaweave::draw::rect metal1 [expr {$x - 0.16}] [expr {[dict get $device y] - $half + 1.125}] \
                [expr {$x + 0.16}] [dict get $device y]
        }
    }

    # Neighbouring collector rings abut on the kit's pitch, their outer
    # edge 0.13 um inside each cell, so one strap runs along the bottom
    # edge, each seam between rows and the top edge.
    set collector_x [expr {$width + 0.6}]
    set collector_levels [list 0.38]
    for {set row 1} {$row < $count} {incr row} {
        lappend collector_levels [expr {$row * $pitch + 0.13}]
    }
    lappend collector_levels [expr {$width - 0.38}]
    foreach y $collector_levels {
        okaweave::draw::strap metal1 0.32 0.35 $y $collector_x $y
        okaweave::draw::rect mcon 0.25 [expr {$y - 0.085}] [expr {$width - 0.25}] [expr {$y + 0.085}]
        okaweave::draw::via $collector_x $y metal1 metal2
    }
    okaweave::draw::strap metal2 0.32 $collector_x [lindex $collector_levels 0] \
        $collector_x [lindex $collector_levels end]

    # join the outer group on a metal2 ring through its centres
    set offset [dict get $options dummies]
    set low [expr {$offset * $pitch + $half}]
    set middle [expr {$low + $pitch}]
    set high [expr {$low + 2 * $pitch}]
    foreach {x1 y1 x2 y2} [list $low $low $high $low  $low $high $high $high \
        $low $low $low $high  $high $low $high $high] {
        okaweave::draw::strap metal2 0.32 $x1 $y1 $x2 $y2
    }
    foreach device $devices {
        if {[dict get $device role] eq "outer"} {
            okaweave::draw::via [dict get $device x] [dict get $device y] metal1 metal2
        }
    }

    # bring the unit out to the right and the outer group to the left on metal3
    set unit_end [expr {$collector_x + 1.0}]
    set outer_end [expr {$base_x - 1.0}]
    okaweave::draw::via $middle $middle metal1 metal3
    okaweave::draw::via $low $middle metal2 metal3
    okaweave::draw::strap metal3 0.41 $middle $middle $unit_end $middle
    okaweave::draw::strap metal3 0.41 $low $middle $outer_end $middle

    # label the ports
    okaweave::draw::pin EU metal3 1 [expr {$unit_end - 0.6}] [expr {$middle - 0.205}] \
        [expr {$unit_end + 0.205}] [expr {$middle + 0.205}]
    okaweave::draw::pin EN metal3 2 [expr {$outer_end - 0.205}] [expr {$middle - 0.205}] \
        [expr {$outer_end + 0.6}] [expr {$middle + 0.205}]
    okaweave::draw::pin B metal2 3 [expr {$base_x - 0.16}] [lindex $base_levels 0] \
        [expr {$base_x + 0.16}] [lindex $base_levels end]
    okaweave::draw::pin C metal2 4 [expr {$collector_x - 0.16}] [lindex $collector_levels 0] \
        [expr {$collector_x + 0.16}] [lindex $collector_levels end]

    set active [llength [lsearch -all -not [lmap device $devices {dict get $device role}] dummy]]
    return [dict create cell $cell ports {EU EN B C} devices $devices \
        device_area_um2 [expr {$active * $w * $l}]]
}

# write the subcircuit of a drawn pnp array
# Nodes follow the kit's subcircuit: collector, base, emitter.
proc okaweave::pnp_array_spice {layout} {
    return [okaweave::draw::subckt $layout {c b e} {} XQ]
}
