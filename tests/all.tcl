# okaweave test runner

# A file that ends without tcltest's summary counts as one failure. A case
# listed as okaweave:test:NAME in signoff/pending may fail, and fails the
# run when it passes, so the list stays true.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# listed misses
set listed {}
set channel [open [file join $root signoff pending]]
foreach line [split [read $channel] \n] {
    if {[regexp {^okaweave:test:(\S+)} $line -> name]} {
        lappend listed $name
    }
}
close $channel

# Files run side by side, OKAWEAVE_JOBS at a time (the core count by
# default). The ngspice files take longest, so they start first.
if {[info exists env(OKAWEAVE_JOBS)]} {
    set jobs $env(OKAWEAVE_JOBS)
} else {
    set jobs [exec nproc]
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "tests: OKAWEAVE_JOBS must be a whole number of at least 1, got '$jobs'"
    exit 1
}
set files [lsort [glob -directory $here *.test]]
set queue [concat [lsearch -all -inline -not $files *.magic.test] [lsearch -all -inline $files *.magic.test]]

# start one file in its own process
proc start {file} {
    global here magicrc env
    if {[string match *.magic.test $file]} {
        set env(OKAWEAVE_TEST) $file
        set command [list magic -dnull -noconsole -rcfile $magicrc [file join $here magic_test.tcl]]
    } else {
        set command [list [info nameofexecutable] $file]
    }
    puts "tests: [file tail $file] started"
    set channel [open |[list {*}$command </dev/null 2>@1] r]
    fconfigure $channel -blocking 0
    dict set ::runs $file [dict create channel $channel output "" started [clock milliseconds]]
    fileevent $channel readable [list collect $file]
    incr ::running
}

# gather output, and judge the file when its process ends
proc collect {file} {
    set channel [dict get $::runs $file channel]
    set output [dict get $::runs $file output][read $channel]
    dict set ::runs $file output $output
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set seconds [expr {([clock milliseconds] - [dict get $::runs $file started]) / 1000.0}]
    judge $file $output $status $seconds
    incr ::running -1
    if {[llength $::queue] > 0} {
        start [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
    }
    if {$::running == 0} {
        set ::done 1
    }
}

# count one file's cases
proc judge {file output status seconds} {
    global passed failed missed listed
    puts "tests: [file tail $file]"
    set failures [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    set failures [lmap {match name} $failures {set name}]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "tests: [file tail $file] ended without a summary (exit status $status)"
        incr failed
        return
    }
    incr passed $pass
    foreach name $failures {
        if {$name in $listed} {
            lappend missed $name
            incr fail -1
            puts "tests:   $name failed, listed in signoff/pending"
        }
    }
    if {$fail > 0 || $skip > 0} {
        puts $output
    }
    incr failed $fail
    incr failed $skip
    puts [format "tests:   %d passed, %d failed, %d skipped in %.1f s" $pass $fail $skip $seconds]
}

# stop on an error in a handler rather than wait for ever
interp bgerror {} {apply {{message options} {
    puts "tests: runner error: $message"
    exit 1
}}}

set passed 0
set failed 0
set missed {}
set running 0
set runs [dict create]
while {$running < $jobs && [llength $queue] > 0} {
    start [lindex $queue 0]
    set queue [lrange $queue 1 end]
}
if {$running > 0} {
    vwait done
}

foreach name $listed {
    if {$name ni $missed} {
        puts "tests: $name is listed in signoff/pending but did not fail"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
