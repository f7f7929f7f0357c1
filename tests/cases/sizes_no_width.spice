* Exact-size case: a transistor written without its width.
.subckt case_no_width D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 l=0.5
X1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
