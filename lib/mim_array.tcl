# MIM capacitor array

# draw a grid of MIM units into the edit cell
# -fingers counts the active units of a row, -rows the active rows, -ratio
# the units of B (0 for one capacitor), -dummies 1 puts a ring of
# dummy units round them (0 for none), and -ring 1 a substrate guard ring
# round the whole array (0 for none).
proc okaweave::mim_array {args} {
    set options [okaweave::draw::mim_options mim_array $args]
    dict with options {}
    set pattern [okaweave::draw::mim_pattern $rows $fingers $ratio]
    set cell [cellname list window]
    set unit [okaweave::draw::mim_unit ${cell}_unit $w $l]
    if {$ratio == 0} {
        set nets {A TOP}
        set ports {TOP BOT}
    } else {
        set nets {A TOPA B TOPB}
        set ports {TOPA TOPB BOT}
    }
    if {$ring} {
        lappend ports B
    }

    # pitch and channel shared with other drawings of the array
    set grid [okaweave::draw::mim_grid $unit $ratio]
    dict with grid {}
    set columns [expr {$fingers + 2 * $dummies}]
    set levels [expr {$rows + 2 * $dummies}]
    set width [expr {$columns * $pitch_x}]

    # place the units, with any dummies all round
    set devices {}
    set stubs {}
    lassign [dict get $unit plate] plate_left plate_bottom plate_right plate_top
    lassign [dict get $unit strip] strip_left - - -
    set plate_x [expr {($plate_left + $plate_right) / 2.0}]
    for {set level 0} {$level < $levels} {incr level} {
        for {set column 0} {$column < $columns} {incr column} {
            lassign [okaweave::draw::mim_place ${cell}_unit $unit $grid $column $level] x y
            if {$dummies && ($level == 0 || $level == $levels - 1 || $column == 0 || $column == $columns - 1)} {
                # tie the dummy's top plate to its bottom plate strip
                okaweave::draw::rect metal4 [expr {$x + $plate_right - 0.2}] [expr {$y - 0.5}] \
                    [expr {$x + $strip_left + 0.2}] [expr {$y + 0.5}]
                lappend devices [dict create model sky130_fd_pr__cap_mim_m3_1 w $w l $l \
                    top BOT bottom BOT role dummy]
                continue
            }
            set side [lindex $pattern [expr {$level - $dummies}] [expr {$column - $dummies}]]
            lappend devices [dict create model sky130_fd_pr__cap_mim_m3_1 w $w l $l \
                top [dict get $nets $side] bottom BOT role active]
            dict lappend stubs $side [list [expr {$x + $plate_x}] $y $level]
        }
    }

    # join the rows' bottom plates across each channel at every unit
    for {set level 0} {$level < $levels - 1} {incr level} {
        set bottom [expr {$level * $pitch_y + $unit_height - 0.1}]
        for {set column 0} {$column < $columns} {incr column} {
            set right [expr {($column + 1) * $pitch_x}]
            okaweave::draw::rect metal3 [expr {$right - 1.0}] $bottom $right [expr {$bottom + $channel + 0.2}]
        }
    }

    # run a shield between active rows and drop it to every bridge
    if {$ratio > 0} {
        for {set level $dummies} {$level < $rows + $dummies - 1} {incr level} {
            set y [expr {$level * $pitch_y + $unit_height + $clearance + $track_width + $shield_gap + $shield_width / 2.0}]
            okaweave::draw::rect metal4 0 [expr {$y - $shield_width / 2.0}] $width [expr {$y + $shield_width / 2.0}]
            for {set column 0} {$column < $columns} {incr column} {
                set x [expr {($column + 1) * $pitch_x - 0.5}]
                okaweave::draw::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
    }

    # raise each top plate to its track, A up and B down
    set stub_width 1.0
    set spine_width 1.0
    set spines [dict create A [expr {-$clearance - $spine_width / 2.0}] \
        B [expr {$width + $clearance + $spine_width / 2.0}]]
    set track_lines [dict create]
    dict for {side points} $stubs {
        foreach point $points {
            lassign $point x y level
            if {$side eq "A"} {
                set edge [expr {$y + $plate_top - 0.2}]
                set track [expr {$level * $pitch_y + $unit_height + $clearance + $track_width / 2.0}]
                set far [expr {$track + $track_width / 2.0}]
            } else {
                set edge [expr {$y + $plate_bottom + 0.2}]
                set track [expr {$level * $pitch_y - $clearance - $track_width / 2.0}]
                set far [expr {$track - $track_width / 2.0}]
            }
            okaweave::draw::rect metal4 [expr {$x - $stub_width / 2.0}] $edge [expr {$x + $stub_width / 2.0}] $far
            dict lappend track_lines $side $track $x
        }
    }

    # run each track to its side's spine
    dict for {side lines} $track_lines {
        set spine [dict get $spines $side]
        set reach [dict create]
        foreach {track x} $lines {
            if {![dict exists $reach $track]} {
                dict set reach $track $x
            }
            set reached [dict get $reach $track]
            dict set reach $track [expr {$side eq "A" ? max($reached, $x) : min($reached, $x)}]
        }
        dict for {track x} $reach {
            set end [expr {$side eq "A" ? $x + $stub_width / 2.0 : $x - $stub_width / 2.0}]
            okaweave::draw::rect metal4 $spine [expr {$track - $track_width / 2.0}] $end [expr {$track + $track_width / 2.0}]
        }
        set heights [lsort -real [dict keys $reach]]
        set net [dict get $nets $side]
        okaweave::draw::pin $net metal4 [expr {[lsearch $ports $net] + 1}] \
            [expr {$spine - $spine_width / 2.0}] [expr {[lindex $heights 0] - $track_width / 2.0}] \
            [expr {$spine + $spine_width / 2.0}] [expr {[lindex $heights end] + $track_width / 2.0}]
    }

    # label the bottom plates along the lowest row
    okaweave::draw::pin BOT metal3 [expr {[lsearch $ports BOT] + 1}] 0 0 $width 0.5

    # list what was drawn
    set active [expr {$rows * $fingers}]
    set layout [dict create cell $cell ports $ports devices $devices \
        device_area_um2 [expr {$active * $w * $l}] pattern $pattern]

    # draw any substrate ring
    if {$ring} {
        set outline [okaweave::draw::mim_ring $clearance]
        lassign [dict get $outline centre] - ring_bottom
        set half [expr {[dict get $outline metal_width] / 2.0}]
        okaweave::draw::pin B metal1 [llength $ports] 0 [expr {$ring_bottom - $half}] $width [expr {$ring_bottom + $half}]
        dict set layout ring $outline
    }
    return $layout
}

# write the subcircuit of a drawn MIM array
proc okaweave::mim_array_spice {layout} {
    return [okaweave::draw::subckt $layout {top bottom} {W w L l} XC]
}
