# FBDDA start-up tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set deck [file join $root fbdda benches startup.sp]
set cases [file join $root tests cases]
set standin [file join $cases startup_standin.spice]
set stuck_patch [file join $root tests faults startup_stuck.patch]
# Copies go outside the project, so that the other test files, which
# check their working folder for files left behind, never see them.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] okaweave_startup_[pid]]
file delete -force $scratch
file mkdir $scratch
set runs 0

# write the levels that the stand-in runs read
set standin_levels [file join $scratch levels.spice]
set channel [open $standin_levels w]
puts $channel ".param vcm_level=1.09\n.param output_wiring=0.25e-12\n.param node_wiring=0.1e-12"
close $channel

# Run startup.sp once at tt, 1.8 V and 27 C on one netlist, and give its
# exit status and output. The deck's title gives way to the header, and
# the kit's models are left out when kit is 0, for the stand-in.
proc run_deck {label netlist levels kit {parameters {}}} {
    global deck models scratch runs

    # read the deck
    set channel [open $deck]
    set text [read $channel]
    close $channel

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
    lappend lines ".include $levels" ".include $netlist" ".param vdd=1.8"
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    lappend lines ".temp 27" {*}[lrange [split $text \n] 1 end]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel

    # run ngspice once
    puts "startup: $label, ngspice run $runs"
    set started [clock milliseconds]
    set status 0
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b deck.sp" 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error"}]
    }
    puts [format "startup: %s ended in %.1f s with exit status %s" $label \
        [expr {([clock milliseconds] - $started) / 1000.0}] $status]
    return [dict create status $status output $output]
}

# The three figures of a run, each printed once as a finite number. An
# exit status, an error line, or a figure missing, doubled or not a
# number stops them all.
proc startup_figures {label result} {
    set output [dict get $result output]
    if {[dict get $result status] ne "0"} {
        error "$label: ngspice ended with status [dict get $result status]\n$output"
    }
    if {[regexp -line -nocase {^.*\yerror\y.*$} $output line]} {
        error "$label: ngspice reports an error: $line"
    }
    set figures [dict create]
    foreach name {startup_cm_mv startup_diff_mv startup_error_mv} {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $output]
        if {[llength $lines] != 2} {
            error "$label: [expr {[llength $lines] / 2}] lines print $name, not one"
        }
        set value [lindex $lines 1]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$label: $name reads '$value', not a finite number"
        }
        dict set figures $name $value
    }
    return $figures
}

# figures of a stand-in run, rounded to 0.1 mV, in the order cm, diff, error
proc standin_figures {label parameters} {
    global standin standin_levels
    set values [dict merge {plus_offset 0 minus_offset 0 stuck 0 early_offset 0 late_offset 0} $parameters]
    set figures [startup_figures $label [run_deck $label $standin $standin_levels 0 $values]]
    return [lmap name {startup_cm_mv startup_diff_mv startup_error_mv} {
        format %.1f [dict get $figures $name]
    }]
}

# Copy the schematic's generator, sizing and Makefile, apply a patch when
# one is given, and build the netlist and levels there as a fault's
# build does.
proc built_copy {name patch} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    foreach part {Makefile fbdda} {
        file copy [file join $root $part] [file join $copy $part]
    }
    if {$patch ne ""} {
        puts "startup: applying [file tail $patch] to the $name copy"
        exec patch --quiet --fuzz=0 -p1 -d $copy -i $patch 2>@1
    }
    puts "startup: building the $name copy"
    exec make --no-print-directory -C $copy schematic fbdda 2>@1
    foreach file {fbdda.spice levels.spice} {
        if {![file readable [file join $copy build fbdda $file]]} {
            error "built_copy: the $name copy's build left no build/fbdda/$file"
        }
    }
    return $copy
}

puts "startup: the figure's reading, on the stand-in"
test standin-common-mode "both outputs 30 mV above VCM read cm 30, diff 0 and error 30" -body {
    standin_figures common_mode {plus_offset 0.030 minus_offset 0.030}
} -result {30.0 0.0 30.0}
test standin-diff-larger "VOP 10 mV above and VON 50 mV below VCM read cm -20, diff 60 and error 60, the difference" -body {
    standin_figures diff_larger {plus_offset 0.010 minus_offset -0.050}
} -result {-20.0 60.0 60.0}
test standin-diff-negative "VOP 50 mV below and VON 10 mV above VCM read diff -60 and error 60" -body {
    standin_figures diff_negative {plus_offset -0.050 minus_offset 0.010}
} -result {-20.0 -60.0 60.0}
test standin-cm-larger "VOP 70 and VON 60 mV below VCM read cm -65, diff -10 and error 65, the common mode" -body {
    standin_figures cm_larger {plus_offset -0.070 minus_offset -0.060}
} -result {-65.0 -10.0 65.0}
test standin-past-limit "both outputs 51 mV above VCM read an error of 51, past the row's 50" -body {
    lindex [standin_figures past_limit {plus_offset 0.051 minus_offset 0.051}] 2
} -result 51.0
test standin-inside-limit "both outputs 49 mV below VCM read an error of 49, inside the row's 50" -body {
    lindex [standin_figures inside_limit {plus_offset -0.049 minus_offset -0.049}] 2
} -result 49.0
test standin-stuck "outputs stuck at VDD read 1800 - 1090 = 710 mV, against VCM and not their own end value" -body {
    standin_figures stuck {stuck 1}
} -result {710.0 0.0 710.0}
test standin-early "200 mV on both outputs that ends at 55 us is not read" -body {
    standin_figures early {early_offset 0.2}
} -result {0.0 0.0 0.0}
test standin-late "200 mV on both outputs from 59.5 us on is read at 60 us" -body {
    standin_figures late {late_offset 0.2}
} -result {200.0 0.0 200.0}

puts "startup: missing and garbled inputs"
test missing-netlist "a missing netlist gives no figure" -body {
    startup_figures missing [run_deck missing [file join $scratch none.spice] $standin_levels 0]
} -returnCodes error -match glob -result "missing: ngspice ended with status 1*Could not find include file*none.spice*"
test garbled-netlist "a netlist cut off in a device line gives no figure" -body {
    startup_figures garbled [run_deck garbled [file join $cases startup_garbled.spice] $standin_levels 0]
} -returnCodes error -match glob -result "garbled: ngspice ended with status 1*Mismatch of .subckt ... .ends*"
test output-no-line "output without a startup_error_mv line gives no figure" -body {
    startup_figures no_line {status 0 output "startup_cm_mv = 1.0\nstartup_diff_mv = 0.0"}
} -returnCodes error -result "no_line: 0 lines print startup_error_mv, not one"
test output-nan "startup_error_mv reading nan gives no figure" -body {
    startup_figures nan {status 0 output "startup_cm_mv = 1.0\nstartup_diff_mv = 0.0\nstartup_error_mv = nan"}
} -returnCodes error -result "nan: startup_error_mv reads 'nan', not a finite number"
test output-twice "startup_error_mv printed twice gives no figure" -body {
    startup_figures twice {status 0 output "startup_cm_mv = 1.0\nstartup_diff_mv = 0.0\nstartup_error_mv = 1.0\nstartup_error_mv = 2.0"}
} -returnCodes error -result "twice: 2 lines print startup_error_mv, not one"
test output-status "a run that exits 1 gives no figure, whatever it printed" -body {
    startup_figures status {status 1 output "startup_cm_mv = 1.0\nstartup_diff_mv = 0.0\nstartup_error_mv = 1.0"}
} -returnCodes error -match glob -result "status: ngspice ended with status 1*"
test output-error-line "an ngspice error line gives no figure, whatever was printed" -body {
    startup_figures error_line {status 0 output "Error: no such vector vop_end\nstartup_cm_mv = 1.0\nstartup_diff_mv = 0.0\nstartup_error_mv = 1.0"}
} -returnCodes error -result "error_line: ngspice reports an error: Error: no such vector vop_end"

puts "startup: the planted stuck outputs, on copies built from the schematic's generator"
set intact_status [catch {built_copy intact ""} intact]
set stuck_status [catch {built_copy stuck $stuck_patch} stuck]
test copies-built "the intact copy and the copy with startup_stuck.patch both build" -body {
    list $intact_status $stuck_status
} -result {0 0} -cleanup {
    if {$intact_status} {
        puts "startup: intact copy: $intact"
    }
    if {$stuck_status} {
        puts "startup: stuck copy: $stuck"
    }
}
test intact-starts "the intact copy starts at tt, startup_error_mv below 50 mV" -body {
    set figures [startup_figures intact [run_deck intact [file join $intact build fbdda fbdda.spice] \
        [file join $intact build fbdda levels.spice] 1]]
    puts "startup: intact copy reads [dict get $figures startup_error_mv] mV"
    expr {[dict get $figures startup_error_mv] < 50}
} -result 1
test stuck-fails "with the output nfets' gates on VSS the outputs stay high, startup_error_mv above 50 mV" -body {
    set figures [startup_figures stuck [run_deck stuck [file join $stuck build fbdda fbdda.spice] \
        [file join $stuck build fbdda levels.spice] 1]]
    puts "startup: stuck copy reads [dict get $figures startup_error_mv] mV"
    list [expr {[dict get $figures startup_error_mv] > 50}] [expr {[dict get $figures startup_cm_mv] > 50}]
} -result {1 1}

file delete -force $scratch
cleanupTests
