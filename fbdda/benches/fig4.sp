* FBDDA distortion, Fig. 4(a) against Fig. 4(c) unity buffers

.param signal=10e3 periods=7 points=1024 settle=1
.param step={periods / signal / points}
.param start={settle / signal}

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias_a vdd ibias_a 2u
Ibias_c vdd ibias_c 2u

* 1 Vpp differential input to both buffers
Vinp inp vcm dc 0 sin(0 0.25 {signal})
Vinn inn vcm dc 0 sin(0 -0.25 {signal})

* Fig. 4(a): the input on port p, both outputs fed back to port n
Xa inp inn vop_a von_a vop_a von_a vcm ibias_a vdd 0 fbdda
Cop_a vop_a 0 2p
Con_a von_a 0 2p
* wiring expected after layout, and a start at VCM
Cwop_a vop_a 0 {output_wiring}
Cwon_a von_a 0 {output_wiring}
Cwx1_a xa.x1 0 {node_wiring}
Cwx2_a xa.x2 0 {node_wiring}
.nodeset v(vop_a)={vcm_level} v(von_a)={vcm_level}
* first stage 0.5 V below VDD, the middle of its corner range
.nodeset v(xa.x1)={vdd - 0.5} v(xa.x2)={vdd - 0.5}

* hold the Fig. 4(a) outputs at VCM for the first microsecond
* Pair n takes both inputs from the outputs in this wiring, so the DC
* solution with both outputs at VSS and pair n off is a second one, and
* the operating point lands in it at ff_hot_high and fs_hot_high. The
* hold puts the transient's start on the working point, and the check
* after the run tells whether the copy stayed there.
Vhold hold 0 pwl(0 1 1u 1 1.1u 0)
Shold_p vop_a vcm hold 0 hold_switch
Shold_n von_a vcm hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* Fig. 4(c): each output fed back to its own pair
Xc inp vop_c inn von_c vop_c von_c vcm ibias_c vdd 0 fbdda
Cop_c vop_c 0 2p
Con_c von_c 0 2p
* wiring expected after layout, and a start at VCM
Cwop_c vop_c 0 {output_wiring}
Cwon_c von_c 0 {output_wiring}
Cwx1_c xc.x1 0 {node_wiring}
Cwx2_c xc.x2 0 {node_wiring}
.nodeset v(vop_c)={vcm_level} v(von_c)={vcm_level}
* first stage 0.5 V below VDD, the middle of its corner range
.nodeset v(xc.x1)={vdd - 0.5} v(xc.x2)={vdd - 0.5}

* The record ends one step short of a whole number of periods, so the
* linearized samples hold exactly that many.
.tran {step} {start + (points - 1) * step} {start} {step / 2}
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
* hold the DC point at VCM
* A run whose Fig. 4(c) output common mode sits off VCM exits with status
* 1 and writes no table, so every row that reads the bench fails.
op
let cm_offset_c_mv = ((v(vop_c) + v(von_c)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_c_mv) > 50
  echo "fig4: the Fig. 4(c) buffer's output common mode sits $&cm_offset_c_mv mV off VCM, more than 50 mV, so the DC point is wrong and no table is written"
  quit 1
end

set numdgt=12
run
let cm_offset_a_mv = (mean((v(vop_a) + v(von_a)) / 2) - mean(v(vcm))) * 1e3
if abs(cm_offset_a_mv) > 50
  echo "fig4: the Fig. 4(a) buffer's output common mode sits $&cm_offset_a_mv mV off VCM over the record, more than 50 mV, so thd_4a_db is not printed"
  set lost_4a
end
linearize v(vop_a) v(von_a) v(vop_c) v(von_c)
let thd_4a = v(vop_a) - v(von_a)
let thd_4c = v(vop_c) - v(von_c)
set wr_vecnames
set wr_singlescale
* keep the Fig. 4(a) record only where that copy held its common mode
if $?lost_4a
  wrdata fig4.dat thd_4c
else
  wrdata fig4.dat thd_4a thd_4c
end
.endc
.end
