# Device sizes, extracted and drawn

source [file join [file dirname [file dirname [file normalize [info script]]]] prims benches device_size.tcl]

# list every device of a flat netlist that Magic wrote, sorted
proc extracted_sizes {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "extracted_sizes: can't read $file"
    }
    set channel [open $file]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # join continuation lines, keeping the first line's number
    set statements {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match +* $line]} {
            if {[llength $statements] == 0} {
                error "extracted_sizes: $file line $number continues no line"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } else {
            lappend statements [list $number $line]
        }
    }

    # size every instance
    set sizes {}
    foreach statement $statements {
        lassign $statement number line
        if {[string match -nocase x* $line]} {
            lappend sizes [device_size $line "$file line $number"]
        }
    }
    if {[llength $sizes] == 0} {
        error "extracted_sizes: $file holds no device in its $number lines"
    }
    return [lsort $sizes]
}

# list every device of a generator's dict, dummies included, sorted
proc drawn_sizes {layout} {
    if {[catch {dict get $layout devices} devices]} {
        error "drawn_sizes: the layout holds no device list"
    }
    set sizes {}
    foreach device $devices {
        foreach key {model w l} {
            if {[catch {dict get $device $key} value] || $value eq ""} {
                error "drawn_sizes: no $key in device '$device'"
            }
            set $key $value
        }
        foreach key {w l} {
            if {![string is double -strict [set $key]] || [set $key] <= 0} {
                error "drawn_sizes: $key '[set $key]' is not a length in device '$device'"
            }
        }
        lappend sizes [list [string tolower $model] [format %.3f $w] [format %.3f $l]]
    }
    return [lsort $sizes]
}

# list each size counted differently in a and b, as {model w l count_a count_b}
proc sizes_differ {a b} {
    set counts [dict create]
    foreach side {0 1} sizes [list $a $b] {
        foreach size $sizes {
            if {![dict exists $counts $size]} {
                dict set counts $size {0 0}
            }
            dict set counts $size [lreplace [dict get $counts $size] $side $side \
                [expr {[lindex [dict get $counts $size] $side] + 1}]]
        }
    }
    set differences {}
    foreach size [lsort [dict keys $counts]] {
        lassign [dict get $counts $size] count_a count_b
        if {$count_a != $count_b} {
            lappend differences [list {*}$size $count_a $count_b]
        }
    }
    return $differences
}
