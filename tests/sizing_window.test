# FBDDA common-mode window tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set sizing [file join $root fbdda sizing]
source [file join $sizing size.tcl]
set cases [file join $root tests cases]
set scratch [file join [file normalize /tmp] okaweave_sizing_window_[pid]]
file delete -force $scratch
file mkdir $scratch

set design $okaweave::fbdda::design
set process [okaweave::fbdda::read_generated [file join $sizing process.tcl] okaweave::fbdda::process]
set corners [okaweave::fbdda::read_corners [file join $root signoff fbdda.limits.toml]]
set margin [dict get $okaweave::fbdda::bounds window_margin]

# window at every corner, as make sizing computes it
proc windows {design process} {
    set evaluated [dict create]
    dict for {corner entry} $::corners {
        dict set evaluated $corner [okaweave::fbdda::evaluate $design $process $corner [dict get $entry vdd]]
    }
    return [okaweave::fbdda::vcm_windows $design $process $::corners $evaluated $::margin]
}

# the corner whose edge lies nearest VCM, found without window_worst
proc tightest {windows key} {
    set chosen ""
    dict for {corner window} $windows {
        set edge [dict get $window $key]
        if {$chosen eq "" || ($key eq "floor" ? $edge > $best : $edge < $best)} {
            set chosen $corner
            set best $edge
        }
    }
    return [list $chosen $best]
}

# a synthetic window
proc window {floor ceiling} {
    return [dict create floor $floor floor_device MT ceiling $ceiling ceiling_device M9]
}

# worst corners at VCM 1.09 V as corner and room in mV
proc worst {windows} {
    set worst [okaweave::fbdda::window_worst $windows 1.09]
    return [lmap key {floor ceiling} {
        lassign [dict get $worst $key] corner room
        list $corner [format %.0f [expr {$room * 1e3}]]
    }]
}

# run size.tcl, giving its exit status and output
proc run_sizing {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::sizing size.tcl] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error"}]
    }
    return [list $status $output]
}

# copy a file into the scratch folder with one change, which must be made
proc changed_copy {source name from to} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set index [string first $from $text]
    if {$index < 0} {
        error "changed_copy: '$from' isn't in $source"
    }
    set text [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# cell areas for every cell of the design, so that the area bound passes
set cells [file join $scratch cells.tcl]
set channel [open $cells w]
puts $channel "set okaweave::fbdda::drawn {"
foreach name [dict keys [dict get $design cells]] {
    puts $channel "    $name {width_um 1.0 height_um 1.0 area_um2 1.0 count 1}"
}
puts $channel "}"
close $channel

puts "window: edges at the characterised corners"
set windows [windows $design $process]
test edges-order "every corner's floor lies under its ceiling" -body {
    dict for {corner window} $windows {
        if {[dict get $window floor] >= [dict get $window ceiling]} {
            return "$corner has floor [dict get $window floor] and ceiling [dict get $window ceiling]"
        }
    }
    return ok
} -result ok
test edges-devices "each edge names the device whose edge it is" -body {
    dict for {corner window} $windows {
        foreach {key side pick} {floor floors greatest ceiling ceilings least} {
            if {[okaweave::fbdda::$pick [dict get $window $side]] ne [list [dict get $window ${key}_device] [dict get $window $key]]} {
                return "$corner: the $key doesn't match its devices [dict get $window $side]"
            }
        }
    }
    return ok
} -result ok
test edges-tail "the tail edge sits one swing, the tail's saturation VDS and the pair's VGS over ground" -body {
    set window [dict get $windows tt]
    set tail [okaweave::fbdda::saturation_vds $process tt bias_n $margin]
    set vdsat [dict get [okaweave::fbdda::role_at $process tt bias_n $tail] vdsat]
    set vsg9 [dict get [okaweave::fbdda::evaluate $design $process tt 1.8] vsg9]
    set vgs [dict get [okaweave::fbdda::input_at $process tt [expr {1.8 - $vsg9 - $tail}] $tail] vgs]
    list [format %.6f [expr {$tail - $vdsat}]] \
        [format %.6f [expr {[dict get $window floors MT] - ([dict get $design swing] + $tail + $vgs)}]]
} -result {0.050000 0.000000}
test edges-m9 "M9's edge leaves its VSD at the crest 50 mV over its VDSAT" -body {
    set vsd [expr {[dict get $corners ss_hot_low vdd] - [dict get $windows ss_hot_low ceilings M9] - [dict get $design swing]}]
    format %.6f [expr {$vsd - [dict get [okaweave::fbdda::role_at $process ss_hot_low out_p $vsd] vdsat]}]
} -result 0.050000
test body-ends "the body law gives the input role at vsb 0 and input_body at its own vsb" -body {
    set reference [dict get $process tt roles input_body vsb]
    list [format %.6f [expr {[dict get [okaweave::fbdda::input_at $process tt 0.6 0] vgs] - [dict get [okaweave::fbdda::role_at $process tt input 0.6] vgs]}]] \
        [format %.6f [expr {[dict get [okaweave::fbdda::input_at $process tt 0.6 $reference] vgs] - [dict get [okaweave::fbdda::role_at $process tt input_body 0.6] vgs]}]]
} -result {0.000000 0.000000}
test body-between "the body law lies over the straight line between the two roles at vsb 0.2 V" -body {
    set reference [dict get $process tt roles input_body vsb]
    set flat [dict get [okaweave::fbdda::role_at $process tt input 0.6] vgs]
    set body [dict get [okaweave::fbdda::role_at $process tt input_body 0.6] vgs]
    expr {[dict get [okaweave::fbdda::input_at $process tt 0.6 0.2] vgs] > $flat + 0.2 / $reference * ($body - $flat)}
} -result 1
test body-negative "a source under its body stops" -body {
    okaweave::fbdda::input_at $process tt 0.6 -0.1
} -returnCodes error -match glob -result {*under its body*}

puts "window: VCM 1 mV either side of 50 mV inside"
lassign [tightest $windows floor] floor_corner floor
lassign [tightest $windows ceiling] ceiling_corner ceiling
test floor-near "VCM 49 mV over the highest floor ($floor_corner) fails there alone" -body {
    okaweave::fbdda::window_failures $windows [expr {$floor + $margin - 0.001}] $margin
} -match glob -result "{VCM of * V is 49 mV above the floor of * V at $floor_corner, set by *, under 50 mV}"
test floor-clear "VCM 51 mV over the highest floor passes" -body {
    okaweave::fbdda::window_failures $windows [expr {$floor + $margin + 0.001}] $margin
} -result {}
test ceiling-near "VCM 49 mV under the lowest ceiling ($ceiling_corner) fails there alone" -body {
    okaweave::fbdda::window_failures $windows [expr {$ceiling - $margin + 0.001}] $margin
} -match glob -result "{VCM of * V is 49 mV under the ceiling of * V at $ceiling_corner, set by *, under 50 mV}"
test ceiling-clear "VCM 51 mV under the lowest ceiling passes" -body {
    okaweave::fbdda::window_failures $windows [expr {$ceiling - $margin - 0.001}] $margin
} -result {}

puts "window: the worst corner in both orders"
test worst-first "the higher floor and the lower ceiling listed first" -body {
    worst [dict create ss [window 1.03 1.16] tt [window 0.98 1.36]]
} -result {{ss 60} {ss 70}}
test worst-last "the higher floor and the lower ceiling listed last" -body {
    worst [dict create tt [window 0.98 1.36] ss [window 1.03 1.16]]
} -result {{ss 60} {ss 70}}
test worst-split "the floor from one corner and the ceiling from the other, in both orders" -body {
    list [worst [dict create cold [window 1.03 1.21] hot [window 0.96 1.16]]] \
        [worst [dict create hot [window 0.96 1.16] cold [window 1.03 1.21]]]
} -result {{{cold 60} {hot 70}} {{cold 60} {hot 70}}}
test worst-failures-order "the corner that fails is found in both orders" -body {
    list [okaweave::fbdda::window_failures [dict create a [window 1.00 1.30] b [window 1.05 1.30]] 1.09 0.05] \
        [okaweave::fbdda::window_failures [dict create b [window 1.05 1.30] a [window 1.00 1.30]] 1.09 0.05]
} -result [lrepeat 2 {{VCM of 1.090 V is 40 mV above the floor of 1.050 V at b, set by MT, under 50 mV}}]
test worst-garbled "a window without a number for its floor stops" -body {
    okaweave::fbdda::window_failures [dict create tt [window 1.o3 1.30]] 1.09 0.05
} -returnCodes error -match glob -result {*tt has no number for its floor*}
test worst-empty "no windows stop" -body {
    okaweave::fbdda::window_failures {} 1.09 0.05
} -returnCodes error -match glob -result {*no corner has a window*}

puts "window: make sizing against bad inputs"
test command-floor "make sizing with VCM at 1.00 V fails on the floor at ss_cold_low" -body {
    set copy [changed_copy [file join $sizing design.tcl] design_low.tcl "\n    vcm [dict get $design vcm]\n" "\n    vcm 1.00\n"]
    lassign [run_sizing -design $copy -cells $cells] status output
    list $status [regexp -line {^sizing: VCM of 1\.000 V is \S+ mV above the floor of \S+ V at ss_cold_low, set by MT, under 50 mV$} $output]
} -result {1 1}
test command-ceiling "make sizing with VCM at 1.13 V fails on the ceiling at ss_hot_low" -body {
    set copy [changed_copy [file join $sizing design.tcl] design_high.tcl "\n    vcm [dict get $design vcm]\n" "\n    vcm 1.13\n"]
    lassign [run_sizing -design $copy -cells $cells] status output
    list $status [regexp -line {^sizing: VCM of 1\.130 V is \S+ mV under the ceiling of \S+ V at ss_hot_low, set by M9, under 50 mV$} $output]
} -result {1 1}
test command-design "make sizing at the design's VCM prints the window and no window line" -body {
    lassign [run_sizing -cells $cells] status output
    list [regexp -line {^Least room under VCM of } $output] [regexp -line {^sizing: VCM of } $output]
} -result {1 0}
test command-missing-process "a missing process.tcl fails" -body {
    lassign [run_sizing -process [file join $cases window_no_such_process.tcl] -cells $cells] status output
    list $status [string match "*can't read*window_no_such_process.tcl*" $output] [string match "*sizing: FAIL*" $output]
} -result {1 1 1}
test command-garbled-process "a process.tcl with a garbled input_body table fails in the window" -body {
    set first [lindex [dict get $process tt roles input_body table] 0 1]
    set copy [changed_copy [file join $sizing process.tcl] process_garbled.tcl "\{0.100 $first " "\{0.100 ${first}o "]
    lassign [run_sizing -process $copy -cells $cells] status output
    list $status [string match "*window: row 1 of the input_body table at tt has '${first}o', not a number*" $output]
} -result {1 1}

puts "window: garbled characterisation in memory"
test process-missing-role "a corner without the input_body role stops" -body {
    set copy $process
    dict unset copy sf_cold_low roles input_body
    okaweave::fbdda::vcm_window $design $copy sf_cold_low 1.62 0.75 $margin
} -returnCodes error -match glob -result {*no input_body table at sf_cold_low*}
test process-garbled-row "a table row of four entries stops" -body {
    set copy $process
    dict set copy tt roles out_p table [lreplace [dict get $process tt roles out_p table] 3 3 {0.250 0.5 20 0.2}]
    okaweave::fbdda::vcm_window $design $copy tt 1.8 0.7 $margin
} -returnCodes error -match glob -result {*row 4 of the out_p table at tt has 4 entries*}
test process-garbled-value "a table value that isn't a number stops" -body {
    set copy $process
    set table [dict get $process tt roles bias_n table]
    dict set copy tt roles bias_n table [lreplace $table 0 0 [lreplace [lindex $table 0] 4 4 0.o7]]
    okaweave::fbdda::vcm_window $design $copy tt 1.8 0.7 $margin
} -returnCodes error -match glob -result {*row 1 of the bias_n table at tt has '0.o7'*}
test process-garbled-vsb "an input_body vsb that isn't a number stops" -body {
    set copy $process
    dict set copy tt roles input_body vsb seven
    okaweave::fbdda::vcm_window $design $copy tt 1.8 0.7 $margin
} -returnCodes error -match glob -result {*vsb of input_body at tt is 'seven'*}
test process-flat-body "an input_body characterised without body bias stops" -body {
    set copy $process
    dict set copy tt roles input_body vsb 0
    okaweave::fbdda::vcm_window $design $copy tt 1.8 0.7 $margin
} -returnCodes error -match glob -result {*input_body above it at tt*}

file delete -force $scratch
cleanupTests
