# PNP array emitter ratio from ngspice

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval okaweave {}
source [file join $root prims sizes.tcl]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

set scratch [file join [file normalize /tmp] okaweave_pnp_ratio_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests ngspice_helpers.tcl]

# Emitter current of the outer group over that of the unit, from .op at
# tt and 27 C, for array subcircuits all in one deck. Base and collector
# sit at 0 V, and one 0.65 V source for each array drives both emitters
# through its own 0 V sense source, so both groups see the same
# emitter-base voltage. Each measurement is a name, a netlist and the cell.
proc pnp_ratios {measurements} {
    set netlists {}
    set circuit {}
    set measures [dict create]
    set k 0
    foreach measurement $measurements {
        lassign $measurement name netlist cell
        if {![file readable $netlist]} {
            error "pnp_ratio: can't read $netlist"
        }
        incr k
        lappend circuit "Vemitter$k emitter$k 0 0.65" "Vunit$k emitter$k eu$k 0" \
            "Vouter$k emitter$k en$k 0" "X$k eu$k en$k 0 0 $cell"
        lappend netlists $netlist
        dict set measures $name "i(vouter$k) / i(vunit$k)"
    }
    return [ngspice_values pnp_ratio ratio $netlists $circuit op $measures]
}

# one array in a deck of its own
proc pnp_ratio {netlist cell} {
    return [dict get [pnp_ratios [list [list ratio $netlist $cell]]] ratio]
}

# Measure every built array and the swapped one in one deck, because each
# run spends about 6 s loading the kit's models.
proc shared_deck {} {
    set measurements {}
    foreach {cell call} $::okaweave::sizes {
        if {[string match pnp_array_* $cell]} {
            lappend measurements [list $cell [file join $::root build spice $cell.spice] $cell]
        }
    }
    set swapped [planted_netlist pnp_array_small pnp_array_small_swapped \
        [list string map [list ".subckt pnp_array_small EU EN B C" ".subckt pnp_array_small EN EU B C"]]]
    lappend measurements [list swapped $swapped pnp_array_small_swapped]
    return [pnp_ratios $measurements]
}

# Each built array against its outer unit count. The generated netlist
# has no wiring, so every device carries the same current and only the
# solver's tolerance moves the ratio. The 1% band sits well inside the
# factor of 2 that a lost or doubled group would give.
foreach {cell call} $okaweave::sizes {
    if {![string match pnp_array_* $cell]} {
        continue
    }
    set ratio [dict get [lrange $call 1 end] -ratio]
    test ratio-$cell "$cell reads 1:$ratio in ngspice" -body {
        set measured [shared_value shared_deck $cell]
        puts "pnp_ratio: $cell [format %.4f $measured] against $ratio"
        value_holds $measured $ratio 0.01
    } -result 1
}

# the check itself
test ratio-swapped "an array with its emitters swapped reads 1/8 and fails" -body {
    set measured [shared_value shared_deck swapped]
    puts "pnp_ratio: swapped pnp_array_small [format %.4f $measured] against 0.125"
    list [value_holds $measured 8 0.01] [expr {abs($measured - 0.125) < 0.00125}]
} -result {0 1}
test ratio-band-edges "1% of the hand ratio holds, just past it fails, in both directions" -body {
    list [value_holds 8.08 8 0.01] [value_holds 8.0801 8 0.01] \
        [value_holds 7.92 8 0.01] [value_holds 7.9199 8 0.01]
} -result {1 0 1 0}
test ratio-missing "a missing netlist stops" -body {
    pnp_ratio [file join $scratch none.spice] pnp_array_small
} -returnCodes error -match glob -result {*can't read*}
test ratio-garbled "a garbled netlist stops" -body {
    pnp_ratio [file join $root tests cases pnp_garbled.spice] pnp_array_small
} -returnCodes error -match glob -result {*ngspice gave no ratio*}
test ratio-deck-short "a deck that prints one ratio fewer than it measures stops" -body {
    ngspice_read pnp_ratio ratio {pnp_array_small swapped} "ratio_pnp_array_small = 8.000000e+00\n" 0
} -returnCodes error -match glob -result {*ngspice gave no ratio, no number printed for swapped*}

file delete -force $scratch
cleanupTests
