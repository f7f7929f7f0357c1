* a short case in the kit's format, written for the variance tests, with made-up figures
.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  41A  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.000e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.000e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.000e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.1e-0.2 ;  Pmos LowVt VT
