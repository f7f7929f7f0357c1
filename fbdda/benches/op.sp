* FBDDA operating point, Fig. 4(c) unity buffer at VCM

Vsupply vdd 0 {vdd}
Vcm vcm 0 {vcm_level}
Ibias vdd ibias 2u

* inputs at VCM, each pair's second input on its own output
Xdut vcm vop vcm von vop von vcm ibias vdd 0 fbdda
Cop vop 0 2p
Con von 0 2p
* wiring expected after layout, and a start at VCM
Cwop vop 0 {output_wiring}
Cwon von 0 {output_wiring}
Cwx1 xdut.x1 0 {node_wiring}
Cwx2 xdut.x2 0 {node_wiring}
.nodeset v(vop)={vcm_level} v(von)={vcm_level}

.control
op

* supply, with IBIAS drawn from VDD
let idd_ua = -i(vsupply) * 1e6
print idd_ua

* output devices, summed over their 10 fingers
let i9a = 0
let i9b = 0
let i10a = 0
let i10b = 0
foreach finger 1 2 3 4 5 6 7 8 9 10
  let i9a = i9a + @m.xdut.xm9a_{$finger}.msky130_fd_pr__pfet_01v8_lvt[id]
  let i9b = i9b + @m.xdut.xm9b_{$finger}.msky130_fd_pr__pfet_01v8_lvt[id]
  let i10a = i10a + @m.xdut.xm10a_{$finger}.msky130_fd_pr__nfet_01v8[id]
  let i10b = i10b + @m.xdut.xm10b_{$finger}.msky130_fd_pr__nfet_01v8[id]
end
let i9a_ua = i9a * 1e6
let i9b_ua = i9b * 1e6
let i10a_ua = i10a * 1e6
let i10b_ua = i10b * 1e6
print i9a_ua i9b_ua i10a_ua i10b_ua

* saturation margin of the signal path, one finger of each group
let sat_margin_mv = 1e9
foreach group m1 m2 m3 m4 mtp mtn m10a m10b mfna mfnb
  let margin = (abs(@m.xdut.x{$group}_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.x{$group}_1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
  echo "margin_$group = $&margin"
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach group m5 m6 m7 m8
  let margin = (abs(@m.xdut.x{$group}_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.x{$group}_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
  echo "margin_$group = $&margin"
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach group m9a m9b mfpa mfpb
  let margin = (abs(@m.xdut.x{$group}_1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.x{$group}_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
  echo "margin_$group = $&margin"
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
print sat_margin_mv
.endc
.end
