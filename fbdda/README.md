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
the equations, the stack windows and the device table. The input devices
(8 fingers of 10/1 um each) are the least-area size of the input-pair
W/L sweep in `study/wl_sweep/` that meets the phase margin, unity-gain
frequency, offset and common-mode window margins. A narrower pair raises
the common-mode floor at ss_cold_low too close to VCM.

## Ports

| port | direction | description |
|---|---|---|
| VPP, VPN | input | port p, pair M1, M2 |
| VNP, VNN | input | port n, pair M3, M4 |
| VOP, VON | output | differential output, 2 pF load on each |
| VCM | input | output common-mode reference, 1.09 V (`vcm` in `sizing/design.tcl`) |
| IBIAS | input | 2 uA bias current into the block |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Circuit notes

Each first-stage load is split in two. The fixed part (M5, M6, 20
fingers each) mirrors a reference diode (MLR) that carries a copy of
IBIAS, so it supplies all but 4 uA of the tail current. The CMFB part
(M7, M8, 8 fingers each) hangs on the diode of the sense side of the
CMFB pair (MCD1) and supplies those 4 uA and the floating pair's 4 uA,
trimming whatever the two mirrors leave. The CMFB pair compares the
sense node VS, the middle of the Rcm string, with VCM. MSN, which feeds
the NMOS string, is a copy of MLR on the same gate.

The fixed load's reference chain is cascoded so that each mirror copies
at the VDS of its copies. MRC, four input-sized fingers with their gate
on VCM, holds the drain of the sink MRL at VCM less an input VGS, the
level of the tail nodes. MLC, a copy of D2 with its gate on PB, holds
the drain of MLR at P1, which is VDD less the VSG of an M9 replica, the
level of X1 and X2. Without them MRL copied MB at the VDS of PL (0.73 V
at tt and 1.07 V at ff_hot_high, against 0.43 to 0.50 V at the tails),
so the fixed loads carried up to 1.5 uA more than the tails took, and
the CMFB pair had to cancel it with its own imbalance. These figures
come from operating-point runs of the cmfb bench's wiring at tt,
ss_cold_low and ff_hot_high on the netlists before and after the
cascodes, which are not committed.

The split keeps the CMFB loop stable. With the whole load of 28 fingers
on the CMFB diode, the gate pole of the loads sits near 1 MHz by the
sizing's formula, under a common-mode crossover of 3.3 MHz, and the loop
bench read a common-mode phase margin of 9 degrees at tt and 2 degrees
at ss_cold_low. The CMFB part has a range of about 8 uA each way.

`tail_ratio` in `sizing/design.tcl` sets both tails and the fixed load
parts. Doubling it doubles the current that the first stage draws, which
is what the fault `tail_ratio_double` checks. With the tails alone
doubled, the fixed loads could not supply them, the first stage would
stop working, and the supply current would rise by only a few uA. The
fixed loads hand a constant 4 fingers to the CMFB part, so the doubled
design is balanced too (44 fingers against tails of 48).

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

Dummy devices are left to the layout. The floating pfets, D2 and MLC
have their bodies on their sources. Every other pfet has its body on VDD and
every nfet on VSS.

## Layout

`layout.tcl` draws the whole block in Magic from the library's cells, at
the options of `sizing/design.tcl`, and routes it. `make layout` writes
`build/layout/fbdda.gds` and the area table `build/layout/area.md`, and
prints the drawn area against the budget of 12000 um2 and the area row
of 20000 um2. The GDS is never committed.

![FBDDA layout](layout.png)

The picture is drawn by KLayout from the built GDS with the kit's layer
colours (`make picture`, which runs `picture.py` under `$PYTHON_EXE`).

The block is five columns of cells, each with a metal1 bus line for
every net that its cells share, above a metal2 channel that carries the
nets between columns. The inputs enter on the left and the outputs leave
on the right, both on the channel.

| column | cells, bottom to top |
|---|---|
| 1 | input pair block, MRC cascode, CMFB pair |
| 2 | tails, nfet bias, output nfets M10 |
| 3 | fixed loads, CMFB loads, output pfets M9 |
| 4 | floating pfets A and B, PMOS string, MLC cascode, Rc A |
| 5 | floating nfets A and B, NMOS string, load reference and MSN, Rcm, Rc B |

Both input pairs are one `pair_quad` cell inside one p-tap ring, with
no MIM over it: four rows of four two-finger units of 10/1 um with a
dummy at each end, pair p in the outer rows (A B B A over B A A B) and
pair n in the two rows between them, so that every side of both pairs
has its centroid at the block's centre. A row holds one pair, because
the fingers of a row share their source diffusion. The tails are a
`pair_centroid` cell. The fixed loads are a `pair_interdigitated` cell
of four rows of ten fingers (A B A B A over B A B A B), because 20
fingers a side make no whole number of A B B A units in four rows, and
a trial layout with two rows of 20 was 202.65 um wide and 21348 um2.
The two sides' centroids lie a fifth of a row pitch apart, so a
gradient across the rows gives the loads a small systematic mismatch
that the common-centroid cell did not. Each other group of one
flavour, size and source is drawn by the library's row engine with the
two halves interleaved along the row, so every row holds A and B
devices side by side. Rc and Rcm are `res_array` cells.

Cc A, Cc B and the two CMFB capacitors are `mim_array -dummies 0 -ring 0`
laid over the columns. A guard ring round an array laid over routed
circuits would cut every wire that crosses it, so the arrays have none,
and their bottom plates (VOP and VON) shield the circuits beneath.
Beneath MIM the cells route in li, metal1 and metal2, and metal3 runs
only within the arrays and on the plates' drops to the channel.

The area table below is the one that `make layout` wrote at this
commit. Each box is the cell's Magic bounding box, and "under" names the
arrays that overlap it.

| cell | box um | area um2 | under |
|---|---|---|---|
| inputs | 22.75 x 59.39 | 1351 |  |
| cascode | 11.03 x 13.40 | 148 |  |
| cmfb | 18.27 x 12.60 | 230 |  |
| tails | 36.59 x 49.17 | 1799 | Cc A |
| bias | 33.25 x 27.19 | 904 | Cc A |
| output_n | 36.11 x 7.80 | 282 |  |
| loads | 32.19 x 53.71 | 1729 | Cc A, Cc B |
| load_cmfb | 37.49 x 15.21 | 570 | Cc A, Ccm A, Cc B |
| output_p | 36.29 x 12.20 | 443 | Ccm B, Ccm A |
| float_pa | 16.37 x 15.81 | 259 | Cc B |
| float_pb | 16.37 x 15.80 | 259 | Cc B |
| string_p | 15.75 x 15.80 | 249 | Cc B |
| cascode_p | 16.37 x 15.80 | 259 | Cc B |
| rc_a | 12.64 x 10.54 | 133 |  |
| float_na | 16.19 x 9.40 | 152 | Cc B |
| float_nb | 16.19 x 9.40 | 152 | Cc B |
| string_n | 15.57 x 9.40 | 146 | Cc B |
| load_reference | 22.41 x 13.40 | 300 | Cc B |
| rcm | 22.88 x 25.94 | 594 | Cc B |
| rc_b | 12.64 x 10.54 | 133 |  |
| Cc A, Cc B | 62.22 x 60.50 each | 3764 each | laid over the cells |
| Ccm A, Ccm B | 13.36 x 11.50 each | 154 each | laid over the cells |
| fbdda | 185.52 x 105.34 | 19544 | |

The block meets the area row with 2.3 % to spare and takes 163 % of the
plan's budget of 12000 um2. The CMFB pair moved to the first column,
where it fits under the input pair block's height. Rcm is drawn as 24
segments of 20 um side by side, because 16 segments of 28 um made the
last column the tallest and the block 20974 um2 in a trial layout. The
cells beside and beneath the arrays sum to 10092 um2, so the buses, the
metal2 channel, the supply rails and the gaps between columns take the
rest.

VDD and VSS run on bus lines 1.2 um wide and on two metal2 rails 2 um
wide under the channel, with six vias where each bus line meets its
rail. With every wire 0.32 um wide, an operating point on signoff's
extraction put the loads' sources 6.9 mV under VDD and the tails'
sources 5.1 mV over VSS at tt, and M9's standby current read 10 % apart
from a netlist with ideal supplies. With the wide supplies the worst
drops are 2.2 and 2.0 mV, most of them inside the tail and load cells'
source spines (one-off runs, not committed).

The layout departs from the plan in these points, each of which is an
open item in `signoff/pending` for the next layout issue:

- The halves are interleaved within each row rather than mirrored about
  a centre line. The input pairs, tails and fixed loads are
  common-centroid blocks that hold both halves, but the halves' wiring
  is unequal: after extraction at b6376a7 VOP carries 666 fF and VON
  627, ZA 354 and ZB 340, X1 299 and X2 290. A hand estimate from the
  boxes in the area table puts either mirrored plan at about the area
  row or over it: with a vertical centre line the pair block sits
  between the two Cc arrays (about 192 x 112 um, 21500 um2), and with
  a horizontal one the two arrays stack, each half's columns stand about
  63 um tall on either side of a channel of about 19 um on the centre
  line, and the columns take about 146 um (about 146 x 145 um, 21200
  um2). Neither was drawn.
- Rcm lies under Cc B. Rc lies clear of the arrays. Two placements
  that keep Rcm clear were drawn at b6376a7 and not committed: Rcm
  above Cc B in its column (a floor of 64 um, as Rc has) made the block
  181.54 x 120.34 um, 21847 um2, and Rcm in the first column with MRC
  in its place made it 180.99 x 117.20 um, 21211 um2, both over the
  20000 um2 row.
- MRC takes two fingers in place of one, so that a row can draw it.

## Benches

The benches in `benches/` are plain ngspice decks that signoff runs with
the kit's models at each corner. Each loads both outputs with 2 pF and
draws IBIAS from VDD through a 2 uA current source. Every bench reads VCM
and the pre-layout loads from `build/fbdda/levels.spice`, which
`benches/levels.tcl` writes from `sizing/design.tcl`. The loads are
0.25 pF more on each output (the bottom plate of Cc and the routing) and
0.1 pF on each first-stage node.

Every bench starts from nodesets at VCM on both outputs and at VDD less
0.5 V on X1 and X2, nets that the layout labels. After its operating
point each bench compares the output common mode with VCM, and where it
sits more than 50 mV away the bench prints the reason and exits with
status 1, so every row that reads it fails. `range` applies the check
over its whole sweep. `op` counts the values that it reads and withholds
`sat_margin_mv` when a device or net is missing. It takes every VDS from
net voltages.

An extracted netlist renumbers the devices and keeps only the net names,
so `op` and `slew` read no device of the amplifier. Each holds shadow
devices of its own, one finger of each group that it measures: a kit
device of the group's flavour, W and L whose drain, gate, source and
body sit on voltage-controlled copies of the group's nets. The copies
draw no current from the amplifier. VDSAT and the drain currents come
from the shadows, and an output device's current is its shadow's times
its 10 fingers. The copies need X1, X2, TP, TN, Y1, Y2, NB, PB, CT, CG,
CR, VS and PL labelled in the layout's top cell. Without one of them the
DC point fails, and so does the run. The shadows' sizes are typed into
the decks, and `tests/fbdda_op.test` holds their readings against the
devices by name on the built netlist. Under mismatch each shadow draws
its own offset, so `op` then reads a typical finger at the amplifier's
voltages, and `i9a_ua` no longer equals `i10a_ua`. No row samples `op`
or `slew`.

The Fig. 4(a) copies in `thd` and `fig4` take both inputs of pair n from
the outputs, so that wiring has a second DC solution with both outputs
at VSS and pair n off, and the operating point finds it at ff_hot_high
and fs_hot_high. A switch holds those outputs at VCM through 1 kohm for
the first microsecond of the transient, and the bench leaves out the
Fig. 4(a) record, with a line that says so, where that copy's common mode
sits more than 50 mV from VCM over the record. A cold-start transient of
the Fig. 4(a) buffer alone at ff_hot_high settles at VCM (a one-off run,
not committed). The Fig. 4(c) wirings have no such state, because each
pair keeps one input at the signal.

| bench | configuration | prints |
|---|---|---|
| `op` | Fig. 4(c) unity buffer at VCM | `idd_ua` (VDD current, IBIAS included), the current of each output device (its shadow's times its fingers), and `sat_margin_mv`, the least VDS less BSIM's VDSAT of the input pairs, the tails, both load parts, the output devices, the floating pairs and their sinks, the CMFB pair and its tail MCT |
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
| `startup` | Fig. 4(c) unity buffer, inputs at VCM, VDD, VCM and IBIAS ramped from zero in 10 us, all nodes from zero | `startup_error_mv`, the larger of the output common mode's distance from VCM and the differential output's distance from zero, 50 us after the ramp |

The differential loop gain is Tian's double injection, a voltage run and
a current run with the probes driven in antiphase. The CMFB loop closes
inside the block, where no probe can be placed in series, so `loop.sp`
drives the sense node through 1 F (node `xdut.vs`) with the feedback
wires closed. Without the nodesets on X1 and X2, Newton fails at
ff_cold_high, and ngspice's transient fallback can't charge that
capacitor, so the bench would read a dead amplifier. The wires' own common-mode loop is taken by Tian's method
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
The ceiling is half a sample step. With an eighth, as before, one run
of `thd` at tt on the extracted netlist took 238 s against 66 s, and
`signoff sim` of `thd` and `fig4` on the schematic at the seven corners
read the same THD within 0.01 dB and the same Fig. 4 figures within
0.1 dB with either ceiling (runs not committed).

The device currents of `slew` come from the shadow finger of each output
device, so the bench runs on an extracted netlist as well.

## Common-mode window

In every Fig. 4(c) wiring each pair's common mode follows one output, so
with 1 V differential at the output (the unity buffer in `slew` and
`fig4`) the pair at the low output sits at VCM less 0.25 V and the pair
at the high output at VCM plus 0.25 V. The trough sets a floor on VCM,
where each tail keeps 50 mV over its VDSAT, and the crest sets a
ceiling, where M9 and the input device keep theirs. `make sizing` prints
both edges at each corner and fails when VCM lies less than 50 mV inside
either. At VCM = 1.09 V the least room is 60 mV over the floor at
ss_cold_low (MT) and 73 mV under the ceiling at ss_hot_low (M9), as
`sizing/README.md` gives in full. `tests/fbdda_window.test` holds the
edges at sf_cold_low and ss_cold_low against a DC sweep of VCM in the
buffer with the trough and the crest applied.

At VDD/2 the window at 1.62 V was empty, the low pair's tail left
saturation, and the output common mode collapsed to VSS. The raised VCM,
lvt CMFB diodes and loads, and the wider M9, tails and input pairs hold
the buffer at 1 Vpp at every corner. `slew` now reaches its target of
plus and minus 0.5 V at every corner, and `slew.tcl` refuses an edge
whose output settles more than 2 % of the input step from the input.

## Output common mode under mismatch

The output common mode settles where the CMFB part of the loads supplies
what the fixed parts and the tails leave at X1 and X2. A current drawn
from both first-stage nodes, such as a mismatch between the tails and
the fixed loads, moves the output common mode by that current over the
CM loop's DC transconductance, which is the CMFB pair's gm times the
ratio of M7 to MCD over 2. `make sizing` prints both figures at seven
corners, and the `cm_shift` bench measures the shift by drawing 0.5 uA
from each node and then pushing 0.5 uA into each, in the unity buffer.

| corner | transconductance uS (hand) | shift mV per uA (hand) | shift mV per uA (`cm_shift`) |
|---|---|---|---|
| tt | 86.7 | 11.53 | 11.75 |
| ss_cold_low | 105.0 | 9.53 | 10.10 |
| ss_hot_low | 67.9 | 14.72 | 14.64 |
| ff_cold_high | 104.4 | 9.58 | 10.02 |
| ff_hot_high | 67.6 | 14.80 | 14.68 |
| sf_cold_low | 105.3 | 9.50 | 9.94 |
| fs_hot_high | 67.4 | 14.83 | 15.12 |

The bench figures come from `signoff sim signoff/fbdda.toml cm_shift
--schematic` with the schematic's levels. `tests/fbdda_hand.test` holds
the hand figure against the bench at tt, sf_cold_low and fs_hot_high
within a factor of 1.6. Before the repair below the bench read 24.98 mV
per uA at tt.

### Variance by device group

`make cm-variance` runs `variance.tcl` on the schematic netlist at tt.
It puts a voltage source in series with each device's gate and steps it
by one finger's threshold sigma either way, with the sigma taken from
the kit's mismatch figure (`sw_mm_vth0` over the square root of W L,
with the kit's geometry factor for nfet_01v8). A device of n fingers
varies as n independent fingers, so its share of the output common
mode's sigma is the step's effect over the square root of n. The kit's
combined models vary only the threshold under mismatch, so the steps
stand for the whole mismatch model. The groups add in root sum square.

Before the repair, on the schematic at 38d44b4 (this commit's
`variance.tcl` with MPR and MR, which the repair removed, added to the
last group):

| group | devices | output CM sigma (mV) | share of CM variance | differential output sigma (mV) |
|---|---|---|---|---|
| input pairs | M1, M2, M3, M4 | 0.01 | 0.0 % | 0.788 |
| tails and MB | MB, MTP, MTN | 1.57 | 1.5 % | 0.012 |
| fixed loads, MRL, MLR and cascodes | M5, M6, MRL, MLR, MRC, MLC | 12.03 | 90.4 % | 0.546 |
| CMFB loads M7, M8 | M7, M8 | 1.28 | 1.0 % | 0.380 |
| CMFB pair, tail and diodes | MC1, MC2, MCT, MCD1, MCD2 | 3.29 | 6.7 % | 0.000 |
| floating-pair sinks MS | MSA, MSB | 0.66 | 0.3 % | 0.205 |
| output stages and their strings | M9A to D4, MSP, MSN, MPR, MR | 0.05 | 0.0 % | 0.024 |
| total, root sum square | | 12.66 | 100 % | 1.051 |

MLR (9.04 mV) and MRL (7.73 mV) alone gave 90 % of the variance. They
are the only small devices between the two copies of IBIAS, one into
the tails and one into the fixed loads, and MB's own error reaches both
copies alike. The 30 mismatch samples of `signoff sim ... offset
--schematic` at the same commit read 11.9 mV sigma (-18.4 to +25.5 mV),
and 300 samples on the extracted netlist read 13.0 mV sigma with one
sample past the benches' 50 mV DC guard.

The repair, in `sizing/design.tcl`:

| change | reason |
|---|---|
| M5 and M6 from 24 to 20 fingers, M7 and M8 from 4 to 8 | the CMFB part carries 8 of the 28 uA at each node, which doubles the CM loop's transconductance and halves every current-type error |
| MCD, M7 and M8 from 9/2 to 9/1.2 um | the smaller gate load on CG keeps the CM phase margin over 60 degrees at the doubled crossover |
| MRL and MLR from 2 to 4 fingers, MRC from 2 to 4 | halves the reference chain's share of the variance, at 2 uA more |
| MR and MPR removed, MSN a copy of MLR on PL | gives back the 2 uA, so the supply current stays within the 105 uA bound |
| CMFB pair from 4/1 to 8/2 um | halves the pair's own offset |
| Rcm from 16 to 24 segments (500 kohm at tt) | wins back the DC gain that the larger CMFB share costs at sf_cold_low |

After the repair, at 2ec4f07:

| group | devices | output CM sigma (mV) | share of CM variance | differential output sigma (mV) |
|---|---|---|---|---|
| input pairs | M1, M2, M3, M4 | 0.01 | 0.0 % | 0.787 |
| tails and MB | MB, MTP, MTN | 0.74 | 2.1 % | 0.002 |
| fixed loads, MRL, MLR and cascodes | M5, M6, MRL, MLR, MRC, MLC | 3.42 | 44.6 % | 0.499 |
| CMFB loads M7, M8 | M7, M8 | 1.19 | 5.4 % | 0.751 |
| CMFB pair, tail and diodes | MC1, MC2, MCT, MCD1, MCD2 | 3.52 | 47.5 % | 0.000 |
| floating-pair sinks MS | MSA, MSB | 0.32 | 0.4 % | 0.208 |
| output stages and their strings | M9A to D4, MSP, MSN | 0.04 | 0.0 % | 0.032 |
| total, root sum square | | 5.12 | 100 % | 1.216 |

The largest terms are now MCD1 (3.31 mV), MLR (2.52 mV) and MRL
(2.17 mV). MCD1's threshold counts twice at VS, because a step at VS
moves each side of the CMFB pair by half of it. A larger MCD1 loads CG,
and the CM phase margin at sf_cold_low follows: in `signoff sim ...
loop --schematic` on variant netlists with Rcm at 16 segments (not
committed), MCD, M7 and M8 at 9/1.5 um read 62.7 degrees there and at
9/2 um 57.1, against 65.9 at 9/1.2 um in the committed design. `tests/fbdda_hand.test` holds the table's total
against the sigma of the 30 samples of `signoff sim ... offset
--schematic` within a factor of 1.6, and the differential total against
the offset's sigma.

### Mismatch runs

`signoff/fbdda.toml` holds the row `output_cm_error`: the offset bench
prints the output common mode's distance from VCM for each of its 30
mismatch samples, and a goal holds every sample within 20 mV on both the
schematic's run and the layout's.

| run | samples | output CM mean and sigma (mV) | least and greatest (mV) | offset, mean and 3 sigma (mV) |
|---|---|---|---|---|
| `signoff sim signoff/fbdda.toml offset --schematic --samples 300 --seed 2512` | 300 | 0.68, 4.82 | -13.59, 13.87 | -3.18 to 3.20 |
| `signoff run` on the schematic, as `make check` runs it | 30 | 1.47, 4.42 | -6.19, 11.86 | -4.13 to 3.89 |
| `signoff run` on the layout | 30 | 0.62, 5.82 | -13.79, 14.58 | -3.93 to 3.93 |

All three runs are of commit 2ec4f07. The sigma, the extremes and the
offset are as signoff printed them, and the mean is taken from each
run's `spec/values.csv`. The layout's 30 samples spread wider than the
schematic's, within the statistical spread of a 30-sample sigma (about
13 %) of the variance table's 5.12 mV. Every sample lies
within the 20 mV of `output_cm_error` and the offset within the 15 mV of
its row.

## Sign-off

`signoff/fbdda.toml` names the built layout and the xschem netlist, with
`parasitics = "rc"`. signoff checks the layout in DRC and LVS, extracts
it with resistance and capacitance, and runs every bench on the
extracted netlist. `make check` runs the configuration a second time on
the schematic alone:

```
signoff run signoff/fbdda.toml                      # fbdda-layout
signoff run signoff/fbdda.toml -D view=schematic -D layout= \
    -D extracted= -D levels=build/fbdda/levels.spice \
    -D judged=.schematic                            # fbdda-schematic
```

The benches of the layout's run simulate `build/layout/fbdda_rc.spice`,
which `make layout` writes from `signoff extract` with
`fbdda/supplies.tcl`. The script joins every piece of VDD and of VSS
into one node, dropping about 8200 of the 10900 resistors, and keeps
every other resistor and every capacitor. signoff checks that this
netlist matches the schematic and holds at least half of Magic's
capacitance. On the whole extraction the transient benches took over
20 minutes a corner
(`thd` at tt ran for more than 23 minutes without ending), while on the
lumped one `loop` takes about 10 s a corner. Lumping also drops the
resistance of the source spines inside the cells, so
`tests/fbdda_supplies.test` runs `openloop` and `op` at tt on both
netlists and holds six figures within 3 %. The whole extraction's
figures at the seven corners are given under Results.

The schematic's run judges each row as ROW/schematic, which gates CI,
and takes the pre-layout loads of `build/fbdda/levels.spice`. The
layout's run takes `build/fbdda/levels_layout.spice`, in which both
loads are 0, because the extracted netlist carries its own wiring. Every
run is solved with Sparse 1.3 (`options = "sparse"`). With KLU, which
ngspice 45 takes by default, Newton failed at nearly every time step on
the extracted netlist, whose conductances span more than 11 decades. In
one-off runs (not committed) of the `thd` deck's Fig. 4(c) copy alone,
with its inputs held at VCM and the supply nets' resistors merged, a
200 ns transient took 22876 iterations for 243 time points with KLU and
818 iterations for 410 points with Sparse 1.3.

The project adds three rows of its own: the least saturation margin
(at least 50 mV) and `startup_error_mv` (at most 50 mV) at every corner,
and `output_cm_error`, the output common mode's distance from VCM on
each of the offset bench's 30 mismatch samples (within 20 mV). The
locked pending list can't carry an own row on the schematic's run,
which has no layout, so each is printed as a stretch row and a goal
holds its worst figure. A
third goal binds the stretch row `thd` at -60 dB, because the CIM readout
runs at 1.62 V. Three more own rows are stretch rows with no limit:
`drive_ratio` from `slew`, and `cm_settle` and `cm_error` from `cmfb`.
With the nine stretch rows of the specification they are printed at
every corner, the CMRR and PSRR at tt over 30 mismatch samples.

Two faults are judged on the schematic, each a patch on `design.tcl`
that `make schematic fbdda` carries into the netlist:

| fault | patch | must fail | read |
|---|---|---|---|
| `tail_ratio_double` | `tail_ratio` 12 to 24 | supply_current/schematic | 129.7 to 151.0 uA, seven corners over 120 uA |
| `cc_quarter` | one Cc unit of four | phase_margin/schematic | 14.4 to 26.3 degrees |

The fault readings come from the schematic's run at 2ec4f07.

signoff judges no fault on a stretch row, so the planted stuck case of
`startup` (`tests/faults/startup_stuck.patch`, which ties the gates of
M10A and M10B to VSS) is applied to a copy by `tests/fbdda_startup.test`.
The intact copy reads 14 mV there and the stuck one 738 mV, with both
outputs near VDD.

To run one bench at one corner while you work on the circuit:

```
signoff sim signoff/fbdda.toml loop --schematic --corner sf_cold_low
```

## Results

### After extraction

The figures below come from `signoff run signoff/fbdda.toml` on the
layout at commit 2ec4f07, on 2026-12-25, which took 6 minutes on eight
cores. The area is 19567 um2 against 20000 um2, the offset is 3.93 mV,
the larger end of the mean and 3 sigma of 30 mismatch samples at tt,
against 15 mV, and over the same samples the output common mode sits
0.62 mV above VCM on average with a sigma of 5.82 mV (-13.79 to
14.58 mV), against the 20 mV of `output_cm_error`.

| corner | gain dB | UGF MHz | PM deg | CM PM deg | supply uA | M9 standby uA | saturation margin mV |
|---|---|---|---|---|---|---|---|
| tt | 65.4 | 8.96 | 74.9 | 70.4 | 91.8 | 11.6 | 378 |
| ss_cold_low | 62.8 | 6.79 | 72.9 | 69.0 | 84.1 | 8.5 | 212 |
| ss_hot_low | 64.2 | 6.68 | 83.2 | 75.3 | 92.5 | 11.5 | 315 |
| ff_cold_high | 66.3 | 12.20 | 69.0 | 68.2 | 92.1 | 12.2 | 362 |
| ff_hot_high | 64.3 | 10.75 | 69.8 | 70.3 | 101.0 | 15.5 | 157 |
| sf_cold_low | 61.6 | 6.63 | 61.1 | 61.1 | 84.7 | 8.5 | 207 |
| fs_hot_high | 63.6 | 15.22 | 48.7 | 79.2 | 103.5 | 17.0 | 102 |
| limit | 60 | 5 | 55 | | 120 | | 50 |

Every binding row but the phase margin is met after extraction. The
phase margin also fails after extraction at three conditions outside
the seven corners, which no bench of the project runs yet
(`okaweave:crossings`): ss at 1.62 V and -40 C with res and cap low,
ff at 1.98 V and 125 C with res and cap high, and fs at 1.8 V and
125 C with res and cap typical. At
fs_hot_high the phase margin reads 48.71 degrees against 55, where the
schematic with its pre-layout loads reads 58.26 at the same commit.
Before the common-mode repair the two read 51.25 and 62.8, so the
repair cost 2.5 degrees there after extraction and 4.5 on the
schematic. The loss after extraction was
traced at b6376a7 with `signoff sim signoff/fbdda.toml loop --corner
fs_hot_high` on copies of the extracted netlist with one kind of
parasitic taken off one pair of nets at a time (copies and runs not
committed):

| copy of the extracted netlist | PM deg | loop UGF MHz |
|---|---|---|
| as extracted | 51.25 | 14.05 |
| capacitors on X1 and X2 removed | 57.48 | 14.74 |
| capacitors on Y1 and Y2 removed | 51.98 | 16.19 |
| capacitors on VOP and VON removed | 51.44 | 15.25 |
| capacitors on ZA and ZB removed | 50.68 | 14.18 |
| every wiring resistor shorted | 55.23 | 13.50 |
| resistors of ZA and ZB shorted | 53.28 | 13.74 |
| resistors of X1 and X2 shorted | 51.55 | 14.03 |
| resistors of Y1 and Y2 shorted | 51.73 | 14.01 |
| resistors of VOP and VON shorted | 51.26 | 14.05 |
| resistors of VDD and VSS shorted | 51.25 | 14.05 |

The first-stage outputs X1 and X2 carry 299 and 290 fF of wiring
after extraction, against the 100 fF of the pre-layout load, and 66 fF
of it lies between X1 and X2, which a differential swing sees twice.
On the schematic the same bench reads 62.8, 58.4 and 56.3 degrees with
100, 300 and 430 fF on each of X1 and X2, so the capacitance on the
first-stage outputs costs about 6 degrees, and the wiring resistance
about 4, half of it in the Miller path through ZA and ZB (the MIM
plates and Rc's ends). The interleaved halves run X1 and X2 side by
side in the load, floating and output cells and on the buses. The row
stays in `signoff/pending` for the extraction issue.

On signoff's whole extraction at 3306cf6 (the layout with two pair
cells), `signoff sim signoff/fbdda.toml openloop loop op -D
extracted=build/extracted/fbdda.spice` read the unity-gain frequency 0.9
to 2.3 % lower, the phase margin 0.6 to 1.2 degrees higher and M9's
standby current 2.3 to 3.6 % higher than the lumped netlist at every
corner (52.5 degrees at fs_hot_high).

The stretch figures below come from the same run at 2ec4f07.

| corner | noise 1 kHz nV/rtHz | noise 100 kHz nV/rtHz | THD dB | fig4 4(a) dB | fig4 4(c) dB | slew V/us | drive ratio | CM settling ns | CM error mV | start-up mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 221 | 39.9 | -102.8 | -20.0 | -91.0 | 6.10 | 8.7 | 431 | -0.6 | 0.5 |
| ss_cold_low | 212 | 36.2 | -104.5 | -19.6 | -90.8 | 4.91 | 13.5 | 459 | 0.8 | 1.9 |
| ss_hot_low | 243 | 47.1 | -98.8 | -20.5 | -93.2 | 5.12 | 8.9 | 571 | -2.0 | 0.5 |
| ff_cold_high | 213 | 36.2 | -101.9 | -21.3 | -91.1 | 7.13 | 8.9 | 333 | 0.3 | 1.1 |
| ff_hot_high | 244 | 47.1 | -103.2 | -21.8 | -91.6 | 6.26 | 6.6 | 543 | -4.3 | 2.4 |
| sf_cold_low | 212 | 36.2 | -105.8 | -20.4 | -106.2 | 6.34 | 11.3 | 399 | 1.4 | 2.5 |
| fs_hot_high | 244 | 47.5 | -101.0 | -21.2 | -88.0 | 5.76 | 6.3 | 491 | -6.8 | 4.3 |

At tt over 30 mismatch samples the CMRR at 10 kHz reads 37.2 dB at
worst and the PSRR 84.0 dB at worst. At 3306cf6 the layout's run spent
2628 s in ngspice over two cores, of which `thd` took 801 s, `fig4`
745 s, `slew` 397 s and `cmfb` 242 s for their seven corners, and every
AC and DC bench under 130 s.

### On the schematic

The figures below come from `signoff run signoff/fbdda.toml` on the
schematic, as `make check` runs it, at commit 2ec4f07 on 2026-12-25. The
offset is 4.13 mV, the larger end of the mean and 3 sigma of 30
mismatch samples at tt, against 15 mV, and over the same samples the
output common mode sits 1.47 mV above VCM on average with a sigma of
4.42 mV (-6.19 to 11.86 mV).

| corner | gain dB | UGF MHz | PM deg | CM PM deg | supply uA | M9 standby uA | saturation margin mV |
|---|---|---|---|---|---|---|---|
| tt | 65.5 | 8.29 | 82.9 | 75.0 | 91.8 | 11.3 | 378 |
| ss_cold_low | 62.8 | 6.66 | 75.0 | 72.9 | 84.1 | 8.3 | 213 |
| ss_hot_low | 64.3 | 6.11 | 89.9 | 78.6 | 92.6 | 11.3 | 314 |
| ff_cold_high | 66.3 | 11.33 | 79.4 | 73.6 | 92.2 | 11.9 | 363 |
| ff_hot_high | 64.4 | 9.06 | 87.0 | 75.0 | 101.1 | 15.2 | 155 |
| sf_cold_low | 61.6 | 6.71 | 61.8 | 65.9 | 84.7 | 8.2 | 209 |
| fs_hot_high | 63.7 | 17.55 | 58.3 | 82.4 | 103.6 | 16.7 | 101 |
| limit | 60 | 5 | 55 | | 120 | | 50 |

The least saturation margin, at fs_hot_high, is that of M7 and M8, the
CMFB part of the loads. At fs_hot_high the gain above the Miller zero is
gm1 Rc gm9 over the load, so the crossover lies near 17 MHz rather than
near gm1 / Cc, and the phase margin there moves steeply with Rc (a grid
of Cc and Rc at sf_cold_low and fs_hot_high, not committed, read 52 to
104 degrees at fs_hot_high for Rc from 4.5 to 5.5 um segments).

#### Stretch figures on the schematic

These come from the same run. The THD row's limit is -60 dB, and the
start-up row's own limit is 50 mV. The other stretch rows have no limit.

| corner | noise 1 kHz nV/rtHz | noise 100 kHz nV/rtHz | THD dB | fig4 4(a) dB | fig4 4(c) dB | slew V/us | drive ratio | CM settling ns | CM error mV | start-up mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 221 | 39.8 | -104.2 | -20.2 | -91.3 | 5.91 | 9.2 | 393 | -0.6 | 0.4 |
| ss_cold_low | 212 | 36.1 | -107.1 | -19.9 | -91.1 | 5.60 | 11.8 | 385 | 0.7 | 1.8 |
| ss_hot_low | 243 | 47.0 | -99.6 | -20.6 | -93.4 | 4.88 | 9.4 | 317 | -2.1 | 0.6 |
| ff_cold_high | 212 | 36.1 | -102.9 | -21.6 | -91.3 | 7.04 | 8.9 | 311 | 0.2 | 1.0 |
| ff_hot_high | 244 | 47.0 | -104.8 | -22.1 | -91.8 | 7.33 | 7.2 | 397 | -4.4 | 2.5 |
| sf_cold_low | 212 | 36.1 | -109.7 | -20.6 | -110.6 | 6.15 | 11.3 | 363 | 1.3 | 2.3 |
| fs_hot_high | 244 | 47.4 | -102.2 | -21.4 | -88.2 | 6.68 | 6.9 | 271 | -6.9 | 4.4 |

The Fig. 4(c) buffer is 67 to 90 dB better than the Fig. 4(a) buffer at
every corner. At tt over 30 mismatch samples, the CMRR at 10 kHz reads
38.2 dB at worst (76.9 dB at best) and the PSRR 78.8 dB at worst
(106.2 dB at best). A unity buffer in the Fig. 4(c) wiring keeps its
output common mode at VCM, so an input common-mode signal drives each
pair differentially and only the pairs' mismatch turns it into
differential output. For that reason the CMRR gets no hand figure, and
neither does the PSRR.

The slew of 4.9 to 7.3 V/us agrees with one tail current into each Cc.
The CM settling of 271 to 397 ns follows the doubled CM loop
transconductance (693 ns at tt before the common-mode repair). The
start-up figure is the settled common-mode error, since every corner
comes up at its operating point.

## Changes from the hand sizing

The changes below were made on the schematic and carried back into
`design.tcl`, with `make characterise` and `make sizing` run again.

| change | reason |
|---|---|
| first-stage load split into a fixed part of 24 fingers and a CMFB part of 4, with a reference diode MLR and its sink MRL (2 uA more supply) | the whole-load CMFB read 9 degrees of common-mode margin at tt |
| VCM from VDD/2 to 1.09 V, CMFB diodes and loads to lvt, M9, tails and input pairs widened | the common-mode window at 1.62 V was empty |
| Cc units from 24 to 28.5 um (4.67 to 6.57 pF), Rc segments from 5.5 to 4.6 um | with the pre-layout loads the phase margin read 58.0 degrees at sf_cold_low and 44.8 at fs_hot_high |
| cascodes MRC and MLC in the fixed load's reference chain | the output common mode sat 15 to 34 mV off VCM |
| fixed parts of 20 fingers and CMFB parts of 8, CMFB diodes and loads at 9/1.2 um, MRL and MLR at 4 fingers, CMFB pair at 8/2 um, MR and MPR removed with MSN on PL, Rcm of 24 segments | the output common mode varied 11.9 mV sigma over 30 mismatch samples (Output common mode under mismatch) |

Cc and Rc were chosen from a grid on the schematic, run at sf_cold_low
and fs_hot_high and then at the seven corners (not committed). The two
corners pull Rc opposite ways, and with 24 um units no Rc gave 60
degrees at both. Splitting Cc between X and the gate of M10 read worse
at sf_cold_low (47.7 degrees) and was dropped. The hand sizing's
unity-gain frequency now counts the Miller zero and the output pole. With
30 um units it read 5.37 MHz at ss_hot_low, under the sizing's own
bound of 5.5 MHz, so 28.5 um units were taken, which read 5.67 MHz by
hand and 6.07 MHz on the bench. With 4.6 um segments the least phase
margin on the grid was 61.5 degrees (sf_cold_low).

## Hand figures against ngspice

`tests/fbdda_hand.test` runs `signoff sim` at tt on the schematic and
holds each hand figure within a factor of 1.6 either way. The ngspice
figures below come from the run named under Results, and the hand
figures from `make sizing` on the same commit.

| figure | hand | ngspice | bench |
|---|---|---|---|
| standby current of each output device (eq. 11) | 10.0 uA | 11.48 uA | `op` |
| DC gain (eq. 6) | 68.1 dB | 65.6 dB | `openloop` |
| unity-gain frequency, the Miller stage's crossing with its zero and the output pole | 8.01 MHz | 8.13 MHz | `openloop` |
| linear range (eq. 3) | 50 mV | 210 mV | `range` |
| phase margin, Tian against the open-loop phase | 83.2 degrees | 85.5 degrees | `loop`, `openloop` |
| input noise at 1 kHz (eqs. 4 and 5) | 211 nV/rtHz | 220 nV/rtHz | `noise` |
| input noise at 100 kHz (eq. 4, eq. 5 carried from 1 kHz by the input pair's af) | 35.1 nV/rtHz | 39.8 nV/rtHz | `noise` |
| CMFB loop's 1 % settling, from gm(MC1) over Cc | 718 ns | 693 ns | `cmfb` |
| CMFB loop's unity-gain frequency, gm(MC1) over Cc | 1.02 MHz | 0.95 MHz | `loop` |
| 1 % settling of a first-order loop at the loop bench's CM unity-gain frequency | 772 ns | 693 ns | `loop`, `cmfb` |
| slew, peak drive current over the output's load | 19.8 V/us | 5.96 V/us | `slew` |
| slew, one tail into each Cc | 7.3 V/us | 5.96 V/us | `slew` |
| slew at ff_hot_high, one tail into each Cc | 8.4 V/us | 7.40 V/us | `slew` |

The range bench's range_mv (210 mV) is from a `signoff sim` run at tt at
commit fff13b9, because no row reads that bench. It is a DC sweep, which
the later change of Cc and Rc doesn't touch. The slew from the peak drive current
misses the band. The peak is a short spike at the start of each step,
about 3 times the current that slews the output, and the Miller limit is
the figure that agrees. The linear range misses the band too. Eq. 3 is
a square law, and the input devices work in weak to moderate inversion,
where the pair steers its tail more gradually. Both cases stay in the
test as listed misses.
