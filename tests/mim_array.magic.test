# MIM array generator tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root prims sizes.tcl]
source [file join $root tests magic_helpers.tcl]
source [file join $root prims benches device_size.tcl]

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

# Ports and capacitors of a flat netlist's subcircuit, each capacitor as
# top net, bottom net, W and L, sorted. Dummies read BOT BOT.
proc netlist_capacitors {netlist cell} {
    if {![file readable $netlist]} {
        error "netlist_capacitors: can't read $netlist"
    }
    set channel [open $netlist]
    set lines [split [regsub -all {\n\+} [read $channel] " "] \n]
    close $channel
    set header [lsearch -inline -regexp $lines "^\\.subckt $cell "]
    if {$header eq ""} {
        error "netlist_capacitors: no subcircuit $cell in $netlist"
    }
    set capacitors {}
    foreach line $lines {
        if {![string match -nocase x* $line]} {
            continue
        }
        if {![regexp -nocase {^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> top bottom]} {
            error "netlist_capacitors: '$line' in $netlist is no MIM capacitor"
        }
        lassign [device_size $line $netlist] model w l
        lappend capacitors [list $top $bottom $w $l]
    }
    return [list [lrange $header 2 end] [lsort $capacitors]]
}

# ports and capacitors that Magic extracts from the loaded cell
proc extracted_capacitors {} {
    return [netlist_capacitors [extracted_netlist] [cellname list window]]
}

# ports and capacitors of the subcircuit that mim_array_spice writes
proc written_capacitors {layout} {
    set netlist [file join $::scratch [dict get $layout cell]_written.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [okaweave::mim_array_spice $layout]
    close $channel
    return [netlist_capacitors $netlist [dict get $layout cell]]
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
    option_unknown  {-width 5}           {*unknown option -width*}
    kit_unknown     {-kit nokit}         {*kit nokit is not supported*}
    kit_unknown_bare {-dummies 0 -kit nokit} {*kit nokit is not supported*}
    dummies_above   {-dummies 2}         {*-dummies must be 1 for a ring of dummy units or 0 for none, got '2'*}
    dummies_negative {-dummies -1}       {*-dummies must be 1 for a ring of dummy units or 0 for none, got '-1'*}
    dummies_fraction {-dummies 0.5}      {*-dummies must be 1 for a ring of dummy units or 0 for none, got '0.5'*}
    dummies_garbled {-dummies abc}       {*-dummies must be 1 for a ring of dummy units or 0 for none, got 'abc'*}
    dummies_empty   {-dummies {}}        {*-dummies must be 1 for a ring of dummy units or 0 for none, got ''*}
    dummies_missing {-w 5 -dummies}      {*missing value for -dummies*}
    w_below_kit_bare {-w 1.99 -dummies 0} {*-w 1.99 um is below the kit minimum 2*}
    w_above_kit_bare {-w 30.01 -dummies 0} {*-w 30.01 um is above the kit maximum 30*}
    rows_zero_bare  {-rows 0 -dummies 0} {*-rows must be a whole number of at least 1, got '0'*}
    ratio_all_bare  {-ratio 4 -dummies 0} {*-ratio 4 must leave A at least one of the 4 active units*}
    ring_above      {-ring 2}            {*-ring must be 1 for a substrate guard ring or 0 for none, got '2'*}
    ring_negative   {-ring -1}           {*-ring must be 1 for a substrate guard ring or 0 for none, got '-1'*}
    ring_garbled    {-ring abc}          {*-ring must be 1 for a substrate guard ring or 0 for none, got 'abc'*}
    ring_empty      {-ring {}}           {*-ring must be 1 for a substrate guard ring or 0 for none, got ''*}
    ring_missing    {-w 5 -ring}         {*missing value for -ring*}
    ring_bare_above {-dummies 0 -ring 2} {*-ring must be 1 for a substrate guard ring or 0 for none, got '2'*}
    kit_unknown_ringless {-ring 0 -kit nokit} {*kit nokit is not supported*}
    w_below_kit_ringless {-w 1.99 -ring 0} {*-w 1.99 um is below the kit minimum 2*}
    ratio_all_ringless {-ratio 4 -dummies 0 -ring 0} {*-ratio 4 must leave A at least one of the 4 active units*}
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
    bare_smallest       {-w 2 -l 2 -dummies 0}                   4
    bare_smallest_ratio {-w 2 -l 2 -fingers 3 -rows 2 -ratio 3 -dummies 0}  6
    bare_single         {-w 2 -l 2 -fingers 1 -rows 1 -dummies 0}  1
    bare_oblong         {-w 2.01 -l 29.99 -fingers 1 -rows 1 -dummies 0}  1
    bare_largest        {-w 30 -l 30 -fingers 1 -rows 1 -dummies 0}  1
    bare_single_row     {-w 2 -l 2 -fingers 4 -rows 1 -ratio 2 -dummies 0}  4
    bare_single_column  {-w 2 -l 2 -fingers 1 -rows 4 -ratio 2 -dummies 0}  4
    ringed_explicit     {-w 2 -l 2 -dummies 1}                   16
    guarded_explicit    {-w 2 -l 2 -ring 1}                      16
    ringless_smallest   {-w 2 -l 2 -ring 0}                      16
    ringless_smallest_ratio {-w 2 -l 2 -fingers 3 -rows 2 -ratio 3 -ring 0}  20
    ringless_largest    {-w 30 -l 30 -fingers 1 -rows 1 -ring 0}  9
    ringless_bare_smallest {-w 2 -l 2 -dummies 0 -ring 0}         4
    ringless_bare_ratio {-w 2 -l 2 -fingers 3 -rows 2 -ratio 3 -dummies 0 -ring 0}  6
    ringless_bare_largest {-w 30 -l 30 -fingers 1 -rows 1 -dummies 0 -ring 0}  1
} {
    test mim_array-$case "mim_array $arguments draws clean" -body {
        lassign [draw mim_array {*}$arguments] status layout
        list $status [llength [dict get $layout devices]] [drc_errors]
    } -result [list ok $units 0]
}

# layers of the loaded cell, from the given ones, that hold any paint
# An empty selection still has a bounding box (0 0 1 1), so the check
# asks what paint the selection holds.
proc painted_layers {layers} {
    select top cell
    set bounds [box values]
    set painted {}
    foreach layer $layers {
        box values {*}$bounds
        select clear
        select area $layer
        if {[llength [lindex [what -list] 0]] > 0} {
            lappend painted $layer
        }
    }
    select clear
    return $painted
}

# Without its guard ring an array has no substrate tap, no local
# interconnect, no metal1 and no B. The ringed array is the control that
# shows the check sees a tap where there is one.
puts "mim_array: substrate ring left out"
foreach {case arguments painted ports} {
    ringed           {-w 2 -l 2}                              {ptap psd locali metal1} {TOP BOT B}
    ringed_bare      {-w 2 -l 2 -dummies 0}                   {ptap psd locali metal1} {TOP BOT B}
    ringless         {-w 2 -l 2 -ring 0}                      {} {TOP BOT}
    ringless_bare    {-w 2 -l 2 -dummies 0 -ring 0}           {} {TOP BOT}
    ringless_ratio   {-w 2 -l 2 -fingers 3 -rows 2 -ratio 3 -ring 0}  {} {TOPA TOPB BOT}
    ringless_largest {-w 30 -l 30 -fingers 1 -rows 1 -dummies 0 -ring 0}  {} {TOP BOT}
} {
    test substrate-$case "mim_array $arguments has the taps and ports of its ring" -body {
        lassign [draw mim_array {*}$arguments] status layout
        list $status [painted_layers {ptap psd locali metal1}] [dict get $layout ports] \
            [expr {[dict exists $layout ring] ? "ring" : "none"}] \
            [lindex [extracted_capacitors] 0]
    } -result [list ok $painted $ports [expr {"B" in $ports ? "ring" : "none"}] $ports]
}

# Magic's extraction of a drawn array holds the active units, each on its
# own top plate net, the dummies with both plates on BOT, and the
# devices and ports of the subcircuit that mim_array_spice writes.
puts "mim_array: extraction against the subcircuit"
foreach {case arguments active dummies} {
    bare_default {-dummies 0}                                 4 0
    bare_single  {-w 10 -l 10 -fingers 1 -rows 1 -dummies 0}  1 0
    bare_ratio   {-w 2 -l 2 -fingers 3 -rows 2 -ratio 3 -dummies 0}  6 0
    bare_rows    {-w 2 -l 2 -fingers 2 -rows 3 -ratio 2 -dummies 0}  6 0
    ringed       {-w 2 -l 2 -fingers 3 -rows 2 -ratio 3}      6 14
    ringless     {-w 2 -l 2 -ring 0}                          4 12
    ringless_ratio {-w 2 -l 2 -fingers 3 -rows 2 -ratio 3 -ring 0}  6 14
    ringless_bare  {-w 10 -l 10 -fingers 1 -rows 1 -dummies 0 -ring 0}  1 0
    ringless_bare_ratio {-w 2 -l 2 -fingers 3 -rows 2 -ratio 3 -dummies 0 -ring 0}  6 0
} {
    set ports [expr {[string match *-ratio* $arguments] ? {TOPA TOPB BOT} : {TOP BOT}}]
    if {![string match {*-ring 0*} $arguments]} {
        lappend ports B
    }
    test extract-$case "mim_array $arguments extracts $active active units and $dummies dummies" -body {
        lassign [draw mim_array {*}$arguments] status layout
        lassign [extracted_capacitors] ports extracted
        set tied [lsearch -all -inline -regexp $extracted {^BOT BOT }]
        set tops [lsort -unique [lmap capacitor $extracted {lindex $capacitor 0}]]
        list $status $ports [expr {[llength $extracted] - [llength $tied]}] [llength $tied] \
            [expr {[list $ports $extracted] eq [written_capacitors $layout]}] \
            [expr {$ports eq [dict get $layout ports]}] $tops
    } -result [list ok $ports \
        $active $dummies 1 1 \
        [lsort [concat [expr {[string match *-ratio* $arguments] ? {TOPA TOPB} : {TOP}}] \
            [expr {$dummies > 0 ? {BOT} : {}}]]]]
}

# each built array, extracted by Magic, against its written subcircuit
foreach {cell call} [dict filter $okaweave::sizes key mim_array_*] {
    test extract-$cell "$cell extracts the devices and ports of its subcircuit" -body {
        puts "mim_array: extract $cell"
        load_gds [file join $root build gds $cell.gds] $cell
        set extracted [extracted_capacitors]
        set written [netlist_capacitors [file join $root build spice $cell.spice] $cell]
        expr {$extracted eq $written ? "same" : "extracted $extracted, written $written"}
    } -result same
}

# the comparison itself
test extract-missing "a missing netlist stops" -body {
    netlist_capacitors [file join $scratch none.spice] mim_array_small
} -returnCodes error -match glob -result {*can't read*none.spice*}
test extract-other-cell "a netlist without the cell's subcircuit stops" -body {
    netlist_capacitors [file join $root tests cases mim_garbled.spice] mim_array_medium
} -returnCodes error -match glob -result {*no subcircuit mim_array_medium in*}
test extract-garbled "a netlist cut short inside a capacitor line stops" -body {
    netlist_capacitors [file join $root tests cases mim_garbled.spice] mim_array_small
} -returnCodes error -match glob -result {*'XC2 TOP'*is no MIM capacitor*}
test extract-unit-short "one unit fewer in the written subcircuit differs" -body {
    lassign [draw mim_array -w 2 -l 2 -fingers 1 -rows 2 -dummies 0] status layout
    set whole [written_capacitors $layout]
    dict set layout devices [lrange [dict get $layout devices] 1 end]
    set short [written_capacitors $layout]
    list [llength [lindex $whole 1]] [llength [lindex $short 1]] [expr {$whole eq $short}]
} -result {2 1 0}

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
    set ring [expr {[dict exists $options -dummies] ? [dict get $options -dummies] : 1}]
    set dummies [expr {$ring ? ($rows + 2) * ($fingers + 2) - $active : 0}]
    set tied_nets [expr {$ring ? {{BOT BOT}} : {}}]
    set guard [expr {[dict exists $options -ring] ? [dict get $options -ring] : 1}]
    if {$ratio == 0} {
        set ports {TOP BOT}
        set tops [list TOP $active]
    } else {
        set ports {TOPA TOPB BOT}
        set tops [list TOPA [expr {$active - $ratio}] TOPB $ratio]
    }
    if {$guard} {
        lappend ports B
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
    } -result [list ok ".subckt $cell [join $ports]" 1 $dummies $tops $tied_nets \
        [list [list BOT sky130_fd_pr__cap_mim_m3_1 [dict get $options -w] [dict get $options -l]]]]

    # plate area by hand: active units times W times L
    test area-$cell "$cell device area is the active units' W L" -body {
        lassign [draw mim_array {*}$options] status layout
        expr {abs([dict get $layout device_area_um2] - $active * [dict get $options -w] * [dict get $options -l]) < 1e-9}
    } -result 1
}

# the measuring proc on a layer that is there and one that isn't
puts "mim_array: layer_box"
test layer_box-found "layer_box gives the box of the metal1 drawn inside the window" -body {
    load layer_box_case -silent
    box values 0 0 0 0
    okaweave::draw::rect metal1 1.0 2.0 3.0 5.0
    okaweave::draw::layer_box metal1 -10 -10 10 10
} -result {1.0 2.0 3.0 5.0}
test layer_box-missing "layer_box on metal4 where only metal1 is drawn fails" -body {
    load layer_box_case -silent
    okaweave::draw::layer_box metal4 -10 -10 10 10
} -returnCodes error -result {layer_box: no metal4 in (-10, -10) to (10, 10)}
test layer_box-outside "layer_box on metal1 in a window that misses it fails" -body {
    load layer_box_case -silent
    okaweave::draw::layer_box metal1 20 20 30 30
} -returnCodes error -result {layer_box: no metal1 in (20, 20) to (30, 30)}

cd $root
file delete -force $scratch
cleanupTests
