# Matched MOS rows

# draw rows of matched fingers with their tracks, spines and taps
# rows gives each row's two-finger units from the left, as sides named in
# wiring. wiring holds the kit model, the tap kind (ptap, or ntap in an
# n-well drawn here), each side's drain, gate and role, the nets that get a
# spine from left to right, and the port order. An optional body S ties
# the taps to the spine of S in place of a B port. An optional source
# gives a side its own source net in place of S; the sides of one row
# share their source diffusion, so they must share that net. Dummies take
# their row's source net on every terminal.
proc okaweave::draw::rows {cell options rows wiring} {
    set model [dict get $wiring model]
    set tap_kind [dict get $wiring tap]
    set drain [dict get $wiring drain]
    set gate [dict get $wiring gate]
    set role [dict get $wiring role]
    set ports [dict get $wiring ports]
    set body [expr {[dict exists $wiring body] ? [dict get $wiring body] : "B"}]
    set source [dict create]
    foreach side [dict keys $drain] {
        dict set source $side [expr {[dict exists $wiring source $side] ? [dict get $wiring source $side] : "S"}]
    }
    set w [dict get $options w]
    set l [dict get $options l]
    set units [llength [lindex $rows 0]]
    set fingers [expr {2 * $units + 2}]
    set row_cell ${cell}_row
    set shape [device $row_cell $model [list w $w l $l nf $fingers guard 0 topc 1 botc 0]]
    dict with shape {}
    if {abs($pitch - ($l + 0.29)) > 0.006} {
        error "rows: kit finger pitch $pitch um, expected [expr {$l + 0.29}] um for L = $l um"
    }

    set track_pitch 0.6
    set spines [dict create]
    foreach net [dict get $wiring spines] index [lsearch -all [dict get $wiring spines] *] {
        dict set spines $net [expr {$xhi + 0.6 + $index * 0.62}]
    }
    # Taps stop short of the spines, which cross the taps between rows.
    set left [expr {$xlo - 1.0}]
    set right [expr {$xhi + 0.36}]
    set devices {}
    set tracks [dict create]
    set y 0.0

    set tap_levels {}
    foreach pattern $rows {
        # tap under the row
        tap $tap_kind $left $right $y
        lappend tap_levels $y

        # place the row and its tracks
        set row_source [lsort -unique [lmap side $pattern {dict get $source $side}]]
        if {[llength $row_source] != 1} {
            error "rows: a row can't join the sources [join $row_source {, }], which would share its diffusion"
        }
        set sd_nets [list $row_source]
        set g_nets {}
        foreach side [dict keys $drain] {
            if {$side ni $pattern} {
                continue
            }
            if {[dict get $drain $side] ni $sd_nets} {
                lappend sd_nets [dict get $drain $side]
            }
            if {[dict get $gate $side] ni $g_nets} {
                lappend g_nets [dict get $gate $side]
            }
        }
        set origin [on_grid [expr {$y + $track_pitch + ([llength $sd_nets] - 1) * $track_pitch + 0.45 - $ylo}]]
        set sd_tracks [dict create]
        foreach net $sd_nets index [lsearch -all $sd_nets *] {
            dict set sd_tracks $net [expr {$origin + $ylo - 0.45 - $index * $track_pitch}]
        }
        set g_tracks [dict create]
        foreach net $g_nets index [lsearch -all $g_nets *] {
            dict set g_tracks $net [expr {$origin + $pad_hi + 0.35 + $index * $track_pitch}]
        }
        getcell $row_cell child 0 0 parent 0um ${origin}um

        # drop source and drain contacts to their tracks
        for {set contact 0} {$contact <= $fingers} {incr contact} {
            set x [expr {$xlo + 0.145 + $contact * $pitch}]
            if {$contact % 2 == 1 || $contact == 0 || $contact == $fingers} {
                set net $row_source
            } else {
                set net [dict get $drain [lindex $pattern [expr {$contact / 2 - 1}]]]
            }
            set track [dict get $sd_tracks $net]
            rect metal1 [expr {$x - 0.115}] $track [expr {$x + 0.115}] [expr {$origin + $ylo + 0.05}]
            via $x $track metal1 metal2
            dict lappend tracks $net [list $x $track]
        }

        # raise gates to their tracks, tie dummies to their outer contact
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set x [expr {$xlo + 0.145 + ($finger + 0.5) * $pitch}]
            if {$finger == 0 || $finger == $fingers - 1} {
                set outer [expr {$finger == 0 ? $x - $pitch / 2.0 : $x + $pitch / 2.0}]
                rect metal1 [expr {$outer - 0.115}] [expr {$origin + $yhi - 0.05}] \
                    [expr {$outer + 0.115}] [expr {$origin + $pad_hi}]
                rect metal1 $outer [expr {$origin + $pad_lo}] $x [expr {$origin + $pad_hi}]
                lappend devices [dict create model $model w $w l $l \
                    d $row_source g $row_source s $row_source b $body role dummy]
                continue
            }
            set side [lindex $pattern [expr {($finger - 1) / 2}]]
            set net [dict get $gate $side]
            set track [dict get $g_tracks $net]
            strap metal1 0.32 $x [expr {$origin + $pad_lo + 0.16}] $x $track
            via $x $track metal1 metal2
            dict lappend tracks $net [list $x $track]
            lappend devices [dict create model $model w $w l $l \
                d [dict get $drain $side] g $net s $row_source b $body role [dict get $role $side]]
        }
        set y [expr {[tcl::mathfunc::max {*}[dict values $g_tracks]] + $track_pitch}]
    }

    # join tracks on labelled spines
    dict for {net spine} $spines {
        if {![dict exists $tracks $net]} {
            error "rows: no device reaches $net"
        }
        set levels [lsort -real -unique [lmap point [dict get $tracks $net] {lindex $point 1}]]
        foreach level $levels {
            set start [tcl::mathfunc::min {*}[lmap point [dict get $tracks $net] {
                expr {[lindex $point 1] == $level ? [lindex $point 0] : 1e9}
            }]]
            strap metal2 0.32 $start $level $spine $level
            via $spine $level metal1 metal2
        }
        pin $net metal1 [expr {[lsearch $ports $net] + 1}] [expr {$spine - 0.16}] [expr {[lindex $levels 0] - 0.16}] \
            [expr {$spine + 0.16}] [expr {[lindex $levels end] + 0.16}]
    }

    # close with a top tap and join the taps
    tap $tap_kind $left $right $y
    lappend tap_levels $y
    strap metal1 0.32 [expr {$xlo - 0.7}] 0.0 [expr {$xlo - 0.7}] $y
    if {$body eq "B"} {
        pin B metal1 [expr {[lsearch $ports B] + 1}] [expr {$left + 0.06}] -0.145 [expr {$right - 0.06}] 0.145
    } else {
        # run the bottom tap under the other spines to the body's spine
        set spine [dict get $spines $body]
        set lowest [tcl::mathfunc::min {*}[lmap point [dict get $tracks $body] {lindex $point 1}]]
        rect metal1 [expr {$right - 0.06}] -0.145 [expr {$spine + 0.16}] 0.145
        rect metal1 [expr {$spine - 0.16}] -0.145 [expr {$spine + 0.16}] $lowest
    }

    # well around rows and taps
    if {$tap_kind eq "ntap"} {
        rect nwell [expr {$left - 0.18}] -0.385 [expr {$right + 0.18}] [expr {$y + 0.385}]
    }

    # Guard ring 0.7 um clear of everything drawn, which keeps the p+
    # implants that Magic grows on output 0.45 um apart. Each tap joins the
    # ring on the left.
    set guard {}
    if {[dict exists $options ring] && [dict get $options ring] > 0} {
        select top cell
        lassign [lmap value [select bbox] {expr {$value * 0.005}}] cell_left cell_bottom cell_right cell_top
        select clear
        set guard [ring ptap [expr {$cell_left - 0.7}] [expr {$cell_bottom - 0.7}] \
            [expr {$cell_right + 0.7}] [expr {$cell_top + 0.7}] [dict get $options ring]]
        set ring_x [lindex [dict get $guard centre] 0]
        foreach level $tap_levels {
            rect metal1 $ring_x [expr {$level - 0.145}] [expr {$left + 0.06}] [expr {$level + 0.145}]
        }
    }

    set area 0.0
    foreach device $devices {
        if {[dict get $device role] ne "dummy"} {
            set area [expr {$area + $w * $l}]
        }
    }
    set layout [dict create cell $cell ports $ports devices $devices device_area_um2 $area]
    if {$guard ne ""} {
        dict set layout ring $guard
    }
    return $layout
}
