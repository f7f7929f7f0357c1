* mirror_nfet_medium cut short: the last device lost its nodes and the subcircuit its end
.subckt mirror_nfet_medium REF OUT S B
XD1 S S S B sky130_fd_pr__nfet_01v8 W=4 L=1
XM1 OUT REF S B sky130_fd_pr__nfet_01v8 W=4 L=1
XM2 REF REF
