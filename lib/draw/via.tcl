# Contact and via stack

# stack cuts from one conductor up to another
# Every landing is square with the enclosure on all four sides, so the
# stack is legal in any routing direction.
proc okaweave::draw::via {x y from to} {
    set order {locali metal1 metal2 metal3}
    set cuts {mcon via1 via2}
    set cut_size {0.17 0.26 0.28}
    set landing {
        locali {mcon 0.25}
        metal1 {mcon 0.29 via1 0.32}
        metal2 {via1 0.32 via2 0.37}
        metal3 {via2 0.41}
    }
    set first [lsearch -exact $order $from]
    set last [lsearch -exact $order $to]
    if {$first < 0 || $last < 0 || $first >= $last} {
        error "via: no stack from $from to $to"
    }

    # cut and both landings for each level
    for {set level $first} {$level < $last} {incr level} {
        set cut [lindex $cuts $level]
        set half [expr {[lindex $cut_size $level] / 2.0}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        foreach layer [lrange $order $level [expr {$level + 1}]] {
            set half [expr {[dict get [dict get $landing $layer] $cut] / 2.0}]
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}
