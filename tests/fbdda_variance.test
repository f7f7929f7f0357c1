# FBDDA variance tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root fbdda variance.tcl]
set cases [file join $root tests cases]
set scratch [file join [tcltest::temporaryDirectory] fbdda_variance_[pid]]
file delete -force $scratch
file mkdir $scratch

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A libs.tech combined continuous models_global.spice]
set figures {nfet_01v8 3.356e-03 pfet_01v8 5.856e-03 pfet_01v8_lvt 1.089e-02}

proc near {value expected band} {
    if {abs($value - $expected) <= $band} {
        return ok
    }
    return "[format %.6g $value] is not within $band of [format %.6g $expected]"
}

# the text of one case file
proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# the devices of one case netlist
proc case_devices {name} {
    return [okaweave::fbdda::variance::read_devices [case_text $name]]
}

# how many lines of the text are exactly the given line
proc count_lines {text line} {
    return [llength [lsearch -all -exact [split $text \n] $line]]
}

# the small case's subcircuit with its step sources
proc small_stepped {} {
    set parsed [case_devices fbdda_variance_small.spice]
    return [okaweave::fbdda::variance::stepped_subcircuit [dict get $parsed text] [dict get $parsed devices]]
}

# the deck of the small case, M1 stepped by 1.5 mV and M5 by 2.5 mV
proc small_deck {} {
    set devices [dict get [case_devices fbdda_variance_small.spice] devices]
    return [okaweave::fbdda::variance::deck [small_stepped] ".lib models.spice tt" levels.spice \
        $devices {M1 0.0015 M5 0.0025}]
}

# a shares dict with every grouped device at zero but the given ones
proc grouped_shares {values} {
    set devices [dict create]
    foreach {group members} $okaweave::fbdda::variance::groups {
        foreach device $members {
            dict set devices $device {cm 0.0 dm 0.0}
        }
    }
    dict for {device figures} $values {
        dict set devices $device $figures
    }
    return [dict create nominal_cm 0.0 nominal_dm 0.0 devices $devices]
}

# the device column of the report's device table, in order
proc report_order {cm_first cm_second} {
    set devices {
        MA {nets {X1 VPP TP VSS} model nfet_01v8 w 10 l 1 fingers 4}
        MB {nets {X1 PL VDD VDD} model pfet_01v8 w 9 l 2 fingers 2}
    }
    set shares [dict create devices [dict create MA [list cm $cm_first dm 0.0] MB [list cm $cm_second dm 0.0]]]
    set table {rows {} cm 0.0 dm 0.0 cm_variance 0.0 dm_variance 0.0}
    set text [okaweave::fbdda::variance::report $table $shares $devices {MA 1e-3 MB 2e-3} "Test report"]
    return [lmap {- device} [regexp -all -inline -line {^\| (\S+) \| [np]fet_01v8 \|} $text] {set device}]
}

set log [join {
    "Note: no compatibility mode selected!"
    "nominal 0.42 -0.01"
    "step M1 plus 1.3 0.03"
    "step M1 minus 0.5 0.01"
    "step M5 plus -0.3 0.02"
    "step M5 minus 0.3 0.02"
} \n]
set log_devices {M1 {fingers 4} M5 {fingers 1}}

puts "variance: the finger sigma"
test variance-sigma-pfet "a pfet_01v8 finger of 9/2 gives the figure over sqrt(18) exactly" -body {
    expr {[okaweave::fbdda::variance::finger_sigma $figures pfet_01v8 9 2] == 5.856e-3 / sqrt(18)}
} -result 1
test variance-sigma-pfet-lvt "a pfet_01v8_lvt finger of 6/1 gives the figure over sqrt(6) exactly" -body {
    expr {[okaweave::fbdda::variance::finger_sigma $figures pfet_01v8_lvt 6 1] == 1.089e-2 / sqrt(6)}
} -result 1
test variance-sigma-nfet "an nfet_01v8 finger of 10/1 takes the kit's factor 1.056 x 0.9895 x 1.0046" -body {
    near [okaweave::fbdda::variance::finger_sigma $figures nfet_01v8 10 1] \
        [expr {3.356e-3 * 1.056 * 0.9895 * 1.0046 / sqrt(10)}] 1e-12
} -result ok
test variance-sigma-nfet-swapped "an nfet_01v8 finger of 1/10 takes 0.9984 x 1.21 x 1.0046" -body {
    near [okaweave::fbdda::variance::finger_sigma $figures nfet_01v8 1 10] \
        [expr {3.356e-3 * 0.9984 * 1.21 * 1.0046 / sqrt(10)}] 1e-12
} -result ok
test variance-sigma-smallest "the kit's smallest pfet, 0.42/0.15, still gives a sigma" -body {
    expr {[okaweave::fbdda::variance::finger_sigma $figures pfet_01v8 0.42 0.15] == 5.856e-3 / sqrt(0.42 * 0.15)}
} -result 1
test variance-sigma-unknown "a model the figures lack fails" -body {
    okaweave::fbdda::variance::finger_sigma $figures nfet_01v8_lvt 10 1
} -returnCodes error -result "variance: the kit gives no mismatch figure for nfet_01v8_lvt"
test variance-sigma-zero "W of 0 and L of 0 both fail" -body {
    lmap size {{0 1} {10 0}} {
        lassign $size w l
        catch {okaweave::fbdda::variance::finger_sigma $figures nfet_01v8 $w $l} message
        set message
    }
} -result [list "variance: nfet_01v8 has no usable size (W '0', L '1')" \
    "variance: nfet_01v8 has no usable size (W '10', L '0')"]
test variance-sigma-negative "a negative W fails" -body {
    okaweave::fbdda::variance::finger_sigma $figures pfet_01v8 -9 2
} -returnCodes error -match glob -result "*has no usable size*"
test variance-sigma-garbled "an L that isn't a number fails" -body {
    okaweave::fbdda::variance::finger_sigma $figures pfet_01v8 9 2u
} -returnCodes error -match glob -result "*has no usable size*"

puts "variance: the kit's figures"
test variance-kit-case "the case file gives each model its own line" -body {
    okaweave::fbdda::variance::kit_figures [file join $cases fbdda_variance_kit.spice] {nfet_01v8 nfet_01v8_lvt pfet_01v8}
} -result {nfet_01v8 3.000e-03 nfet_01v8_lvt 5.000e-03 pfet_01v8 6.000e-03}
test variance-kit-real "the kit's own file gives 3.356e-03 for nfet_01v8" -body {
    okaweave::fbdda::variance::kit_figures $kit {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
} -result {nfet_01v8 3.356e-03 pfet_01v8 5.856e-03 pfet_01v8_lvt 1.089e-02}
test variance-kit-missing-file "a file that isn't there fails" -body {
    okaweave::fbdda::variance::kit_figures [file join $scratch none.spice] {nfet_01v8}
} -returnCodes error -match glob -result "variance: can't read *none.spice"
test variance-kit-missing-model "a model the file lacks fails" -body {
    okaweave::fbdda::variance::kit_figures [file join $cases fbdda_variance_kit.spice] {nfet_01v8 pfet_01v8_hvt}
} -returnCodes error -match glob -result "*gives no mismatch figure for pfet_01v8_hvt"
test variance-kit-garbled "a figure that isn't a number fails" -body {
    okaweave::fbdda::variance::kit_figures [file join $cases fbdda_variance_kit.spice] {pfet_01v8_lvt}
} -returnCodes error -match glob -result "*gives no mismatch figure for pfet_01v8_lvt"

puts "variance: reading the netlist"
test variance-read-devices "fingers are grouped by device and counted, continuation lines joined" -body {
    dict get [case_devices fbdda_variance_small.spice] devices
} -result {M1 {nets {X1 VPP TP VSS} model nfet_01v8 w 10 l 1 fingers 4} M5 {nets {X1 PL VDD VDD} model pfet_01v8 w 9 l 2 fingers 1}}
test variance-read-text "the returned text has no continuation line left" -body {
    set text [dict get [case_devices fbdda_variance_small.spice] text]
    list [regexp -line {^\+} $text] [string match "*XM5_1 X1 PL VDD VDD sky130_fd_pr__pfet_01v8 L=2 *W=9 *" $text]
} -result {0 1}
test variance-read-outside "fingers before and after the subcircuit are left out" -body {
    set devices [dict get [case_devices fbdda_variance_small.spice] devices]
    list [dict keys $devices] [dict get $devices M1 fingers] [dict get $devices M1 w]
} -result {{M1 M5} 4 10}
test variance-read-one "a subcircuit with one finger is read" -body {
    dict get [case_devices fbdda_variance_one.spice] devices
} -result {M5 {nets {X1 PL VDD VDD} model pfet_01v8 w 9 l 2 fingers 1}}
test variance-read-nets "fingers on different gates fail" -body {
    case_devices fbdda_variance_nets.spice
} -returnCodes error -result "variance: the fingers of M1 differ in nets"
test variance-read-width "fingers of different widths fail" -body {
    case_devices fbdda_variance_width.spice
} -returnCodes error -result "variance: the fingers of M1 differ in w"
test variance-read-model "fingers of different models fail" -body {
    case_devices fbdda_variance_model.spice
} -returnCodes error -result "variance: the fingers of M7 differ in model"
test variance-read-other-name "a netlist whose only subcircuit is fbdda_guard fails" -body {
    case_devices fbdda_variance_other_name.spice
} -returnCodes error -result "variance: the netlist has no whole subcircuit fbdda"
test variance-read-no-ends "a subcircuit without .ends fails" -body {
    case_devices fbdda_variance_no_ends.spice
} -returnCodes error -result "variance: the netlist has no whole subcircuit fbdda"
test variance-read-no-transistor "a subcircuit of a resistor and a capacitor fails" -body {
    case_devices fbdda_variance_no_transistor.spice
} -returnCodes error -result "variance: the subcircuit fbdda holds no transistor"
test variance-read-no-size "a finger without W and one without L both fail" -body {
    lmap name {fbdda_variance_no_width.spice fbdda_variance_no_length.spice} {
        catch {case_devices $name} message
        set message
    }
} -result [list "variance: finger 2 of M1 has no W or L" "variance: finger 1 of M1 has no W or L"]

puts "variance: the stepped subcircuit"
test variance-stepped-gates "every finger's gate goes to its device's step node" -body {
    set stepped [small_stepped]
    list [lmap {- finger gate} [regexp -all -inline -line {^X(M\d+_\d+) \S+ (\S+) } $stepped] {list $finger $gate}] \
        [count_lines $stepped "XM1_3 X1 gstep_M1 TP VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1"]
} -result {{{M1_1 gstep_M1} {M1_2 gstep_M1} {M5_1 gstep_M5} {M1_3 gstep_M1} {M1_4 gstep_M1}} 1}
test variance-stepped-sources "one step source per device sits just before .ends" -body {
    lrange [split [small_stepped] \n] end-2 end
} -result {{Vstep_M1 gstep_M1 VPP dc 0} {Vstep_M5 gstep_M5 PL dc 0} .ends}
test variance-stepped-kept "the subcircuit line, comments and other parts are kept" -body {
    set stepped [small_stepped]
    list [lindex [split $stepped \n] 0] \
        [count_lines $stepped "*.PININFO VPP:I VPN:I VOP:O VON:O VDD:B VSS:B"] \
        [count_lines $stepped "XRCM_1 RCM_1 VOP VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1"]
} -result {{.subckt fbdda VPP VPN VOP VON VDD VSS} 1 1}

puts "variance: the deck"
test variance-deck-alter "each device is stepped once by its sigma and once by minus its sigma" -body {
    set deck [small_deck]
    lmap line {
        "alter v.xdut.vstep_m1 dc = 0.0015" "alter v.xdut.vstep_m1 dc = -0.0015"
        "alter v.xdut.vstep_m5 dc = 0.0025" "alter v.xdut.vstep_m5 dc = -0.0025"
    } {count_lines $deck $line}
} -result {1 1 1 1}
test variance-deck-echo "each device's steps are echoed as plus and minus" -body {
    set deck [small_deck]
    lmap line {
        {echo "step M1 plus $&cm $&dm"} {echo "step M1 minus $&cm $&dm"}
        {echo "step M5 plus $&cm $&dm"} {echo "step M5 minus $&cm $&dm"}
    } {count_lines $deck $line}
} -result {1 1 1 1}

puts "variance: the shares"
test variance-shares-fingers "a 4-finger device gives |1.3 - 0.5| / 2 / 2 = 0.2 mV" -body {
    set result [okaweave::fbdda::variance::shares $log $log_devices]
    list [dict get $result nominal_cm] [near [dict get $result devices M1 cm] 0.2 1e-12] \
        [near [dict get $result devices M1 dm] 0.005 1e-12]
} -result {0.42 ok ok}
test variance-shares-falling "a device whose plus is below its minus still gives a positive share" -body {
    near [dict get [okaweave::fbdda::variance::shares $log $log_devices] devices M5 cm] 0.3 1e-12
} -result ok
test variance-shares-no-nominal "a log without the nominal line fails" -body {
    okaweave::fbdda::variance::shares [string map {"nominal 0.42 -0.01" ""} $log] $log_devices
} -returnCodes error -result "variance: the log has no nominal operating point"
test variance-shares-no-minus "a log without a device's minus step fails" -body {
    okaweave::fbdda::variance::shares [string map {"step M5 minus 0.3 0.02" ""} $log] $log_devices
} -returnCodes error -result "variance: the log has no minus step of M5"
test variance-shares-garbled "a step value that isn't a number fails" -body {
    okaweave::fbdda::variance::shares [string map {"plus 1.3 " "plus 1,3 "} $log] $log_devices
} -returnCodes error -result "variance: the log has no plus step of M1"

puts "variance: the group table"
set made_up {M1 {cm 3.0 dm 0.3} M2 {cm 4.0 dm 0.4} MB {cm 12.0 dm 1.2}}
test variance-groups-sum "groups and the total are root sums of squares" -body {
    set table [okaweave::fbdda::variance::group_table [grouped_shares $made_up]]
    list [lmap row [dict get $table rows] {format %.3f [expr {sqrt([lindex $row 2])}]}] \
        [near [dict get $table cm] 13.0 1e-9] [near [dict get $table dm] 1.3 1e-9]
} -result {{5.000 12.000 0.000 0.000 0.000 0.000 0.000} ok ok}
test variance-groups-loose "a device that no group holds fails" -body {
    set shares [grouped_shares $made_up]
    dict set shares devices MX {cm 1.0 dm 0.1}
    okaweave::fbdda::variance::group_table $shares
} -returnCodes error -result "variance: no group holds MX"
test variance-groups-missing "a group device missing from the shares fails" -body {
    set shares [grouped_shares $made_up]
    dict unset shares devices M9A
    okaweave::fbdda::variance::group_table $shares
} -returnCodes error -result "variance: the netlist has no device M9A of the group 'output stages and their strings'"

puts "variance: the report"
test variance-report-group "a group row gives its sigma and its share of the variance" -body {
    set shares [grouped_shares $made_up]
    set devices [dict map {device figures} [dict get $shares devices] {
        list nets {A B C D} model nfet_01v8 w 10 l 1 fingers 1
    }]
    set sigmas [dict map {device figures} $devices {expr {1e-3}}]
    set text [okaweave::fbdda::variance::report [okaweave::fbdda::variance::group_table $shares] $shares $devices $sigmas "Test report"]
    count_lines $text "| input pairs | M1, M2, M3, M4 | 5.00 | 14.8 % | 0.500 |"
} -result 1
test variance-report-order "the device table puts the greater CM sigma first" -body {
    report_order 12.0 9.5
} -result {MA MB}
test variance-report-order-swapped "the same devices with the values swapped come the other way round" -body {
    report_order 9.5 12.0
} -result {MB MA}

file delete -force $scratch
cleanupTests
