# FBDDA schematic and netlist tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set writer [file join $root fbdda schematic.tcl]
set netlister [file join $root fbdda netlist.tcl]
source $writer
set cases [file join $root tests cases]
set design_file [file join $root fbdda sizing design.tcl]
set committed [file join $root fbdda fbdda.sch]
set built [file join $root build fbdda fbdda.spice]
set scratch [file join [tcltest::temporaryDirectory] fbdda_schematic_[pid]]
file mkdir $scratch
set design [okaweave::fbdda::read_generated $design_file okaweave::fbdda::design]
set ports "VPP VPN VNP VNN VOP VON VCM IBIAS VDD VSS"

# instance prefixes and their sizing entries
set transistor_groups {
    MB MB  MTP MT  MTN MT  M1 M1-M4  M2 M1-M4  M3 M1-M4  M4 M1-M4
    M5 M5-M6  M6 M5-M6  M7 M7-M8  M8 M7-M8  M9A M9  M9B M9
    M10A M10  M10B M10  MFPA MFP  MFPB MFP  MFNA MFN  MFNB MFN
    MSA MS  MSB MS  D1 D1  D2 D2  MSP MSP  D3 D3  D4 D4  MSN MSN
    MLR MLR  MLC MLC  MRC MRC  MRL MRL  MC1 MC1-MC2  MC2 MC1-MC2
    MCT MCT  MCD1 MCD  MCD2 MCD
}
set passive_groups {CCA cc  CCB cc  RCA rc  RCB rc  CMA ccm  CMB ccm  RCM rcm}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a design copy in the scratch folder
proc write_design {name design} {
    set path [file join $::scratch $name.tcl]
    write_text $path "namespace eval okaweave::fbdda {}\n[list set okaweave::fbdda::design $design]\n"
    return $path
}

# schematic text of a design file, through the writer's own reader
proc schematic_of {path} {
    okaweave::fbdda::schematic::write [okaweave::fbdda::read_generated $path okaweave::fbdda::design]
}

# entries that tail_ratio scales, their references and the fingers that
# they hand to the CMFB part
set ratioed [list MT {MB 0} M5-M6 [list MB [lindex [dict get $design tail_copies M5-M6] 1]]]

# fingers the sizing asks of an entry
proc expected_fingers {design entry} {
    if {[dict exists $::ratioed $entry]} {
        lassign [dict get $::ratioed $entry] reference less
        return [expr {[dict get $design tail_ratio] * [dict get $design devices $reference fingers] - $less}]
    }
    return [dict get $design devices $entry fingers]
}

# run a script, giving its exit status and last line of output
proc run_script {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error"}]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

# pin centres of a kit symbol, read from the PDK
proc symbol_pins {symbol} {
    global symbol_cache
    if {![info exists symbol_cache($symbol)]} {
        set text [read_text [file join $::env(PDK_ROOT) sky130A libs.tech xschem sky130_fd_pr $symbol.sym]]
        set pins {}
        foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $text] {
            lappend pins $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
        set symbol_cache($symbol) $pins
    }
    return $symbol_cache($symbol)
}

# kit parts of a schematic, with the net of each pin
# Each part is a dict of symbol, attributes and pins; a label belongs to
# the part it follows and to the pin it sits on.
proc schematic_parts {text} {
    set parts [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^C \{sky130_fd_pr/(\w+)\.sym\} (\S+) (\S+) \S+ \S+ \{(.*)\}$} $line - symbol x y body]} {
            set attributes [dict create]
            foreach pair $body {
                lassign [split $pair =] key value
                dict set attributes $key $value
            }
            set current [dict get $attributes name]
            dict set parts $current [dict create symbol $symbol x $x y $y attributes $attributes pins {}]
        } elseif {[regexp {^C \{devices/lab_pin\.sym\} (\S+) (\S+) .*lab=(\S+)\}$} $line - x y net] && $current ne ""} {
            set part [dict get $parts $current]
            set found ""
            foreach {pin dx dy} [symbol_pins [dict get $part symbol]] {
                if {abs([dict get $part x] + $dx - $x) < 0.01 && abs([dict get $part y] + $dy - $y) < 0.01} {
                    set found $pin
                }
            }
            if {$found eq ""} {
                error "label $net at $x $y sits on no pin of $current"
            }
            dict set parts $current pins $found $net
        } elseif {[string match "T *" $line]} {
            set current ""
        }
    }
    return $parts
}

# part names by prefix, in finger order
proc prefix_groups {names} {
    set groups [dict create]
    foreach name $names {
        if {![regexp {^X?(.+)_(\d+)$} $name - prefix finger]} {
            error "instance $name has no finger number"
        }
        dict lappend groups $prefix $name
    }
    return $groups
}

# rows of a schematic by title, with label names dropped
# Labels are numbered through the whole file, so a longer row renumbers
# every label after it.
proc schematic_rows {text} {
    set rows [dict create]
    set title header
    foreach line [split $text \n] {
        regexp {^T \{([^\}]*)\}} $line - title
        regsub {\{name=l\d+ } $line "\{" line
        dict lappend rows $title $line
    }
    return $rows
}

# rows that differ between two schematics, less some titles
proc changed_rows {first second skipped} {
    set first [schematic_rows $first]
    set second [schematic_rows $second]
    set changed {}
    foreach title [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        if {$title in $skipped} {
            continue
        }
        if {![dict exists $first $title] || ![dict exists $second $title]
                || [dict get $first $title] ne [dict get $second $title]} {
            lappend changed $title
        }
    }
    return $changed
}

# the committed design's parts, read once
proc committed_parts {} {
    global committed_cache design
    if {![info exists committed_cache]} {
        set committed_cache [schematic_parts [okaweave::fbdda::schematic::write $design]]
    }
    return $committed_cache
}

# fingers and sizes of one prefix in a set of parts
proc group_sizes {parts prefix} {
    set names [dict get [prefix_groups [dict keys $parts]] $prefix]
    set sizes {}
    foreach name $names {
        set part [dict get $parts $name]
        set attributes [dict get $part attributes]
        set size [list [dict get $part symbol] [dict get $attributes model]]
        foreach key {W L} {
            if {[dict exists $attributes $key]} {
                lappend size $key=[dict get $attributes $key]
            }
        }
        lappend sizes $size
    }
    return [list [llength $names] [lsort -unique $sizes]]
}

# a design input the writer and the script must both refuse
# The script's OUT holds older text first, which must stay.
proc refused {path pattern} {
    set problems {}
    if {![catch {schematic_of $path} message]} {
        lappend problems "the writer accepted $path"
    } elseif {![string match $pattern $message]} {
        lappend problems "the writer said '$message', not $pattern"
    }
    set out [file join $::scratch refused.sch]
    write_text $out "older\n"
    lassign [run_script $::writer $out $path] status last
    if {$status == 0} {
        lappend problems "the script exited with 0: $last"
    }
    if {[read_text $out] ne "older\n"} {
        lappend problems "the script wrote OUT"
    }
    if {[file exists $out.new]} {
        lappend problems "the script left $out.new"
    }
    file delete $out $out.new
    return $problems
}

puts "schematic: committed file"
test committed-current "fbdda.sch is what the writer gives for design.tcl" -body {
    expr {[read_text $committed] eq [okaweave::fbdda::schematic::write $design]}
} -result 1
test committed-script "the script writes fbdda.sch byte for byte" -body {
    set out [file join $scratch script.sch]
    lassign [run_script $writer $out] status
    list $status [expr {[file exists $out] && [read_text $out] eq [read_text $committed]}]
} -result {0 1}
test committed-stale "a design with one more M9 finger no longer matches fbdda.sch" -body {
    set copy $design
    dict set copy devices M9 fingers [expr {[dict get $design devices M9 fingers] + 1}]
    expr {[read_text $committed] eq [schematic_of [write_design stale $copy]]}
} -result 0

puts "schematic: device groups"
foreach {prefix entry} $transistor_groups {
    set role [dict get $design roles [dict get $design devices $entry role]]
    set model [dict get $role model]
    set expected [list [expected_fingers $design $entry] \
        [list [list $model $model W=[dict get $role w] L=[dict get $role l]]]]
    test fingers-$prefix "$prefix gets the fingers of $entry, each a $model of its role's W and L" -body {
        group_sizes [committed_parts] $prefix
    } -result $expected
}
foreach {prefix entry} $passive_groups {
    set part [dict get $design passives $entry]
    set model [dict get $part model]
    if {[string match cap_mim_* $model]} {
        set expected [list [dict get $part units] [list [list $model $model W=[dict get $part w] L=[dict get $part l]]]]
    } else {
        set expected [list [dict get $part segments] [list [list $model $model L=[dict get $part l]]]]
    }
    test parts-$prefix "$prefix gets the units or segments of $entry, each a $model" -body {
        group_sizes [committed_parts] $prefix
    } -result $expected
}
test groups-complete "the schematic holds the listed groups and no other" -body {
    set found [lsort [dict keys [prefix_groups [dict keys [committed_parts]]]]]
    set listed [lsort [concat [dict keys $transistor_groups] [dict keys $passive_groups]]]
    list [lmap name $found {if {$name in $listed} continue; set name}] \
        [lmap name $listed {if {$name in $found} continue; set name}]
} -result {{} {}}
test groups-count "each sizing entry appears as many times as its count" -body {
    set problems {}
    dict for {entry device} [dict get $design devices] {
        set groups [llength [lsearch -all [dict values $transistor_groups] $entry]]
        if {$groups != [dict get $device count]} {
            lappend problems "$entry has $groups groups, count [dict get $device count]"
        }
    }
    set problems
} -result {}

puts "schematic: tails and fixed loads"
set ratio [dict get $design tail_ratio]
set tail_fingers [expr {$ratio * [dict get $design devices MB fingers]}]
set handed [lindex [dict get $design tail_copies M5-M6] 1]
set load_fingers [expr {$ratio * [dict get $design devices MB fingers] - $handed}]
set doubled $design
dict set doubled tail_ratio [expr {2 * $ratio}]
set doubled_file [write_design doubled $doubled]
set ratioed_rows {{MTP, MT} {MTN, MT} {M5, M5-M6} {M6, M5-M6}}
test tails-ratio "MTP and MTN each get tail_ratio times MB's fingers" -body {
    lmap prefix {MTP MTN} {lindex [group_sizes [committed_parts] $prefix] 0}
} -result [list $tail_fingers $tail_fingers]
test loads-ratio "M5 and M6 each get tail_ratio times MB's fingers less those handed to the CMFB" -body {
    lmap prefix {M5 M6} {lindex [group_sizes [committed_parts] $prefix] 0}
} -result [list $load_fingers $load_fingers]
test ratio-entries "the MT and M5-M6 entries' fingers agree with tail_ratio" -body {
    list [dict get $design devices MT fingers] [dict get $design devices M5-M6 fingers]
} -result [list $tail_fingers $load_fingers]
test ratio-doubled "a doubled tail_ratio doubles the tails and adds the same to the fixed loads" -body {
    set parts [schematic_parts [schematic_of $doubled_file]]
    lmap prefix {MTP MTN M5 M6 MB MLR} {lindex [group_sizes $parts $prefix] 0}
} -result [list [expr {2 * $tail_fingers}] [expr {2 * $tail_fingers}] [expr {$load_fingers + $tail_fingers}] \
    [expr {$load_fingers + $tail_fingers}] [dict get $design devices MB fingers] [dict get $design devices MLR fingers]]
test ratio-doubled-rest "a doubled tail_ratio changes no row but the tails and fixed loads" -body {
    changed_rows [okaweave::fbdda::schematic::write $design] [schematic_of $doubled_file] $ratioed_rows
} -result {}
test ratio-rest-seen "the same comparison sees a change to M9" -body {
    set copy $design
    dict set copy devices M9 fingers 11
    changed_rows [okaweave::fbdda::schematic::write $design] [schematic_of [write_design m9 $copy]] $ratioed_rows
} -result {{M9A, M9} {M9B, M9}}
test ratio-entry-ignored "the MT entry's own fingers don't set the tails" -body {
    set copy $design
    dict set copy devices MT fingers 5
    lindex [group_sizes [schematic_parts [schematic_of [write_design mt $copy]]] MTP] 0
} -result $tail_fingers
test ratio-odd "an odd whole tail_ratio of 13 is taken" -body {
    set copy $design
    dict set copy tail_ratio 13
    set parts [schematic_parts [schematic_of [write_design odd $copy]]]
    lmap prefix {MTN M6} {lindex [group_sizes $parts $prefix] 0}
} -result [list [expr {13 * [dict get $design devices MB fingers]}] [expr {13 * [dict get $design devices MB fingers] - $handed}]]
test ratio-handed-none "a copy with no fingers handed on takes tail_ratio times its reference" -body {
    set copy $design
    dict set copy tail_copies M5-M6 MB
    lindex [group_sizes [schematic_parts [schematic_of [write_design none $copy]]] M5] 0
} -result $tail_fingers
test ratio-handed-last "a copy may hand on all but one of its fingers" -body {
    set copy $design
    dict set copy tail_copies M5-M6 [list MB [expr {$tail_fingers - 1}]]
    lindex [group_sizes [schematic_parts [schematic_of [write_design last $copy]]] M5] 0
} -result 1

puts "schematic: passives"
test miller-units "each Miller capacitor gets the design's units on ZA or ZB and its output" -body {
    set parts [committed_parts]
    set found {}
    foreach prefix {CCA CCB} {
        set nets [lsort -unique [lmap name [dict get [prefix_groups [dict keys $parts]] $prefix] {
            dict get $parts $name pins
        }]]
        lappend found [lindex [group_sizes $parts $prefix] 0] $nets
    }
    set found
} -result [list [dict get $design passives cc units] {{c0 ZA c1 VOP}} [dict get $design passives cc units] {{c0 ZB c1 VON}}]
test miller-follows "a design with 2 Miller units gives 2 on each side" -body {
    set copy $design
    dict set copy passives cc units 2
    set parts [schematic_parts [schematic_of [write_design miller $copy]]]
    lmap prefix {CCA CCB} {lindex [group_sizes $parts $prefix] 0}
} -result {2 2}

# the segments of one resistor string, end to end
proc string_nets {parts prefix} {
    set chain {}
    foreach name [dict get [prefix_groups [dict keys $parts]] $prefix] {
        lappend chain $name [dict get $parts $name pins P] [dict get $parts $name pins M]
    }
    return $chain
}

# where a string meets a net, and whether it runs unbroken
proc string_summary {parts prefix middle} {
    set touching {}
    set broken {}
    set previous ""
    foreach {name from to} [string_nets $parts $prefix] {
        if {$middle in [list $from $to]} {
            lappend touching $name
        }
        if {$previous ne "" && $from ne $previous} {
            lappend broken $name
        }
        set previous $to
    }
    set chain [string_nets $parts $prefix]
    return [list [lindex $chain 1] [lindex $chain end] $touching $broken]
}
set half [expr {[dict get $design passives rcm segments] / 2}]
set after [expr {$half + 1}]
test rcm-middle "RCM runs VOP to VON with VS between its two halves" -body {
    string_summary [committed_parts] RCM VS
} -result [list VOP VON [list RCM_$half RCM_$after] {}]
test rcm-ends "the first half's last segment ends on VS and the second half's first starts on it" -body {
    set parts [committed_parts]
    list [dict get $parts RCM_$half pins M] [dict get $parts RCM_$after pins P] [dict get $parts RCM_$half pins P] [dict get $parts RCM_$after pins M]
} -result [list VS VS RCM_[expr {$half - 1}] RCM_$after]
test rcm-follows "a string of 8 segments puts VS between segments 4 and 5" -body {
    set copy $design
    dict set copy passives rcm segments 8
    string_summary [schematic_parts [schematic_of [write_design rcm $copy]]] RCM VS
} -result {VOP VON {RCM_4 RCM_5} {}}
test rc-string "RCA runs X1 to ZA unbroken" -body {
    string_summary [committed_parts] RCA ZA
} -result {X1 ZA RCA_4 {}}

puts "schematic: refused designs"
test refused-missing "a missing design file is refused" -body {
    refused [file join $scratch no_such_design.tcl] "*can't read*"
} -result {}
test refused-missing-fresh "a missing design file leaves no OUT where there was none" -body {
    set out [file join $scratch fresh.sch]
    lassign [run_script $writer $out [file join $scratch no_such_design.tcl]] status
    list $status [file exists $out] [file exists $out.new]
} -result {1 0 0}
test refused-garbled "a design file that is not Tcl is refused" -body {
    refused [file join $cases fbdda_schematic_garbled.tcl] "*can't be read as Tcl*"
} -result {}
test refused-not-dict "a design that is not a dict is refused" -body {
    refused [file join $cases fbdda_schematic_not_dict.tcl] "*sets no dict*"
} -result {}
test refused-other-name "a file that sets no design is refused" -body {
    refused [file join $cases fbdda_schematic_other_name.tcl] "*sets no dict*"
} -result {}
foreach {name ratio} {fraction 12.5 word twelve zero 0 negative -12} {
    test refused-ratio-$name "a tail_ratio of $ratio is refused" -body {
        set copy $design
        dict set copy tail_ratio $ratio
        refused [write_design ratio_$name $copy] "*tail_ratio must be a whole number*"
    } -result {}
}
foreach {name handed} {negative -1 all 24 fraction 8.5 word eight} {
    test refused-handed-$name "a fixed load handing $handed fingers to the CMFB is refused" -body {
        set copy $design
        dict set copy tail_copies M5-M6 [list MB $handed]
        refused [write_design handed_$name $copy] "*can't hand*"
    } -result {}
}
test refused-copy-long "a tail copy of three words is refused" -body {
    set copy $design
    dict set copy tail_copies M5-M6 {MB 8 2}
    refused [write_design copy_long $copy] "*must name a device*"
} -result {}
foreach {entry kind} {M9 devices MB devices MT devices MLR devices MCD devices cc passives rcm passives} {
    test refused-no-$entry "a design without $entry is refused" -body {
        set copy $design
        dict unset copy $kind $entry
        refused [write_design no_$entry $copy] "*$entry*"
    } -result {}
}

puts "schematic: netlist script"
set mirror [file join $cases fbdda_schematic_mirror.sch]
set misspelt [file join $cases fbdda_schematic_misspelt.sch]

# a fresh folder for one run
proc run_folder {name} {
    set folder [file join $::scratch netlist_$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# an xschem on the path that leaves a given netlist and log, and exits 0
# xschem 3.4.7 exits 10 on a missing symbol, so the script's own checks
# of the log and the netlist are reached only through this stand-in.
proc stub_xschem {} {
    set bin [file join $::scratch bin]
    file mkdir $bin
    set path [file join $bin xschem]
    write_text $path "#!/bin/sh\nexec [list [info nameofexecutable]] \"\$0.tcl\" \"\$@\"\n"
    file attributes $path -permissions 0755
    write_text $path.tcl {
        set folder [lindex $argv [expr {[lsearch -exact $argv -o] + 1}]]
        set name [lindex $argv [expr {[lsearch -exact $argv -N] + 1}]]
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $env(STUB_NETLIST)
        close $channel
        puts -nonewline $env(STUB_LOG)
        exit 0
    }
    return $bin
}

# netlist.tcl run through the stub xschem
proc run_stubbed {netlist log} {
    global env
    set saved $env(PATH)
    set env(PATH) [stub_xschem]:$saved
    set env(STUB_NETLIST) $netlist
    set env(STUB_LOG) $log
    set folder [run_folder stub]
    set result [run_script $::netlister $::mirror [file join $folder out.spice] fbdda_schematic_mirror "IN OUT VSS"]
    set env(PATH) $saved
    unset env(STUB_NETLIST) env(STUB_LOG)
    return [list {*}$result [file exists [file join $folder out.spice]]]
}
set stub_good ".subckt fbdda_schematic_mirror IN OUT VSS\nXM1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2\n"
set stub_missing "$stub_good*  M2 -  nfet_01v8_typo  IS MISSING !!!!\n.ends\n"
append stub_good "XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2\n.ends\n"

test netlist-good "a good schematic netlists with its ports in order" -body {
    set out [file join [run_folder good] out.spice]
    lassign [run_script $netlister $mirror $out fbdda_schematic_mirror "IN OUT VSS"] status
    set text [read_text $out]
    list $status [regexp -inline -line {^\.subckt .*$} $text] [regexp -all -inline -line {^X\S+} $text]
} -result {0 {{.subckt fbdda_schematic_mirror IN OUT VSS}} {XM1 XM2}}
test netlist-misspelt "a misspelt symbol fails and leaves no OUT" -body {
    set out [file join [run_folder misspelt] out.spice]
    lassign [run_script $netlister $misspelt $out fbdda_schematic_misspelt "IN OUT VSS"] status
    list $status [file exists $out]
} -result {1 0}
test netlist-misspelt-named "a misspelt symbol fails and leaves no OUT named after the schematic" -body {
    set out [file join [run_folder named] fbdda_schematic_misspelt.spice]
    lassign [run_script $netlister $misspelt $out fbdda_schematic_misspelt "IN OUT VSS"] status
    list $status [file exists $out]
} -result {1 0}
test netlist-stub-good "the stub xschem's good netlist passes" -body {
    run_stubbed $stub_good ""
} -result {0 {netlist: wrote /*} 1} -match glob
test netlist-missing-symbol "a missing symbol fails even when xschem exits 0" -body {
    run_stubbed $stub_missing ""
} -result {1 {*did not find*IS MISSING*} 0} -match glob
test netlist-warning "a warning in xschem's log fails even when xschem exits 0" -body {
    run_stubbed $stub_good "Warning: unconnected pin\n"
} -result {1 {*reported a problem*} 0} -match glob
test netlist-order "a wrong port order fails" -body {
    set out [file join [run_folder order] out.spice]
    lassign [run_script $netlister $mirror $out fbdda_schematic_mirror "IN VSS OUT"] status last
    list $status [string match "*has no subcircuit*" $last] [file exists $out]
} -result {1 1 0}
test netlist-short "a port list one short fails" -body {
    set out [file join [run_folder short] out.spice]
    lindex [run_script $netlister $mirror $out fbdda_schematic_mirror "IN OUT"] 0
} -result 1
test netlist-cell "a wrong cell name fails" -body {
    set out [file join [run_folder cell] out.spice]
    lassign [run_script $netlister $mirror $out fbdda "IN OUT VSS"] status last
    list $status [string match "*has no subcircuit*" $last] [file exists $out]
} -result {1 1 0}
test netlist-missing "a missing schematic fails" -body {
    set out [file join [run_folder missing] out.spice]
    lassign [run_script $netlister [file join $cases no_such.sch] $out fbdda "IN OUT VSS"] status last
    list $status [string match "*can't read*" $last] [file exists $out]
} -result {1 1 0}

puts "schematic: built netlist"

# instances of the built netlist by name, each its nets, model and values
proc built_instances {} {
    global built built_cache
    if {![file exists $built]} {
        error "$built is missing; run make fbdda"
    }
    if {![info exists built_cache]} {
        set text [regsub -all {\n\+} [read_text $built] " "]
        set built_cache [dict create]
        foreach line [split $text \n] {
            if {![regexp {^(X\S+) (.*)$} $line - name rest]} {
                continue
            }
            set nets {}
            set model ""
            foreach word [split $rest] {
                if {[string match sky130_fd_pr__* $word]} {
                    set model [string range $word 14 end]
                    break
                }
                lappend nets $word
            }
            set values [dict create]
            foreach {- key value} [regexp -all -inline {(?:^|\s)(\w+)=([^\s']+)} $rest] {
                dict set values $key $value
            }
            dict set built_cache [string range $name 1 end] [dict create nets $nets model $model values $values]
        }
    }
    return $built_cache
}

# summed W, and the models and L, of one prefix
proc built_sizes {prefix} {
    set instances [built_instances]
    set names [dict get [prefix_groups [dict keys $instances]] $prefix]
    set width 0.0
    set kinds {}
    foreach name $names {
        set values [dict get $instances $name values]
        if {[dict exists $values W]} {
            set width [expr {$width + [dict get $values W]}]
        }
        lappend kinds [list [dict get $instances $name model] L=[dict get $values L]]
    }
    return [list [llength $names] [format %g $width] [lsort -unique $kinds]]
}

test built-exists "make fbdda left build/fbdda/fbdda.spice" -body {
    file exists $built
} -result 1
test built-subckt "the netlist's subcircuit line names fbdda and its ports in order" -body {
    built_instances
    regexp -all -inline -line {^\.subckt .*$} [read_text $built]
} -result [list ".subckt fbdda $ports"]
test built-current "the netlist holds the committed schematic's parts and no other" -body {
    set netlisted [lsort [dict keys [built_instances]]]
    set drawn [lsort [dict keys [schematic_parts [read_text $committed]]]]
    list [llength $netlisted] [expr {$netlisted eq $drawn}]
} -result [list [llength [dict keys [committed_parts]]] 1]
test built-multiplier "no line holds an m= other than m=1" -body {
    built_instances
    set found {}
    foreach line [split [regsub -all {\n\+} [read_text $built] " "] \n] {
        foreach {- value} [regexp -all -inline {(?:^|\s)m=(\S+)} $line] {
            if {$value ne "1"} {
                lappend found "[lindex [split $line] 0] m=$value"
            }
        }
    }
    list [llength $found] [lrange $found 0 4]
} -result {0 {}}
foreach {prefix entry} $transistor_groups {
    set role [dict get $design roles [dict get $design devices $entry role]]
    set fingers [expected_fingers $design $entry]
    set expected [list $fingers [format %g [expr {$fingers * [dict get $role w]}]] \
        [list [list [dict get $role model] L=[dict get $role l]]]]
    test built-$prefix "$prefix in the netlist sums to $entry's fingers times its W" -body {
        built_sizes $prefix
    } -result $expected
}
foreach {prefix entry} $passive_groups {
    set part [dict get $design passives $entry]
    if {[string match cap_mim_* [dict get $part model]]} {
        set count [dict get $part units]
        set width [format %g [expr {$count * [dict get $part w]}]]
    } else {
        set count [dict get $part segments]
        set width 0
    }
    set expected [list $count $width [list [list [dict get $part model] L=[dict get $part l]]]]
    test built-$prefix "$prefix in the netlist holds $entry's parts" -body {
        built_sizes $prefix
    } -result $expected
}
test built-resistor-width "each resistor model carries its entry's W" -body {
    lmap entry {rc rcm} {
        set part [dict get $design passives $entry]
        string equal [dict get $part model] res_high_po_[string map {. p} [format %g [dict get $part w]]]
    }
} -result {1 1}
test built-nets "every finger sits on the nets of the writer's table" -body {
    set instances [built_instances]
    set groups [prefix_groups [dict keys $instances]]
    set problems {}
    foreach {prefix entry nets} [concat $okaweave::fbdda::schematic::transistors $okaweave::fbdda::schematic::passives] {
        if {[string match R* $prefix]} {
            continue
        }
        foreach name [dict get $groups $prefix] {
            if {[dict get $instances $name nets] ne $nets} {
                lappend problems "$name on [dict get $instances $name nets], not $nets"
            }
        }
    }
    set problems
} -result {}
test built-rcm "in the netlist only the two segments at the middle of the string touch VS" -body {
    set instances [built_instances]
    lmap name [dict get [prefix_groups [dict keys $instances]] RCM] {
        if {"VS" ni [dict get $instances $name nets]} continue
        set name
    }
} -result [list RCM_$half RCM_$after]

file delete -force $scratch
cleanupTests
