* pnp_array_small cut short: the last device lost its emitter and model, and the subcircuit its end
.subckt pnp_array_small EU EN B C
XQ1 C B EN sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2 C B EU sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ3 C B
