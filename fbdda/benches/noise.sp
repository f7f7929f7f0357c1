* FBDDA input noise, Fig. 4(c) unity buffer

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ibias 2u

* one differential source, split by noiseless controlled sources
Vdiff diff 0 dc 0 ac 1
Einp inp vcm diff 0 0.5
Einn inn vcm diff 0 -0.5
Xdut inp vop inn von vop von vcm ibias vdd 0 fbdda
Cop vop 0 2p
Con von 0 2p

.control
* one point at each frequency, since meas doesn't read a noise plot
noise v(vop, von) vdiff lin 1 1e3 1e3
let vn_1k_nv = inoise_spectrum * 1e9
print vn_1k_nv
noise v(vop, von) vdiff lin 1 1e5 1e5
let vn_100k_nv = inoise_spectrum * 1e9
print vn_100k_nv
.endc
.end
