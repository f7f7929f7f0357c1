* a netlist case written for the variance tests, with a finger of another model
.subckt fbdda VPP VPN VOP VON VDD VSS
XM7_1 X1 CG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1.2 W=9 nf=1 mult=1 m=1
XM7_2 X1 CG VDD VDD sky130_fd_pr__pfet_01v8 L=1.2 W=9 nf=1 mult=1 m=1
.ends
