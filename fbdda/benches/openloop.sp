* FBDDA open-loop gain and unity-gain frequency

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u

* differential input on VPP and VNP
Vpp vpp vcm dc 0 ac 0.5
Vnp vnp vcm dc 0 ac 0.5 180

* unity-buffer feedback for the DC point only: 1 Gohm and 1 F put the
* loop's corner near 1e-10 Hz
Xdut vpp vpn vnp vnn vop von vcm ibias vdd 0 fbdda
Rfp vop vpn 1e9
Rfn von vnn 1e9
Cfp vpn vcm 1
Cfn vnn vcm 1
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
* hold the DC point at VCM
* A run whose output common mode sits off VCM exits with status 1 and
* prints no figure, so every row that reads the bench fails.
op
let cm_offset_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_mv) > 50
  echo "openloop: the output common mode sits $&cm_offset_mv mV off VCM, more than 50 mV, so the DC point is wrong and no figure is printed"
  quit 1
end

ac dec 40 1 1e9
let gain = abs(v(vop) - v(von))
let gain_db = db(gain[0])
meas ac ugf when gain=1 fall=1
let ugf_mhz = ugf / 1e6

* phase margin of the open-loop gain, for a second look at loop's
let phase = cph(v(vop) - v(von)) * 180 / pi
meas ac phase_at_ugf find phase at=ugf
let open_pm_deg = 180 + phase_at_ugf
print gain_db ugf_mhz open_pm_deg
.endc
.end
