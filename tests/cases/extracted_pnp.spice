* Extracted-netlist case for the utilisation tests: a 1:2 pnp array with
* one dummy (X3) whose emitter and base are pieces of B, and a second
* subcircuit of the larger device.
.subckt case_pnp EU EN B C
X0 C__t0 B__t1 EU__t0 sky130_fd_pr__pnp_05v5_W0p68L0p68
X1 C__t1 B__t2 EN__t0 sky130_fd_pr__pnp_05v5_W0p68L0p68
X2 C__t1 B__t3 EN__t1 sky130_fd_pr__pnp_05v5_W0p68L0p68
X3 C__t0 B__t4 B__t5 sky130_fd_pr__pnp_05v5_W0p68L0p68
Rw0 EU EU__t0 159.3
.ends
.subckt case_pnp_large EU EN B C
X0 C B EU sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
