# FBDDA layout

# Magic would load extra command-line names as cells, so the output
# folder comes in OKAWEAVE_LAYOUT_DIR, and a design other than the
# sizing's in OKAWEAVE_LAYOUT_DESIGN. Magic ends with status 0 after a
# script error, so every error quits with status 1.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib okaweave.tcl]
set design_file [file join $root fbdda sizing design.tcl]
if {[info exists env(OKAWEAVE_LAYOUT_DESIGN)]} {
    set design_file [file normalize $env(OKAWEAVE_LAYOUT_DESIGN)]
}
if {[catch {source $design_file} message]} {
    puts stderr "layout: can't read the design $design_file: $message"
    quit 1 -noprompt
}

namespace eval okaweave::fbdda::layout {
    variable design $okaweave::fbdda::design

    # routing pitches in um
    variable bus_pitch 0.5
    variable level_pitch 0.6
    variable track_pitch 0.5
    variable wire 0.32
    variable cell_gap 1.5
    variable column_gap 1.5

    # supplies run on wide bus lines and on rails under the channel, so
    # that no column sees more than about a millivolt of drop
    variable supplies {VDD VSS}
    variable supply_wire 1.2
    variable rail_width 2.0

    # schematic ports in order, and the side each enters from
    variable ports {VPP VPN VNP VNN VOP VON VCM IBIAS VDD VSS}
    variable outputs {VOP VON}
}

# size of a role's finger and its model
proc okaweave::fbdda::layout::role {name} {
    variable design
    if {![dict exists $design roles $name]} {
        error "layout: no role $name in the design"
    }
    set role [dict get $design roles $name]
    return [list sky130_fd_pr__[dict get $role model] [dict get $role w] [dict get $role l]]
}

# fingers of a design device, which must come in two-finger units
proc okaweave::fbdda::layout::units {device} {
    variable design
    if {![dict exists $design devices $device]} {
        error "layout: no device $device in the design"
    }
    set fingers [dict get $design devices $device fingers]
    if {$fingers % 2 != 0} {
        error "layout: $device has $fingers fingers, and a row draws two fingers to each drain"
    }
    return [expr {$fingers / 2}]
}

# spread each side's units over rows so that every side reaches every part
# The side furthest behind its share goes next, which interleaves the
# sides evenly along the row.
proc okaweave::fbdda::layout::interleave {counts rows} {
    set total [tcl::mathop::+ {*}[dict values $counts]]
    if {$total % $rows != 0} {
        error "layout: $total units don't fill $rows rows evenly"
    }
    set placed [dict map {side count} $counts {expr 0}]
    set order {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        set lag -1e9
        dict for {side count} $counts {
            set behind [expr {double($count) * $step / $total - [dict get $placed $side]}]
            if {[dict get $placed $side] < $count && $behind > $lag + 1e-9} {
                set best $side
                set lag $behind
            }
        }
        dict incr placed $best
        lappend order $best
    }
    set per_row [expr {$total / $rows}]
    set patterns {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend patterns [lrange $order [expr {$row * $per_row}] [expr {($row + 1) * $per_row - 1}]]
    }
    return $patterns
}

# draw a group of devices that share a flavour, size and source in rows
# sides maps each side letter to {device drain gate}; the nets are the
# block's own, so the cell's pins carry the block's net names.
proc okaweave::fbdda::layout::group {cell role sides source rows} {
    lassign [role $role] model w l
    set pfet [string match *pfet* $model]
    set counts [dict create]
    set drain [dict create]
    set gate [dict create]
    set names [dict create]
    set gates {}
    set drains {}
    dict for {side entry} $sides {
        lassign $entry device drain_net gate_net
        dict set counts $side [units $device]
        dict set drain $side $drain_net
        dict set gate $side $gate_net
        dict set names $side $device
        if {$gate_net ni $gates} {
            lappend gates $gate_net
        }
        if {$drain_net ni $drains && $drain_net ni $gates} {
            lappend drains $drain_net
        }
    }
    set spines [concat $gates $drains [list $source]]
    set wiring [dict create model $model tap [expr {$pfet ? "ntap" : "ptap"}] \
        body [expr {$pfet ? "S" : "B"}] drain $drain gate $gate role $names \
        spines $spines ports [expr {$pfet ? $spines : [concat $spines B]}]]
    set options [dict create w $w l $l ring 0]
    set patterns [interleave $counts $rows]
    okaweave::draw::row_check layout $options
    okaweave::draw::row_length_check layout [expr {2 * [llength [lindex $patterns 0]]}]

    # The row engine names the source S, so the block's source net takes
    # that place and the wiring maps S onto it.
    load $cell -silent
    set layout [okaweave::draw::rows $cell $options $patterns \
        [rename_source $wiring $source]]
    set nets [dict create S $source]
    if {!$pfet} {
        dict set nets B VSS
    }
    relabel $cell $nets
    save $cell
    return [dict create cell $cell body "" rename $nets layout $layout]
}

# the row engine's wiring with S standing for the source net
proc okaweave::fbdda::layout::rename_source {wiring source} {
    set spines [lmap net [dict get $wiring spines] {expr {$net eq $source ? "S" : $net}}]
    set ports [lmap net [dict get $wiring ports] {expr {$net eq $source ? "S" : $net}}]
    dict set wiring spines $spines
    dict set wiring ports $ports
    if {[dict get $wiring body] eq "S"} {
        dict set wiring body S
    }
    return $wiring
}

# draw a library cell and name its pins by the block's nets
proc okaweave::fbdda::layout::library {cell call nets} {
    load $cell -silent
    set layout [okaweave::[lindex $call 0] {*}[lrange $call 1 end]]
    relabel $cell $nets
    save $cell
    return [dict create cell $cell body "" rename $nets layout $layout]
}

# give each pin of a drawn cell the block's name for its net
# A flattened block keeps every label, so a cell's S or B would otherwise
# name a net of the block's.
proc okaweave::fbdda::layout::relabel {cell nets} {
    foreach pin [dict get $okaweave::draw::pins $cell] {
        lassign $pin name layer x1 y1 x2 y2
        if {![dict exists $nets $name]} {
            continue
        }
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        select area label
        setlabel text [dict get $nets $name]
        select clear
    }
}

# pins of a placed cell in the block's frame, with the net each carries
# Each pin gets an exit: a point where a wire can leave it to the right
# on metal2, or downward on metal2 out of the cell's bottom edge.
proc okaweave::fbdda::layout::exits {placed} {
    set cell [dict get $placed cell]
    set rename [dict get $placed rename]
    lassign [dict get $placed origin] x0 y0
    set result {}
    foreach pin [dict get $okaweave::draw::pins $cell] {
        lassign $pin name layer x1 y1 x2 y2
        set net [expr {[dict exists $rename $name] ? [dict get $rename $name] : $name}]
        set kind [dict get $placed kind]
        switch -- $kind {
            rows {
                if {$name eq "B"} {
                    # bottom tap, left through a via beside the spines
                    lappend result [list $net right [expr {$x0 + $x2 - 0.2}] [expr {$y0 + ($y1 + $y2) / 2.0}] via]
                } else {
                    # the net's highest track ends on its spine
                    lappend result [list $net right [expr {$x0 + ($x1 + $x2) / 2.0}] [expr {$y0 + $y2 - 0.16}] track]
                }
            }
            res {
                if {$name eq "B"} {
                    lassign [dict get $placed layout ring centre] - ring_bottom
                    lappend result [list $net down [expr {$x0 + $x2 + 1.0}] [expr {$y0 + $ring_bottom}] metal1]
                } elseif {$y1 < 0.5} {
                    lappend result [list $net down [expr {$x0 + ($x1 + $x2) / 2.0}] [expr {$y0 + $y1}] metal2]
                } else {
                    error "layout: $cell pin $name leaves upward, which the router does not take"
                }
            }
            mim {
                # Both plates drop in a strip left of the units: TOP from
                # its spine, BOT from a metal3 tab run under the spine.
                set spine [lsearch -inline -index 0 [dict get $okaweave::draw::pins $cell] TOP]
                set spine_x [expr {([lindex $spine 2] + [lindex $spine 4]) / 2.0}]
                switch -- $name {
                    TOP {
                        lappend result [list $net down [expr {$x0 + $spine_x}] [expr {$y0 + $y1 + 0.25}] metal4]
                    }
                    BOT {
                        lappend result [list $net down [expr {$x0 + $spine_x - 1.0}] [expr {$y0 + ($y1 + $y2) / 2.0}] metal3 [expr {$x0 + $x1 + 0.5}]]
                    }
                    default {
                        error "layout: $cell pin $name has no way out under the array"
                    }
                }
            }
        }
    }
    return $result
}

# bounding box of a cell in um, from its own frame
proc okaweave::fbdda::layout::bbox {cell} {
    set parent [cellname list window]
    load $cell -silent
    select top cell
    set box [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    load $parent -silent
    return $box
}

# stack a via from a lower metal up to a higher one
proc okaweave::fbdda::layout::stack {x y from to} {
    set order {metal1 metal2 metal3 metal4}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set level $first} {$level < $last} {incr level} {
        if {[lindex $order $level] eq "metal3"} {
            okaweave::draw::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        } else {
            okaweave::draw::via $x $y [lindex $order $level] [lindex $order $level+1]
        }
        # pads above metal2 meet the metals' least area
        foreach layer {metal3 metal4} {
            if {[lsearch $order $layer] > $level && [lsearch $order $layer] <= $last} {
                okaweave::draw::rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            }
        }
    }
}

# stack one column's cells upward from a corner, each with room under it
# for its downward wires; returns the column with its cells' exits
# A cell with a floor starts no lower than it.
proc okaweave::fbdda::layout::stack_column {cells sizes x y} {
    variable cell_gap
    variable level_pitch
    set right $x
    set exits {}
    set boxes {}
    foreach placed $cells {
        lassign [dict get $sizes [dict get $placed cell]] left bottom right_edge top
        set downs [expr {[dict get $placed kind] eq "rows" ? 0 : [llength [dict get $okaweave::draw::pins [dict get $placed cell]]]}]
        set y [expr {$y + $downs * $level_pitch}]
        if {[dict exists $placed floor]} {
            set y [expr {max($y, [dict get $placed floor])}]
        }
        set origin [list [okaweave::draw::on_grid [expr {$x - $left}]] [okaweave::draw::on_grid [expr {$y - $bottom}]]]
        dict set placed origin $origin
        lappend boxes [list [dict get $placed cell] [expr {$x}] [expr {$y}] \
            [expr {$x + $right_edge - $left}] [expr {$y + $top - $bottom}]]
        box values 0 0 0 0
        getcell [dict get $placed cell] child 0 0 parent [lindex $origin 0]um [lindex $origin 1]um
        set level [expr {[lindex $origin 1] + $bottom - 1.0}]
        foreach exit [exits $placed] {
            if {[lindex $exit 1] eq "down"} {
                lappend exit $level
                set level [expr {$level - $level_pitch}]
            }
            lappend exits $exit
        }
        set y [expr {[lindex $origin 1] + $top + $cell_gap}]
        set right [expr {max($right, $x + $right_edge - $left)}]
    }
    return [dict create exits $exits right $right top [expr {$y - $cell_gap}] boxes $boxes]
}

# width of a net's wires on the buses
proc okaweave::fbdda::layout::width {net} {
    variable supplies
    variable supply_wire
    variable wire
    expr {$net in $supplies ? $supply_wire : $wire}
}

# one bus line for each net of a column, from its right edge
proc okaweave::fbdda::layout::bus {column} {
    variable bus_pitch
    variable wire
    set nets [lsort -unique [lmap exit [dict get $column exits] {lindex $exit 0}]]
    set bus_left [expr {[dict get $column right] + 0.4}]
    set lines [dict create]
    set edge [expr {$bus_left + 0.5 - $wire / 2.0}]
    foreach net $nets {
        set half [expr {[width $net] / 2.0}]
        set line [okaweave::draw::on_grid [expr {$edge + $half}]]
        dict set lines $net $line
        set edge [expr {$line + $half + $bus_pitch - $wire}]
    }
    dict set column lines $lines
    dict set column bus_left $bus_left
    dict set column bus_right [expr {$edge - $bus_pitch + $wire + 0.5 - $wire / 2.0}]
    return $column
}

# place the columns of the floor plan and the arrays laid over them
# Each column's cells stack upward and its bus runs up its right side,
# one metal1 line a net. Cells leave to their bus on metal2. A channel
# under every column joins the buses on metal2, and tracks are shared by
# nets whose spans don't meet. An array laid over the columns drops its
# plates on metal3 and metal4 past the cells beneath to the channel.
# overlays lists {array anchor offset height}: the array's left edge sits
# offset um right of the anchor and its bottom height um above the cells'
# base. The anchor is a column's left edge by its index, or the left or
# right edge of the array placed before.
proc okaweave::fbdda::layout::build {columns overlays} {
    variable level_pitch
    variable track_pitch
    variable column_gap
    variable wire
    variable ports
    variable outputs
    variable supplies
    variable rail_width

    # cell sizes
    set sizes [dict create]
    foreach cells $columns {
        foreach placed $cells {
            dict set sizes [dict get $placed cell] [bbox [dict get $placed cell]]
        }
    }
    foreach overlay $overlays {
        set mim [lindex $overlay 0]
        dict set sizes [dict get $mim cell] [bbox [dict get $mim cell]]
    }

    # place the columns from left to right above the channel
    set x 0.0
    set buses {}
    set lefts {}
    foreach cells $columns {
        set column [bus [stack_column $cells $sizes $x 1.0]]
        lappend buses $column
        lappend lefts $x
        set x [expr {[dict get $column bus_right] + $column_gap}]
    }
    set block_right [expr {$x - $column_gap}]

    # lay the arrays over the columns
    set drops {}
    set arrays {}
    foreach overlay $overlays {
        lassign $overlay mim anchor offset height
        lassign [dict get $sizes [dict get $mim cell]] left bottom right top
        switch -- $anchor {
            left {set base $previous_left}
            right {set base $previous_right}
            default {set base [lindex $lefts $anchor]}
        }
        set origin [list [okaweave::draw::on_grid [expr {$base + $offset - $left}]] \
            [okaweave::draw::on_grid [expr {1.0 + $height - $bottom}]]]
        dict set mim origin $origin
        box values 0 0 0 0
        getcell [dict get $mim cell] child 0 0 parent [lindex $origin 0]um [lindex $origin 1]um
        foreach exit [exits $mim] {
            lappend drops $exit
        }
        set previous_left [expr {[lindex $origin 0] + $left}]
        set previous_right [expr {[lindex $origin 0] + $right}]
        lappend arrays [list [dict get $mim cell] $previous_left [expr {[lindex $origin 1] + $bottom}] \
            $previous_right [expr {[lindex $origin 1] + $top}]]
        set block_right [expr {max($block_right, [lindex $origin 0] + $right)}]
    }

    # nets that reach more than one column, a plate or the block's edge
    set reach [dict create]
    set spans [dict create]
    foreach column $buses {
        dict for {net line} [dict get $column lines] {
            dict incr reach $net
            dict lappend spans $net $line
        }
    }
    foreach drop $drops {
        dict incr reach [lindex $drop 0] 2
        dict lappend spans [lindex $drop 0] [lindex $drop 2]
    }
    set global {}
    dict for {net count} $reach {
        if {$count > 1 || $net in $ports} {
            lappend global $net
            if {$net in $outputs} {
                dict lappend spans $net $block_right
            } elseif {$net in $ports} {
                dict lappend spans $net -2.0
            }
        }
    }

    # share tracks between nets whose spans leave 1 um between them
    set order [lsort -command [list apply {{spans a b} {
        expr {[tcl::mathfunc::min {*}[dict get $spans $a]] < [tcl::mathfunc::min {*}[dict get $spans $b]] ? -1 : 1}
    }} $spans] $global]
    set ends {}
    set tracks [dict create]
    foreach net $order {
        if {$net in $supplies} {
            continue
        }
        set from [tcl::mathfunc::min {*}[dict get $spans $net]]
        set to [tcl::mathfunc::max {*}[dict get $spans $net]]
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $from - 1.0} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $to
        } else {
            lset ends $index $to
        }
        dict set tracks $net [okaweave::draw::on_grid [expr {-3.0 - $index * $track_pitch}]]
    }

    # a rail for each supply under the lowest track
    set rail [expr {-3.0 - ([llength $ends] - 1) * $track_pitch - $wire / 2.0 - 0.4 - $rail_width / 2.0}]
    foreach net $supplies {
        dict set tracks $net [okaweave::draw::on_grid $rail]
        set rail [expr {$rail - $rail_width - 0.4}]
    }

    # route each column to its bus
    foreach column $buses {
        set lines [dict get $column lines]
        set bus_left [dict get $column bus_left]
        set ends [dict create]
        foreach exit [dict get $column exits] {
            lassign $exit net direction ex ey kind level
            set line [dict get $lines $net]
            if {$direction eq "right"} {
                if {$kind eq "via"} {
                    okaweave::draw::via $ex $ey metal1 metal2
                }
                okaweave::draw::strap metal2 $wire $ex $ey $line $ey
                okaweave::draw::via $line $ey metal1 metal2
                dict lappend ends $net $ey
            } else {
                # Drop on the pin's own metal (metal2 from a ring's metal1)
                # out of the cell, come down to metal1 below it, cross under
                # the column on metal1, then over the bus on metal2. A MIM
                # plate's metal3 and metal4 leave the cell before any via,
                # away from the bottom plates.
                set drop $kind
                if {$kind eq "metal1"} {
                    okaweave::draw::via $ex $ey metal1 metal2
                    set drop metal2
                }
                set width [expr {$drop in {metal3 metal4} ? 0.5 : $wire}]
                okaweave::draw::strap $drop $width $ex $ey $ex $level
                stack $ex $level metal1 $drop
                set turn [expr {$bus_left - 0.3}]
                okaweave::draw::strap metal1 $wire $ex $level $turn $level
                okaweave::draw::via $turn $level metal1 metal2
                okaweave::draw::strap metal2 $wire $turn $level $line $level
                okaweave::draw::via $line $level metal1 metal2
                dict lappend ends $net $level
            }
        }

        # run each line over its ends, down to the channel for a global net
        dict for {net line} $lines {
            set levels [dict get $ends $net]
            set low [tcl::mathfunc::min {*}$levels]
            set high [tcl::mathfunc::max {*}$levels]
            if {[dict exists $tracks $net] && $net in $supplies} {
                set track [dict get $tracks $net]
                foreach dx {-0.3 0.3} {
                    foreach dy {-0.5 0.0 0.5} {
                        okaweave::draw::via [expr {$line + $dx}] [expr {$track + $dy}] metal1 metal2
                    }
                }
                set low [expr {min($low, $track - 0.5)}]
            } elseif {[dict exists $tracks $net]} {
                set track [dict get $tracks $net]
                okaweave::draw::via $line $track metal1 metal2
                set low [expr {min($low, $track)}]
            }

            okaweave::draw::strap metal1 [width $net] $line $low $line $high
        }
    }

    # drop each plate past the cells beneath to its track
    foreach drop $drops {
        lassign $drop net direction ex ey kind tab
        set level -1.2
        if {$tab ne ""} {
            okaweave::draw::strap metal3 0.5 $ex $ey $tab $ey
        }
        set width [expr {$kind in {metal3 metal4} ? 0.5 : $wire}]
        okaweave::draw::strap $kind $width $ex $ey $ex $level
        stack $ex $level metal1 $kind
        set track [dict get $tracks $net]
        okaweave::draw::strap metal1 $wire $ex $level $ex $track
        okaweave::draw::via $ex $track metal1 metal2
    }

    # channel tracks, ports labelled at the block's edge
    foreach net $global {
        set track [dict get $tracks $net]
        set left [tcl::mathfunc::min {*}[dict get $spans $net]]
        set right [tcl::mathfunc::max {*}[dict get $spans $net]]
        set thick [expr {$net in $supplies ? $rail_width : $wire}]
        okaweave::draw::strap metal2 $thick $left $track $right $track
        if {$net in $ports} {
            set end [expr {$net in $outputs ? $right - 0.5 : $left + 0.5}]
            okaweave::draw::rect metal2 [expr {$end - 0.5}] [expr {$track - $thick / 2.0}] [expr {$end + 0.5}] [expr {$track + $thick / 2.0}]
            label $net c metal2
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }

    # area table: each cell's box and the arrays over it
    set table [list "| cell | box um | area um2 | under |" "|---|---|---|---|"]
    foreach column $buses {
        foreach box [dict get $column boxes] {
            lassign $box cell x1 y1 x2 y2
            set over {}
            foreach array $arrays {
                lassign $array name ax1 ay1 ax2 ay2
                if {$ax1 < $x2 && $ax2 > $x1 && $ay1 < $y2 && $ay2 > $y1} {
                    lappend over [string map {fbdda_ ""} $name]
                }
            }
            lappend table [format "| %s | %.2f x %.2f | %.0f | %s |" [string map {fbdda_ ""} $cell] \
                [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] [join $over {, }]]
        }
    }
    foreach array $arrays {
        lassign $array name x1 y1 x2 y2
        lappend table [format "| %s | %.2f x %.2f | %.0f | (laid over the cells) |" [string map {fbdda_ ""} $name] \
            [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
    }
    variable area_table $table

    # name every inner net on its first bus line
    set named {}
    foreach column $buses {
        dict for {net line} [dict get $column lines] {
            if {$net in $ports || $net in $named} {
                continue
            }
            set levels [lsort -real [lmap exit [dict get $column exits] {
                expr {[lindex $exit 0] eq $net ? ([lindex $exit 1] eq "right" ? [lindex $exit 3] : [lindex $exit 5]) : 1e9}
            }]]
            set y [lindex $levels 0]
            okaweave::draw::rect metal1 [expr {$line - $wire / 2.0}] [expr {$y - $wire / 2.0}] [expr {$line + $wire / 2.0}] [expr {$y + $wire / 2.0}]
            label $net c metal1
            lappend named $net
        }
    }
}

# the block's groups, columns and nets
proc okaweave::fbdda::layout::draw {} {
    variable design
    set cells [dict get $design cells]
    set pair [lrange [dict get $cells input_pair call] 0 end]

    # both input pairs about one centre in one p-tap ring
    if {[lindex $pair 0] ne "pair_quad"} {
        error "layout: the input pairs are drawn by pair_quad, and the design gives [lindex $pair 0]"
    }
    set inputs [library fbdda_inputs $pair {D1 X1 D2 X2 D3 X2 D4 X1 G1 VPP G2 VPN G3 VNP G4 VNN S1 TP S2 TN B VSS}]
    dict set inputs kind rows

    # nfet groups on VSS
    lassign [role bias_n] - tail_w tail_l
    set tails [library fbdda_tails [list pair_centroid -w $tail_w -l $tail_l \
        -fingers [units MT] -ratio [expr {2 * [units MT]}]] {D1 TP D2 TN G1 IBIAS G2 IBIAS S VSS B VSS}]
    dict set tails kind rows
    set bias [group fbdda_bias bias_n {
        A {MB IBIAS IBIAS} B {MSP PB IBIAS} C {MRL RL IBIAS}
        D {MS Y1 IBIAS} E {MS Y2 IBIAS} F {MCT CT IBIAS}
    } VSS 2]
    set cmfb [group fbdda_cmfb cmfb_n {A {MC1-MC2 CG VS} B {MC1-MC2 CR VCM}} CT 1]
    set cascode [group fbdda_cascode input {A {MRC PL VCM}} RL 1]
    set float_na [group fbdda_float_na float_n {A {MFN X1 NB}} Y1 1]
    set float_nb [group fbdda_float_nb float_n {A {MFN X2 NB}} Y2 1]
    set string_n [group fbdda_string_n float_n {A {D4 NB NB}} N1 1]
    set output_n [group fbdda_output_n out_n {A {M10 VOP Y1} B {M10 VON Y2} C {D3 N1 N1}} VSS 1]

    # pfet groups, each in an n-well on its source
    lassign [role load] - load_w load_l
    set loads [library fbdda_loads [list pair_interdigitated -device pfet_01v8 -w $load_w -l $load_l \
        -fingers [units M5-M6] -ratio [expr {2 * [units M5-M6]}]] {D1 X1 D2 X2 G1 PL G2 PL S VDD}]
    dict set loads kind rows
    set load_reference [group fbdda_load_reference load {A {MLR PD PL} B {MSN NB PL}} VDD 1]
    set load_cmfb [group fbdda_load_cmfb cmfb_p {A {M7-M8 X1 CG} B {M7-M8 X2 CG} C {MCD CG CG} D {MCD CR CR}} VDD 1]
    set output_p [group fbdda_output_p out_p {A {M9 VOP X1} B {M9 VON X2} C {D1 P1 P1}} VDD 1]
    set float_pa [group fbdda_float_pa float_p {A {MFP Y1 PB}} X1 1]
    set float_pb [group fbdda_float_pb float_p {A {MFP Y2 PB}} X2 1]
    set string_p [group fbdda_string_p float_p {A {D2 PB PB}} P1 1]
    set cascode_p [group fbdda_cascode_p float_p {A {MLC PL PB}} PD 1]
    foreach name {bias cmfb cascode float_na float_nb string_n output_n load_reference load_cmfb output_p float_pa float_pb string_p cascode_p} {
        dict set $name kind rows
    }

    # resistors and capacitors
    set rc_call [dict get $cells rc call]
    set rc_a [library fbdda_rc_a $rc_call {P X1 N ZA B VSS}]
    set rc_b [library fbdda_rc_b $rc_call {P X2 N ZB B VSS}]
    set rcm [library fbdda_rcm [dict get $cells rcm call] {P VOP N VON TAP VS B VSS}]
    foreach name {rc_a rc_b rcm} {
        dict set $name kind res
    }
    set cc_call [concat mim_array [dict get $cells cc mim] -dummies 0 -ring 0]
    set ccm_call [concat mim_array [dict get $cells ccm mim] -dummies 0 -ring 0]
    set cc_a [library fbdda_cc_a $cc_call {TOP ZA BOT VOP}]
    set cc_b [library fbdda_cc_b $cc_call {TOP ZB BOT VON}]
    set ccm_a [library fbdda_ccm_a $ccm_call {TOP VS BOT VOP}]
    set ccm_b [library fbdda_ccm_b $ccm_call {TOP VS BOT VON}]
    foreach name {cc_a cc_b ccm_a ccm_b} {
        dict set $name kind mim
    }

    # Rc keeps out from under the Miller capacitors.
    foreach name {rc_a rc_b} {
        dict set $name floor 64.0
    }

    # floor plan, inputs on the left and outputs on the right
    load fbdda -silent
    set columns [list \
        [list $inputs $cascode $cmfb] \
        [list $tails $bias $output_n] \
        [list $loads $load_cmfb $output_p] \
        [list $float_pa $float_pb $string_p $cascode_p $rc_a] \
        [list $float_na $float_nb $string_n $load_reference $rcm $rc_b]]
    set overlays [list [list $cc_a 1 2.5 0] [list $ccm_b right 1.5 76] \
        [list $ccm_a left 2.0 62.5] [list $cc_b left 2.0 0]]
    build $columns $overlays
    save fbdda
}

# A test sources the procs alone.
if {[info exists okaweave_layout_procs]} {
    return
}

# build into the output folder and write the GDS
if {![info exists env(OKAWEAVE_LAYOUT_DIR)]} {
    puts stderr "layout: no output folder in OKAWEAVE_LAYOUT_DIR"
    quit 1 -noprompt
}
set output [file normalize $env(OKAWEAVE_LAYOUT_DIR)]
file mkdir $output
cd $output
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
if {[catch {okaweave::fbdda::layout::draw} message]} {
    puts stderr "layout: $message\n$::errorInfo"
    quit 1 -noprompt
}
load fbdda -silent
select top cell
set area [lmap value [select bbox] {expr {$value * 0.005}}]
gds write [file join $output fbdda.gds]
lassign $area left bottom right top
set channel [open [file join $output area.md] w]
puts $channel "Written by fbdda/layout.tcl (make layout)."
puts $channel ""
puts $channel [join $okaweave::fbdda::layout::area_table \n]
puts $channel [format "| fbdda | %.2f x %.2f | %.0f | |" [expr {$right - $left}] [expr {$top - $bottom}] [expr {($right - $left) * ($top - $bottom)}]]
close $channel
puts [format "layout: fbdda drawn %.2f x %.2f um, %.0f um2" [expr {$right - $left}] [expr {$top - $bottom}] [expr {($right - $left) * ($top - $bottom)}]]
quit -noprompt
