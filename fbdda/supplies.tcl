# FBDDA netlist with lumped supplies

# Usage: tclsh fbdda/supplies.tcl EXTRACTED.spice OUT.spice
#
# signoff's extraction with resistance gives VDD and VSS a mesh of about
# 11000 resistors through every tap and ring, which takes the transient
# benches past 20 minutes a corner. This copy joins every piece of the
# two supply nets into one node each and keeps every other resistor and
# every capacitor as extracted.

set supplies {VDD VSS}

# the supply that a node belongs to, or ""
proc supply_of {node} {
    foreach supply $::supplies {
        if {$node eq $supply || [string match ${supply}__* $node]} {
            return $supply
        }
    }
    return ""
}

# a node with its supply pieces joined
proc joined {node} {
    set supply [supply_of $node]
    expr {$supply eq "" ? $node : $supply}
}

# Rewrite the netlist's text. Returns the new text and the counts of
# resistors dropped and kept. A netlist without one subcircuit, or whose
# ports lack a supply, is refused.
proc lump_supplies {text} {
    set lines [split $text \n]
    set subcircuits [lsearch -all -regexp $lines {^\.subckt\s}]
    if {[llength $subcircuits] != 1} {
        error "supplies: the netlist must hold one subcircuit, found [llength $subcircuits]"
    }
    set ports [lrange [lindex $lines [lindex $subcircuits 0]] 2 end]
    foreach supply $::supplies {
        if {$supply ni $ports} {
            error "supplies: the subcircuit has no port $supply"
        }
    }
    if {[lsearch -regexp $lines {^\.ends}] < 0} {
        error "supplies: the subcircuit has no .ends"
    }

    set result {}
    set dropped 0
    set kept 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index $line 0]]
        switch -- $kind {
            R - C {
                if {[llength $fields] != 4} {
                    error "supplies: can't read '$line'"
                }
                lassign $fields name first second value
                set first [joined $first]
                set second [joined $second]
                if {$first eq $second && [supply_of $first] ne ""} {
                    if {$kind eq "R"} {
                        incr dropped
                    }
                    continue
                }
                if {$kind eq "R"} {
                    incr kept
                }
                lappend result "$name $first $second $value"
            }
            X {
                # the nodes run up to the kit model
                set model [lsearch -regexp [lrange $fields 1 end] {^sky130_}]
                if {$model < 0} {
                    error "supplies: no kit model in '$line'"
                }
                set nodes [lrange $fields 1 $model]
                lappend result [join [list [lindex $fields 0] {*}[lmap node $nodes {joined $node}] \
                    {*}[lrange $fields [expr {$model + 1}] end]]]
            }
            + {
                error "supplies: a continuation line is not expected: '$line'"
            }
            default {
                lappend result $line
            }
        }
    }
    return [list [join $result \n] $dropped $kept]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh fbdda/supplies.tcl EXTRACTED.spice OUT.spice"
        exit 2
    }
    lassign $argv in out
    if {[catch {
        set channel [open $in]
        set text [read $channel]
        close $channel
        lassign [lump_supplies $text] text dropped kept
    } message]} {
        puts stderr $message
        exit 1
    }
    set channel [open $out.new w]
    puts $channel "* Written by fbdda/supplies.tcl from $in, with VDD and VSS lumped"
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.new $out
    puts "supplies: dropped $dropped supply resistors, kept $kept, wrote $out"
}
