# FBDDA cell areas

# Magic would load extra command-line names as cells, so the design file
# comes in OKAWEAVE_CELLS_DESIGN and the output in OKAWEAVE_CELLS_OUT.
# Each entry is drawn in a folder of its own under cells/ beside the
# output, so a run with its output elsewhere writes nothing into build/.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib okaweave.tcl]
source [file join $root prims benches gds_bbox.tcl]

namespace eval okaweave::fbdda {
    variable entry_keys {count call mim}
}

# read the cells dict of a design file
# The file runs in an interpreter of its own, so nothing it sets reaches
# Magic's.
proc okaweave::fbdda::read_cells {file} {
    if {![file readable $file]} {
        error "can't read design file $file"
    }
    set reader [interp create]
    set status [catch {
        $reader eval [list source $file]
        $reader eval {set okaweave::fbdda::design}
    } design]
    interp delete $reader
    if {$status} {
        error "design file $file is garbled: $design"
    }

    # check the shape of the design
    if {[catch {dict exists $design cells} found] || !$found} {
        error "design file $file holds no cells in okaweave::fbdda::design"
    }
    set cells [dict get $design cells]
    if {[catch {dict size $cells} size] || $size == 0} {
        error "design file $file: cells must be a dict of NAME {count N call {...}} or NAME {count N mim {...}}"
    }
    return $cells
}

# check one entry before anything is drawn
proc okaweave::fbdda::check_entry {name entry} {
    variable entry_keys
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "entry name '$name' must be one word of letters, digits and underscores"
    }
    if {[catch {dict size $entry}]} {
        error "$name: entry must be a dict of count and call or mim, got '$entry'"
    }
    foreach key [dict keys $entry] {
        if {$key ni $entry_keys} {
            error "$name: unknown key '$key' (expected [join $entry_keys {, }])"
        }
    }

    # count
    if {![dict exists $entry count]} {
        error "$name: entry has no count"
    }
    set count [dict get $entry count]
    if {![string is integer -strict $count] || $count < 1} {
        error "$name: count must be a whole number of at least 1, got '$count'"
    }

    # one drawing, a generator call or a MIM capacitor
    set call [dict exists $entry call]
    set mim [dict exists $entry mim]
    if {!$call && !$mim} {
        error "$name: entry has neither call nor mim"
    }
    if {$call && $mim} {
        error "$name: entry has both call and mim"
    }
    if {$call} {
        set call [dict get $entry call]
        if {[catch {llength $call} length] || $length == 0} {
            error "$name: call must be a generator and its options, got '$call'"
        }
        set generator [lindex $call 0]
        if {$generator ni $okaweave::generators} {
            error "$name: unknown generator '$generator' (expected one of [join $okaweave::generators {, }])"
        }
    } elseif {[catch {okaweave::draw::mim_options mim [dict get $entry mim]} message]} {
        error "$name: $message"
    }
}

# draw the active units of a MIM array and its guard ring
# The units are placed as mim_array places them, at its pitch and
# channels, and the ring at its clearance, but without the ring of dummy
# units or the top plates' tracks and spines.
proc okaweave::fbdda::draw_mim {arguments} {
    set options [okaweave::draw::mim_options mim $arguments]
    dict with options {}
    set cell [cellname list window]
    set unit [okaweave::draw::mim_unit ${cell}_unit $w $l]
    set grid [okaweave::draw::mim_grid $unit $ratio]

    # place the units
    for {set level 0} {$level < $rows} {incr level} {
        for {set column 0} {$column < $fingers} {incr column} {
            okaweave::draw::mim_place ${cell}_unit $unit $grid $column $level
        }
    }

    # draw the substrate ring
    okaweave::draw::mim_ring [dict get $grid clearance]
}

# draw one entry in a fresh cell and folder, and measure it in um
# The bounding box is read from the cell's GDS, which holds the implant
# that Magic grows around every tap, as signoff's area_um2 does.
proc okaweave::fbdda::measure {folder name entry} {
    set cell sizing_$name

    # start from an empty folder and a cell not yet in memory
    if {$cell in [cellname list allcells]} {
        error "$name: cell $cell was already drawn for an earlier entry"
    }
    file delete -force $folder
    file mkdir $folder
    cd $folder
    load $cell -silent

    # draw
    if {[dict exists $entry call]} {
        set call [dict get $entry call]
        set status [catch {okaweave::[lindex $call 0] {*}[lrange $call 1 end]} message]
    } else {
        set status [catch {draw_mim [dict get $entry mim]} message]
    }
    if {$status} {
        error "$name: $message"
    }

    # measure
    set gds [file join $folder $cell.gds]
    gds write $gds
    lassign [gds_bbox $gds $cell] left bottom right top
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    return [dict create width_um [format %.3f $width] height_um [format %.3f $height] \
        area_um2 [format %.3f [expr {$width * $height}]] count [dict get $entry count]]
}

# write the figures under a temporary name, then rename
proc okaweave::fbdda::write_drawn {file design drawn} {
    file mkdir [file dirname $file]
    set temporary $file.[pid].part
    set status [catch {
        set channel [open $temporary w]
        puts $channel "# Generated by fbdda/sizing/cells.tcl from $design; do not edit"
        puts $channel "set okaweave::fbdda::drawn {"
        dict for {name figures} $drawn {
            puts $channel "    $name {$figures}"
        }
        puts $channel "}"
        close $channel
        file rename -force $temporary $file
    } message]
    if {$status} {
        catch {close $channel}
        file delete $temporary
        error "can't write $file: $message"
    }
}

# measure every cell of the design
proc okaweave::fbdda::main {root} {
    global env

    # inputs and output, relative to the project root
    set design fbdda/sizing/design.tcl
    if {[info exists env(OKAWEAVE_CELLS_DESIGN)]} {
        set design $env(OKAWEAVE_CELLS_DESIGN)
    }
    set out build/sizing/cells.tcl
    if {[info exists env(OKAWEAVE_CELLS_OUT)]} {
        set out $env(OKAWEAVE_CELLS_OUT)
    }
    set out [file normalize [file join $root $out]]
    set kit [file normalize [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]]
    if {[string first $kit/ $out] == 0} {
        error "output $out lies under the kit at $kit"
    }

    # Remove the last output first, so that a failed run leaves none.
    file delete $out

    # check every entry before drawing any
    set cells [read_cells [file join $root $design]]
    dict for {name entry} $cells {
        check_entry $name $entry
    }

    # draw and measure each entry
    set folder [file join [file dirname $out] cells]
    set drawn [dict create]
    dict for {name entry} $cells {
        set figures [measure [file join $folder $name] $name $entry]
        puts "cells: $name [dict get $figures width_um] x [dict get $figures height_um] um"
        dict set drawn $name $figures
    }
    cd $root
    write_drawn $out $design $drawn
    puts "cells: [dict size $drawn] cells written to $out"
}

# Magic ends with status 0 after a script error, so every error quits
# with 1.
if {[catch {okaweave::fbdda::main $root} message]} {
    puts stderr "cells: $message"
    quit 1 -noprompt
}
quit -noprompt
