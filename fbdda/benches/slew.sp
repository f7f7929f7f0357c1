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

* shadow output devices
* Each shadow is one finger of an output device, a kit device of its
* flavour, W and L whose terminals sit on voltage-controlled copies of
* the device's nets. The copies draw nothing from the amplifier, and
* the shadows keep their names in an extracted netlist, which renumbers
* the amplifier's devices, so the drive currents are read from them.
* Under mismatch a shadow draws its own offset, so it reads a typical
* finger at the amplifier's voltages.
Ecopy_vdd copy_vdd 0 vdd 0 1
Ecopy_vop copy_vop 0 vop 0 1
Ecopy_von copy_von 0 von 0 1
Ecopy_x1 copy_x1 0 xdut.x1 0 1
Ecopy_x2 copy_x2 0 xdut.x2 0 1
Ecopy_y1 copy_y1 0 xdut.y1 0 1
Ecopy_y2 copy_y2 0 xdut.y2 0 1
Xshadow_m9a copy_vop copy_x1 copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m9b copy_von copy_x2 copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m10a copy_vop copy_y1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m10b copy_von copy_y2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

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

* one shadow finger of each output device, for their drive against standby
save v(vop) v(von) v(diff)
+ @m.xshadow_m9a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xshadow_m9b.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xshadow_m10a.msky130_fd_pr__nfet_01v8[id] @m.xshadow_m10b.msky130_fd_pr__nfet_01v8[id]
run
let output = v(vop) - v(von)
let input = v(diff)
let m9a = @m.xshadow_m9a.msky130_fd_pr__pfet_01v8_lvt[id]
let m9b = @m.xshadow_m9b.msky130_fd_pr__pfet_01v8_lvt[id]
let m10a = @m.xshadow_m10a.msky130_fd_pr__nfet_01v8[id]
let m10b = @m.xshadow_m10b.msky130_fd_pr__nfet_01v8[id]
set numdgt=12
set wr_vecnames
set wr_singlescale
wrdata slew.dat input output m9a m9b m10a m10b
.endc
.end
