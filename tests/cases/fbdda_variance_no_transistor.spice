* a netlist case written for the variance tests, with a resistor and a capacitor only
.subckt fbdda VPP VPN VOP VON VDD VSS
XRCM_1 RCM_1 VOP VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XCCA ZA VOP sky130_fd_pr__cap_mim_m3_1 W=28.5 L=28.5 MF=1 m=1
.ends
