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

# Output over reference current of a mirror subcircuit at tt, 1.8 V and
# 27 C, with 10 uA into the reference and the output held at the
# reference's voltage. Anything short of a clean run with one printed
# ratio is an error.
proc mirror_ratio {netlist cell polarity} {
    if {![file readable $netlist]} {
        error "mirror_ratio: can't read $netlist"
    }
    switch -- $polarity {
        n {
            set instance "X1 ref out 0 0 $cell"
            set sources "Iref vdd ref 10u\nVout hold out 0"
        }
        p {
            set instance "X1 ref out vdd vdd $cell"
            set sources "Iref ref 0 10u\nVout out hold 0"
        }
        default {
            error "mirror_ratio: polarity must be n or p, got '$polarity'"
        }
    }
    set folder [file join $::scratch $cell]
    file mkdir $folder

    # one thread for each ngspice run
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "* $cell ratio" \
        ".lib $::models tt" ".include $netlist" ".temp 27" \
        "Vsupply vdd 0 1.8" $instance $sources "Ehold hold 0 ref 0 1" \
        ".control" "op" "let ratio = i(vout) / 10u" "print ratio" ".endc" ".end"] \n]
    close $channel

    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b deck.sp" 2>@1} output]
    if {[regexp -line {^\s*ratio = (\S+)\s*$} $output -> ratio] == 0
        || ![string is double -strict $ratio] || [regexp -nocase {error} $output]} {
        error "mirror_ratio: ngspice gave no ratio for $cell (exit status $status)\n$output"
    }
    return $ratio
}

# measured ratio within a fraction of the hand ratio N
proc ratio_holds {measured hand tolerance} {
    return [expr {abs($measured / $hand - 1) <= $tolerance + 1e-12}]
}

# swap the reference and output ports of a subcircuit
proc swapped_netlist {netlist cell} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set text [string map [list ".subckt $cell REF OUT S B" ".subckt $cell OUT REF S B"] $text]
    set file [file join $::scratch ${cell}_swapped.spice]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Each built mirror against its hand ratio N. The 2% band holds the
# schematic's short-channel effects; a swapped mirror reads 1/N, which only
# the 1:1 cells can't show.
foreach {cell call} $okaweave::sizes {
    if {![string match mirror_* $cell]} {
        continue
    }
    set ratio [dict get [lrange $call 1 end] -ratio]
    set polarity [string index $cell 7]
    set netlist [file join $root build spice $cell.spice]
    test ratio-$cell "$cell reads 1:$ratio in ngspice" -body {
        set measured [mirror_ratio $netlist $cell $polarity]
        puts "mirror_ratio: $cell [format %.4f $measured] against $ratio"
        ratio_holds $measured $ratio 0.02
    } -result 1
}

# the check itself
test ratio-swapped "a mirror with reference and output swapped fails its ratio" -body {
    set netlist [swapped_netlist [file join $root build spice mirror_nfet_medium.spice] mirror_nfet_medium]
    set measured [mirror_ratio $netlist mirror_nfet_medium n]
    list [ratio_holds $measured 2 0.02] [expr {abs($measured - 0.5) < 0.02}]
} -result {0 1}
test ratio-band-edges "2% of the hand ratio holds, just past it fails, in both directions" -body {
    list [ratio_holds 8.16 8 0.02] [ratio_holds 8.1601 8 0.02] \
        [ratio_holds 7.84 8 0.02] [ratio_holds 7.8399 8 0.02]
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

file delete -force $scratch
cleanupTests
