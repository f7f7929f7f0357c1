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

* copies of the nets that the shadow devices sit on
* Each shadow device below is one finger of a group, a kit device of
* the group's flavour, W and L whose terminals sit on voltage-controlled
* copies of the group's nets. The copies draw nothing from the
* amplifier, and the shadows keep their names in an extracted netlist,
* which renumbers the amplifier's devices, so VDSAT and the output
* currents are read from the shadows. A port's net is the bench node
* wired to it, and VSS is ground. Under mismatch a shadow draws its own
* offset, so it reads a typical finger at the amplifier's voltages, and
* an output current carries one finger's offset times 10.
Ecopy_vdd copy_vdd 0 vdd 0 1
Ecopy_vcm copy_vcm 0 vcm 0 1
Ecopy_ibias copy_ibias 0 ibias 0 1
Ecopy_vop copy_vop 0 vop 0 1
Ecopy_von copy_von 0 von 0 1
Ecopy_x1 copy_x1 0 xdut.x1 0 1
Ecopy_x2 copy_x2 0 xdut.x2 0 1
Ecopy_tp copy_tp 0 xdut.tp 0 1
Ecopy_tn copy_tn 0 xdut.tn 0 1
Ecopy_y1 copy_y1 0 xdut.y1 0 1
Ecopy_y2 copy_y2 0 xdut.y2 0 1
Ecopy_nb copy_nb 0 xdut.nb 0 1
Ecopy_pb copy_pb 0 xdut.pb 0 1
Ecopy_ct copy_ct 0 xdut.ct 0 1
Ecopy_cg copy_cg 0 xdut.cg 0 1
Ecopy_cr copy_cr 0 xdut.cr 0 1
Ecopy_vs copy_vs 0 xdut.vs 0 1
Ecopy_pl copy_pl 0 xdut.pl 0 1

* shadow devices, one finger of each group
Xshadow_mtp copy_tp copy_ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_mtn copy_tn copy_ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m1 copy_x1 copy_vcm copy_tp 0 sky130_fd_pr__nfet_01v8 L=1 W=10
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m2 copy_x2 copy_vop copy_tp 0 sky130_fd_pr__nfet_01v8 L=1 W=10
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m3 copy_x2 copy_vcm copy_tn 0 sky130_fd_pr__nfet_01v8 L=1 W=10
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m4 copy_x1 copy_von copy_tn 0 sky130_fd_pr__nfet_01v8 L=1 W=10
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m10a copy_vop copy_y1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m10b copy_von copy_y2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_mfna copy_x1 copy_nb copy_y1 0 sky130_fd_pr__nfet_01v8 L=1 W=6
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_mfnb copy_x2 copy_nb copy_y2 0 sky130_fd_pr__nfet_01v8 L=1 W=6
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_msa copy_y1 copy_ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_msb copy_y2 copy_ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_mct copy_ct copy_ibias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_mc1 copy_cg copy_vs copy_ct 0 sky130_fd_pr__nfet_01v8 L=2 W=8
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_mc2 copy_cr copy_vcm copy_ct 0 sky130_fd_pr__nfet_01v8 L=2 W=8
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m5 copy_x1 copy_pl copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 L=2 W=9
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m6 copy_x2 copy_pl copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 L=2 W=9
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m7 copy_x1 copy_cg copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=9
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m8 copy_x2 copy_cg copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt L=1.2 W=9
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m9a copy_vop copy_x1 copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_m9b copy_von copy_x2 copy_vdd copy_vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_mfpa copy_y1 copy_pb copy_x1 copy_x1 sky130_fd_pr__pfet_01v8_lvt L=1 W=12
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1
Xshadow_mfpb copy_y2 copy_pb copy_x2 copy_x2 sky130_fd_pr__pfet_01v8_lvt L=1 W=12
+ nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W' sa=0 sb=0 sd=0 mult=1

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

* output devices, one shadow finger times their 10 fingers
set outputs = ( m9a m9b m10a m10b )
set output_flavours = ( pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 )
set output_figures = ( i9a_ua i9b_ua i10a_ua i10b_ua )
let fingers = 10
let index = 1
repeat $#outputs
  set group = $outputs[$&index]
  set flavour = $output_flavours[$&index]
  set figure = $output_figures[$&index]
  let current = 0
  let current = @m.xshadow_{$group}.msky130_fd_pr__{$flavour}[id]
  let expected = expected + 1
  if abs(current) > 0
    let found = found + 1
  else
    echo "op: no current read from xshadow_{$group} ($flavour)"
  end
  let {$figure} = current * fingers * 1e6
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
* VDSAT has no net to read, so it comes from each group's shadow. A VDS
* that goes negative stays negative, so a reversed device fails.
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
  let vdsat = abs(@m.xshadow_{$group}.msky130_fd_pr__{$flavour}[vdsat])
  let reads = 0
  if vds > -100
    let reads = reads + 1
  else
    echo "op: no VDS of $group from its nets"
  end
  if vdsat > 0
    let reads = reads + 1
  else
    echo "op: no VDSAT read from xshadow_{$group} ($flavour)"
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
