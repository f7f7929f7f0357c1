# FBDDA layout tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prims benches gds_bbox.tcl]
set script [file join $root fbdda layout.tcl]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# build in a scratch folder so nothing lands in the project
set scratch [file join [file normalize /tmp] okaweave_fbdda_layout_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch

# the procs alone, without a build
set okaweave_layout_procs 1
source $script
unset okaweave_layout_procs

# Magic's GDS grows the p+ implant this far past every tap, as
# lib/draw/ring.tcl notes.
set implant 0.125

# Run fbdda/layout.tcl in a Magic of its own into a folder of the case,
# with the design given or the sizing's. Returns the exit status, what
# it wrote and the folder.
proc run_layout {case {design ""} {output 1}} {
    set folder [file join $::scratch $case]
    file mkdir $folder
    foreach name {OKAWEAVE_LAYOUT_DIR OKAWEAVE_LAYOUT_DESIGN} {
        unset -nocomplain ::env($name)
    }
    if {$output} {
        set ::env(OKAWEAVE_LAYOUT_DIR) [file join $folder build]
    }
    if {$design ne ""} {
        set ::env(OKAWEAVE_LAYOUT_DESIGN) $design
    }
    puts "fbdda_layout: $case, a layout run"
    set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc $::script \
        </dev/null >[file join $folder stdout] 2>[file join $folder stderr]} message options]
    foreach name {OKAWEAVE_LAYOUT_DIR OKAWEAVE_LAYOUT_DESIGN} {
        unset -nocomplain ::env($name)
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "run_layout: Magic did not run: $message"
        }
        set status [lindex $code 2]
    }
    set text ""
    foreach stream {stdout stderr} {
        set channel [open [file join $folder $stream]]
        append text [read $channel]
        close $channel
    }
    return [dict create status $status output $text folder [file join $folder build]]
}

# the text of every label in one structure of a GDS file
proc gds_labels {file cell} {
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    set labels {}
    set structure ""
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            error "gds_labels: a record of $length bytes at $offset in $file"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $type {
            6 { set structure [string trimright $body \0] }
            7 { set structure "" }
            25 {
                if {$structure eq $cell} {
                    lappend labels [string trimright $body \0]
                }
            }
        }
        incr offset $length
    }
    return $labels
}

# a copy of the sizing's design with one change to its dict
proc changed_design {name script} {
    set reader [interp create]
    $reader eval [list source [file join $::root fbdda sizing design.tcl]]
    $reader eval $script
    set design [$reader eval {set okaweave::fbdda::design}]
    interp delete $reader
    set file [file join $::scratch $name.tcl]
    set channel [open $file w]
    puts $channel "namespace eval okaweave::fbdda {}"
    puts $channel [list set okaweave::fbdda::design $design]
    close $channel
    return $file
}

puts "fbdda_layout: interleaving a group's sides"
test interleave-even "two sides of two units each alternate in one row" -body {
    okaweave::fbdda::layout::interleave {A 2 B 2} 1
} -result {{A B A B}}
test interleave-two-rows "four units a side fill two rows with two of each" -body {
    lmap row [okaweave::fbdda::layout::interleave {A 4 B 4} 2] {
        list [llength [lsearch -all $row A]] [llength [lsearch -all $row B]]
    }
} -result {{2 2} {2 2}}
test interleave-lone-unit "a lone unit lies inside the row with the larger side either first or second" -body {
    lmap counts {{A 3 B 1} {B 1 A 3}} {
        set row [lindex [okaweave::fbdda::layout::interleave $counts 1] 0]
        list [llength $row] [lsearch $row B] [llength [lsearch -all $row A]]
    }
} -result {{4 2 3} {4 1 3}}
test interleave-uneven "seven units don't fill two rows" -body {
    okaweave::fbdda::layout::interleave {A 4 B 3} 2
} -returnCodes error -result {layout: 7 units don't fill 2 rows evenly}

puts "fbdda_layout: fingers and roles from the design"
test units-even "MT's fingers come in two-finger units" -body {
    expr {[okaweave::fbdda::layout::units MT] * 2 == [dict get $okaweave::fbdda::design devices MT fingers]}
} -result 1
test units-odd "a device of 3 fingers is refused" -setup {
    set saved $okaweave::fbdda::layout::design
    dict set okaweave::fbdda::layout::design devices MT fingers 3
} -body {
    okaweave::fbdda::layout::units MT
} -cleanup {
    set okaweave::fbdda::layout::design $saved
} -returnCodes error -result {layout: MT has 3 fingers, and a row draws two fingers to each drain}
test units-missing "a device that the design lacks is refused" -body {
    okaweave::fbdda::layout::units MNONE
} -returnCodes error -result {layout: no device MNONE in the design}
test role-missing "a role that the design lacks is refused" -body {
    okaweave::fbdda::layout::role nothing
} -returnCodes error -result {layout: no role nothing in the design}

puts "fbdda_layout: the sizing's layout"
set built [run_layout intact]
set gds [file join [dict get $built folder] fbdda.gds]
test layout-run "the run ends with status 0 and writes the GDS and the area table" -body {
    list [dict get $built status] [file exists $gds] [file exists [file join [dict get $built folder] area.md]]
} -result {0 1 1}
test layout-area "the printed box agrees with the GDS's own box, which grows by the taps' implant" -body {
    regexp -line {^layout: fbdda drawn ([0-9.]+) x ([0-9.]+) um, ([0-9]+) um2$} [dict get $built output] - width height area
    lassign [gds_bbox $gds fbdda] left bottom right top
    set problems {}
    foreach {name printed read} [list width $width [expr {$right - $left}] height $height [expr {$top - $bottom}]] {
        if {$read < $printed - 0.01 || $read > $printed + 2 * $implant + 0.01} {
            lappend problems "$name printed $printed, read $read"
        }
    }
    # Width and height are printed to 0.005 um and the area to 0.5 um2.
    if {abs($area - $width * $height) > 0.005 * ($width + $height) + 0.5} {
        lappend problems "area $area against $width x $height"
    }
    set problems
} -result {}
test layout-area-table "the area table's last row is the printed box" -body {
    regexp -line {^layout: fbdda drawn ([0-9.]+) x ([0-9.]+) um, ([0-9]+) um2$} [dict get $built output] - width height area
    set channel [open [file join [dict get $built folder] area.md]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    expr {[lindex $lines end] eq "| fbdda | $width x $height | $area | |"}
} -result 1
test layout-labels "the top cell labels every port and every net that the benches copy" -body {
    set labels [string toupper [gds_labels $gds fbdda]]
    lmap name {VPP VPN VNP VNN VOP VON VCM IBIAS VDD VSS X1 X2 TP TN Y1 Y2 NB PB CT CG CR VS PL} {
        if {$name in $labels} continue
        set name
    }
} -result {}
test layout-input-block "both input pairs are one cell in the area table, with no array over it" -body {
    set channel [open [file join [dict get $built folder] area.md]]
    set rows [lsearch -all -inline [split [read $channel] \n] {| input*}]
    close $channel
    set result {}
    foreach row $rows {
        lappend result [lmap field [lrange [split $row |] 1 end-1] {string trim $field}]
    }
    list [llength $result] [lindex $result 0 0] [lindex $result 0 3]
} -result {1 inputs {}}

puts "fbdda_layout: runs that must fail"
test layout-no-folder "a run without an output folder ends with status 1 and writes nothing" -body {
    set result [run_layout no_folder "" 0]
    list [dict get $result status] [string match "*no output folder*" [dict get $result output]]
} -result {1 1}
test layout-garbled-design "a garbled design ends with status 1 and no GDS" -body {
    set file [file join $scratch garbled.tcl]
    set channel [open $file w]
    puts $channel "set okaweave::fbdda::design \{cells \{"
    close $channel
    set result [run_layout garbled $file]
    list [dict get $result status] [file exists [file join [dict get $result folder] fbdda.gds]] \
        [string match "*can't read the design*" [dict get $result output]]
} -result {1 0 1}
test layout-missing-design "a design file that isn't there ends with status 1" -body {
    set result [run_layout missing [file join $scratch nothing.tcl]]
    list [dict get $result status] [file exists [file join [dict get $result folder] fbdda.gds]]
} -result {1 0}
test layout-odd-fingers "a design with an odd finger count ends with status 1 and names the device" -body {
    set result [run_layout odd [changed_design odd {dict set okaweave::fbdda::design devices MFN fingers 3}]]
    list [dict get $result status] [file exists [file join [dict get $result folder] fbdda.gds]] \
        [string match "*MFN has 3 fingers*" [dict get $result output]]
} -result {1 0 1}
test layout-input-not-quad "a design whose input pairs aren't a pair_quad ends with status 1" -body {
    set result [run_layout not_quad [changed_design not_quad {dict set okaweave::fbdda::design cells input_pair call {pair_centroid -w 10 -l 1 -fingers 8 -ratio 8 -ring 1}}]]
    list [dict get $result status] [file exists [file join [dict get $result folder] fbdda.gds]] \
        [string match "*input pairs are drawn by pair_quad, and the design gives pair_centroid*" [dict get $result output]]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
