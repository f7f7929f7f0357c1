# Utilisation measurement tests

package require tcltest
namespace import tcltest::*
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prims benches utilisation.tcl]
source [file join $root tests cases gds_cases.tcl]

set scratch [file join [file normalize /tmp] okaweave_utilisation_[pid]]
file delete -force $scratch
file mkdir $scratch

# write a case and return its box in um
proc case_box {name structures {top top}} {
    set file [file join $::scratch $name.gds]
    gds_case_write $file $structures
    return [lmap value [gds_bbox $file $top] {format %.3f $value}]
}

# percentage and its limits
test pct-hand "4 um2 of devices in 80 um2 is 5%" -body {
    utilisation_pct 4.0 80.0
} -result 5.0
test pct-full "devices filling the drawn area give 100%" -body {
    utilisation_pct 80.0 80.0
} -result 100.0
test pct-past-full "devices just past the drawn area stop" -body {
    utilisation_pct 80.01 80.0
} -returnCodes error -match glob -result {*exceeds the drawn area*}
test pct-ring "a cell without devices gives 0" -body {
    utilisation_pct 0 80.0
} -result 0.0
test pct-zero-drawn "a zero drawn area stops" -body {
    utilisation_pct 0 0
} -returnCodes error -match glob -result {*drawn area is zero*}
test pct-negative "a negative device area stops" -body {
    utilisation_pct -0.01 80.0
} -returnCodes error -match glob -result {*device area must be a number*}
test pct-garbled "a garbled drawn area stops" -body {
    utilisation_pct 4.0 8o
} -returnCodes error -match glob -result {*drawn area must be a number*}

# bounding box, largest and smallest picked in either order
test bbox-order-big-first "the box holds both shapes, larger first" -body {
    case_box big_first {top {{boundary {0 0 5000 0 5000 3000 0 3000}} {boundary {1000 -2000 2000 -2000 2000 -1000 1000 -1000}}}}
} -result {0.000 -2.000 5.000 3.000}
test bbox-order-big-last "the box holds both shapes, larger last" -body {
    case_box big_last {top {{boundary {1000 -2000 2000 -2000 2000 -1000 1000 -1000}} {boundary {0 0 5000 0 5000 3000 0 3000}}}}
} -result {0.000 -2.000 5.000 3.000}
test bbox-text "a label far outside adds nothing" -body {
    case_box text {top {{boundary {0 0 1000 0 1000 1000 0 1000}} {text 90000 90000}}}
} -result {0.000 0.000 1.000 1.000}
test bbox-sref "a placed cell moves with its offset" -body {
    case_box sref {unit {{boundary {0 0 1000 0 1000 2000 0 2000}}} top {{sref unit 10000 20000}}}
} -result {10.000 20.000 11.000 22.000}
test bbox-sref-turned "a cell turned by 90 degrees and reflected" -body {
    case_box turned {unit {{boundary {0 0 1000 0 1000 2000 0 2000}}} top {{sref unit 0 0 32768 90}}}
} -result {0.000 0.000 2.000 1.000}
test bbox-aref "an array spans its far corner" -body {
    case_box aref {unit {{boundary {0 0 1000 0 1000 1000 0 1000}}} top {{aref unit 3 2 {0 0 6000 0 0 4000}}}}
} -result {0.000 0.000 5.000 3.000}

# inputs that must stop
test bbox-missing-file "a missing GDS stops" -body {
    gds_bbox [file join $scratch nothing.gds] top
} -returnCodes error -match glob -result {*can't read*}
test bbox-missing-cell "a cell that isn't in the GDS stops" -body {
    case_box other {unit {{boundary {0 0 1000 0 1000 1000 0 1000}}}} top
} -returnCodes error -match glob -result {*no structure top*}
test bbox-cut-short "a file cut inside a record stops" -body {
    set file [file join $scratch cut.gds]
    gds_case_write $file {top {{boundary {0 0 1000 0 1000 1000 0 1000}}}}
    set channel [open $file rb]
    set data [read $channel]
    close $channel
    set channel [open $file wb]
    puts -nonewline $channel [string range $data 0 end-30]
    close $channel
    gds_bbox $file top
} -returnCodes error -match glob -result {*cut short*}
test bbox-no-units "a file without units stops" -body {
    set file [file join $scratch nounits.gds]
    gds_case_write $file {top {{boundary {0 0 1000 0 1000 1000 0 1000}}}} no
    gds_bbox $file top
} -returnCodes error -match glob -result {*no UNITS record*}
test bbox-empty "a cell with no shapes stops" -body {
    case_box empty {top {}}
} -returnCodes error -match glob -result {*holds no shapes*}

# the generator's dict
test dict-missing "a cell without its generator dict stops" -body {
    utilisation_device_area $scratch nothing
} -returnCodes error -match glob -result {*no generator dict*}
test dict-garbled "a dict without the device area stops" -body {
    file mkdir [file join $scratch build prims]
    set channel [open [file join $scratch build prims garbled.dict] w]
    puts $channel "cell garbled ports \{A B"
    close $channel
    utilisation_device_area $scratch garbled
} -returnCodes error -match glob -result {*holds no device_area_um2*}

# device area from an extracted netlist
test extracted-areas "gate areas per cell, dummies left out" -body {
    utilisation_extracted_areas [file join $root tests cases extracted_pair.spice]
} -result {case_pair 2.5 case_other 1.0}
test extracted-mim "MIM plate areas, the dummy with both plates on BOT left out" -body {
    utilisation_extracted_areas [file join $root tests cases extracted_mim.spice]
} -result {case_mim 49.0}
test extracted-pnp "pnp emitter areas per cell, the dummy left out" -body {
    dict map {cell area} [utilisation_extracted_areas [file join $root tests cases extracted_pnp.spice]] {
        format %.4f $area
    }
} -result {case_pnp 1.3872 case_pnp_large 11.5600}
test extracted-res "resistor body areas, widths from the model name, dummies left out" -body {
    dict map {cell area} [utilisation_extracted_areas [file join $root tests cases extracted_res.spice]] {
        format %.3f $area
    }
} -result {case_res 16.620}
test extracted-res-no-width "a generic res_high_po without a width stops" -body {
    set file [file join $scratch res_no_width.spice]
    set channel [open $file w]
    puts $channel ".subckt case_res P N B\nX0 P N B sky130_fd_pr__res_high_po l=2\n.ends"
    close $channel
    utilisation_extracted_areas $file
} -returnCodes error -match glob -result {*can't read W and L*}
test extracted-garbled "a width that isn't a number stops" -body {
    utilisation_extracted_areas [file join $root tests cases extracted_garbled.spice]
} -returnCodes error -match glob -result {*can't read W and L*}
test extracted-missing "a missing netlist stops" -body {
    utilisation_extracted_areas [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {*can't read the extracted netlist*}
test cell-not-extracted "a cell missing from the netlist stops" -body {
    utilisation_cell $root pair_interdigitated_small {case_pair 2.5}
} -returnCodes error -match glob -result {*is not in the extracted netlist*}
test cell-disagrees "extracted devices that differ from the dict by more than 1% stop" -body {
    file mkdir [file join $scratch build prims]
    set channel [open [file join $scratch build prims case_pair.dict] w]
    puts $channel "cell case_pair device_area_um2 2.53"
    close $channel
    utilisation_cell $scratch case_pair {case_pair 2.5}
} -returnCodes error -match glob -result {*extracts 2.5 um2 of devices, its generator drew 2.53 um2*}

# Drawn area against signoff's for one cell. The fixture is the area
# figure that signoff run signoff/prims.toml reported for this cell; the
# GDS comes from make.
test area-against-signoff "drawn area of pair_interdigitated_small equals signoff's area_um2" -body {
    set channel [open [file join $root tests fixtures prims_area_um2.json]]
    set figures [json::json2dict [read $channel]]
    close $channel
    set expected [dict get $figures pair_interdigitated_small.area_um2]
    set measured [utilisation_drawn_area $root pair_interdigitated_small]
    expr {abs($measured - $expected) <= 1e-4 * $expected ? "equal" : "$measured against $expected"}
} -result equal

file delete -force $scratch
cleanupTests
