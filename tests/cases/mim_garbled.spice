* mim_array_small cut short: the last unit lost its bottom plate and the subcircuit its end
.subckt mim_array_small TOP BOT B
XD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2 TOP
