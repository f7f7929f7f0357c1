# FBDDA harmonic distortion tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root fbdda benches thd.tcl]
source $script
set cases [file join $root tests cases]
set scratch [file join [tcltest::temporaryDirectory] fbdda_thd_[pid]]
file mkdir $scratch

set signal 10e3
set minus_50_70 [expr {10 * log10(1e-5 + 1e-7)}]
set minus_40_40 [expr {10 * log10(2e-4)}]

namespace eval synthetic {}

# sample times from 0.1 ms, holding a number of periods of the signal
proc synthetic::times {signal periods count} {
    set step [expr {double($periods) / ($signal * $count)}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {1e-4 + $index * $step}]
    }
    return $result
}

# a sine of amplitude 0.5 with harmonics given as order and level in dBc
proc synthetic::wave {times signal harmonics} {
    set pi [expr {acos(-1)}]
    set result {}
    foreach time $times {
        set value [expr {0.5 * sin(2 * $pi * $signal * $time)}]
        dict for {order level} $harmonics {
            set amplitude [expr {0.5 * 10 ** ($level / 20.0)}]
            set value [expr {$value + $amplitude * sin(2 * $pi * $order * $signal * $time + 0.3 * $order)}]
        }
        lappend result $value
    }
    return $result
}

# a wrdata table "time NAME ..." from columns given as name and samples
proc synthetic::write {path times columns} {
    set channel [open $path w]
    puts $channel [join [list time {*}[dict keys $columns]]]
    for {set index 0} {$index < [llength $times]} {incr index} {
        set row [list [format %.12g [lindex $times $index]]]
        foreach samples [dict values $columns] {
            lappend row [format %.12g [lindex $samples $index]]
        }
        puts $channel [join $row]
    }
    close $channel
}

# one record in a column named thd
proc synthetic::record {name periods count harmonics} {
    set times [times $::signal $periods $count]
    set path [file join $::scratch $name.dat]
    write $path $times [list thd [wave $times $::signal $harmonics]]
    return $path
}

proc near {value expected band} {
    if {![string is double -strict $value]} {
        return "'$value' is not a number"
    }
    if {abs($value - $expected) <= $band} {
        return ok
    }
    return "[format %.6g $value] is not within $band of [format %.6g $expected]"
}

# run the script, giving its exit status and output
proc run_script {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error"}]
    }
    return [list $status $output]
}

# the value of one NAME = value line that the script prints
proc printed {output name} {
    if {![regexp -line "^${name} = (\\S+)\$" $output - value]} {
        return "no $name line in: [string range $output 0 300]"
    }
    return $value
}

puts "thd: synthetic records"
set coherent [synthetic::record coherent 7 1024 {2 -50 3 -70}]
test coherent-figure "7 periods in 1024 samples, harmonics at -50 and -70 dBc: figures reads -49.96 dB within 0.1 dB" -body {
    set figures [okaweave::thd::figures $coherent $signal]
    list [dict keys $figures] [near [dict get $figures thd_db] $minus_50_70 0.1]
} -result {thd_db ok}
test coherent-command-line "the command line prints thd_db = -49.96 within 0.1 dB for that record and exits 0" -body {
    lassign [run_script --signal $signal $coherent] status output
    list $status [near [printed $output thd_db] $minus_50_70 0.1]
} -result {0 ok}
test other-order "the second at -70 dBc and the third at -50 dBc read the same -49.96 dB within 0.1 dB" -body {
    set path [synthetic::record other_order 7 1024 {2 -70 3 -50}]
    near [dict get [okaweave::thd::figures $path $signal] thd_db] $minus_50_70 0.1
} -result ok
test forty-forty "harmonics at -40 and -40 dBc read 10 log10(2e-4) = -36.99 dB within 0.1 dB" -body {
    set path [synthetic::record forty_forty 7 1024 {2 -40 3 -40}]
    near [dict get [okaweave::thd::figures $path $signal] thd_db] $minus_40_40 0.1
} -result ok
test pure-sine-rounding "a pure sine written with 12 digits reads its rounding noise, below -150 dB" -body {
    set path [synthetic::record pure 7 1024 {}]
    set value [dict get [okaweave::thd::figures $path $signal] thd_db]
    expr {$value < -150 ? "ok" : $value}
} -result ok
test pure-sine-exact "with the FFT replaced by one that leaves every harmonic bin exactly empty, the record is refused, not reported as a figure" -setup {
    rename ::math::fourier::dft ::math::fourier::dft_saved
    proc ::math::fourier::dft {samples} {
        set spectrum [lrepeat [llength $samples] {0.0 0.0}]
        return [lreplace $spectrum 7 7 {0.0 -256.0}]
    }
} -body {
    okaweave::thd::figures $coherent $signal
} -cleanup {
    rename ::math::fourier::dft {}
    rename ::math::fourier::dft_saved ::math::fourier::dft
} -returnCodes error -match glob -result "*hold no power*"
test nan-sample "a record with one sample reading nan is refused" -body {
    set channel [open $coherent]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    lset lines 301 "[lindex $lines 301 0] nan"
    set path [file join $scratch nan.dat]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    list [catch {okaweave::thd::figures $path $signal}] [lindex [run_script --signal $signal $path] 0]
} -result {1 1}

puts "thd: record limits"
test periods-whole "a record of exactly 7 periods holds 7" -body {
    okaweave::thd::periods [synthetic::times $signal 7 1024] $signal
} -result 7
test periods-fractional "a record of 7.001 periods is refused" -body {
    set path [synthetic::record fractional 7.001 1024 {2 -50 3 -70}]
    okaweave::thd::figures $path $signal
} -returnCodes error -match glob -result "*7.001000 periods*not a whole number*"
test periods-fractional-command-line "for 7.001 periods the command line prints no figure and exits 1" -body {
    lassign [run_script --signal $signal [file join $scratch fractional.dat]] status output
    list $status [regexp -line {^thd_db = } $output]
} -result {1 0}
test periods-not-prime "a record of 8 periods, whole but not prime, is refused" -body {
    set path [synthetic::record eight 8 1024 {2 -50 3 -70}]
    okaweave::thd::figures $path $signal
} -returnCodes error -match glob -result "*8 periods, which is not a prime number*"
test samples-not-power "1000 samples holding 7 periods are refused, not a power of two" -body {
    set path [synthetic::record thousand 7 1000 {2 -50 3 -70}]
    okaweave::thd::figures $path $signal
} -returnCodes error -match glob -result "*1000 samples*power of two*"
test samples-too-few "32 samples holding 3 periods are refused, fewer than 64" -body {
    set path [synthetic::record thirty_two 3 32 {2 -50 3 -70}]
    okaweave::thd::figures $path $signal
} -returnCodes error -match glob -result "*32 samples*at least 64*"

# one sample moved off the even grid, by a fraction of a step
proc shifted_record {name fraction} {
    set times [synthetic::times $::signal 7 1024]
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    set samples [synthetic::wave $times $::signal {2 -50 3 -70}]
    lset times 500 [expr {[lindex $times 500] + $fraction * $step}]
    set path [file join $::scratch $name.dat]
    synthetic::write $path $times [list thd $samples]
    return $path
}
test step-uneven "a sample moved by a hundredth of a step is refused" -body {
    okaweave::thd::figures [shifted_record uneven 0.01] $signal
} -returnCodes error -match glob -result "*step at sample 500*linearize*"
test step-rounding "a sample moved by a ten-millionth of a step, inside the tolerance of 1e-6, reads -49.96 dB" -body {
    set figures [okaweave::thd::figures [shifted_record rounding 1e-7] $signal]
    near [dict get $figures thd_db] $minus_50_70 0.1
} -result ok
test nyquist-inside "64 samples holding 3 periods put harmonic 10 on bin 30, below Nyquist, and read -49.96 dB" -body {
    set path [synthetic::record nyquist_inside 3 64 {2 -50 3 -70}]
    near [dict get [okaweave::thd::figures $path $signal] thd_db] $minus_50_70 0.1
} -result ok
test nyquist-above "64 samples holding 7 periods put harmonic 10 above Nyquist and are refused" -body {
    set path [synthetic::record nyquist_above 7 64 {2 -50 3 -70}]
    okaweave::thd::figures $path $signal
} -returnCodes error -match glob -result "*harmonic 10 of bin 7*above the Nyquist bin 32*"
test signal-bin-empty "a 7-period record read at 11/7 of its signal, so that bin 11 is empty, is refused" -body {
    okaweave::thd::figures $coherent [expr {$signal * 11 / 7.0}]
} -returnCodes error -match glob -result "*holds more than the signal's bin 11*"

puts "thd: tables"
set times [synthetic::times $signal 7 1024]
set wave_4a [synthetic::wave $times $signal {2 -50 3 -70}]
set wave_4c [synthetic::wave $times $signal {2 -40 3 -40}]
set both [file join $scratch both.dat]
synthetic::write $both $times [list thd_4a $wave_4a thd_4c $wave_4c]
set swapped [file join $scratch swapped.dat]
synthetic::write $swapped $times [list thd_4c $wave_4c thd_4a $wave_4a]

test two-records "columns thd_4a and thd_4c read -49.96 and -36.99 dB" -body {
    set figures [okaweave::thd::figures $both $signal]
    list [lsort [dict keys $figures]] [near [dict get $figures thd_4a_db] $minus_50_70 0.1] \
        [near [dict get $figures thd_4c_db] $minus_40_40 0.1]
} -result {{thd_4a_db thd_4c_db} ok ok}
test two-records-swapped "with the columns in the other order each figure stays with its column" -body {
    set figures [okaweave::thd::figures $swapped $signal]
    list [near [dict get $figures thd_4a_db] $minus_50_70 0.1] [near [dict get $figures thd_4c_db] $minus_40_40 0.1]
} -result {ok ok}
test two-records-command-line "the command line prints thd_4a_db and thd_4c_db, each right, in both column orders" -body {
    set result {}
    foreach path [list $both $swapped] {
        lassign [run_script --signal $signal $path] status output
        lappend result $status [near [printed $output thd_4a_db] $minus_50_70 0.1] \
            [near [printed $output thd_4c_db] $minus_40_40 0.1]
    }
    set result
} -result {0 ok ok 0 ok ok}
test signoff-dir "a relative FILE is read from SIGNOFF_DIR" -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $scratch
} -body {
    lassign [run_script --signal $signal both.dat] status output
    list $status [near [printed $output thd_4a_db] $minus_50_70 0.1]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -result {0 ok}

# the reader's error and the command line's exit status for one file
proc refused {path pattern} {
    set status [catch {okaweave::thd::figures $path $::signal} message]
    set matched [string match $pattern $message]
    lassign [run_script --signal $::signal $path] exit output
    list $status $matched $exit [regexp -line {_db = } $output]
}
test missing-file "a missing file is refused, and the command line exits 1" -body {
    refused [file join $scratch none.dat] "*can't read*"
} -result {1 1 1 0}
test garbled-header "a header that doesn't start with time is refused, and the command line exits 1" -body {
    refused [file join $cases fbdda_thd_header.dat] "*header reads 'frequency thd', expected*"
} -result {1 1 1 0}
test garbled-number "a row with a word in place of a number is refused, and the command line exits 1" -body {
    refused [file join $cases fbdda_thd_garbled.dat] "*line 4 holds 'n/a', not a finite number*"
} -result {1 1 1 0}
test garbled-short "a row with a missing field is refused, and the command line exits 1" -body {
    refused [file join $cases fbdda_thd_short.dat] "*line 3 has 1 fields, expected 2*"
} -result {1 1 1 0}
test garbled-empty "an empty file is refused, and the command line exits 1" -body {
    refused [file join $cases fbdda_thd_empty.dat] "*header reads ''*"
} -result {1 1 1 0}

puts "thd: command line"
test usage-none "no arguments exit 2" -body {
    lindex [run_script] 0
} -result 2
test usage-option "--frequency in place of --signal exits 2" -body {
    lindex [run_script --frequency $signal $coherent] 0
} -result 2
test usage-count "a second file exits 2" -body {
    lindex [run_script --signal $signal $coherent $coherent] 0
} -result 2
test usage-signal "a signal of 0, -10e3 or ten exits 2" -body {
    lmap value {0 -10e3 ten} {lindex [run_script --signal $value $coherent] 0}
} -result {2 2 2}
test usage-not-finite "a signal of nan or inf exits 2, as any other signal that isn't a positive frequency" -body {
    lmap value {nan inf} {lindex [run_script --signal $value $coherent] 0}
} -result {2 2}

file delete -force $scratch
cleanupTests
