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

# Resistance between two ports of an array subcircuit at tt, 27 C, with
# 0.1 V across them and B on ground. Other ports are left open. Anything
# short of a clean run with one printed value is an error.
proc res_value {netlist cell ports from to} {
    if {![file readable $netlist]} {
        error "res_value: can't read $netlist"
    }
    set nodes [lmap port $ports {
        expr {$port eq "B" || $port eq $to ? 0 : [string tolower $port]}
    }]
    set folder [file join $::scratch [file rootname [file tail $netlist]]-$from-$to]
    file mkdir $folder

    # one thread for each ngspice run
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "* $cell from $from to $to" \
        ".lib $::models tt" ".include $netlist" ".temp 27" \
        "X1 [join $nodes] $cell" "Vprobe [string tolower $from] 0 0.1" \
        ".control" "op" "let ohms = -0.1 / i(vprobe)" "print ohms" ".endc" ".end"] \n]
    close $channel

    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b deck.sp" 2>@1} output]
    if {[regexp -line {^\s*ohms = (\S+)\s*$} $output -> ohms] == 0
        || ![string is double -strict $ohms] || [regexp -nocase {error} $output]} {
        error "res_value: ngspice gave no resistance for $cell (exit status $status)\n$output"
    }
    return $ohms
}

# measured value within a fraction of the hand value
proc value_holds {measured hand tolerance} {
    return [expr {abs(double($measured) / $hand - 1) <= $tolerance + 1e-12}]
}

# copy a built netlist with one text change, into the scratch folder
proc planted_netlist {cell name changes} {
    set channel [open [file join $::root build spice $cell.spice]]
    set text [read $channel]
    close $channel
    set planted [string map $changes $text]
    if {$planted eq $text} {
        error "planted_netlist: nothing changed in $cell"
    }
    set file [file join $::scratch $name.spice]
    set channel [open $file w]
    puts -nonewline $channel $planted
    close $channel
    return $file
}

# The hand value leaves out the body's temperature coefficient, which
# the model takes from 30 C (-0.15% at 27 C). A band of 1% holds that and
# still fails one segment dropped from 16.
set band 0.01

# each built array from P to N, and to TAP where it has one
foreach {cell call} $okaweave::sizes {
    if {[lindex $call 0] ne "res_array"} {
        continue
    }
    set options [lrange $call 1 end]
    set fingers [dict get $options -fingers]
    set ratio [expr {[dict exists $options -ratio] ? [dict get $options -ratio] : 0}]
    set w [dict get $options -w]
    set l [dict get $options -l]
    set ports [expr {$ratio > 0 ? {P N TAP B} : {P N B}}]
    set netlist [file join $root build spice $cell.spice]
    set spans [list N $fingers]
    if {$ratio > 0} {
        lappend spans TAP $ratio
    }
    foreach {to segments} $spans {
        test value-$cell-$to "$cell from P to $to reads $segments segments" -body {
            set measured [res_value $netlist $cell $ports P $to]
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

# Planted faults. Removing the segment next to TAP in the medium array
# halves P to TAP, the factor of 2 that the test must catch, and shortens
# P to N by one segment in eight. An extra segment in the small array
# lengthens it by a quarter; one dropped from the large array, by 1/16.
test value-missing-tap "medium with a segment missing before TAP reads half from P to TAP" -body {
    set netlist [planted_netlist res_array_medium medium_missing \
        [list "XR2 net1 TAP" "*XR2 net1 TAP" "XR1 P net1" "XR1 P TAP"]]
    set measured [res_value $netlist res_array_medium {P N TAP B} P TAP]
    set hand [res_hand 0.69 10 2]
    list [value_holds $measured $hand $band] [value_holds $measured [expr {$hand / 2}] $band]
} -result {0 1}
test value-missing-n "medium with a segment missing before TAP fails from P to N" -body {
    set netlist [planted_netlist res_array_medium medium_missing_n \
        [list "XR2 net1 TAP" "*XR2 net1 TAP" "XR1 P net1" "XR1 P TAP"]]
    value_holds [res_value $netlist res_array_medium {P N TAP B} P N] [res_hand 0.69 10 8] $band
} -result 0
test value-doubled "small with a segment doubled in series fails" -body {
    set netlist [planted_netlist res_array_small small_doubled \
        [list "XR1 P net1 B" "XR1 P extra B sky130_fd_pr__res_high_po_1p41 L=5\nXR9 extra net1 B"]]
    value_holds [res_value $netlist res_array_small {P N B} P N] [res_hand 1.41 5 4] $band
} -result 0
test value-dropped "large with one segment of 16 dropped fails" -body {
    set netlist [planted_netlist res_array_large large_dropped \
        [list "XR16 net15 N" "*XR16 net15 N" "XR15 net14 net15" "XR15 net14 N"]]
    value_holds [res_value $netlist res_array_large {P N TAP B} P N] [res_hand 0.35 20 16] $band
} -result 0

# inputs that must stop
test value-missing "a missing netlist stops" -body {
    res_value [file join $scratch none.spice] res_array_small {P N B} P N
} -returnCodes error -match glob -result {*can't read*}
test value-garbled "a garbled netlist stops" -body {
    res_value [file join $root tests cases res_garbled.spice] res_array_small {P N B} P N
} -returnCodes error -match glob -result {*ngspice gave no resistance*}
test value-plant-nothing "a planted change that matches nothing stops" -body {
    planted_netlist res_array_small nothing [list "XR99" "XR98"]
} -returnCodes error -match glob -result {*nothing changed*}

file delete -force $scratch
cleanupTests
