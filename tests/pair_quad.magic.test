# Pair block tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root tests magic_helpers.tcl]

# draw in a scratch folder so nothing lands in the project
set scratch [file join [file normalize /tmp] okaweave_pair_quad_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch
set cell_count 0

# options a block can't take, each just past its limit, and garbled ones
foreach {case arguments expected} {
    w_below_kit      {-w 0.41}                {*-w 0.41 um is below the kit minimum 0.42 um*}
    w_above_taps     {-w 25.01}               {*-w 25.01 um is above 25 um*}
    l_below_rows     {-l 0.25}                {*-l 0.25 um is below 0.26 um*}
    w_garbled        {-w abc}                 {*-w must be a length in um, got 'abc'*}
    ratio_garbled    {-ratio four}            {*-ratio must be a whole number*}
    value_missing    {-w 2 -l}                {*missing value for -l*}
    device_refused   {-device nfet_01v8}      {*unknown option -device*}
    kit_unknown      {-kit nokit}             {*kit nokit is not supported*}
    ring_none        {-ring 0}                {*-ring 0 leaves the pairs without their guard ring*}
    ring_above       {-ring 5}                {*-ring must be a whole number of contact rows from 0 (no ring) to 4, got '5'*}
    ring_garbled     {-ring yes}              {*-ring must be a whole number*}
    fingers_six      {-fingers 6 -ratio 6}    {*-fingers 6 per row must be a multiple of 4*}
    rows_odd         {-fingers 8 -ratio 4}    {*4 fingers per side give 1 rows for each pair, and a centroid needs an even count*}
    rows_above       {-fingers 4 -ratio 8}    {*8 fingers per side give 8 rows for both pairs, above 4, the most rows signed off*}
    row_above        {-fingers 44 -ratio 44}  {*a row of 44 active fingers is above 40, the longest row signed off*}
} {
    test pair_quad-$case "pair_quad $arguments stops" -body {
        set result [draw pair_quad {*}$arguments]
        list [lindex $result 0] [string match $expected [lindex $result 1]] [lindex $result 1]
    } -match glob -result [list error 1 *]
}

test pair_quad-kit-not-loaded "pair_quad stops without the kit's generators" -body {
    rename ::sky130::sky130_fd_pr__nfet_01v8_defaults ::okaweave_saved_defaults
    set result [draw pair_quad]
    rename ::okaweave_saved_defaults ::sky130::sky130_fd_pr__nfet_01v8_defaults
    list [lindex $result 0] [string match {*device generators are not loaded*} [lindex $result 1]]
} -result {error 1}

# place of every device in its row, from the order in which the rows are
# drawn: each row holds its fingers and a dummy at each end
proc places {layout fingers} {
    set per_row [expr {$fingers + 2}]
    set places [dict create]
    set index 0
    foreach device [dict get $layout devices] {
        dict lappend places [dict get $device role] [list [expr {$index / $per_row}] [expr {$index % $per_row}] [dict get $device s]]
        incr index
    }
    return $places
}

# The FBDDA's size and the edge of the limits draw clean, at both ends of
# the ring's contact rows.
foreach {case arguments} {
    input      {-w 10 -l 1 -fingers 8 -ratio 8 -ring 1}
    ring_4     {-w 2 -l 0.5 -fingers 4 -ratio 4 -ring 4}
    at_bounds  {-w 1 -l 0.5 -fingers 40 -ratio 40 -ring 1}
} {
    test pair_quad-clean-$case "pair_quad $arguments draws clean inside its ring" -body {
        lassign [draw pair_quad {*}$arguments] status layout
        select top cell
        set outline [lmap value [select bbox] {format %.3f [expr {$value * 0.005}]}]
        select clear
        set roles [lmap device [dict get $layout devices] {dict get $device role}]
        set ratio [dict get $arguments -ratio]
        list $status [drc_errors] [expr {[dict get $layout ring outer] eq $outline}] \
            [expr {[llength [lsearch -all $roles side1]] == $ratio && [llength [lsearch -all $roles side4]] == $ratio}] \
            [llength [lsearch -all $roles dummy]] [dict get $layout ports]
    } -result {ok 0 1 1 8 {D1 D2 D3 D4 G1 G2 G3 G4 S1 S2 B}}
}

# Every side has its centroid at the block's centre, each row holds one
# pair, the first pair's rows lie outside the second's, and each side's
# devices sit on their pair's source.
test pair_quad-centroid "pair_quad lays both pairs about one centre" -body {
    set fingers 8
    lassign [draw pair_quad -w 2 -l 0.5 -fingers $fingers -ratio 8] status layout
    set places [places $layout $fingers]
    set centres {}
    foreach side {side1 side2 side3 side4} {
        set points [dict get $places $side]
        set row [expr {([tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]]) / double([llength $points])}]
        set column [expr {([tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]]) / double([llength $points])}]
        lappend centres [format %.3f/%.3f $row $column]
    }
    set rows_of [dict create]
    foreach side {side1 side2 side3 side4} {
        dict set rows_of $side [lsort -integer -unique [lmap point [dict get $places $side] {lindex $point 0}]]
    }
    set sources [dict create]
    foreach side {side1 side2 side3 side4} {
        dict set sources $side [lsort -unique [lmap point [dict get $places $side] {lindex $point 2}]]
    }
    list $status [lsort -unique $centres] [dict get $rows_of side1] [dict get $rows_of side3] \
        [dict get $sources side1] [dict get $sources side2] [dict get $sources side3] [dict get $sources side4]
} -result {ok 1.500/4.500 {0 3} {1 2} S1 S1 S2 S2}

# Dummies take their own row's source.
test pair_quad-dummies "pair_quad ties each dummy to its row's source" -body {
    lassign [draw pair_quad -w 2 -l 0.5 -fingers 4 -ratio 4] status layout
    set places [places $layout 4]
    set dummies [lmap point [dict get $places dummy] {list [lindex $point 0] [lindex $point 2]}]
    list $status [lsort -unique $dummies]
} -result {ok {{0 S1} {1 S2} {2 S2} {3 S1}}}

# The row engine refuses a row whose sides have different sources, which
# would short them through the shared diffusion.
test rows-mixed-sources "rows stops on a row that joins two sources" -body {
    incr cell_count
    load scratch_$cell_count -silent
    set status [catch {okaweave::draw::rows scratch_$cell_count {w 2 l 0.5 ring 0} {{A C A C}} $okaweave::draw::quad_wiring} message]
    list $status [string match {*can't join the sources S1, S2*} $message]
} -result {1 1}

# Magic's extraction keeps the two sources apart and puts every device's
# body on B.
test pair_quad-extracted "pair_quad extracts with S1 and S2 apart" -body {
    lassign [draw pair_quad -w 2 -l 0.5 -fingers 4 -ratio 4] status layout
    set channel [open [extracted_netlist]]
    set text [read $channel]
    close $channel
    set count 0
    set sources {}
    set bodies {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8} $line -> d g s b]} {
            incr count
            lappend sources $s
            lappend bodies $b
        }
    }
    list $status $count [lsort -unique $bodies] [expr {"S1" in $sources && "S2" in $sources}]
} -result {ok 24 B 1}

cd $root
file delete -force $scratch
cleanupTests
