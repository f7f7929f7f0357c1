* Extracted-netlist case for the utilisation tests: a width that is not
* a number.
.subckt case_garbled D S B
X0 D S S B sky130_fd_pr__nfet_01v8 w=2u5 l=0.5
.ends
