* FBDDA input range at fixed distortion, Fig. 4(a) unity buffer

.param signal=10e3 periods=7 points=1024 settle=1
.param step={periods / signal / points}
.param start={settle / signal}
.param amplitude=0.1

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u

* differential input of peak amplitude
Vinp inp vcm dc 0 sin(0 {amplitude / 2} {signal})
Vinn inn vcm dc 0 sin(0 {-amplitude / 2} {signal})

* the input on port p, both outputs fed back to port n
Xdut inp inn vop von vop von vcm ibias vdd 0 fbdda
Cop vop 0 2p
Con von 0 2p
Cwop vop 0 {output_wiring}
Cwon von 0 {output_wiring}
Cwx1 xdut.x1 0 {node_wiring}
Cwx2 xdut.x2 0 {node_wiring}
.nodeset v(vop)={vcm_level} v(von)={vcm_level}
.nodeset v(xdut.x1)={vdd - 0.5} v(xdut.x2)={vdd - 0.5}

* hold the outputs at VCM for the first microsecond
* This wiring has a second DC state with both outputs at VSS and pair n
* off. The hold starts the transient on the working point, and the mean
* common mode after the run tells whether the buffer stayed there.
Vhold hold 0 pwl(0 1 1u 1 1.1u 0)
Shold_p vop vcm hold 0 hold_switch
Shold_n von vcm hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

.tran {step} {start + (points - 1) * step} {start} {step / 8}
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
* record the differential output
* A buffer that left its working point prints held = 0 and writes no
* table, so the search counts that amplitude as out of range.
set numdgt=12
run
let cm_offset_mv = (mean((v(vop) + v(von)) / 2) - mean(v(vcm))) * 1e3
if abs(cm_offset_mv) > 50
  echo "range_4a: the output common mode sits $&cm_offset_mv mV off VCM over the record, more than 50 mV"
  echo "held = 0"
  quit 0
end
echo "held = 1"
linearize v(vop) v(von)
let range_4a = v(vop) - v(von)
set wr_vecnames
set wr_singlescale
wrdata range.dat range_4a
.endc
.end
