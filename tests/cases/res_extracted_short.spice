* res_array_small as Magic would extract it with the strap between the
* second and third segments drawn across the second one, which shorts it
.subckt res_array_small P N B
X0 B B B sky130_fd_pr__res_high_po_1p41 l=5
X1 a_1 P B sky130_fd_pr__res_high_po_1p41 l=5
X2 a_1 a_1 B sky130_fd_pr__res_high_po_1p41 l=5
X3 a_1 a_3 B sky130_fd_pr__res_high_po_1p41 l=5
X4 N a_3 B sky130_fd_pr__res_high_po_1p41 l=5
X5 B B B sky130_fd_pr__res_high_po_1p41 l=5
.ends
