* a small extracted netlist in the form that signoff extract writes
.subckt fbdda VPP VOP VDD VSS
X0 VOP VPP VSS__label9xt1 VSS__label9xt2 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X1 VOP x1__label3xt4 VDD__label8xt1 VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X2 x1__label3xt5 VOP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 VSS VSS__label9xn1 0.5
Rw1 VSS__label9xn1 VSS__label9xt1 2.5
Rw2 VSS__label9xt2 VSS__label9xt1 1e+08
Rw3 VDD VDD__label8xt1 3.5
Rw4 x1 x1__label3xt4 12.5
Rw5 x1__label3xt4 x1__label3xt5 7.25
Rw6 VSSX__label7xn1 VSSX 4.5
Rw7 VOP VSS__label9xn1 1e+12
Cw0 VSS__label9xn1 VSS 1e-16
Cw1 x1__label3xt4 VSS__label9xn1 2e-16
Cw2 VDD__label8xt1 VSS__label9xt2 3e-16
Cw3 VOP VDD__label8xt1 4e-16
.ends fbdda
