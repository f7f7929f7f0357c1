* res_array_small cut short: the last segment lost its nodes and the subcircuit its end
.subckt res_array_small P N B
XD1 B B B sky130_fd_pr__res_high_po_1p41 L=5
XR1 P net1 B sky130_fd_pr__res_high_po_1p41 L=5
XR2 net1 net2 B sky130_fd_pr__res_high_po_1p41 L=5
XR3 net2
