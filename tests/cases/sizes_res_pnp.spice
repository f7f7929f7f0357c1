* Exact-size case: fixed-width res_high_po segments with their length
* alone, the scalable res_high_po, MIM units with l ahead of w, and pnp
* devices of both kit sizes named in either case.
.subckt case_mixed P N TOP BOT B C E
X0 P n1 B sky130_fd_pr__res_high_po_0p69 l=10
X1 n1 N B sky130_fd_pr__res_high_po_0p69 l=10
X2 B B B sky130_fd_pr__res_high_po_0p69 l=10
X3 P N B sky130_fd_pr__res_high_po w=1.41 l=2
X4 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=5 w=6
X5 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68
X6 C B B sky130_fd_pr__pnp_05v5_w3p40l3p40
.ends
