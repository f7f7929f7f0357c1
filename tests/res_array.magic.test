# Resistor array generator tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
source [file join $root prims sizes.tcl]
source [file join $root tests magic_helpers.tcl]

# draw in a scratch folder so nothing lands in the project
set scratch [file join [file normalize /tmp] okaweave_res_array_[pid]]
file delete -force $scratch
file mkdir $scratch
cd $scratch
set cell_count 0

# a cell that was never drawn in, for comparison
load scratch_empty -silent
set empty_box [dict get [scratch_state] box]

# height of the resistor body in the last drawn segment cell, in um
proc body_length {} {
    set parent [cellname list window]
    load ${parent}_segment -silent
    box values -100000 -100000 100000 100000
    select area xhrpoly
    set bounds [select bbox]
    select clear
    load $parent -silent
    return [format %.3f [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]]
}

# Follow segments, given by the nets at their two ends, from P in either
# direction and return the nets met on the way, ending in "broken" where
# the chain stops before using every segment.
proc chain {segments} {
    set net P
    set path [list P]
    while {[llength $segments] > 0} {
        set index [lsearch -exact -index 0 $segments $net]
        set far 1
        if {$index < 0} {
            set index [lsearch -exact -index 1 $segments $net]
            set far 0
        }
        if {$index < 0} {
            return [concat $path broken]
        }
        set net [lindex $segments $index $far]
        set segments [lreplace $segments $index $index]
        lappend path $net
    }
    return $path
}

# ports and resistor end nets, active and tied off, that Magic extracts
# from the loaded cell
proc extracted_segments {} {
    return [netlist_segments [extracted_netlist] [cellname list window]]
}

# ports and resistor end nets of one subcircuit in a netlist
proc netlist_segments {netlist cell} {
    if {![file readable $netlist]} {
        error "netlist_segments: can't read $netlist"
    }
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set header [lsearch -inline -regexp $lines "^\\.subckt $cell "]
    if {$header eq ""} {
        error "netlist_segments: no subcircuit $cell in $netlist"
    }
    set active {}
    set dummies {}
    foreach line $lines {
        if {[regexp {^X\S* (\S+) (\S+) (\S+) (sky130_fd_pr__res_high_po\S*)} $line -> r0 r1 b model]} {
            if {$r0 eq $r1} {
                lappend dummies [list $r0 $b]
            } else {
                lappend active [list $r0 $r1]
            }
        }
    }
    return [list [lrange $header 2 end] $active $dummies]
}

# option checks, each just past its limit
foreach {case arguments expected} {
    w_below_kit      {-w 0.345}             {*-w 0.345 um is below the narrowest kit width 0.35 um*}
    w_above_width    {-w 0.355}             {*-w 0.355 um is not a kit width*}
    w_below_width    {-w 1.405}             {*-w 1.405 um is not a kit width*}
    w_above_kit      {-w 5.735}             {*-w 5.735 um is not a kit width*}
    w_garbled        {-w abc}               {*-w must be a length in um, got 'abc'*}
    w_empty          {-w {}}                {*-w must be a length in um, got ''*}
    w_negative       {-w -1.41}             {*-w must be a length*}
    w_off_grid       {-w 1.412}             {*-w 1.412 um is off the 0.005 um grid*}
    l_below_kit      {-l 0.49}              {*-l 0.49 um is below 0.51 um*}
    l_at_kit         {-l 0.5}               {*-l 0.5 um is below 0.51 um, where the body reaches the 0.35 um P+ poly width*}
    l_off_grid       {-l 5.002}             {*-l 5.002 um is off the 0.005 um grid*}
    l_odd_step       {-l 5.005}             {*-l 5.005 um would be drawn as 5.01 um*(use 5.00 or 5.01 um)*}
    l_odd_step_min   {-l 0.515}             {*-l 0.515 um would be drawn as 0.52 um*(use 0.51 or 0.52 um)*}
    l_garbled        {-l 5um}               {*-l must be a length in um, got '5um'*}
    fingers_zero     {-fingers 0}           {*-fingers must be a whole number of segments of at least 1, got '0'*}
    fingers_garbled  {-fingers 2.5}         {*-fingers must be a whole number*}
    fingers_empty    {-fingers {}}          {*-fingers must be a whole number*}
    ratio_negative   {-ratio -1}            {*-ratio must be 0 (no tap) or a segment count below -fingers 4, got '-1'*}
    ratio_at_fingers {-fingers 4 -ratio 4}  {*-ratio must be 0 (no tap) or a segment count below -fingers 4, got '4'*}
    ratio_one_finger {-fingers 1 -ratio 1}  {*-ratio must be 0 (no tap) or a segment count below -fingers 1, got '1'*}
    ratio_garbled    {-ratio x}             {*-ratio must be 0*got 'x'*}
    value_missing    {-l 5 -w}              {*missing value for -w*}
    value_skipped    {-w -l 5}              {*missing value for -w*}
    option_unknown   {-width 1.41}          {*unknown option -width*}
    kit_unknown      {-kit nokit}           {*-kit nokit is not supported*}
} {
    test res_array-$case "res_array $arguments stops" -body {
        set result [draw res_array {*}$arguments]
        list [lindex $result 0] [string match $expected [lindex $result 1]] [lindex $result 1]
    } -match glob -result [list error 1 *]
}

test res_array-writes-nothing "res_array stops before drawing or saving" -body {
    set before [glob -nocomplain *]
    set result [draw res_array -ratio 4]
    set state [scratch_state]
    list [lindex $result 0] [dict get $state box] [dict get $state children] \
        [expr {[dict get $state files] eq [lsort $before]}]
} -result [list error $empty_box {} 1]

# The narrowest and widest kit widths, the shortest length, one segment,
# and a tap at each end of its range draw clean in Magic's full rules.
foreach {case arguments segments ports} {
    w_narrowest   {-w 0.35 -l 2 -fingers 3}            3 {P N B}
    w_widest      {-w 5.73 -l 2 -fingers 3}            3 {P N B}
    l_shortest    {-w 0.69 -l 0.51 -fingers 4}         4 {P N B}
    one_segment   {-w 1.41 -l 2 -fingers 1}            1 {P N B}
    tap_first     {-w 0.35 -l 2 -fingers 5 -ratio 1}   5 {P N TAP B}
    tap_last      {-w 0.35 -l 2 -fingers 5 -ratio 4}   5 {P N TAP B}
} {
    test res_array-$case "res_array $arguments draws clean" -body {
        lassign [draw res_array {*}$arguments] status layout
        list $status [llength [dict get $layout devices]] [dict get $layout ports] [drc_errors]
    } -result [list ok [expr {$segments + 2}] $ports 0]
}

# The kit draws the body 0.16 um shorter than L, centred on the segment.
foreach l {0.51 0.52 7.37} {
    test res_array-length-$l "-l $l draws a body of exactly L - 0.16 um" -body {
        lassign [draw res_array -w 0.35 -l $l -fingers 1] status layout
        list $status [body_length]
    } -result [list ok [format %.3f [expr {$l - 0.16}]]]
}

# netlist writer against the drawn dict, for every size
foreach {cell call} $okaweave::sizes {
    set generator [lindex $call 0]
    if {$generator ne "res_array"} {
        continue
    }
    set options [lrange $call 1 end]
    set fingers [dict get $options -fingers]
    set ratio [expr {[dict exists $options -ratio] ? [dict get $options -ratio] : 0}]
    set w [dict get $options -w]
    set l [dict get $options -l]
    set ports [expr {$ratio > 0 ? "P N TAP B" : "P N B"}]

    test netlist-$cell "$cell netlist holds the drawn segments in one chain" -body {
        lassign [draw res_array {*}$options] status layout
        dict set layout cell $cell
        set lines [split [okaweave::res_array_spice $layout] \n]
        set written [lmap line [lsearch -all -inline -regexp $lines {^X}] {
            regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) L=(\S+)$} $line -> r0 r1 b model l
            list $r0 $r1 $b $model $l
        }]
        set drawn [lmap device [dict get $layout devices] {
            lmap key {r0 r1 b model w l role} {dict get $device $key}
        }]
        set dummies [lsearch -all -inline -index 6 $drawn dummy]
        set path [chain [lmap device [lsearch -all -inline -index 6 $drawn active] {lrange $device 0 1}]]
        list $status [lsearch -inline $lines .subckt*] \
            [expr {$written eq [lmap device $drawn {lreplace [lrange $device 0 5] 4 4}]}] \
            [llength [lsearch -all -index 6 $drawn active]] \
            [lsort -unique [lmap device $dummies {lrange $device 0 2}]] [llength $dummies] \
            [lsort -unique [lmap device $drawn {lrange $device 3 5}]] \
            [lindex $path end] [lsearch $path TAP] \
            [expr {abs([dict get $layout device_area_um2] - $fingers * $w * $l) < 1e-9}]
    } -result [list ok ".subckt $cell $ports" 1 $fingers {{B B B}} 2 \
        [list [list sky130_fd_pr__res_high_po_[string map {. p} $w] $w $l]] \
        N [expr {$ratio > 0 ? $ratio : -1}] 1]
}

# each built layout, extracted by Magic, followed from P to N
foreach {cell call} $okaweave::sizes {
    if {[lindex $call 0] ne "res_array"} {
        continue
    }
    set options [lrange $call 1 end]
    set fingers [dict get $options -fingers]
    set ratio [expr {[dict exists $options -ratio] ? [dict get $options -ratio] : 0}]
    test extract-$cell "$cell extracts to $fingers segments from P to N with two dummies on B" -body {
        load_gds [file join $root build gds $cell.gds] $cell
        lassign [extracted_segments] ports active dummies
        set path [chain $active]
        list $ports [llength $active] [lindex $path end] [lsearch $path TAP] \
            [lsort -unique $dummies] [llength $dummies]
    } -result [list [expr {$ratio > 0 ? {P N TAP B} : {P N B}}] $fingers N \
        [expr {$ratio > 0 ? $ratio : -1}] {{B B}} 2]
}

test extract-odd "an odd count with TAP and N on the top ends extracts to its chain" -body {
    lassign [draw res_array -w 0.35 -l 2 -fingers 5 -ratio 3] status
    lassign [extracted_segments] ports active dummies
    set path [chain $active]
    list $status $ports [llength $active] [lindex $path end] [lsearch $path TAP] [lsort -unique $dummies]
} -result {ok {P N TAP B} 5 N 3 {{B B}}}

# the chain check itself
test chain-broken "a segment that leads nowhere breaks the chain" -body {
    chain {{P a} {b N}}
} -result {P a broken}
test chain-either-way "segments in any order and either direction are followed from P" -body {
    chain {{N a} {b a} {P b}}
} -result {P b a N}
test extract-short "an extracted array with a segment shorted reads a segment too few" -body {
    lassign [netlist_segments [file join $root tests cases res_extracted_short.spice] res_array_small] \
        ports active dummies
    list $ports [llength $active] [lindex [chain $active] end] [lsort -unique $dummies]
} -result {{P N B} 3 N {{B B} {a_1 B}}}
test extract-garbled "a netlist without the cell's subcircuit stops" -body {
    netlist_segments [file join $root tests cases res_garbled.spice] res_array_large
} -returnCodes error -match glob -result {*no subcircuit res_array_large*}
test extract-missing "a cell that was never built stops" -body {
    load_gds [file join $root build gds res_array_none.gds] res_array_none
} -returnCodes error -match glob -result {*can't read*}

cd $root
file delete -force $scratch
cleanupTests
