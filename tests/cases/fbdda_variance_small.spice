* a short netlist case written for the variance tests
.subckt fbdda_guard A B VSS
XM1_1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
XMG_1 B A VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
.ends
.subckt fbdda VPP VPN VOP VON VDD VSS
*.PININFO VPP:I VPN:I VOP:O VON:O VDD:B VSS:B
XM1_1 X1 VPP TP VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1
XM1_2 X1 VPP TP VSS sky130_fd_pr__nfet_01v8 L=1
+ W=10 nf=1 mult=1 m=1
XM5_1 X1 PL VDD VDD sky130_fd_pr__pfet_01v8 L=2
+ W=9 nf=1 mult=1 m=1
XM1_3 X1 VPP TP VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1
XM1_4 X1 VPP TP VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 mult=1 m=1
XRCM_1 RCM_1 VOP VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
.ends
XM1_5 X1 VPP TP VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 mult=1 m=1
