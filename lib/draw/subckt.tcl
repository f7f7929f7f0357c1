# SPICE subcircuit from a generator's dict

# write the subcircuit, one instance per drawn device
# terminals names the device keys in netlist order, prefix the active
# instances' names.
proc okaweave::draw::subckt {layout {terminals {d g s b}} {prefix XM}} {
    set cell [dict get $layout cell]
    set lines [list "* $cell, written by okaweave from the generator's device list" \
        ".subckt $cell [join [dict get $layout ports]]"]
    set count [dict create dummy 0 active 0]
    foreach device [dict get $layout devices] {
        set kind [expr {[dict get $device role] eq "dummy" ? "dummy" : "active"}]
        dict incr count $kind
        set name [expr {$kind eq "dummy" ? "XD" : $prefix}][dict get $count $kind]
        set nodes [lmap terminal $terminals {dict get $device $terminal}]
        lappend lines [format "%s %s %s W=%s L=%s" $name [join $nodes] \
            [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}
