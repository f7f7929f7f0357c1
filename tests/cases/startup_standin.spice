* FBDDA stand-in for the start-up tests: no devices, each output at VCM
* plus its own offset, or at VDD when stuck is 1. early_offset is added
* to both outputs before 55 us and late_offset from 59.5 us on.
.subckt fbdda VPP VPN VNP VNN VOP VON VCM IBIAS VDD VSS
Bop VOP VSS V = (1 - stuck) * (V(VCM) + plus_offset) + stuck * V(VDD) + early_offset * (time < 55e-6) + late_offset * (time > 59.5e-6)
Bon VON VSS V = (1 - stuck) * (V(VCM) + minus_offset) + stuck * V(VDD) + early_offset * (time < 55e-6) + late_offset * (time > 59.5e-6)
Rbias IBIAS VSS 100k
Rx1 X1 VSS 1meg
Rx2 X2 VSS 1meg
.ends
