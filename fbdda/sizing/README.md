# FBDDA hand sizing

The amplifier is sized by hand, in Tcl, from the equations of "A CMOS
Fully Balanced Differential Difference Amplifier and Its Applications",
Sections II and III, with every process figure read from ngspice runs on
the kit's combined models. The sizing fixes the devices, the passives and
the tail ratio that the schematic and the layout will take, and it holds
the design to the budgets of the specification before anything is drawn.

## Circuit

Two nfet_01v8 input pairs (M1, M2 on port p and M3, M4 on port n) have
their drains crossed onto two first-stage nodes, X1 and X2. Each node is
loaded by a long pfet in two parts, a fixed part (M5, M6, pfet_01v8)
that mirrors a reference diode (MLR) and a small part (M7, M8,
pfet_01v8_lvt) whose gate is driven by the common-mode feedback. Each
first-stage node drives a class AB output stage: M9 (pfet_01v8_lvt,
L = 1 um) directly and M10 (nfet_01v8) through a floating pair (MFP and
MFN), which a sink of 4 uA holds at 2 uA a device. The standby current is
set by two translinear loops of one device type each, referred to their
own rail:

- PMOS loop: VSG(M9) + VSG(MFP) = VSG(D1) + VSG(D2), all pfet_01v8_lvt.
- NMOS loop: VGS(M10) + VGS(MFN) = VGS(D3) + VGS(D4), all nfet_01v8.

M9 is a copy of D1 and MFP a copy of D2 at one current density, so eq. 11
gives each output device the string current times the finger ratio of M9
to D1, 2 uA x 10 / 2 = 10 uA. MFP and D2 each sit in an n-well of their
own tied to their source, so the loop has no body effect and the string's
bottom node stays clear of its sink when cold. The CMFB amplifier (MC1,
MC2 with a pfet_01v8_lvt diode MCD on each side) compares the sense node
of the resistors Rcm with VCM, and the diode on the sense side drives M7
and M8. Miller compensation uses Cc (cap_mim_m3_1) with the zero
resistor Rc (res_high_po) from each output to its first-stage node.

Both tails are copies of the IBIAS diode at one ratio, `tail_ratio` in
`design.tcl`, and the fixed load parts are copies of MLR, which carries
a copy of IBIAS through MRL, at the same ratio less the 4 fingers that
each hands to the CMFB part (`tail_copies`). The CMFB part then carries
8 of the 28 uA at each first-stage node. The schematic and the layout
take those entries, and the fault `tail_ratio_double` doubles the ratio,
so both tails and the loads that feed them grow together. `make sizing`
stops when the finger counts of MT and M5-M6 disagree with the ratio,
and when MRL and MLR differ in fingers, since a fixed-load finger then
no longer carries what an MB finger does. MSN, which feeds the NMOS
string, is a copy of MLR on the same gate.

The fixed load's reference chain holds two cascodes, so that each mirror
copies at the VDS of its copies. MLC is a copy of D2 in a well of its own
on its source, with its gate on PB, the bottom node of the PMOS string.
It holds the drain of MLR at P1, which is VDD less the VSG of D1, so MLR
sees the VSD that M5 and M6 see at X1 and X2. MRC is four fingers of the
input device with its gate on VCM. It holds the drain of MRL at VCM less
an input VGS, the level of the tails. Before the cascodes, MRL copied MB
at VDS = V(PL), which was 0.73 V at tt and 1.07 V at ff_hot_high against
0.43 to 0.50 V at the tails. The fixed loads then carried a surplus into
X1 and X2 that the CMFB pair had to cancel, and the output common mode
sat up to 34 mV off VCM. Those figures come from the operating-point
runs that `fbdda/README.md` describes, which are not committed. With the
cascodes the cmfb bench on the schematic reads a cm_error of 0.9 to
6.3 mV over the seven corners (`signoff run signoff/fbdda.toml` at commit
1161847, on 2026-12-24).

The device table plans MRC at its role's 1.5 uA a finger, but in series
with MRL its four fingers carry 4 uA. By hand, from the input role's
gm/ID of about 22 at tt, its VGS then sits about 18 mV under that of an
input device, and the drain of MRL that much over the tails.

## Running it

```
make sizing          # draws the cells, prints every table, fails on a broken bound
make characterise    # reruns the characterisation and rewrites process.tcl
```

`make sizing` runs in CI as part of `make check`. It reads the committed
`process.tcl`, so it runs no simulation. It first draws each library cell
that the layout will place (`cells.tcl`, in Magic, about a second), then
runs `size.tcl`. `make characterise` takes about five minutes on two
cores and is run by hand whenever `design.tcl` changes a role or a
passive, because `size.tcl` stops when the characterised densities differ
from the design's. Commit the new `process.tcl` with the change.
`size.tcl` takes `-design`, `-process` and `-cells` to run on other
files than the committed ones, as the tests do.

| file | contents |
|---|---|
| `design.tcl` | device roles, devices, passives, the tail ratio and the cells the layout will use |
| `characterise.sp`, `passives.sp`, `mismatch.sp` | ngspice decks of one device role, of the passives and of 100 device pairs |
| `characterise.tcl` | the runner, one corner per call, and the merge into `process.tcl` |
| `process.tcl` | generated by `make characterise`; figures of every role and passive at each corner |
| `corners.tcl`, `extract.tcl`, `ngspice.tcl` | corner reading, figure extraction from the ngspice data, deck runs |
| `equations.tcl` | one proc per equation of the paper and per hand figure |
| `evaluate.tcl` | the operating point and figures at one corner |
| `window.tcl` | the common-mode window of the unity buffer at each corner |
| `size.tcl` | the tables, the bounds and the command |
| `cells.tcl` | draws each cell of `design.tcl` and writes its drawn area |

## Characterisation

Each device role is one flavour at one length and current density, for
example the input devices (nfet_01v8, fingers of 10/1 um at 1.5 uA). The
role `input_body` is the same device with its source 0.7 V above its
body, for the common-mode window. The runner builds each role's
reference device from separate finger instances, as the library's
netlists do, and sweeps VGS from -0.4 to 2 V against VDS from 0.025 to
2 V. The seven corners of `signoff/fbdda.limits.toml` are used with
their process section, supply, temperature and passive corner. The
figures are defined as follows.

| figure | definition |
|---|---|
| K' (kprime), VTH | tangent of sqrt(ID) at its steepest point, at VDS = VDD; K = K' W/L is eq. 3's K |
| n | least swing dVGS / d ln(ID) over 10 mV, in thermal voltages, above a leakage floor of 10 pA a finger |
| VGS, gm/ID, lambda, VDSAT | at the role's current, for VDS from 0.1 V up to VDD in 50 mV steps; lambda is gds/ID, and VDSAT is 2 ID / gm |
| diode VGS | where the diagonal VDS = VGS of the grid reaches the role's current |
| Cox | Cgg at VGS = 1.8 V and VDS = 0, over W L |
| kf, af | from a `.noise` run at the role's bias: the floor at 10 MHz is thermal, kf = (S(1 kHz) - floor) Cox W L 1 kHz, and af is the slope between 10 and 100 Hz |
| sigma of VGS difference, Avt | 100 pairs of input devices and of loads at tt with the kit's mismatch models, seed 1225, each device at its planned current |
| passives | Cc and Ccm by `.ac` at 1 MHz, Rc and Rcm by `.op`, at each corner's passive corner |

The floating nfet and its partner D4 are characterised with their source
at the diode VGS of M10's role, where they sit in the circuit.

Note that VDSAT = 2 ID / gm reads about 1.6 times BSIM's own `vdsat` in
moderate inversion. For the input device at tt it reads 0.090 V against
BSIM's 0.055 V in the run of `tests/characterise_point.test` at commit
1161847, on 2026-12-24, whose case point-vdsat prints both. The ratio of
1.64 lies past the factor 1.5 that the case allows, so that case fails
and stands in `signoff/pending`. The windows below use the larger
figure. At fs_hot_high the floating pfet (96/1 at 2 uA) needs only
69 mV of VSG as a diode, so the sweep starts below zero to keep every
bias inside it.

The mismatch run gives a sigma of the VGS difference of 0.54 mV for a
pair of input devices (80 um2 each, Avt 4.8 mV um) and 0.41 mV for the
two loads (504 um2 each, Avt 9.2 mV um).

## Hand model

The figures are taken at each corner from the characterised tables, with
every device at its working VDS and the outputs at VCM (`vcm` in
`design.tcl`, 1.09 V).

- The translinear loops are solved with the floating pair at the VDS that
  the loops leave it. M9 and M10 then carry their density current times
  exp(gm/ID dV), where dV is the gate voltage the loop gives less the one
  the table gives at the output's VDS, and the floating pair's current
  splits so that M9 and M10 carry one current.
- The tails see VCM less the input VGS, and are scaled in the same way
  from the IBIAS diode.
- DC gain is eq. 6 with Rcm (half of the CMFB array at that corner) on
  each output, gm and rds read at each device's working point. The
  load's rds is that of the fixed part at its fingers' current in
  parallel with that of the CMFB part at the rest, each at its own
  flavour's lambda. M7 and M8 sit close to the edge of saturation at
  fs_hot_high, so the hand gain is least there.
- UGF is the crossing of |gm1 (1 + s tz) / (s Cc (1 + s / wp))| with
  tz = Cc (Rc - 1/gm2) (`miller_unity` in `equations.tcl`), with gm1 of
  one input device, gm2 = gm9 + gm10 and wp the output pole below. The
  Miller zero slows the fall of the gain and the output pole speeds it
  again. The crossing is the positive root of a quadratic in w^2, which
  exists for every zero. At ss_hot_low the zero and the pole raise the
  hand UGF from gm1 / (2 pi Cc) = 4.59 MHz, with the gm1 and Cc of the
  speed table, to 5.67 MHz, where the open-loop bench reads 6.07 MHz.
  The pole was added because the model of commit 99d5497 counted the
  zero alone, and at ss_cold_low, where gm1 (Rc - 1/gm2) was 0.993, its
  hand UGF read 52 MHz.
- The output pole is gm2 Cc / (C1 CL + Cc (C1 + CL)). C1 is the gate
  capacitance of M9 and M10 plus 0.1 pF of wiring (`node_wiring`), and
  CL is the 2 pF load plus Ccm plus 0.25 pF of wiring (`wiring`). The
  phase margin adds the zero and the pole of Rc with C1. The floating
  pair's own pole is not included, nor its attenuation of about 0.5 from
  X to the gate of M10. Against the loop bench on the schematic the hand
  margin reads 10 to 49 degrees high at every corner, as the table under
  Results gives.
- Cc is bounded from above by the greatest Cc that keeps the hand UGF at
  ss_hot_low (high MIM) at 5.5 MHz. The output pole moves with Cc, so the
  UGF no longer scales as 1 / Cc, and `most_cc` in `size.tcl` finds that
  Cc by bisection. Cc is bounded from below by 60 degrees of phase
  margin at ff_cold_high (low MIM). Each bound is given as the drawn
  value at tt.
- Noise is eqs. 4 and 5 at tt, with kf of the input device and of the
  load for Kn and Kp, and the ratio of the loads' K' to the inputs' K' for
  the mobility ratio. Eq. 5 assumes 1/f, while the nfet's slope af is
  0.84, so the flicker figure holds at 1 kHz and reads high at 100 kHz.
- Offset is 3 sigma of both pairs and of the loads, a load's difference
  referred to the input by gm5/gm1.
- The pole inside the CMFB loop is the sense-side diode's gm over the
  gate capacitance of M7, M8 and the diode.
- The CM loop's DC transconductance at each first-stage node is the
  CMFB pair's gm times the ratio of M7 to MCD over 2, and a current
  drawn from both nodes moves the output common mode by that current
  over it.
- Supply current counts IBIAS, the fixed load's reference branch (MLR,
  4 uA), both tails, the floating sinks, both strings, the CMFB tail and
  both output stages.

## Common-mode window

In the Fig. 4(c) unity buffer each pair's second input sits on its own
output. With the outputs at VCM + swing and VCM - swing (`swing` in
`design.tcl`, 0.25 V, so 1 Vpp differential), port p's pair sits at the
crest and port n's pair at the trough. `window.tcl` finds, at each corner
and its own supply, the least VCM (the floor) and the greatest (the
ceiling) at which every device whose VDS moves with VCM stays 50 mV over
its VDSAT, taken as 2 ID / gm from its role's table as in the stack
windows. `make sizing` fails when the design's VCM sits less than the
same 50 mV (`window_margin` in `size.tcl`) inside either edge at any
corner.

Each device's VDS at its edge is where VDS less VDSAT is 50 mV in its
role's table. The edges are then:

| edge | device | VCM at the edge |
|---|---|---|
| floor | MT under the trough pair | swing + VDS(MT) + VGS1, with VSB = VDS(MT) |
| floor | MCT | VDS(MCT) + VGS of the CMFB pair, with VSB = VDS(MCT) |
| floor | M10 at the trough | swing + VDS(M10) |
| ceiling | MC1-MC2 | VDD - VSG(MCD) - VDS(MC1) + VGS of the pair, with VSB at its source |
| ceiling | M1 at the crest | X1 - VDS(M1) + VGS1 - swing, with VSB = X1 - VDS(M1) |
| ceiling | M9 at the crest | VDD - swing - VSD(M9) |

X1 is VDD less M9's standby VSG from the translinear loop, raised by
M9's table for its smaller VSD at the crest. The input pair's VGS and
VDSAT at a VSB between the input role (VSB 0) and `input_body` (VSB
0.7 V) follow the square-root body law with 2 phi_F = 0.7 V, which
`tests/fbdda_window.test` holds within 2 mV of ngspice at VSB 0.2 and
0.5 V, where a straight line between the two roles reads up to 5 mV
low. The CMFB pair has no body data of its own and takes the input
device's shift. MCT's VDS grows with VCM, so it bounds the floor, not the
ceiling.

The table below was printed by `make sizing` at commit 1161847, on
2026-12-24. The window reads no passive. The tail under the trough pair
sets every floor and M9 every ceiling.

| corner       | floor V | floor set by | ceiling V | ceiling set by | VCM - floor mV | ceiling - VCM mV |
| ------------ | ------- | ------------ | --------- | -------------- | -------------- | ---------------- |
| tt           | 0.980   | MT           | 1.362     | M9             | 110            | 272              |
| ss_cold_low  | 1.030   | MT           | 1.207     | M9             | 60             | 117              |
| ss_hot_low   | 0.959   | MT           | 1.163     | M9             | 131            | 73               |
| ff_cold_high | 0.995   | MT           | 1.561     | M9             | 95             | 471              |
| ff_hot_high  | 0.923   | MT           | 1.517     | M9             | 167            | 427              |
| sf_cold_low  | 0.986   | MT           | 1.209     | M9             | 104            | 119              |
| fs_hot_high  | 0.968   | MT           | 1.513     | M9             | 122            | 423              |

```
Least room under VCM of 1.090 V: 60 mV at ss_cold_low, floor set by MT (bound 50 mV)
Least room over VCM of 1.090 V: 73 mV at ss_hot_low, ceiling set by M9 (bound 50 mV)
```

`tests/fbdda_window.test` sweeps VCM in the buffer on the schematic
netlist at sf_cold_low and ss_cold_low, in 25 mV steps from the design
VCM each way. It reads VDS less VDSAT for one finger of every such
device, with VDSAT taken both as BSIM's own `vdsat` and as 2 ID / gm from
ngspice's ID and gm, and finds where the least of them crosses 50 mV.
Each edge must lie within 40 mV of the hand one. Its run at commit
ec19c2e, on 2026-12-25, read these edges, each with the device that sets
it.

| corner      | edge    | hand V     | ngspice, 2 ID / gm, V | ngspice, BSIM vdsat, V |
| ----------- | ------- | ---------- | --------------------- | ---------------------- |
| sf_cold_low | floor   | 0.986 (MT) | 0.981 (MTN)           | 0.947 (MTN)            |
| sf_cold_low | ceiling | 1.209 (M9) | 1.200 (M9A)           | 1.235 (M1)             |
| ss_cold_low | floor   | 1.030 (MT) | 1.024 (MTN)           | 0.990 (MTN)            |
| ss_cold_low | ceiling | 1.207 (M9) | 1.202 (M9A)           | 1.238 (M9A)            |

With VDSAT taken as 2 ID / gm, as the sizing takes it, the floors lie
within 6 mV of the hand ones and the ceilings within 9 mV. BSIM's
smaller `vdsat` widens the simulated window, and its floors lie 39 and
40 mV under the hand ones, on the edge of the band. At 1161847, before
MRC took two fingers, they read 40 and 41 mV and those two cases were
listed misses. At 2ec4f07, after the common-mode repair, the floor at
ss_cold_low reads 0.990 V again, just past the band, and its case is a
listed miss once more (`okaweave:test:floor-bsim-ss_cold_low`).

## Bounds

`make sizing` prints each figure that breaks a bound and exits 1.

| figure | bound | corners |
|---|---|---|
| every stack window | at least 0 V | ss_cold_low, sf_cold_low, ff_hot_high, fs_hot_high |
| load VSD less VDSAT | at least 0 V (the `load` window) | the same four |
| supply current | at most 105 uA | every corner |
| supply current with the tail ratio doubled | above 120 uA | tt |
| unity-gain frequency, with the Miller zero and the output pole | at least 5.5 MHz | every corner |
| DC gain | at least 60 dB | every corner |
| Cc | between its two bounds | |
| drawn area of the cells | at most 20000 um2 | |
| VCM inside the common-mode window | at least 50 mV from each edge | every corner |

## Results

The tables below were printed by `make sizing` at commit 2ec4f07, on
2026-12-25, from the `process.tcl` committed with it for the same
design. The split of the loads was set on the schematic
(`fbdda/README.md`, Changes from the hand sizing).

| device  | model         | W  | L   | fingers | count | uA   | about                                                                                        |
| ------- | ------------- | -- | --- | ------- | ----- | ---- | -------------------------------------------------------------------------------------------- |
| M1-M4   | nfet_01v8     | 10 | 1   | 8       | 4     | 12.0 | input pairs, port p (M1, M2) and port n (M3, M4)                                             |
| M5-M6   | pfet_01v8     | 9  | 2   | 20      | 2     | 20.0 | first-stage loads, fixed part                                                                |
| M7-M8   | pfet_01v8_lvt | 9  | 1.2 | 8       | 2     | 8.0  | first-stage loads, part set by the CMFB                                                      |
| M9      | pfet_01v8_lvt | 6  | 1   | 10      | 2     | 10.0 | output pfets                                                                                 |
| M10     | nfet_01v8     | 2  | 1   | 10      | 2     | 10.0 | output nfets                                                                                 |
| MFP     | pfet_01v8_lvt | 12 | 1   | 8       | 2     | 2.0  | floating pfets, each in its own well on its source                                           |
| MFN     | nfet_01v8     | 6  | 1   | 8       | 2     | 2.0  | floating nfets                                                                               |
| D1      | pfet_01v8_lvt | 6  | 1   | 2       | 1     | 2.0  | PMOS string, first diode                                                                     |
| D2      | pfet_01v8_lvt | 12 | 1   | 8       | 1     | 2.0  | PMOS string, second diode, in its own well on its source                                     |
| D3      | nfet_01v8     | 2  | 1   | 2       | 1     | 2.0  | NMOS string, first diode                                                                     |
| D4      | nfet_01v8     | 6  | 1   | 8       | 1     | 2.0  | NMOS string, second diode                                                                    |
| MB      | nfet_01v8     | 8  | 2   | 2       | 1     | 2.0  | IBIAS diode                                                                                  |
| MT      | nfet_01v8     | 8  | 2   | 24      | 2     | 24.0 | tails, tail_ratio times the IBIAS diode                                                      |
| MS      | nfet_01v8     | 8  | 2   | 4       | 2     | 4.0  | floating-pair sinks                                                                          |
| MSP     | nfet_01v8     | 8  | 2   | 2       | 1     | 2.0  | PMOS string sink                                                                             |
| MCT     | nfet_01v8     | 8  | 2   | 4       | 1     | 4.0  | CMFB tail                                                                                    |
| MSN     | pfet_01v8     | 9  | 2   | 2       | 1     | 2.0  | NMOS string source, a copy of the fixed load reference                                       |
| MLR     | pfet_01v8     | 9  | 2   | 4       | 1     | 4.0  | fixed load reference diode                                                                   |
| MLC     | pfet_01v8_lvt | 12 | 1   | 8       | 1     | 2.0  | fixed load reference cascode, a copy of D2 in its own well, holding the drain of MLR at P1   |
| MRL     | nfet_01v8     | 8  | 2   | 4       | 1     | 4.0  | fixed load reference sink                                                                    |
| MRC     | nfet_01v8     | 10 | 1   | 4       | 1     | 6.0  | fixed load reference sink cascode, gate on VCM, holding the drain of MRL at the tails' level |
| MC1-MC2 | nfet_01v8     | 8  | 2   | 2       | 2     | 2.0  | CMFB pair                                                                                    |
| MCD     | pfet_01v8_lvt | 9  | 1.2 | 2       | 2     | 2.0  | CMFB diodes, the sense side driving M7 and M8                                                |

| part | model            | size               | value      | about                                                  |
| ---- | ---------------- | ------------------ | ---------- | ------------------------------------------------------ |
| cc   | cap_mim_m3_1     | 4 x 28.5 x 28.5 um | 6.567 pF   | Miller capacitor, each output                          |
| ccm  | cap_mim_m3_1     | 1 x 10 x 10 um     | 0.206 pF   | CMFB capacitor, each output                            |
| rc   | res_high_po_1p41 | 4 x 1.41 x 4.6 um  | 5.3 kohm   | Miller zero resistor, each output                      |
| rcm  | res_high_po_0p35 | 16 x 0.35 x 20 um  | 333.8 kohm | CMFB resistors, both outputs, sense node at the middle |

Cc (4 units of 28.5 x 28.5 um, 6.57 pF at tt) and Rc (4 segments of
1.41 x 4.6 um, about 5.3 kohm at tt) were chosen on the schematic's loop
bench with the pre-layout loads. These add 0.25 pF of wiring to each
output and 0.1 pF to each first-stage node. A grid of Cc and Rc run at
sf_cold_low and fs_hot_high, which is not committed, showed that the two
corners pull Rc opposite ways. fs_hot_high wants a smaller Rc. Above the
zero its loop gain falls as gm1 Rc gm9 / (2 pi f CL), so the crossover
jumps to about 16 MHz. With the hand model's gm1, Rc, gm9 and CL at
fs_hot_high, which `make sizing` computes but does not all print,
gm1 Rc gm9 / (2 pi CL) is 14.8 MHz, and the loop bench crosses at
15.9 MHz. sf_cold_low wants a larger Rc.

With the output pole counted, units of 30 um with the Rc of 4.75 um
then drawn gave a hand UGF of 5.37 MHz at ss_hot_low, under the
sizing's own bound of 5.5 MHz. Units of 29 um sat at 5.50 MHz, so
28.5 um was taken, which gives 5.67 MHz by hand. On the loop bench, run
with `signoff sim` on variant netlists of the schematic that are not
committed, 29 um units with Rc segments of 4.6 um read a least phase
margin of 62.7 degrees over the seven corners. Units of 28.5 um with
4.6 um read 61.5 degrees at sf_cold_low and 63.2 degrees at
fs_hot_high, and with 4.7 um they read 60.9 degrees at fs_hot_high.

The stack windows are in volts above saturation, so a negative figure
means a device out of saturation. The floating pair and the tail are
tightest cold, the load under M9 hot.

| window                            | ss_cold_low | sf_cold_low | ff_hot_high | fs_hot_high |
| --------------------------------- | ----------- | ----------- | ----------- | ----------- |
| floating_pair                     | 0.149       | 0.146       | 1.031       | 1.023       |
| tail                              | 0.388       | 0.432       | 0.500       | 0.456       |
| input                             | 0.386       | 0.289       | 0.975       | 1.062       |
| load                              | 0.590       | 0.642       | 0.115       | 0.072       |
| cmfb_pair                         | 0.382       | 0.285       | 1.004       | 1.103       |
| cmfb_tail                         | 0.386       | 0.429       | 0.502       | 0.459       |
| pmos_string                       | 0.240       | 0.132       | 1.500       | 1.603       |
| nmos_string                       | 0.113       | 0.217       | 0.756       | 0.651       |
| floating_sink                     | 0.604       | 0.554       | 0.432       | 0.482       |
| half M9's VSG less load VDSAT (V) | 0.243       | 0.269       | -0.021      | -0.043      |
| load gate (V)                     | 0.426       | 0.398       | 1.078       | 1.106       |
| PMOS string bottom node (V)       | 0.316       | 0.208       | 1.617       | 1.720       |
| NMOS string top node (V)          | 1.403       | 1.299       | 1.067       | 1.172       |
| M9 VSG (V)                        | 0.694       | 0.747       | 0.273       | 0.230       |
| M10 VGS (V)                       | 0.680       | 0.630       | 0.549       | 0.599       |
| M9 standby (uA)                   | 9.0         | 9.0         | 14.0        | 15.8        |
| M10 standby (uA)                  | 9.0         | 9.0         | 14.0        | 15.8        |

The row for half of M9's VSG less the load's VDSAT is the plan's design
rule for the load (VDSAT at most half of VSG9 at fs_hot_high). With
VDSAT taken as 2 ID / gm it misses by 43 mV at fs_hot_high and by 21 mV
at ff_hot_high, and it is printed but not enforced. Meeting it needs a
wider load or a denser M9. M9 and D1 went from 2 to 6 um fingers at
commit 82a0057, for the common-mode window, which lowered VSG9 and
widened the miss. It stands in `signoff/pending`.

Supply current, in uA, with IBIAS and the fixed load's reference branch counted:

| corner                 | tails | floating | strings | cmfb | outputs | total |
| ---------------------- | ----- | -------- | ------- | ---- | ------- | ----- |
| tt                     | 48.0  | 8.0      | 4.0     | 4.0  | 22.3    | 92.3  |
| ss_cold_low            | 46.8  | 8.0      | 4.0     | 4.0  | 18.1    | 86.9  |
| ss_hot_low             | 48.5  | 8.0      | 4.0     | 4.0  | 22.0    | 92.5  |
| ff_cold_high           | 47.3  | 8.0      | 4.0     | 4.0  | 23.5    | 92.8  |
| ff_hot_high            | 48.9  | 8.0      | 4.0     | 4.0  | 28.0    | 98.9  |
| sf_cold_low            | 47.6  | 8.0      | 4.0     | 4.0  | 17.9    | 87.6  |
| fs_hot_high            | 48.4  | 8.0      | 4.0     | 4.0  | 31.5    | 101.9 |
| tt, one tail doubled   | -     | -        | -       | -    | -       | 116.3 |
| tt, tail ratio doubled | -     | -        | -       | -    | -       | 140.3 |

| corner       | gain dB | first stage dB | gm1 uS | Rcm kohm | Cc pF | UGF MHz | output pole MHz | phase margin deg |
| ------------ | ------- | -------------- | ------ | -------- | ----- | ------- | --------------- | ---------------- |
| fs_hot_high  | 61.3    | 26.7           | 211.2  | 265      | 6.57  | 6.73    | 23.5            | 111.8            |
| ff_hot_high  | 63.0    | 29.4           | 213.6  | 234      | 5.81  | 6.38    | 21.3            | 97.5             |
| ss_hot_low   | 65.1    | 32.0           | 212.7  | 292      | 7.37  | 5.67    | 16.8            | 106.4            |
| sf_cold_low  | 65.4    | 32.7           | 313.7  | 243      | 6.57  | 9.33    | 19.2            | 100.8            |
| ss_cold_low  | 66.5    | 33.4           | 307.9  | 268      | 7.37  | 10.47   | 19.1            | 109.6            |
| tt           | 67.0    | 33.5           | 266.1  | 250      | 6.57  | 8.01    | 20.2            | 104.3            |
| ff_cold_high | 67.8    | 34.0           | 309.3  | 215      | 5.81  | 10.35   | 24.5            | 102.0            |

The CM loop at DC, for each first-stage node:

| corner       | CMFB pair gm uS | transconductance uS | output CM shift mV per uA drawn |
| ------------ | --------------- | ------------------- | ------------------------------- |
| tt           | 43.4            | 86.7                | 11.53                           |
| ss_cold_low  | 52.5            | 105.0               | 9.53                            |
| ss_hot_low   | 34.0            | 67.9                | 14.72                           |
| ff_cold_high | 52.2            | 104.4               | 9.58                            |
| ff_hot_high  | 33.8            | 67.6                | 14.80                           |
| sf_cold_low  | 52.6            | 105.3               | 9.50                            |
| fs_hot_high  | 33.7            | 67.4                | 14.83                           |

```
Least DC gain: 61.3 dB at fs_hot_high
Least unity-gain frequency: 5.67 MHz at ss_hot_low
Greatest supply current: 101.9 uA at fs_hot_high
Pole at the gates of M7 and M8, inside the CMFB loop: 9.48 MHz at tt
Cc at tt: 6.57 pF, within 1.94 pF (60 degrees at ff_cold_high, low MIM) and 6.80 pF (5.5 MHz at ss_hot_low, high MIM)
```

The table below sets the hand UGF and phase margin against the
schematic's benches. The bench figures come from `signoff run
signoff/fbdda.toml` on the schematic at commit 1161847, on 2026-12-24,
one run of each bench at each corner. The openloop bench's ugf_mhz is
the crossing of the open-loop gain, and the loop bench's pm_deg is the
margin of the unity buffer by Tian's method.

| corner       | hand UGF MHz | openloop ugf_mhz | hand phase margin deg | loop pm_deg |
| ------------ | ------------ | ---------------- | --------------------- | ----------- |
| tt           | 8.01         | 8.125            | 104.3                 | 83.24       |
| ss_cold_low  | 10.47        | 6.614            | 109.6                 | 74.93       |
| ss_hot_low   | 5.67         | 6.07             | 106.4                 | 89.99       |
| ff_cold_high | 10.35        | 10.76            | 102.0                 | 80.57       |
| ff_hot_high  | 6.38         | 8.622            | 97.5                  | 87.66       |
| sf_cold_low  | 9.33         | 6.665            | 100.8                 | 61.53       |
| fs_hot_high  | 6.73         | 16.84            | 111.8                 | 63.19       |

The hand UGF lies 7 % under the bench at ss_hot_low, where the upper Cc
bound is taken, so that bound leaves room on the schematic. It lies
within 4 % of the bench at tt and ff_cold_high and 26 % under it at
ff_hot_high. It reads 58 % over the bench at ss_cold_low and 40 % over
at sf_cold_low, the two corners with the largest gm1 (Rc - 1/gm2), 0.95
and 0.76. At fs_hot_high the bench crosses above the zero, at 16.8 MHz
against 6.73 MHz by hand. The hand margin reads 10 to 49 degrees high at
every corner, so the lower Cc bound, taken from the hand margin at
ff_cold_high, is optimistic.

Input noise at tt, in nV/rtHz:

| frequency Hz | thermal, eq. 4 | flicker, eq. 5 | total |
| ------------ | -------------- | -------------- | ----- |
| 1000         | 17.4           | 210.6          | 211.3 |
| 100000       | 17.4           | 30.4           | 35.1  |

The flicker density of eq. 5 is evaluated at 1 kHz, where the
characterisation fits kf, and carried to 100 kHz by the slope af of the
input devices (0.84 at tt), whose term is the larger.

```
Miller-limited differential slew at tt, a tail into each Cc: 7.3 V/us
CMFB loop at tt: unity gain at 2.10 MHz, 1 % settling in 349 ns
```

```
Linear range at tt (eq. 3): 50 mV
Offset at tt, 3 sigma of both pairs and the loads: 3.06 mV
```

The drawn area sums the bounding boxes of the library cells at the
options the layout will use. Cc will be drawn without a ring of dummy
units and placed over the output stages, so its entry counts the units'
plates and the p-tap guard ring only, without the routing, which adds a
few um on each side. The floating pfets, D2 and MLC need wells of their
own, which no library cell draws yet, so each is counted as a 1:1 mirror
of its size, and so are the floating nfets and D4. floating_p holds MFP,
D2 and MLC, and floating_n holds MFN and D4. MRC, four
10/1 nfet fingers, has no library cell and is not in the table. The
load entry holds M5 with MLR and M6 with MSN, and bias_n holds every
nfet copy of MB. Both
input pairs are one pair_quad block in one guard ring. The CMFB
pair is counted as an interdigitated pair. The sum leaves out the
routing between cells.

| cell       | options                                                                  | width um | height um | count | area  |
| ---------- | ------------------------------------------------------------------------ | -------- | --------- | ----- | ----- |
| input_pair | pair_quad -w 10 -l 1 -fingers 8 -ratio 8 -ring 1                         | 23.00    | 59.64     | 1     | 1372  |
| tail       | mirror_nfet -w 8 -l 2 -fingers 2 -ratio 12                               | 67.53    | 12.25     | 2     | 1655  |
| load       | mirror_pfet -w 9 -l 2 -fingers 4 -ratio 5                                | 63.01    | 13.40     | 2     | 1689  |
| load_cmfb  | mirror_pfet -device pfet_01v8_lvt -w 9 -l 1.2 -fingers 2 -ratio 4        | 21.35    | 13.40     | 2     | 572   |
| output_p   | mirror_pfet -device pfet_01v8_lvt -w 6 -l 1 -fingers 2 -ratio 10         | 34.43    | 10.40     | 1     | 358   |
| output_n   | mirror_nfet -w 2 -l 1 -fingers 2 -ratio 10                               | 34.38    | 6.25      | 1     | 215   |
| floating_p | mirror_pfet -device pfet_01v8_lvt -w 12 -l 1 -fingers 4 -ratio 1         | 16.37    | 16.41     | 4     | 1074  |
| floating_n | mirror_nfet -w 6 -l 1 -fingers 4 -ratio 1                                | 16.32    | 10.25     | 3     | 502   |
| bias_n     | mirror_nfet -w 8 -l 2 -fingers 2 -ratio 10                               | 58.38    | 12.25     | 1     | 715   |
| cmfb_pair  | pair_interdigitated -w 8 -l 2 -fingers 4 -ratio 2                        | 18.39    | 12.85     | 1     | 236   |
| cc         | mim_array units -w 28.5 -l 28.5 -fingers 2 -rows 2, plate and guard ring | 62.79    | 61.47     | 2     | 7719  |
| ccm        | mim_array units -w 10 -l 10 -fingers 1 -rows 1, plate and guard ring     | 13.93    | 12.47     | 2     | 347   |
| rc         | res_array -w 1.41 -l 4.6 -fingers 4                                      | 12.89    | 10.79     | 2     | 278   |
| rcm        | res_array -w 0.35 -l 20 -fingers 24 -ratio 12                            | 23.13    | 26.19     | 1     | 606   |
| total      | -                                                                        | -        | -         | -     | 17339 |

## Tests

`tests/sizing.test` holds each equation against a hand figure, a case
just past each bound, the least and greatest corner picked in both
orders, the operating point's own sums at tt, and missing or garbled
inputs. `tests/characterise.test` holds the extraction against a
square-law device, an exponential device and a known noise spectrum, and
the corner reading against the locked limits and garbled files.
`tests/characterise_point.test` biases the input device from
`process.tcl` and compares each figure at tt with BSIM's own operating
point, and the mismatch with 100 more pairs at another seed.
`tests/sizing_window.test` holds the window's edges, a VCM 1 mV either
side of 50 mV inside the tightest floor and ceiling, the worst corner
in both orders, and missing or garbled inputs, through `size.tcl` as
well. `tests/fbdda_window.test` holds the window against ngspice as
above.
`tests/fbdda_cells.magic.test` holds the drawn areas against signoff's
area and a hand figure for the Miller capacitor.

At commit 1161847, on 2026-12-24, `tests/fbdda_window.test` passed 18 of
its 20 cases and `tests/characterise_point.test` 8 of its 9. The cases
that fail are the two floors with BSIM's `vdsat` and point-vdsat, as
described above. The other test files were not run for this README.
