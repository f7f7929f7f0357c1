* okaweave library utilisation
* Every cell sits with its drains on the supply and its other ports
* grounded, so that signoff supplies its extracted netlist; the post step
* reads that netlist with each cell's GDS.

Vsupply vdd 0 {vdd}
Xpid_small vdd vdd 0 0 0 0 pair_interdigitated_small
Xpid_medium vdd vdd 0 0 0 0 pair_interdigitated_medium
Xpid_large vdd vdd 0 0 0 0 pair_interdigitated_large
Xpcc_small vdd vdd 0 0 0 0 pair_centroid_small
Xpcc_medium vdd vdd 0 0 0 0 pair_centroid_medium
Xpcc_large vdd vdd 0 0 0 0 pair_centroid_large

.control
op
.endc
.end
