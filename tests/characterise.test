# FBDDA characterisation tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set sizing [file join $root fbdda sizing]
source [file join $sizing corners.tcl]
source [file join $sizing extract.tcl]
set cases [file join $root tests cases]
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

set scratch [file join [file normalize /tmp] okaweave_characterise_[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {value expected band} {
    if {abs($value - $expected) <= $band} {
        return ok
    }
    return "[format %.6g $value] is not within $band of [format %.6g $expected]"
}

# a square-law device, K' 200 uA/V2 at W/L 10, VTH 0.5 V, lambda 0.1 /V
proc square_law {vgs vds} {
    set overdrive [expr {$vgs - 0.5}]
    if {$overdrive <= 0} {
        return 1e-15
    }
    return [expr {1e-3 * $overdrive ** 2 * (1 + 0.1 * $vds)}]
}

# write a grid as wrdata writes it: vgs id vgs vds
proc write_grid {name law} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    for {set step 1} {$step <= 40} {incr step} {
        set vds [expr {$step * 0.025}]
        for {set index 0} {$index <= 600} {incr index} {
            set vgs [expr {$index * 0.002}]
            puts $channel " $vgs [$law $vgs $vds] $vgs $vds"
        }
    }
    close $channel
    return $path
}
set grid [okaweave::fbdda::grid_curves [okaweave::fbdda::read_columns [write_grid square.data square_law] 4]]

# device figures against a square law
puts "characterise: square-law device"
test strong-fit "the fit gives K' of 200 uA/V2 and VTH 0.5 V" -body {
    set fit [okaweave::fbdda::strong_fit [okaweave::fbdda::curve_at $grid 1.0] 10]
    list [near [expr {[dict get $fit kprime] / 1.1}] 2e-4 1e-6] [near [dict get $fit vth] 0.5 0.003]
} -result {ok ok}
test operating-point "at 100 uA and 0.5 V, gm/ID, lambda and VDSAT follow the square law" -body {
    set point [okaweave::fbdda::operating_point $grid 0.500 100e-6 0.025]
    set overdrive [expr {sqrt(100e-6 / 1e-3 / 1.05)}]
    list [near [dict get $point vgs] [expr {0.5 + $overdrive}] 1e-3] \
        [near [dict get $point gm_id] [expr {2 / $overdrive}] 0.05] \
        [near [dict get $point lambda] [expr {0.1 / 1.05}] 0.002] \
        [near [dict get $point vdsat] $overdrive 0.003]
} -result {ok ok ok ok}
test diode "the diode at 100 uA sits where the diagonal reaches it" -body {
    set expected [expr {0.5 + sqrt(100e-6 / 1e-3 / (1 + 0.1 * 0.81))}]
    near [okaweave::fbdda::diode_vgs $grid 100e-6] $expected 0.003
} -result ok
test vgs-unreached "a current the curve never reaches stops" -body {
    okaweave::fbdda::vgs_at [okaweave::fbdda::curve_at $grid 1.0] 1
} -returnCodes error -match glob -result {*never reaches*}
test current-outside "a VGS past the end of the curve stops" -body {
    okaweave::fbdda::current_at [okaweave::fbdda::curve_at $grid 1.0] 1.3
} -returnCodes error -match glob -result {*VGS = 1.3 V lies outside the curve*}
test current-between "a VGS between two points reads between their currents" -body {
    near [okaweave::fbdda::current_at {{0.6 0.8} {1e-5 3e-5}} 0.65] 1.5e-5 1e-12
} -result ok
test log-between "a log-log read halfway in log x of a 1/f line" -body {
    near [okaweave::fbdda::log_interpolate {{10 1000} {1e-12 1e-14}} 100] 1e-13 1e-18
} -result ok
test log-outside "a frequency past the spectrum stops" -body {
    okaweave::fbdda::log_interpolate {{10 1000} {1e-12 1e-14}} 2000
} -returnCodes error -match glob -result {*2000 lies outside 10 to 1000*}
test curve-missing "a VDS the grid doesn't hold stops" -body {
    okaweave::fbdda::curve_at $grid 1.5
} -returnCodes error -match glob -result {*no curve at VDS = 1.5 V*}
test strong-flat "a curve that never rises has no fit" -body {
    okaweave::fbdda::strong_fit {{0 0.1 0.2 0.3 0.4 0.5} {1e-9 1e-9 1e-9 1e-9 1e-9 1e-9}} 10
} -returnCodes error -match glob -result {*never rises*}

# weak-inversion slope of an exponential device
puts "characterise: weak inversion"
proc exponential {n celsius} {
    set thermal [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set vgs {}
    set ids {}
    for {set index 0} {$index <= 300} {incr index} {
        lappend vgs [expr {$index * 0.002}]
        lappend ids [expr {1e-12 * exp($index * 0.002 / ($n * $thermal))}]
    }
    return [list $vgs $ids]
}
test slope-hand "n = 1.4 at 27 C" -body {
    near [okaweave::fbdda::weak_slope [exponential 1.4 27] 27 1e-11] 1.4 1e-3
} -result ok
test slope-hot "n = 1.3 at 125 C, read with that temperature" -body {
    near [okaweave::fbdda::weak_slope [exponential 1.3 125] 125 1e-11] 1.3 1e-3
} -result ok
test slope-floor "a curve under the leakage floor stops" -body {
    okaweave::fbdda::weak_slope {{0 0.01 0.02} {1e-13 2e-13 3e-13}} 27 1e-11
} -returnCodes error -match glob -result {*floor*}

# flicker noise of a known spectrum
puts "characterise: noise"
proc spectrum {thermal flicker} {
    set rows {}
    foreach frequency {1 10 100 1000 1e4 1e5 1e6 1e7} {
        lappend rows [list $frequency [expr {sqrt($thermal + $flicker / $frequency + ($frequency == 1e7 ? 0 : 0))}]]
    }
    return $rows
}
test flicker-hand "a 1/f spectrum over a floor gives af 1 and kf = A Cox W L" -body {
    set rows [spectrum 1e-16 1e-11]
    set result [okaweave::fbdda::flicker $rows 8e-3 40e-12]
    list [near [dict get $result af] 1.0 0.001] [near [expr {[dict get $result kf] / (1e-11 * 8e-3 * 40e-12)}] 1.0 0.01] \
        [near [expr {[dict get $result thermal] / 1e-16}] 1.0 0.02]
} -result {ok ok ok}
test flicker-order "rows in falling frequency give the same figures" -body {
    set rising [okaweave::fbdda::flicker [spectrum 1e-16 1e-11] 8e-3 40e-12]
    set falling [okaweave::fbdda::flicker [lreverse [spectrum 1e-16 1e-11]] 8e-3 40e-12]
    expr {$rising eq $falling}
} -result 1
test flicker-none "a flat spectrum has no flicker part and stops" -body {
    okaweave::fbdda::flicker {{1 1e-8} {10 1e-8} {100 1e-8} {1000 1e-8} {1e7 1e-8}} 8e-3 40e-12
} -returnCodes error -match glob -result {*no flicker noise*}

# data files
puts "characterise: data files"
proc write_case {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
test columns-missing "a missing file stops" -body {
    okaweave::fbdda::read_columns [file join $scratch none.data] 2
} -returnCodes error -match glob -result {*can't read*}
test columns-garbled "a garbled number stops" -body {
    okaweave::fbdda::read_columns [write_case garbled.data " 1 2\n 3 4e-6x\n"] 2
} -returnCodes error -match glob -result {*line 2 holds '4e-6x'*}
test columns-count "a short line stops" -body {
    okaweave::fbdda::read_columns [write_case short.data " 1 2\n 3\n"] 2
} -returnCodes error -match glob -result {*line 2 has 1 columns, not 2*}
test columns-empty "an empty file stops" -body {
    okaweave::fbdda::read_columns [write_case empty.data "\n"] 2
} -returnCodes error -match glob -result {*no data*}
test sigma-hand "the sample deviation of 1 2 3 4 is 1.291" -body {
    near [okaweave::fbdda::sigma {1 2 3 4}] 1.290994 1e-6
} -result ok
test sigma-one "one value has no deviation and stops" -body {
    okaweave::fbdda::sigma {1}
} -returnCodes error -match glob -result {*two values or more*}

# corners and model sections
puts "characterise: corners"
test corners-locked "the locked limits give seven corners, ss_hot_low with high passives" -body {
    set corners [okaweave::fbdda::read_corners [file join $root signoff fbdda.limits.toml]]
    list [dict size $corners] [dict get $corners ss_hot_low] [dict get $corners fs_hot_high vdd]
} -result {7 {process ss vdd 1.62 temp 125 res high cap high} 1.98}
test corners-missing "a missing limits file stops" -body {
    okaweave::fbdda::read_corners [file join $scratch none.toml]
} -returnCodes error -match glob -result {*can't read*}
test corners-garbled "a garbled corner line stops" -body {
    okaweave::fbdda::read_corners [write_case garbled.toml "\[\[corner\]\]\nname = \"tt\"\nvdd = 1.8 V\n"]
} -returnCodes error -match glob -result {*line 3 can't be read*}
test corners-no-vdd "a corner without vdd stops" -body {
    okaweave::fbdda::read_corners [write_case novdd.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"]
} -returnCodes error -match glob -result {*has no vdd*}
test corners-twice "a corner named twice stops" -body {
    set table "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"
    okaweave::fbdda::read_corners [write_case twice.toml $table$table]
} -returnCodes error -match glob -result {*names corner tt twice*}
test corners-process "a process that isn't a kit section stops" -body {
    okaweave::fbdda::read_corners [write_case process.toml "\[\[corner\]\]\nname = \"x\"\nprocess = \"nokit\"\nvdd = 1.8\ntemp = 27\n"]
} -returnCodes error -match glob -result {*process 'nokit'*}
test corners-none "a file without corners stops" -body {
    okaweave::fbdda::read_corners [write_case none.toml "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {*holds no corner*}
test models-typical "the tt section loads the typical transistor and passive files" -body {
    set cards [okaweave::fbdda::corner_models $library tt typ typ]
    list [string match *parameters_fet_tt.spice* $cards] [string match *parameters_res_nom.spice* $cards] [string match *.endl* $cards]
} -result {1 1 0}
test models-high "ss with high passives swaps in the high files" -body {
    set cards [okaweave::fbdda::corner_models $library ss high high]
    list [string match *parameters_fet_ss.spice* $cards] [string match *parameters_res_high.spice* $cards] \
        [string match *parameters_cap_high.spice* $cards] [string match *res_high__cap_high.spice* $cards] [string match *_nom* $cards]
} -result {1 1 1 1 0}
test models-section-end "a section stops at its own .endl, so ss holds no ff file" -body {
    string match *_ff* [okaweave::fbdda::corner_models $library ss typ typ]
} -result 0
test models-unknown "a section the kit doesn't have stops" -body {
    okaweave::fbdda::corner_models $library nokit typ typ
} -returnCodes error -match glob -result {*no section nokit*}

file delete -force $scratch
cleanupTests
