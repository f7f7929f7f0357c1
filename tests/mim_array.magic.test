# MIM array generator tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root prims sizes.tcl]
source [file join $root tests magic_helpers.tcl]

# draw in a scratch folder so nothing lands in the project
set scratch [file join [file normalize /tmp] okaweave_mim_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch
set cell_count 0

# centroid of one side of a pattern in unit pitches, row then column
proc side_centroid {pattern side} {
    set row_sum 0.0
    set column_sum 0.0
    set count 0
    foreach line $pattern row [lsearch -all $pattern *] {
        foreach unit $line column [lsearch -all $line *] {
            if {$unit eq $side} {
                set row_sum [expr {$row_sum + $row}]
                set column_sum [expr {$column_sum + $column}]
                incr count
            }
        }
    }
    return [list $count [expr {$row_sum / $count}] [expr {$column_sum / $count}]]
}

# a cell that was never drawn in, for comparison
load scratch_empty -silent
set empty_box [dict get [scratch_state] box]

# option checks, each just past its limit
puts "mim_array: option checks"
foreach {case arguments expected} {
    w_below_kit     {-w 1.99}            {*-w 1.99 um is below the kit minimum 2*}
    l_below_kit     {-l 1.99}            {*-l 1.99 um is below the kit minimum 2*}
    w_above_kit     {-w 30.01}           {*-w 30.01 um is above the kit maximum 30*}
    l_above_kit     {-l 30.01}           {*-l 30.01 um is above the kit maximum 30*}
    w_off_grid      {-w 5.002}           {*-w 5.002 um is off the 0.005 um grid*}
    w_off_kit_grid  {-w 5.005}           {*-w 5.005 um would be drawn as 5.01 um, because the kit centres each device on its origin (use 5.00 or 5.01 um)*}
    l_off_kit_grid  {-l 2.015}           {*-l 2.015 um would be drawn as 2.02 um, because the kit centres each device on its origin (use 2.01 or 2.02 um)*}
    w_garbled       {-w abc}             {*-w must be a length in um, got 'abc'*}
    w_empty         {-w {}}              {*-w must be a length in um, got ''*}
    l_negative      {-l -5}              {*-l must be a length in um, got '-5'*}
    fingers_zero    {-fingers 0}         {*-fingers must be a whole number of at least 1, got '0'*}
    fingers_garbled {-fingers 2.5}       {*-fingers must be a whole number of at least 1, got '2.5'*}
    rows_zero       {-rows 0}            {*-rows must be a whole number of at least 1, got '0'*}
    rows_garbled    {-rows two}          {*-rows must be a whole number of at least 1, got 'two'*}
    ratio_negative  {-ratio -1}          {*-ratio must be a whole number of units of B*got '-1'*}
    ratio_garbled   {-ratio 1.5}         {*-ratio must be a whole number of units of B*got '1.5'*}
    ratio_all       {-ratio 4}           {*-ratio 4 must leave A at least one of the 4 active units*}
    ratio_all_rows  {-rows 3 -ratio 6}   {*-ratio 6 must leave A at least one of the 6 active units*}
    value_missing   {-w 5 -l}            {*missing value for -l*}
    value_skipped   {-rows -w 5}         {*missing value for -rows*}
    option_unknown  {-ring 1}            {*unknown option -ring*}
    kit_unknown     {-kit nokit}         {*kit nokit is not supported*}
} {
    test mim_array-$case "mim_array $arguments stops before drawing" -body {
        set before [glob -nocomplain *]
        lassign [draw mim_array {*}$arguments] status message
        set state [scratch_state]
        list $status [string match "mim_array: *" $message] [string match $expected $message] \
            [expr {[dict get $state box] eq $::empty_box}] [dict get $state children] \
            [expr {[dict get $state files] eq [lsort $before]}] $message
    } -match glob -result [list error 1 1 1 {} 1 *]
}

test mim_array-kit-not-loaded "mim_array stops without the kit's generators" -body {
    rename ::sky130::sky130_fd_pr__cap_mim_m3_1_defaults ::okaweave_saved_mim_defaults
    lassign [draw mim_array] status message
    rename ::okaweave_saved_mim_defaults ::sky130::sky130_fd_pr__cap_mim_m3_1_defaults
    list $status [string match {*device generators are not loaded*} $message] \
        [expr {[dict get [scratch_state] box] eq $empty_box}]
} -result {error 1 1}

# The smallest unit, with and without a ratio, the largest unit and the
# largest ratio draw clean in Magic's full rules.
puts "mim_array: limits drawn"
foreach {case arguments units} {
    unit_smallest       {-w 2 -l 2}                              16
    unit_smallest_ratio {-w 2 -l 2 -fingers 3 -rows 2 -ratio 3}  20
    unit_oblong         {-w 2.01 -l 29.99 -fingers 1 -rows 1}    9
    unit_largest        {-w 30 -l 30 -fingers 1 -rows 1}         9
    ratio_largest       {-w 2 -l 2 -ratio 3}                     16
    single_row          {-w 2 -l 2 -fingers 4 -rows 1 -ratio 2}  18
    single_column       {-w 2 -l 2 -fingers 1 -rows 4 -ratio 2}  18
} {
    test mim_array-$case "mim_array $arguments draws clean" -body {
        lassign [draw mim_array {*}$arguments] status layout
        list $status [llength [dict get $layout devices]] [drc_errors]
    } -result [list ok $units 0]
}

# B's units share the array centre with A's wherever the counts allow,
# and otherwise the unpaired unit of B sits next to the centre.
puts "mim_array: placement of B"
test pattern-centroid "B's count and centroid from 1 to 7 rows and fingers at every ratio" -body {
    set off {}
    for {set rows 1} {$rows <= 7} {incr rows} {
        for {set fingers 1} {$fingers <= 7} {incr fingers} {
            set total [expr {$rows * $fingers}]
            set centre_row [expr {($rows - 1) / 2.0}]
            set centre_column [expr {($fingers - 1) / 2.0}]
            for {set ratio 1} {$ratio < $total} {incr ratio} {
                set pattern [okaweave::draw::mim_pattern $rows $fingers $ratio]
                lassign [side_centroid $pattern B] count_b row_b column_b
                lassign [side_centroid $pattern A] count_a row_a column_a
                set offset [expr {hypot($row_b - $centre_row, $column_b - $centre_column)}]
                if {$ratio % 2 == 0 || $total % 2 == 1} {
                    set allowed 1e-9
                } else {
                    # one unit off centre by at most the half diagonal
                    set allowed [expr {(hypot(0.5, 0.5) + 1e-9) / $ratio}]
                }
                if {$count_b != $ratio || $count_a != $total - $ratio || $offset > $allowed
                    || [llength $pattern] != $rows || [llength [lindex $pattern 0]] != $fingers} {
                    lappend off [list $rows $fingers $ratio $pattern]
                }
            }
        }
    }
    set off
} -result {}

foreach {rows fingers ratio expected} {
    2 2 2  {{A B} {B A}}
    3 3 1  {{A A A} {A B A} {A A A}}
    4 4 4  {{A A B A} {A A B A} {A B A A} {A B A A}}
    6 6 12 {{A B A A B A} {A B A A B A} {A B A A B A} {A B A A B A} {A B A A B A} {A B A A B A}}
    2 4 1  {{A B A A} {A A A A}}
    4 2 1  {{A A} {B A} {A A} {A A}}
    2 2 1  {{B A} {A A}}
} {
    test pattern-$rows-$fingers-$ratio "$ratio of $rows by $fingers units" -body {
        okaweave::draw::mim_pattern $rows $fingers $ratio
    } -result $expected
}

# netlist writer against the drawn dict, for every size
foreach {cell call} [dict filter $okaweave::sizes key mim_array_*] {
    set options [lrange $call 1 end]
    set rows [dict get $options -rows]
    set fingers [dict get $options -fingers]
    set ratio [expr {[dict exists $options -ratio] ? [dict get $options -ratio] : 0}]
    set active [expr {$rows * $fingers}]
    set dummies [expr {($rows + 2) * ($fingers + 2) - $active}]
    if {$ratio == 0} {
        set ports {TOP BOT B}
        set tops [list TOP $active]
    } else {
        set ports {TOPA TOPB BOT B}
        set tops [list TOPA [expr {$active - $ratio}] TOPB $ratio]
    }
    puts "mim_array: $cell"

    test netlist-$cell "$cell netlist holds the drawn units, top plate first" -body {
        lassign [draw mim_array {*}$options] status layout
        dict set layout cell $cell
        set lines [split [okaweave::mim_array_spice $layout] \n]
        set instances [lsearch -all -inline -regexp $lines {^X}]
        set written [lmap line $instances {
            regexp {^X\S+ (\S+) (\S+) (\S+) W=(\S+) L=(\S+)$} $line -> top bottom model w l
            list $top $bottom $model $w $l
        }]
        set drawn [lmap device [dict get $layout devices] {
            lmap key {top bottom model w l} {dict get $device $key}
        }]
        set counts [dict create]
        foreach device [dict get $layout devices] {
            if {[dict get $device role] eq "active"} {
                dict incr counts [dict get $device top]
            }
        }
        set dummy_nets [lsort -unique [lmap device [dict get $layout devices] {
            if {[dict get $device role] ne "dummy"} continue
            list [dict get $device top] [dict get $device bottom]
        }]]
        list $status [lsearch -inline $lines .subckt*] [expr {$written eq $drawn}] \
            [llength [lsearch -all -regexp $lines {^XD}]] [dict get $counts] $dummy_nets \
            [lsort -unique [lmap device $drawn {lrange $device 1 4}]]
    } -result [list ok ".subckt $cell [join $ports]" 1 $dummies $tops {{BOT BOT}} \
        [list [list BOT sky130_fd_pr__cap_mim_m3_1 [dict get $options -w] [dict get $options -l]]]]

    # plate area by hand: active units times W times L
    test area-$cell "$cell device area is the active units' W L" -body {
        lassign [draw mim_array {*}$options] status layout
        expr {abs([dict get $layout device_area_um2] - $active * [dict get $options -w] * [dict get $options -l]) < 1e-9}
    } -result 1
}

cd $root
file delete -force $scratch
cleanupTests
