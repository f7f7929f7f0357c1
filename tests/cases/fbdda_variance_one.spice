* a netlist case with a single finger, written for the variance tests
.subckt fbdda VPP VPN VOP VON VDD VSS
XM5_1 X1 PL VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=9 nf=1 mult=1 m=1
.ends
