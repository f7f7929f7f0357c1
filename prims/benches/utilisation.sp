* okaweave library utilisation
* Every cell is placed with its drains on one rail and its sources on the
* other, every n-well ring on the supply, every p-tap ring on ground,
* every capacitor's top plates on the supply, every resistor array across
* the supply with its tap left open and every pnp array with all its ports
* on ground, so that signoff supplies its extracted netlist; the post step
* reads that netlist with each cell's GDS.

Vsupply vdd 0 {vdd}
Xpid_small vdd vdd 0 0 0 0 pair_interdigitated_small
Xpid_medium vdd vdd 0 0 0 0 pair_interdigitated_medium
Xpid_large vdd vdd 0 0 0 0 pair_interdigitated_large
Xpcc_small vdd vdd 0 0 0 0 pair_centroid_small
Xpcc_medium vdd vdd 0 0 0 0 pair_centroid_medium
Xpcc_large vdd vdd 0 0 0 0 pair_centroid_large
Xpcc_medium_ring vdd vdd 0 0 0 0 pair_centroid_medium_ring
Xpid_least vdd vdd 0 0 0 0 pair_interdigitated_least
Xpid_widest vdd vdd 0 0 0 0 pair_interdigitated_widest
Xpid_most vdd vdd 0 0 0 0 pair_interdigitated_most
Xpcc_least vdd vdd 0 0 0 0 pair_centroid_least
Xpcc_widest vdd vdd 0 0 0 0 pair_centroid_widest
Xpcc_most vdd vdd 0 0 0 0 pair_centroid_most
Xpid_pfet 0 0 vdd vdd vdd pair_interdigitated_pfet
Xpcc_pfet 0 0 vdd vdd vdd pair_centroid_pfet
Xpq_small vdd vdd vdd vdd 0 0 0 0 0 0 0 pair_quad_small
Xpq_input vdd vdd vdd vdd 0 0 0 0 0 0 0 pair_quad_input
Xpq_most vdd vdd vdd vdd 0 0 0 0 0 0 0 pair_quad_most
Xmn_small vdd vdd 0 0 mirror_nfet_small
Xmn_medium vdd vdd 0 0 mirror_nfet_medium
Xmn_large vdd vdd 0 0 mirror_nfet_large
Xmp_small 0 0 vdd vdd mirror_pfet_small
Xmp_medium 0 0 vdd vdd mirror_pfet_medium
Xmp_large 0 0 vdd vdd mirror_pfet_large
Xmn_most vdd vdd 0 0 mirror_nfet_most
Xmp_most 0 0 vdd vdd mirror_pfet_most
Xrpt_small 0 ring_ptap_small
Xrpt_medium 0 ring_ptap_medium
Xrpt_large 0 ring_ptap_large
Xrnw_small vdd ring_nwell_small
Xrnw_medium vdd ring_nwell_medium
Xrnw_large vdd ring_nwell_large
Xmim_small vdd 0 0 mim_array_small
Xmim_medium vdd vdd 0 0 mim_array_medium
Xmim_large vdd vdd 0 0 mim_array_large
Xmim_cc vdd 0 0 mim_array_cc
Xmim_ccm vdd 0 0 mim_array_ccm
Xmim_cc_bare vdd 0 mim_array_cc_bare
Xmim_ccm_bare vdd 0 mim_array_ccm_bare
Xres_small vdd 0 0 res_array_small
Xres_medium vdd 0 tap_res_medium 0 res_array_medium
Xres_large vdd 0 tap_res_large 0 res_array_large
Xpnp_small 0 0 0 0 pnp_array_small
Xpnp_medium 0 0 0 0 pnp_array_medium
Xpnp_large 0 0 0 0 pnp_array_large

.control
op
.endc
.end
