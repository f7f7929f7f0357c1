* FBDDA input offset, Fig. 4(c) unity buffer with its inputs at VCM

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u

Xdut vcm vop vcm von vop von vcm ibias vdd 0 fbdda
Cop vop 0 2p
Con von 0 2p
* wiring expected after layout, and a start at VCM
Cwop vop 0 {output_wiring}
Cwon von 0 {output_wiring}
Cwx1 xdut.x1 0 {node_wiring}
Cwx2 xdut.x2 0 {node_wiring}
.nodeset v(vop)={vcm_level} v(von)={vcm_level}

.control
op
* at unity gain the differential output is the input offset
let vos_mv = (v(vop) - v(von)) * 1e3
let cm_error_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
print vos_mv cm_error_mv
.endc
.end
