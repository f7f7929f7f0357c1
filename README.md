# okaweave

okaweave is a small analog IP kit for SKY130 at 1.8 V. It holds a library of
Magic Tcl layout generators for matched devices, and it will hold a fully
balanced differential difference amplifier (FBDDA) built from that library
and a 16-row charge-domain compute-in-memory column pair read out by the
FBDDA. Today the library has its matched pairs, current mirrors, guard
rings, MIM capacitor arrays, resistor arrays and PNP arrays, each at three
sizes. The FBDDA is sized by hand in Tcl from characterised process
figures, drawn as an xschem schematic from that sizing, and signed off
on the schematic at the seven corners of its specification. Everything else that the project plans is listed in
`signoff/pending`.

## Tools

You need these on your path, with the SKY130 kit in `$PDK_ROOT/sky130A`
(`/opt/pdk` when `PDK_ROOT` is unset):

| tool | used for |
|---|---|
| Magic 8.3 | the generators, GDS output |
| netgen 1.5 | LVS, through signoff |
| KLayout 0.30 with the kit's DRC deck | DRC, through signoff |
| xschem 3.4 | the FBDDA schematic and its netlist |
| ngspice 45 | benches |
| tclsh 8.6 with tcllib 2.0 | tests and measurements |
| GNU make | the build |
| `signoff` | sign-off of every configuration |

`signoff` is the project's sign-off command and is required. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

Every package that the brief names is served on the build machine, so no
substitute is used.

## Set-up

On a fresh machine, from the project root:

```
make
make check
```

`make` builds every layout, netlist and generator dict into `build/`,
the FBDDA's netlist from its schematic, and the FBDDA's layout with its
extraction (`signoff extract`, then `fbdda/supplies.tcl`).
`make check` runs the FBDDA's hand sizing (`make sizing`), the tests in
`tests/` and then `signoff run` on every configuration in `signoff/`. CI runs `.ci/run`, which installs what it
needs, runs both, prints `signoff/pending` and fails when `signoff run`
fails.

### Run time

CI must finish within 60 minutes on a machine with two cores. `.ci/run`
prints the time of each of its steps, and `make check` prints the time
of the hand sizing, of the tests and of each `signoff run`. The figures
below come from `.ci/run` on a clean clone of main at commit 2ec4f07, run
under `taskset -c 0,1` with an empty environment and home on 2026-12-25.

| step | time (s) |
|---|---|
| packages (`apt-get`) | 2 |
| tools | 0 |
| `make` (45 cells, the FBDDA netlist, its layout and extraction, two at a time) | 22 |
| `make sizing` (15 FBDDA cells drawn, then the tables) | 1 |
| tests (1373 cases, five of them listed misses, two files at a time) | 397 |
| `signoff run signoff/prims.toml` (45 cells) | 58 |
| `signoff run signoff/fbdda.toml` on the layout (11 benches at 7 corners, 30 offset and 30 rejection samples, 2 faults) | 1301 |
| `signoff run signoff/fbdda.toml` on the schematic (`-D view=schematic ...`) | 215 |
| total | 1997 |

The layout's run is the longest step, because the extracted netlist
carries about 2900 resistors and 1600 capacitors. By the times of its
decks and logs, ngspice spent 795 s on `fig4`, 795 s on `thd`, 364 s
on `slew` and 227 s on `cmfb` over their seven corners (the two cores
run two decks at a time), and under 111 s on each other bench. `fig4`
and `thd` each simulate two amplifiers over 8 periods of 10 kHz. In
that run the longest test files were `planted.test` (262 s), which ran
`fbdda_hand.test` three times on copies of the project, and
`fbdda_hand.test` (99 s), which runs `signoff sim` on the schematic.
After that run `planted.test` runs only the cases that its patches
name, which took it from 243 to 41 s on a loaded eight-core machine.

## Library

Each generator is one Magic Tcl proc in `lib/`, loaded by
`lib/okaweave.tcl`. It draws into the edit cell and returns a dict with the
cell's ports, one entry for every drawn device (model, W, L, terminals and
role) and the summed gate area of the active devices. A companion proc in
the same file writes the SPICE subcircuit from that dict, so the layout and
its LVS reference come from one call. The kit's own device generators
(`sky130::*_draw`) draw the transistors.

The kit draws each device centred on the origin of its cell, and Magic
rounds each half of W and L up onto its 0.005 um grid. A length that is an
odd multiple of 0.005 um would therefore be drawn 0.005 um longer than the
dict says, and LVS would not notice above 0.5 um, because netgen accepts
sizes within 1 %. Every generator that draws through the kit accepts W and
L only in multiples of 0.01 um, and stops on any other length with an
error that names the two nearest lengths it accepts (`-w 0.445` gives
0.44 or 0.45 um).

To draw a cell yourself, start Magic with the kit's magicrc and run:

```
source lib/okaweave.tcl
load my_pair
set layout [okaweave::pair_centroid -w 5 -l 1 -fingers 4 -ratio 4]
puts [okaweave::pair_centroid_spice $layout]
```

### Pair generators

Both pairs are nfet_01v8 unless `-device` names a pfet. Each row is one kit device whose fingers come in
units of two around a shared drain, with the sources shared between units
and one dummy finger at each end of the row. `pair_interdigitated` runs the
units A B A B along the rows. `pair_centroid` runs them A B B A over
B A A B, so every two rows share one centroid. Source and drain tracks run
in metal2 under each row and gate tracks above it, and every net rises on a
metal1 spine at the right of the cell. A substrate tap runs under every row
and above the last, and the taps are joined on the left.

| option | meaning | default |
|---|---|---|
| `-w` | finger width in um, a multiple of 0.01 um, from 0.42 to 25 um | 2 |
| `-l` | gate length in um, a multiple of 0.01 um, 0.26 um or more | 0.5 |
| `-fingers` | active fingers in each row, even (a multiple of 4 for the centroid), up to 40 | 4 |
| `-ratio` | fingers on each side, even, filling 1 to 4 whole rows (an even row count for the centroid) | 2 (interdigitated), 4 (centroid) |
| `-ring` | contact rows of a p-tap guard ring around the whole pair, 0 for none, up to 4 | 0 |
| `-device` | nfet_01v8, pfet_01v8 or pfet_01v8_lvt | nfet_01v8 |
| `-kit` | process kit | sky130A |

A pfet pair sits in an n-well of its own. Its well taps run under the
rows as the substrate taps do, and the bottom tap runs on to the S spine,
so every device, dummies included, has its body on its source and the
cell has no B port (the ports are D1 D2 G1 G2 S). Use it for a device
whose well must follow its source, such as the FBDDA's floating pfets,
and for any pfet whose source is VDD. A pfet pair takes no `-ring`.

With `-ring`, the ring of the ring generators below is drawn 0.7 um
clear of the pair's outline and joined to every tap row on the left, so
it becomes part of B.

The kit allows L down to 0.15 um, but below 0.26 um its generator
alternates the gate contacts between the top and bottom of the row, where
the gate tracks can't reach them. Above W = 25 um the middle of a row
would lie more than 15 um from its taps, against the latch-up rule. Rows
of up to 40 active fingers and up to four rows are accepted, because the
edge cells below hold those sizes to sign-off. A bad option stops the
generator with an error before anything is drawn.

| port | description |
|---|---|
| D1, D2 | drains of sides 1 and 2 |
| G1, G2 | gates of sides 1 and 2 |
| S | shared source, also the dummies' drain, gate and source |
| B | substrate tap |

### Pair block

`pair_quad` draws two nfet_01v8 pairs about one centre inside one p-tap
guard ring, for the FBDDA's two input pairs. Each pair is laid as
`pair_centroid` lays it, A B B A over B A A B for the first pair and
C D D C over D C C D for the second, and the second pair's rows sit
between the first pair's, so that all four sides have their centroid at
the block's centre. A row holds one pair, because the fingers of a row
share their source diffusion, and each dummy takes its own row's
source. It takes `-w`, `-l`, `-fingers`, `-ratio`, `-ring` and `-kit`
as the pairs do, with a ring of 1 to 4 contact rows (default 1), and
both pairs together fill at most four rows, so each pair has two.

| port | description |
|---|---|
| D1, D2, G1, G2 | drains and gates of the first pair's sides |
| D3, D4, G3, G4 | drains and gates of the second pair's sides |
| S1, S2 | the two pairs' sources |
| B | substrate tap and guard ring |

### Mirror generators

`mirror_nfet` and `mirror_pfet` draw a 1:N current mirror in one row, with
the same units of two fingers, tracks, spines and taps as the pairs. The
reference is diode-connected inside the cell. Its units are spread through
the row so that the pattern reads the same from both ends (B A B at 1:2,
B B B B A B B B B at 1:8), which puts the reference and the output on one
centroid. The pfet mirror sits in its own n-well with an n-tap under and
above the row, and the n-well is its B port.

| option | meaning | default |
|---|---|---|
| `-w` | finger width in um, as for the pairs | 2 |
| `-l` | gate length in um, a multiple of 0.01 um, 0.26 um or more, and at least the kit minimum of the device (0.35 um for pfet_01v8_lvt) | 1 |
| `-fingers` | fingers of the reference, even, with the output's at most 40 in all | 2 |
| `-ratio` | N, the output's fingers over the reference's | 2 |
| `-device` | `nfet_01v8` or `nfet_01v8_lvt`; `pfet_01v8` or `pfet_01v8_lvt` | `nfet_01v8`, `pfet_01v8` |
| `-kit` | process kit | sky130A |

An odd number of reference units at an odd ratio has no pattern with a
shared centroid, so `-fingers 2 -ratio 1` stops with an error. Use
`-fingers 4` for a 1:1 mirror.

| port | description |
|---|---|
| REF | reference drain and the shared gate |
| OUT | output drain |
| S | shared source, also the dummies' drain, gate and source |
| B | substrate tap (nfet) or n-well tap (pfet) |

### Ring generators

`ring_ptap` draws a p+ tap ring on the substrate and `ring_nwell` an n-well
band carrying an n+ tap, each contacted up to metal1 all round, around a
hole of `-w` by `-l` um whose lower left corner is the cell's origin. The
hole is the inner edge of the tap in `ring_ptap` and of the n-well in
`ring_nwell`. Each side is one straight strip of every layer, and the
strips overlap in the corner squares. The contact rows stop 0.1 um short
of the corner squares, so no contact area turns a corner.

| option | meaning | default |
|---|---|---|
| `-w`, `-l` | hole width and height in um, on the grid, at least 0.63 um (`ring_ptap`) or 1.27 um (`ring_nwell`) | 10 |
| `-fingers` | contact rows across the ring, 1 to 4 | 1 |
| `-ratio` | only 1, as a ring has no ratio | 1 |
| `-kit` | process kit | sky130A |

Magic's GDS grows the p+ implant 0.125 um past the tap, so the p-tap
ring's hole holds the kit's 0.38 um implant spacing only from 0.63 um up.
Magic's own rules see the tap alone and pass a 0.625 um hole, which the
kit's KLayout deck refuses. The n-well ring's hole is the n-well spacing.
The tap is 0.41 um wide with one row and 0.36 um wider for each further
row, and the n-well band holds it 0.18 um in from each edge and is at
least 0.84 um wide.

The only port is B, the ring's net, labelled on the metal1 of the bottom
side. A ring has no devices, so its netlist is an empty subcircuit on B.

The helper `okaweave::draw::ring` draws the same ring around any box of
the edit cell and returns its outer box and the centre line and width of
its metal1, for a generator that places a ring around its own drawing.

### MIM array generator

`mim_array` draws a grid of sky130_fd_pr__cap_mim_m3_1 units inside a ring
of dummy units of the same size, all drawn by the kit's generator, and
puts a p-tap guard ring around the whole array unless you give
`-ring 0`. The bottom plate is metal3 and the top plate is the capm
layer, reached from metal4. The units of a row abut, so their bottom
plates form one metal3 band, and the bands are joined across the
channels between the rows. With `-ratio 0` every active
unit belongs to one capacitor. With `-ratio N`, N units form capacitor B
and the rest capacitor A, and both share the bottom plate, as a Miller
capacitor and a CMFB capacitor on one output node do.

Each top plate rises on metal4 into the channel above its row (A) or
below it (B), and the tracks run to a metal4 spine at the left (A) or
right (B) of the array, so no route crosses another top plate. Between
two active rows a metal4 line on BOT runs between A's track and B's to
screen one from the other. The dummies have both plates on BOT. With
`-dummies 0` the ring of dummy units is left out and the guard ring closes
round the active units, their tracks and spines, which keep their places
and ports. Use it for capacitors that need no matching between units
beyond a few percent, such as the FBDDA's Miller and CMFB capacitors. The
bottom plate lies nearest the substrate and carries nearly all of the
array's substrate capacitance, so connect it to the node that can drive
it, such as the amplifier output for a Miller capacitor.

With `-ring 0` the p-tap guard ring and its port B are left out, and
nothing of the array is drawn below metal3. Use it for an array that you
lay over circuits with their own substrate taps, where a ring under the
array would cut every wire leaving those circuits on li, metal1 or metal2.

| option | meaning | default |
|---|---|---|
| `-w`, `-l` | unit width and length in um, on the 0.01 um grid, from 2 to 30 um | 5 |
| `-fingers` | active units in each row | 2 |
| `-rows` | active rows | 2 |
| `-ratio` | units of B, from 0 for one capacitor up to one less than the active units | 0 |
| `-dummies` | 1 for a ring of dummy units all round, 0 for none | 1 |
| `-ring` | 1 for a p-tap guard ring round the whole array, 0 for none | 1 |
| `-kit` | process kit | sky130A |

A bad option stops the generator with an error before anything is drawn.

B's units are taken in pairs that mirror each other through the centre of
the active grid, spread evenly over it in rows from the bottom left. A and
B then have their centroid exactly at the centre whenever N is even or
the grid has a centre unit (odd `-rows` and odd `-fingers`), and the
centre unit goes to B when N is odd. Otherwise one unit of B has no
partner and is placed next to the centre, which moves B's centroid off
the centre by at most half a pitch in each direction divided by N. At `-rows 4 -fingers 4 -ratio 4` the
rows read A A B A, A A B A, A B A A, A B A A from the bottom.

| port | description |
|---|---|
| TOP | top plates, with `-ratio 0` |
| TOPA, TOPB | top plates of A and B, with `-ratio N` |
| BOT | shared bottom plate, also both plates of every dummy |
| B | substrate guard ring, with `-ring 1` only |

The hand value of n units is n (carea w l + 2 cperi (w + l)), with the
kit's carea of 2 fF/um2 and cperi of 0.19 fF/um. The combined SPICE
model (`continuous/models_capacitors.spice`) adds 0.15 um to the width
and to the length and has no perimeter term, so it reads 1.2 % (6 um
units) to 1.4 % (5 um units) below the hand value.

### Resistor array generator

`res_array` draws a row of res_high_po (p+ poly) segments joined end to
end in metal1, so that the current runs up one segment and down the
next. Each segment is one call of the kit's generator without a guard
ring of its own, and the segments keep the kit's 0.48 um spacing. A dummy
segment of the same size is placed at each end of the row, with both of
its ends tied to the guard ring. The p-tap ring of the ring generators is
drawn 0.48 um clear of the segments and labelled B, so B is the substrate
under the array and the body of every segment. P, N and TAP each rise to
metal2 at the end of their segment and run out over the ring to the edge
of the cell, where they are labelled.

| option | meaning | default |
|---|---|---|
| `-w` | segment width in um, one of the kit's widths 0.35, 0.69, 1.41, 2.85 and 5.73 | 1.41 |
| `-l` | segment length in um, a multiple of 0.01 um, 0.51 um or more | 5 |
| `-fingers` | active segments in series | 4 |
| `-ratio` | segments from P to TAP, below `-fingers`, or 0 for no tap | 0 |
| `-kit` | process kit | sky130A |

The kit draws the body 0.16 um shorter than L. At the kit's minimum L of
0.5 um the body is 0.34 um long, which Magic's rules refuse (P+ poly.1a, 0.35 um),
so L starts at 0.51 um. Each segment reaches 2.08 um past L at both ends
for its contact heads.

| port | description |
|---|---|
| P | free end of the first segment |
| N | free end of the last segment |
| TAP | junction of segment `-ratio` and the next, counted from P (only with `-ratio` above 0) |
| B | guard ring, which is also the substrate, the segments' body and both ends of each dummy |

The netlist gives each segment its model and L alone, because the kit's
fixed-width models take no W. In the utilisation bench a segment counts
with the W by L of its body, and a resistor with both ends on one net is
left out as a dummy.

ngspice simulates each fixed-width model as the kit's scalable
res_high_po in the combined models, with 325 ohm per square on the body
and a contact head for each segment. At W = 0.35 um the per-width model
files in `libs.ref` read 9% higher than that and Magic's defaults 7%
lower, so `tests/res_value.test` takes its hand value from the combined
models.

The three sizes are meant for the FBDDA. The small array is its Miller
zero resistor. The large array holds both CMFB resistors, with the two
outputs on P and N and the sense node on TAP. The medium array divides
at a quarter. The values below come from `tclsh tests/res_value.test` on
2026-12-24, at tt and 27 C.

| cell | P to N (kohm) | P to TAP (kohm) |
|---|---|---|
| res_array_small | 5.72 | |
| res_array_medium | 41.88 | 10.47 |
| res_array_large | 333.79 | 166.90 |

### PNP array generators

`pnp_array` draws a 1:N array of the kit's vertical pnp_05v5, whose
emitter is p+ in an n-well base and whose collector is the p-substrate.
The kit offers this device only as two fixed cells, with a square emitter
of 0.68 um or 3.40 um, and `sky130::*_draw` places that cell unchanged.
Each cell holds its own n-well, base ring and collector ring, so every
device keeps its own well and no two devices share a base region. The
devices are stepped at the kit's own pitch (3.72 um and 6.44 um), where
neighbouring collector rings abut and the n-wells are 1.27 um apart.

The unit is placed in the middle of a 3 x 3 block and the outer group of
N devices around it. Positions that the outer group does not use hold
dummies, and `-dummies 1` adds a ring of dummies all round, 5 x 5 in all.
A dummy's emitter is tied to its base. The outer group shares the unit's
centroid at every ratio except 1:1 and 1:7, where no choice of positions
can. There its centroid lies one pitch (1:1) or a seventh of a pitch
(1:7) to the side of the unit, along the middle row.

A metal1 strap runs along the bottom side of each row's base rings and
contacts every ring, and the straps meet on a metal2 bar on the left. The
collector is strapped on metal1 over the abutting collector rings at the
bottom, at each seam between rows and at the top, and these straps meet
on metal2 on the right. The outer group's emitters are joined by a metal2
ring through their centres, which leaves on metal3 to the left. The
unit's emitter rises to metal3 and leaves to the right.

| option | meaning | default |
|---|---|---|
| `-w`, `-l` | emitter side in um, 0.68 or 3.40, the same for both | 0.68 |
| `-fingers` | only 1, because each device is one fixed kit cell | 1 |
| `-ratio` | N, the devices of the outer group, 1 to 8 | 8 |
| `-dummies` | 1 for a ring of dummy devices all round, else 0 | 0 |
| `-kit` | process kit | sky130A |

| port | description |
|---|---|
| EU | emitter of the unit |
| EN | emitters of the outer group |
| B | base, the n-well of every device, also the dummies' emitters |
| C | collector, the substrate, through the kit cells' own p+ rings |

In a bandgap, B and C normally both go to ground. Note that C is the
substrate, so it is joined to every other substrate tap of the chip.

The device area in the dict, and in the utilisation figure, is the
emitter area of the active devices. Magic copies the kit cell
(`sky130_fd_pr__rf_pnp_05v5_W0p68L0p68` or `_W3p40L3p40`) from the kit's
GDS library into the cell's GDS, where it stands as a subcell.

### Cells

The sizes are set in `prims/sizes.tcl`. The small common-centroid pair has
four fingers a side, because each of its two rows needs a unit of two
fingers for each side, and the small mirrors have four reference fingers,
because a lone reference unit at 1:1 can't share the output's centroid.
`pair_centroid_medium_ring` is the medium centroid pair inside a one-row
guard ring. It has no row of its own
in the limits and is signed off for DRC, LVS and extraction with the rest.
The edge cells (`_least`, `_widest` and `_most`) draw each pair at its
least W and L, at its greatest W and at the longest row and the most rows
that it accepts, and each mirror at the longest row, so that sign-off
covers the ends of the option range. They have no rows in the limits
either.
`pair_quad_small`, `pair_quad_input` and `pair_quad_most` are the pair
block at its least size, at the FBDDA's input pairs (8 + 8 fingers of
10/1 a pair) and at the longest rows; each pair's offset row and each
block's utilisation row stand in `signoff/prims.toml`.
`pair_interdigitated_pfet` and `pair_centroid_pfet` are the FBDDA's
floating pfet (4 + 4 fingers of pfet_01v8_lvt 12/1) and first-stage load
(24 + 24 of pfet_01v8 9/2). Their offset rows, which bind like the
locked pairs' rows, and their utilisation rows stand in
`signoff/prims.toml`.
`mim_array_cc` and `mim_array_ccm` are the FBDDA's Miller and CMFB
capacitors, drawn with `-dummies 0`. They have no rows in the limits, so
their utilisation rows stand in `signoff/prims.toml`, printed but not
bound.
`mim_array_cc_bare` and `mim_array_ccm_bare` are the same two capacitors
drawn with `-ring 0`, for the FBDDA block, which lays them over its own
circuits. Their utilisation rows stand in `signoff/prims.toml` in the same
way.
The MIM arrays span the range of a Miller capacitor, from 215 fF in the
small array to 2.76 pF in the large one, and the medium and large arrays
split it 3:1 and 2:1 between A and B.

| cell | devices, W/L (um) | drawn area (um2) | utilisation (%) | after extraction |
|---|---|---|---|---|
| pair_interdigitated_small | 2 + 2 fingers of 2/0.5 | 64.36 | 6.21 | 41.09 uV |
| pair_interdigitated_medium | 4 + 4 of 5/1 | 172.92 | 23.13 | 15.68 uV |
| pair_interdigitated_large | 8 + 8 of 10/1 | 509.80 | 31.39 | 9.31 uV |
| pair_centroid_small | 4 + 4 of 2/0.5 | 122.51 | 6.53 | -0.02 uV |
| pair_centroid_medium | 4 + 4 of 5/1 | 236.00 | 16.95 | -0.02 uV |
| pair_centroid_large | 8 + 8 of 10/1 | 509.80 | 31.39 | -0.01 uV |
| pair_centroid_medium_ring | 4 + 4 of 5/1, one-row ring | 313.37 | 12.76 | |
| pair_interdigitated_least | 2 + 2 of 0.42/0.26 | 51.28 | 0.85 | |
| pair_interdigitated_widest | 2 + 2 of 25/0.26 | 388.27 | 6.70 | |
| pair_interdigitated_most | 80 + 80 of 1/0.5, four rows of 40 | 810.43 | 9.87 | |
| pair_centroid_least | 4 + 4 of 0.42/0.26 | 78.60 | 1.11 | |
| pair_centroid_widest | 4 + 4 of 25/0.26 | 469.66 | 11.07 | |
| pair_centroid_most | 80 + 80 of 1/0.5, four rows of 40 | 810.43 | 9.87 | |
| pair_interdigitated_pfet | 4 + 4 of pfet_01v8_lvt 12/1, well on S | 299.46 | 32.06 | -22.98 uV |
| pair_centroid_pfet | 24 + 24 of pfet_01v8 9/2, two rows, well on S | 1750.20 | 49.37 | 0.00 uV |
| pair_quad_small | two pairs of 4 + 4 of 2/0.5, one-row ring | 410.18 | 3.90 | -0.02 and -0.02 uV |
| pair_quad_input | two pairs of 8 + 8 of 10/1, one-row ring | 1371.72 | 23.33 | -0.01 and -0.01 uV |
| pair_quad_most | two pairs of 40 + 40 of 1/0.5, four rows of 40, one-row ring | 1023.14 | 7.82 | |
| mirror_nfet_small | 1:1, 4 + 4 of 2/1 | 101.97 | 15.69 | 0.14 % |
| mirror_nfet_medium | 1:2, 2 + 4 of 4/1 | 113.31 | 21.18 | 0.18 % |
| mirror_nfet_large | 1:8, 2 + 16 of 4/1 | 241.02 | 29.87 | 0.12 % |
| mirror_pfet_small | 1:1, 4 + 4 of 2/1 | 104.85 | 15.26 | 0.22 % |
| mirror_pfet_medium | 1:2, 2 + 4 of 4/1 | 115.90 | 20.71 | 0.27 % |
| mirror_pfet_large | 1:8, 2 + 16 of 2.5/1, pfet_01v8_lvt | 202.11 | 22.27 | 0.10 % |
| mirror_nfet_most | 1:9, 4 + 36 of 1/0.5 | 192.12 | 10.41 | |
| mirror_pfet_most | 1:9, 4 + 36 of 1/0.5 | 198.09 | 10.10 | |
| ring_ptap_small | 10 x 10 hole, one row | 122.54 | 0 | |
| ring_ptap_medium | 30 x 20 hole, one row | 654.64 | 0 | |
| ring_ptap_large | 60 x 40 hole, two rows | 2582.20 | 0 | |
| ring_nwell_small | 10 x 10 hole, one row | 136.42 | 0 | |
| ring_nwell_medium | 30 x 20 hole, one row | 686.82 | 0 | |
| ring_nwell_large | 60 x 40 hole, two rows | 2631.11 | 0 | |
| mim_array_small | 2 x 2 units of 5 x 5, one capacitor | 882.85 | 11.33 | |
| mim_array_medium | 4 x 4 units of 5 x 5, 12 in A and 4 in B | 2333.23 | 17.14 | |
| mim_array_large | 6 x 6 units of 6 x 6, 24 in A and 12 in B | 5141.78 | 25.21 | |
| mim_array_cc | 2 x 2 units of 28.5 x 28.5, one capacitor, no dummies | 4022.63 | 80.77 | |
| mim_array_ccm | 1 unit of 10 x 10, no dummies | 209.39 | 47.76 | |
| mim_array_cc_bare | 2 x 2 units of 28.5 x 28.5, one capacitor, no dummies, no guard ring | 3764.31 | 86.31 | |
| mim_array_ccm_bare | 1 unit of 10 x 10, no dummies, no guard ring | 153.64 | 65.09 | |
| res_array_small | 4 segments of 1.41/5 in series | 144.24 | 19.55 | |
| res_array_medium | 8 segments of 0.69/10, TAP after 2 | 214.52 | 25.73 | |
| res_array_large | 16 segments of 0.35/20, TAP after 8 | 431.87 | 25.93 | |
| pnp_array_small | 1:8, 9 of 0.68 x 0.68 | 171.64 | 2.42 | |
| pnp_array_medium | 1:8, 9 of 3.40 x 3.40 | 454.06 | 22.91 | |
| pnp_array_large | 1:8, 9 of 3.40 x 3.40 in a ring of 16 dummies | 1170.83 | 8.89 | |

Drawn area is the bounding box of the cell's GDS, including the implant
around the taps. Utilisation is the summed area of the active devices
over the drawn area. A device's area is its gate area, the capm area of
a MIM unit, the body of a resistor segment or the emitter of a PNP, so a
ring, which has no device, reads 0. The last
column is the `match` bench's figure, the largest magnitude over tt,
ss_hot_low and ff_cold_high. For a pair it is the systematic offset, the
gate difference of the two sides at 10 uA each with both drains held at
VDD/2. For a mirror it is the systematic ratio error, with 10 uA into REF
and OUT held at the voltage of REF. All figures come from
`signoff run signoff/prims.toml` on 2026-12-24, which printed them as the
`area_um2`, `utilisation` and `match` figures. The small cells are mostly
routing, because the spines and the taps take more area than the gates.
The rows of mim_array_cc and mim_array_ccm in this table and the next
come from two runs on 2026-12-24 of copies of that configuration, one
with drc, lvs and pex on the MIM arrays alone and one with the spec group.
The rows of mim_array_cc_bare and mim_array_ccm_bare come from a whole
run of `signoff run signoff/prims.toml` on 2026-12-24.
The rows of the pair blocks come from a whole run of `signoff run
signoff/prims.toml` on the tree of b6376a7 on 2026-12-25; their last
column gives the first pair's offset and then the second's.

Extraction adds wiring capacitance to every MIM array. The table sums
the wiring capacitors in the netlists that the same run extracted
(`build/signoff/prims/netlists`), and gives the share of each capacitor's
value in the kit's SPICE model.

| cell | top plates to BOT | BOT to B | top plates to B | TOPA to TOPB |
|---|---|---|---|---|
| mim_array_small | 18.01 fF (8.5 % of TOP) | 20.45 fF | 1.20 fF | |
| mim_array_medium | 59.32 fF (9.3 % of A), 29.37 fF (13.8 % of B) | 44.55 fF | 6.80 fF | 3.10 fF |
| mim_array_large | 154.21 fF (8.5 % of A), 97.75 fF (10.8 % of B) | 90.36 fF | 14.19 fF | 11.30 fF |
| mim_array_cc | 295.85 fF (4.5 % of TOP) | 62.38 fF | 9.00 fF | |
| mim_array_ccm | 9.70 fF (4.7 % of TOP) | 4.81 fF | 1.40 fF | |

Of the top plates' share, 2.61 fF a unit is what Magic extracts between
the plates of a lone kit unit, from the metal4 over the metal3 under the
capm. The rest comes from the routing around the units. Every row with a
unit of B has a track of B, so B has more track for each unit than A,
and the ratio of A to B is about 4 % lower after extraction than drawn in
the medium array and 2 % lower in the large one.

signoff's LVS stops on every ring with "the schematic holds no device"
before netgen runs, so no ring is matched by signoff. That item stands in
`signoff/pending` as a `tool:` row, and `tests/ring_extract.magic.test`
stands in for it: Magic's extraction of each built ring must give the port
B alone and no device, and the paint connected to the B label must span
the whole ring.

## FBDDA hand sizing

The FBDDA is sized by hand in `fbdda/sizing/`, from the equations of "A
CMOS Fully Balanced Differential Difference Amplifier and Its
Applications", Sections II and III, with process figures that ngspice
measures on the kit's models at the seven corners of the specification.
`make sizing` prints every device and passive, the voltage window of
every stack, the supply current, DC gain, unity-gain frequency, noise,
offset and drawn area, and fails when a figure breaks its bound.
`make characterise` renews the process figures in
`fbdda/sizing/process.tcl`, which is committed. The design, the bounds
and the recorded tables are described in `fbdda/sizing/README.md`.

The drawn area counts each library cell at the options that the layout
uses. Each MIM array counts its plates and its guard ring, while the
layout lays the arrays over the circuits without a ring, so the sizing's
figure for them is about 3 % high for Cc and 13 % for the CMFB
capacitors.

## FBDDA schematic and layout

`fbdda/fbdda.sch` is typed out from the sizing by `fbdda/schematic.tcl`
(`make schematic`), and `make fbdda` netlists it with xschem.
`fbdda/layout.tcl` draws the layout from the library's cells at the
sizing's options (`make layout`), and prints its area against the
plan's budget and the area row. `signoff/fbdda.toml` signs off the
layout, running the benches in `fbdda/benches/` at the seven corners on
signoff's extraction with resistance, and `make check` runs it a second
time on the schematic alone, whose ROW/schematic items gate as well.
`fbdda/README.md` describes the circuit, the floor plan, the benches,
the two faults judged on the schematic and the figures at every corner
after extraction and on the schematic, and the output common mode's
variance under mismatch by device group (`make cm-variance`). The phase
margin after extraction misses its row at fs_hot_high, which
`signoff/pending` lists.

## Tests

`tclsh tests/all.tcl` runs every `tests/*.test` file in its own process,
the `*.magic.test` files inside Magic, and ends with a line
`N passed, N failed`. Files run side by side, one for each core, or as
many as `OKAWEAVE_JOBS` gives, and the ngspice files start first because
they take longest. The Magic tests share `tests/magic_helpers.tcl`,
which draws into a fresh scratch cell and counts errors in Magic's full
rules. The ngspice tests share `tests/ngspice_helpers.tcl`, which
measures every built cell of a file, and its planted netlists, in one
deck at tt and 27 C, because loading the kit's models takes about 6 s a
run. A deck that fails, or leaves a value out, fails every case that
reads it. A failing case named in `signoff/pending` as
`okaweave:test:NAME` is counted as a listed miss, and CI fails if such a
case passes. Test inputs written here are in `tests/cases/`, files taken
from elsewhere in `tests/fixtures/`.

| file | what it holds |
|---|---|
| `generators.magic.test` | option checks just past each kit and layout limit, lengths 5 nm off the 0.01 um grid, rows of 42 and 44 fingers and of five and six rows, four rows of 40 drawn, the three calls from a random draw that the kit drew longer (refused, and their nearest lengths drawn), garbled and missing values, the kit name `nokit`, nothing drawn after an error, the guard ring at one and four rows, and the netlist against the drawn dict for every pair size |
| `pair_pfet.magic.test` | the pfet pairs: flavours refused, a ring refused, L just under the lvt minimum, the lvt minimum drawn clean, every device's body on S, and Magic's extraction with the bodies on S |
| `mirrors.magic.test` | the same option checks for both mirrors, a row of 42 fingers refused and one of 40 drawn clean, unknown and empty `-device` values, a ratio without a shared centroid, each device flavour drawn clean, the unit pattern's centroid for 1 to 6 reference units at 1:1 to 1:10, and the netlist against the drawn dict for every mirror size |
| `mirror_ratio.test` | each built mirror's output current over its reference current from ngspice `.op` at tt, within 2 % of N, a mirror with REF and OUT swapped reading 1/N, both edges of the band, and missing or garbled netlists |
| `rings.magic.test` | the same option checks for both rings, `-ratio` other than 1, the smallest hole and the row bound, the ring helper alone, and for every ring size a clean drawing in Magic's full rules, tap and metal1 probed at each corner and side with the hole empty, and the empty subcircuit |
| `ring_extract.magic.test` | each built ring extracted by Magic, which stands in for signoff's LVS, against a ringed pair, a ring cut in two and a ring without its label, which must fail |
| `mim_array.magic.test` | option checks just past each kit limit and off the 0.01 um grid, `-fingers` and `-rows` of 0, `-ratio` of -1 and of the active count, garbled and missing values, `-dummies` of 2, -1, 0.5, `abc` and empty, `-ring` of 2, -1, `abc`, empty and missing, the kit name `nokit` with and without the ring, nothing drawn after an error, the smallest and largest units drawn clean with and without a ratio, with and without dummies and with and without the guard ring, no p-tap, li, metal1 or port B without the ring (and all of them with it), Magic's extraction of drawn arrays with and without dummies and the guard ring and of every built array against its subcircuit (active units, dummies and ports), a netlist that is missing, of another cell or cut short, which must fail, B's count and centroid on every grid up to 7 by 7, and the netlist against the drawn dict for every array size, and `layer_box` on a layer that is there, one that isn't and one outside its window, the last two of which must fail |
| `mim_value.test` | each built array's capacitance at every top plate and at BOT from ngspice `.ac` at 1 MHz, within 2 % of the hand value, an array with every unit written twice, one with a unit's bottom plate on B, a ratioed array with TOPA and BOT swapped, both edges of the band, missing or garbled netlists and missing kit figures |
| `res_array.magic.test` | option checks just past each limit for the resistor array, garbled and missing values, the kit name `nokit`, nothing drawn after an error, the narrowest and widest width, the shortest L, one segment and a tap at each end of its range drawn clean, the drawn body at three values of L, the netlist against the drawn dict for every size, and every built array extracted by Magic and followed from P to N |
| `res_value.test` | each built array's resistance from ngspice `.op` at tt, from P to N and from P to TAP, within 1% of the hand value, both edges of the band, planted netlists with a segment missing, added or dropped, and missing or garbled netlists |
| `pnp_array.magic.test` | option checks just past each limit (mixed and near-miss sizes, `-ratio` 0 and 9, `-dummies 2`, `-fingers 2`), garbled and missing values, the kit name `nokit`, nothing drawn after an error, both sizes and the dummy ring drawn clean, the placement at 1:1 to 1:8 with and without the ring against Magic's extraction, and the netlist against the drawn dict for every size |
| `pnp_ratio.test` | each built array's outer over unit emitter current from ngspice `.op` at tt with both emitters at 0.65 V, within 1 % of N, an array with EU and EN swapped reading 1/N, both edges of the band, and missing or garbled netlists |
| `exact_sizes.magic.test` | every cell of `prims/sizes.tcl` and seven neighbours of calls that the kit drew longer, each drawn, extracted flat by Magic and held to its dict's model, W and L to 1 nm, the kit's nfet drawn at W 0.445 and extracted as 0.45, and no file added or changed under `$PDK_ROOT` |
| `sizes_compare.test` | device sizes read from Magic netlists (a continuation line, resistor widths and pnp sizes from the model name, a MIM with l ahead of w) and from a generator's dict with its dummies, a device 0.005 um wider than its dict, unequal lists in both orders, and a garbled line, a missing width, an unflattened instance, a netlist without devices and a missing file, which must fail |
| `characterise.test` | the FBDDA characterisation's figures against a square-law device (K', VTH, gm/ID, lambda, VDSAT, diode VGS), an exponential one (n at two temperatures) and a known noise spectrum (kf, af, the thermal floor), the locked corners and the kit's model sections (`nokit` refused), and missing, garbled, short and empty inputs |
| `characterise_point.test` | the input device biased from `fbdda/sizing/process.tcl` at tt against BSIM's own current, gm, gds, VDSAT and VTH, n in weak and K' in strong inversion, the gate noise at 1 kHz, and 100 pairs at another seed against the characterised mismatch; the VDSAT case is a listed miss |
| `sizing.test` | each equation of the hand sizing against a hand figure (the unity-gain frequency with the Miller zero's lift of either sign and just past a lift of 1), a case just past each bound that `make sizing` enforces, the least and greatest corner in both orders, the operating point's sums at tt, the least Cc against its phase margin, and a missing, garbled or stale characterisation, which must fail |
| `sizing_window.test` | the common-mode window of `make sizing` with VCM 49 and 51 mV from the highest floor and the lowest ceiling, the worst corner picked with unequal windows in both orders, the body effect's square-root law, `make sizing` at VCM 1.00 and 1.13 V, and a missing and a garbled `process.tcl`, which must fail |
| `fbdda_window.test` | the window's floor and ceiling at sf_cold_low and ss_cold_low against a DC sweep of VCM in the unity buffer with the trough and the crest applied, within 40 mV, once with BSIM's vdsat and once with 2 ID / gm, the input device's body effect against ngspice, and synthetic sweeps (a crossing, the device that sets it, a sweep that never crosses or starts under the margin, nan, garbled and missing files); the two BSIM floor cases land 39 and 40 mV under the hand floor |
| `fbdda_op.test` | `op` on the built netlist, its shadows' output currents and margins and `slew`'s shadow currents and figures against the devices read by name within 0.1 %, `op` on a copy with every instance renumbered, a deck with shadows missing and of a wrong flavour, a stand-in without the net PL, and a garbled and a missing netlist, which must withhold the margin, every bench's DC guard on a stand-in at 49 and 51 mV either side of VCM, each amplifier of `thd` and `fig4` alone, the end of the `range` sweep, and the planted `guard_cmfb_sense_tied.patch` on `op` and `cmfb` |
| `fbdda_startup.test` | `startup` on the built netlist and on a copy with the planted `startup_stuck.patch`, which must read over 50 mV, stand-ins with the common mode and the difference unequal in both orders and signs, 49 and 51 mV, a late offset, and missing, cut, doubled and nan figures, a non-zero exit and an ngspice error, which must fail |
| `fbdda_levels.test` | the bench levels of the schematic and of the layout (both pre-layout loads at 0, VCM kept), a design without a load and one with a garbled VCM in either mode, and the script with `--layout`, without an output file and with a missing design, which must fail |
| `fbdda_supplies.test` | the lumping of VDD and VSS on a small case netlist (resistors and capacitors inside one supply dropped, those to a supply piece moved onto it, a net named VSSX left alone, device nodes joined with models and sizes kept), netlists without a VSS port, with two subcircuits, without `.ends`, with a garbled resistor, a continuation line or a device without a kit model, the script with a missing netlist and one argument, which must fail, and `openloop` and `op` at tt on the built lumped netlist against signoff's whole extraction within 3 % |
| `fbdda_layout.magic.test` | the layout script's interleaving of a group's sides (even, two rows, a lone unit with either side first, and a count that can't fill its rows), odd and missing fingers and roles, a whole run whose printed box agrees with the GDS's own box and the area table and whose top cell labels every port and every net that `op` and `slew` copy, and runs without an output folder, with a garbled, a missing and an odd-finger design, which must end with status 1 |
| `fbdda_cells.magic.test` | the FBDDA cells' drawn area against signoff's area for one pair and a hand figure for the Miller capacitor's units and ring, and designs with a bad entry, an unknown generator or a garbled file, which must fail |
| `fbdda_schematic.test` | the committed schematic against the writer's output, every device group's fingers, model and size against the sizing, the tails and fixed loads following `tail_ratio`, the Miller and CMFB passives, designs that are missing, garbled or have a bad ratio or entry, the netlist script on a good, a misspelt, a misnamed and a missing schematic, and the built netlist's ports, sizes and nets |
| `fbdda_loop.test` | Tian's loop gain on a unilateral loop with real and complex gains and on positive feedback, the combined common-mode loop, the phase margin of two-pole and three-pole loops against the exact figure, a gain just above and just below 1 at the first point, a loop that never crosses, the least of two crossings in both orders, the unwrapped phase, and missing, garbled, short and mismatched tables |
| `fbdda_hand.test` | eq. 11, eq. 6, the unity-gain frequency, eq. 3, the input noise at 1 kHz and 100 kHz (eqs. 4 and 5), the slew from the peak drive current and, at tt and ff_hot_high, from a tail into each Cc, and the CMFB loop's settling and unity-gain frequency, at tt against `signoff sim` on the schematic within a factor of 1.6, the output common-mode shift per uA drawn from X1 and X2 against `cm_shift` at tt, sf_cold_low and fs_hot_high, the variance table's common-mode and differential totals against the sigma of 30 mismatch samples of `offset`, Tian's phase margin against the open-loop margin, the band just inside and outside in both directions, and garbled or missing bench output and mismatch lines; the eq. 3 and peak-drive slew cases are listed misses |
| `fbdda_variance.test` | the variance script: the finger sigma from the kit's figure for each flavour against hand values, W and L swapped, zero, negative and garbled sizes, the kit file read with a near-miss model name, netlists with continuation lines, other subcircuits, one finger and fingers that differ, the stepped subcircuit and deck, the shares with fingers counted and a falling step, the groups' root sum square, devices that no group holds or that a group misses, the device table ordered both ways, and missing or garbled logs |
| `fbdda_thd.test` | the THD measurement on records with known harmonics (-50 and -70 dBc read -49.96 dB, in both orders, and two at -40 dBc), records just past each limit (7.001 and 8 periods, 1000 and 32 samples, an uneven step, the 10th harmonic above Nyquist, an empty signal bin) with the passing side of each, two records in one table in both column orders, and missing, garbled and empty tables and bad command lines |
| `fbdda_waves.test` | the waveform reader, crossings and interpolation, the slew measurement on ramps of known rate with the slower edge first and last, the drive ratio with the greatest ratio on different devices and a larger peak that must not win, the CMFB settling on exponentials of known time constant, a decay just inside and just past the settling limit, the settled error of both signs, an output that settles 19 and 21 mV short of its target and a 20 mV kick within the input edge, and refusals of wrong, unsettled, missing and garbled tables |
| `planted.test` | each planted test bug in `tests/faults/planted_*.patch`, applied with `patch` to a copy of the project outside it, must fail the cases that it names, and the same cases pass on an unpatched copy |
| `utilisation.test` | the percentage and its limits, the GDS bounding box with shapes in both orders, placed and arrayed cells, cut and missing files, MIM plate, resistor body and pnp emitter areas in an extracted netlist, and the drawn area of `pair_interdigitated_small` against signoff's `area_um2` |

The fixture `tests/fixtures/prims_area_um2.json` holds the `area_um2`
figures copied from `build/signoff/prims/report.json` of the run named
above. Renew it when a pair's outline changes.

## Layout of the repository

| folder | contents |
|---|---|
| `lib/` | generators, one proc per file, and the drawing helpers in `lib/draw/` |
| `prims/` | the size table, the build script and the library benches |
| `fbdda/` | the FBDDA's schematic, its writer and netlist script, the layout script, the common-mode variance script, the benches in `fbdda/benches/` and the hand sizing in `fbdda/sizing/` |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | tcltest files, `cases/`, `fixtures/` and `faults/` |
| `study/` | short studies with their decks and reports |
| `doc/` | the design review table |
| `build/` | everything generated, never committed |
