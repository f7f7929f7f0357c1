# FBDDA operating point and DC guard tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set benches [file join $root fbdda benches]
set built [file join $root build fbdda]
set netlist [file join $built fbdda.spice]
set cases [file join $root tests cases]
set standin [file join $cases fbdda_guard_standin.spice]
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

# check the built netlist
if {![file readable $netlist] || ![file readable [file join $built levels.spice]]} {
    puts "op: no built netlist in $built, so the cases that read it fail; run make fbdda"
}

puts "op: the built netlist"
test op-intact "the built netlist reads every value and prints sat_margin_mv, the least of the margins, at least 50 mV" -body {
    set result [run_bench intact op 1 [list $netlist] {}]
    set values [figures $result]
    set read [regexp -line {^op: read (\d+) of (\d+) values$} [dict get $result output] - found expected]
    set margins [lmap name [dict keys $values] {
        if {![string match margin_* $name]} continue
        dict get $values $name
    }]
    set least [tcl::mathfunc::min {*}$margins]
    set margin [dict get $values sat_margin_mv]
    list [dict get $result status] $read [expr {$found == $expected}] [llength $margins] \
        [expr {abs($margin - $least) < 0.01}] [expr {$margin >= 50}] [dict exists $values idd_ua]
} -result {0 1 1 23 1 1 1}

puts "op: missing devices"
test op-renamed-group "with MC1's first finger renamed the margin is withheld, the run exits 1 and names the device" -body {
    set copy [changed_netlist renamed_group {^XMC1_1 } {XMC1R_1 }]
    set result [run_bench renamed_group op 1 [list $copy] {}]
    list [dict get $result status] [dict exists [figures $result] sat_margin_mv] \
        [regexp -line {^op: no VDSAT read from xmc1_1 \(nfet_01v8\)$} [dict get $result output]]
} -result {1 0 1}
test op-flavour "with M7's first finger a standard pfet in place of lvt the margin is withheld and the run exits 1" -body {
    set copy [changed_netlist flavour {^(XM7_1 \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8)_lvt } {\1 }]
    set result [run_bench flavour op 1 [list $copy] {}]
    list [dict get $result status] [dict exists [figures $result] sat_margin_mv] \
        [regexp -line {^op: no VDSAT read from xm7_1 \(pfet_01v8_lvt\)$} [dict get $result output]]
} -result {1 0 1}
test op-renamed-finger "with M9A's seventh finger renamed the margin is withheld and the run exits 1" -body {
    set copy [changed_netlist renamed_finger {^XM9A_7 } {XM9AR_7 }]
    set result [run_bench renamed_finger op 1 [list $copy] {}]
    list [dict get $result status] [dict exists [figures $result] sat_margin_mv] \
        [regexp -line {^op: no current read from xm9a_7 \(pfet_01v8_lvt\)$} [dict get $result output]]
} -result {1 0 1}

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
