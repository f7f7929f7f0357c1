# SPICE subcircuit from a generator's dict

# write the subcircuit, one instance per drawn device
proc okaweave::draw::subckt {layout} {
    set cell [dict get $layout cell]
    set lines [list "* $cell, written by okaweave from the generator's device list" \
        ".subckt $cell [join [dict get $layout ports]]"]
    set count [dict create dummy 0 active 0]
    foreach device [dict get $layout devices] {
        set kind [expr {[dict get $device role] eq "dummy" ? "dummy" : "active"}]
        dict incr count $kind
        set name [expr {$kind eq "dummy" ? "XD" : "XM"}][dict get $count $kind]
        set terminals [lmap terminal {d g s b} {dict get $device $terminal}]
        lappend lines [format "%s %s %s W=%s L=%s" $name [join $terminals] \
            [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}
