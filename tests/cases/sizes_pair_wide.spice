* Exact-size case: the pair row of sizes_pair.spice with X3 one step of
* Magic's 0.005 um grid wider than the 2 um of the dict.
.subckt case_pair D1 D2 G1 G2 S B
X0 S S S B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.5
X1 D1 G1 S B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 S G2 D2 B sky130_fd_pr__nfet_01v8
+ ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2
+ l=0.5
X3 D2 G2 S B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2.005 l=0.5
X4 S S S B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.5
.ends
