# FBDDA bench waveform tables

namespace eval okaweave::wave {}

# true for a finite number as a table or a command line writes it
proc okaweave::wave::number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# read a wrdata table written with one scale: a dict of lists by column
# A bench's post names the columns it needs, in order after the scale.
proc okaweave::wave::read_table {path scale columns {label wave}} {
    if {![file readable $path]} {
        error "$label: can't read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $columns] == 0} {
        set columns [lrange $header 1 end]
    }
    set expected [list $scale {*}$columns]
    if {$header ne $expected || [llength $columns] == 0 || $scale in $columns} {
        error "$label: $path header reads '[join $header]', expected '[join $expected]' with the scale once"
    }
    if {[llength [lsort -unique $columns]] != [llength $columns]} {
        error "$label: $path names a column twice: [join $columns]"
    }
    if {[llength $lines] < 3} {
        error "$label: $path holds [expr {[llength $lines] - 1}] rows, too few for a waveform"
    }

    set table [dict create]
    foreach name $expected {
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "$label: $path line $number has [llength $fields] fields, expected [llength $expected]"
        }
        foreach name $expected field $fields {
            if {![number $field]} {
                error "$label: $path line $number holds '$field', not a finite number"
            }
            dict lappend table $name $field
        }
    }

    # the scale must rise
    set previous ""
    set index 0
    foreach value [dict get $table $scale] {
        if {$previous ne "" && $value <= $previous} {
            error "$label: $path $scale doesn't rise at row [expr {$index + 1}]"
        }
        set previous $value
        incr index
    }
    return $table
}

# time at which a waveform first crosses a level at or after a start
# time, read linearly between samples; empty when it never does
proc okaweave::wave::crossing {times values level start} {
    set count [llength $times]
    if {$start > [lindex $times end]} {
        return ""
    }
    set earlier [expr {max($start, [lindex $times 0])}]
    set before [expr {[value_at $times $values $earlier] - $level}]
    if {$before == 0} {
        return $earlier
    }
    for {set index 0} {$index < $count} {incr index} {
        set later [lindex $times $index]
        if {$later <= $earlier} {
            continue
        }
        set after [expr {[lindex $values $index] - $level}]
        if {($before < 0) != ($after < 0) || $after == 0} {
            return [expr {$earlier + ($later - $earlier) * $before / ($before - $after)}]
        }
        set earlier $later
        set before $after
    }
    return ""
}

# value at a time, read linearly between samples
proc okaweave::wave::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "wave: [format %.4g $time] s lies outside the record"
    }
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set later [lindex $times $index]
        if {$later >= $time} {
            set earlier [lindex $times [expr {$index - 1}]]
            set first [lindex $values [expr {$index - 1}]]
            set second [lindex $values $index]
            return [expr {$first + ($second - $first) * ($time - $earlier) / ($later - $earlier)}]
        }
    }
    return [lindex $values 0]
}

# run a post's figures proc on a table and print name = value lines
# A relative path names a file in the run folder when signoff runs the
# post. Any error ends the post with status 1, so the run fails.
proc okaweave::wave::post {path command args} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    if {[catch {$command $path {*}$args} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.4g" $name $value]
    }
}
