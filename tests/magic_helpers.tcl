# Helpers for the Magic tests

# call a generator in a fresh cell; returns ok or error, then the result
proc draw {generator args} {
    incr ::cell_count
    load scratch_$::cell_count -silent
    set status [catch {okaweave::$generator {*}$args} result]
    return [list [expr {$status ? "error" : "ok"}] $result]
}

# what the last scratch cell and the folder hold
proc scratch_state {} {
    select top cell
    set box [box values]
    select clear
    return [list box $box children [cellname list children] files [lsort [glob -nocomplain *]]]
}

# errors in Magic's full rules over the whole edit cell
proc drc_errors {} {
    select top cell
    drc style drc(full)
    drc euclidean on
    drc check
    drc catchup
    set errors [drc list count total]
    select clear
    return $errors
}

# load a built cell from its GDS
proc load_gds {file cell} {
    if {![file readable $file]} {
        error "load_gds: can't read $file"
    }
    gds read $file
    load $cell -silent
}

# extract the loaded cell flat, without parasitics, into the scratch folder
proc extracted_netlist {} {
    set cell [cellname list window]
    set netlist [file join $::scratch $cell.spice]
    file delete $netlist
    select top cell
    extract path $::scratch
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o $netlist
    if {![file readable $netlist]} {
        error "extracted_netlist: Magic wrote no netlist for $cell"
    }
    return $netlist
}
