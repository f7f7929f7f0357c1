# Planted test bugs

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set faults [file join $root tests faults]
# Copies go outside the project, so that the other test files, which
# check their working folder for files left behind, never see them.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] okaweave_planted_[pid]]
file mkdir $scratch

# patch in tests/faults, the test file it breaks, the cases that must fail
set planted {
    {planted_thd_amplitude.patch fbdda_thd.test {coherent-figure coherent-command-line other-order forty-forty step-rounding nyquist-inside two-records two-records-swapped two-records-command-line signoff-dir}}
    {planted_hand_flicker_slope.patch fbdda_hand.test {noise-vn_100k_nv}}
    {planted_hand_settling_log10.patch fbdda_hand.test {cmfb-settling cmfb-settling-loop}}
}

# copy of the parts of the repository that the tests read, in a folder
# of its own even when two entries share a patch
proc copy_tree {name} {
    global root scratch
    set copy [file join $scratch $name]
    for {set index 2} {[file exists $copy]} {incr index} {
        set copy [file join $scratch ${name}_$index]
    }
    file mkdir $copy
    foreach part {fbdda tests signoff} {
        file copy [file join $root $part] [file join $copy $part]
    }
    file mkdir [file join $copy build]
    foreach part {fbdda sizing} {
        if {[file isdirectory [file join $root build $part]]} {
            file copy [file join $root build $part] [file join $copy build $part]
        }
    }
    return $copy
}

# output of one test file of a copy, passes and failures named
# Only the cases that some entry names for the file are run, because a
# whole run of fbdda_hand.test takes minutes of ngspice.
proc run_test {copy file} {
    global planted
    set names {}
    foreach entry $planted {
        if {[lindex $entry 1] eq $file} {
            lappend names {*}[lindex $entry 2]
        }
    }
    puts "planted:   running $file in [file tail $copy]"
    catch {exec [info nameofexecutable] [file join $copy tests $file] -verbose pe \
        -tmpdir [file join $copy scratch] -match $names </dev/null 2>@1} output
    return $output
}

# cases of a run reported with a verdict, PASSED or FAILED
proc reported {output verdict} {
    set marker [expr {$verdict eq "PASSED" ? {\+\+\+\+} : {====}}]
    set matches [regexp -all -inline -line "^$marker (\\S+) $verdict\$" $output]
    return [lmap {- name} $matches {set name}]
}

# the named cases a run doesn't report with a verdict
proc unreported {output verdict names} {
    set seen [reported $output $verdict]
    return [lmap name $names {expr {$name in $seen ? [continue] : $name}}]
}

# The unpatched run of each test file is shared by its entries.
proc unpatched_output {file} {
    global unpatched
    if {![info exists unpatched($file)]} {
        set unpatched($file) [run_test [copy_tree unpatched_[file rootname $file]] $file]
    }
    return $unpatched($file)
}

foreach entry $planted {
    lassign $entry patch file names
    set name [file rootname $patch]
    puts "planted: $patch on $file"

    test $name-header "$patch says before its first header that it is a deliberate test bug" -body {
        set channel [open [file join $faults $patch]]
        set text [read $channel]
        close $channel
        set preamble [string range $text 0 [string first "\n--- " $text]]
        list [string match "Deliberate test bug: *" $preamble] [regexp -line {^--- a/\S+$} $text]
    } -result {1 1}

    test $name "with $patch applied, $file reports [join $names {, }] as failed" -body {
        set copy [copy_tree $name]
        if {[catch {exec patch -p1 --quiet -d $copy -i [file join $faults $patch] </dev/null 2>@1} message]} {
            return "patch failed: $message"
        }
        set missing [unreported [run_test $copy $file] FAILED $names]
        if {[llength $missing] > 0} {
            return "not reported as failed: [join $missing {, }]"
        }
        return ok
    } -result ok

    test $name-unpatched "without $patch, $file reports [join $names {, }] as passed" -body {
        set missing [unreported [unpatched_output $file] PASSED $names]
        if {[llength $missing] > 0} {
            return "not reported as passed: [join $missing {, }]"
        }
        return ok
    } -result ok
}

file delete -force $scratch
cleanupTests
