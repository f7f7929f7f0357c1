# SPICE subcircuit from a generator's dict

# write the subcircuit, one instance per drawn device
# terminals names the device keys in the model's node order, parameters
# pairs each netlist parameter with its device key, and prefix starts the
# active instances' names.
proc okaweave::draw::subckt {layout {terminals {d g s b}} {parameters {W w L l}} {prefix XM}} {
    set cell [dict get $layout cell]
    set lines [list "* $cell, written by okaweave from the generator's device list" \
        ".subckt $cell [join [dict get $layout ports]]"]
    set count [dict create dummy 0 active 0]
    foreach device [dict get $layout devices] {
        set kind [expr {[dict get $device role] eq "dummy" ? "dummy" : "active"}]
        dict incr count $kind
        set name [expr {$kind eq "dummy" ? "XD" : $prefix}][dict get $count $kind]
        set words [list $name {*}[lmap terminal $terminals {dict get $device $terminal}] [dict get $device model]]
        foreach {parameter key} $parameters {
            lappend words $parameter=[dict get $device $key]
        }
        lappend lines [join $words]
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}
