# Ring connectivity from extraction

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root prims sizes.tcl]
source [file join $root tests magic_helpers.tcl]

set scratch [file join [file normalize /tmp] okaweave_ring_extract_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch

# What a loaded ring cell lacks: Magic's extracted netlist must carry B as
# its only port and no device, and the paint connected to the B label
# must span the whole cell.
proc ring_problems {cell} {
    set problems {}

    # net of the B label against the cell's outline
    select top cell
    set outline [select bbox]
    select clear
    # findlabel leaves the box alone when the label is missing
    box values -99999 -99999 -99998 -99998
    set away [box values]
    findlabel B
    if {[box values] eq $away} {
        error "ring_problems: no label B in $cell"
    }
    select net
    set net [select bbox]
    select clear
    if {$net ne $outline} {
        lappend problems "net B spans $net of $outline"
    }

    # extract without parasitics
    set channel [open [extracted_netlist]]
    set lines [split [read $channel] \n]
    close $channel
    set header [lsearch -all -inline -regexp $lines "^\\.subckt ${cell}( |\$)"]
    if {[llength $header] != 1} {
        error "ring_problems: no subcircuit $cell in its netlist"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $header 0]] 2 end]
    if {$ports ne "B"} {
        lappend problems "ports $ports"
    }
    foreach line $lines {
        if {[regexp {^[A-Za-z]} $line]} {
            lappend problems "device $line"
        }
    }
    return $problems
}

# every built ring
foreach {cell call} [dict filter $okaweave::sizes key ring_*] {
    test extract-$cell "$cell extracts to B alone, with its net across the cell" -body {
        load_gds [file join $root build gds $cell.gds] $cell
        ring_problems $cell
    } -result {}
}

# the check itself
test extract-pair "a pair with its ring fails as a ring" -body {
    load_gds [file join $root build gds pair_centroid_medium_ring.gds] pair_centroid_medium_ring
    set problems [ring_problems pair_centroid_medium_ring]
    list [llength [lsearch -all $problems {ports *}]] [expr {[llength [lsearch -all $problems {device *}]] > 0}]
} -result {1 1}

test extract-cut "a ring cut across both of its sides fails" -body {
    load ring_cut -silent
    okaweave::ring_ptap -w 10 -l 10
    box values -2um 4.9um 12um 5.2um
    erase *
    set problems [ring_problems ring_cut]
    string match {net B spans *} [lindex $problems 0]
} -result 1

test extract-missing "a missing GDS stops" -body {
    load_gds [file join $scratch none.gds] none
} -returnCodes error -match glob -result {*can't read*}

test extract-no-label "a ring without its label stops" -body {
    load ring_bare -silent
    okaweave::ring_ptap -w 10 -l 10
    select top cell
    erase labels
    select clear
    ring_problems ring_bare
} -returnCodes error -match glob -result {*no label B*}

cd $root
file delete -force $scratch
cleanupTests
