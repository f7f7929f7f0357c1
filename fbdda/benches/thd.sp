* FBDDA distortion, noninverting amplifier at 6 dB

.param signal=10e3 periods=7 points=1024 settle=1
.param step={periods / signal / points}
.param start={settle / signal}

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u
Ibias_a vdd ibias_a 2u

* 0.5 Vpp differential input for 1 Vpp differential output
Vinp inp vcm dc 0 sin(0 0.125 {signal})
Vinn inn vcm dc 0 sin(0 -0.125 {signal})

* readout wiring, Fig. 4(c) category: each pair takes one input and
* one tap of the ladder
Xdut inp tapp inn tapn vop von vcm ibias vdd 0 fbdda
Rtop vop tapp 100k
Rmid tapp tapn 200k
Rbot tapn von 100k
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

* the same readout wired in the Fig. 4(a) category: both inputs on
* port p, both taps on port n
Xa inp inn tapp_a tapn_a vop_a von_a vcm ibias_a vdd 0 fbdda
Rtop_a vop_a tapp_a 100k
Rmid_a tapp_a tapn_a 200k
Rbot_a tapn_a von_a 100k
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

* The record ends one step short of a whole number of periods, so the
* linearized samples hold exactly that many.
.tran {step} {start + (points - 1) * step} {start} {step / 2}
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
* hold the DC point at VCM
* A run whose Fig. 4(c) output common mode sits off VCM exits with status
* 1 and writes no table, so every row that reads the bench fails.
op
let cm_offset_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_mv) > 50
  echo "thd: the readout's output common mode sits $&cm_offset_mv mV off VCM, more than 50 mV, so the DC point is wrong and no table is written"
  quit 1
end

set numdgt=12
run
let cm_offset_a_mv = (mean((v(vop_a) + v(von_a)) / 2) - mean(v(vcm))) * 1e3
if abs(cm_offset_a_mv) > 50
  echo "thd: the Fig. 4(a) readout's output common mode sits $&cm_offset_a_mv mV off VCM over the record, more than 50 mV, so readout_4a_db is not printed"
  set lost_4a
end
linearize v(vop) v(von) v(vop_a) v(von_a)
let thd = v(vop) - v(von)
let readout_4a = v(vop_a) - v(von_a)
set wr_vecnames
set wr_singlescale
* keep the Fig. 4(a) record only where that copy held its common mode
if $?lost_4a
  wrdata thd.dat thd
else
  wrdata thd.dat thd readout_4a
end
.endc
.end
