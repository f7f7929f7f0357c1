* FBDDA netlist case for the op bench tests: cut off in the middle of a
* device line, with no .ends.
.subckt fbdda VPP VPN VNP VNN VOP VON VCM IBIAS VDD VSS
*.PININFO VPP:I VPN:I VNP:I VNN:I VOP:O VON:O VCM:I IBIAS:I VDD:B VSS:B
XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMTP_3 TP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad='int((nf+1)/2
