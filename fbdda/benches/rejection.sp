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
* first stage 0.5 V below VDD, the middle of its corner range
.nodeset v(xdut.x1)={vdd - 0.5} v(xdut.x2)={vdd - 0.5}

.control
* hold the DC point at VCM
* A run whose output common mode sits off VCM exits with status 1 and
* prints no figure, so every row that reads the bench fails.
op
let cm_offset_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_mv) > 50
  echo "rejection: the output common mode sits $&cm_offset_mv mV off VCM, more than 50 mV, so the DC point is wrong and no figure is printed"
  quit 1
end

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
