# Helpers for the ngspice tests

# Run one deck at tt and 27 C and return its values by name. Each entry
# of measures is a name and the expression that gives its value after the
# analysis. The deck runs in a folder of its own under the scratch folder.
proc ngspice_values {label quantity netlists circuit analysis measures} {
    # check the value names
    set names [dict keys $measures]
    foreach name $names {
        if {![regexp {^[a-z0-9_]+$} $name]} {
            error "$label: '$name' can't name an ngspice vector"
        }
    }

    # Refuse a subcircuit defined twice, because ngspice keeps the first
    # definition with only a warning and would measure it in both places.
    set files {}
    set defined [dict create]
    foreach netlist $netlists {
        if {$netlist in $files} {
            continue
        }
        lappend files $netlist
        if {![file readable $netlist]} {
            error "$label: can't read $netlist"
        }
        set channel [open $netlist]
        set text [read $channel]
        close $channel
        foreach {match cell} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
            set cell [string tolower $cell]
            if {[dict exists $defined $cell]} {
                error "$label: subcircuit $cell is defined in both [dict get $defined $cell] and $netlist"
            }
            dict set defined $cell $netlist
        }
    }

    # make a folder for this run
    set folder [file join $::scratch run[incr ::ngspice_runs]]
    file mkdir $folder

    # one thread for each ngspice run
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    # write the deck
    set lines [list "* $label, [llength $names] values" ".lib $::models tt"]
    foreach netlist $files {
        lappend lines ".include $netlist"
    }
    lappend lines ".temp 27" {*}$circuit ".control" $analysis
    dict for {name expression} $measures {
        lappend lines "let ${quantity}_$name = $expression"
    }
    foreach name $names {
        lappend lines "print ${quantity}_$name"
    }
    lappend lines ".endc" ".end"
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel

    # run ngspice once
    puts "$label: ngspice run $::ngspice_runs with [llength $names] values"
    set started [clock milliseconds]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b deck.sp" 2>@1} output]
    puts [format "%s: ngspice run %d ended in %.1f s" $label $::ngspice_runs \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [ngspice_read $label $quantity $names $output $status]
}

# Pick each named value out of ngspice's output. An error anywhere in it,
# or a value missing or not a finite number, stops every value.
proc ngspice_read {label quantity names output status} {
    set values [dict create]
    set missing {}
    foreach name $names {
        if {[regexp -line "^\\s*${quantity}_$name = (\\S+)\\s*\$" $output -> value]
            && [string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
            dict set values $name $value
        } else {
            lappend missing $name
        }
    }
    if {[regexp -nocase {error} $output]} {
        set reason "its output reports an error"
    } elseif {[llength $missing] > 0} {
        set reason "no number printed for [join $missing {, }]"
    } else {
        return $values
    }
    error "$label: ngspice gave no $quantity, $reason (exit status $status)\n$output"
}

# Give a planted copy a subcircuit name of its own, so that it can share
# a deck with the cell it was copied from.
proc renamed_subckt {text cell name} {
    set header "^(\\s*\\.subckt\\s+)${cell}(\\s)"
    set count [regsub -all -line -nocase $header $text "\\1${name}\\2" text]
    if {$count != 1} {
        error "renamed_subckt: $count subcircuits named $cell, not one"
    }
    regsub -line -nocase "^(\\s*\\.ends\\s+)${cell}\\s*\$" $text "\\1$name" text
    return $text
}

# Run a deck once, on the first case that asks, and give every case its
# own value from it. A deck that failed fails every case that asks.
proc shared_value {command name} {
    if {![dict exists $::shared_runs $command]} {
        dict set ::shared_runs $command [list [catch {uplevel #0 $command} result] $result]
    }
    lassign [dict get $::shared_runs $command] status result
    if {$status} {
        error $result
    }
    if {![dict exists $result $name]} {
        error "shared_value: the shared deck has no value for $name"
    }
    return [dict get $result $name]
}

# measured value within a fraction of the hand value
# The division is made in floating point, so whole numbers such as 10100
# and 10000 don't divide to 1.
proc value_holds {measured hand tolerance} {
    return [expr {abs(double($measured) / $hand - 1) <= $tolerance + 1e-12}]
}

# Copy a built netlist with a change made to its text, under the
# subcircuit name given. change is a command that takes the text and
# returns it changed, and a change that changes nothing stops.
proc planted_netlist {cell name change} {
    set channel [open [file join $::root build spice $cell.spice]]
    set text [read $channel]
    close $channel
    set planted [{*}$change $text]
    if {$planted eq $text} {
        error "planted_netlist: nothing changed in $cell"
    }
    set planted [renamed_subckt $planted $cell $name]
    set file [file join $::scratch $name.spice]
    set channel [open $file w]
    puts -nonewline $channel $planted
    close $channel
    return $file
}

set ngspice_runs 0
set shared_runs [dict create]
