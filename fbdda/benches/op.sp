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
* first stage 0.5 V below VDD, the middle of its corner range
.nodeset v(xdut.x1)={vdd - 0.5} v(xdut.x2)={vdd - 0.5}

.control
* hold the DC point at VCM
* A run whose output common mode sits off VCM exits with status 1 and
* prints no figure, so every row that reads the bench fails.
op
let cm_offset_mv = ((v(vop) + v(von)) / 2 - v(vcm)) * 1e3
if abs(cm_offset_mv) > 50
  echo "op: the output common mode sits $&cm_offset_mv mV off VCM, more than 50 mV, so the DC point is wrong and no figure is printed"
  quit 1
end

* supply, with IBIAS drawn from VDD
let idd_ua = -i(vsupply) * 1e6
print idd_ua

* count the device reads
* A read of a missing device reports an error and leaves the vector as it
* was, so each read starts from 0 and counts only when it gives a value.
let expected = 0
let found = 0

* output devices, summed over their 10 fingers
set outputs = ( m9a m9b m10a m10b )
set output_flavours = ( pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 )
set output_figures = ( i9a_ua i9b_ua i10a_ua i10b_ua )
let index = 1
repeat $#outputs
  set group = $outputs[$&index]
  set flavour = $output_flavours[$&index]
  set figure = $output_figures[$&index]
  let total = 0
  foreach finger 1 2 3 4 5 6 7 8 9 10
    let current = 0
    let current = @m.xdut.x{$group}_{$finger}.msky130_fd_pr__{$flavour}[id]
    let expected = expected + 1
    if abs(current) > 0
      let found = found + 1
    else
      echo "op: no current read from x{$group}_{$finger} ($flavour)"
    end
    let total = total + current
  end
  let {$figure} = total * 1e6
  let index = index + 1
end
print i9a_ua i9b_ua i10a_ua i10b_ua

* drain to source of each group, from the nets
let vds_mtp = v(xdut.tp)
let vds_mtn = v(xdut.tn)
let vds_m1 = v(xdut.x1) - v(xdut.tp)
let vds_m2 = v(xdut.x2) - v(xdut.tp)
let vds_m3 = v(xdut.x2) - v(xdut.tn)
let vds_m4 = v(xdut.x1) - v(xdut.tn)
let vds_m10a = v(vop)
let vds_m10b = v(von)
let vds_mfna = v(xdut.x1) - v(xdut.y1)
let vds_mfnb = v(xdut.x2) - v(xdut.y2)
let vds_msa = v(xdut.y1)
let vds_msb = v(xdut.y2)
let vds_mct = v(xdut.ct)
let vds_mc1 = v(xdut.cg) - v(xdut.ct)
let vds_mc2 = v(xdut.cr) - v(xdut.ct)

* source to drain of the pfets
let vds_m5 = v(vdd) - v(xdut.x1)
let vds_m6 = v(vdd) - v(xdut.x2)
let vds_m7 = v(vdd) - v(xdut.x1)
let vds_m8 = v(vdd) - v(xdut.x2)
let vds_m9a = v(vdd) - v(vop)
let vds_m9b = v(vdd) - v(von)
let vds_mfpa = v(xdut.x1) - v(xdut.y1)
let vds_mfpb = v(xdut.x2) - v(xdut.y2)

* saturation margin of the signal path, one finger of each group
* VDSAT has no net to read, so it comes from each group's first finger
* by name, which only the schematic keeps. A VDS that goes negative
* stays negative, so a reversed device fails.
set groups = ( mtp mtn m1 m2 m3 m4 m10a m10b mfna mfnb msa msb mct mc1 mc2 m5 m6 m7 m8 m9a m9b mfpa mfpb )
set flavours = ( nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt )
let sat_margin_mv = 1e9
let index = 1
repeat $#groups
  set group = $groups[$&index]
  set flavour = $flavours[$&index]

  * read one group
  let vds = -1e3
  let vds = vds_{$group}
  let vdsat = 0
  let vdsat = abs(@m.xdut.x{$group}_1.msky130_fd_pr__{$flavour}[vdsat])
  let reads = 0
  if vds > -100
    let reads = reads + 1
  else
    echo "op: no VDS of $group from its nets"
  end
  if vdsat > 0
    let reads = reads + 1
  else
    echo "op: no VDSAT read from x{$group}_1 ($flavour)"
  end
  let expected = expected + 2
  let found = found + reads

  * keep the least margin
  if reads = 2
    let margin = (vds - vdsat) * 1e3
    echo "margin_$group = $&margin"
    if margin < sat_margin_mv
      let sat_margin_mv = margin
    end
  end
  let index = index + 1
end

* withhold the margin when a read failed
echo "op: read $&found of $&expected values"
if found < expected
  echo "op: a device or net is missing from the netlist, so no saturation margin is printed"
  quit 1
end
print sat_margin_mv
.endc
.end
