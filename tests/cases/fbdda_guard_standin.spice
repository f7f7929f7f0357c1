* FBDDA stand-in for the DC guard tests: no devices, both outputs at VCM
* plus first_offset, and plus first_slope times port p's differential
* input. fbdda_second does the same with second_offset and second_slope.
* Each resistor to VSS holds a net that a bench probes or copies. The
* last three subcircuits stand in for the kit devices of the shadows in
* op.sp and slew.sp, so those benches run without the kit's models.
.subckt fbdda VPP VPN VNP VNN VOP VON VCM IBIAS VDD VSS
Bop VOP VSS V = V(VCM) + first_offset + first_slope * (V(VPP) - V(VPN))
Bon VON VSS V = V(VCM) + first_offset + first_slope * (V(VPP) - V(VPN))
Rbias IBIAS VSS 100k
Rx1 X1 VSS 1meg
Rx2 X2 VSS 1meg
Rvs VS VSS 1meg
Rtp TP VSS 1meg
Rtn TN VSS 1meg
Ry1 Y1 VSS 1meg
Ry2 Y2 VSS 1meg
Rnb NB VSS 1meg
Rpb PB VSS 1meg
Rct CT VSS 1meg
Rcg CG VSS 1meg
Rcr CR VSS 1meg
Rpl PL VSS 1meg
.ends

.subckt fbdda_second VPP VPN VNP VNN VOP VON VCM IBIAS VDD VSS
Bop VOP VSS V = V(VCM) + second_offset + second_slope * (V(VPP) - V(VPN))
Bon VON VSS V = V(VCM) + second_offset + second_slope * (V(VPP) - V(VPN))
Rbias IBIAS VSS 100k
Rx1 X1 VSS 1meg
Rx2 X2 VSS 1meg
Rvs VS VSS 1meg
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Rchannel d s 1meg
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Rchannel d s 1meg
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
Rchannel d s 1meg
.ends
