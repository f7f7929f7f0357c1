# PNP array generator tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root prims sizes.tcl]
source [file join $root tests magic_helpers.tcl]

# draw in a scratch folder so nothing lands in the project
set scratch [file join [file normalize /tmp] okaweave_pnp_array_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch
set cell_count 0

# a cell that was never drawn in, for comparison
load scratch_empty -silent
set empty_box [dict get [scratch_state] box]

# Devices that Magic extracts from a flattened copy of the edit cell, as
# column, row, collector, base and emitter. The kit cell's base region
# starts 0.765 um in from its corner. The copy is flattened so that no
# extraction file is written next to the kit's cells.
proc extracted_devices {pitch} {
    set cell [cellname list window]
    flatten ${cell}_flat
    load ${cell}_flat -silent
    extract do local
    extract no all
    extract all
    set channel [open ${cell}_flat.ext]
    set text [read $channel]
    close $channel
    load $cell -silent
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+ "None" "(\w+)" 0 0 "(\w+)" 0 \S+ "(\w+)"} \
                $line -> model x y base emitter collector]} {
            continue
        }
        set column [expr {round(($x * 0.005 - 0.765) / $pitch)}]
        set row [expr {round(($y * 0.005 - 0.765) / $pitch)}]
        lappend found [list $column $row $collector $base $emitter]
    }
    return [lsort $found]
}

# the same from the generator's dict
proc drawn_devices {layout} {
    return [lsort [lmap device [dict get $layout devices] {
        lmap key {column row c b e} {dict get $device $key}
    }]]
}

# option checks just past each limit
foreach {case arguments expected} {
    mixed_small_large {-w 0.68 -l 3.40}  {*-w 0.68 -l 3.40 is not a kit pnp_05v5*}
    mixed_large_small {-w 3.40 -l 0.68}  {*-w 3.40 -l 0.68 is not a kit pnp_05v5*}
    w_above_small     {-w 0.69 -l 0.69}  {*-w 0.69 -l 0.69 is not a kit pnp_05v5*}
    w_below_small     {-w 0.675 -l 0.675} {*-w 0.675 um is below the kit's smaller pnp_05v5 of 0.68 um*}
    w_below_large     {-w 3.395 -l 3.395} {*is not a kit pnp_05v5*}
    w_above_large     {-w 3.405 -l 3.405} {*is not a kit pnp_05v5*}
    l_above_small     {-l 0.685}          {*-w 0.68 -l 0.685 is not a kit pnp_05v5*}
    w_garbled         {-w abc}            {*-w must be a length in um, got 'abc'*}
    w_empty           {-w {}}             {*-w must be a length in um, got ''*}
    w_negative        {-w -0.68}          {*-w must be a length*}
    w_off_grid        {-w 0.682 -l 0.682} {*-w 0.682 um is off the 0.005 um grid*}
    ratio_zero        {-ratio 0}          {*-ratio must be a whole number from 1 to 8*got '0'*}
    ratio_above       {-ratio 9}          {*-ratio must be a whole number from 1 to 8*got '9'*}
    ratio_garbled     {-ratio x}          {*-ratio must be a whole number*got 'x'*}
    ratio_fraction    {-ratio 2.5}        {*-ratio must be a whole number*}
    dummies_above     {-dummies 2}        {*-dummies must be 0 or 1*got '2'*}
    dummies_negative  {-dummies -1}       {*-dummies must be 0 or 1*}
    dummies_garbled   {-dummies yes}      {*-dummies must be 0 or 1*got 'yes'*}
    fingers_two       {-fingers 2}        {*-fingers 2 is not accepted*only 1*}
    fingers_zero      {-fingers 0}        {*-fingers 0 is not accepted*}
    value_missing     {-ratio 8 -w}       {*missing value for -w*}
    value_skipped     {-w -l 0.68}        {*missing value for -w*}
    option_unknown    {-width 0.68}       {*unknown option -width*}
    kit_unknown       {-kit nokit}        {*-kit nokit is not supported*}
} {
    test pnp_array-$case "pnp_array $arguments stops" -body {
        set result [draw pnp_array {*}$arguments]
        list [lindex $result 0] [string match $expected [lindex $result 1]] [lindex $result 1]
    } -match glob -result [list error 1 *]
}

test pnp_array-writes-nothing "pnp_array stops before drawing or saving" -body {
    set before [glob -nocomplain *]
    set result [draw pnp_array -ratio 9]
    set state [scratch_state]
    list [lindex $result 0] [dict get $state box] [dict get $state children] \
        [expr {[lsort [dict get $state files]] eq [lsort $before]}]
} -result [list error $empty_box {} 1]

test pnp_array-kit-not-loaded "pnp_array stops without the kit's generators" -body {
    rename ::sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68_draw ::okaweave_saved_draw
    set result [draw pnp_array]
    rename ::okaweave_saved_draw ::sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68_draw
    list [lindex $result 0] [string match {*device generators are not loaded*} [lindex $result 1]]
} -result {error 1}

# Both kit sizes, with and without the dummy ring, draw clean in Magic's
# full rules, and 3.4 names the same device as 3.40.
foreach {case arguments model count} {
    small        {-w 0.68 -l 0.68}            W0p68L0p68 9
    large        {-w 3.40 -l 3.40}            W3p40L3p40 9
    large_short  {-w 3.4 -l 3.40}             W3p40L3p40 9
    small_ring   {-w 0.68 -l 0.68 -dummies 1} W0p68L0p68 25
    large_ring   {-w 3.40 -l 3.40 -dummies 1} W3p40L3p40 25
    small_ratio1 {-ratio 1 -dummies 1}        W0p68L0p68 25
} {
    test pnp_array-clean-$case "pnp_array $arguments draws clean" -body {
        lassign [draw pnp_array {*}$arguments] status layout
        set models [lsort -unique [lmap device [dict get $layout devices] {dict get $device model}]]
        list $status [llength [dict get $layout devices]] $models [drc_errors]
    } -result [list ok $count sky130_fd_pr__pnp_05v5_$model 0]
}

# hand patterns, rows from the bottom
foreach {ratio dummies expected} {
    8 0 {{N N N} {N U N} {N N N}}
    1 0 {{D D D} {D U N} {D D D}}
    4 0 {{D N D} {N U N} {D N D}}
    3 0 {{D N D} {D U N} {N D D}}
    2 1 {{D D D D D} {D D D D D} {D N U N D} {D D D D D} {D D D D D}}
} {
    test pattern-$ratio-$dummies "pattern at 1:$ratio with -dummies $dummies" -body {
        okaweave::draw::pnp_pattern $ratio $dummies
    } -result $expected
}

# Placement at every ratio, with and without the dummy ring: the unit in
# the middle, the outer group's centroid on it except at 1 and 7, the
# drawn cells where the dict puts them, and Magic's extraction giving
# each position the emitter, base and collector of the dict.
foreach dummies {0 1} {
    for {set ratio 1} {$ratio <= 8} {incr ratio} {
        set offset [switch -- $ratio {1 {list 3.72 0} 7 {list -0.531 0} default {list 0 0}}]
        set middle [expr {1 + $dummies}]
        test placement-$ratio-$dummies "unit in the middle and the outer centroid at 1:$ratio, -dummies $dummies" -body {
            lassign [draw pnp_array -ratio $ratio -dummies $dummies] status layout
            set devices [dict get $layout devices]
            set units [lmap device $devices {
                if {[dict get $device role] ne "unit"} continue
                list [dict get $device column] [dict get $device row] [dict get $device e]
            }]
            set outer [lmap device $devices {
                if {[dict get $device role] ne "outer"} continue
                list [dict get $device x] [dict get $device y]
            }]
            set unit [lsearch -inline -index 0 [lmap device $devices {
                list [dict get $device role] [dict get $device x] [dict get $device y]
            }] unit]
            set centroid [list 0 0]
            foreach point $outer {
                lset centroid 0 [expr {[lindex $centroid 0] + [lindex $point 0] / [llength $outer]}]
                lset centroid 1 [expr {[lindex $centroid 1] + [lindex $point 1] / [llength $outer]}]
            }
            set shift [lmap axis {0 1} {
                format %.3f [expr {[lindex $centroid $axis] - [lindex $unit [expr {$axis + 1}]] + 0.0}]
            }]
            set dummy_count [llength [lsearch -all [lmap device $devices {dict get $device role}] dummy]]

            # instance centres against the dict
            select top cell
            set placed {}
            foreach instance [instance list children] {
                select cell $instance
                lassign [lmap value [select bbox] {expr {$value * 0.005}}] xlo ylo xhi yhi
                lappend placed [list [format %.3f [expr {($xlo + $xhi) / 2}]] [format %.3f [expr {($ylo + $yhi) / 2}]]]
            }
            select clear
            set listed [lmap device $devices {
                list [format %.3f [dict get $device x]] [format %.3f [dict get $device y]]
            }]
            list $status $units [llength $outer] $dummy_count \
                [lmap value $shift {expr {abs($value) < 0.0005 ? 0 : $value}}] \
                [expr {[lsort $placed] eq [lsort $listed]}] \
                [expr {[extracted_devices 3.72] eq [drawn_devices $layout]}]
        } -result [list ok [list [list $middle $middle EU]] $ratio [expr {8 - $ratio + 16 * $dummies}] \
            [lmap value $offset {expr {$value == 0 ? 0 : [format %.3f $value]}}] 1 1]
    }
}

# netlist writer against the drawn dict, for every size
foreach {cell call} [dict filter $okaweave::sizes key pnp_array_*] {
    set options [lrange $call 1 end]
    set ratio [dict get $options -ratio]
    set dummies [expr {[dict exists $options -dummies] ? [dict get $options -dummies] : 0}]
    set model [dict get {0.68 sky130_fd_pr__pnp_05v5_W0p68L0p68 3.40 sky130_fd_pr__pnp_05v5_W3p40L3p40} \
        [dict get $options -w]]

    test netlist-$cell "$cell netlist holds the drawn devices" -body {
        lassign [draw pnp_array {*}$options] status layout
        dict set layout cell $cell
        set lines [split [okaweave::pnp_array_spice $layout] \n]
        set instances [lsearch -all -inline -regexp $lines {^X}]
        set written [lmap line $instances {
            regexp {^X\S+ (\S+) (\S+) (\S+) (\S+)$} $line -> c b e model
            list $c $b $e $model
        }]
        set drawn [lmap device [dict get $layout devices] {
            lmap key {c b e model} {dict get $device $key}
        }]
        set emitters [lmap device [dict get $layout devices] {dict get $device e}]
        list $status [lsearch -inline $lines .subckt*] [lindex $lines end-1] [expr {$written eq $drawn}] \
            [lsort -unique [lmap device $written {lindex $device 3}]] \
            [llength [lsearch -all $emitters EU]] [llength [lsearch -all $emitters EN]] \
            [llength [lsearch -all $emitters B]]
    } -result [list ok ".subckt $cell EU EN B C" ".ends $cell" 1 $model 1 $ratio \
        [expr {8 - $ratio + 16 * $dummies}]]

    # emitter area by hand: 1 + N devices of W times L
    test area-$cell "$cell device area is (1 + N) W L" -body {
        lassign [draw pnp_array {*}$options] status layout
        expr {abs([dict get $layout device_area_um2] - (1 + $ratio) * [dict get $options -w] * [dict get $options -l]) < 1e-9}
    } -result 1
}

cd $root
file delete -force $scratch
cleanupTests
