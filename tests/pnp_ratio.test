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

# Emitter current of the outer group over that of the unit, from .op at
# tt and 27 C. Base and collector sit at 0 V, and one 0.65 V source drives
# both emitters through its own 0 V sense source, so both groups see the
# same emitter-base voltage. Anything short of a clean run with one
# printed ratio is an error.
proc pnp_ratio {netlist cell} {
    if {![file readable $netlist]} {
        error "pnp_ratio: can't read $netlist"
    }
    set folder [file join $::scratch $cell]
    file mkdir $folder

    # one thread for each ngspice run
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "* $cell emitter ratio" \
        ".lib $::models tt" ".include $netlist" ".temp 27" \
        "Vemitter emitter 0 0.65" "Vunit emitter eu 0" "Vouter emitter en 0" \
        "X1 eu en 0 0 $cell" \
        ".control" "op" "let ratio = i(vouter) / i(vunit)" "print ratio" ".endc" ".end"] \n]
    close $channel

    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b deck.sp" 2>@1} output]
    if {[regexp -line {^\s*ratio = (\S+)\s*$} $output -> ratio] == 0
        || ![string is double -strict $ratio] || [regexp -nocase {error} $output]} {
        error "pnp_ratio: ngspice gave no ratio for $cell (exit status $status)\n$output"
    }
    return $ratio
}

# measured ratio within a fraction of the hand ratio
proc ratio_holds {measured hand tolerance} {
    return [expr {abs($measured / $hand - 1) <= $tolerance + 1e-12}]
}

# swap the unit and outer emitter ports of a subcircuit
proc swapped_netlist {netlist cell} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set text [string map [list ".subckt $cell EU EN B C" ".subckt $cell EN EU B C"] $text]
    set file [file join $::scratch ${cell}_swapped.spice]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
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
    set netlist [file join $root build spice $cell.spice]
    test ratio-$cell "$cell reads 1:$ratio in ngspice" -body {
        set measured [pnp_ratio $netlist $cell]
        puts "pnp_ratio: $cell [format %.4f $measured] against $ratio"
        ratio_holds $measured $ratio 0.01
    } -result 1
}

# the check itself
test ratio-swapped "an array with its emitters swapped reads 1/8 and fails" -body {
    set netlist [swapped_netlist [file join $root build spice pnp_array_small.spice] pnp_array_small]
    set measured [pnp_ratio $netlist pnp_array_small]
    list [ratio_holds $measured 8 0.01] [expr {abs($measured - 0.125) < 0.00125}]
} -result {0 1}
test ratio-band-edges "1% of the hand ratio holds, just past it fails, in both directions" -body {
    list [ratio_holds 8.08 8 0.01] [ratio_holds 8.0801 8 0.01] \
        [ratio_holds 7.92 8 0.01] [ratio_holds 7.9199 8 0.01]
} -result {1 0 1 0}
test ratio-missing "a missing netlist stops" -body {
    pnp_ratio [file join $scratch none.spice] pnp_array_small
} -returnCodes error -match glob -result {*can't read*}
test ratio-garbled "a garbled netlist stops" -body {
    pnp_ratio [file join $root tests cases pnp_garbled.spice] pnp_array_small
} -returnCodes error -match glob -result {*ngspice gave no ratio*}

file delete -force $scratch
cleanupTests
