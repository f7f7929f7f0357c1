* FBDDA output common-mode shift per uA drawn from both first-stage nodes

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u

Xdut vcm vop vcm von vop von vcm ibias vdd 0 fbdda
Cop vop 0 2p
Con von 0 2p
Cwop vop 0 {output_wiring}
Cwon von 0 {output_wiring}
Cwx1 xdut.x1 0 {node_wiring}
Cwx2 xdut.x2 0 {node_wiring}
.nodeset v(vop)={vcm_level} v(von)={vcm_level}
.nodeset v(xdut.x1)={vdd - 0.5} v(xdut.x2)={vdd - 0.5}

* the same current drawn from X1 and X2, as a tail-to-load mismatch
Ix1 xdut.x1 0 dc 0
Ix2 xdut.x2 0 dc 0

.control
* hold the DC point at VCM
op
let cm_offset_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_mv) > 50
  echo "cm_shift: the output common mode sits $&cm_offset_mv mV off VCM, more than 50 mV, so the DC point is wrong and no figure is printed"
  quit 1
end

* draw 0.5 uA from each node, then push 0.5 uA into each
alter ix1 dc = 0.5u
alter ix2 dc = 0.5u
op
let drawn = (v(vop) + v(von)) / 2
alter ix1 dc = -0.5u
alter ix2 dc = -0.5u
op
let pushed = (v(vop) + v(von)) / 2

* positive when drawing current raises the outputs
let cm_shift_mv_per_ua = (op2.drawn - op3.pushed) * 1e3
print cm_shift_mv_per_ua
.endc
.end
