# FBDDA operating point, shadow device and DC guard tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set benches [file join $root fbdda benches]
set built [file join $root build fbdda]
set netlist [file join $built fbdda.spice]
set cases [file join $root tests cases]
set standin [file join $cases fbdda_guard_standin.spice]
source [file join $benches slew.tcl]
set scratch [file join [tcltest::temporaryDirectory] fbdda_op_[pid]]
file delete -force $scratch
file mkdir $scratch
set runs 0

# Run one bench deck at tt, 1.8 V and 27 C on the netlists given, and
# give its exit status, output and folder. The deck's title gives way to
# the header, parameters are name and value pairs, and each change is a
# pattern and its replacement in the deck's text. The kit's models are
# left out when kit is 0, for the stand-in.
proc run_bench {label bench kit netlists parameters {changes {}}} {
    global benches built models scratch runs

    # read the deck and make its changes
    set channel [open [file join $benches $bench.sp]]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $changes {
        if {[regsub -all -line $pattern $text $replacement text] == 0} {
            error "$label: nothing in $bench.sp matches '$pattern'"
        }
    }

    # make a folder for this run
    set folder [file join $scratch run[incr runs]]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    # write the deck
    set lines [list "* $label"]
    if {$kit} {
        lappend lines ".lib $models tt"
    }
    lappend lines ".include [file join $built levels.spice]"
    foreach file $netlists {
        lappend lines ".include $file"
    }
    lappend lines ".param vdd=1.8"
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines ".temp 27" {*}[lrange [split $text \n] 1 end]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel

    # run ngspice once
    puts "op: $label, ngspice run $runs on $bench.sp"
    set started [clock milliseconds]
    set status 0
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b deck.sp" 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error"}]
    }
    puts [format "op: %s ended in %.1f s with exit status %s" $label \
        [expr {([clock milliseconds] - $started) / 1000.0}] $status]
    return [dict create status $status output $output folder $folder]
}

# every "name = value" line of a run
proc figures {result} {
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} [dict get $result output]] {
        dict set values $name $value
    }
    return $values
}

# the guard's line, the exit status, the figures printed and the tables
# written of a run
proc stopped {result} {
    set output [dict get $result output]
    set line ""
    regexp -line {^\S+: .*so the DC points? (is|are) wrong.*$} $output line
    set tables [glob -nocomplain -directory [dict get $result folder] *.dat]
    return [list [dict get $result status] [expr {$line ne ""}] [dict size [figures $result]] [llength $tables]]
}

# column names of a table that a run wrote
proc table_columns {result name} {
    set path [file join [dict get $result folder] $name]
    if {![file readable $path]} {
        return "no $name"
    }
    set channel [open $path]
    gets $channel header
    close $channel
    return [regexp -all -inline {\S+} $header]
}

# a copy of the built netlist with one change, which must match once
proc changed_netlist {name pattern replacement} {
    global netlist scratch
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set count [regsub -all -line $pattern $text $replacement text]
    if {$count != 1} {
        error "changed_netlist: '$pattern' matches $count lines of $netlist, not one"
    }
    set file [file join $scratch $name.spice]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# a copy of the built netlist with every instance of the fbdda subcircuit
# renumbered, as an extraction renumbers its devices
proc renumbered_netlist {name} {
    global netlist scratch
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set count 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+fbdda\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^X\S+(\s.*)$} $line - rest]} {
            set line "X[incr count]$rest"
        }
        lappend result $line
    }
    if {$count == 0} {
        error "renumbered_netlist: no instance in the fbdda subcircuit of $netlist"
    }
    set file [file join $scratch $name.spice]
    set channel [open $file w]
    puts -nonewline $channel [join $result \n]
    close $channel
    return $file
}

# the model and the finger count of one device group in the built
# netlist, from its instances XGROUP_1 to XGROUP_N
proc group_in_netlist {group} {
    global netlist
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set fingers [regexp -all -line -nocase "^X${group}_\\d+ " $text]
    if {$fingers == 0 || ![regexp -line -nocase "^X${group}_1 \\S+ \\S+ \\S+ \\S+ sky130_fd_pr__(\\S+) " $text - flavour]} {
        error "group_in_netlist: no group $group in $netlist"
    }
    return [list [string tolower $flavour] $fingers]
}

# a list of names that the bench sets, as "set NAME = ( ... )"
proc bench_list {bench name} {
    global benches
    set channel [open [file join $benches $bench.sp]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^set $name = \\( (.*) \\)\$" $text - items]} {
        error "bench_list: $bench.sp sets no list $name"
    }
    return $items
}

# ok when a shadow's value lies within a fraction of the named value
proc agrees {value named fraction} {
    if {abs($value - $named) <= $fraction * abs($named)} {
        return ok
    }
    return "[format %.6g $value] is not within [expr {$fraction * 100}] % of [format %.6g $named]"
}

# Control lines that read the values of op.sp from the amplifier's own
# devices by name, as the bench did before it had shadows: each output
# current summed over the netlist's fingers, and each group's margin from
# its first finger. A read that fails leaves a value that can't agree.
proc named_reads_op {} {
    set lines [list "* read the amplifier's own devices by name"]
    foreach group [bench_list op outputs] figure [bench_list op output_figures] {
        lassign [group_in_netlist $group] flavour fingers
        lappend lines "let named_$figure = 0"
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            lappend lines "let named_$figure = named_$figure + @m.xdut.x${group}_$finger.msky130_fd_pr__$flavour\[id\] * 1e6"
        }
        lappend lines "print named_$figure"
    }
    foreach group [bench_list op groups] {
        lassign [group_in_netlist $group] flavour
        lappend lines "let named_margin = -1e9" \
            "let named_margin = (vds_$group - abs(@m.xdut.x${group}_1.msky130_fd_pr__$flavour\[vdsat\])) * 1e3" \
            "echo \"named_margin_$group = \$&named_margin\""
    }
    return [join $lines \n]
}

# Control lines that save one finger of each output device by name in
# slew.sp and write the table again from them, as named.dat.
proc named_saves_slew {} {
    set saves {}
    set lines {}
    foreach device $okaweave::slew::devices {
        lassign [group_in_netlist $device] flavour
        set vector "@m.xdut.x${device}_1.msky130_fd_pr__$flavour\[id\]"
        lappend saves "+ $vector"
        lappend lines "let $device = $vector"
    }
    lappend lines "wrdata named.dat input output $okaweave::slew::devices"
    return [list [join $saves \n] [join $lines \n]]
}

# text for regsub's replacement, taken as it is
proc literal {text} {
    string map {\\ \\\\ & \\&} $text
}

# check the built netlist
if {![file readable $netlist] || ![file readable [file join $built levels.spice]]} {
    puts "op: no built netlist in $built, so the cases that read it fail; run make fbdda"
}

puts "op: the band of agreement"
test agrees-inside "0.099 % either way of the named value agrees within 0.1 %" -body {
    list [agrees 100.099 100 1e-3] [agrees 99.901 100 1e-3] [agrees -100.099 -100 1e-3]
} -result {ok ok ok}
test agrees-outside "0.101 % either way of the named value does not" -body {
    list [agrees 100.101 100 1e-3] [agrees 99.899 100 1e-3] [agrees -99.899 -100 1e-3]
} -match glob -result {{*not within*} {*not within*} {*not within*}}

puts "op: the built netlist"
# The run reads the devices by name too, after the bench's own lines.
# Without a netlist to name them the named cases fail, not the file.
if {[catch {named_reads_op} op_reads]} {
    puts "op: $op_reads"
    set op_reads ""
}
set intact [run_bench intact op 1 [list $netlist] {} [list {^\.endc$} "[literal $op_reads]\n.endc"]]
test op-intact "the built netlist reads every value and prints sat_margin_mv, the least of the margins, at least 50 mV" -body {
    set values [figures $intact]
    set read [regexp -line {^op: read (\d+) of (\d+) values$} [dict get $intact output] - found expected]
    set margins [lmap name [dict keys $values] {
        if {![string match margin_* $name]} continue
        dict get $values $name
    }]
    set least [tcl::mathfunc::min {*}$margins]
    set margin [dict get $values sat_margin_mv]
    list [dict get $intact status] $read [expr {$found == $expected}] [llength $margins] \
        [expr {abs($margin - $least) < 0.01}] [expr {$margin >= 50}] [dict exists $values idd_ua]
} -result {0 1 1 23 1 1 1}

puts "op: shadow devices against the amplifier's own devices by name"
# report the largest difference
set values [figures $intact]
set worst 0.0
foreach name [concat [bench_list op output_figures] [lmap group [bench_list op groups] {string cat margin_ $group}]] {
    if {[dict exists $values $name] && [dict exists $values named_$name] && [dict get $values named_$name] != 0} {
        set worst [expr {max($worst, abs([dict get $values $name] / [dict get $values named_$name] - 1))}]
    }
}
puts [format "op: the values from the shadows differ from those by name by at most %.2g %%" [expr {$worst * 100}]]
test op-named-read "the reads by name find every device" -body {
    list [regexp -nocase {no such (device|vector)|error} [dict get $intact output]] \
        [llength [lsearch -all [dict keys [figures $intact]] named_*]]
} -result {0 27}
test op-named-currents "each output current, one shadow finger times 10, agrees with the sum over the netlist's fingers within 0.1 %" -body {
    set values [figures $intact]
    lmap figure [bench_list op output_figures] {
        agrees [dict get $values $figure] [dict get $values named_$figure] 1e-3
    }
} -result {ok ok ok ok}
test op-named-margins "each group's margin with the shadow's VDSAT agrees with the first finger's within 0.1 %" -body {
    set values [figures $intact]
    lsort -unique [lmap group [bench_list op groups] {
        agrees [dict get $values margin_$group] [dict get $values named_margin_$group] 1e-3
    }]
} -result ok

if {[catch {named_saves_slew} slew_reads]} {
    puts "op: $slew_reads"
    set slew_reads {"" ""}
}
lassign $slew_reads slew_saves slew_lines
set slew_named [run_bench slew_named slew 1 [list $netlist] {} [list \
    {^save v\(vop\) v\(von\) v\(diff\)$} "&\n[literal $slew_saves]" \
    {^wrdata slew\.dat .*$} "&\n[literal $slew_lines]"]]
set slew_folder [dict get $slew_named folder]
test slew-named-columns "each shadow's current in slew.dat follows the named finger's within 0.1 % of its peak over the whole transient" -body {
    set columns [list input output {*}$okaweave::slew::devices]
    set shadow [okaweave::wave::read_table [file join $slew_folder slew.dat] time $columns slew]
    set named [okaweave::wave::read_table [file join $slew_folder named.dat] time $columns slew]
    lmap device $okaweave::slew::devices {
        set peak 0.0
        set worst 0.0
        foreach value [dict get $shadow $device] reference [dict get $named $device] {
            set peak [expr {max($peak, abs($reference))}]
            set worst [expr {max($worst, abs($value - $reference))}]
        }
        puts [format "op: %s's shadow differs from its named finger by at most %.2g %% of its peak" $device [expr {$peak > 0 ? 100 * $worst / $peak : 100}]]
        if {$peak > 0 && $worst <= 1e-3 * $peak} {
            set verdict ok
        } else {
            set verdict "$device differs by [format %.4g $worst] A against a peak of [format %.4g $peak] A"
        }
    }
} -result {ok ok ok ok}
test slew-named-figures "the slew figures from the shadows agree with those from the named fingers within 0.1 %" -body {
    set shadow [okaweave::slew::figures [file join $slew_folder slew.dat]]
    set named [okaweave::slew::figures [file join $slew_folder named.dat]]
    lmap name {sr_vus drive_ratio drive_peak_ua drive_quiescent_ua} {
        agrees [dict get $shadow $name] [dict get $named $name] 1e-3
    }
} -result {ok ok ok ok}

puts "op: every instance renumbered, as an extraction renumbers them"
set renumbered [renumbered_netlist renumbered]
test op-renumbered "op reads every value and prints the intact netlist's figures within 0.1 %" -body {
    set result [run_bench renumbered_op op 1 [list $renumbered] {}]
    set values [figures $result]
    set reference [dict filter [figures $intact] script {name value} {expr {![string match named_* $name]}}]
    list [dict get $result status] [regexp -line {^op: read (\d+) of \1 values$} [dict get $result output]] \
        [expr {[lsort [dict keys $values]] eq [lsort [dict keys $reference]]}] \
        [lsort -unique [dict values [dict map {name value} $values {agrees $value [dict get $reference $name] 1e-3}]]]
} -result {0 1 1 ok}
test decks-no-device-names "neither op.sp nor slew.sp reads a device of the amplifier by name" -body {
    lmap bench {op slew} {
        set channel [open [file join $benches $bench.sp]]
        set text [read $channel]
        close $channel
        regexp -all -nocase {@[a-z]\.xdut\.} $text
    }
} -result {0 0}

puts "op: missing shadows and nets"
# One run holds three faults, and each case reads its own line.
set shadow_faults [run_bench shadow_faults op 1 [list $netlist] {} {
    {^Xshadow_mc1 } {Xshadow_mc1_other }
    {^(Xshadow_m7 \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8)_lvt } {\1 }
    {^Xshadow_m9a } {Xshadow_m9a_other }
}]
test op-shadow-faults "with shadows missing or of the wrong flavour the margin is withheld and the run exits 1" -body {
    list [dict get $shadow_faults status] [dict exists [figures $shadow_faults] sat_margin_mv] \
        [regexp -line {^op: read (\d+) of (\d+) values$} [dict get $shadow_faults output] - found expected] \
        [expr {$expected - $found}]
} -result {1 0 1 4}
test op-shadow-missing "MC1's shadow named otherwise reads no VDSAT" -body {
    regexp -line {^op: no VDSAT read from xshadow_mc1 \(nfet_01v8\)$} [dict get $shadow_faults output]
} -result 1
test op-shadow-flavour "M7's shadow a standard pfet in place of lvt reads no VDSAT" -body {
    regexp -line {^op: no VDSAT read from xshadow_m7 \(pfet_01v8_lvt\)$} [dict get $shadow_faults output]
} -result 1
test op-shadow-output "M9A's shadow named otherwise reads no current and no VDSAT" -body {
    list [regexp -line {^op: no current read from xshadow_m9a \(pfet_01v8_lvt\)$} [dict get $shadow_faults output]] \
        [regexp -line {^op: no VDSAT read from xshadow_m9a \(pfet_01v8_lvt\)$} [dict get $shadow_faults output]]
} -result {1 1}

# the stand-in without its PL net, as a layout without that label extracts
set channel [open $standin]
set standin_text [read $channel]
close $channel
set removed [regsub -line {^Rpl PL VSS 1meg$} $standin_text "" standin_text]
set standin_without_pl [file join $scratch standin_without_pl.spice]
set channel [open $standin_without_pl w]
puts -nonewline $channel $standin_text
close $channel
test op-net-missing "with the net PL missing from the stand-in the DC point fails, no margin is printed and the run exits 1" -body {
    set result [run_bench net_missing op 0 [list $standin_without_pl] {first_offset 0 first_slope 0 second_offset 0 second_slope 0}]
    list $removed [dict get $result status] [dict exists [figures $result] sat_margin_mv] \
        [regexp {singular matrix:\s+check node xdut\.pl} [dict get $result output]]
} -result {1 1 0 1}

puts "op: garbled and missing netlists"
test op-garbled "a netlist cut off in a device line prints no margin and exits 1" -body {
    set result [run_bench garbled op 1 [list [file join $cases fbdda_op_garbled.spice]] {}]
    list [dict get $result status] [dict exists [figures $result] sat_margin_mv]
} -result {1 0}
test op-missing "a missing netlist prints no margin and exits 1" -body {
    set result [run_bench missing op 1 [list [file join $scratch none.spice]] {}]
    list [dict get $result status] [dict exists [figures $result] sat_margin_mv]
} -result {1 0}

puts "op: the guard's limit, on the stand-in"
set level {first_offset 0 first_slope 0 second_offset 0 second_slope 0}
test guard-inside "49 mV above VCM passes the guard, and offset prints cm_error_mv of 49" -body {
    set result [run_bench inside offset 0 [list $standin] [dict replace $level first_offset 0.049]]
    list {*}[stopped $result] [format %.1f [dict get [figures $result] cm_error_mv]]
} -result {0 0 2 0 49.0}
test guard-inside-below "49 mV below VCM passes the guard" -body {
    set result [run_bench inside_below offset 0 [list $standin] [dict replace $level first_offset -0.049]]
    list {*}[stopped $result] [format %.1f [dict get [figures $result] cm_error_mv]]
} -result {0 0 2 0 -49.0}
test guard-above "51 mV above VCM stops offset with the guard's line, exit 1 and no figure" -body {
    stopped [run_bench above offset 0 [list $standin] [dict replace $level first_offset 0.051]]
} -result {1 1 0 0}
test guard-below "51 mV below VCM stops offset too" -body {
    stopped [run_bench below offset 0 [list $standin] [dict replace $level first_offset -0.051]]
} -result {1 1 0 0}

puts "op: every bench's guard, on the stand-in"
foreach bench {op offset openloop range noise rejection loop cmfb slew thd fig4} {
    test guard-$bench "$bench.sp stops at 51 mV above VCM, with no figure and no table" -body {
        stopped [run_bench guard_$bench $bench 0 [list $standin] [dict replace $level first_offset 0.051 second_offset 0.051]]
    } -result {1 1 0 0}
}

puts "op: two amplifiers in one bench, each order"
set thd_second {{^(Xa .*) fbdda$} {\1 fbdda_second}}
set fig4_second {{^(Xc .*) fbdda$} {\1 fbdda_second}}
test guard-thd-readout "thd.sp stops on the readout when it alone is 51 mV off" -body {
    set result [run_bench thd_readout thd 0 [list $standin] [dict replace $level first_offset 0.051] $thd_second]
    list {*}[stopped $result] [regexp {thd: the readout's output common mode sits 51 mV} [dict get $result output]]
} -result {1 1 0 0 1}
test guard-thd-4a "thd.sp leaves out the Fig. 4(a) record and keeps the readout's when that copy alone is 51 mV off" -body {
    set result [run_bench thd_4a thd 0 [list $standin] [dict replace $level second_offset 0.051] $thd_second]
    list [dict get $result status] [regexp {thd: the Fig. 4\(a\) readout's output common mode sits 51[.0-9]* mV off VCM over the record} [dict get $result output]] \
        [table_columns $result thd.dat]
} -result {0 1 {time thd}}
test guard-thd-4a-inside "thd.sp keeps both records when the Fig. 4(a) copy is 49 mV off" -body {
    table_columns [run_bench thd_4a_inside thd 0 [list $standin] [dict replace $level second_offset 0.049] $thd_second] thd.dat
} -result {time thd readout_4a}
test guard-fig4-4a "fig4.sp leaves out the Fig. 4(a) record and keeps the Fig. 4(c) one when the 4(a) buffer alone is 51 mV off" -body {
    set result [run_bench fig4_4a fig4 0 [list $standin] [dict replace $level first_offset 0.051] $fig4_second]
    list [dict get $result status] [regexp {fig4: the Fig. 4\(a\) buffer's output common mode sits 51[.0-9]* mV off VCM over the record} [dict get $result output]] \
        [table_columns $result fig4.dat]
} -result {0 1 {time thd_4c}}
test guard-fig4-4a-inside "fig4.sp keeps both records when the Fig. 4(a) buffer is 49 mV off" -body {
    table_columns [run_bench fig4_4a_inside fig4 0 [list $standin] [dict replace $level first_offset 0.049] $fig4_second] fig4.dat
} -result {time thd_4a thd_4c}
test guard-fig4-4c "fig4.sp stops on the Fig. 4(c) buffer when it alone is 51 mV off" -body {
    set result [run_bench fig4_4c fig4 0 [list $standin] [dict replace $level second_offset 0.051] $fig4_second]
    list {*}[stopped $result] [regexp {fig4: the Fig. 4\(c\) buffer's output common mode sits 51 mV} [dict get $result output]]
} -result {1 1 0 0 1}

puts "op: the range sweep"
# port p's differential input ends the sweep at 0.3 V
test guard-range-end "range.sp stops when the common mode strays 51 mV only at the sweep's end" -body {
    set result [run_bench range_end range 0 [list $standin] [dict replace $level first_slope [expr {0.051 / 0.3}]]]
    list {*}[stopped $result] [regexp {range: the output common mode strays 51 mV} [dict get $result output]]
} -result {1 1 0 0 1}
test guard-range-inside "range.sp's guard lets a stray of 49 mV at the sweep's end pass" -body {
    set result [run_bench range_inside range 0 [list $standin] [dict replace $level first_slope [expr {0.049 / 0.3}]]]
    lindex [stopped $result] 1
} -result 0

puts "op: a planted CMFB fault"
# tie the CMFB sense node of a copy to VCM
set planted [file join $scratch planted fbdda.spice]
file mkdir [file dirname $planted]
file copy -force $netlist $planted
set patch_status [catch {exec patch --quiet --fuzz=0 $planted [file join $root tests faults guard_cmfb_sense_tied.patch]} patch_output]
test guard-patch "the planted patch applies to a copy of the built netlist" -body {
    list $patch_status $patch_output
} -result {0 {}}
test guard-planted-op "op.sp on the planted copy stops with the guard's line, exit 1 and no figure" -body {
    stopped [run_bench planted_op op 1 [list $planted] {}]
} -result {1 1 0 0}
test guard-planted-cmfb "cmfb.sp on the planted copy stops and writes no table" -body {
    stopped [run_bench planted_cmfb cmfb 1 [list $planted] {}]
} -result {1 1 0 0}

file delete -force $scratch
cleanupTests
