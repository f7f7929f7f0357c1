# GDS bounding box

# decode one GDS eight-byte real (excess-64, base-16 exponent)
proc gds_real {bytes} {
    binary scan $bytes cu8 octets
    set first [lindex $octets 0]
    set mantissa 0
    foreach octet [lrange $octets 1 end] {
        set mantissa [expr {$mantissa * 256 + $octet}]
    }
    set value [expr {$mantissa / pow(2, 56) * pow(16, ($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

# grow a box {xlo ylo xhi yhi} to hold a list of x y points
proc gds_grow {box points} {
    foreach {x y} $points {
        if {$box eq ""} {
            set box [list $x $y $x $y]
            continue
        }
        lassign $box xlo ylo xhi yhi
        set box [list [expr {min($xlo, $x)}] [expr {min($ylo, $y)}] \
            [expr {max($xhi, $x)}] [expr {max($yhi, $y)}]]
    }
    return $box
}

# Read every structure of a GDS file: its own shapes' box in database
# units and its references. Text carries no area and is left out. Any
# record that runs past the end of the file stops the read.
proc gds_read {file} {
    if {![file readable $file]} {
        error "gds: can't read $file"
    }
    set channel [open $file rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set structures [dict create]
    set um_per_unit ""
    set name ""
    set element ""
    while {$position < $size} {
        if {$position + 4 > $size || ![binary scan $data @${position}Sucucu length type datatype]} {
            error "gds: $file is cut short at byte $position"
        }
        if {$length < 4} {
            error "gds: $file has a bad record length $length at byte $position"
        }
        if {$position + $length > $size} {
            error "gds: $file is cut short in a record of $length bytes at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length

        switch -- $type {
            3 {
                set um_per_unit [expr {[gds_real [string range $body 8 15]] * 1e6}]
            }
            4 {
                break
            }
            6 {
                set name [string trimright $body \0]
                dict set structures $name [dict create box "" references {}]
            }
            7 {
                set name ""
            }
            8 - 9 - 10 - 11 - 12 - 45 {
                set element [dict create kind $type width 0 strans 0 magnification 1.0 angle 0.0]
            }
            15 {
                binary scan $body I width
                dict set element width [expr {abs($width)}]
            }
            16 {
                binary scan $body I* points
                dict set element points $points
            }
            18 {
                dict set element reference [string trimright $body \0]
            }
            19 {
                binary scan $body SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            26 {
                binary scan $body Su strans
                dict set element strans $strans
            }
            27 {
                dict set element magnification [gds_real $body]
            }
            28 {
                dict set element angle [gds_real $body]
            }
            17 {
                if {$name eq "" || $element eq "" || ![dict exists $element points]} {
                    error "gds: $file has an element outside a structure or without points"
                }
                set kind [dict get $element kind]
                if {$kind in {8 45}} {
                    dict set structures $name box [gds_grow [dict get $structures $name box] [dict get $element points]]
                } elseif {$kind == 9} {
                    set half [expr {[dict get $element width] / 2.0}]
                    foreach {x y} [dict get $element points] {
                        set box [dict get $structures $name box]
                        set box [gds_grow $box [list [expr {$x - $half}] [expr {$y - $half}] \
                            [expr {$x + $half}] [expr {$y + $half}]]]
                        dict set structures $name box $box
                    }
                } elseif {$kind in {10 11}} {
                    dict with structures $name {
                        lappend references $element
                    }
                }
                set element ""
            }
        }
    }
    if {$um_per_unit eq ""} {
        error "gds: $file has no UNITS record"
    }
    return [dict create um_per_unit $um_per_unit structures $structures]
}

# place a box through a reference's reflection, magnification, angle and offset
proc gds_place {box element x y} {
    lassign $box xlo ylo xhi yhi
    set reflect [expr {[dict get $element strans] & 0x8000 ? -1 : 1}]
    set magnification [dict get $element magnification]
    set radians [expr {[dict get $element angle] * acos(-1) / 180.0}]
    set cosine [expr {round(cos($radians) * 1e12) / 1e12}]
    set sine [expr {round(sin($radians) * 1e12) / 1e12}]
    set points {}
    foreach {px py} [list $xlo $ylo $xlo $yhi $xhi $ylo $xhi $yhi] {
        set py [expr {$py * $reflect * $magnification}]
        set px [expr {$px * $magnification}]
        lappend points [expr {$x + $px * $cosine - $py * $sine}] [expr {$y + $px * $sine + $py * $cosine}]
    }
    return [gds_grow "" $points]
}

# box of one structure with everything it references, in database units
proc gds_structure_box {library name {depth 0}} {
    set structures [dict get $library structures]
    if {![dict exists $structures $name]} {
        error "gds: no structure $name"
    }
    if {$depth > 64} {
        error "gds: references nest deeper than 64 below $name"
    }
    set box [dict get $structures $name box]
    foreach element [dict get $structures $name references] {
        set child [gds_structure_box $library [dict get $element reference] [expr {$depth + 1}]]
        if {$child eq ""} {
            continue
        }
        set points [dict get $element points]
        if {[dict get $element kind] == 10} {
            set origins [lrange $points 0 1]
        } else {
            lassign $points x0 y0 xc yc xr yr
            set columns [dict get $element columns]
            set rows [dict get $element rows]
            set origins {}
            foreach column [list 0 [expr {$columns - 1}]] {
                foreach row [list 0 [expr {$rows - 1}]] {
                    lappend origins \
                        [expr {$x0 + ($xc - $x0) * $column / double($columns) + ($xr - $x0) * $row / double($rows)}] \
                        [expr {$y0 + ($yc - $y0) * $column / double($columns) + ($yr - $y0) * $row / double($rows)}]
                }
            }
        }
        foreach {x y} $origins {
            set placed [gds_place $child $element $x $y]
            set box [gds_grow $box [list {*}[lrange $placed 0 1] {*}[lrange $placed 2 3]]]
        }
    }
    return $box
}

# bounding box of a cell in um, {xlo ylo xhi yhi}
proc gds_bbox {file cell} {
    set library [gds_read $file]
    set box [gds_structure_box $library $cell]
    if {$box eq ""} {
        error "gds: $cell in $file holds no shapes"
    }
    set scale [dict get $library um_per_unit]
    return [lmap value $box {expr {$value * $scale}}]
}
