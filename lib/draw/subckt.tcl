# SPICE subcircuit from a generator's dict

# write the subcircuit, one instance per drawn device
# terminals names the device keys in the model's node order. A fixed kit
# device takes no W and L, so sized 0 leaves them out.
proc okaweave::draw::subckt {layout {terminals {d g s b}} {sized 1}} {
    set cell [dict get $layout cell]
    set lines [list "* $cell, written by okaweave from the generator's device list" \
        ".subckt $cell [join [dict get $layout ports]]"]
    set count [dict create dummy 0 active 0]
    foreach device [dict get $layout devices] {
        set kind [expr {[dict get $device role] eq "dummy" ? "dummy" : "active"}]
        dict incr count $kind
        set name [expr {$kind eq "dummy" ? "XD" : "XM"}][dict get $count $kind]
        set nodes [lmap terminal $terminals {dict get $device $terminal}]
        set line [format "%s %s %s" $name [join $nodes] [dict get $device model]]
        if {$sized} {
            append line [format " W=%s L=%s" [dict get $device w] [dict get $device l]]
        }
        lappend lines $line
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}
