# FBDDA bench level tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root fbdda benches levels.tcl]
source $script
set scratch [file join [tcltest::temporaryDirectory] fbdda_levels_[pid]]
file delete -force $scratch
file mkdir $scratch

set design {vcm 1.09 wiring 0.25e-12 node_wiring 0.1e-12}

# the .param lines of a written file as a dict
proc params {text} {
    set values {}
    foreach {- name value} [regexp -all -inline -line {^\.param (\w+)=(\S+)$} $text] {
        dict set values $name $value
    }
    return $values
}

# run the script as make runs it; returns its exit status and output
proc run_levels {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

puts "levels: the schematic's and the layout's levels"
test levels-schematic "the schematic's file carries VCM and both pre-layout loads" -body {
    params [okaweave::fbdda::write_levels $design]
} -result {vcm_level 1.09 output_wiring 0.25e-12 node_wiring 0.1e-12}
test levels-layout "the layout's file keeps VCM and writes both loads as 0" -body {
    set text [okaweave::fbdda::write_levels $design 1]
    list [params $text] [regexp -line {^\* For an extracted netlist} $text]
} -result {{vcm_level 1.09 output_wiring 0 node_wiring 0} 1}

puts "levels: designs that must fail"
test levels-missing "a design without node_wiring fails in either mode" -body {
    lmap layout {0 1} {
        catch {okaweave::fbdda::write_levels {vcm 1.09 wiring 0.25e-12} $layout} message
        set message
    }
} -result [lrepeat 2 "levels: the design has no number for node_wiring"]
test levels-garbled "a design with a garbled VCM fails in the layout mode too" -body {
    catch {okaweave::fbdda::write_levels {vcm 1.0.9 wiring 0.25e-12 node_wiring 0.1e-12} 1} message
    set message
} -result "levels: the design has no number for vcm"

puts "levels: the script"
test levels-script-layout "--layout writes the file with both loads at 0 and VCM from the sizing" -body {
    set out [file join $scratch layout.spice]
    lassign [run_levels --layout $out] status output
    set channel [open $out]
    set values [params [read $channel]]
    close $channel
    list $status [dict get $values output_wiring] [dict get $values node_wiring] \
        [string is double -strict [dict get $values vcm_level]]
} -result {0 0 0 1}
test levels-script-usage "no output file ends with status 2" -body {
    lindex [run_levels --layout] 0
} -result 2
test levels-script-missing "a design file that isn't there ends with status 1 and writes nothing" -body {
    set out [file join $scratch missing.spice]
    lassign [run_levels $out [file join $scratch nothing.tcl]] status output
    list $status [file exists $out] [string match "*can't read*" $output]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
