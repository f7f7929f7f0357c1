# Input-pair study search tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study wl_sweep search.tcl]
set cases [file join $root tests cases]
set scratch [file join [file normalize /tmp] okaweave_wl_search_[pid]]
file delete -force $scratch
file mkdir $scratch

# read a file whole
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a meets command that counts its calls
# The condition sees the trial value as x.
proc counted {condition} {
    return [list apply [list x "incr ::calls\nexpr {$condition}"]]
}

# bisect with the calls counted from zero
proc search {condition low high steps {scale log}} {
    set ::calls 0
    return [okaweave::study::bisect [counted $condition] $low $high $steps $scale]
}

# trials whose verdict differs from the condition
proc wrong_trials {condition trials} {
    set wrong {}
    foreach {value verdict} $trials {
        set x $value
        if {$verdict != [expr $condition]} {
            lappend wrong $value $verdict
        }
    }
    return $wrong
}

# a result dict changed from the good case
proc point {args} {
    return [dict merge $::base $args]
}

# write a result file from a dict, a key and value a line
proc write_result {name result} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    dict for {key value} $result {
        puts $channel [list $key $value]
    }
    close $channel
    return $path
}

set base [read_text [file join $cases wl_search_good.tcl]]

# garbled copies of the good file, one line changed in each
foreach {name from to} [list wl_search_odd.tcl "offset_mv 6.40" offset_mv wl_search_brace.tcl "w 2\n" "w \{2\n"] {
    set garbled [string map [list $from $to] $base]
    if {$garbled eq $base} {
        error "wl_search: the good case file holds no '$from' to garble"
    }
    set channel [open [file join $scratch $name] w]
    puts -nonewline $channel $garbled
    close $channel
}

puts "wl_search: bisect on known functions"
test bisect-log-falling "x*x <= 2 from 0.5 to 4 in 8 log steps lands on sqrt 2 from below" -body {
    set value [dict get [search {$x * $x <= 2} 0.5 4 8] value]
    set ratio [expr {pow(4 / 0.5, 1.0 / 2 ** 8)}]

    # Allow 1e-9 for rounding in the repeated square roots.
    list [expr {$value * $value <= 2}] [expr {sqrt(2) / $value <= $ratio * (1 + 1e-9)}]
} -result {1 1}
test bisect-linear-falling "x*x <= 2 from 0.5 to 4 in 8 linear steps lands on sqrt 2 from below" -body {
    set value [dict get [search {$x * $x <= 2} 0.5 4 8 linear] value]
    set width [expr {(4 - 0.5) / 2 ** 8}]
    list [expr {$value * $value <= 2}] [expr {sqrt(2) - $value <= $width * (1 + 1e-9)}]
} -result {1 1}
test bisect-log-rising "x >= 3 from 1 to 10 in 8 log steps gives the least meeting value" -body {
    set value [dict get [search {$x >= 3} 1 10 8] value]
    set ratio [expr {pow(10.0, 1.0 / 2 ** 8)}]
    list [expr {$value >= 3}] [expr {$value / 3 <= $ratio * (1 + 1e-9)}]
} -result {1 1}
test bisect-linear-rising "x >= 3 from 1 to 10 in 6 linear steps gives the least meeting value" -body {
    set value [dict get [search {$x >= 3} 1 10 6 linear] value]
    list [expr {$value >= 3}] [expr {$value - 3 <= 9.0 / 2 ** 6 * (1 + 1e-9)}]
} -result {1 1}
test bisect-count "8 steps evaluate the target 10 times and list each trial with its verdict" -body {
    set result [search {$x * $x <= 2} 0.5 4 8]
    set trials [dict get $result trials]
    list $::calls [llength $trials] [lrange $trials 0 3] [wrong_trials {$x * $x <= 2} $trials]
} -result {10 20 {0.5 1 4 0} {}}
test bisect-count-one "1 linear step evaluates the target 3 times" -body {
    set result [search {$x >= 3} 1 10 1 linear]
    list $::calls [dict get $result trials] [dict get $result value]
} -result {3 {1 0 10 1 5.5 1} 5.5}

puts "wl_search: bisect refusals"
test bisect-both-meet "both ends meeting stop" -body {
    search {$x <= 10} 1 4 8
} -returnCodes error -match glob -result {*both ends 1 and 4 meet*no crossing*}
test bisect-both-miss "both ends missing stop" -body {
    search {$x >= 10} 1 4 8
} -returnCodes error -match glob -result {*both ends 1 and 4 miss*no crossing*}
test bisect-equal-ends "low equal to high stops" -body {
    search {$x >= 3} 4 4 8
} -returnCodes error -match glob -result {*'4' and '4' must be numbers with low under high*}
test bisect-reversed-ends "low over high stops" -body {
    search {$x >= 3} 10 1 8
} -returnCodes error -match glob -result {*'10' and '1' must be numbers with low under high*}
test bisect-word-end "an end that isn't a number stops" -body {
    search {$x >= 3} one 10 8
} -returnCodes error -match glob -result {*'one' and '10' must be numbers*}
test bisect-log-zero "a log scale from zero stops" -body {
    search {$x >= 3} 0 10 8
} -returnCodes error -match glob -result {*log scale needs ends above zero, got 0}
test bisect-log-negative "a log scale from -1 stops" -body {
    search {$x >= 3} -1 10 8
} -returnCodes error -match glob -result {*log scale needs ends above zero, got -1}
test bisect-linear-negative "a linear scale from -1 is accepted" -body {
    expr {[dict get [search {$x >= 3} -1 10 8 linear] value] >= 3}
} -result 1
test bisect-zero-steps "a step count of 0 stops" -body {
    search {$x >= 3} 1 10 0
} -returnCodes error -match glob -result {*step count must be a whole number of at least 1, got '0'}
test bisect-fraction-steps "a step count of 2.5 stops" -body {
    search {$x >= 3} 1 10 2.5
} -returnCodes error -match glob -result {*step count must be a whole number of at least 1, got '2.5'}
test bisect-scale "a scale other than log or linear stops" -body {
    search {$x >= 3} 1 10 8 lin
} -returnCodes error -match glob -result {*scale must be log or linear, got 'lin'}
test bisect-verdict-word "a target test that returns yes stops" -body {
    okaweave::study::bisect {apply {{x} {return yes}}} 1 10 8
} -returnCodes error -match glob -result {*target test at 1 gave 'yes', not 0 or 1}
test bisect-verdict-fraction "a target test that returns 0.5 at the ends stops" -body {
    okaweave::study::bisect {apply {{x} {return 0.5}}} 1 10 8
} -returnCodes error -match glob -result {*target test at 1 gave '0.5', not 0 or 1}
test bisect-verdict-middle "a target test that returns 0.5 at the first middle stops" -body {
    search {$x <= 2 ? 1 : ($x >= 3 ? 0 : 0.5)} 1 4 8 linear
} -returnCodes error -match glob -result {*target test at 2.5 gave '0.5', not 0 or 1}

puts "wl_search: choice of least area"
test choose-a-smaller "a smaller point a is chosen in both orders" -body {
    set a [point area_pair_um2 200 area_cc_um2 600]
    set b [point area_pair_um2 150 area_cc_um2 700]
    list [okaweave::study::choose [dict create a $a b $b]] [okaweave::study::choose [dict create b $b a $a]]
} -result {a a}
test choose-b-smaller "a smaller point b is chosen in both orders" -body {
    set a [point area_pair_um2 200 area_cc_um2 600]
    set b [point area_pair_um2 250 area_cc_um2 500]
    list [okaweave::study::choose [dict create a $a b $b]] [okaweave::study::choose [dict create b $b a $a]]
} -result {b b}
test choose-area "a point's area is both pair cells and both Cc arrays" -body {
    okaweave::study::area [point area_pair_um2 210.5 area_cc_um2 640.0]
} -result 1701.0
test choose-one "a single passing point is chosen" -body {
    okaweave::study::choose [dict create only $base]
} -result only

puts "wl_search: a point just past each margin"
foreach {row key past limit message} {
    ugf ugf_mhz 5.49 5.5 {unity-gain frequency * MHz at ss_hot_low, under 5.5 MHz}
    pm pm_deg 54.9 55 {phase margin * degrees at ff_cold_high, under 55 degrees}
    offset offset_mv 10.01 10 {offset 3 sigma * mV, over 10 mV}
    window window_room_mv 49.9 50 {common-mode window * mV inside VCM at sf_cold_low, under 50 mV}
} {
    test choose-$row-past "the smaller point with $key $past is passed over in both orders" -body {
        set small [point $key $past area_pair_um2 100 area_cc_um2 300]
        set large [point area_pair_um2 400 area_cc_um2 900]
        set missed [okaweave::study::misses $small]
        list [llength $missed] [string match $message [lindex $missed 0]] \
            [okaweave::study::choose [dict create small $small large $large]] \
            [okaweave::study::choose [dict create large $large small $small]]
    } -result {1 1 large large}
    test choose-$row-limit "the smaller point with $key at $limit is chosen" -body {
        set small [point $key $limit area_pair_um2 100 area_cc_um2 300]
        set large [point area_pair_um2 400 area_cc_um2 900]
        list [okaweave::study::misses $small] \
            [okaweave::study::choose [dict create small $small large $large]] \
            [okaweave::study::choose [dict create large $large small $small]]
    } -result {{} small small}
}

puts "wl_search: no choice"
test choose-none-pass "points that each miss a margin stop" -body {
    okaweave::study::choose [dict create a [point ugf_mhz 5.49] b [point offset_mv 10.01]]
} -returnCodes error -match glob -result {*every point misses a design margin*}
test choose-empty "no points stop" -body {
    okaweave::study::choose {}
} -returnCodes error -match glob -result {*no points to choose from*}

puts "wl_search: result files"
test read-good "a result file with every key reads whole" -body {
    set result [okaweave::study::read_result [file join $cases wl_search_good.tcl]]
    list [lsort [dict keys $result]] [dict get $result ugf_mhz] [dict get $result window_corner]
} -result [list [lsort [dict keys $okaweave::study::result_keys]] 7.12 sf_cold_low]
test read-missing "a missing file stops" -body {
    okaweave::study::read_result [file join $cases wl_search_no_such_file.tcl]
} -returnCodes error -match glob -result {*can't read the result file*wl_search_no_such_file.tcl}
test read-odd "a file with a key and no figure stops" -body {
    okaweave::study::read_result [file join $scratch wl_search_odd.tcl]
} -returnCodes error -match glob -result {*wl_search_odd.tcl is not a dict*}
test read-brace "a file with an unbalanced brace stops" -body {
    okaweave::study::read_result [file join $scratch wl_search_brace.tcl]
} -returnCodes error -match glob -result {*wl_search_brace.tcl is not a dict*}
test read-key-missing "a file without pm_deg stops" -body {
    okaweave::study::read_result [write_result no_pm.tcl [dict remove $base pm_deg]]
} -returnCodes error -match glob -result {*no_pm.tcl has no pm_deg}
test read-each-key-missing "a file without any one of its keys stops on that key" -body {
    set wrong {}
    foreach {key unit} $okaweave::study::result_keys {
        set path [write_result no_$key.tcl [dict remove $base $key]]
        if {![catch {okaweave::study::read_result $path} message] || ![string match "*has no $key" $message]} {
            lappend wrong $key $message
        }
    }
    return $wrong
} -result {}
test read-nan "a figure that reads nan stops" -body {
    okaweave::study::read_result [write_result nan.tcl [point ugf_mhz nan]]
} -returnCodes error -match glob -result {*ugf_mhz in *nan.tcl is 'nan', not a number}
test read-inf "a figure that reads Inf stops" -body {
    okaweave::study::read_result [write_result inf.tcl [point area_cc_um2 Inf]]
} -returnCodes error -match glob -result {*area_cc_um2 in *inf.tcl is 'Inf', not a number}
test read-word "a figure that reads abc stops" -body {
    okaweave::study::read_result [write_result word.tcl [point offset_mv abc]]
} -returnCodes error -match glob -result {*offset_mv in *word.tcl is 'abc', not a number}
test read-corner-number "a corner that reads 3.2 stops" -body {
    okaweave::study::read_result [write_result corner.tcl [point window_corner 3.2]]
} -returnCodes error -match glob -result {*window_corner in *corner.tcl is '3.2', not a corner name}

puts "wl_search: README table block"
source [file join $root study wl_sweep table.tcl]
set begin "<!-- table: generated by study/wl_sweep/table.tcl (make wl-study); do not edit -->"
set end "<!-- end of table -->"

# a README copy with the text given
proc readme {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test block-replaced "the lines between the markers are replaced and the rest kept" -body {
    set path [readme block.md "# Study\n\n$begin\nold row\n$end\n\nafter\n"]
    okaweave::study::replace_block $path {{| a |} {| b |}}
    slurp $path
} -result "# Study\n\n$begin\n| a |\n| b |\n$end\n\nafter\n"
test block-no-begin "a README without the first marker stops" -body {
    okaweave::study::replace_block [readme begin.md "# Study\n$end\n"] {{| a |}}
} -returnCodes error -match glob -result {*has no generated block*}
test block-no-end "a README without the last marker stops" -body {
    okaweave::study::replace_block [readme end.md "# Study\n$begin\n"] {{| a |}}
} -returnCodes error -match glob -result {*has no generated block*}
test block-reversed "markers in the wrong order stop" -body {
    okaweave::study::replace_block [readme reversed.md "$end\n$begin\n"] {{| a |}}
} -returnCodes error -match glob -result {*has no generated block*}
test block-missing-file "a missing README stops" -body {
    okaweave::study::replace_block [file join $scratch none.md] {{| a |}}
} -returnCodes error -match glob -result {*none.md*}

file delete -force $scratch
cleanupTests
