# FBDDA common-mode variance

set here [file dirname [file normalize [info script]]]
source [file join $here sizing corners.tcl]
source [file join $here sizing ngspice.tcl]

namespace eval okaweave::fbdda::variance {
    # device groups in table order
    variable groups {
        "input pairs"                        {M1 M2 M3 M4}
        "tails and MB"                       {MB MTP MTN}
        "fixed loads, MRL, MLR and cascodes" {M5 M6 MRL MLR MRC MLC}
        "CMFB loads M7, M8"                  {M7 M8}
        "CMFB pair, tail and diodes"         {MC1 MC2 MCT MCD1 MCD2}
        "floating-pair sinks MS"             {MSA MSB}
        "output stages and their strings"    {M9A M9B M10A M10B MFPA MFPB MFNA MFNB D1 D2 D3 D4 MSP MSN}
    }
}

# one finger's threshold sigma in V, from the kit's mismatch figure
# The kit scales the nfet_01v8 figure by a factor of W and L that it
# writes into delvto; the pfets take the figure as it stands.
proc okaweave::fbdda::variance::finger_sigma {figures model w l} {
    if {![dict exists $figures $model]} {
        error "variance: the kit gives no mismatch figure for $model"
    }
    if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
        error "variance: $model has no usable size (W '$w', L '$l')"
    }
    set factor 1.0
    if {$model eq "nfet_01v8"} {
        set factor [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    }
    return [expr {[dict get $figures $model] * $factor / sqrt($w * $l)}]
}

# mismatch figures of the kit, by model
proc okaweave::fbdda::variance::kit_figures {path models} {
    if {![file readable $path]} {
        error "variance: can't read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach model $models {
        if {![regexp -line "sw_mm_vth0_sky130_fd_pr__$model\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
            error "variance: $path gives no mismatch figure for $model"
        }
        dict set figures $model $value
    }
    return $figures
}

# transistors of the fbdda subcircuit, grouped by device
# A device is every finger named X<device>_<n>; all of them must share
# their nets, model and size.
proc okaweave::fbdda::variance::read_devices {text} {
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set devices [dict create]
    set other {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+fbdda\s} $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 2
            break
        }
        if {$line eq "" || [string index $line 0] in {* .}} {
            lappend other $line
            continue
        }
        if {![regexp {^X(\S+)_(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet_\w+)\s+(.*)$} $line \
                -> device finger drain gate source body model rest]} {
            lappend other $line
            continue
        }
        if {![regexp {(?:^|\s)L=(\S+)} $rest -> l] || ![regexp {(?:^|\s)W=(\S+)} $rest -> w]} {
            error "variance: finger $finger of $device has no W or L"
        }
        set entry [dict create nets [list $drain $gate $source $body] model $model w $w l $l]
        if {[dict exists $devices $device]} {
            set known [dict get $devices $device]
            foreach key {nets model w l} {
                if {[dict get $known $key] ne [dict get $entry $key]} {
                    error "variance: the fingers of $device differ in $key"
                }
            }
            dict set devices $device fingers [expr {[dict get $known fingers] + 1}]
        } else {
            dict set entry fingers 1
            dict set devices $device $entry
        }
    }
    if {$inside != 2} {
        error "variance: the netlist has no whole subcircuit fbdda"
    }
    if {[dict size $devices] == 0} {
        error "variance: the subcircuit fbdda holds no transistor"
    }
    return [dict create devices $devices text $text]
}

# the subcircuit with a step source in series with each device's gate
proc okaweave::fbdda::variance::stepped_subcircuit {text devices} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.subckt\s+fbdda\s} $trimmed]} {
            set inside 1
            lappend lines $trimmed
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $trimmed]} {
            dict for {device entry} $devices {
                lappend lines "Vstep_$device gstep_$device [lindex [dict get $entry nets] 1] dc 0"
            }
            lappend lines $trimmed
            break
        }
        if {[regexp {^X(\S+)_(\d+)\s+(\S+)\s+(\S+)\s+(.*)$} $trimmed -> device finger drain gate rest]
                && [dict exists $devices $device]} {
            lappend lines "X${device}_$finger $drain gstep_$device $rest"
        } else {
            lappend lines $trimmed
        }
    }
    return [join $lines \n]
}

# the deck: the offset bench's unity buffer, and each device's gate
# stepped by one finger's sigma either way
proc okaweave::fbdda::variance::deck {subcircuit models levels devices sigmas} {
    set lines [list "* FBDDA common-mode variance, written by fbdda/variance.tcl" \
        $models ".temp 27" ".param vdd=1.8" ".include $levels" $subcircuit \
        "Vsupply vdd 0 {vdd}" "Vcm vcm 0 {vcm_level}" "Ibias vdd ibias 2u" \
        "Xdut vcm vop vcm von vop von vcm ibias vdd 0 fbdda" \
        ".nodeset v(vop)={vcm_level} v(von)={vcm_level}" \
        ".nodeset v(xdut.x1)={vdd - 0.5} v(xdut.x2)={vdd - 0.5}" \
        ".control" "op" \
        "let cm0 = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3" \
        "let dm0 = (v(vop) - v(von)) * 1e3" \
        {echo "nominal $&cm0 $&dm0"}]
    dict for {device entry} $devices {
        set sigma [dict get $sigmas $device]
        foreach sign {plus minus} value [list $sigma [expr {-$sigma}]] {
            lappend lines "alter v.xdut.vstep_[string tolower $device] dc = $value" "op" \
                "let cm = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3" \
                "let dm = (v(vop) - v(von)) * 1e3" \
                "echo \"step $device $sign \$&cm \$&dm\""
        }
        lappend lines "alter v.xdut.vstep_[string tolower $device] dc = 0"
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# each device's share from the stepped runs
# A step of one finger's sigma on all n fingers moves the output by n
# times one finger's effect, and the n fingers vary apart, so the
# device's sigma is the step's effect over sqrt(n).
proc okaweave::fbdda::variance::shares {log devices} {
    if {![regexp -line {^nominal (\S+) (\S+)$} $log -> cm0 dm0]
        || ![string is double -strict $cm0] || ![string is double -strict $dm0]} {
        error "variance: the log has no nominal operating point"
    }
    set result [dict create]
    dict for {device entry} $devices {
        foreach sign {plus minus} {
            if {![regexp -line "^step $device $sign (\\S+) (\\S+)\$" $log -> cm($sign) dm($sign)]
                || ![string is double -strict $cm($sign)] || ![string is double -strict $dm($sign)]} {
                error "variance: the log has no $sign step of $device"
            }
        }
        set root [expr {sqrt([dict get $entry fingers])}]
        dict set result $device [dict create \
            cm [expr {abs($cm(plus) - $cm(minus)) / 2 / $root}] \
            dm [expr {abs($dm(plus) - $dm(minus)) / 2 / $root}]]
    }
    return [dict create nominal_cm $cm0 nominal_dm $dm0 devices $result]
}

# sigma of each group and of the whole, root sum square
proc okaweave::fbdda::variance::group_table {shares} {
    variable groups
    set devices [dict get $shares devices]
    set placed {}
    set rows {}
    set total_cm 0.0
    set total_dm 0.0
    foreach {group members} $groups {
        set cm 0.0
        set dm 0.0
        foreach device $members {
            if {![dict exists $devices $device]} {
                error "variance: the netlist has no device $device of the group '$group'"
            }
            set cm [expr {$cm + [dict get $devices $device cm] ** 2}]
            set dm [expr {$dm + [dict get $devices $device dm] ** 2}]
            lappend placed $device
        }
        lappend rows [list $group $members $cm $dm]
        set total_cm [expr {$total_cm + $cm}]
        set total_dm [expr {$total_dm + $dm}]
    }
    set loose [lmap device [dict keys $devices] {expr {$device in $placed ? [continue] : $device}}]
    if {[llength $loose] > 0} {
        error "variance: no group holds [join $loose {, }]"
    }
    return [dict create rows $rows cm [expr {sqrt($total_cm)}] dm [expr {sqrt($total_dm)}] \
        cm_variance $total_cm dm_variance $total_dm]
}

# the README's tables
proc okaweave::fbdda::variance::report {table shares devices sigmas title} {
    set lines [list $title "" \
        "| group | devices | output CM sigma (mV) | share of CM variance | differential output sigma (mV) |" \
        "|---|---|---|---|---|"]
    foreach row [dict get $table rows] {
        lassign $row group members cm dm
        set share [expr {[dict get $table cm_variance] > 0 ? 100.0 * $cm / [dict get $table cm_variance] : 0.0}]
        lappend lines [format "| %s | %s | %.2f | %.1f %% | %.3f |" $group [join $members {, }] [expr {sqrt($cm)}] $share [expr {sqrt($dm)}]]
    }
    lappend lines [format "| total, root sum square | | %.2f | 100 %% | %.3f |" [dict get $table cm] [dict get $table dm]]
    lappend lines "" "| device | model | fingers | W/L um | finger sigma (mV) | output CM sigma (mV) |" "|---|---|---|---|---|---|"
    set order [lsort -real -decreasing -index 1 [lmap device [dict keys $devices] {
        list $device [dict get $shares devices $device cm]
    }]]
    foreach item $order {
        lassign $item device cm
        set entry [dict get $devices $device]
        lappend lines [format "| %s | %s | %d | %s/%s | %.3f | %.3f |" $device [dict get $entry model] \
            [dict get $entry fingers] [dict get $entry w] [dict get $entry l] [expr {1e3 * [dict get $sigmas $device]}] $cm]
    }
    return "[join $lines \n]\n"
}

# run the whole analysis on one netlist at tt
proc okaweave::fbdda::variance::run {netlist levels folder} {
    foreach path [list $netlist $levels] {
        if {![file readable $path]} {
            error "variance: can't read $path"
        }
    }
    set channel [open $netlist]
    set parsed [read_devices [read $channel]]
    close $channel
    set devices [dict get $parsed devices]

    # finger sigmas from the kit
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set models [lsort -unique [lmap entry [dict values $devices] {dict get $entry model}]]
    set figures [kit_figures [file join $kit continuous models_global.spice] $models]
    set sigmas [dict create]
    dict for {device entry} $devices {
        dict set sigmas $device [finger_sigma $figures [dict get $entry model] [dict get $entry w] [dict get $entry l]]
    }

    # one ngspice run, through the sizing's deck runner
    file mkdir $folder
    set cards [okaweave::fbdda::corner_models [file join $kit sky130.lib.spice] tt typ typ]
    set path [file join $folder variance.sp]
    set channel [open $path w]
    puts -nonewline $channel [deck [stepped_subcircuit [dict get $parsed text] $devices] $cards \
        [file normalize $levels] $devices $sigmas]
    close $channel
    puts "variance: ngspice on [dict size $devices] devices, two steps each"
    set log [okaweave::fbdda::run_deck $folder $path {}]
    set shares [shares $log $devices]
    return [dict create devices $devices sigmas $sigmas shares $shares table [group_table $shares]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh fbdda/variance.tcl NETLIST LEVELS FOLDER OUT.md"
        exit 2
    }
    lassign $argv netlist levels folder out
    if {[catch {
        set result [okaweave::fbdda::variance::run $netlist $levels $folder]
        set text [okaweave::fbdda::variance::report [dict get $result table] [dict get $result shares] \
            [dict get $result devices] [dict get $result sigmas] \
            "Written by fbdda/variance.tcl from $netlist at tt."]
    } message]} {
        puts stderr $message
        exit 1
    }
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts $text
    puts [format "variance: output common mode %.2f mV sigma, differential output %.3f mV sigma" \
        [dict get $result table cm] [dict get $result table dm]]
}
