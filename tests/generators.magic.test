# Pair generator tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root prims sizes.tcl]
source [file join $root tests magic_helpers.tcl]

# draw in a scratch folder so nothing lands in the project
set scratch [file join [file normalize /tmp] okaweave_generators_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch
set cell_count 0

# a cell that was never drawn in, for comparison
load scratch_empty -silent
set empty_box [dict get [scratch_state] box]

# option checks shared by both pairs
foreach generator {pair_interdigitated pair_centroid} {
    set fits [expr {$generator eq "pair_centroid" ? {-fingers 4 -ratio 4} : {-fingers 4 -ratio 2}}]
    foreach {case arguments expected} {
        w_below_kit    {-w 0.41}            {error {*-w 0.41 um is below the kit minimum 0.42 um*}}
        l_below_kit    {-l 0.145}           {error {*-l 0.145 um is below the kit minimum 0.15 um*}}
        l_below_rows   {-l 0.25}            {error {*-l 0.25 um is below 0.26 um*}}
        l_odd_below_rows {-l 0.255}         {error {*-l 0.255 um would be drawn as 0.26 um*}}
        w_above_taps   {-w 25.01}           {error {*-w 25.01 um is above 25 um*}}
        w_odd_above_taps {-w 25.005}        {error {*-w 25.005 um would be drawn as 25.01 um*}}
        w_garbled      {-w abc}             {error {*-w must be a length in um, got 'abc'*}}
        w_empty        {-w {}}              {error {*-w must be a length in um, got ''*}}
        w_negative     {-w -2}              {error {*-w must be a length*}}
        w_off_grid     {-w 2.002}           {error {*-w 2.002 um is off the 0.005 um grid*}}
        w_odd_step     {-w 2.005}           {error {*-w 2.005 um would be drawn as 2.01 um*(use 2.00 or 2.01 um)*}}
        l_odd_step     {-l 0.505}           {error {*-l 0.505 um would be drawn as 0.51 um*(use 0.50 or 0.51 um)*}}
        fingers_garbled {-fingers 2.5}      {error {*-fingers must be a whole number*}}
        ratio_zero     {-ratio 0}           {error {*-ratio must be a whole number*}}
        value_missing  {-l 0.5 -w}          {error {*missing value for -w*}}
        value_skipped  {-w -l 0.5}          {error {*missing value for -w*}}
        option_unknown {-width 2}           {error {*unknown option -width*}}
        kit_unknown    {-kit nokit}         {error {*kit nokit is not supported*}}
        fingers_odd    {-fingers 3 -ratio 6} {error {*-fingers 3 per row must be even*}}
        ring_above     {-ring 5}            {error {*-ring must be a whole number of contact rows from 0 (no ring) to 4, got '5'*}}
        ring_negative  {-ring -1}           {error {*-ring must be a whole number*}}
        ring_garbled   {-ring yes}          {error {*-ring must be a whole number*}}
    } {
        test $generator-$case "$generator $arguments stops" -body {
            set result [draw $generator {*}$fits {*}$arguments]
            list [lindex $result 0] [string match [lindex $expected 1] [lindex $result 1]] [lindex $result 1]
        } -match glob -result [list error 1 *]
    }

    # The smallest and largest sizes the generator allows draw clean in
    # Magic's full rules, which hold the latch-up distance too.
    foreach {case arguments} {w_at_kit {-w 0.42} l_at_rows {-l 0.26} w_at_taps {-w 25}} {
        test $generator-$case "$generator $arguments draws clean" -body {
            set result [draw $generator {*}$fits {*}$arguments]
            list [lindex $result 0] [llength [dict get [lindex $result 1] devices]] [drc_errors]
        } -result [list ok [expr {$generator eq "pair_centroid" ? 12 : 6}] 0]
    }

    # The guard ring is clean in Magic's full rules at both ends of its
    # row count and is the cell's outline.
    foreach rows {1 4} {
        test $generator-ring-$rows "$generator -ring $rows draws clean inside its ring" -body {
            set result [draw $generator {*}$fits -ring $rows]
            select top cell
            set outline [lmap value [select bbox] {format %.3f [expr {$value * 0.005}]}]
            select clear
            set layout [lindex $result 1]
            list [lindex $result 0] [drc_errors] [expr {[dict get $layout ring outer] eq $outline}]
        } -result {ok 0 1}
    }

    test $generator-writes-nothing "$generator stops before drawing or saving" -body {
        set before [glob -nocomplain *]
        set result [draw $generator -w 0.41]
        set state [scratch_state]
        list [lindex $result 0] [dict get $state box] [dict get $state children] \
            [expr {[lsort [dict get $state files]] eq [lsort $before]}]
    } -result [list error $empty_box {} 1]

    test $generator-kit-not-loaded "$generator stops without the kit's generators" -body {
        rename ::sky130::sky130_fd_pr__nfet_01v8_defaults ::okaweave_saved_defaults
        set result [draw $generator]
        rename ::okaweave_saved_defaults ::sky130::sky130_fd_pr__nfet_01v8_defaults
        list [lindex $result 0] [string match {*device generators are not loaded*} [lindex $result 1]]
    } -result {error 1}
}

# layout limits of each arrangement
foreach {generator arguments message} {
    pair_interdigitated {-fingers 4 -ratio 3} {*-ratio 3 fingers per side must be even*}
    pair_interdigitated {-fingers 8 -ratio 2} {*2 fingers per side don't fill whole rows of 8*}
    pair_centroid       {-fingers 2 -ratio 2} {*-fingers 2 per row must be a multiple of 4*}
    pair_centroid       {-fingers 4 -ratio 2} {*give 1 rows for each pair, and a centroid needs an even count*}
} {
    test $generator-layout-[join $arguments {}] "$generator $arguments stops" -body {
        set result [draw $generator {*}$arguments]
        list [lindex $result 0] [string match $message [lindex $result 1]] [lindex $result 1]
    } -match glob -result {error 1 *}
}

# row bounds, just past and at the edge cells' sizes
foreach {generator arguments message} {
    pair_interdigitated {-fingers 42 -ratio 42} {*a row of 42 active fingers is above 40, the longest row signed off*}
    pair_centroid       {-fingers 44 -ratio 44} {*a row of 44 active fingers is above 40, the longest row signed off*}
    pair_interdigitated {-fingers 4 -ratio 10}  {*10 fingers per side give 5 rows of 4, above 4, the most rows signed off*}
    pair_centroid       {-fingers 4 -ratio 12}  {*12 fingers per side give 6 rows of 4, above 4, the most rows signed off*}
} {
    test $generator-bound-[join $arguments {}] "$generator $arguments stops" -body {
        set result [draw $generator {*}$arguments]
        list [lindex $result 0] [string match $message [lindex $result 1]] [lindex $result 1]
    } -match glob -result {error 1 *}
}
foreach generator {pair_interdigitated pair_centroid} {
    test $generator-bound-at "$generator -fingers 40 -ratio 80 draws four rows of 40" -body {
        lassign [draw $generator -w 1 -l 0.5 -fingers 40 -ratio 80] status layout
        set roles [lmap device [dict get $layout devices] {dict get $device role}]
        list $status [llength [lsearch -all $roles side1]] [llength [lsearch -all $roles side2]] \
            [llength [lsearch -all $roles dummy]]
    } -result {ok 80 80 8}
}

# Three calls from a random draw, which the kit drew 5 nm longer than the
# dict said, stop with their nearest lengths, and those lengths draw.
foreach {case call message neighbours} {
    w_0.445 {pair_interdigitated -w 0.445 -l 2.620 -fingers 6 -ratio 6}
        {*-w 0.445 um would be drawn as 0.45 um*(use 0.44 or 0.45 um)*}
        {{-w 0.44 -l 2.62} {-w 0.45 -l 2.62}}
    l_0.315 {pair_centroid -w 7.410 -l 0.315 -fingers 12 -ratio 12}
        {*-l 0.315 um would be drawn as 0.32 um*(use 0.31 or 0.32 um)*}
        {{-w 7.41 -l 0.31} {-w 7.41 -l 0.32}}
    l_0.265 {pair_centroid -w 2.210 -l 0.265 -fingers 4 -ratio 8}
        {*-l 0.265 um would be drawn as 0.27 um*(use 0.26 or 0.27 um)*}
        {{-w 2.21 -l 0.26} {-w 2.21 -l 0.27}}
} {
    set generator [lindex $call 0]
    test draw-$case "[join $call] stops" -body {
        set result [draw {*}$call]
        list [lindex $result 0] [string match $message [lindex $result 1]] [lindex $result 1]
    } -match glob -result {error 1 *}

    foreach sizes $neighbours {
        set counts [lrange $call 5 end]
        test draw-$case-[join $sizes {}] "$generator $sizes [join $counts] draws its sizes" -body {
            lassign [draw $generator {*}$sizes {*}$counts] status layout
            set drawn [lsort -unique [lmap device [dict get $layout devices] {
                list [dict get $device w] [dict get $device l]
            }]]
            list $status $drawn
        } -result [list ok [list [list [dict get $sizes -w] [dict get $sizes -l]]]]
    }
}

# netlist writer against the drawn dict, for every pair size
foreach {cell call} [dict filter $okaweave::sizes key pair_*] {
    set generator [lindex $call 0]
    set options [lrange $call 1 end]
    set ratio [dict get $options -ratio]
    set rows [expr {2 * $ratio / [dict get $options -fingers]}]
    set ports [expr {[dict exists $options -device] && [string match pfet* [dict get $options -device]] ? "D1 D2 G1 G2 S" : "D1 D2 G1 G2 S B"}]
    # a pair block holds two pairs, each with rows of its own
    set pairs 1
    if {$generator eq "pair_quad"} {
        set pairs 2
        set ports "D1 D2 D3 D4 G1 G2 G3 G4 S1 S2 B"
    }

    test netlist-$cell "$cell netlist holds the drawn devices" -body {
        lassign [draw $generator {*}$options] status layout
        dict set layout cell $cell
        set lines [split [okaweave::${generator}_spice $layout] \n]
        set instances [lsearch -all -inline -regexp $lines {^X}]
        set sizes [lmap line $instances {
            regexp {W=(\S+) L=(\S+)} $line -> w l
            list $w $l
        }]
        set drawn [lmap device [dict get $layout devices] {list [dict get $device w] [dict get $device l]}]
        set roles [lmap device [dict get $layout devices] {dict get $device role}]
        list $status [lsearch -inline $lines .subckt*] [expr {$sizes eq $drawn}] \
            [llength [lsearch -all $roles side1]] [llength [lsearch -all $roles side2]] \
            [llength [lsearch -all $roles dummy]]
    } -result [list ok ".subckt $cell $ports" 1 $ratio $ratio [expr {2 * $rows * $pairs}]]

    # gate area by hand: every side, W times L for each finger
    test area-$cell "$cell device area is 2 ratio W L a pair" -body {
        lassign [draw $generator {*}$options] status layout
        expr {abs([dict get $layout device_area_um2] - 2 * $pairs * $ratio * [dict get $options -w] * [dict get $options -l]) < 1e-9}
    } -result 1
}

cd $root
file delete -force $scratch
cleanupTests
