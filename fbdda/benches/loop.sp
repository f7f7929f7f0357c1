* FBDDA loop gain, Fig. 4(c) unity buffer

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u

Xdut vcm vpn vcm vnn vop von vcm ibias vdd 0 fbdda
Cop vop 0 2p
Con von 0 2p
* wiring expected after layout, and a start at VCM
Cwop vop 0 {output_wiring}
Cwon von 0 {output_wiring}
Cwx1 xdut.x1 0 {node_wiring}
Cwx2 xdut.x2 0 {node_wiring}
.nodeset v(vop)={vcm_level} v(von)={vcm_level}
* first stage 0.5 V below VDD, the middle of its corner range
* Without it Newton fails at ff_cold_high, and ngspice's transient
* fallback can't charge the 1 F injection capacitor.
.nodeset v(xdut.x1)={vdd - 0.5} v(xdut.x2)={vdd - 0.5}

* Tian probes in both feedback wires
Vzp vpn vop dc 0 ac 0
Vzn vnn von dc 0 ac 0
Izp 0 vop dc 0 ac 0
Izn 0 von dc 0 ac 0

* The CMFB loop closes inside the block, where no probe can be put in
* series, so its sense node is driven through 1 F. With no AC on
* Vinject the CMFB loop is held open.
Vinject inject 0 dc 0 ac 0
Cinject inject xdut.vs 1

.control
* hold the DC point at VCM
* A run whose output common mode sits off VCM exits with status 1 and
* writes no table, so every row that reads the bench fails.
op
let cm_offset_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_mv) > 50
  echo "loop: the output common mode sits $&cm_offset_mv mV off VCM, more than 50 mV, so the DC point is wrong and no table is written"
  quit 1
end

* differential voltage and current injection
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 40 1e3 1e9
let dm_voltage = (v(vop) - v(von)) / 2
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 40 1e3 1e9
let dm_current = -(i(vzp) - i(vzn)) / 2

* common-mode voltage and current injection in the wires, CMFB held open
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 0
ac dec 40 1e3 1e9
let cm_voltage = (v(vop) + v(von)) / 2
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 0
ac dec 40 1e3 1e9
let cm_current = -(i(vzp) + i(vzn)) / 2

* CMFB loop at its sense node, wires closed
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vinject[acmag] = 1
ac dec 40 1e3 1e9
let cmfb_return = -(v(vop) + v(von)) / 2 / v(inject)

* one table for loop.tcl, on the last run's frequencies
* Note that c, e and pi name constants in ngspice, so the vectors take
* longer names.
let dm_voltage = ac1.dm_voltage
let dm_current = ac2.dm_current
let cm_voltage = ac3.cm_voltage
let cm_current = ac4.cm_current
set wr_vecnames
wrdata loop.dat dm_voltage dm_current cm_voltage cm_current cmfb_return
.endc
.end
