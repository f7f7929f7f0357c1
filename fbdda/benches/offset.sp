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
* first stage 0.5 V below VDD, the middle of its corner range
.nodeset v(xdut.x1)={vdd - 0.5} v(xdut.x2)={vdd - 0.5}

.control
* hold the DC point at VCM
* A run whose output common mode sits off VCM exits with status 1 and
* prints no figure, so every row that reads the bench fails.
op
let cm_offset_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_mv) > 50
  echo "offset: the output common mode sits $&cm_offset_mv mV off VCM, more than 50 mV, so the DC point is wrong and no figure is printed"
  quit 1
end

* at unity gain the differential output is the input offset
let vos_mv = (v(vop) - v(von)) * 1e3
let cm_error_mv = cm_offset_mv
print vos_mv cm_error_mv
.endc
.end
