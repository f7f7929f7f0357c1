# FBDDA

The FBDDA is a fully balanced differential difference amplifier for
SKY130 at 1.8 V. Two nfet_01v8 input pairs (M1, M2 on port p and M3, M4
on port n) have their drains crossed onto two first-stage nodes, X1 and
X2, so that

VOP - VON = Ao [(VPP - VPN) - (VNP - VNN)]

as in "A CMOS Fully Balanced Differential Difference Amplifier and Its
Applications", Section II. Each first-stage node drives a class AB output
stage whose standby current is set by two translinear loops, one of
pfet_01v8_lvt devices referred to VDD and one of nfet_01v8 devices
referred to VSS. Miller compensation uses cap_mim_m3_1 with a
res_high_po zero resistor, and a resistor-capacitor network on the
outputs senses the common mode for the CMFB amplifier. The devices and
their sizes come from the hand sizing in `sizing/`, whose README gives
the equations, the stack windows and the device table.

## Ports

| port | direction | description |
|---|---|---|
| VPP, VPN | input | port p, pair M1, M2 |
| VNP, VNN | input | port n, pair M3, M4 |
| VOP, VON | output | differential output, 2 pF load on each |
| VCM | input | output common-mode reference, nominally VDD/2 |
| IBIAS | input | 2 uA bias current into the block |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Circuit notes

Each first-stage load is split in two. The fixed part (M5, M6, 24
fingers each) mirrors a reference diode (MLR) that carries a copy of
IBIAS, at the tail ratio, so it supplies the tail current. The CMFB part
(M7, M8, 4 fingers each) hangs on the diode of the sense side of the CMFB
pair (MCD1) and supplies the floating pair's 4 uA, trimming whatever the
two mirrors leave. The CMFB pair compares the sense node VS, the middle
of the Rcm string, with VCM.

The split keeps the CMFB loop stable. With the whole load of 28 fingers
on the CMFB diode, the gate pole of the loads sits near 1 MHz by the
sizing's formula, under a common-mode crossover of 3.3 MHz, and the loop bench read a
common-mode phase margin of 9 degrees at tt and 2 degrees at
ss_cold_low. The CMFB part has a range of about 4 uA each way, so a DC
imbalance at the first-stage nodes moves the output common mode by about
10 mV per uA.

`tail_ratio` in `sizing/design.tcl` sets both tails and the fixed load
parts. Doubling it doubles the current that the first stage draws, which
is what the fault `tail_ratio_double` checks. With the tails alone
doubled, the fixed loads could not supply them, the first stage would
stop working, and the supply current would rise by only a few uA.

The floating pair passes about half of X's swing to the gate of M10 at
low frequency, with a pole near 60 MHz (a ratio of 0.48 and 10 degrees
of lag at 10 MHz, probed in the loop deck at sf_cold_low). The hand model
in `sizing/` counts gm9 + gm10 in full, so it reads the gain 0.4 to
4.3 dB high and the phase margin 19 to 40 degrees high.

In the Fig. 4(c) unity buffer the outputs drive one input of each pair.
A common-mode output step then moves both tail nodes, and the tails'
output conductance turns it into a first-stage current of the wrong
sign. This inner loop was about 30 times weaker than the CMFB loop at tt
(both probed in the loop deck at 1 kHz), and the loop bench counts it in
`cm_pm_deg`.

## Schematic

`fbdda.sch` is typed out by `schematic.tcl` from `sizing/design.tcl`,
one kit symbol per finger, joined by net labels. Do not edit it by hand.
After a change to the design or to the writer, regenerate and netlist it:

```
make schematic       # rewrites fbdda.sch from sizing/design.tcl
make fbdda           # netlists it with xschem into build/fbdda/fbdda.spice
```

`make` builds the netlist too. `netlist.tcl` runs xschem in batch and
fails when xschem exits with an error, reports a problem in its log,
leaves a part whose symbol it could not find, or writes a subcircuit
other than `fbdda` with its ten ports in order.
`tests/fbdda_schematic.test` holds the committed schematic equal to the
writer's output and checks every device group against the sizing.

Dummy devices are left to the layout. The floating pfets and D2 have
their bodies on their sources. Every other pfet has its body on VDD and
every nfet on VSS.

## Benches

The benches in `benches/` are plain ngspice decks that signoff runs with
the kit's models at each corner. Each loads both outputs with 2 pF and
draws IBIAS from VDD through a 2 uA current source.

| bench | configuration | prints |
|---|---|---|
| `op` | Fig. 4(c) unity buffer at VCM | `idd_ua` (VDD current, IBIAS included), the current of each output device summed over its fingers, and `sat_margin_mv`, the least VDS less BSIM's VDSAT of the input pairs, the tails, both load parts, the output devices and the floating pairs |
| `openloop` | open loop, the DC point held by 1 Gohm and 1 F from each output to its feedback input | `gain_db` at 1 Hz, `ugf_mhz`, and `open_pm_deg`, the open-loop phase margin |
| `loop` | Fig. 4(c) unity buffer with probes in both feedback wires | `pm_deg`, `cm_pm_deg` and the two crossover frequencies, computed by `loop.tcl` |
| `offset` | Fig. 4(c) unity buffer, inputs at VCM | `vos_mv`, the differential output, and `cm_error_mv` |
| `range` | port p swept, port n closing the loop on the differential output | `range_mv`, the input at which one device of pair p carries 99 % of its tail |
| `cmfb` | Fig. 4(c) unity buffer, inputs at VCM, 10 uA drawn from each output at 1 us | `cm_settle_ns`, the time until the output common mode stays within 1 % of its largest excursion, and `cm_error_mv`, the settled common mode against VCM, computed by `cmfb.tcl` |
| `slew` | Fig. 4(c) unity buffer, differential input stepped 0, +0.5, -0.5 and +0.5 V | `sr_vus`, the smaller of the falling and rising 10 to 90 % rates of the differential output, and `drive_ratio`, the greatest peak current of an output device over its standby current, computed by `slew.tcl` |
| `noise` | Fig. 4(c) unity buffer driven by one differential source | `vn_1k_nv` and `vn_100k_nv`, input-referred |
| `rejection` | Fig. 4(c) unity buffer, AC at 10 kHz from the input common mode and from VDD, 30 mismatch samples at tt | `cmrr_db` and `psrr_db`, each against the differential gain |
| `thd` | noninverting amplifier at 6 dB (ladder of 100, 200 and 100 kohm between the outputs), 0.5 Vpp differential input at 10 kHz, wired as the readout (Fig. 4(c) category); a second copy wired in the Fig. 4(a) category | `thd_db` and `readout_4a_db`, computed by `thd.tcl` |
| `fig4` | Fig. 4(a) and Fig. 4(c) unity buffers side by side, 1 Vpp differential input at 10 kHz | `thd_4a_db` and `thd_4c_db`, computed by `thd.tcl` |

The differential loop gain is Tian's double injection, a voltage run and
a current run with the probes driven in antiphase. The CMFB loop closes
inside the block, where no probe can be placed in series, so `loop.sp`
drives the sense node through 1 F (node `xdut.vs`) with the feedback
wires closed. The wires' own common-mode loop is taken by Tian's method
with that node held. `loop.tcl` forms the common-mode loop gain from the
product of the two return differences, finds every downward unity
crossing and reports the least margin. This is a voltage injection at a
gate, which reads the CMFB loop gain high by the ratio of the sense
network's impedance to the gate's (about 5 % at 10 MHz).

`range` is not read by any row. `tests/fbdda_hand.test` holds it against
eq. 3.

THD is taken from a rectangular-window FFT of the differential output.
The deck runs one settling period and then records 1024 samples that
hold exactly 7 periods of 10 kHz, ending one step short of the eighth,
and `linearize` puts them on a uniform grid. `thd.tcl` transforms the
record with tcllib's `math::fourier::dft` and sums the power of the 2nd
to 10th harmonics against the fundamental. It refuses a record that
doesn't hold a prime, whole number of periods, one whose step isn't
uniform or whose length isn't a power of two, and one whose largest bin
isn't the signal's. At tt the even harmonics of the differential output
read below -190 dB. One-off runs of the tt deck with a time-step
ceiling 4 times finer, and with `reltol=1e-7`, gave the same 3rd
harmonic (-67.9 dB) within 0.1 dB; those runs are not committed.

Both outputs of `slew` and the device currents come from one finger of
each output device, probed by name, so the bench needs the schematic.
The devices of an extracted netlist are renumbered, and the bench will
need another way to reach them once the layout exists.

## Input common-mode range

Each pair needs about VGS1 plus 0.1 V for its tail at its common mode,
0.69 V at tt. In the Fig. 4(c) wiring each pair's common mode follows
one output, so the output that swings down takes its pair with it. With
1 V differential at the output, as in `slew` and `fig4`, that pair sits
at 0.65 V at tt and at 0.56 V at ss_cold_low. Its tail falls into
triode, the CMFB part of the loads (4 uA a side) can't make up the lost
current, and the output common mode collapses to VSS. `slew` at tt then
holds its output at plus and minus 1.07 V rather than 0.5 V and times
that collapse, and `fig4` reads -9.8 dB for Fig. 4(c). The readout at
6 dB swings each pair by half as much, which is enough at tt (-67.8 dB)
and at 1.98 V, but not at the three 1.62 V corners, where VCM is 0.81 V.

A what-if run with M1 to M4 swapped to nfet_01v8_lvt in a copy of the
netlist read 9.0 V/us and a readout THD of -87.9 dB at tt, and -69.1 dB
at ss_cold_low. The swap is not made here. The pair's flavour and size
belong to the W/L study, and the open item is
`okaweave:fbdda:input_common_mode` in `signoff/pending`.

## Sign-off on the schematic

`signoff/fbdda.toml` names the xschem netlist as the schematic with no
layout, so signoff runs every bench on the schematic and judges each row
as ROW/schematic, which gates CI. The rows themselves stand in
`signoff/pending` until the layout exists. The project adds one row of
its own: the least saturation margin, at least 50 mV at every corner.
The locked pending list can't carry an own row before the layout exists,
so the row is printed as a stretch row and a goal holds its least figure
over the corners.
Three more own rows are stretch rows with no limit: `drive_ratio` from
`slew`, and `cm_settle` and `cm_error` from `cmfb`. With the nine
stretch rows of the specification they are printed at every corner, the
CMRR and PSRR at tt over 30 mismatch samples.

Two faults are judged on the schematic, each a patch on `design.tcl`
that `make schematic fbdda` carries into the netlist:

| fault | patch | must fail | read |
|---|---|---|---|
| `tail_ratio_double` | `tail_ratio` 12 to 24 | supply_current/schematic | 104.7 to 146.3 uA, six corners over 120 uA |
| `cc_quarter` | one Cc unit of four | phase_margin/schematic | 11.1 to 21.1 degrees |

To run one bench at one corner while you work on the circuit:

```
signoff sim signoff/fbdda.toml loop --schematic --corner sf_cold_low
```

## Results

The figures below come from `signoff run signoff/fbdda.toml` on the
schematic at commit 6ad1562, on 2026-12-24. The offset is the 3 sigma
spread about the mean of 30 mismatch samples at tt, -4.59 to 4.36 mV
against 15 mV.

| corner | gain dB | UGF MHz | PM deg | CM PM deg | supply uA | M9 standby uA | saturation margin mV |
|---|---|---|---|---|---|---|---|
| tt | 65.4 | 9.21 | 75.8 | 70.6 | 89.8 | 11.1 | 172 |
| ss_cold_low | 63.8 | 7.81 | 73.7 | 66.2 | 81.0 | 8.2 | 63 |
| ss_hot_low | 65.0 | 7.30 | 84.0 | 73.3 | 89.7 | 10.9 | 112 |
| ff_cold_high | 65.4 | 11.05 | 72.0 | 68.2 | 90.8 | 11.7 | 237 |
| ff_hot_high | 65.2 | 9.81 | 76.6 | 71.0 | 98.1 | 14.2 | 231 |
| sf_cold_low | 62.6 | 8.06 | 59.8 | 63.4 | 81.8 | 8.1 | 102 |
| fs_hot_high | 66.4 | 15.40 | 66.9 | 76.3 | 100.0 | 15.3 | 185 |
| limit | 60 | 5 | 55 | | 120 | | 50 |

The least saturation margin at ss_cold_low is the tails'. The least
phase margin at sf_cold_low comes from the output pole, where the
standby current is lowest and the pfets slowest.

### Stretch figures

These come from `signoff run signoff/fbdda.toml` on the schematic at
commit 108095f, on 2026-12-24. The THD row's limit is -60 dB, and it is
missed at ss_cold_low, ss_hot_low and sf_cold_low. The other stretch
rows have no limit.

| corner | noise 1 kHz nV/rtHz | noise 100 kHz nV/rtHz | THD dB | THD, 4(a) readout dB | fig4 4(a) dB | fig4 4(c) dB | slew V/us | drive ratio | CM settling ns | CM error mV | CM PM deg |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 311 | 52.6 | -67.8 | -31.9 | -22.0 | -9.8 | 1.29 | 24.7 | 495 | -26.7 | 70.6 |
| ss_cold_low | 300 | 48.9 | -12.8 | -27.6 | -22.6 | -14.8 | 0.79 | 21.7 | 727 | -23.3 | 66.2 |
| ss_hot_low | 338 | 60.4 | -45.8 | -38.3 | -23.0 | -15.0 | 1.00 | 24.0 | 547 | -31.3 | 73.3 |
| ff_cold_high | 306 | 49.7 | -79.7 | -26.5 | -23.0 | -54.9 | 10.6 | 12.1 | 459 | -29.4 | 68.2 |
| ff_hot_high | 338 | 60.3 | -84.9 | -40.0 | -23.5 | -66.8 | 8.46 | 9.6 | 531 | -35.2 | 71.0 |
| sf_cold_low | 298 | 48.1 | -36.6 | -28.2 | -23.0 | -16.3 | 0.93 | 19.9 | 431 | -14.2 | 63.4 |
| fs_hot_high | 340 | 60.8 | -79.8 | -39.1 | -22.8 | -58.2 | 8.01 | 10.0 | 493 | -37.8 | 76.3 |

At tt over 30 mismatch samples, the CMRR at 10 kHz reads 31.4 dB at
worst (67.7 dB at best) and the PSRR 50.5 dB at worst (97.9 dB at best).
A unity buffer in the Fig. 4(c) wiring keeps its output common mode at
VCM, so an input common-mode signal drives each pair differentially and
only the pairs' mismatch turns it into differential output. For that
reason the CMRR gets no hand figure, and neither does the PSRR.

The slew rates at tt and at the 1.62 V corners, and the drive ratios
above 19 there, time the collapse described under Input common-mode
range. At 1.98 V the step holds, and 8.0 to 10.6 V/us agrees with one
tail current into each Cc. The settled output common mode sits 14 to
38 mV below VCM at every corner, with or without the 10 uA load, and
the cause has not been traced yet.

## Changes from the hand sizing

Both were made on the schematic and carried back into `design.tcl`, with
`make characterise` and `make sizing` run again.

| change | reason |
|---|---|
| first-stage load split into a fixed part of 24 fingers and a CMFB part of 4, with a reference diode MLR and its sink MRL (2 uA more supply) | the whole-load CMFB read 9 degrees of common-mode margin at tt |
| Cc units from 23 to 24 um (4.29 to 4.67 pF), Rc segments from 5 to 5.5 um (5.7 to 6.3 kohm) | the phase margin read 52.5 degrees at sf_cold_low |

Cc and Rc were chosen from a grid on the schematic, each point run at the
seven corners. The least phase margins were 58.1 degrees (25 um, 5 um),
62.6 (25 um, 5.5 um), 59.8 (24 um, 5.5 um) and 63.9 (24 um, 6 um), the
last with 58.2 degrees at fs_hot_high, where the zero pushes the
crossover up to 16 MHz. 25 um units break the sizing's bound of 5.5 MHz
at ss_hot_low by hand, so 24 um and 5.5 um were taken.

## Hand figures against ngspice

`tests/fbdda_hand.test` runs `signoff sim` at tt on the schematic and
holds each hand figure within a factor of 1.6 either way.

| figure | hand | ngspice | bench |
|---|---|---|---|
| standby current of each output device (eq. 11) | 10.0 uA | 11.07 uA | `op` |
| DC gain (eq. 6) | 67.8 dB | 65.4 dB | `openloop` |
| unity-gain frequency, gm1 / (2 pi Cc) | 8.13 MHz | 9.21 MHz | `openloop` |
| linear range (eq. 3) | 71 mV | 222 mV | `range` |
| phase margin, Tian against the open-loop phase | 75.8 degrees | 77.7 degrees | `loop`, `openloop` |
| input noise at 1 kHz (eqs. 4 and 5) | 291 nV/rtHz | 311 nV/rtHz | `noise` |
| input noise at 100 kHz (eq. 4, eq. 5 carried from 1 kHz by the input pair's af) | 46 nV/rtHz | 52.6 nV/rtHz | `noise` |
| CMFB loop's 1 % settling, from gm(MC1) over Cc | 508 ns | 495 ns | `cmfb` |
| CMFB loop's unity-gain frequency, gm(MC1) over Cc | 1.44 MHz | 1.22 MHz | `loop` |
| 1 % settling of a first-order loop at the loop bench's CM unity-gain frequency | 603 ns | 495 ns | `loop`, `cmfb` |
| slew, peak drive current over the output's load | 74 V/us | 1.29 V/us | `slew` |
| slew at ff_hot_high, one tail into each Cc | 11.6 V/us | 8.46 V/us | `slew` |

The slew at tt misses the band because the bench times the collapse
of the output common mode. Even where the step holds, the peak current
is a short spike at the start of the step, about 4 times the current
that slews the output, and the Miller limit is the figure that agrees.
Both misses stay in the test as listed misses.

The linear range misses the band. Eq. 3 is a square law, and the input
devices work in weak to moderate inversion, where the pair steers its
tail more gradually. The case stays in the test as a listed miss.
