# okaweave library loader

namespace eval okaweave {
    variable root [file dirname [file normalize [info script]]]
    variable kit sky130A
    variable generators {pair_interdigitated pair_centroid pair_quad mirror_nfet mirror_pfet ring_ptap ring_nwell mim_array res_array pnp_array}
}

namespace eval okaweave::draw {}

# load helpers, then generators
foreach okaweave_file [lsort [glob -directory [file join $okaweave::root draw] *.tcl]] {
    source $okaweave_file
}
foreach okaweave_file $okaweave::generators {
    source [file join $okaweave::root $okaweave_file.tcl]
}
unset okaweave_file
