# FBDDA supply lumping tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root fbdda supplies.tcl]
source $script
set case [file join $root tests cases fbdda_supplies_case.spice]
set scratch [file join [tcltest::temporaryDirectory] fbdda_supplies_[pid]]
file delete -force $scratch
file mkdir $scratch

set channel [open $case]
set text [read $channel]
close $channel

# the element lines of a netlist whose name starts with a letter
proc elements {text letter} {
    lsearch -all -inline -regexp [split $text \n] "^$letter"
}

# run the script as make runs it; returns its exit status and output
proc run_supplies {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

puts "supplies: lumping the case netlist"
lassign [lump_supplies $text] lumped dropped kept
test supplies-counts "the four resistors inside one supply are dropped and the other four kept" -body {
    list $dropped $kept
} -result {4 4}
test supplies-resistors "a resistor to a supply piece lands on the supply, and VSSX keeps its pieces" -body {
    elements $lumped R
} -result {{Rw4 x1 x1__label3xt4 12.5} {Rw5 x1__label3xt4 x1__label3xt5 7.25} {Rw6 VSSX__label7xn1 VSSX 4.5} {Rw7 VOP VSS 1e+12}}
test supplies-capacitors "a capacitor inside one supply is dropped, one between the supplies is kept" -body {
    elements $lumped C
} -result {{Cw1 x1__label3xt4 VSS 2e-16} {Cw2 VDD VSS 3e-16} {Cw3 VOP VDD 4e-16}}
test supplies-devices "device nodes join their supply and keep the model and sizes" -body {
    elements $lumped X
} -result {{X0 VOP VPP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1} {X1 VOP x1__label3xt4 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1} {X2 x1__label3xt5 VOP sky130_fd_pr__cap_mim_m3_1 l=10 w=10}}
test supplies-frame "the subcircuit line and the end are kept" -body {
    list [lsearch -inline [split $lumped \n] .subckt*] [lsearch -inline [split $lumped \n] .ends*]
} -result {{.subckt fbdda VPP VOP VDD VSS} {.ends fbdda}}
test supplies-no-piece-left "no node of the form VDD__ or VSS__ is left" -body {
    regexp {V(DD|SS)__} $lumped
} -result 0

puts "supplies: netlists that must fail"
test supplies-no-port "a subcircuit without a VSS port fails" -body {
    lump_supplies [string map {".subckt fbdda VPP VOP VDD VSS" ".subckt fbdda VPP VOP VDD"} $text]
} -returnCodes error -result {supplies: the subcircuit has no port VSS}
test supplies-two-subcircuits "a netlist of two subcircuits fails" -body {
    lump_supplies "$text\n$text"
} -returnCodes error -result {supplies: the netlist must hold one subcircuit, found 2}
test supplies-no-ends "a netlist cut before .ends fails" -body {
    lump_supplies [string range $text 0 [string first .ends $text]-1]
} -returnCodes error -result {supplies: the subcircuit has no .ends}
test supplies-garbled-resistor "a resistor line without its value fails" -body {
    lump_supplies [string map {"Rw4 x1 x1__label3xt4 12.5" "Rw4 x1 x1__label3xt4"} $text]
} -returnCodes error -result {supplies: can't read 'Rw4 x1 x1__label3xt4'}
test supplies-continuation "a continuation line fails" -body {
    lump_supplies [string map {"l=10 w=10" "l=10\n+ w=10"} $text]
} -returnCodes error -result {supplies: a continuation line is not expected: '+ w=10'}
test supplies-no-model "a device line without a kit model fails" -body {
    lump_supplies [string map {"sky130_fd_pr__cap_mim_m3_1 " "cap "} $text]
} -returnCodes error -result {supplies: no kit model in 'X2 x1__label3xt5 VOP cap l=10 w=10'}

puts "supplies: the script"
test supplies-script "the script writes the lumped netlist under its header and prints the counts" -body {
    set out [file join $scratch lumped.spice]
    lassign [run_supplies $case $out] status output
    set channel [open $out]
    set written [read $channel]
    close $channel
    list $status [string match "*dropped 4 supply resistors, kept 4*" $output] \
        [string match "\\* Written by fbdda/supplies.tcl from *" $written] [llength [elements $written R]]
} -result {0 1 1 4}
test supplies-script-missing "a netlist that isn't there ends with status 1 and writes nothing" -body {
    set out [file join $scratch missing.spice]
    lassign [run_supplies [file join $scratch nothing.spice] $out] status output
    list $status [file exists $out]
} -result {1 0}
test supplies-script-usage "one argument ends with status 2" -body {
    lindex [run_supplies $case] 0
} -result 2

# the figures that signoff sim prints for one bench at one corner
proc sim_figures {output bench corner} {
    if {![regexp -line "^$bench $corner: (.*)\$" $output - line]} {
        error "sim_figures: no line for $bench at $corner"
    }
    set values {}
    foreach pair [split $line ,] {
        lassign [split [string trim $pair] =] name value
        dict set values $name $value
    }
    return $values
}

# Both netlists run openloop and op at tt. Lumping the supplies drops the
# source spines' resistance inside the cells too, which moved M9's
# standby current by 2.7 % and the unity-gain frequency by 1.5 % when
# this case was written, so the band is 3 %.
puts "supplies: the built layout's netlist against signoff's whole extraction"
set full [file join $root build extracted fbdda.spice]
set lumped_built [file join $root build layout fbdda_rc.spice]
test supplies-built-figures "openloop and op at tt agree within 3 % on the lumped and the whole netlist" -body {
    foreach file [list $full $lumped_built] {
        if {![file readable $file]} {
            error "no $file; run make layout"
        }
    }
    set figures {}
    foreach {name file} [list full $full lumped $lumped_built] {
        puts "supplies: signoff sim on the $name netlist"
        set output [exec signoff sim [file join $root signoff fbdda.toml] openloop op --corner tt \
            -D extracted=$file --out [file join $scratch sim_$name] 2>@1]
        dict set figures $name [dict merge [sim_figures $output openloop tt] [sim_figures $output op tt]]
    }
    lmap name {gain_db ugf_mhz open_pm_deg idd_ua i9a_ua sat_margin_mv} {
        set whole [dict get $figures full $name]
        set part [dict get $figures lumped $name]
        puts [format "supplies: %s %.4g whole, %.4g lumped" $name $whole $part]
        expr {abs($part - $whole) <= 0.03 * abs($whole) ? "ok" : "$name $part against $whole"}
    }
} -result {ok ok ok ok ok ok}

file delete -force $scratch
cleanupTests
