# Resistor array value from ngspice

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval okaweave {}
source [file join $root prims sizes.tcl]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

set scratch [file join [file normalize /tmp] okaweave_res_value_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests ngspice_helpers.tcl]

# Hand value from the scalable res_high_po of the kit's combined models
# (libs.tech/combined/continuous/models_resistors.spice), which ngspice
# simulates here, because each fixed-width model is a wrapper onto it.
# Body: 325 ohm per square over L + 0.247 um by W - 0.001 um, less
# 0.0672 um for each um of W below 0.69 um. Head: 345.83 ohm um over
# that width plus 0.1558 um, once per segment. The per-width files in
# libs.ref and Magic's defaults (319.8 ohm per square) are not used,
# because at W = 0.35 um they read 9% higher and 7% lower than the
# combined models.
proc res_hand {w l segments} {
    if {$w ni {0.35 0.69 1.41 2.85 5.73}} {
        error "res_hand: $w um is not a kit width"
    }
    set width [expr {$w - 0.001 - 0.0672 * max(0.69 - $w, 0)}]
    set head [expr {345.8312 / ($width + 0.1558)}]
    set body [expr {325.0 * ($l + 0.247) / $width}]
    return [expr {$segments * ($head + $body)}]
}

# Resistance between two ports of array subcircuits at tt, all in one
# deck, with 0.1 V across them and B on ground. Other ports are left open.
# Each measurement is a name, a netlist, the cell, its ports and the two
# ports measured, and its instance has a source of its own.
proc res_values {measurements} {
    set netlists {}
    set circuit {}
    set measures [dict create]
    set k 0
    foreach measurement $measurements {
        lassign $measurement name netlist cell ports from to
        if {![file readable $netlist]} {
            error "res_value: can't read $netlist"
        }
        incr k
        set nodes [lmap port $ports {
            expr {$port eq "B" || $port eq $to ? 0 : "[string tolower $port]$k"}
        }]
        lappend circuit "X$k [join $nodes] $cell" "Vprobe$k [string tolower $from]$k 0 0.1"
        lappend netlists $netlist
        dict set measures $name "-0.1 / i(vprobe$k)"
    }
    return [ngspice_values res_value resistance $netlists $circuit op $measures]
}

# one pair of ports in a deck of its own
proc res_value {netlist cell ports from to} {
    set measurement [list value $netlist $cell $ports $from $to]
    return [dict get [res_values [list $measurement]] value]
}

# The hand value leaves out the body's temperature coefficient, which
# the model takes from 30 C (-0.15% at 27 C). A band of 1% holds that and
# still fails one segment dropped from 16.
set band 0.01

# ports of an array, then the segments from P to N and to TAP where it
# has one
proc spans {options} {
    set spans [list N [dict get $options -fingers]]
    if {[dict exists $options -ratio] && [dict get $options -ratio] > 0} {
        return [list {P N TAP B} [lappend spans TAP [dict get $options -ratio]]]
    }
    return [list {P N B} $spans]
}

# Planted faults, each as its cell, the port measured from P and the text
# changes. Removing the segment next to TAP in the medium array halves P
# to TAP, the factor of 2 that the test must catch, and shortens P to N
# by one segment in eight. An extra segment in the small array lengthens
# it by a quarter, and one dropped from the large array shortens it by 1/16.
set plants [dict create]
dict set plants medium_missing [list res_array_medium TAP \
    [list "XR2 net1 TAP" "*XR2 net1 TAP" "XR1 P net1" "XR1 P TAP"]]
dict set plants medium_missing_n [list res_array_medium N \
    [list "XR2 net1 TAP" "*XR2 net1 TAP" "XR1 P net1" "XR1 P TAP"]]
dict set plants small_doubled [list res_array_small N \
    [list "XR1 P net1 B" "XR1 P extra B sky130_fd_pr__res_high_po_1p41 L=5\nXR9 extra net1 B"]]
dict set plants large_dropped [list res_array_large N \
    [list "XR16 net15 N" "*XR16 net15 N" "XR15 net14 net15" "XR15 net14 N"]]

# Measure every built array and every planted fault in one deck, because
# each run spends about 6 s loading the kit's models.
proc shared_deck {} {
    set measurements {}
    foreach {cell call} $::okaweave::sizes {
        if {[lindex $call 0] ne "res_array"} {
            continue
        }
        set netlist [file join $::root build spice $cell.spice]
        lassign [spans [lrange $call 1 end]] ports spans
        foreach to [dict keys $spans] {
            lappend measurements [list [string tolower ${cell}_$to] $netlist $cell $ports P $to]
        }
    }
    dict for {name plant} $::plants {
        lassign $plant cell to changes
        set netlist [planted_netlist $cell $name [list string map $changes]]
        set ports [lindex [spans [lrange [dict get $::okaweave::sizes $cell] 1 end]] 0]
        lappend measurements [list $name $netlist $name $ports P $to]
    }
    return [res_values $measurements]
}

# each built array from P to N, and to TAP where it has one
foreach {cell call} $okaweave::sizes {
    if {[lindex $call 0] ne "res_array"} {
        continue
    }
    set options [lrange $call 1 end]
    set w [dict get $options -w]
    set l [dict get $options -l]
    lassign [spans $options] ports spans
    foreach {to segments} $spans {
        test value-$cell-$to "$cell from P to $to reads $segments segments" -body {
            set measured [shared_value shared_deck [string tolower ${cell}_$to]]
            set hand [res_hand $w $l $segments]
            puts [format "res_value: %s P to %s %.1f ohm against %.1f ohm by hand (%+.2f%%)" \
                $cell $to $measured $hand [expr {100 * ($measured / $hand - 1)}]]
            value_holds $measured $hand $band
        } -result 1
    }
}

# the band itself
test value-band-edges "1% of the hand value holds, just past it fails, in both directions" -body {
    list [value_holds 10100 10000 0.01] [value_holds 10100.1 10000 0.01] \
        [value_holds 9900 10000 0.01] [value_holds 9899.9 10000 0.01]
} -result {1 0 1 0}
test value-hand "the hand value of two 0.69 by 10 um segments" -body {
    format %.1f [res_hand 0.69 10 2]
} -result 10485.7
test value-hand-narrow "the hand value of one 0.35 by 20 um segment" -body {
    format %.1f [res_hand 0.35 20 1]
} -result 20893.0
test value-hand-width "a width that the kit doesn't draw stops" -body {
    res_hand 0.7 10 2
} -returnCodes error -match glob -result {*0.7 um is not a kit width*}

# planted faults
test value-missing-tap "medium with a segment missing before TAP reads half from P to TAP" -body {
    set measured [shared_value shared_deck medium_missing]
    set hand [res_hand 0.69 10 2]
    puts [format "res_value: medium_missing P to TAP %.1f ohm against %.1f ohm by hand" $measured $hand]
    list [value_holds $measured $hand $band] [value_holds $measured [expr {$hand / 2}] $band]
} -result {0 1}
test value-missing-n "medium with a segment missing before TAP reads seven segments from P to N" -body {
    set measured [shared_value shared_deck medium_missing_n]
    puts [format "res_value: medium_missing_n P to N %.1f ohm" $measured]
    list [value_holds $measured [res_hand 0.69 10 8] $band] [value_holds $measured [res_hand 0.69 10 7] $band]
} -result {0 1}
test value-doubled "small with a segment doubled in series reads five segments" -body {
    set measured [shared_value shared_deck small_doubled]
    puts [format "res_value: small_doubled P to N %.1f ohm" $measured]
    list [value_holds $measured [res_hand 1.41 5 4] $band] [value_holds $measured [res_hand 1.41 5 5] $band]
} -result {0 1}
test value-dropped "large with one segment of 16 dropped reads fifteen" -body {
    set measured [shared_value shared_deck large_dropped]
    puts [format "res_value: large_dropped P to N %.1f ohm" $measured]
    list [value_holds $measured [res_hand 0.35 20 16] $band] [value_holds $measured [res_hand 0.35 20 15] $band]
} -result {0 1}

# inputs that must stop
test value-missing "a missing netlist stops" -body {
    res_value [file join $scratch none.spice] res_array_small {P N B} P N
} -returnCodes error -match glob -result {*can't read*}
test value-garbled "a garbled netlist stops" -body {
    res_value [file join $root tests cases res_garbled.spice] res_array_small {P N B} P N
} -returnCodes error -match glob -result {*ngspice gave no resistance*}
test value-plant-nothing "a planted change that matches nothing stops" -body {
    planted_netlist res_array_small nothing [list string map [list "XR99" "XR98"]]
} -returnCodes error -match glob -result {*nothing changed*}
test value-deck-short "a deck that prints one value fewer than it measures stops" -body {
    ngspice_read res_value resistance {small_n large_tap} "resistance_small_n = 5.717700e+03\n" 0
} -returnCodes error -match glob -result {*ngspice gave no resistance, no number printed for large_tap*}

file delete -force $scratch
cleanupTests
