# Mirror ratio from ngspice

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval okaweave {}
source [file join $root prims sizes.tcl]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

set scratch [file join [file normalize /tmp] okaweave_mirror_ratio_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests ngspice_helpers.tcl]

# Output over reference current of mirror subcircuits at tt, 1.8 V and
# 27 C, all in one deck. Each measurement is a name, a netlist, the cell
# and its polarity, and its instance has sources of its own, with 10 uA
# into the reference and the output held at the reference's voltage.
proc mirror_ratios {measurements} {
    set netlists {}
    set circuit {}
    set measures [dict create]
    set k 0
    foreach measurement $measurements {
        lassign $measurement name netlist cell polarity
        if {![file readable $netlist]} {
            error "mirror_ratio: can't read $netlist"
        }
        incr k
        switch -- $polarity {
            n {
                lappend circuit "X$k ref$k out$k 0 0 $cell" \
                    "Iref$k vdd$k ref$k 10u" "Vout$k hold$k out$k 0"
            }
            p {
                lappend circuit "X$k ref$k out$k vdd$k vdd$k $cell" \
                    "Iref$k ref$k 0 10u" "Vout$k out$k hold$k 0"
            }
            default {
                error "mirror_ratio: polarity must be n or p, got '$polarity'"
            }
        }
        lappend circuit "Vsupply$k vdd$k 0 1.8" "Ehold$k hold$k 0 ref$k 0 1"
        lappend netlists $netlist
        dict set measures $name "i(vout$k) / 10u"
    }
    return [ngspice_values mirror_ratio ratio $netlists $circuit op $measures]
}

# one mirror in a deck of its own
proc mirror_ratio {netlist cell polarity} {
    return [dict get [mirror_ratios [list [list ratio $netlist $cell $polarity]]] ratio]
}

# Measure every built mirror and the swapped one in one deck, because
# each run spends about 6 s loading the kit's models.
proc shared_deck {} {
    set measurements {}
    foreach {cell call} $::okaweave::sizes {
        if {[string match mirror_* $cell]} {
            set netlist [file join $::root build spice $cell.spice]
            lappend measurements [list $cell $netlist $cell [string index $cell 7]]
        }
    }
    set swapped [planted_netlist mirror_nfet_medium mirror_nfet_medium_swapped \
        [list string map [list ".subckt mirror_nfet_medium REF OUT S B" ".subckt mirror_nfet_medium OUT REF S B"]]]
    lappend measurements [list swapped $swapped mirror_nfet_medium_swapped n]
    return [mirror_ratios $measurements]
}

# Each built mirror against its hand ratio N. The netlist has no wiring
# and OUT sits at the voltage of REF, so it reads N to ngspice's printed
# digits. The 2% band still fails one output unit too many or too few in
# every size, and a swapped mirror reads 1/N, which only the 1:1 cells
# can't show.
foreach {cell call} $okaweave::sizes {
    if {![string match mirror_* $cell]} {
        continue
    }
    set ratio [dict get [lrange $call 1 end] -ratio]
    test ratio-$cell "$cell reads 1:$ratio in ngspice" -body {
        set measured [shared_value shared_deck $cell]
        puts "mirror_ratio: $cell [format %.4f $measured] against $ratio"
        value_holds $measured $ratio 0.02
    } -result 1
}

# the check itself
test ratio-swapped "a mirror with reference and output swapped fails its ratio" -body {
    set measured [shared_value shared_deck swapped]
    puts "mirror_ratio: swapped mirror_nfet_medium [format %.4f $measured] against 0.5"
    list [value_holds $measured 2 0.02] [expr {abs($measured - 0.5) < 0.02}]
} -result {0 1}
test ratio-band-edges "2% of the hand ratio holds, just past it fails, in both directions" -body {
    list [value_holds 8.16 8 0.02] [value_holds 8.1601 8 0.02] \
        [value_holds 7.84 8 0.02] [value_holds 7.8399 8 0.02]
} -result {1 0 1 0}
test ratio-missing "a missing netlist stops" -body {
    mirror_ratio [file join $scratch none.spice] mirror_nfet_medium n
} -returnCodes error -match glob -result {*can't read*}
test ratio-garbled "a garbled netlist stops" -body {
    mirror_ratio [file join $root tests cases mirror_garbled.spice] mirror_nfet_medium n
} -returnCodes error -match glob -result {*ngspice gave no ratio*}
test ratio-polarity "an unknown polarity stops" -body {
    mirror_ratio [file join $root build spice mirror_nfet_medium.spice] mirror_nfet_medium x
} -returnCodes error -match glob -result {*polarity must be n or p*}
test ratio-deck-short "a deck that prints one ratio fewer than it measures stops" -body {
    ngspice_read mirror_ratio ratio {small large} "ratio_small = 1.000000e+00\n" 0
} -returnCodes error -match glob -result {*ngspice gave no ratio, no number printed for large*}
test ratio-deck-nan "a ratio printed as nan stops" -body {
    ngspice_read mirror_ratio ratio {small} "ratio_small = nan\n" 0
} -returnCodes error -match glob -result {*ngspice gave no ratio, no number printed for small*}
test ratio-deck-twice "a planted copy that keeps the built cell's name stops before ngspice runs" -body {
    set netlist [file join $root build spice mirror_nfet_medium.spice]
    set copy [file join $scratch mirror_nfet_medium_copy.spice]
    file copy -force $netlist $copy
    mirror_ratios [list [list built $netlist mirror_nfet_medium n] [list copy $copy mirror_nfet_medium n]]
} -returnCodes error -match glob -result {*subcircuit mirror_nfet_medium is defined in both*}
test ratio-rename-none "a planted copy without the cell's subcircuit stops" -body {
    renamed_subckt ".subckt mirror_nfet_small REF OUT S B\n.ends mirror_nfet_small\n" \
        mirror_nfet_medium mirror_nfet_medium_swapped
} -returnCodes error -match glob -result {*0 subcircuits named mirror_nfet_medium*}

file delete -force $scratch
cleanupTests
