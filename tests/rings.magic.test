# Ring generator tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root prims sizes.tcl]
source [file join $root tests magic_helpers.tcl]

# draw in a scratch folder so nothing lands in the project
set scratch [file join [file normalize /tmp] okaweave_rings_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch
set cell_count 0

# Magic's names for what it finds under a 10 nm box at a point
proc types_at {x y} {
    box values [expr {$x - 0.005}]um [expr {$y - 0.005}]um [expr {$x + 0.005}]um [expr {$y + 0.005}]um
    select area
    set types [lindex [what -list] 0]
    select clear
    return $types
}

# whether any of the wanted types is among those found
proc any_of {wanted types} {
    foreach type $wanted {
        if {$type in $types} {
            return 1
        }
    }
    return 0
}

# Probe a ring on its metal centre line: tap and metal1 at each corner
# square with no contact there, tap and metal1 at the middle of each side,
# and none of the ring's layers in the middle of the inner box. Returns
# the points that fail.
proc ring_misses {kind ring inner} {
    set tap [dict get {ptap {psubdiff psubdiffcont} nwell {nsubdiff nsubdiffcont}} $kind]
    set metal {metal1 viali}
    set contacts {psubdiffcont nsubdiffcont viali}
    lassign [dict get $ring centre] left bottom right top
    lassign $inner x1 y1 x2 y2
    set middle_x [expr {($x1 + $x2) / 2.0}]
    set middle_y [expr {($y1 + $y2) / 2.0}]
    set misses {}
    foreach {place x y} [list \
        corner $left $bottom corner $right $bottom corner $left $top corner $right $top \
        side $middle_x $bottom side $middle_x $top side $left $middle_y side $right $middle_y] {
        set types [types_at $x $y]
        if {![any_of $tap $types] || ![any_of $metal $types] || ($kind eq "nwell" && "nwell" ni $types)
            || ($place eq "corner" && [any_of $contacts $types])} {
            lappend misses "$place ($x, $y): $types"
        }
    }
    set types [types_at $middle_x $middle_y]
    if {$types ne ""} {
        lappend misses "hole ($middle_x, $middle_y): $types"
    }
    return $misses
}

# a cell that was never drawn in, for comparison
load scratch_empty -silent
set empty_box [dict get [scratch_state] box]

foreach {generator kind hole} {ring_ptap ptap 0.63 ring_nwell nwell 1.27} {
    puts "rings: $generator option checks"
    set below [format %.3f [expr {$hole - 0.005}]]
    foreach {case arguments expected} [list \
        w_below_hole    [list -w $below]  "*-w $below um is below the minimum hole of $hole um*" \
        l_below_hole    [list -l $below]  "*-l $below um is below the minimum hole of $hole um*" \
        fingers_zero    {-fingers 0}      {*-fingers must be a whole number of contact rows from 1 to 4, got '0'*} \
        fingers_above   {-fingers 5}      {*-fingers must be a whole number of contact rows from 1 to 4, got '5'*} \
        fingers_garbled {-fingers 1.5}    {*-fingers must be a whole number*got '1.5'*} \
        fingers_empty   {-fingers {}}     {*-fingers must be a whole number*got ''*} \
        w_garbled       {-w abc}          {*-w must be a length in um, got 'abc'*} \
        w_empty         {-w {}}           {*-w must be a length in um, got ''*} \
        l_garbled       {-l 1O}           {*-l must be a length in um, got '1O'*} \
        w_negative      {-w -10}          {*-w must be a length in um, got '-10'*} \
        w_off_grid      {-w 10.002}       {*-w 10.002 um is off the 0.005 um grid*} \
        value_missing   {-l 10 -w}        {*missing value for -w*} \
        value_skipped   {-w -l 10}        {*missing value for -w*} \
        option_unknown  {-width 10}       {*unknown option -width*} \
        kit_unknown     {-kit nokit}      {*-kit nokit is not supported*} \
        ratio_two       {-ratio 2}        {*-ratio 2 is not accepted, a ring has no ratio*} \
        ratio_garbled   {-ratio abc}      {*-ratio abc is not accepted*} \
    ] {
        test $generator-$case "$generator $arguments stops before drawing" -body {
            set before [glob -nocomplain *]
            lassign [draw $generator {*}$arguments] status message
            set state [scratch_state]
            list $status [string match "$generator: *" $message] [string match $expected $message] \
                [expr {[dict get $state box] eq $::empty_box}] [dict get $state children] \
                [expr {[dict get $state files] eq [lsort $before]}] $message
        } -match glob -result [list error 1 1 1 {} 1 *]
    }

    test $generator-kit-not-loaded "$generator stops without the kit's generators" -body {
        rename ::sky130::guard_ring ::okaweave_saved_guard_ring
        lassign [draw $generator] status message
        rename ::okaweave_saved_guard_ring ::sky130::guard_ring
        list $status [string match {*device generators are not loaded*} $message] \
            [expr {[dict get [scratch_state] box] eq $empty_box}]
    } -result {error 1 1}

    test $generator-ratio-one "$generator accepts -ratio 1" -body {
        lindex [draw $generator -ratio 1] 0
    } -result ok

    puts "rings: $generator at the minimum hole and the row bound"
    foreach rows {1 4} {
        set arguments [list -w $hole -l $hole -fingers $rows]
        test $generator-hole-$rows "$generator $arguments draws clean and closed" -body {
            lassign [draw $generator {*}$arguments] status layout
            list $status [drc_errors] [ring_misses $kind [dict get $layout ring] [list 0 0 $hole $hole]]
        } -result {ok 0 {}}
    }
}

# the helper alone, as a generator would call it around its own drawing
puts "rings: ring helper"
foreach {case arguments message} {
    kind_unknown {pwell 0 0 10 10 1} {ring: kind pwell is not known*}
    rows_zero    {ptap 0 0 10 10 0}  {ring: rows must be a whole number of at least 1, got '0'*}
    box_small    {nwell 0 0 1.265 10 1} {ring: inner box 1.265 x 10.000 um is below the nwell minimum hole of 1.27 um*}
} {
    test ring-$case "ring $arguments stops before drawing" -body {
        incr cell_count
        load scratch_$cell_count -silent
        set status [catch {okaweave::draw::ring {*}$arguments} result]
        list $status [string match $message $result] [expr {[dict get [scratch_state] box] eq $empty_box}] $result
    } -match glob -result {1 1 1 *}
}

foreach {kind inner rows outer centre} {
    ptap  {3.5 -2 13.5 8} 2 {2.73 -2.77 14.27 8.77} {3.115 -2.385 13.885 8.385}
    nwell {-4 1 6 3.5}    1 {-4.84 0.16 6.84 4.34}  {-4.42 0.58 6.42 3.92}
} {
    test ring-$kind-offset "$kind ring around $inner with $rows rows is clean and closed where it says" -body {
        incr cell_count
        load scratch_$cell_count -silent
        set ring [okaweave::draw::ring $kind {*}$inner $rows]
        list [dict get $ring outer] [dict get $ring centre] [drc_errors] [ring_misses $kind $ring $inner]
    } -result [list [lmap value $outer {format %.3f $value}] [lmap value $centre {format %.3f $value}] 0 {}]
}

# every ring of the size table: clean, closed, and an empty subcircuit
foreach {cell call} [dict filter $okaweave::sizes key ring_*] {
    set generator [lindex $call 0]
    set options [lrange $call 1 end]
    set kind [string range $generator 5 end]
    puts "rings: $cell"

    test drawn-$cell "$cell draws clean and closed" -body {
        lassign [draw $generator {*}$options] status layout
        list $status [drc_errors] [ring_misses $kind [dict get $layout ring] \
            [list 0 0 [dict get $options -w] [dict get $options -l]]]
    } -result {ok 0 {}}

    test netlist-$cell "$cell netlist is an empty subcircuit on B" -body {
        lassign [draw $generator {*}$options] status layout
        dict set layout cell $cell
        set lines [split [string trim [okaweave::${generator}_spice $layout]] \n]
        list $status [lsearch -all -inline -not $lines {\**}] \
            [dict get $layout devices] [dict get $layout device_area_um2]
    } -result [list ok [list ".subckt $cell B" ".ends $cell"] {} 0.0]
}

cd $root
file delete -force $scratch
cleanupTests
