* FBDDA distortion, Fig. 4(a) against Fig. 4(c) unity buffers

.param signal=10e3 periods=7 points=1024 settle=1
.param step={periods / signal / points}
.param start={settle / signal}

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias_a vdd ibias_a 2u
Ibias_c vdd ibias_c 2u

* 1 Vpp differential input to both buffers
Vinp inp vcm dc 0 sin(0 0.25 {signal})
Vinn inn vcm dc 0 sin(0 -0.25 {signal})

* Fig. 4(a): the input on port p, both outputs fed back to port n
Xa inp inn vop_a von_a vop_a von_a vcm ibias_a vdd 0 fbdda
Cop_a vop_a 0 2p
Con_a von_a 0 2p
* wiring expected after layout, and a start at VCM
Cwop_a vop_a 0 {output_wiring}
Cwon_a von_a 0 {output_wiring}
Cwx1_a xa.x1 0 {node_wiring}
Cwx2_a xa.x2 0 {node_wiring}
.nodeset v(vop_a)={vcm_level} v(von_a)={vcm_level}

* Fig. 4(c): each output fed back to its own pair
Xc inp vop_c inn von_c vop_c von_c vcm ibias_c vdd 0 fbdda
Cop_c vop_c 0 2p
Con_c von_c 0 2p
* wiring expected after layout, and a start at VCM
Cwop_c vop_c 0 {output_wiring}
Cwon_c von_c 0 {output_wiring}
Cwx1_c xc.x1 0 {node_wiring}
Cwx2_c xc.x2 0 {node_wiring}
.nodeset v(vop_c)={vcm_level} v(von_c)={vcm_level}

* The record ends one step short of a whole number of periods, so the
* linearized samples hold exactly that many.
.tran {step} {start + (points - 1) * step} {start} {step / 8}
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
set numdgt=12
run
linearize v(vop_a) v(von_a) v(vop_c) v(von_c)
let thd_4a = v(vop_a) - v(von_a)
let thd_4c = v(vop_c) - v(von_c)
set wr_vecnames
set wr_singlescale
wrdata fig4.dat thd_4a thd_4c
.endc
.end
