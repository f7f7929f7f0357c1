* FBDDA stand-in for the DC guard tests: no devices, both outputs at VCM
* plus first_offset, and plus first_slope times port p's differential
* input. fbdda_second does the same with second_offset and second_slope.
.subckt fbdda VPP VPN VNP VNN VOP VON VCM IBIAS VDD VSS
Bop VOP VSS V = V(VCM) + first_offset + first_slope * (V(VPP) - V(VPN))
Bon VON VSS V = V(VCM) + first_offset + first_slope * (V(VPP) - V(VPN))
Rbias IBIAS VSS 100k
Rx1 X1 VSS 1meg
Rx2 X2 VSS 1meg
Rvs VS VSS 1meg
.ends

.subckt fbdda_second VPP VPN VNP VNN VOP VON VCM IBIAS VDD VSS
Bop VOP VSS V = V(VCM) + second_offset + second_slope * (V(VPP) - V(VPN))
Bon VON VSS V = V(VCM) + second_offset + second_slope * (V(VPP) - V(VPN))
Rbias IBIAS VSS 100k
Rx1 X1 VSS 1meg
Rx2 X2 VSS 1meg
Rvs VS VSS 1meg
.ends
