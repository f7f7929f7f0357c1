# MIM array capacitance from ngspice

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval okaweave {}
source [file join $root prims sizes.tcl]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set kit_tcl [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tcl]

set scratch [file join [file normalize /tmp] okaweave_mim_value_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests ngspice_helpers.tcl]

# carea in fF/um2 and cperi in fF/um from the kit's MIM defaults
proc kit_figures {file} {
    if {![file readable $file]} {
        error "mim_value: can't read the kit's device generators $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{\s*return \{([^\}]*)\}} $text -> defaults]
        || ![dict exists $defaults carea] || ![dict exists $defaults cperi]} {
        error "mim_value: no MIM defaults with carea and cperi in $file"
    }
    return [list [dict get $defaults carea] [dict get $defaults cperi]]
}

# hand value in fF of a number of W by L units
proc hand_value {units w l} {
    lassign [kit_figures $::kit_tcl] carea cperi
    return [expr {$units * ($carea * $w * $l + $cperi * 2 * ($w + $l))}]
}

# Capacitance in fF seen at one port of array subcircuits at tt, all in
# one deck, from the current into that port at 1 MHz with 1 V AC on it and
# every other port held at 0 V. Each measurement is a name, a netlist, the
# cell, its ports and the port measured, and its instance has sources of
# its own.
proc port_capacitances {measurements} {
    set netlists {}
    set circuit {}
    set measures [dict create]
    set k 0
    foreach measurement $measurements {
        lassign $measurement name netlist cell ports port
        if {![file readable $netlist]} {
            error "mim_value: can't read $netlist"
        }
        if {$port ni $ports} {
            error "mim_value: $cell has no port $port (ports $ports)"
        }
        incr k
        set nodes [lmap port_name $ports {string cat [string tolower $port_name] $k}]
        lappend circuit "X$k [join $nodes] $cell"
        foreach port_name $ports node $nodes {
            lappend circuit "V$node $node 0 dc 0 ac [expr {$port_name eq $port ? 1 : 0}]"
        }
        lappend netlists $netlist
        set drive v[string tolower $port]$k
        dict set measures $name "-imag(i($drive)) / (2 * pi * 1e6) * 1e15"
    }
    return [ngspice_values mim_value capacitance $netlists $circuit "ac lin 1 1meg 1meg" $measures]
}

# one port in a deck of its own
proc port_capacitance {netlist cell ports port} {
    set measurement [list value $netlist $cell $ports $port]
    return [dict get [port_capacitances [list $measurement]] value]
}

# every active unit written twice
proc doubled {text} {
    return [regsub -all -line {^(XC\S*)( .*)$} $text "\\1\\2\n\\1b\\2"]
}

# the first active unit's bottom plate on the substrate ring
proc grounded {text} {
    return [regsub -line {^(XC1 \S+) BOT } $text {\1 B }]
}

# the first top plate and the bottom plate swapped on the ports
proc swapped {text} {
    return [regsub -line {^(\.subckt \S+) (\S+) (\S+) (\S+) (\S+)$} $text {\1 \4 \3 \2 \5}]
}

# ports of an array, then the active units behind each plate port
# BOT sees every active unit and no dummy, whose plates are both on it.
# An array drawn with -ring 0 has no B.
proc plates {options} {
    set active [expr {[dict get $options -rows] * [dict get $options -fingers]}]
    set ratio [expr {[dict exists $options -ratio] ? [dict get $options -ratio] : 0}]
    set ring [expr {[dict exists $options -ring] ? [dict get $options -ring] : 1}]
    set guard [expr {$ring ? {B} : {}}]
    if {$ratio == 0} {
        return [list [list TOP BOT {*}$guard] [list TOP $active BOT $active]]
    }
    return [list [list TOPA TOPB BOT {*}$guard] [list TOPA [expr {$active - $ratio}] TOPB $ratio BOT $active]]
}

# Measure every plate port of every built array and the planted arrays in
# one deck, because each run spends about 6 s loading the kit's models.
proc shared_deck {} {
    set measurements {}
    foreach {cell call} [dict filter $::okaweave::sizes key mim_array_*] {
        set netlist [file join $::root build spice $cell.spice]
        lassign [plates [lrange $call 1 end]] ports counts
        foreach port [dict keys $counts] {
            lappend measurements [list [string tolower ${cell}_$port] $netlist $cell $ports $port]
        }
    }
    set doubled [planted_netlist mim_array_small mim_array_small_doubled doubled]
    lappend measurements [list doubled $doubled mim_array_small_doubled {TOP BOT B} TOP]
    set grounded [planted_netlist mim_array_small mim_array_small_grounded grounded]
    lappend measurements [list grounded $grounded mim_array_small_grounded {TOP BOT B} BOT]
    set swapped [planted_netlist mim_array_medium mim_array_medium_swapped swapped]
    lappend measurements [list swapped $swapped mim_array_medium_swapped {TOPA TOPB BOT B} TOPA]
    return [port_capacitances $measurements]
}

# The kit's combined SPICE model adds 0.15 um to the width and to the
# length and has no perimeter term, so it reads 1.2 to 1.4 % below the hand value for the 5 and 6 um
# units of the size table (2.9 % for a 2 um unit). The 2 % band holds
# that and still fails one unit too many or too few in every cell of the
# table, and a factor of 2 by far.
set tolerance 0.02
foreach {cell call} [dict filter $okaweave::sizes key mim_array_*] {
    set options [lrange $call 1 end]
    set w [dict get $options -w]
    set l [dict get $options -l]
    lassign [plates $options] ports counts
    foreach {port units} $counts {
        test value-$cell-$port "$cell reads $units units at $port in ngspice" -body {
            set measured [shared_value shared_deck [string tolower ${cell}_$port]]
            set hand [hand_value $units $w $l]
            puts [format "mim_value: %s %s %.2f fF against %.2f fF by hand (%+.2f %%)" \
                $cell $port $measured $hand [expr {100 * ($measured / $hand - 1)}]]
            value_holds $measured $hand $tolerance
        } -result 1
    }
}

# the check itself
test value-doubled "a cell with every unit written twice reads twice its value and fails" -body {
    set measured [shared_value shared_deck doubled]
    set hand [hand_value 4 5 5]
    puts [format "mim_value: doubled mim_array_small TOP %.2f fF against %.2f fF by hand" $measured $hand]
    list [value_holds $measured $hand $tolerance] [value_holds [expr {$measured / 2}] $hand $tolerance]
} -result {0 1}
test value-grounded "a cell with one unit's bottom plate on B reads a unit short at BOT and fails" -body {
    set measured [shared_value shared_deck grounded]
    puts [format "mim_value: grounded mim_array_small BOT %.2f fF against %.2f fF by hand" $measured [hand_value 4 5 5]]
    list [value_holds $measured [hand_value 4 5 5] $tolerance] [value_holds $measured [hand_value 3 5 5] $tolerance]
} -result {0 1}
test value-swapped "a ratioed cell with TOPA and BOT swapped reads A and B together at TOPA and fails" -body {
    set measured [shared_value shared_deck swapped]
    puts [format "mim_value: swapped mim_array_medium TOPA %.2f fF against %.2f fF by hand for 16 units" \
        $measured [hand_value 16 5 5]]
    list [value_holds $measured [hand_value 12 5 5] $tolerance] \
        [value_holds $measured [hand_value 16 5 5] $tolerance]
} -result {0 1}
test value-band-edges "2% of the hand value holds, just past it fails, in both directions" -body {
    list [value_holds 102.0 100.0 0.02] [value_holds 102.001 100.0 0.02] \
        [value_holds 98.0 100.0 0.02] [value_holds 97.999 100.0 0.02]
} -result {1 0 1 0}
test value-hand "the hand value of one 5 by 5 um unit is 53.8 fF" -body {
    format %.3f [hand_value 1 5 5]
} -result 53.800
test value-missing "a missing netlist stops" -body {
    port_capacitance [file join $scratch none.spice] mim_array_small {TOP BOT B} TOP
} -returnCodes error -match glob -result {*can't read*}
test value-garbled "a garbled netlist stops" -body {
    port_capacitance [file join $root tests cases mim_garbled.spice] mim_array_small {TOP BOT B} TOP
} -returnCodes error -match glob -result {*ngspice gave no capacitance*}
test value-port "a port the cell doesn't have stops" -body {
    port_capacitance [file join $root build spice mim_array_small.spice] mim_array_small {TOP BOT B} TOPA
} -returnCodes error -match glob -result {*has no port TOPA*}
test value-deck-short "a deck that prints one value fewer than it measures stops" -body {
    ngspice_read mim_value capacitance {small_top large_topb} "capacitance_small_top = 2.121800e+02\n" 0
} -returnCodes error -match glob -result {*ngspice gave no capacitance, no number printed for large_topb*}
test value-kit-missing "missing kit figures stop" -body {
    kit_figures [file join $scratch none.tcl]
} -returnCodes error -match glob -result {*can't read the kit's device generators*}
test value-kit-garbled "kit figures without cperi stop" -body {
    set file [file join $scratch kit.tcl]
    set channel [open $file w]
    puts $channel "proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {\n    return {w 2.00 l 2.00 carea 2.00}\n}"
    close $channel
    kit_figures $file
} -returnCodes error -match glob -result {*no MIM defaults with carea and cperi*}

file delete -force $scratch
cleanupTests
