* Exact-size case: a width that is not a number.
.subckt case_garbled D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2u5 l=0.5
.ends
