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

# Capacitance in fF seen at one port of an array subcircuit at tt, from
# the current into that port at 1 MHz with 1 V AC on it and every other
# port held at 0 V. Anything short of a clean run with one printed value
# is an error.
proc port_capacitance {netlist cell ports port} {
    if {![file readable $netlist]} {
        error "mim_value: can't read $netlist"
    }
    if {$port ni $ports} {
        error "mim_value: $cell has no port $port (ports $ports)"
    }
    set folder [file join $::scratch ${cell}_$port[incr ::run_count]]
    file mkdir $folder

    # one thread for each ngspice run
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set nodes [lmap name $ports {string tolower $name}]
    set sources {}
    foreach name $ports node $nodes {
        lappend sources "V$node $node 0 dc 0 ac [expr {$name eq $port ? 1 : 0}]"
    }
    set drive v[string tolower $port]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "* $cell capacitance at $port" \
        ".lib $::models tt" ".include $netlist" ".temp 27" \
        "X1 [join $nodes] $cell" {*}$sources \
        ".control" "ac lin 1 1meg 1meg" \
        "let capacitance = -imag(i($drive)) / (2 * pi * 1e6) * 1e15" \
        "print capacitance" ".endc" ".end"] \n]
    close $channel

    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b deck.sp" 2>@1} output]
    if {[regexp -line {^\s*capacitance = (\S+)\s*$} $output -> value] == 0
        || ![string is double -strict $value] || [regexp -nocase {error} $output]} {
        error "mim_value: ngspice gave no capacitance for $cell at $port (exit status $status)\n$output"
    }
    return $value
}

# measured value within a fraction of the hand value
proc value_holds {measured hand tolerance} {
    return [expr {abs($measured / $hand - 1) <= $tolerance + 1e-12}]
}

# copy a built netlist with a change made to its text
proc planted_netlist {cell name change} {
    set channel [open [file join $::root build spice $cell.spice]]
    set text [read $channel]
    close $channel
    set text [$change $text]
    set file [file join $::scratch ${cell}_$name.spice]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# every active unit written twice
proc doubled {text} {
    return [regsub -all -line {^(XC\S*)( .*)$} $text "\\1\\2\n\\1b\\2"]
}

# the first top plate and the bottom plate swapped on the ports
proc swapped {text} {
    return [regsub -line {^(\.subckt \S+) (\S+) (\S+) (\S+) (\S+)$} $text {\1 \4 \3 \2 \5}]
}

set run_count 0

# The kit's SPICE model adds 0.15 um to each edge and has no perimeter
# term, so it reads 1.2 to 1.4 % below the hand value for the 5 and 6 um
# units of the size table (2.9 % for a 2 um unit). The 2 % band holds
# that and still fails one unit too many or too few in every cell of the
# table, and a factor of 2 by far.
set tolerance 0.02
foreach {cell call} [dict filter $okaweave::sizes key mim_array_*] {
    set options [lrange $call 1 end]
    set w [dict get $options -w]
    set l [dict get $options -l]
    set active [expr {[dict get $options -rows] * [dict get $options -fingers]}]
    set ratio [expr {[dict exists $options -ratio] ? [dict get $options -ratio] : 0}]
    set netlist [file join $root build spice $cell.spice]
    if {$ratio == 0} {
        set ports {TOP BOT B}
        set counts [list TOP $active]
    } else {
        set ports {TOPA TOPB BOT B}
        set counts [list TOPA [expr {$active - $ratio}] TOPB $ratio]
    }
    foreach {port units} $counts {
        test value-$cell-$port "$cell reads $units units at $port in ngspice" -body {
            set measured [port_capacitance $netlist $cell $ports $port]
            set hand [hand_value $units $w $l]
            puts [format "mim_value: %s %s %.2f fF against %.2f fF by hand (%+.2f %%)" \
                $cell $port $measured $hand [expr {100 * ($measured / $hand - 1)}]]
            value_holds $measured $hand $tolerance
        } -result 1
    }
}

# the check itself
test value-doubled "a cell with every unit written twice reads twice its value and fails" -body {
    set measured [port_capacitance [planted_netlist mim_array_small doubled doubled] \
        mim_array_small {TOP BOT B} TOP]
    set hand [hand_value 4 5 5]
    list [value_holds $measured $hand $tolerance] [value_holds [expr {$measured / 2}] $hand $tolerance]
} -result {0 1}
test value-swapped "a ratioed cell with TOPA and BOT swapped reads A and B together at TOPA and fails" -body {
    set measured [port_capacitance [planted_netlist mim_array_medium swapped swapped] \
        mim_array_medium {TOPA TOPB BOT B} TOPA]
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
