* okaweave library matching at equal drain currents
* Each pair side carries 10 uA with its drain held at VDD/2 by a loop on
* its gate, so the gate difference is the pair's systematic offset.

Vsupply vdd 0 {vdd}
Vmid mid 0 {vdd/2}

Xpid_small d1_ids d2_ids g1_ids g2_ids 0 0 pair_interdigitated_small
Xpid_medium d1_idm d2_idm g1_idm g2_idm 0 0 pair_interdigitated_medium
Xpid_large d1_idl d2_idl g1_idl g2_idl 0 0 pair_interdigitated_large
Xpcc_small d1_ccs d2_ccs g1_ccs g2_ccs 0 0 pair_centroid_small
Xpcc_medium d1_ccm d2_ccm g1_ccm g2_ccm 0 0 pair_centroid_medium
Xpcc_large d1_ccl d2_ccl g1_ccl g2_ccl 0 0 pair_centroid_large

* drain currents and gate loops
I1ids vdd d1_ids 10u
I2ids vdd d2_ids 10u
E1ids g1_ids 0 d1_ids mid 1e4
E2ids g2_ids 0 d2_ids mid 1e4
I1idm vdd d1_idm 10u
I2idm vdd d2_idm 10u
E1idm g1_idm 0 d1_idm mid 1e4
E2idm g2_idm 0 d2_idm mid 1e4
I1idl vdd d1_idl 10u
I2idl vdd d2_idl 10u
E1idl g1_idl 0 d1_idl mid 1e4
E2idl g2_idl 0 d2_idl mid 1e4
I1ccs vdd d1_ccs 10u
I2ccs vdd d2_ccs 10u
E1ccs g1_ccs 0 d1_ccs mid 1e4
E2ccs g2_ccs 0 d2_ccs mid 1e4
I1ccm vdd d1_ccm 10u
I2ccm vdd d2_ccm 10u
E1ccm g1_ccm 0 d1_ccm mid 1e4
E2ccm g2_ccm 0 d2_ccm mid 1e4
I1ccl vdd d1_ccl 10u
I2ccl vdd d2_ccl 10u
E1ccl g1_ccl 0 d1_ccl mid 1e4
E2ccl g2_ccl 0 d2_ccl mid 1e4

.control
op
let pair_interdigitated_small_uv = (v(g1_ids) - v(g2_ids)) * 1e6
let pair_interdigitated_medium_uv = (v(g1_idm) - v(g2_idm)) * 1e6
let pair_interdigitated_large_uv = (v(g1_idl) - v(g2_idl)) * 1e6
let pair_centroid_small_uv = (v(g1_ccs) - v(g2_ccs)) * 1e6
let pair_centroid_medium_uv = (v(g1_ccm) - v(g2_ccm)) * 1e6
let pair_centroid_large_uv = (v(g1_ccl) - v(g2_ccl)) * 1e6
print pair_interdigitated_small_uv pair_interdigitated_medium_uv pair_interdigitated_large_uv
print pair_centroid_small_uv pair_centroid_medium_uv pair_centroid_large_uv
.endc
.end
