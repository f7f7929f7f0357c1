* okaweave library matching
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
Xpid_pfet d1_idp d2_idp g1_idp g2_idp vdd pair_interdigitated_pfet
Xpcc_pfet d1_ccp d2_ccp g1_ccp g2_ccp vdd pair_centroid_pfet
Xpq_small d1_qs d2_qs d3_qs d4_qs g1_qs g2_qs g3_qs g4_qs 0 0 0 pair_quad_small
Xpq_input d1_qi d2_qi d3_qi d4_qi g1_qi g2_qi g3_qi g4_qi 0 0 0 pair_quad_input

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
* pfet pairs: each side sinks 10 uA, and a drain above VDD/2 raises its gate
I1idp d1_idp 0 10u
I2idp d2_idp 0 10u
E1idp g1_idp 0 d1_idp mid 1e4
E2idp g2_idp 0 d2_idp mid 1e4
I1ccp d1_ccp 0 10u
I2ccp d2_ccp 0 10u
E1ccp g1_ccp 0 d1_ccp mid 1e4
E2ccp g2_ccp 0 d2_ccp mid 1e4

* pair blocks: each side of both pairs as above
I1qs vdd d1_qs 10u
I2qs vdd d2_qs 10u
I3qs vdd d3_qs 10u
I4qs vdd d4_qs 10u
E1qs g1_qs 0 d1_qs mid 1e4
E2qs g2_qs 0 d2_qs mid 1e4
E3qs g3_qs 0 d3_qs mid 1e4
E4qs g4_qs 0 d4_qs mid 1e4
I1qi vdd d1_qi 10u
I2qi vdd d2_qi 10u
I3qi vdd d3_qi 10u
I4qi vdd d4_qi 10u
E1qi g1_qi 0 d1_qi mid 1e4
E2qi g2_qi 0 d2_qi mid 1e4
E3qi g3_qi 0 d3_qi mid 1e4
E4qi g4_qi 0 d4_qi mid 1e4

* mirrors: 10 uA into the reference, output held at the reference's
* voltage, so the output current over N times 10 uA is the ratio
Xmn_small ref_mns out_mns 0 0 mirror_nfet_small
Xmn_medium ref_mnm out_mnm 0 0 mirror_nfet_medium
Xmn_large ref_mnl out_mnl 0 0 mirror_nfet_large
Xmp_small ref_mps out_mps vdd vdd mirror_pfet_small
Xmp_medium ref_mpm out_mpm vdd vdd mirror_pfet_medium
Xmp_large ref_mpl out_mpl vdd vdd mirror_pfet_large
Imns vdd ref_mns 10u
Imnm vdd ref_mnm 10u
Imnl vdd ref_mnl 10u
Imps ref_mps 0 10u
Impm ref_mpm 0 10u
Impl ref_mpl 0 10u
Emns hold_mns 0 ref_mns 0 1
Emnm hold_mnm 0 ref_mnm 0 1
Emnl hold_mnl 0 ref_mnl 0 1
Emps hold_mps 0 ref_mps 0 1
Empm hold_mpm 0 ref_mpm 0 1
Empl hold_mpl 0 ref_mpl 0 1
Vmns hold_mns out_mns 0
Vmnm hold_mnm out_mnm 0
Vmnl hold_mnl out_mnl 0
Vmps out_mps hold_mps 0
Vmpm out_mpm hold_mpm 0
Vmpl out_mpl hold_mpl 0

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
let pair_interdigitated_pfet_uv = (v(g1_idp) - v(g2_idp)) * 1e6
let pair_centroid_pfet_uv = (v(g1_ccp) - v(g2_ccp)) * 1e6
print pair_interdigitated_pfet_uv pair_centroid_pfet_uv
let pair_quad_small_12_uv = (v(g1_qs) - v(g2_qs)) * 1e6
let pair_quad_small_34_uv = (v(g3_qs) - v(g4_qs)) * 1e6
let pair_quad_input_12_uv = (v(g1_qi) - v(g2_qi)) * 1e6
let pair_quad_input_34_uv = (v(g3_qi) - v(g4_qi)) * 1e6
print pair_quad_small_12_uv pair_quad_small_34_uv pair_quad_input_12_uv pair_quad_input_34_uv
let mirror_nfet_small_error_pct = (i(vmns) / (1 * 10u) - 1) * 100
let mirror_nfet_medium_error_pct = (i(vmnm) / (2 * 10u) - 1) * 100
let mirror_nfet_large_error_pct = (i(vmnl) / (8 * 10u) - 1) * 100
let mirror_pfet_small_error_pct = (i(vmps) / (1 * 10u) - 1) * 100
let mirror_pfet_medium_error_pct = (i(vmpm) / (2 * 10u) - 1) * 100
let mirror_pfet_large_error_pct = (i(vmpl) / (8 * 10u) - 1) * 100
print mirror_nfet_small_error_pct mirror_nfet_medium_error_pct mirror_nfet_large_error_pct
print mirror_pfet_small_error_pct mirror_pfet_medium_error_pct mirror_pfet_large_error_pct
.endc
.end
