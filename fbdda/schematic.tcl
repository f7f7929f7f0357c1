# FBDDA schematic writer

# Usage: tclsh fbdda/schematic.tcl OUT.sch [DESIGN.tcl]
# Types out fbdda.sch from the hand sizing: one kit symbol for every
# finger, joined by net labels, so the schematic, the sizing and the
# layout's finger count agree. Dummies are left to the layout.

set here [file dirname [file normalize [info script]]]
source [file join $here sizing extract.tcl]

namespace eval okaweave::fbdda::schematic {
    variable pin_cache
    variable symbols [file join $::env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr]

    # ports in netlist order
    variable ports {
        VPP ipin VPN ipin VNP ipin VNN ipin VOP opin VON opin
        VCM ipin IBIAS ipin VDD iopin VSS iopin
    }

    # device groups: instance, sizing entry, drain gate source body
    # Side A drives VOP from X1, side B drives VON from X2. The floating
    # pfets, D2 and MLC sit in wells on their sources. MLC and MRC hold the
    # fixed load's reference chain at the VDS that M5, M6 and the tails
    # see, so the copies carry no surplus into X1 and X2.
    variable transistors {
        MB    MB      {IBIAS IBIAS VSS VSS}
        MTP   MT      {TP IBIAS VSS VSS}
        MTN   MT      {TN IBIAS VSS VSS}
        M1    M1-M4   {X1 VPP TP VSS}
        M2    M1-M4   {X2 VPN TP VSS}
        M3    M1-M4   {X2 VNP TN VSS}
        M4    M1-M4   {X1 VNN TN VSS}
        M5    M5-M6   {X1 PL VDD VDD}
        M6    M5-M6   {X2 PL VDD VDD}
        M7    M7-M8   {X1 CG VDD VDD}
        M8    M7-M8   {X2 CG VDD VDD}
        M9A   M9      {VOP X1 VDD VDD}
        M9B   M9      {VON X2 VDD VDD}
        M10A  M10     {VOP Y1 VSS VSS}
        M10B  M10     {VON Y2 VSS VSS}
        MFPA  MFP     {Y1 PB X1 X1}
        MFPB  MFP     {Y2 PB X2 X2}
        MFNA  MFN     {X1 NB Y1 VSS}
        MFNB  MFN     {X2 NB Y2 VSS}
        MSA   MS      {Y1 IBIAS VSS VSS}
        MSB   MS      {Y2 IBIAS VSS VSS}
        D1    D1      {P1 P1 VDD VDD}
        D2    D2      {PB PB P1 P1}
        MSP   MSP     {PB IBIAS VSS VSS}
        D3    D3      {N1 N1 VSS VSS}
        D4    D4      {NB NB N1 VSS}
        MSN   MSN     {NB PL VDD VDD}
        MLR   MLR     {PD PL VDD VDD}
        MLC   MLC     {PL PB PD PD}
        MRC   MRC     {PL VCM RL VSS}
        MRL   MRL     {RL IBIAS VSS VSS}
        MC1   MC1-MC2 {CG VS CT VSS}
        MC2   MC1-MC2 {CR VCM CT VSS}
        MCT   MCT     {CT IBIAS VSS VSS}
        MCD1  MCD     {CG CG VDD VDD}
        MCD2  MCD     {CR CR VDD VDD}
    }

    # passives: instance, sizing entry, ends
    # The MIM top plate (c0) faces the high-impedance node.
    variable passives {
        CCA  cc  {ZA VOP}
        CCB  cc  {ZB VON}
        RCA  rc  {X1 ZA}
        RCB  rc  {X2 ZB}
        CMA  ccm {VS VOP}
        CMB  ccm {VS VON}
        RCM  rcm {VOP VS VON}
    }
}

# pin offsets of a kit symbol, from its pin boxes, read once a symbol
proc okaweave::fbdda::schematic::pins {symbol} {
    variable symbols
    variable pin_cache
    if {[info exists pin_cache($symbol)]} {
        return $pin_cache($symbol)
    }
    set path [file join $symbols $symbol.sym]
    if {![file readable $path]} {
        error "schematic: can't read the kit symbol $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $text] {
        dict set result $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {[dict size $result] == 0} {
        error "schematic: no pins in the kit symbol $path"
    }
    set pin_cache($symbol) $result
    return $result
}

# one kit symbol with a net label on each pin
proc okaweave::fbdda::schematic::place {lines_name labels_name symbol x y attributes nets} {
    upvar 1 $lines_name lines $labels_name label
    set offsets [pins $symbol]
    lappend lines "C {sky130_fd_pr/$symbol.sym} $x $y 0 0 {$attributes}"
    dict for {pin net} $nets {
        if {![dict exists $offsets $pin]} {
            error "schematic: $symbol has no pin $pin"
        }
        lassign [dict get $offsets $pin] dx dy
        set flip [expr {$dx < 0 || ($dx == 0 && $dy > 0) ? 0 : 1}]
        set name "l[incr label]"
        lappend lines "C {devices/lab_pin.sym} [format %g [expr {$x + $dx}]] [format %g [expr {$y + $dy}]] 0 $flip {name=$name sig_type=std_logic lab=$net}"
    }
}

# fingers of every group, the tail copies by their rule
proc okaweave::fbdda::schematic::fingers {design entry} {
    if {![dict exists $design tail_copies]} {
        error "schematic: the design has no tail_copies"
    }
    if {[dict exists $design tail_copies $entry]} {
        return [okaweave::fbdda::copy_fingers $design $entry]
    }
    if {![dict exists $design devices $entry fingers]} {
        error "schematic: the design has no device $entry"
    }
    return [dict get $design devices $entry fingers]
}

# the whole schematic as text
proc okaweave::fbdda::schematic::write {design} {
    variable ports
    variable transistors
    variable passives
    set lines [list "v {xschem version=3.4.7 file_version=1.2" \
        "* Generated by fbdda/schematic.tcl from fbdda/sizing/design.tcl; do not edit by hand." "}" \
        "G {}" "K {}" "V {}" "S {}" "E {}"]
    set label 0

    # ports
    set number 0
    foreach {port kind} $ports {
        incr number
        lappend lines "C {devices/$kind.sym} -400 [expr {$number * 40}] 0 0 {name=p$number lab=$port sim_pinnumber=$number}"
    }

    # transistors, one row of fingers for each group
    set row 0
    foreach {name entry nets} $transistors {
        if {![dict exists $design devices $entry role]} {
            error "schematic: the design has no device $entry"
        }
        set role [dict get $design roles [dict get $design devices $entry role]]
        set model [dict get $role model]
        set count [fingers $design $entry]
        set y [expr {$row * 160}]
        lappend lines "T {$name, $entry} -200 [expr {$y - 20}] 0 0 0.3 0.3 {}"
        lassign $nets drain gate source body
        for {set finger 1} {$finger <= $count} {incr finger} {
            set x [expr {$finger * 140}]
            set attributes "name=${name}_$finger L=[dict get $role l] W=[dict get $role w] nf=1 mult=1 model=$model spiceprefix=X"
            place lines label $model $x $y $attributes [dict create D $drain G $gate S $source B $body]
        }
        incr row
    }

    # passives, below the transistors
    foreach {name entry nets} $passives {
        if {![dict exists $design passives $entry]} {
            error "schematic: the design has no passive $entry"
        }
        set part [dict get $design passives $entry]
        set model [dict get $part model]
        set y [expr {$row * 160}]
        lappend lines "T {$name, $entry} -200 [expr {$y - 20}] 0 0 0.3 0.3 {}"
        switch -glob -- $model {
            cap_mim_* {
                lassign $nets top bottom
                for {set unit 1} {$unit <= [dict get $part units]} {incr unit} {
                    set attributes "name=${name}_$unit W=[dict get $part w] L=[dict get $part l] MF=1 model=$model spiceprefix=X"
                    place lines label $model [expr {$unit * 140}] $y $attributes [dict create c0 $top c1 $bottom]
                }
            }
            res_high_po_* {
                # a string of segments, with any middle net after half of them
                set segments [dict get $part segments]
                set first [lindex $nets 0]
                set last [lindex $nets end]
                set middle [expr {[llength $nets] == 3 ? [lindex $nets 1] : ""}]
                set from $first
                for {set segment 1} {$segment <= $segments} {incr segment} {
                    if {$segment == $segments} {
                        set to $last
                    } elseif {$middle ne "" && $segment == $segments / 2} {
                        set to $middle
                    } else {
                        set to "${name}_$segment"
                    }
                    set attributes "name=${name}_$segment L=[dict get $part l] model=$model spiceprefix=X mult=1"
                    place lines label $model [expr {$segment * 140}] $y $attributes [dict create P $from M $to B VSS]
                    set from $to
                }
            }
            default {
                error "schematic: no symbol for the passive model $model"
            }
        }
        incr row
    }
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh fbdda/schematic.tcl OUT.sch \[DESIGN.tcl\]"
        exit 2
    }
    lassign $argv out design_file
    if {$design_file eq ""} {
        set design_file [file join $here sizing design.tcl]
    }
    if {[catch {
        set design [okaweave::fbdda::read_generated $design_file okaweave::fbdda::design]
        set text [okaweave::fbdda::schematic::write $design]
    } message]} {
        puts stderr $message
        exit 1
    }
    set channel [open $out.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.new $out
    puts "schematic: wrote $out"
}
