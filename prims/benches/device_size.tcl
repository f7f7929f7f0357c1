# Device size from an extracted netlist line

# size one device line as {model w l}
# Magic writes a fixed-width res_high_po with its length alone and a pnp
# with no size at all, so those sizes are read from the model name.
proc device_size {line where} {
    set words [regexp -all -inline {\S+} $line]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set nodes [lrange $words 0 [expr {$first - 1}]]
    set model [string tolower [lindex $nodes end]]
    if {[llength $nodes] < 3 || ![string match sky130_fd_pr__?* $model]} {
        error "device_size: no kit model in '$line' at $where"
    }
    set parameters [dict create]
    foreach word [lrange $words [llength $nodes] end] {
        if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
            error "device_size: can't read '$word' in '$line' at $where"
        }
        dict set parameters [string tolower $key] $value
    }

    # take sizes from the model name
    if {[regexp {^sky130_fd_pr__pnp_05v5_w(\d+)p(\d+)l(\d+)p(\d+)$} $model -> w_whole w_part l_whole l_part]} {
        dict set parameters w $w_whole.$w_part
        dict set parameters l $l_whole.$l_part
    } elseif {[regexp {^sky130_fd_pr__res_high_po_(\d+)p(\d+)$} $model -> whole part]
              && ![dict exists $parameters w]} {
        dict set parameters w $whole.$part
    }

    foreach key {w l} {
        if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]
                || [dict get $parameters $key] <= 0} {
            error "device_size: no size $key of $model in '$line' at $where"
        }
    }
    return [list $model [format %.3f [dict get $parameters w]] [format %.3f [dict get $parameters l]]]
}
