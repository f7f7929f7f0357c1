* Extracted-netlist case for the utilisation tests: two MIM units on TOP
* of unequal size, a dummy with both plates on pieces of BOT, and a
* wiring capacitor.
.subckt case_mim TOP BOT B
X0 TOP__t0 BOT__t1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 BOT__t2 BOT__t3 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 TOP__t1 BOT__t0 sky130_fd_pr__cap_mim_m3_1 l=6 w=4
Cw0 B BOT__t1 5e-15
.ends
