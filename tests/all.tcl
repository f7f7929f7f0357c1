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

set passed 0
set failed 0
set missed {}
foreach file [lsort [glob -directory $here *.test]] {
    set started [clock milliseconds]
    puts "tests: [file tail $file]"
    if {[string match *.magic.test $file]} {
        set env(OKAWEAVE_TEST) $file
        set command [list magic -dnull -noconsole -rcfile $magicrc [file join $here magic_test.tcl]]
    } else {
        set command [list [info nameofexecutable] $file]
    }
    set status [catch {exec -ignorestderr {*}$command </dev/null 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set failures [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    set failures [lmap {match name} $failures {set name}]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "tests: [file tail $file] ended without a summary (exit status $status)"
        incr failed
        continue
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

foreach name $listed {
    if {$name ni $missed} {
        puts "tests: $name is listed in signoff/pending but did not fail"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
