# ngspice runs for the FBDDA sizing

namespace eval okaweave::fbdda {}

# run one deck in its own folder and return its log
proc okaweave::fbdda::run_deck {folder deck includes} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
    file copy -force $deck $folder
    set deck [file tail $deck]
    dict for {name text} $includes {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
    set status [catch {exec sh -c "cd '$folder' && ngspice -b $deck" 2>@1} log]
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
    set errors [regexp -all -inline -line {^.*(?:Error|error:|failed!|aborted).*$} $log]
    if {$status != 0 && ![string match *ngspice*done* $log] || [llength $errors] > 0} {
        error "characterise: $deck in $folder failed: [lindex [concat $errors [list [lindex [split $log \n] end]]] 0]"
    }
    return $log
}

# a value that a deck echoed as "name = number"
proc okaweave::fbdda::echoed {log name} {
    if {![regexp -line -- "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "characterise: the log gives no number for $name"
    }
    return $value
}

# corner cards: models and temperature
proc okaweave::fbdda::corner_cards {library corner} {
    return "[corner_models $library [dict get $corner process] [dict get $corner res] [dict get $corner cap]]\n.temp [dict get $corner temp]"
}

# device lines of one role, one instance per finger
proc okaweave::fbdda::finger_lines {prefix drain gate source body role} {
    set lines {}
    for {set finger 1} {$finger <= [dict get $role fingers]} {incr finger} {
        lappend lines "X$prefix$finger $drain $gate $source $body sky130_fd_pr__[dict get $role model] W=[dict get $role w] L=[dict get $role l]"
    }
    return [join $lines \n]
}
