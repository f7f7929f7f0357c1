# FBDDA harmonic distortion

# Usage: tclsh fbdda/benches/thd.tcl --signal HZ FILE
# Reads a wrdata table (time, then one column for each record) and prints NAME_db for each column: the second to
# tenth harmonics against the fundamental, from a rectangular-window FFT.
# The record must hold exactly a prime number of signal periods, so that
# every harmonic falls on its own bin.

package require math::fourier
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval okaweave::thd {
    variable harmonics 10
}

# whole number of periods in a record of uniform steps
# The record ends one step before the sample that would repeat its first.
proc okaweave::thd::periods {times signal} {
    set count [llength $times]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "thd: the record holds $count samples; it needs a power of two, at least 64"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "thd: the record's time doesn't increase"
    }
    for {set index 1} {$index < $count} {incr index} {
        set interval [expr {[lindex $times $index] - [lindex $times [expr {$index - 1}]]}]
        if {abs($interval - $step) > 1e-6 * $step} {
            error "thd: the step at sample $index is [format %.6g $interval] s against [format %.6g $step] s; linearize the record first"
        }
    }
    set cycles [expr {$count * $step * $signal}]
    set whole [expr {round($cycles)}]
    if {abs($cycles - $whole) > 1e-6 * $cycles} {
        error "thd: the record holds [format %.6f $cycles] periods of $signal Hz, not a whole number"
    }
    if {![prime $whole]} {
        error "thd: the record holds $whole periods, which is not a prime number"
    }
    return $whole
}

# true for a prime number
proc okaweave::thd::prime {number} {
    if {$number < 2} {
        return 0
    }
    for {set divisor 2} {$divisor * $divisor <= $number} {incr divisor} {
        if {$number % $divisor == 0} {
            return 0
        }
    }
    return 1
}

# total harmonic distortion in dB of one record
proc okaweave::thd::thd_db {samples cycles} {
    variable harmonics
    set count [llength $samples]
    if {$harmonics * $cycles >= $count / 2} {
        error "thd: harmonic $harmonics of bin $cycles lies above the Nyquist bin [expr {$count / 2}]"
    }
    set spectrum [math::fourier::dft $samples]
    set power {}
    foreach bin $spectrum {
        lassign $bin real imaginary
        lappend power [expr {$real * $real + $imaginary * $imaginary}]
    }

    # the fundamental must be the largest bin other than DC
    set fundamental [lindex $power $cycles]
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        if {$bin != $cycles && [lindex $power $bin] >= $fundamental} {
            error "thd: bin $bin holds more than the signal's bin $cycles"
        }
    }

    set distortion 0.0
    for {set order 2} {$order <= $harmonics} {incr order} {
        set distortion [expr {$distortion + [lindex $power [expr {$order * $cycles}]]}]
    }
    if {$distortion <= 0} {
        error "thd: the harmonics hold no power at all"
    }
    return [expr {10 * log10($distortion / $fundamental)}]
}

# figures of every record in a table
proc okaweave::thd::figures {path signal} {
    set table [okaweave::wave::read_table $path time {} thd]
    set cycles [periods [dict get $table time] $signal]
    set result [dict create]
    dict for {name samples} $table {
        if {$name ne "time"} {
            dict set result ${name}_db [thd_db $samples $cycles]
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [lindex $argv 0] ne "--signal"
            || ![okaweave::wave::number [lindex $argv 1]] || [lindex $argv 1] <= 0} {
        puts stderr "usage: tclsh fbdda/benches/thd.tcl --signal HZ FILE (FILE in \$SIGNOFF_DIR when that is set)"
        exit 2
    }
    lassign $argv - signal path
    okaweave::wave::post $path okaweave::thd::figures $signal
}
