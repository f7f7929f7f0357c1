* FBDDA common-mode feedback step, Fig. 4(c) unity buffer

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

* 10 uA drawn from each output at 1 us
Istep_p vop 0 pwl(0 0 1u 0 1.001u 10u)
Istep_n von 0 pwl(0 0 1u 0 1.001u 10u)

.tran 1n 6u 0 2n
.control
* hold the DC point at VCM
* A run whose output common mode sits off VCM exits with status 1 and
* writes no table, so every row that reads the bench fails.
op
let cm_offset_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_mv) > 50
  echo "cmfb: the output common mode sits $&cm_offset_mv mV off VCM, more than 50 mV, so the DC point is wrong and no table is written"
  quit 1
end

save v(vop) v(von) v(vcm) @istep_p[current]
run
let injected = @istep_p[current]
let common = (v(vop) + v(von)) / 2 - v(vcm)
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata cmfb.dat injected common
.endc
.end
