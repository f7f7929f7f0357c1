# Drawn sizes against extraction

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root prims sizes.tcl]
source [file join $root tests magic_helpers.tcl]
source [file join $root tests sizes_helpers.tcl]

# draw in a scratch folder so nothing lands in the project
set scratch [file join [file normalize /tmp] okaweave_exact_sizes_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch
set cell_count 0

# list every file of the kit with its time and size
proc kit_files {{folder ""}} {
    if {$folder eq ""} {
        set folder [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    }
    set files [dict create]
    foreach file [concat [glob -nocomplain -directory $folder -types f *] \
            [glob -nocomplain -directory $folder -types {f hidden} *]] {
        dict set files $file [list [file mtime $file] [file size $file]]
    }
    foreach subfolder [glob -nocomplain -directory $folder -types d *] {
        set files [dict merge $files [kit_files $subfolder]]
    }
    return $files
}
set kit_before [kit_files]

# Extract a flattened copy of the edit cell and return its netlist. The
# copy is flattened so that no extraction file is written next to the
# kit's cells (the pnp).
proc flat_netlist {} {
    set cell [cellname list window]
    flatten ${cell}_flat
    load ${cell}_flat -silent
    set netlist [extracted_netlist]
    load $cell -silent
    return $netlist
}

# Compare the dict of one call with Magic's extraction. Each difference
# reads model, W, L, the extracted count and the drawn count. A cell
# without devices must extract to none, which extracted_sizes refuses
# with its own error.
proc size_differences {generator arguments} {
    lassign [draw $generator {*}$arguments] status layout
    if {$status ne "ok"} {
        error "$generator $arguments stopped: $layout"
    }
    set drawn [drawn_sizes $layout]
    set netlist [flat_netlist]
    if {[llength $drawn] == 0} {
        if {[catch {extracted_sizes $netlist} extracted]} {
            if {[string match "*holds no device*" $extracted]} {
                return {}
            }
            error $extracted
        }
        return [sizes_differ $extracted {}]
    }
    return [sizes_differ [extracted_sizes $netlist] $drawn]
}

# every library cell, read from the size table when the test runs
foreach {cell call} $okaweave::sizes {
    test exact-$cell "$cell extracts the sizes of its dict" -body {
        puts "exact_sizes: $cell"
        size_differences [lindex $call 0] [lrange $call 1 end]
    } -result {}
}

# Neighbours of calls that the kit drew rounded (W 0.445, L 0.315 and
# L 0.265), 0.005 um below and above the odd length.
foreach {case call} {
    interdigitated_w0.44_l2.62 {pair_interdigitated -w 0.44 -l 2.62 -fingers 6 -ratio 6}
    interdigitated_w0.45_l2.62 {pair_interdigitated -w 0.45 -l 2.62 -fingers 6 -ratio 6}
    centroid_w7.41_l0.31       {pair_centroid -w 7.41 -l 0.31 -fingers 12 -ratio 12}
    centroid_w7.41_l0.32       {pair_centroid -w 7.41 -l 0.32 -fingers 12 -ratio 12}
    centroid_w2.21_l0.26       {pair_centroid -w 2.21 -l 0.26 -fingers 4 -ratio 8}
    centroid_w2.21_l0.27       {pair_centroid -w 2.21 -l 0.27 -fingers 4 -ratio 8}
    mirror_nfet_w0.44_l1       {mirror_nfet -w 0.44 -l 1 -fingers 2 -ratio 2}
} {
    test exact-$case "$call extracts the sizes of its dict" -body {
        puts "exact_sizes: $call"
        size_differences [lindex $call 0] [lrange $call 1 end]
    } -result {}
}

# The kit's own generator draws W 0.445 as 0.45, which the comparison
# must show against a dict that claims 0.445.
test exact-kit-rounds "the kit draws an nfet of W 0.445 as 0.45" -body {
    puts "exact_sizes: sky130_fd_pr__nfet_01v8 of W 0.445 from the kit"
    incr cell_count
    load scratch_$cell_count -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        {w 0.445 l 0.5 nf 1 guard 0}]
    set extracted [extracted_sizes [flat_netlist]]
    list $extracted [sizes_differ $extracted {{sky130_fd_pr__nfet_01v8 0.445 0.500}}]
} -result {{{sky130_fd_pr__nfet_01v8 0.450 0.500}} {{sky130_fd_pr__nfet_01v8 0.445 0.500 0 1} {sky130_fd_pr__nfet_01v8 0.450 0.500 1 0}}}

# Nothing is written into the kit. The kit holds no .ext file, and one
# rewritten within the second of the first listing would keep its time,
# so every .ext file counts as well.
test exact-kit-untouched "no file of the kit was added or changed" -body {
    puts "exact_sizes: kit files"
    if {[dict size $kit_before] == 0} {
        error "no kit files were listed before the extraction"
    }
    set changed {}
    dict for {file stamp} [kit_files] {
        if {![dict exists $kit_before $file] || [dict get $kit_before $file] ne $stamp
                || [string match *.ext $file]} {
            lappend changed $file
        }
    }
    set changed
} -result {}

cd $root
file delete -force $scratch
cleanupTests
