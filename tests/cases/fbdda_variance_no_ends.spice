* a netlist case written for the variance tests, cut off before .ends
.subckt fbdda VPP VPN VOP VON VDD VSS
XM1_1 X1 VPP TP VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1
XM1_2 X1 VPP TP VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1
