# Size comparison tests

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests sizes_helpers.tcl]
set cases [file join $root tests cases]

# dict of the pair row in sizes_pair.spice
set pair_layout {
    cell case_pair
    devices {
        {model sky130_fd_pr__nfet_01v8 w 2 l 0.5 d S g S s S b B role dummy}
        {model sky130_fd_pr__nfet_01v8 w 2 l 0.5 d D1 g G1 s S b B role side1}
        {model sky130_fd_pr__nfet_01v8 w 2 l 0.5 d D2 g G2 s S b B role side2}
        {model sky130_fd_pr__nfet_01v8 w 2 l 0.5 d D2 g G2 s S b B role side2}
        {model sky130_fd_pr__nfet_01v8 w 2 l 0.5 d S g S s S b B role dummy}
    }
}

# extracted netlists
puts "sizes_compare: extracted netlists"
test extracted-pair "every device of a pair row, one over continuation lines" -body {
    extracted_sizes [file join $cases sizes_pair.spice]
} -result [lrepeat 5 {sky130_fd_pr__nfet_01v8 2.000 0.500}]

test extracted-res-pnp "resistor widths and pnp sizes from the model name" -body {
    extracted_sizes [file join $cases sizes_res_pnp.spice]
} -result {{sky130_fd_pr__cap_mim_m3_1 6.000 5.000} {sky130_fd_pr__pnp_05v5_w0p68l0p68 0.680 0.680} {sky130_fd_pr__pnp_05v5_w3p40l3p40 3.400 3.400} {sky130_fd_pr__res_high_po 1.410 2.000} {sky130_fd_pr__res_high_po_0p69 0.690 10.000} {sky130_fd_pr__res_high_po_0p69 0.690 10.000} {sky130_fd_pr__res_high_po_0p69 0.690 10.000}}

# netlists that must stop
foreach {case file expected} {
    garbled    sizes_garbled.spice    {*no size w of sky130_fd_pr__nfet_01v8*sizes_garbled.spice line 3}
    no_width   sizes_no_width.spice   {*no size w of sky130_fd_pr__nfet_01v8*sizes_no_width.spice line 3}
    subcircuit sizes_subcircuit.spice {*no kit model in 'X1 D G S B case_row_unit'*sizes_subcircuit.spice line 5}
    empty      sizes_empty.spice      {*sizes_empty.spice holds no device*}
    missing    sizes_missing.spice    {*can't read *sizes_missing.spice}
} {
    test extracted-$case "$file stops" -body {
        extracted_sizes [file join $cases $file]
    } -returnCodes error -match glob -result $expected
}

# generator dicts
puts "sizes_compare: generator dicts"
test drawn-pair "every device of the dict, dummies included" -body {
    drawn_sizes $pair_layout
} -result [lrepeat 5 {sky130_fd_pr__nfet_01v8 2.000 0.500}]

test drawn-pnp "a pnp model lower-cased, its sizes to 1 nm" -body {
    drawn_sizes {devices {{model sky130_fd_pr__pnp_05v5_W3p40L3p40 w 3.4 l 3.40 role unit}}}
} -result {{sky130_fd_pr__pnp_05v5_w3p40l3p40 3.400 3.400}}

test drawn-ring "a dict with an empty device list gives none" -body {
    drawn_sizes {cell case_ring ports B devices {}}
} -result {}

foreach {case layout expected} {
    no_list   {cell case_ring ports B}                        {*holds no device list*}
    no_length {devices {{model sky130_fd_pr__nfet_01v8 w 2}}} {*no l in device*}
    garbled   {devices {{model sky130_fd_pr__nfet_01v8 w 2u5 l 0.5}}} {*w '2u5' is not a length*}
} {
    test drawn-$case "a dict with $case stops" -body {
        drawn_sizes $layout
    } -returnCodes error -match glob -result $expected
}

# comparison
puts "sizes_compare: comparison"
test differ-equal "the pair row matches its dict" -body {
    sizes_differ [extracted_sizes [file join $cases sizes_pair.spice]] [drawn_sizes $pair_layout]
} -result {}

test differ-wide "a device 0.005 um wider than the dict shows" -body {
    sizes_differ [extracted_sizes [file join $cases sizes_pair_wide.spice]] [drawn_sizes $pair_layout]
} -result {{sky130_fd_pr__nfet_01v8 2.000 0.500 4 5} {sky130_fd_pr__nfet_01v8 2.005 0.500 1 0}}

test differ-order "the same difference with the sides swapped" -body {
    sizes_differ [drawn_sizes $pair_layout] [extracted_sizes [file join $cases sizes_pair_wide.spice]]
} -result {{sky130_fd_pr__nfet_01v8 2.000 0.500 5 4} {sky130_fd_pr__nfet_01v8 2.005 0.500 0 1}}

test differ-shorter "a device missing from the first list" -body {
    sizes_differ [lrange [drawn_sizes $pair_layout] 1 end] [drawn_sizes $pair_layout]
} -result {{sky130_fd_pr__nfet_01v8 2.000 0.500 4 5}}

test differ-longer "a device missing from the second list" -body {
    sizes_differ [drawn_sizes $pair_layout] [lrange [drawn_sizes $pair_layout] 1 end]
} -result {{sky130_fd_pr__nfet_01v8 2.000 0.500 5 4}}

test differ-model "the same size under another model shows on both sides" -body {
    sizes_differ {{sky130_fd_pr__nfet_01v8 2.000 0.500}} {{sky130_fd_pr__nfet_01v8_lvt 2.000 0.500}}
} -result {{sky130_fd_pr__nfet_01v8 2.000 0.500 1 0} {sky130_fd_pr__nfet_01v8_lvt 2.000 0.500 0 1}}

test differ-empty "two empty lists are equal" -body {
    sizes_differ {} {}
} -result {}

cleanupTests
