* okaweave library utilisation
* Every pair sits with its drains on the supply and its other ports
* grounded, every n-well ring on the supply and every p-tap ring on
* ground, so that signoff supplies its extracted netlist; the post step
* reads that netlist with each cell's GDS.

Vsupply vdd 0 {vdd}
Xpid_small vdd vdd 0 0 0 0 pair_interdigitated_small
Xpid_medium vdd vdd 0 0 0 0 pair_interdigitated_medium
Xpid_large vdd vdd 0 0 0 0 pair_interdigitated_large
Xpcc_small vdd vdd 0 0 0 0 pair_centroid_small
Xpcc_medium vdd vdd 0 0 0 0 pair_centroid_medium
Xpcc_large vdd vdd 0 0 0 0 pair_centroid_large
Xrpt_small 0 ring_ptap_small
Xrpt_medium 0 ring_ptap_medium
Xrpt_large 0 ring_ptap_large
Xrnw_small vdd ring_nwell_small
Xrnw_medium vdd ring_nwell_medium
Xrnw_large vdd ring_nwell_large

.control
op
.endc
.end
