* FBDDA common-mode and supply rejection at 10 kHz, Fig. 4(c) unity buffer

Vsupply vdd 0 dc {vdd} ac 0
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u

* differential and common-mode inputs
Vdiff diff 0 dc 0 ac 0
Vcommon common 0 dc 0 ac 0
Einp inp vcm_in diff 0 0.5
Einn inn vcm_in diff 0 -0.5
Ecommon vcm_in vcm common 0 1
Xdut inp vop inn von vop von vcm ibias vdd 0 fbdda
Cop vop 0 2p
Con von 0 2p
* wiring expected after layout, and a start at VCM
Cwop vop 0 {output_wiring}
Cwon von 0 {output_wiring}
Cwx1 xdut.x1 0 {node_wiring}
Cwx2 xdut.x2 0 {node_wiring}
.nodeset v(vop)={vcm_level} v(von)={vcm_level}

.control
* differential gain
alter vdiff ac = 1
ac lin 1 10e3 10e3
let differential = abs(v(vop) - v(von))

* input common mode to differential output
alter vdiff ac = 0
alter vcommon ac = 1
ac lin 1 10e3 10e3
let common = abs(v(vop) - v(von))

* supply to differential output
alter vcommon ac = 0
alter vsupply ac = 1
ac lin 1 10e3 10e3
let supply = abs(v(vop) - v(von))

let cmrr_db = db(ac1.differential / ac2.common)
let psrr_db = db(ac1.differential / supply)
print cmrr_db psrr_db
.endc
.end
