* FBDDA input range at fixed distortion, Fig. 4(c) unity buffer

.param signal=10e3 periods=7 points=1024 settle=1
.param step={periods / signal / points}
.param start={settle / signal}
.param amplitude=0.5

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u

* differential input of peak amplitude
Vinp inp vcm dc 0 sin(0 {amplitude / 2} {signal})
Vinn inn vcm dc 0 sin(0 {-amplitude / 2} {signal})

* each output fed back to its own pair
Xdut inp vop inn von vop von vcm ibias vdd 0 fbdda
Cop vop 0 2p
Con von 0 2p
Cwop vop 0 {output_wiring}
Cwon von 0 {output_wiring}
Cwx1 xdut.x1 0 {node_wiring}
Cwx2 xdut.x2 0 {node_wiring}
.nodeset v(vop)={vcm_level} v(von)={vcm_level}
.nodeset v(xdut.x1)={vdd - 0.5} v(xdut.x2)={vdd - 0.5}

.tran {step} {start + (points - 1) * step} {start} {step / 8}
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
* check the DC point
op
let cm_offset_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_mv) > 50
  echo "range_4c: the output common mode sits $&cm_offset_mv mV off VCM, more than 50 mV, so no table is written"
  quit 1
end

* record the differential output
set numdgt=12
run
linearize v(vop) v(von)
let range_4c = v(vop) - v(von)
set wr_vecnames
set wr_singlescale
wrdata range.dat range_4c
.endc
.end
