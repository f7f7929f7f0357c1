# Pfet pair tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root tests magic_helpers.tcl]

# draw in a scratch folder so nothing lands in the project
set scratch [file join [file normalize /tmp] okaweave_pair_pfet_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch
set cell_count 0

# refuse flavours, rings and lengths that a pfet pair can't take
foreach generator {pair_interdigitated pair_centroid} {
    set fits [expr {$generator eq "pair_centroid" ? {-fingers 4 -ratio 4} : {-fingers 4 -ratio 2}}]
    foreach {case arguments expected} {
        device_lvt_nfet  {-device nfet_01v8_lvt}              {*unknown -device 'nfet_01v8_lvt'*}
        device_hvt       {-device pfet_01v8_hvt}              {*unknown -device 'pfet_01v8_hvt'*}
        device_empty     {-device {}}                         {*unknown -device ''*}
        device_missing   {-w 2 -device}                       {*missing value for -device*}
        device_skipped   {-device -w 2}                       {*missing value for -device*}
        ring_on_pfet     {-device pfet_01v8 -ring 1}          {*-ring 1 can't join a pfet pair*}
        ring_on_lvt      {-device pfet_01v8_lvt -ring 4}      {*-ring 4 can't join a pfet pair*}
        ring_garbled     {-device pfet_01v8 -ring yes}        {*-ring must be a whole number*}
        lvt_l_below_kit  {-device pfet_01v8_lvt -l 0.345}     {*below the kit minimum 0.35 um for sky130_fd_pr__pfet_01v8_lvt*}
        kit_unknown      {-device pfet_01v8 -kit nokit}       {*kit nokit is not supported*}
    } {
        test $generator-$case "$generator $arguments stops" -body {
            set result [draw $generator {*}$fits {*}$arguments]
            list [lindex $result 0] [string match $expected [lindex $result 1]] [lindex $result 1]
        } -match glob -result [list error 1 *]
    }

    # at the kit's least length, with no ring
    test $generator-lvt-at-kit "$generator pfet_01v8_lvt at L 0.35 um draws clean" -body {
        set result [draw $generator {*}$fits -device pfet_01v8_lvt -l 0.35 -ring 0]
        list [lindex $result 0] [drc_errors]
    } -result {ok 0}

    # Every device, dummies too, carries its body on S, and the cell
    # has no B port.
    test $generator-body-on-source "$generator pfet_01v8 puts every body on S" -body {
        lassign [draw $generator {*}$fits -device pfet_01v8 -w 2 -l 0.5] status layout
        set bodies [lsort -unique [lmap device [dict get $layout devices] {dict get $device b}]]
        set models [lsort -unique [lmap device [dict get $layout devices] {dict get $device model}]]
        list $status $bodies $models [dict get $layout ports]
    } -result {ok S sky130_fd_pr__pfet_01v8 {D1 D2 G1 G2 S}}
}

# Magic's extraction sees each device's body on the source net, because
# the well's taps are joined to the S spine.
test extracted-body-on-source "pair_interdigitated pfet_01v8_lvt extracts with its body on S" -body {
    lassign [draw pair_interdigitated -device pfet_01v8_lvt -w 2 -l 1 -fingers 4 -ratio 2] status layout
    set channel [open [extracted_netlist]]
    set text [read $channel]
    close $channel
    set bodies {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__pfet_01v8_lvt} $line -> d g s b]} {
            incr count
            lappend bodies $b
        }
    }
    puts "pair_pfet: $count pfets extracted, bodies [lsort -unique $bodies]"
    list $status $count [lsort -unique $bodies] [regexp -line {^\.subckt \S+ .*\mS\M} $text]
} -result {ok 6 S 1}

cd $root
file delete -force $scratch
cleanupTests
