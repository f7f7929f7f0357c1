# Library utilisation

set okaweave_benches [file dirname [file normalize [info script]]]
source [file join $okaweave_benches gds_bbox.tcl]
source [file join $okaweave_benches device_size.tcl]

# Percentage of the drawn area taken by the summed device area. A device
# area above the drawn area can only come from a wrong input, so it stops.
proc utilisation_pct {device_area drawn_area} {
    foreach {what value} [list "device area" $device_area "drawn area" $drawn_area] {
        if {![string is double -strict $value] || $value < 0} {
            error "utilisation: $what must be a number of um2 of at least 0, got '$value'"
        }
    }
    if {$drawn_area <= 0} {
        error "utilisation: drawn area is zero"
    }
    if {$device_area > $drawn_area} {
        error "utilisation: device area $device_area um2 exceeds the drawn area $drawn_area um2"
    }
    return [expr {100.0 * $device_area / $drawn_area}]
}

# drawn area of a built cell from its GDS, in um2
proc utilisation_drawn_area {root cell} {
    lassign [gds_bbox [file join $root build gds $cell.gds] $cell] xlo ylo xhi yhi
    return [expr {($xhi - $xlo) * ($yhi - $ylo)}]
}

# summed device area from the generator's dict, in um2
proc utilisation_device_area {root cell} {
    set file [file join $root build prims $cell.dict]
    if {![file readable $file]} {
        error "utilisation: no generator dict $file"
    }
    set channel [open $file]
    set layout [string trim [read $channel]]
    close $channel
    if {[catch {dict get $layout device_area_um2} area]} {
        error "utilisation: $file holds no device_area_um2"
    }
    return $area
}

# Summed device area of each subcircuit of an extracted netlist, in um2:
# gates, MIM plates, resistor bodies and pnp emitters. A tied-off dummy (a
# transistor with drain, gate and source on one net, a capacitor or a
# resistor with both ends on one net, a pnp with its emitter on the base)
# is left out. A node's net is its name up to the first "__", as
# signoff's extraction names the pieces of a net.
proc utilisation_extracted_areas {file} {
    if {![file readable $file]} {
        error "utilisation: can't read the extracted netlist $file"
    }
    set channel [open $file]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel

    set areas [dict create]
    set cell ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set cell [lindex [regexp -all -inline {\S+} $line] 1]
                dict set areas $cell 0.0
            }
            .ends {
                set cell ""
            }
            x* {
                if {$cell eq ""} {
                    continue
                }
                set device [utilisation_device $line $words $file]
                if {$device eq ""} {
                    continue
                }
                lassign $device tied area
                set nets [lmap node $tied {lindex [split [string map {__ \x01} $node] \x01] 0}]
                if {[llength [lsort -unique $nets]] == 1} {
                    continue
                }
                dict set areas $cell [expr {[dict get $areas $cell] + $area}]
            }
        }
    }
    return $areas
}

# nodes that tie a dummy off, and the area, of one device line
proc utilisation_device {line words file} {
    set model [lsearch -inline -regexp $words {^sky130_fd_pr__(\S*fet\S*|cap_mim\S*|res_high_po(_\d+p\d+)?|pnp_05v5_w\d+p\d+l\d+p\d+)$}]
    switch -glob -- $model {
        "" {
            return ""
        }
        *pnp_05v5* {
            set tied [lrange $words 2 3]
        }
        *cap_mim* - *res_high_po* {
            set tied [lrange $words 1 2]
        }
        default {
            set tied [lrange $words 1 3]
        }
    }
    if {[catch {device_size $line $file} size]} {
        error "utilisation: can't read W and L of '$line' in $file ($size)"
    }
    lassign $size model w l
    return [list $tied [expr {$w * $l}]]
}

# Utilisation of one cell: device area from the extracted netlist, which
# must agree with the generator's dict, over the GDS bounding box.
proc utilisation_cell {root cell areas} {
    if {![dict exists $areas $cell]} {
        error "utilisation: $cell is not in the extracted netlist"
    }
    set extracted [dict get $areas $cell]
    set generated [utilisation_device_area $root $cell]
    if {abs($extracted - $generated) > 0.01 * max($generated, 1e-9)} {
        error "utilisation: $cell extracts $extracted um2 of devices, its generator drew $generated um2"
    }
    return [utilisation_pct $extracted [utilisation_drawn_area $root $cell]]
}

# Post step of the utilisation deck: print CELL_pct for every cell of the
# size table from the netlist that signoff simulated.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname $okaweave_benches]]
    namespace eval okaweave {}
    source [file join $root prims sizes.tcl]
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "utilisation: SIGNOFF_DIR is not set; run the bench through signoff"
        }
        set areas [utilisation_extracted_areas [file join $env(SIGNOFF_DIR) cells.spice]]
        foreach cell [dict keys $okaweave::sizes] {
            puts [format "%s_pct = %.3f" $cell [utilisation_cell $root $cell $areas]]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
