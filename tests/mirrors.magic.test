# Mirror generator tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root prims sizes.tcl]
source [file join $root tests magic_helpers.tcl]

# draw in a scratch folder so nothing lands in the project
set scratch [file join [file normalize /tmp] okaweave_mirrors_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch
set cell_count 0

# a cell that was never drawn in, for comparison
load scratch_empty -silent
set empty_box [dict get [scratch_state] box]

# option checks shared by both mirrors
foreach {generator lvt other} {
    mirror_nfet nfet_01v8_lvt pfet_01v8
    mirror_pfet pfet_01v8_lvt nfet_01v8
} {
    foreach {case arguments expected} [list \
        w_below_kit     {-w 0.415}           {*-w 0.415 um is below the kit minimum 0.42 um*} \
        l_below_kit     {-l 0.145}           {*-l 0.145 um is below the kit minimum 0.15 um*} \
        l_below_rows    {-l 0.25}            {*-l 0.25 um is below 0.26 um*} \
        l_odd_below_rows {-l 0.255}          {*-l 0.255 um would be drawn as 0.26 um*} \
        w_above_taps    {-w 25.01}           {*-w 25.01 um is above 25 um*} \
        w_odd_above_taps {-w 25.005}         {*-w 25.005 um would be drawn as 25.01 um*} \
        w_garbled       {-w abc}             {*-w must be a length in um, got 'abc'*} \
        w_empty         {-w {}}              {*-w must be a length in um, got ''*} \
        w_negative      {-w -2}              {*-w must be a length*} \
        w_off_grid      {-w 2.002}           {*-w 2.002 um is off the 0.005 um grid*} \
        w_odd_step      {-w 0.445}           {*-w 0.445 um would be drawn as 0.45 um*(use 0.44 or 0.45 um)*} \
        l_odd_step      {-l 1.005}           {*-l 1.005 um would be drawn as 1.01 um*(use 1.00 or 1.01 um)*} \
        row_above       {-fingers 2 -ratio 20} {*a row of 42 active fingers is above 40, the longest row signed off*} \
        fingers_garbled {-fingers 2.5}       {*-fingers must be a whole number*} \
        fingers_odd     {-fingers 3}         {*-fingers 3 of the reference must be even*} \
        ratio_zero      {-ratio 0}           {*-ratio must be a whole number*} \
        ratio_garbled   {-ratio x}           {*-ratio must be a whole number*} \
        no_centroid     {-fingers 2 -ratio 1} {*2 reference fingers at 1:1 can't share one centroid*} \
        value_missing   {-l 0.5 -w}          {*missing value for -w*} \
        value_skipped   {-w -l 0.5}          {*missing value for -w*} \
        device_skipped  {-device -w 2}       {*missing value for -device*} \
        device_missing  {-w 2 -device}       {*missing value for -device*} \
        option_unknown  {-width 2}           {*unknown option -width*} \
        kit_unknown     {-kit nokit}         {*kit nokit is not supported*} \
        device_other    [list -device $other] "*unknown -device '$other'*" \
        device_hvt      {-device pfet_01v8_hvt} {*unknown -device 'pfet_01v8_hvt'*} \
        device_empty    {-device {}}         {*unknown -device ''*} \
        lvt_l_below_kit [list -device $lvt -l [expr {$lvt eq "pfet_01v8_lvt" ? 0.345 : 0.145}]] \
            "*below the kit minimum [expr {$lvt eq "pfet_01v8_lvt" ? 0.35 : 0.15}] um for sky130_fd_pr__$lvt*" \
    ] {
        test $generator-$case "$generator $arguments stops" -body {
            set result [draw $generator {*}$arguments]
            list [lindex $result 0] [string match $expected [lindex $result 1]] [lindex $result 1]
        } -match glob -result [list error 1 *]
    }

    # The smallest and largest sizes the generator allows, and each device
    # flavour, draw clean in Magic's full rules.
    foreach {case arguments} [list \
        w_at_kit {-w 0.42} l_at_rows {-l 0.26} w_at_taps {-w 25} \
        lvt [list -device $lvt -l 1] \
    ] {
        test $generator-$case "$generator $arguments draws clean" -body {
            set result [draw $generator -fingers 2 -ratio 2 {*}$arguments]
            list [lindex $result 0] [llength [dict get [lindex $result 1] devices]] [drc_errors]
        } -result [list ok 8 0]
    }

    test $generator-row-at-bound "$generator -fingers 4 -ratio 9 fills the longest row and draws clean" -body {
        set result [draw $generator -fingers 4 -ratio 9]
        list [lindex $result 0] [llength [dict get [lindex $result 1] devices]] [drc_errors]
    } -result [list ok 42 0]

    test $generator-writes-nothing "$generator stops before drawing or saving" -body {
        set before [glob -nocomplain *]
        set result [draw $generator -w 0.415]
        set state [scratch_state]
        list [lindex $result 0] [dict get $state box] [dict get $state children] \
            [expr {[dict get $state files] eq [lsort $before]}]
    } -result [list error $empty_box {} 1]
}

# both sides share one centroid for every count
test pattern-centroid "reference and output share a centroid from 1 to 6 units at 1:1 to 1:10" -body {
    set off {}
    for {set units 1} {$units <= 6} {incr units} {
        for {set ratio 1} {$ratio <= 10} {incr ratio} {
            if {$units % 2 == 1 && $ratio % 2 == 1} {
                continue
            }
            set pattern [okaweave::draw::mirror_pattern test $units $ratio]
            set reference [lsearch -all $pattern A]
            set output [lsearch -all $pattern B]
            set centre_reference [expr {[tcl::mathop::+ {*}$reference] / double([llength $reference])}]
            set centre_output [expr {[tcl::mathop::+ {*}$output] / double([llength $output])}]
            if {[llength $reference] != $units || [llength $output] != $units * $ratio
                || abs($centre_reference - $centre_output) > 1e-9} {
                lappend off [list $units $ratio $pattern]
            }
        }
    }
    set off
} -result {}

foreach {units ratio expected} {
    1 8 {B B B B A B B B B}
    2 1 {B A A B}
    1 2 {B A B}
    2 2 {B A B B A B}
} {
    test pattern-$units-$ratio "$units reference units at 1:$ratio" -body {
        okaweave::draw::mirror_pattern test $units $ratio
    } -result $expected
}

# netlist writer against the drawn dict, for every mirror size
foreach {cell call} $okaweave::sizes {
    set generator [lindex $call 0]
    if {![string match mirror_* $generator]} {
        continue
    }
    set options [lrange $call 1 end]
    set fingers [dict get $options -fingers]
    set ratio [dict get $options -ratio]
    set device [string range $generator 7 end]_01v8
    if {[dict exists $options -device]} {
        set device [dict get $options -device]
    }

    test netlist-$cell "$cell netlist holds the drawn devices" -body {
        lassign [draw $generator {*}$options] status layout
        dict set layout cell $cell
        set lines [split [okaweave::${generator}_spice $layout] \n]
        set instances [lsearch -all -inline -regexp $lines {^X}]
        set written [lmap line $instances {
            regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (\S+) W=(\S+) L=(\S+)$} $line -> d g s b model w l
            list $d $g $s $b $model $w $l
        }]
        set drawn [lmap device [dict get $layout devices] {
            lmap key {d g s b model w l} {dict get $device $key}
        }]
        set roles [lmap device [dict get $layout devices] {dict get $device role}]
        set models [lsort -unique [lmap device $drawn {lindex $device 4}]]
        list $status [lsearch -inline $lines .subckt*] [expr {$written eq $drawn}] $models \
            [llength [lsearch -all $roles reference]] [llength [lsearch -all $roles output]] \
            [llength [lsearch -all $roles dummy]] \
            [lsort -unique [lmap device [dict get $layout devices] {
                if {[dict get $device role] ne "reference"} continue
                list [dict get $device d] [dict get $device g]
            }]]
    } -result [list ok ".subckt $cell REF OUT S B" 1 sky130_fd_pr__$device \
        $fingers [expr {$ratio * $fingers}] 2 {{REF REF}}]

    # gate area by hand: 1 + N times the reference's fingers, W times L each
    test area-$cell "$cell device area is (1 + N) fingers W L" -body {
        lassign [draw $generator {*}$options] status layout
        expr {abs([dict get $layout device_area_um2] - (1 + $ratio) * $fingers * [dict get $options -w] * [dict get $options -l]) < 1e-9}
    } -result 1
}

cd $root
file delete -force $scratch
cleanupTests
