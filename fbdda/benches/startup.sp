* FBDDA start-up from a cold supply, Fig. 4(c) unity buffer

* VDD, VCM and IBIAS rise together from zero over 10 us. VCM ramps too,
* because on chip it is taken from the supply and can't lead it.
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vcm vcm 0 pwl(0 0 10u {vcm_level})
Ibias vdd ibias pwl(0 0 10u 2u)

* inputs at VCM, each pair's second input on its own output
Xdut vcm vop vcm von vop von vcm ibias vdd 0 fbdda
Cop vop 0 2p
Con von 0 2p
* wiring expected after layout
Cwop vop 0 {output_wiring}
Cwon von 0 {output_wiring}
Cwx1 xdut.x1 0 {node_wiring}
Cwx2 xdut.x2 0 {node_wiring}

* Start every node at zero with uic, and set no nodeset, so that
* nothing helps the amplifier up.
.tran 10n 60u 0 50n uic
.control
save v(vop) v(von) v(vcm)
run

* read the outputs 50 us after the ramp ends
meas tran vop_end find v(vop) at=60u
meas tran von_end find v(von) at=60u
meas tran vcm_end find v(vcm) at=60u

* compare against VCM, not the outputs' own end values
let startup_cm_mv = ((vop_end + von_end) / 2 - vcm_end) * 1e3
let startup_diff_mv = (vop_end - von_end) * 1e3
let startup_error_mv = abs(startup_cm_mv)
if abs(startup_diff_mv) > startup_error_mv
  let startup_error_mv = abs(startup_diff_mv)
end
print startup_cm_mv startup_diff_mv startup_error_mv
.endc
.end
