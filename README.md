# okaweave

okaweave is a small analog IP kit for SKY130 at 1.8 V. It holds a library of
Magic Tcl layout generators for matched devices, and it will hold a fully
balanced differential difference amplifier (FBDDA) built from that library
and a 16-row charge-domain compute-in-memory column pair read out by the
FBDDA. Today the library has its two matched-pair generators and its two
guard-ring generators at three sizes each. Everything else that the project plans is listed in `signoff/pending`.

## Tools

You need these on your path, with the SKY130 kit in `$PDK_ROOT/sky130A`
(`/opt/pdk` when `PDK_ROOT` is unset):

| tool | used for |
|---|---|
| Magic 8.3 | the generators, GDS output |
| netgen 1.5 | LVS, through signoff |
| KLayout 0.30 with the kit's DRC deck | DRC, through signoff |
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

`make` builds every layout, netlist and generator dict into `build/`.
`make check` runs the tests in `tests/` and then `signoff run` on every
configuration in `signoff/`. CI runs `.ci/run`, which installs what it
needs, runs both, prints `signoff/pending` and fails when `signoff run`
fails.

## Library

Each generator is one Magic Tcl proc in `lib/`, loaded by
`lib/okaweave.tcl`. It draws into the edit cell and returns a dict with the
cell's ports, one entry for every drawn device (model, W, L, terminals and
role) and the summed gate area of the active devices. A companion proc in
the same file writes the SPICE subcircuit from that dict, so the layout and
its LVS reference come from one call. The kit's own device generators
(`sky130::*_draw`) draw the transistors.

To draw a cell yourself, start Magic with the kit's magicrc and run:

```
source lib/okaweave.tcl
load my_pair
set layout [okaweave::pair_centroid -w 5 -l 1 -fingers 4 -ratio 4]
puts [okaweave::pair_centroid_spice $layout]
```

### Pair generators

Both pairs are nfet_01v8. Each row is one kit device whose fingers come in
units of two around a shared drain, with the sources shared between units
and one dummy finger at each end of the row. `pair_interdigitated` runs the
units A B A B along the rows. `pair_centroid` runs them A B B A over
B A A B, so every two rows share one centroid. Source and drain tracks run
in metal2 under each row and gate tracks above it, and every net rises on a
metal1 spine at the right of the cell. A substrate tap runs under every row
and above the last, and the taps are joined on the left.

| option | meaning | default |
|---|---|---|
| `-w` | finger width in um, on the 0.005 um grid, from 0.42 to 25 um | 2 |
| `-l` | gate length in um, on the grid, 0.26 um or more | 0.5 |
| `-fingers` | active fingers in each row, even (a multiple of 4 for the centroid) | 4 |
| `-ratio` | fingers on each side, even, filling whole rows (an even row count for the centroid) | 2 (interdigitated), 4 (centroid) |
| `-kit` | process kit | sky130A |

The kit allows L down to 0.15 um, but below 0.26 um its generator
alternates the gate contacts between the top and bottom of the row, where
the gate tracks can't reach them. Above W = 25 um the middle of a row
would lie more than 15 um from its taps, against the latch-up rule. A bad
option stops the generator with an
error before anything is drawn.

| port | description |
|---|---|
| D1, D2 | drains of sides 1 and 2 |
| G1, G2 | gates of sides 1 and 2 |
| S | shared source, also the dummies' drain, gate and source |
| B | substrate tap |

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
signoff's LVS refuses such a schematic ("the schematic holds no device"),
so it matches no ring.

The helper `okaweave::draw::ring` draws the same ring around any box of
the edit cell and returns its outer box and the centre line and width of
its metal1, for a generator that places a ring around its own drawing.

### Cells

The sizes are set in `prims/sizes.tcl`. The small common-centroid pair has
four fingers a side, because each of its two rows needs a unit of two
fingers for each side.

| cell | fingers a side, W/L (um) | drawn area (um2) | utilisation (%) | offset after extraction (uV) |
|---|---|---|---|---|
| pair_interdigitated_small | 2 x 2/0.5 | 64.36 | 6.21 | 41.09 |
| pair_interdigitated_medium | 4 x 5/1 | 172.92 | 23.13 | 15.68 |
| pair_interdigitated_large | 8 x 10/1 | 509.80 | 31.39 | 9.31 |
| pair_centroid_small | 4 x 2/0.5 | 122.51 | 6.53 | -0.02 |
| pair_centroid_medium | 4 x 5/1 | 236.00 | 16.95 | -0.02 |
| pair_centroid_large | 8 x 10/1 | 509.80 | 31.39 | -0.01 |

Drawn area is the bounding box of the cell's GDS, including the implant
around the taps. Utilisation is the summed gate area of the active devices
over the drawn area. The offset is the gate difference of the two sides at
10 uA each with both drains held at VDD/2, and the column gives the largest
magnitude over tt, ss_hot_low and ff_cold_high. All figures come from
`signoff run signoff/prims.toml` on 2026-12-24, which printed them as the
`area_um2`, `utilisation` and `match` figures. The small cells are mostly
routing: the five spines and the taps take more area than the gates.

| cell | hole (um) | contact rows | drawn area (um2) |
|---|---|---|---|
| ring_ptap_small | 10 x 10 | 1 | 122.54 |
| ring_ptap_medium | 30 x 20 | 1 | 654.64 |
| ring_ptap_large | 60 x 40 | 2 | 2582.20 |
| ring_nwell_small | 10 x 10 | 1 | 136.42 |
| ring_nwell_medium | 30 x 20 | 1 | 686.82 |
| ring_nwell_large | 60 x 40 | 2 | 2631.11 |

The rings' drawn areas come from `signoff run signoff/prims.toml` on
2026-12-24 as well, and their utilisation is 0.

## Tests

`tclsh tests/all.tcl` runs every `tests/*.test` file in its own process,
the `*.magic.test` files inside Magic, and ends with a line
`N passed, N failed`. A failing case named in `signoff/pending` as
`okaweave:test:NAME` is counted as a listed miss, and CI fails if such a
case passes. Test inputs written here are in `tests/cases/`, files taken
from elsewhere in `tests/fixtures/`.

| file | what it holds |
|---|---|
| `generators.magic.test` | option checks just past each kit and layout limit, garbled and missing values, the kit name `nokit`, nothing drawn after an error, and the netlist against the drawn dict for every pair size |
| `rings.magic.test` | the same option checks for both rings, `-ratio` other than 1, the smallest hole and the row bound, the ring helper alone, and for every ring size a clean drawing in Magic's full rules, tap and metal1 probed at each corner and side with the hole empty, and the empty subcircuit |
| `utilisation.test` | the percentage and its limits, the GDS bounding box with shapes in both orders, placed and arrayed cells, cut and missing files, and the drawn area of `pair_interdigitated_small` against signoff's `area_um2` |

The fixture `tests/fixtures/prims_area_um2.json` holds the `area_um2`
figures copied from `build/signoff/prims/report.json` of the run named
above. Renew it when a pair's outline changes.

## Layout of the repository

| folder | contents |
|---|---|
| `lib/` | generators, one proc per file, and the drawing helpers in `lib/draw/` |
| `prims/` | the size table, the build script and the library benches |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | tcltest files, `cases/`, `fixtures/` and `faults/` |
| `study/` | short studies with their decks and reports |
| `doc/` | the design review table |
| `build/` | everything generated, never committed |
