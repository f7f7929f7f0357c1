* Extracted-netlist case for the utilisation tests: a res_high_po array
* written by Magic with its length alone, one active segment split over a
* continuation line, a dummy with both ends and its body on pieces of B,
* and a segment of the generic model with its own width.
.subckt case_res P N B
X0 P__t0 n1__t2 B__t1 sky130_fd_pr__res_high_po_0p69 l=10
X1 n1__t0 N__t1 B__t4
+ sky130_fd_pr__res_high_po_0p69 l=10
X2 B__t3 B__t4 B__t2 sky130_fd_pr__res_high_po_0p69 l=10
X3 P N B sky130_fd_pr__res_high_po w=1.41 l=2
.ends
