* FBDDA input pair steering, DC sweep of port p

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u

* Port p takes the sweep and port n closes the loop on the differential
* output. Port n sits at VCM, because with its gates on the outputs
* themselves the DC solution can latch with both outputs at VSS.
Vdiff diff 0 dc 0
Epp vpp vcm diff 0 0.5
Epn vpn vcm diff 0 -0.5
Enp vnp vcm vop von 0.5
Enn vnn vcm vop von -0.5
Xdut vpp vpn vnp vnn vop von vcm ibias vdd 0 fbdda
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

.control
save all @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[id]
* sweep port p in 10 mV steps
dc vdiff 0 0.3 0.01

* hold the output common mode at VCM over the sweep
* A sweep whose output common mode strays from VCM exits with status 1
* and prints no figure, so every row that reads the bench fails.
let cm_offset_mv = vecmax(abs((v(vop) + v(von)) / 2 - v(vcm))) * 1e3
if cm_offset_mv > 50
  echo "range: the output common mode strays $&cm_offset_mv mV from VCM in the sweep, more than 50 mV, so the DC points are wrong and no figure is printed"
  quit 1
end

let first = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8[id]
let second = @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[id]
let steering = (first - second) / (first + second)

* input at which one device of the pair carries 99 % of the tail
meas dc full_steering when steering=0.99 rise=1
let range_mv = full_steering * 1e3
print range_mv
.endc
.end
