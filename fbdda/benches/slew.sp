* FBDDA slew and class AB drive, Fig. 4(c) unity buffer

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u

* differential input: 0 V, then +0.5 V, then 1 V steps down and up
Vdiff diff 0 pwl(0 0 1u 0 1.001u 0.5 4u 0.5 4.001u -0.5 7u -0.5 7.001u 0.5 10u 0.5)
Einp inp vcm diff 0 0.5
Einn inn vcm diff 0 -0.5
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

.tran 1n 10u 0 2n
.control
* hold the DC point at VCM
* A run whose output common mode sits off VCM exits with status 1 and
* writes no table, so every row that reads the bench fails.
op
let cm_offset_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_mv) > 50
  echo "slew: the output common mode sits $&cm_offset_mv mV off VCM, more than 50 mV, so the DC point is wrong and no table is written"
  quit 1
end

* one finger of each output device, for their drive against standby
save v(vop) v(von) v(diff)
+ @m.xdut.xm9a_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm9b_1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xm10a_1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm10b_1.msky130_fd_pr__nfet_01v8[id]
run
let output = v(vop) - v(von)
let input = v(diff)
let m9a = @m.xdut.xm9a_1.msky130_fd_pr__pfet_01v8_lvt[id]
let m9b = @m.xdut.xm9b_1.msky130_fd_pr__pfet_01v8_lvt[id]
let m10a = @m.xdut.xm10a_1.msky130_fd_pr__nfet_01v8[id]
let m10b = @m.xdut.xm10b_1.msky130_fd_pr__nfet_01v8[id]
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata slew.dat input output m9a m9b m10a m10b
.endc
.end
