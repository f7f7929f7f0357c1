* Exact-size case: an instance of a cell left unflattened, which holds no
* kit model and can't be sized.
.subckt case_row D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 D G S B case_row_unit
.ends
