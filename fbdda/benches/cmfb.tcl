# FBDDA common-mode settling

# Usage: tclsh fbdda/benches/cmfb.tcl FILE
# Reads the table that cmfb.sp writes (time, the current drawn from each
# output and the output common mode less VCM) and prints cm_settle_ns,
# the time from the current step until the common mode stays within 1 %
# of its largest excursion from the settled value, and cm_error_mv, the
# settled common mode against VCM.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval okaweave::cmfb {}

# figures of one table
proc okaweave::cmfb::figures {path} {
    set table [okaweave::wave::read_table $path time {injected common} cmfb]
    set times [dict get $table time]
    set injected [dict get $table injected]
    set common [dict get $table common]

    # the step: where the injected current crosses half its final value
    set first [lindex $injected 0]
    set last [lindex $injected end]
    if {abs($last - $first) <= 0} {
        error "cmfb: the injected current never steps"
    }
    set step [okaweave::wave::crossing $times $injected [expr {($first + $last) / 2.0}] [lindex $times 0]]
    set before [okaweave::wave::value_at $times $common $step]

    # settled value, flat to a tenth of the settling band over the
    # record's last tenth, so that it can serve as the reference
    set final [lindex $common end]
    set span [expr {[lindex $times end] - $step}]
    set excursion 0.0
    foreach time $times value $common {
        if {$time >= $step} {
            set excursion [expr {max($excursion, abs($value - $final))}]
        }
    }
    if {$excursion <= 0} {
        error "cmfb: the common mode doesn't move after the step"
    }
    set band [expr {0.01 * $excursion}]
    set drift 0.0
    foreach time $times value $common {
        if {$time >= [lindex $times end] - 0.1 * $span} {
            set drift [expr {max($drift, abs($value - $final))}]
        }
    }
    if {$drift > 0.1 * $band} {
        error "cmfb: the common mode still moves [format %.3g [expr {$drift * 1e3}]] mV over the record's last tenth, more than a tenth of the 1 % band"
    }
    set settled ""
    foreach time $times value $common {
        if {$time < $step} {
            continue
        }
        if {abs($value - $final) > $band} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $time
        }
    }
    if {$settled eq "" || $settled > [lindex $times end] - 0.1 * $span} {
        error "cmfb: the common mode hasn't settled to 1 % before the record's last tenth"
    }
    return [dict create cm_settle_ns [expr {($settled - $step) * 1e9}] \
        cm_error_mv [expr {$final * 1e3}] cm_excursion_mv [expr {$excursion * 1e3}] \
        cm_shift_mv [expr {($final - $before) * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh fbdda/benches/cmfb.tcl FILE (FILE in \$SIGNOFF_DIR when that is set)"
        exit 2
    }
    okaweave::wave::post [lindex $argv 0] okaweave::cmfb::figures
}
