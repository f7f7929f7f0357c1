# MIM capacitor array

# parse and check the options of a MIM array
proc okaweave::draw::mim_options {generator arguments} {
    set model sky130_fd_pr__cap_mim_m3_1
    set options [arguments $generator \
        [dict create w 5 l 5 fingers 2 rows 2 ratio 0 dummies 1 ring 1 kit $okaweave::kit] $arguments]
    kit_check $generator ::sky130::${model}_defaults $options
    set kit_defaults [::sky130::${model}_defaults]

    # unit size
    foreach key {w l} {
        set value [dict get $options $key]
        set least [dict get $kit_defaults ${key}min]
        set most [dict get $kit_defaults ${key}max]
        length_check $generator $key $value $least "the kit minimum $least um for $model"
        if {$value > $most + 1e-9} {
            error "$generator: -$key $value um is above the kit maximum $most um for $model"
        }
        kit_length_check $generator $key $value
    }

    # grid and ratio
    foreach key {fingers rows} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$generator: -$key must be a whole number of at least 1, got '$value'"
        }
    }
    set units [expr {[dict get $options fingers] * [dict get $options rows]}]
    set ratio [dict get $options ratio]
    if {![string is integer -strict $ratio] || $ratio < 0} {
        error "$generator: -ratio must be a whole number of units of B, or 0 for one capacitor, got '$ratio'"
    }
    if {$ratio >= $units} {
        error "$generator: -ratio $ratio must leave A at least one of the $units active units"
    }

    # dummy ring
    set dummies [dict get $options dummies]
    if {$dummies ni {0 1}} {
        error "$generator: -dummies must be 1 for a ring of dummy units or 0 for none, got '$dummies'"
    }

    # substrate ring
    set ring [dict get $options ring]
    if {$ring ni {0 1}} {
        error "$generator: -ring must be 1 for a substrate guard ring or 0 for none, got '$ring'"
    }
    return $options
}

# place B's units about the centre of the active grid
# Returns the rows from the bottom, each a list of A and B from the left.
# B takes pairs of units that mirror each other through the centre, chosen
# evenly from the lower half in raster order. An odd count takes the centre
# unit, or where the grid has none, the unit nearest the centre.
proc okaweave::draw::mim_pattern {rows fingers ratio} {
    set total [expr {$rows * $fingers}]
    set pairs {}
    for {set index 0} {$index < $total - 1 - $index} {incr index} {
        lappend pairs [list $index [expr {$total - 1 - $index}]]
    }
    set chosen {}

    # unit without a partner
    if {$ratio % 2 == 1} {
        if {$total % 2 == 1} {
            lappend chosen [expr {$total / 2}]
        } else {
            set centre_row [expr {($rows - 1) / 2.0}]
            set centre_column [expr {($fingers - 1) / 2.0}]
            set nearest 0
            set least 1e9
            foreach pair $pairs position [lsearch -all $pairs *] {
                set index [lindex $pair 0]
                set distance [expr {hypot($index / $fingers - $centre_row, $index % $fingers - $centre_column)}]
                if {$distance < $least - 1e-9} {
                    set least $distance
                    set nearest $position
                }
            }
            lappend chosen [lindex $pairs $nearest 0]
            set pairs [lreplace $pairs $nearest $nearest]
        }
    }

    # mirrored pairs spread over the rest
    set count [expr {$ratio / 2}]
    for {set pick 0} {$pick < $count} {incr pick} {
        lappend chosen {*}[lindex $pairs [expr {int(($pick + 0.5) * [llength $pairs] / $count)}]]
    }

    set pattern {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $fingers} {incr column} {
            lappend line [expr {$row * $fingers + $column in $chosen ? "B" : "A"}]
        }
        lappend pattern $line
    }
    return $pattern
}

# bounding box in um of one layer inside a box given in um
proc okaweave::draw::layer_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area $layer
    set found [lindex [what -list] 0]
    set bounds [select bbox]
    select clear

    # With nothing selected, select bbox gives a box of one unit at the
    # origin, so an empty selection is caught before the box is read.
    if {$found eq "" || [llength $bounds] != 4} {
        error "layer_box: no $layer in ($x1, $y1) to ($x2, $y2)"
    }
    return [lmap value $bounds {expr {round($value) * 0.005}}]
}

# draw one kit MIM unit in a cell of its own and measure it
# Returns the boxes of the capm, the bottom plate (metal3), the top plate
# (metal4 over the capm) and the metal4 strip that the kit raises from the
# bottom plate at the right of the unit, in the unit's own frame.
proc okaweave::draw::mim_unit {cell w l} {
    set model sky130_fd_pr__cap_mim_m3_1
    set parent [cellname list window]
    load $cell -silent
    box values 0 0 0 0
    ::sky130::${model}_draw [dict merge [::sky130::${model}_defaults] [list w $w l $l nx 1 ny 1]]

    set capm [layer_box mimcap -500 -500 500 500]
    set bottom [layer_box metal3 -500 -500 500 500]
    lassign $capm left - right -
    set plate [layer_box metal4 $left -500 $right 500]
    set strip [layer_box metal4 [expr {$right + 0.01}] -500 500 500]
    if {abs([lindex $capm 2] - [lindex $capm 0] - $w) > 1e-6 || abs([lindex $capm 3] - [lindex $capm 1] - $l) > 1e-6} {
        error "mim_unit: the kit drew a $w by $l um unit as capm $capm"
    }
    save $cell
    load $parent -silent
    return [dict create capm $capm bottom $bottom plate $plate strip $strip]
}

# pitch and channel of a MIM array, in um
# Units abut left to right, so the bottom plates of a row form one metal3
# band. Rows are kept apart by a channel for the top plates' metal4
# tracks, A's above each row and B's below it, with a metal4 shield on the
# bottom plate between the two to keep A and B apart.
proc okaweave::draw::mim_grid {unit ratio} {
    set track_width 0.6
    set clearance 0.5
    set shield_width 0.4
    set shield_gap 0.3
    lassign [dict get $unit bottom] unit_left unit_bottom unit_right unit_top
    set unit_height [expr {$unit_top - $unit_bottom}]
    set pitch_x [expr {$unit_right - $unit_left}]
    set channel [expr {2 * $clearance + $track_width}]
    if {$ratio > 0} {
        set channel [expr {$channel + $track_width + 2 * $shield_gap + $shield_width}]
    }
    set pitch_y [on_grid [expr {$unit_height + $channel}]]
    return [dict create track_width $track_width clearance $clearance \
        shield_width $shield_width shield_gap $shield_gap unit_height $unit_height \
        pitch_x $pitch_x pitch_y $pitch_y channel $channel]
}

# place one MIM unit by column and level from the lower left
# Returns the unit's origin in um.
proc okaweave::draw::mim_place {unit_cell unit grid column level} {
    lassign [dict get $unit bottom] unit_left unit_bottom - -
    set x [on_grid [expr {$column * [dict get $grid pitch_x] - $unit_left}]]
    set y [on_grid [expr {$level * [dict get $grid pitch_y] - $unit_bottom}]]
    getcell $unit_cell child 0 0 parent ${x}um ${y}um
    return [list $x $y]
}

# Draw the substrate ring close around everything in the edit cell,
# because nothing of a MIM array carries an implant or metal1.
proc okaweave::draw::mim_ring {clearance} {
    select top cell
    lassign [lmap value [select bbox] {expr {$value * 0.005}}] cell_left cell_bottom cell_right cell_top
    select clear
    return [ring ptap [expr {$cell_left - $clearance}] [expr {$cell_bottom - $clearance}] \
        [expr {$cell_right + $clearance}] [expr {$cell_top + $clearance}] 1]
}
