# FBDDA corners and model sections

namespace eval okaweave::fbdda {}

# read the [[corner]] tables of a limits file
# Returns a dict of corner name to {process vdd temp res cap}. Only the
# corner tables are read, and a line in them that isn't "key = number" or
# "key = "string"" stops the read.
proc okaweave::fbdda::read_corners {path} {
    if {![file readable $path]} {
        error "corners: can't read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set corners [dict create]
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([^]]+)\]\]?$} $line -> table]} {
            if {$current ne ""} {
                set corners [add_corner $corners $current $path]
            }
            set current [expr {$table eq "corner" ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^([a-z_]+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^([a-z_]+)\s*=\s*(\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set current $key $value
        } else {
            error "corners: $path line $number can't be read: $line"
        }
    }
    if {$current ne ""} {
        set corners [add_corner $corners $current $path]
    }
    if {[dict size $corners] == 0} {
        error "corners: $path holds no corner"
    }
    return $corners
}

# check one corner table and add it
proc okaweave::fbdda::add_corner {corners table path} {
    foreach key {name process vdd temp} {
        if {![dict exists $table $key]} {
            error "corners: the corner at $path line [dict get $table line] has no $key"
        }
    }
    set name [dict get $table name]
    if {[dict exists $corners $name]} {
        error "corners: $path names corner $name twice"
    }
    if {[dict get $table process] ni {tt ss ff sf fs}} {
        error "corners: corner $name has process '[dict get $table process]', not one of tt ss ff sf fs"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $table $key]]} {
            error "corners: corner $name has $key '[dict get $table $key]', not a number"
        }
    }
    set entry [dict create process [dict get $table process] vdd [dict get $table vdd] temp [dict get $table temp] \
        res typ cap typ]
    foreach key {res cap} {
        if {[dict exists $table $key]} {
            set value [dict get $table $key]
            if {$value ni {typ low high}} {
                error "corners: corner $name has $key '$value', not one of typ low high"
            }
            dict set entry $key $value
        }
    }
    dict set corners $name $entry
    return $corners
}

# model cards of a corner
# The kit's sections pair their passive corners with typical transistors
# only, so the process section is written out with its passive files
# swapped for the corner's.
proc okaweave::fbdda::corner_models {library section res cap} {
    if {![file readable $library]} {
        error "corners: can't read $library"
    }
    set channel [open $library]
    set text [read $channel]
    close $channel
    set folder [file dirname $library]
    set cards {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {$line eq ".lib $section"} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[string match .endl* $line]} {
            break
        }
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            lappend cards ".include [file join $folder [string trim $file {"'}]]"
        } elseif {[string match .* $line]} {
            lappend cards $line
        }
    }
    if {!$found} {
        error "corners: $library has no section $section"
    }
    set cards [join $cards \n]
    if {$res ne "typ" || $cap ne "typ"} {
        if {![string match *res_nom* $cards]} {
            error "corners: section $section names no passive corner to replace"
        }
        set cards [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $cards]
    }
    return $cards
}
