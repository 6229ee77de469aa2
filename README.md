# noafeedbackcells

`sg13layout` is a Python library of matched layout primitives for IHP SG13G2: npn13G2 common-centroid pairs, sg13_lv_nmos mirrors, interdigitated rppd arrays, unit cap_cmim arrays, substrate and n-well guard rings, and an own two-metal router, proved so far on a routed gm stage. Its real proof is one block, a fully differential current-mode op-amp with simple-Miller compensation and shunt-shunt global feedback for low two-tone intermodulation at 200 MHz (package `opamp`), which is designed and measured on its schematic. It is drawn, DRC clean and LVS matched, but its extraction misses the plan's budgets, so its rows are still judged on the schematic.

Every layout is drawn from source with the kit's PCells, and every rule value and layer number is read from the kit at run time.

## Commands

On a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from source into `build/`, then runs `signoff run` whole on every configuration |
| `make test` | the test command: creates `.venv` if needed and runs pytest |

Further targets are `make layouts` (GDS and SPICE only), `make signoff`, `make check-layout` (our own geometric checks on the built GDS), `make check-current` (our own current-density check on every routed cell), `make antenna` (the kit's antenna deck on every routed cell), `make cells` (refreshes the committed schematics in `cells/` from `build/spice/` and `build/opamp/`), `make schematic` and `make hand-model` (the amplifier's schematic and its hand analysis), `make crossings` (the crossing study on the schematic, outside CI), `make mc RUNS=N` (the amplifier over N mismatch samples, outside CI) and `make clean`. CI runs `.ci/run`, which installs what it uses, then runs `make layouts`, `make signoff`, `make check-layout check-current antenna` and `make test`, and prints `signoff/pending`. On two cores (`taskset -c 0,1`) with an empty HOME, `.ci/run` on a fresh clone of commit ea358df took 3207 s, of which sign-off 1781 s, the checks 40 s and the tests 1341 s, so CI has about 6 minutes left of its hour.

## Sign-off

The project needs the `signoff` command (`/usr/local/bin/signoff`), which makes the DRC, LVS, extraction and specification checks. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of what is not built or not met yet.

| configuration | holds |
|---|---|
| `signoff/primitives.toml` | sixty-one cells: the library's thirty-eight (four pairs, four mirrors, one at the kit's minimum gate length, three resistor arrays, three capacitor arrays, six guard rings, three of each kind, each around the device it guards, the routed gm stage, three mirrors with groups, four npn13G2 ratio groups, three guarded npn13G2, four MOS differential pairs and three guarded cap_cmim) and the amplifier's own twenty-three; the benches `mirror`, `pair`, `resistors` and `capacitors`, and the two layout faults |
| `signoff/miller_opamp.toml` | the amplifier, its rows held to its schematic until the drawn block meets its budgets, with the benches `op`, `ac`, `loop`, `startup`, `twotone`, `twotone_1ghz`, `noise` and `sparam`, and `feedback` for the feedback path's length (an own stretch row of 70 um), and the faults `enable_stuck`, `miller_quarter` and `feedback_doubled` |
| `signoff/miller_opamp_layout.toml` | the drawn block's DRC, LVS and rc extraction and its fault `feedback_open_lvs`, run by `make signoff` with `--only drc,lvs,pex,faults`, so it ends `SIGNOFF PARTIAL` at best and signs nothing off |
| `signoff/crossings.toml` | the amplifier's configuration with four more corners for the crossing study, run by `make crossings` outside CI |
| `signoff/*.limits.toml` | unchanged copies of the locked specification |

## Tools

| tool | where it lies |
|---|---|
| IHP SG13G2 0.3.0 kit | `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk`) |
| KLayout 0.30 with the kit's PCells (library `SG13_dev`) | `/usr/local/bin/klayout`, run as `klayout -zz -r` with `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout` |
| Magic, Netgen | `/usr/local/bin/magic`, `/usr/local/bin/netgen` (called by `signoff`) |
| ngspice 45 | `/usr/local/bin/ngspice`, with the kit's `.spiceinit` and `PDK=ihp-sg13g2` |
| xschem, OpenVAF | `/usr/local/bin/xschem`, `/usr/local/bin/openvaf` (for the hand-over views of later steps) |

Python packages, installed into `.venv` from PyPI: `klayout` (the `klayout.db` module for the checks and tests) and `pytest`. Every package that the project names is served, so none is replaced. Inside `klayout -zz -r` the library runs on the system's Python 3.13, which finds `src/` through `KLAYOUT_PYTHONPATH`.

## Primitives

Each primitive returns one object with its cell, its pins (name, layer, box) and its SPICE subcircuit, so a block never looks inside it. A pin may also carry a role. A source bar (of the mirror, the mirror with groups and the guarded device) and every end bus of a resistor array are supply landings, on which the router may land a supply stack. A resistor array marks all its ends, since any of them may be a pull-up. A guard ring's pin is a ring, on which a stack never lands. Dummies are listed in the subcircuit as devices with every terminal on GND, as drawn, and no subcircuit of ours is given `m=`.

### npn13G2 pair (`sg13layout.pair`)

Devices sit in a row in the order D, ABBA repeated, D. B devices are flipped about the horizontal centre line, and every A strap has its mirror image on the B side, so the A and B pins mirror each other about that line with straps of equal length. Collector and emitter bars are strapped along their whole length. The emitter is fixed at 0.9 um because the kit's rule npn13G2.a allows nothing else, so it is not a parameter.

| parameter | meaning |
|---|---|
| `nx` | emitters per device, 1 to 10 |
| `units` | devices per side, even, 2 or more |
| `current_ma` | the side current at fast_cold_high, optional; it widens the collector and emitter buses to the tech LEF's 2 mA/um on Metal2, and the build refuses a device whose collector strap, strap via array or emitter strap is rated under its share |

| pin | layer | meaning |
|---|---|---|
| CA, BA, EA | Metal2 | collector, base and emitter of side A, above the centre line |
| CB, BB, EB | Metal2 | the same of side B, mirrored below it |
| GND | Metal1 | substrate ring, dummies and substrate terminals |

### sg13_lv_nmos mirror (`sg13layout.mirror`)

Units of equal size are interleaved in a palindromic order with dummies at each end, so the centroids of input and output coincide. The input has one unit where the ratio is even and two where it is odd, and the output has ratio times as many. Sources run straight down into a Metal1 bar, which is the GND pin and is tied to the substrate ring at both ends, so the sources' current leaves without crossing the ring. Input drains land on the common gate line and output drains reach a Metal2 bus over it.

Each gate has one contact on a GatPoly bar above the channel. Under a gate shorter than the contact and the kit's GatPoly enclosure on both sides (0.3 um, rules Cnt.a and Cnt.d), the poly is widened to that width under the contact, so every length from the kit's minimum of 0.13 um (rule Gat.a1) is drawn clean. Longer gates keep a bar as wide as the gates. The guard ring's device uses the same gate contacts (`sg13layout.mos`).

| parameter | meaning |
|---|---|
| `ratio` | output to input current, a whole number |
| `fingers` | gate fingers of each unit |
| `w`, `l` | width of each unit over all its fingers, and length, in um, on the kit's 0.005 um grid; `l` at least 0.13 um (rule Gat.a1), each finger 0.5 um wide or more |
| `dummies` | dummy units at each end |
| `current_ma` | the output current at fast_cold_high, optional; it widens the source bar and the output bus to the tech LEF's ratings (1 mA/um on Metal1, 2 mA/um on Metal2) |

| pin | layer | meaning |
|---|---|---|
| IN | Metal1 | diode-connected input, the common gate line |
| OUT | Metal2 | output drain |
| GND | Metal1 | the source bar, tied to the substrate ring and the dummies |

### rppd resistor array (`sg13layout.resistor_array`)

Equal rppd segments stand in one row, with current running vertically, centred on the horizontal centre line. Two or more resistors are interleaved in a palindromic order with dummy segments at each end, so every resistor's centroid sits at the middle of the row. Resistors pair up as (A, B), (C, D) and so on. B is drawn as A's mirror image about the centre line, and an unpaired last resistor is drawn like A. In series, a resistor's segments are linked alternately at the bottom and top ends, so a chain of even length ends on the side where it began. In parallel, every top head of A joins A1 and every bottom head joins A2. Each head has a Metal1 stub to a Metal2 track with a Via1 array, with link tracks nearest the segments and full-width pin buses beyond them at mirrored levels, so Metal3 and Metal4 stay free for the router. Dummy heads are tied to the substrate ring on Metal1, and every substrate terminal is on GND. The segment pitch keeps each implant and block layer of neighbours at its kit space.

| parameter | meaning |
|---|---|
| `segments` | segment counts, one per resistor, two or more; at most one odd, and mirror partners of like parity so that their pins mirror |
| `w`, `l` | width and length of each segment in um, at least the kit's rppd minimum of 0.5 um (rules Rppd.a and Rppd.e), in steps of 0.01 um |
| `joining` | `series` or `parallel` |
| `dummies` | dummy segments at each end, 1 or more |

| pin | layer | meaning |
|---|---|---|
| A1, A2 | Metal2 | ends of resistor A, with A1 above the centre line |
| B1, B2 | Metal2 | ends of resistor B, the mirror images of A1 and A2 |
| C1, C2, ... | Metal2 | further resistors, paired the same way |
| GND | Metal1 | substrate ring, dummies and substrate terminals |

### cap_cmim array (`sg13layout.capacitor_array`)

Unit MIM capacitors of one size sit in columns, each column all of one capacitor, in the order ABBA repeated. Every column spans the same rows, so the centroids of A and B coincide in x and y. A ring of dummy units at the same pitch surrounds the active block, and the substrate ring surrounds everything. Each column's bottom plates are joined by a Metal5 strip and its top plates by a TopMetal1 strip. A columns leave at the top through the gap on their right, and B columns leave at the bottom as the mirror image, so the A and B pins mirror each other about the centre line. Each dummy's top plate is tied to its own bottom plate, and the dummies reach the ring through a via stack at each corner. Those stacks are the only Metal3 and Metal4 shapes, which leaves both layers to the router.

| parameter | meaning |
|---|---|
| `unit` | side of the square MIM in um, a multiple of 0.01 um, from 1.15 um (rules MIM.a and MIM.f) to 75 um (rule MIM.g) |
| `units` | units per capacitor, even, 2 or more |
| `rows` | rows of active units; `units / rows` columns per capacitor, which must be even |

| pin | layer | meaning |
|---|---|---|
| PLUS_A | TopMetal1 | top plates of capacitor A, a full-width bus above the array |
| MINUS_A | Metal5 | bottom plates of capacitor A, a full-width bus between the array and PLUS_A |
| PLUS_B, MINUS_B | TopMetal1, Metal5 | the same for capacitor B, mirrored below the array |
| GND | Metal1 | substrate ring and dummies |

### Guard rings (`sg13layout.guard_ring`)

The substrate ring is a contacted p+ ring of Activ, pSD, Cont and Metal1 around a box, labelled GND. Every matched primitive sits inside one, and it is what keeps a bare NMOS clear of the kit's latch-up rule LU.b. The n-well ring is the same contacted ring as n+ (Activ with no pSD) inside an n-well that also covers the box, labelled VCC. A ring wide enough for more than four contact rows spaces its contacts by the array rule Cnt.b1.

As a primitive of its own, `guard_ring` draws either ring around a box centred on the origin, with the device it guards inside: an sg13_lv_nmos in the substrate ring and an sg13_lv_pmos in the n-well ring, each with its bulk on the ring's net, so that LVS judges the tie. As in the mirror, the sources run down into a Metal1 bar, the gate contacts sit above the channel under a Metal1 gate line, and the drains rise through Via1 to a Metal2 bus over the gate line. The device and its wires are centred in the box at least 1 um from its inside edge, and a box too small for them is refused with the size they need. Around a device the box may be left out, and is then the least that the device and its wires need, on the grid. Without `w` and `l` the box stays empty, which only the layout check's tests use.

| parameter | meaning |
|---|---|
| `kind` | `substrate` (around an sg13_lv_nmos) or `nwell` (around an sg13_lv_pmos) |
| `width`, `height` | the box inside the ring, in um, at least the kit's smallest n-well (0.62 um) or Activ, and with a device at least the device and its wires plus 1 um on each side; both or neither, and neither only around a device |
| `ring_width` | width of the ring in um, 0.8 by default, with room for one contact row at least |
| `w`, `l` | width over all fingers and length of the guarded device, in um on the kit's 0.005 um grid, both or neither; `l` at least the kit's 0.13 um (rule Gat.a1), each finger 0.5 um wide or more |
| `fingers` | gate fingers of the device, 1 by default |

| pin | layer | meaning |
|---|---|---|
| D | Metal2 | drain bus above the gate line |
| G | Metal1 | gate line over the gate contacts |
| S | Metal1 | source bar below the channel |
| GND or VCC | Metal1 | the ring, on its lower side, which is also the device's bulk |

The subcircuit holds the one device with its bulk on the ring's net, for example `XM1 D G S GND sg13_lv_nmos w=8u l=0.13u ng=4`. An empty ring has only the ring's pin. Under the n-well ring the substrate has no tie. Magic extracts it as a net of its own with no device terminal, and sign-off's extraction ties it to ground. The cell holds no NMOS, so rule LU.b asks for no substrate tie, and in a block the rings around it tie the substrate.

### MOS mirror with groups (`sg13layout.group_mirror`)

Units of one size, sg13_lv_nmos in a substrate ring or sg13_lv_pmos in an n-well ring, share one gate line and one source net. Diode groups put their drains on the gate line, and each output group has its own drain bus. The units are interleaved in one palindromic order with dummies at each end, so every group's centroid sits at the cell's centre, and an odd group can only take the middle place. In two rows the order is cut in half and read a row at a time, so a half turn leaves the array unchanged. The two rows face each other across one shared source bar, which is the source pin. Each row's gate line and output buses lie on its far side and join the other row's through Metal2 at both ends, beyond the dummies. Drains rise on Metal2 to Metal3 buses, so one riser can cross the other groups' buses. Where no centred order exists, `split` draws each unit's fingers as one-finger devices in parallel, and the subcircuit says so in a comment and carries the same devices.

| parameter | meaning |
|---|---|
| `kind` | `nmos` (source, bulk and ring on GND) or `pmos` (on VCC) |
| `diodes`, `outputs` | group names and unit counts, at least one group each and at most 8 outputs; names in capitals, not IN, GND or VCC |
| `w`, `l`, `fingers` | the unit, as for the mirror |
| `rows` | 1 or 2 |
| `dummies` | dummy units at each end of every row, 1 or more |
| `split` | draw each unit as `fingers` one-finger devices |
| `current_ma` | the sum of the output currents at the worst corner, optional; it widens the source bar (Metal1), each output bus (Metal3, its group's share) and the end joins (Metal2, half of it) to the tech LEF's ratings |

| pin | layer | meaning |
|---|---|---|
| IN | Metal1 | the gate line, on which every diode unit hangs |
| each output name | Metal3 | that group's drain bus (the upper row's in two rows) |
| GND or VCC | Metal1 | the shared source bar, tied to the ring at both ends |

| cell | unit | groups | order |
|---|---|---|---|
| `group_mirror_e3_r2_i15p2` | sg13_lv_nmos 5/0.5 um, two fingers, split, 15.2 mA | DIODE 1, E3 58 | two rows, each `-`, E3 x 29, DIODE, E3 x 29, `-` |
| `group_mirror_pmos_reference` | sg13_lv_pmos 10/1 um, two fingers, split | PGATE 1, STACK 1, GATE 10, DETECT_TAIL 1, THRESHOLD 1 | two rows, top `-`, GATE x 5, PGATE, STACK, DETECT_TAIL, THRESHOLD, GATE x 5, `-`, the bottom row its half turn |
| `group_mirror_b3` | sg13_lv_nmos 5/0.5 um, two fingers, 2.4 mA | DIODE 2, B3P 4, B3N 4 | one row, `-` B3P B3N DIODE B3P B3N B3N B3P DIODE B3N B3P `-` |

The gm3 tail's 59 units have no centred order in two rows, so each is split into two one-finger devices of 2.5/0.5 um. The reference's four single-unit groups cannot all sit at the centre, so its units are split too, which brings the detector's two units into the same cell. The follower sinks keep a diode unit for each tail, so the gate line still holds one diode unit for each of the five tails (design review, row 30).

### MOS differential pair (`sg13layout.mos_pair`)

Two sides A and B of units of one size, sg13_lv_nmos in a substrate ring or sg13_lv_pmos in an n-well ring, stand in one row in the order ABBA repeated, with dummies at each end, so the centroids of A and B coincide. B devices are flipped about the horizontal centre line through the channels' middle. A takes its gate line and drain bus above the row and B below it, so every B wire is the mirror image of an A wire and the A and B pins mirror each other about that line with straps of equal length. The sources of both sides reach one Metal2 bar across the middle of the channels through a Via1 pad on each source strip. That bar is the source pin, apart from the bulk. Every dummy has its gate, drain and source under one Metal1 block tied to the ring, which carries the bulk pin. A side of an odd number of devices has no centred order. Where each unit has an even number of fingers, `split` draws each unit's fingers as one-finger devices in parallel, and the subcircuit says so in a comment.

| parameter | meaning |
|---|---|
| `kind` | `nmos` (bulk and ring on GND) or `pmos` (on VCC) |
| `w`, `l`, `fingers` | the unit, as for the mirror; each finger at least 1.61 um wide (the drain pads at both ends and the source bar between), in steps of 0.01 um so that the flipped side stays on the grid |
| `units` | units a side, 1 or more; the devices a side must be even |
| `dummies` | dummy devices at each end, 1 or more |
| `split` | draw each unit as `fingers` one-finger devices |

| pin | layer | meaning |
|---|---|---|
| DA, GA | Metal2, Metal1 | drain bus and gate line of side A, above the row |
| DB, GB | Metal2, Metal1 | the same of side B, mirrored below it |
| S | Metal2 | the shared source bar on the centre line |
| GND or VCC | Metal1 | the ring, which is the bulk and holds the dummies |

| cell | device as drawn | order | size |
|---|---|---|---|
| `mos_pair_pmos_w40_l0p5_f2` | pmos 20/0.5 um, split from one 40/0.5 um unit of 2 fingers a side (the detector) | -ABBA- | 14.28 x 27.62 um |
| `mos_pair_nmos_w3p22_l0p13_f2_u2` | nmos 3.22/0.13 um, 2 fingers, at the least finger width | -ABBA- | 14.38 x 9.11 um |
| `mos_pair_nmos_w10_l1_f2_u4_d2` | nmos 10/1 um, 2 fingers, 2 dummies at each end | --ABBAABBA-- | 46.18 x 12.50 um |
| `mos_pair_pmos_w12_l0p5_f2_u3` | pmos 6/0.5 um, split from three 12/0.5 um units of 2 fingers a side | -ABBAABBAABBA- | 27.72 x 13.62 um |

Sizes are the cells' bounding boxes from `make layouts`. `make check-layout` reads a MOS cell with DA and DB pins and no IN as a pair, grouping its devices by the drain each one reaches, and holds DA/DB and GA/GB mirrored within one grid step. The kit's models carry no effect of a device's orientation, so flipping B shows in no simulation.

### npn13G2 ratio group (`sg13layout.npn_group`)

One unit A stands against `units` units B of the same Nx, with A in the middle of the middle row and B all round it. Each row has a dummy at each end, and the substrate ring surrounds the group. It is drawn with the pair's devices, straps and buses. A is strapped up and B is flipped and strapped down, so the A and B pins mirror about the centre line. In a group of several rows, rows above the middle are flipped and strapped down and rows below it strapped up, so two facing sets of buses lie between each pair of rows, and three Metal1 columns between the left dummies and the first units join the B buses of every channel. With the one unit in one of two rows the B centroid could not reach that row, so the number of rows is odd.

| parameter | meaning |
|---|---|
| `nx` | emitters per device, 1 to 10 |
| `units` | B units, even, 2 or more |
| `rows` | rows, odd, 1 by default; `units + 1` must fill them equally |

| pin | layer | meaning |
|---|---|---|
| CA, BA, EA | Metal2 | collector, base and emitter of the one unit, above the centre line |
| CB, BB, EB | Metal2 | the same of the B units, mirrored below it |
| GND | Metal1 | substrate ring, dummies and substrate terminals |

The cells are `ratio_nx1_u8` (`-BBBBABBBB-`), `ratio_nx1_u8_r3` (`-BBB-`, `-BAB-`, `-BBB-`), `ratio_nx2_u4` (`-BBABB-`) and `ratio_nx10_u2` (`-BAB-`).

### Guarded npn13G2 (`sg13layout.npn_group`)

One npn13G2 with its emitter, collector and base straps and buses drawn like a pair's A device, centred on the origin in a substrate ring that is its substrate terminal, for example `XQ1 C B E GND npn13G2 Nx=1 le=0.9u we=0.07u`. The layout check asks only for the ring and the one device. The cells are `npn_nx1`, `npn_nx5` and `npn_nx10`.

| parameter | meaning |
|---|---|
| `nx` | emitters, 1 to 10 |

| pin | layer | meaning |
|---|---|---|
| C, B, E | Metal2 | collector, base and emitter buses above the device |
| GND | Metal1 | the ring |

### Guarded cap_cmim (`sg13layout.capacitor_array`)

One cap_cmim of `unit` x `unit` um stands in a substrate ring, with everything drawn centred on the origin. It has no dummies, since it has nothing to match. Both plates leave upward. The bottom plate grows on Metal5 into the MINUS bus along its top edge. The top plate is widened to the TopMetal1 minimum under the smallest units, as in the array, and rises on TopMetal1 over MINUS to the PLUS bus beyond it. No Metal5 lies under PLUS, so the router reaches both pins as it reaches the array's, PLUS by TopVia1 from a Metal5 pad and MINUS by Via4. The subcircuit holds the one device, for example `XC1 PLUS MINUS cap_cmim w=5u l=5u`. GND is the ring alone, since a cap_cmim has no substrate terminal. The layout check asks only for the ring and the one device.

| parameter | meaning |
|---|---|
| `unit` | side of the square MIM in um, as for the array: a multiple of 0.01 um from 1.15 um (rules MIM.a and MIM.f) to 75 um (rule MIM.g) |

| pin | layer | meaning |
|---|---|---|
| PLUS | TopMetal1 | top plate, a bus across the cell at the top |
| MINUS | Metal5 | bottom plate, a bus along its top edge, below PLUS |
| GND | Metal1 | the ring |

The cells are the start-up's three sizes. Their outlines and wiring come from `signoff run signoff/primitives.toml` on commit 8eef0f4, which passed DRC, LVS and extraction on all three. The capacitance is the kit model's at typical, 1.5 fF/um² of area and 0.04 fF/um of edge.

| cell | capacitor | outline | extracted wiring | capacitance at typical |
|---|---|---|---|---|
| `capacitor_single_w5` | kick | 10.16 x 13.04 um | 3.33 fF | 38.3 fF |
| `capacitor_single_w8` | hold, clamp | 13.16 x 16.04 um | 4.88 fF | 97.3 fF |
| `capacitor_single_w14` | release filter | 19.16 x 22.40 um | 8.56 fF | 296.2 fF |

## Router and the gm stage

### Router (`sg13layout.router`)

The router is a grid maze router (A* with a via cost of six pitches) that owns Metal3, run in x, and Metal4, run in y, with Via3 between them. Its pitch is 0.5 um, from the kit's Metal3 width, Via3 size and enclosure and metal space, and the grid's origin lies on the block's horizontal axis so that mirroring in y maps nodes onto nodes. Primitives block Metal3 and Metal4 only where they draw there. A pin on Metal2 is reached by a Via2 array and a Metal3 pad, a pin on Metal1 by Via1, a Metal2 pad and Via2, and the capacitor array's Metal5 and TopMetal1 pins by Via4 (and TopVia1) from a Metal4 pad. Every stack site keeps the kit's spaces to what is drawn on its layers.

Each net has a current class, the smallest of 0.5, 1, 2, 4, 8, 16 and 32 mA that covers its largest current at fast_cold_high. The class sets the wire width on Metal2 to Metal4 from the tech LEF's rating of 2 mA/um and the cuts in each via level from its 0.4 mA a cut, two cuts at least (`sg13layout.ratings` reads both from the kit). A 2 mA net gets 1 um wires and arrays of six cuts, a 4 mA net 2 um wires and ten cuts.

Differential nets are routed first, on the upper (P) half, clear of the axis, and mirrored onto the lower (N) half, so both sides have the same length, bends and vias by construction. A net whose pins lie on both sides, such as a tail or a supply, is routed on the upper half and the axis row and mirrored likewise. Other nets follow in the order given. A net that cannot be routed stops the build with the net's name and the pins it could not reach, and nothing of the cell is written.

The router is a package of four modules along its seams, all building one `Router` object. `grid` holds the grid with its row on the axis, the metal that blocks it and the A* search. `stacks` holds the via stacks from each pin layer up to the grid, the stack sites on each pin and the pads kept free for nets routed later. `nets` takes the nets and their current classes, routes them in order (differential, symmetric, single) and mirrors them about the axis. `report` turns each route into shapes and figures and writes the route report and the net table. Each module has its own tests in `tests/test_router_MODULE.py`, and `tests/test_router.py` keeps the whole-router cases. The split was checked on `gm_nx2_u2`, built before and after it: the GDS XORs clean, and the SPICE, the route report and the net table are byte for byte the same (commit e869e4d).

Supply nets run on straps. A strap is a straight TopMetal2 or TopMetal1 bar across the routing area at a chosen y, as wide as the net's class needs on that layer (16 and 15 mA/um) and at least the kit's smallest width (2.0 um by rule TM2.a, 1.64 um by TM1.a). From it a stack goes down to each landing, with the class's cut array on every level (Via1 to Via4 at 0.4 mA a cut, TopVia1 at 1.4 mA and TopVia2 at 10 mA, two at least), and each of its metals is a pad at least the class's width on that layer. A stack takes the place nearest the middle of its pin that keeps the kit's spaces to the cells' Metal2 to TopMetal2 and to earlier straps, and a landing off the strap is joined to it by a spur as wide as the stack's top pad. Straps and stacks are placed before any grid net, so the grid routes around them. A stack lands only on a pin that its primitive declares a supply landing, and a landing on a guard ring, on any other pin or on none is refused by name. A net's other pins, such as rings, are joined to its landings on the grid at the net's class. The route report lists each strap with its width and each stack with its cuts a level, and the net table probes the strap. At the 16 mA class, which the gm3 tail needs, a stack gets 40 cuts on each of Via1 to Via4, 12 on TopVia1 and 2 on TopVia2.

The build writes `build/route/CELL.txt`, one line a net with its class, routed length, resistance (sheet and cut resistances from the tech LEF), bends and vias, and the lengths of both sides of each differential net, which it also prints. `build/route/CELL.nets.toml` gives each net's current and a point on its routed metal for the current check.

The per-net figure sums a net's whole tree with the tech LEF's 103 mohm/sq and 20 ohm a cut, which is not what extraction holds. For the gain path a cell names legs, each two pins of one net, and the report adds a line for each leg with the resistance from one pin to the other along the routed metal, at the figures of Magic's default extraction style, ngspice(): 110 mohm/sq on Metal1, 88 mohm/sq on Metal2 to Metal5, 9 ohm a cut on Via1 to Via4 and 2.2 ohm a cut on TopVia1. Each grid step of wire counts its squares, each via array its cut resistance over its cut count, and the stacks at both pins count too. A primitive may give a pin taps, the points where its own metal leaves the pin for a device terminal, each with the resistance of that inner path at the same figures. At a pin with taps the leg runs on along the pin from the stack's landing to the nearest tap, in squares along the pin's longer side, and adds the tap's own resistance. A resistor array gives a tap at each active head, its Via1 array and its Metal1 stub from the head to the bus, 1.187 ohm at the gm stage's 2 um load (8 cuts, and 1.10 um of a 1.96 um stub). Other metal inside the primitives does not count, and the pair gives no taps, since Magic gives the npn13G2 no wire resistance. `sg13layout.magic_rules` reads these figures from the kit's Magic tech file at run time, and `sg13layout.extraction` solves the wiring resistors of an extracted netlist between two nodes. A net with one pin, an unknown pin, two pins without a routed path between them, and a tap with a negative or non-finite resistance or off its pin fail. After the legs the report gives each leg's routed length, the grid metal on the shortest path between its two pins, which the feedback path's length is read from. A primitive's pin on Metal3, such as a group mirror's output bus, is handed to the router as `router.Bus` and reached through a Via3 array from a Metal4 pad, while a plain pin on Metal3 stays a port. The Metal5 pad of a stack onto TopMetal1 is as wide as the net's own current needs at the LEF's rating, and a gap under the wide-metal space between two shapes of one net is filled out to the grid.

The gm stage's legs against `signoff extract` with `parasitics = "rc"`, solved between the same two points, are below, from the route report of commit df84aa0. `tests/test_gm_stage.py` holds each resolved leg within 20 %. The output legs read 12 % low, mostly because Magic puts 2.58 ohm in the load head's poly contact, between the rppd terminal and the Metal1 head, which no tap counts (the kit's Magic file gives 15 ohm a poly contact, and the rppd model may already hold its heads' contacts, which was not traced). A and B interleave in each array, so their heads' taps are no mirror images, and the two sides of a leg differ by the bus between the heads, 0.31 ohm on the load, as in the extraction. Magic gives the npn13G2 no wire resistance, so the pair's collector and base sit on their port's node and those legs are not resolved.

| leg | router, Magic's figures | extracted |
|---|---|---|
| OUTP, OUTN, load to port | 17.71 and 17.40 ohm | 20.19 and 19.88 ohm |
| EP, EN, emitter to degeneration | 14.07 and 14.36 ohm | 15.54 and 15.03 ohm |
| OUTP, OUTN, collector to load | 14.02 and 13.71 ohm | not resolved |
| INP, INN, base to port | 10.48 ohm | one node |

### Current check (`sg13layout.current_check`)

`make check-current` traces each net of every routed cell from the point in its table through Metal1 to TopMetal2 and the cuts between them, and judges only the router's own shapes, so a supply strap's stack is judged on every level down to the pin it lands on. On Metal3, Metal4, Metal5, TopMetal1 and TopMetal2 the narrowest part of the net must carry its current at the LEF rating. On each of Via1 to Via4, TopVia1 and TopVia2 the smallest array must too, an array being cuts within the kit's array space of each other (V1.b1 or Vn.b1, and on the top cuts, which have no array rule, their space TV1.b or TV2.b). MIM and Vmim are not traced, so a capacitor array's plates join a net only through the array's own TopVia1 feeds, which are the primitive's and are not judged. A missing or garbled table or GDS, a tech LEF without one of the ratings below, a probe off the metal and a net without routed shapes fail.

| layer | rating (kit's tech LEF) |
|---|---|
| Metal3, Metal4, Metal5 | 2 mA/um |
| TopMetal1 | 15 mA/um |
| TopMetal2 | 16 mA/um |
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1 | 1.4 mA a cut |
| TopVia2 | 10 mA a cut |

The router's own Metal2 pads on the stacks from Metal1 pins are not judged yet.

### Antenna check (`sg13layout.antenna`)

`make antenna` runs the kit's antenna deck (`run_drc.py --antenna_only`), which sign-off's DRC leaves out, on every routed cell, that is every cell with a net table in `build/route/`. Each cell gets a run folder of its own under `build/antenna` and its own temp folder. Errors are counted from the items of the deck's report by rule, and a cell passes only with none. A missing GDS, deck or report, a report that can't be read, a run that exits non-zero with a clean report and a run over 600 s all fail. On commit 1c3b3f9 `gm_nx2_u2` passes with 0 errors in 2.5 to 2.7 s.

The deck flags a net whose metal area reaches 200 times its gate area (rule Ant.b, without a protection diode), the limit itself included. It adds each metal level to the ones below, so one wire over the limit breaks Ant.b on every level from Metal1 to TopMetal2.

### gm stage (`sg13layout.gm_stage`)

A degenerated differential gm stage, the amplifier's basic cell, proves the router. Along the horizontal axis sit an npn13G2 pair, a two-resistor load array, a two-resistor degeneration array and an NMOS tail mirror, each inside its own substrate ring, with the tail's output bus on the axis. The router joins them, and its ports are labelled boxes in the top cell. The subcircuit instances the four primitives' subcircuits, which the same file holds.

VCC and GND run on TopMetal2 straps across the cell, VCC on the axis with a stack down to each load's far end, and GND 4 um below the cells with a stack down to the tail's source bar. The rings join GND on the grid. `make check-current` on commit d13d5b0 gave the figures below, and the ring ties are judged at the full GND current, although they carry none.

| net | current | strap | stack | cuts on Via1 to Via4, TopVia1, TopVia2 |
|---|---|---|---|---|
| VCC | 2.430 mA (4 mA class) | 2.00 um at y = 0 | on A2 and B2, mirror images | 10 (no Via1, the pins are Metal2), 3, 2 |
| GND | 3.038 mA (4 mA class) | 2.00 um at y = -13.58 um | on the tail's source bar | 10, 3, 2 |

| parameter | meaning |
|---|---|
| `nx`, `units` | of the pair |
| `degeneration`, `load` | `[segments, w, l]` of each resistor of a series array |
| `tail_ratio`, `tail_w`, `tail_l`, `tail_fingers` | of the tail mirror, with one dummy at each end |
| `bias_ma` | the bias current into BIAS at typical, which sets the current classes at 1.215 times it (the rppd reference's rise at fast_cold_high) |

| pin | layer | meaning |
|---|---|---|
| INP, INN | Metal3 | bases, on the left |
| OUTP, OUTN | Metal3 | collectors and loads, on the right; OUTP is the collector on the P half, so it falls as INP rises |
| VCC | TopMetal2 | the strap on the axis, with stacks to the loads' far ends |
| BIAS | Metal4 | the tail mirror's diode input, below |
| GND | TopMetal2 | the strap below the cells, with a stack to the tail's source bar; every substrate ring joins it on the grid |

## The amplifier (`opamp`)

`miller_opamp` is a fully differential current-mode amplifier with simple-Miller compensation and shunt-shunt global feedback. It is drawn (`opamp.layout`), but its rows are held to its schematic until the drawn block meets its budgets. Each half runs from the input resistor Rin into a transimpedance gm1 stage with its local shunt resistor, then gm2, an emitter follower and the gm3 output pair, whose collector feeds the load through Rpad and the gm1 base through Rf. Cint with its series zero resistor runs from each gm3 collector back to the gm2 collector. Every tail is an sg13_lv_nmos mirror of 5/0.5 um units whose input unit hangs on one gate line. A current reference feeds the gate line, and a start-up detector holds the gate line low until VCC can carry the output stage.

The reference sums two currents in one sg13_lv_pmos mirror. A stack of two diode-connected npn13G2 takes the mirror's second branch. Eight npn13G2 units with their bases at the middle of the stack carry a delta-VBE current into R2, and a follower from the top of the stack carries a VBE current into R3. Both collectors return to the mirror's diode, so the diode carries the sum, which rises with temperature in one term and falls in the other. Ten output units copy the sum into the gate line. `tests/test_reference.py` holds the output within 1 % over the supply range, from -40 to 85 C and at the MOS and npn13G2 corners, all at the typical sheet, and within 2 % of the inverse of the rppd sheet at the corners that move it. A current set by the sheet alone keeps slow_hot_low at 0.82 of the supply-current corner, where the earlier reference of two rppd from VCC kept 0.68, because that one also followed VCC and the MOS corner. A 20 segment rppd in the eight units' collectors keeps their VCE under 1.5 V.

### Start-up

In a quasi-static sweep of VCC with every tail on, the gm3 pair passes 1.45 V from VCC of 1.41 V up to about 2.0 V at typical, 2.14 V at -40 C and 1.89 V at 85 C, because the tails pull E3 to ground before gm3 has base drive while the inputs hold the collectors near 1.55 V through Rin and Rf. The top of that window falls about 2 mV/K, as two VBE do. The start-up holds the tails off until VCC is above it, and ties the gm1 and gm3 collectors to their emitters until the tails carry current.

| part | what it does |
|---|---|
| detector | two diode-connected npn13G2 from VCC into 8 rppd segments give SENSE, two VBE under VCC; one reference unit into 7 segments of 717 ohm gives THRESHOLD, flat over temperature and sheet; a PMOS pair (40/0.5 um, two fingers) with a reference unit as its tail raises DETECT when SENSE passes THRESHOLD, into a 16 segment load and a 0.29 pF filter |
| hold logic | DETECT pulls HOLD low through an NMOS; HOLD has a 40 kohm pull-up and a capacitor from VCC, so it rises with a fast edge; RELEASE, its inverse, shorts one threshold segment for about 80 mV of hysteresis |
| hold | while HOLD is high a 20/0.13 um NMOS holds the gate line at ground |
| clamps | CLAMP has a 110 kohm pull-up and a capacitor from VCC, and a 1/0.5 um NMOS on the gate line pulls it down once the tails carry about half their current; while it is high, two 10/0.13 um NMOS tie COLP and COLN to E3 and two 2/0.13 um NMOS tie C1P and C1N to E1, since at full supply with little bias either pair would pass 1.45 V |
| kick | a 10/0.5 um NMOS pulls PGATE down until MIDDLE conducts, its gate pulled up by 120 kohm and a capacitor from VCC; it replaces the reference's start-up resistor |
| clamp | a diode-connected npn13G2 from DELTAC to MIDDLE holds the delta-VBE collectors within a VBE of MIDDLE on a fast edge |

The release therefore sits near VCC = 2 VBE + THRESHOLD, a little under it, since the hold lets go once DETECT reaches the inverter's threshold. With no reference current the pair has no tail and DETECT stays low, so a dead reference holds the tails off. The fault `enable_stuck` (`tests/faults/enable_stuck.patch`) ties the gate of HOLD's pull-down to ground, so the block never comes alive, and must fail `startup_settle`. The bench's live point therefore comes from a VCC sweep with HOLD pinned at ground, which a stuck enable does not reach. With the fault, `settle_pct` read 67.6 to 69.5 % at the three corners and at typical -40 C (`signoff sim signoff/miller_opamp.toml startup --schematic` on a copy with the patch applied, a patched copy of the change that brought the live sweeps).

| bench | how | prints |
|---|---|---|
| `opamp.measure.startup` | command bench: a quasi-static sweep of VCC from 0 V in 10 mV steps, a 1 ns and a 10 us ramp, each with the inputs at 0.62 VCC and at 1.55 V from the start, 100 ohm differential load; two live sweeps of VCC from 0 V with HOLD pinned at ground; an op with VCC at 0 V | `vce_max_v` over every npn13G2 and all six runs, each run's own, `settle_pct` (the larger distance of supply current and output common mode at each run's end from the live sweep's end in the same input mode), `vce_end_v`, `reverse_ma` |

Condition of use: with VCC at 0 V and the inputs at 1.55 V, current flows out of the block at its VCC pin through Rin, Rf and the gm3 pull-ups. The supply source or the driver must take it.

The figures below come from `signoff sim signoff/miller_opamp.toml startup --schematic --samples 0` and `signoff sim signoff/crossings.toml startup --schematic --samples 0` on commit 58b796d, which set the bench's reltol to 1e-4.

| case | `vce_max_v` | where | `settle_pct` | `reverse_ma` |
|---|---|---|---|---|
| typical | 1.355 V | 10 us ramp, inputs held | 0.004 % | 8.54 mA |
| slow_hot_low | 1.358 V | 10 us ramp, inputs held | 0.0003 % | 7.96 mA |
| fast_cold_high | 1.354 V | 10 us ramp, inputs held | 0.005 % | 9.18 mA |
| typical at -40 C | 1.347 V | 10 us ramp, inputs held | 0.009 % | 8.43 mA |
| slow and cold | 1.402 V | sweep, inputs held | 0.011 % | 7.78 mA |
| fast and hot, low supply | 1.387 V | 10 us ramp, inputs held | 0.003 % | 9.41 mA |
| passives fast | 1.404 V | 1 ns ramp, inputs tracking | 0.010 % | 9.35 mA |
| passives slow | 1.356 V | 10 us ramp, inputs held | 0.011 % | 7.85 mA |

With ngspice's default reltol of 1e-3 the 10 us ramps at -40 C stop with a time step too small at the release, so the bench runs with 1e-4. At ff, bcs, 2.375 V and -40 C, a case outside the corners and crossing cases, the ramp with the inputs tracking VCC stopped with 1e-4 too until the schematic took the block's cells with their dummies. On that schematic it finishes, and `tests/test_startup_misses.py` keeps the case as a plain test. The regenerative event at the release was not slowed, so the margin of that finish is unknown. Two reviews of the start-up are rows 20 to 27 of the design review; a dip of VCC into the window, a short dropout and the thin-oxide rating of the start-up's switches are open there.

`src/opamp/sizing.py` is the one parameter set, and `python -m opamp.schematic` (`make schematic`) writes `cells/opamp/miller_opamp.spice` from it and from the primitives' own netlist code, with `cells/opamp/miller_opamp.vce`, the collector and emitter nets of every npn13G2 that the op bench reads.

| part | sizing |
|---|---|
| gm1 | pair of 2 x Nx=2 a side, 3 mA tail, 2 x 225 ohm loads, 4 x 500 ohm shunt |
| gm2 | pair of 2 x Nx=1 a side, 1 mA tail, 2 x 275 ohm loads |
| follower | pair of 2 x Nx=1 a side, 1 mA sink a side |
| gm3 | pair of 2 x Nx=5 a side, 14.5 mA tail, 2 x 75 ohm pull-ups |
| Rf, Rin, Rpad | 240, 49 and 10 ohm, so Rf/Rin = 4.90 makes up for the padding's loss into 100 ohm and centres the gain window |
| Cint, zero resistor | 8 units of 5 x 5 um (0.31 pF), 35 ohm |
| bias | 0.234 mA a unit at typical (tails are named in units of 0.25 mA), the reference's output 1.17 mA |
| reference | PMOS mirror of 10/1 um units (two fingers), one diode, one stack branch and ten output units; npn13G2 Nx=1 for the two stacked diodes, the follower and the eight delta-VBE units; R2, R3 and the collector resistor of 4, 14 and 20 rppd segments of 1 x 2.5 um (717 ohm); start-up resistor of 24 segments of 0.5 x 4.56 um (60 kohm) in the enable's array |

Every device of the schematic sits in a cell of ours with its dummies and its ring (step 8 of the plan). `opamp.cells` gives each device group its primitive and parameters from `opamp.sizing`, and `opamp.schematic` instances the cells' own subcircuits, so no device stands flat at the block's top level. Where the library's catalogue holds a cell of the same primitive and parameters, the amplifier uses it. The others are the amplifier's own cells, which `opamp.schematic` writes into `cells/opamp/cells.toml`, `make layouts` builds and `signoff/primitives.toml` signs off alone with the library's. `tests/test_schematic.py` holds that every subcircuit the schematic instances is a signed-off cell's, text for text. `tests/test_gate_line.py` counts the diode units on the gate line against the sizing's five, one a tail, with `python -m opamp.measure.gate_line NETLIST`, which reads an extracted netlist too. The wires of the tails, the gm3 pair and the follower sinks are sized for each tail's largest current over the corners and the 85 C cases, rounded up to 0.1 mA (`opamp.sizing.LARGEST_MA`). `tests/test_largest_current.py` runs the op point at the six cases with a 0 V probe in every tail and holds each table value at most 0.1 mA over the largest current found. In its runs on the schematic committed with the table, the gm1, gm2 and gm3 tails peak at fast process and supply at 85 C (3.14, 1.10 and 15.10 mA) and the follower sinks at fast_cold_high (1.16 mA), where their outputs see the most VDS.

| device group | primitive | cell |
|---|---|---|
| gm1 pair, Nx=2, 2 a side | `pair` | `miller_opamp_gm1` |
| gm2 pair and follower pair, Nx=1, 2 a side | `pair` | `pair_nx1_u2`, two instances |
| gm3 pair, Nx=5, 2 a side, 7.6 mA a side | `pair` | `miller_opamp_gm3` |
| loads of gm1, gm2 and gm3, shunt, Rf, Rin, Rpad, zero resistor | `resistor_array` | `miller_opamp_load1`, `_load2`, `_load3`, `_shunt`, `_feedback`, `_input`, `_padding`, `_zero` |
| Cint, 8 units of 5 um a side in 4 rows | `capacitor_array` | `miller_opamp_cint` |
| gm1 and gm2 tails, 12 and 4 outputs on a diode each, 3.2 and 1.1 mA | `mirror` | `miller_opamp_tail_e1`, `miller_opamp_tail_e2` |
| follower sinks B3P and B3N with a diode each, 2.4 mA | `group_mirror` | `group_mirror_b3` |
| gm3 tail, one diode and 58 outputs, 15.2 mA | `group_mirror` | `group_mirror_e3_r2_i15p2` |
| reference PMOS mirror with the detector's tail and threshold units | `group_mirror` | `group_mirror_pmos_reference` |
| lower stack diode and the eight delta-VBE units, 3 x 3 | `ratio_group` | `ratio_nx1_u8_r3` |
| upper stack diode, follower, DELTAC clamp diode, the two sense diodes | `guarded_npn` | `npn_nx1`, five instances |
| reference, detector and enable resistors | `resistor_array` | `miller_opamp_reference`, `_detector`, `_enable` |
| detector's comparator, 40/0.5 um, two fingers, split | `mos_pair` | `mos_pair_pmos_w40_l0p5_f2` |
| start-up NMOS: kick 10/0.5, kick sense 2/1, hold logic 2/0.5 (three), gate-line switch 20/0.13, clamp sense 1/0.5, collector switches 2/0.13 (gm1, two) and 10/0.13 (gm3, two) | `guard_ring` with its device, box left out | `miller_opamp_kick`, `_kick_sense`, `_logic`, `_switch`, `_clamp_sense`, `_clamp_gm1`, `_clamp_gm3` |
| start-up capacitors: kick 5 um, hold and clamp 8 um, release filter 14 um | `guarded_capacitor` | `capacitor_single_w5`, `_w8` (two instances), `_w14` |

| pin | meaning |
|---|---|
| INP, INN | differential input, at VICM = 1.55 V (`opamp.sizing.VICM`, which a test holds every bench to), driven from a low-impedance source, as every bench but the S-parameter bench drives them; a source resistance lowers the phase margin, and 50 ohm a side brings it to the phase_margin row's limit |
| OUTP, OUTN | output after the padding resistors, into 100 ohm floating across OUTP and OUTN or AC-coupled, with no DC path from either output to ground or to another level, since such a path pulls the outputs down and the supply current over its row; the outputs sit at 1.539 V at typical, 1.472 V at slow_hot_low and 1.610 V at fast_cold_high (op bench, `signoff sim signoff/miller_opamp.toml op --schematic` on commit eb75119); OUTP is on the half of INP and falls as INP rises |
| VCC, GND | 2.5 V supply and ground |

`make hand-model` prints the hand analysis at the three corners, then the sizing direction. The analysis follows the reference paper on mm-wave InP DHBT operational amplifiers with strong global negative feedback (Section II, Theory): the closed-loop gain Rf/Rin with the padding divider and T0/(1 + T0), a Miller pole at the gm2 collector, the loop crossover near gm2 Rfi/(2 pi Cint Rf) and the inner unity-gain frequency gm3/(2 pi Cint). Each transconductance takes the npn13G2 model card's high injection, ideality and the temperature exponent of its emitter resistance. OIP3 comes from the distortion of gm3 and gm2 with the loop closed. Each pair's output intercept is its tail current raised by sqrt(1 + gm re), since its emitter resistance is local feedback. A three-node solve of one half at the tone frequency gives the current each stage carries per output volt (gm2's is mostly Cint's current) and the transimpedance from each collector to the output. Through the Miller loop and the global loop together, gm3's distortion is held down by about the DC loop gain rather than by T at 200 MHz. The model also gives the reference's spread, the supply current and the gm3 VCE at 5 to 30 % of the final bias. It refuses a DC loop gain of 1 or less, and `opamp.sizing` refuses a tail of an odd number of bias units, which the mirror would draw with two input units on the shared gate line and so at twice the current.

The model solves the reference for the stack's current. The eight delta-VBE units run where their VBE and R2's drop make the lower diode's VBE, and the follower where its VBE and R3's drop make the stack's two. The PMOS diode carries their sum, which each of the ten output units copies. VBE comes from the npn13G2 model card (saturation current with its temperature law, ideality, knee current and emitter resistance), and the start-up's kick is taken as off once the reference conducts, so it adds nothing to the stack.

`python -m opamp.hand_model --size` sizes the amplifier from the specification's rows with our margins: the gain in the middle of its window, 70 deg of phase margin by the model (which reads 9.5 to 15.6 deg above the loop bench), 19 dBm of OIP3 at the worst corner and at most 24 mA of supply current. The highest crossover allowed, 22.9 GHz, is Section II's 25 GHz loop at 350 GHz fT scaled to the npn13G2's fT. The crossover sets Cint, margin and OIP3 set gm3's tail, and the gain sets Rin. The gm1, gm2 and follower tails, Rf and the other resistors are taken as given. Cint steps only through the unit counts that the capacitor array draws in its four rows. The direction refuses a design whose gain leaves the row's window at any corner, and judges the supply current at each corner and at each corner at 85 C, the supply_current_hot case. On the specification it derives 8 units of Cint and Rf/Rin of 4.90, as committed, and a gm3 tail of 12.5 mA, against 14.5 mA committed, with no refusal. The committed tail stands because the model reads high at slow_hot_low: a scratch copy of the schematic of commit 208e2a7 with only the tail set to 12 mA read 18.29 dBm there on the two-tone bench, 0.71 dB under the model and 0.29 dB over the oip3 row, where we keep 1 dB. `tests/test_hand_model.py` names that value as moved, with its reason. While a refusal stands the command exits 1, and so does `make hand-model`.

Tests in `tests/test_hand_model.py` hold the model to ngspice at one point each, at typical unless a corner is named. The gate line's current and each of the reference's two branches are held within 5 % at all three corners, and the spread within a quarter, so a model with the corner temperatures swapped fails on the branches. The closed-loop gain is held within 0.15 dB of the ac bench. Against the loop bench, the crossover is held within a factor of 1.5, the phase margin within 4.5 deg, and T at 200 MHz within 3 dB, the last also at fast_cold_high. The supply current is held within 6 % of the op bench, and within the direction's 1 mA margin at each corner and at each corner at 85 C. gm3's VCE is held within 0.1 V of op points with the gate line fed 100, 30 and 5 % of its own current from an ideal source. Each pair's intercept is held within 6 % of a two-tone run of the pair alone, and the distortion transfers within 15 % and 10 deg of an ngspice ac run at 200 MHz at all three corners. `tests/test_twotone.py` holds the model's OIP3 within 1 dB of the two-tone bench and its IM3 at -15 dBm a tone within 2.5 dB, at all three corners. Six cases miss and stay as listed misses:

| case | hand model | ngspice | test holds |
|---|---|---|---|
| phase margin at typical | 82.0 deg | 69.4 deg (loop bench) | 4.5 deg |
| phase margin at fast_cold_high | 79.9 deg | 64.3 deg (loop bench) | 4.5 deg |
| gm3's VCE with the gate line at 5 % | 1.463 V | 0.825 V (the start-up's clamp still on) | 0.1 V |
| gm3's VCE with the gate line at 30 % | 1.386 V | 1.179 V | 0.1 V |
| supply current at fast_cold_high | 22.27 mA | 23.75 mA (op bench) | 1 mA |
| supply current at fast_cold_high at 85 C | 21.61 mA | 24.14 mA (op bench) | 1 mA |

The margin takes phase from the inner loop alone, the VCE leaves out the path from each gm3 collector through Rf and Rin to the inputs at VICM, and the supply current leaves out the 0.70 mA that leaves through Rin into the inputs' common-mode source at fast_cold_high. The model's supply current falls from cold to hot where the op bench's rises, and that is not explained yet. The supply figures are from the schematic of commit f20a373.

| bench | how | prints |
|---|---|---|
| `benches/op.sp` | operating point with the inputs at VICM and 100 ohm differential load; `opamp.measure.op` reads every npn13G2's collector and emitter from the VCE list | `idd_ma`, `vce_max_v` |
| `benches/ac.sp` | ideal differential source at the input pins, 100 ohm differential load, 1 MHz to 100 GHz | `gain_db` at 20 MHz, `bw_ghz` (the first fall 3 dB below that gain; a run with no fall in the sweep fails), `peaking_db` |
| `benches/twotone.sp` | two ideal tones at 200 and 205 MHz at the input pins, 100 ohm differential load, at -25, -20 and -15 dBm a tone at the load (input set for the nominal gain of 4); 100 ns of settling, then a window of 200 ns in 8192 samples, which holds whole periods of both tones and both IM3 products (195 and 210 MHz), no window function; `opamp.measure.twotone` takes the DFT at the exact bins | `oip3_dbm` = Pfund + (Pfund - PIM3)/2 at -15 dBm with the worse sideband, `fund_dbm`, `im3_dbm`, `oip3_fit_dbm` where line fits over the three levels meet, `fund_slope`, `im3_slope` |
| `benches/twotone_1ghz.sp` | the same at 1000 and 1005 MHz, -15 dBm a tone alone, 32768 samples | `oip3_dbm`, `fund_dbm`, `im3_dbm` |
| `benches/noise.sp` | ideal differential source at the input pins, inputs at 1.55 V, noiseless 100 ohm differential load; `noise` of v(outp, outn) against the source at 190, 200 and 210 MHz; `opamp.measure.noise` refuses a missing or garbled file, a sweep that misses 200 MHz and any density that is not positive (NaN included) | `vn_nv_rthz` (input-referred at 200 MHz), `out_nv_rthz` |
| `benches/sparam.sp` | differential two-port against 100 ohm; port 1 at the input pins, 1.55 V common mode and a differential source through 50 ohm a side; port 2 a floating 100 ohm Thevenin source across the outputs with no DC, so the outputs keep their DC point; two ac runs, each port driven in turn with the other terminated, 9.46 MHz to 20 GHz at 40 points a decade with 20 MHz on the grid; `opamp.measure.sparam` forms the power waves and S = B A^-1 | `k_min` (the least Rollett K from 10 MHz to 20 GHz), `k_min_at_ghz`, `mu_min`, `mu_min_at_ghz`, `s21_20mhz_db` |
| `opamp.measure.loop` | command bench: finds Rf's terminal on FBP and FBN by a walk from COLP and COLN through resistors, moves it onto a new node and inserts a differential Tian probe (series voltage and shunt current injection, the N half in opposite phase), then T = (Tv Ti - 1)/(Tv + Ti + 2); an ngspice run that takes over 300 s fails (`--timeout`) | `pm_deg` (the least over every 0 dB crossing of the distance from the phase of T to the nearest odd multiple of 180 deg, so a loop that leads reads as one that lags by as much), `crossover_ghz`, `t200_db`, `gm_db` (only where the phase of T passes -180 deg inside the sweep), `t0_db` |

The two-tone measurement refuses a record whose samples are off a uniform grid, whose count is not a power of two or whose window does not hold whole periods of both tones, and a run whose fitted slopes lie outside 1 +- 0.1 for the tones and 3 +- 0.3 for IM3. It also refuses a tone plan where an IM3 product falls on the bin of a tone, of the other product or of the 2nd to 5th harmonic of either tone, a harmonic above half the sample rate taken at the bin it aliases to, since such a bin cannot be told apart from the product. `tests/test_twotone.py` holds it to two tones through y = a1 x - a3 x^3, whose intercept is known exactly from the input intercept amplitude sqrt(4 a1 / (3 a3)), and runs the deck at the three corners. In that run (`pytest -s tests/test_twotone.py` at commit 2288998) the numerical floor at the IM3 bins of a linear stand-in sat at -208.6 dBm, 79 dB under the least IM3 of any corner and level (-129.4 dBm), and 200 ns of settling or half the step moved OIP3 at typical by 0.001 dB or less. The stand-in has the amplifier's ports, a gain of 4 and a 5 GHz pole, and is not a small-signal copy of every device, so it gives the floor of the method (step, interpolation and DFT) and not that of the amplifier's own fast nodes. A run of the 1 GHz deck on the stand-in sits at least 20 dB under the same least IM3.

The noise bench leaves the load noiseless, since its noise belongs to the next stage (a plain 100 ohm load adds 0.0007 nV/sqrt(Hz) at typical). `tests/test_noise_bench.py` runs the deck's own lines on a stand-in of known noise, which it reads to 1e-4, and holds a hand count of the main contributors at typical within 30 % of the bench in power. The count reads 2.02 nV/sqrt(Hz), 83 % of the bench's power. Rin leads with 33 % of the power, then gm1's base resistance with 23 %, its collector shot noise with 13 %, its emitter resistance and Rf with 7 % each, and its base shot noise with 0.2 %. Most of the rest (9.6 %) is listed by ngspice under npn13G2's parasitic base resistance, and reads as a second emitter resistance. The shunt, gm1's load and gm2 give 5 % between them. No device's contribution was negative or NaN at any corner, so the kit's trap of negative thermal noise in a fully-on switch does not touch the signal path.

The ac bench drives the input pins from an ideal source, so its gain A and S21 (from a 100 ohm source into the same load) differ by the input match, S21 = A (1 + S11). `tests/test_sparam_bench.py` holds S21 at 20 MHz to the ac bench's gain corrected that way within 0.2 dB at typical, and checks on the same data that mu > 1 exactly where K > 1 and |Delta| < 1. It also holds the deck's port algebra to a non-reciprocal stand-in of known S-parameters, and the post script to two-ports computed by hand.

`signoff sim signoff/miller_opamp.toml noise sparam ac --schematic --samples 0` on commit 356e132 gave these figures for the two stretch rows, both met on the schematic.

| figure | typical | slow_hot_low | fast_cold_high |
|---|---|---|---|
| input noise at 200 MHz (input_noise, at most 4.0 nV/sqrt(Hz)) | 2.22 nV/sqrt(Hz) | 2.66 nV/sqrt(Hz) | 1.77 nV/sqrt(Hz) |
| least K, 10 MHz to 20 GHz (rollett_k, at least 1) | 1.391 at 20 GHz | 1.486 at 11.9 GHz | 2.80 at 20 GHz |
| least mu | 1.142 at 18.9 GHz | 1.188 at 10.6 GHz | 1.248 at 20 GHz |
| S21 at 20 MHz | 12.01 dB | 12.24 dB | 11.72 dB |
| ac bench gain at 20 MHz | 12.05 dB | 11.90 dB | 12.15 dB |

The input impedance of 99.2, 108.3 and 90.8 ohm moves S21 from the ac bench's gain by -0.04, +0.34 and -0.43 dB, and with that correction the two benches agree within 0.0003 dB. At typical the least K falls on the band's top point. A scratch run of the deck swept to 100 GHz read 1.391 at 19.8 GHz, 1.436 at 22.2 GHz and 21.8 at 100 GHz, so K dips near 20 GHz and then rises.

### Bias block (`opamp.layout_bias`)

The reference, the start-up and the enable sit in one routed cell, `miller_opamp_bias`, which holds no differential net. Only the gate line, CLAMP, VCC and GND leave it. `opamp.layout_bias.bias(layout, tech)` builds it into a layout shared with the top cell. It takes the block's 22 instances with their nets from `opamp.schematic` and builds each cell with the library's primitive function under the name and parameters that `opamp.cells` gives, so the cells placed are the signed-off ones. `klayout -zz -r scripts/build_bias.py -rd out=DIR`, in the environment of `make layouts`, builds the block alone.

Three rows stand between a GND bar along the bottom edge and a VCC bar along the top, each cell in its own ring as built, 2 um apart.

| row | cells, left to right |
|---|---|
| top | the reference's PMOS mirror, the stack diode over the VBE follower, the delta-VBE ratio group, the DELTAC clamp diode over the kick sense, the reference resistors, the kick and the kick capacitor |
| middle | the gate-line switch, the clamp sense, the clamp capacitor, the two sense diodes one over the other, the comparator, the release filter capacitor, the detector resistors, the three hold logic NMOS and the hold capacitor |
| bottom | the enable's resistor array |

| pin | layer | meaning |
|---|---|---|
| GATE | Metal3 | the reference's ten output units with the gate-line switch and the clamp sense, on the left edge |
| CLAMP | Metal3 | the clamp line to the four collector switches in the strip, on the left edge |
| VCC, GND | Metal2 | 2 um bars along the top and bottom edges, as wide as the block, the top cell's supply landings |

The router joins all 19 nets. VCC and GND are classed at 3 mA, the gate line at ten reference units of 0.117 mA taken 1.3 times for fast_cold_high (1.52 mA), and every other net at one unit. Where a stack of the net's class does not fit on a pin, the block draws a little metal inside the cell's ring before routing. A guard-ring NMOS whose source is on GND has its source bar tied down to the ring, and GND lands on that strap. Each guard-ring device's drain bus goes on up across the ring, and its gate line is widened to a column of Via1 and a Metal2 landing over the ring's left side. A diode-connected npn13G2 has its collector and base strapped on Metal2. The five Via1 of a gate landing are the block's and not the router's, so the current check does not see them; they are rated 2 mA and a gate draws no current.

| figure (commit 313af2f) | value |
|---|---|
| outline | 218.1 x 100.52 um |
| routed length, 19 nets | 2061.5 um; VCC 344.0 um, GND 433.0 um, GATE 63.0 um |
| `signoff run --only drc,lvs,pex` on a configuration of this cell alone | no DRC violation; 292 devices and 4 ports match, dummies included; 1267 fF of wiring |
| `python -m sg13layout.checks` | all 16 placed cells pass |
| `python -m sg13layout.current_check` | 89 passed; the closest is VCC's Metal5 stack pads at 1.00 times 3 mA |

The bias block alone, at 21,923 um², is larger than the block's stretch row for area (20,000 um²), so that row will be missed. `tests/test_layout_bias.py` builds the block and holds its lines to the schematic's, its cells to the signed-off ones, its four pins to their layers and edges, and the layout and current checks.

### Top cell (`opamp.layout`)

The top cell `miller_opamp` places the strip's cells on one horizontal axis with the bias block at its right end, and the router joins them. `klayout -zz -r scripts/build_opamp.py -rd out=DIR`, the last step of `make layouts`, writes `gds/miller_opamp.gds`, `route/miller_opamp.txt` and `route/miller_opamp.nets.toml`, and the block's schematic is the committed `cells/opamp/miller_opamp.spice`. Each cell is built by the library's primitive function under the name and parameters that `opamp.cells` gives. Cells that hold both halves are centred on the axis with A above and B below. The input array and the follower sinks are flipped, and the gm1 and gm2 tails are turned so that their output bus stands across the axis. The collector clamps sit above and below the right end of their pair.

Differential nets are mirrored pairs and the tails are symmetric nets. The parallel arrays bring one end of each resistor out on the far side of the axis, so INP lies below the axis and INN above, and OUTP, OUTN, ZP and ZN are routed one after the other. The gain path's landings on the arrays sit midway between the A and B heads, so both sides' legs are equal. VCC on the axis and GND below the strip run on TopMetal2 straps with stacks on the gm3 pull-ups and the gm3 tail. The lighter branches run on the grid at their own currents to TopMetal1 rails, which the straps join through TopVia2. The rails, their joins and the gate line's Metal5 spine are the cell's own metal and are not judged by `make check-current`. The router takes a class above a net's current where a leg needs low resistance (`class_ma`). A circuit net may be routed as branches of their own currents that meet only through the primitives' metal; the net table names each branch's net, and the current check judges each branch on the routed metal it reaches and fails branches that meet in routed metal.

| port | layer | where |
|---|---|---|
| INN, INP | Metal3 | left edge, INN above the axis |
| OUTP | Metal4 | top edge, over the padding |
| OUTN | Metal4 | bottom edge, over the padding |
| VCC, GND | TopMetal2 | the straps, across the cell |

| order from the left (commit c5392db) | cells |
|---|---|
| strip | input, Rf, the gm1 tail, gm1 with its clamps, shunt, gm1's load, gm2, the gm2 tail, gm2's load, padding, the gm3 tail, gm3 with its clamps, the pull-ups, zero resistor, Cint, follower, sinks |
| right end | the bias block |

Rf and the gm1 tail sit left of gm1, so C1 crosses only the shunt and gm1's load. Each TopMetal1 rail is doubled on TopMetal2 and tied to it by 2 x 2 TopVia2 arrays every 20 um, and the lower GND rail is tied the same way to the GND strap over it. The gm3 tail lands on the strap at three places along its source bar, and the gate line's Metal5 spine is 4 um wide. The figures below are of the first drawn order, commit 1d46cef, unless a line names c5392db.

| figure (commit 1d46cef) | value |
|---|---|
| outline | 1052.14 x 131.50 um |
| `signoff run signoff/miller_opamp_layout.toml --only drc,lvs,pex,faults` | no DRC violation; LVS matches, dummies included; `feedback_open_lvs` caught (FBP splits into 3 rppd ends and 1 npn13g2 base) |
| `make check-layout`, `make check-current`, `make antenna` | 108, 506 and 1 items pass |
| input leg, a side | 2.594 ohm, 19.5 um |
| feedback path, a side (tap to Rf, Rf to the gm1 base) | 16.575 + 7.028 ohm, 216.0 + 74.5 um; the `feedback` bench reads 293.66 um with Rf's 3.16 um of bodies |
| output leg, a side | 2.527 ohm, 63.5 um |
| C1P, C1N routed | 169.5 um a side; 55.9 fF a side on a capacitance-only extraction |
| C1P, C1N on the rc extraction, commit c5392db | 50.04 and 48.93 fF, of which 30.1 fF a side is the cells' own metal (gm1's collector bus 13.9 fF, gm2's base bus 7.8 fF, each cell extracted alone) |
| feedback path, a side, commit c5392db | 21.4 + 4.9 ohm, 285.5 + 58 um |

The order misses the plan's budgets. C1 carries 55.9 fF a side against 10 fF, of it 13.6 fF to E1 (which runs within 2 um of C1 for 52 um) and 13.0 fF to FBP. At the plan's sensitivities the legs move the gain by about 1.7 dB against 0.15 dB, most of it in 9 ohm via cuts and the 216 um tap to Rf, and C2 puts 176 ohm in series with Cint against a 35 ohm zero resistor. `signoff sim` on the rc extraction at typical read the figures below, on the configuration with the layout set (a scratch copy, not committed). With the second order every GND piece sits 0.7 to 19.1 mV over the GND port (26.6 to 50.9 mV before), the VCC pieces still 19.8 to 41.2 mV under the VCC port, since the VCC rails join the strap only at their left end, and the tails' gate-to-source voltages lie within 17.5 mV of each other (73 mV before), most of it inside the gm3 tail. No order of today's cells meets C1's budget, so the buses on C1 inside gm1 and gm2 are to be redrawn. The block's rows therefore stay held to the schematic. Sign-off's rc extraction notes that Magic extracts no resistance in the wires to an npn13G2, and COLP and COLN come out as one node each and the feedback tap's 16.575 ohm a side is missing from the extracted netlist; that gap is the `tool:` row `npn_wire_resistance` in `signoff/pending`, and the router's leg figure stands in.

| bench at typical on the rc extraction | figure | CPU time |
|---|---|---|
| ac | gain 9.71 dB (schematic 12.05 dB), 10.37 GHz, 2.97 dB of peaking; with c5392db 10.93 dB, 11.69 GHz, 3.19 dB | about 1.5 min a run |
| op | 17.89 mA (schematic 20.66 mA), largest VCE 1.248 V; with c5392db 19.51 mA, 1.230 V | about 1.5 min a run |
| noise | 2.61 nV/sqrt(Hz) | 1.7 min |
| sparam | least K -0.32 at 8.0 GHz, least mu -0.17 | 4.1 min |
| loop | fails the phase_margin row at every corner, 42.0 deg at typical (schematic 68.8 deg), 49.6 deg at slow_hot_low and 35.2 deg at fast_cold_high with 6.2 dB of gain margin there, on commit eb75119 (the second order) with `.option klu` added to a scratch copy of the bench | over 5 min a run with the default solver (commit 1d46cef), 2.1 min with `.option klu` for the extraction and all three corners |
| twotone | none, its three-level run had not finished after sign-off's 30 minutes | over 30 min |

## Building

`make layouts` runs `scripts/build_primitives.py` under KLayout over the parameter sets in `sg13layout.catalogue`. Another table can be given as TOML with `-rd table=FILE`, one `[cells.NAME]` entry with `primitive` set to `pair`, `mirror`, `resistor_array`, `capacitor_array`, `guarded_capacitor`, `guard_ring`, `group_mirror`, `mos_pair`, `ratio_group`, `guarded_npn` or `gm_stage` and its parameters. `make layouts` builds the library's catalogue and then the amplifier's own table, `cells/opamp/cells.toml`, which `opamp.schematic` writes. A missing kit, a kit other than ihp-sg13g2, a PCell that refuses its parameters, or an unknown primitive, cell or parameter stops the build with a non-zero exit and a message that names it, and the cells of that build are removed from `build/` so that nothing half-written looks good.

Each klayout run gets a temp folder of its own (`build/tmp` under make, a fresh one for each build in the tests). When it loads, the kit's PCell library writes preprocessed copies of some PCells under fixed names such as `ptap1_code_pre.py` into the temp folder and deletes them again, so two runs started together in one temp folder can lose each other's files and come up without `SG13_dev`.

## Checks and benches

`make check-layout` runs our own geometric checks (`python -m sg13layout.checks GDS...`) on every built cell. Each must show a closed, contacted tap ring (pSD for the substrate, n-well for the n-well ring) that surrounds every device and carries a pin label. Every cell must hold devices, and a guard ring with its one device needs nothing more. For each matched primitive the centroids of all its groups (A, B and so on) must coincide within one grid unit (0.005 um), the order must be the common-centroid one (as many dummies at each end), and for the pair, the resistor array and the capacitor array the B pins must be the A pins mirrored about the centre line. Devices are found by their markers (emitter windows, channels, rppd bodies and MIM plates) and grouped by the pin labels on the net each one reaches, with resistor bodies conducting so that a whole chain is one net. Orders print dummies as `-`, for example `-ABBA-` for the smallest pair, and the capacitor array as rows from the top. A missing or unreadable GDS, a cell with no device markers, a cell it cannot place in a group and a device on no labelled net all fail. Where rings nest, the innermost one around every device is judged. In a block such as the gm stage, each primitive placed in it is checked the same way.

The two layout faults of the specification are patches under `tests/faults/`, planted by sign-off in a copy of the project, rebuilt with `make primitives` (the cells alone, since a wrongly drawn primitive can leave the top cell unroutable) and caught by `make check-layout`.

| fault | patch | caught as |
|---|---|---|
| guard_ring_removed | the mirror drawn without its substrate ring and the ring's ties to the source bar | `FAIL mirror_r1_w2_l0p5 ring: no closed guard ring around the devices` |
| pair_side_by_side | the pair drawn AABB | `FAIL pair_nx1_u2 order: -AABB-`, and its centroid |

The amplifier's three faults are patches of the same kind. Sign-off plants each in a copy, writes the schematic again from the patched generator or parameter set (`python -m opamp.schematic`) and runs the one row that must fail, on the schematic. `signoff run signoff/miller_opamp.toml --only faults`, run on the patches and parameter set of commit 356e132 before it was made, caught all three.

| fault | patch | must fail | read |
|---|---|---|---|
| enable_stuck | the gate of HOLD's pull-down tied to ground, so the enable never releases | startup_settle | 67.7 to 69.5 % at the three corners |
| miller_quarter | Cint cut to a quarter, 2 units a side in place of 8 | phase_margin | 15.1, 23.3 and 7.7 deg at typical, slow_hot_low and fast_cold_high |
| feedback_doubled | Rf doubled, 4 segments a side in place of 2 | gain | 17.95, 17.71 and 18.10 dB |

| bench | cell | prints |
|---|---|---|
| `benches/mirror.sp` | `mirror_r4_w10_l0p5` at 0.5 mA in, output held at the input's VGS | `ratio_error_pct` (magnitude), `ratio_deviation_pct` (signed) |
| `benches/pair.sp` | `pair_nx2_u4` at 1 mA a side, VCE near 1 V | `offset_mv` (signed, positive when side A needs the higher base voltage) |
| `benches/resistors.sp` | `resistor_s6_w4_l16`, extracted with wire resistance, vdd/25 across each resistor | `ratio_error_pct`, `ratio_deviation_pct` = 100 x (R_A / R_B - 1) |
| `benches/capacitors.sp` | `capacitor_w10_u8_r2`, both plus buses driven by one AC source at 1 MHz, each minus bus held at 0 V | `ratio_error_pct`, `ratio_deviation_pct` = 100 x (C_A / C_B - 1), from the imaginary part of each minus-bus current |

The arithmetic behind these figures is in `sg13layout.measure`, run as each bench's post script.

## Results

The figures below come from `signoff run signoff/primitives.toml` in `.ci/run` on a fresh clone of commit b0b2e05 (its `spec/table.md`). DRC, LVS and extraction passed on all twenty-one cells, and the configuration ended `SIGNOFF PASS`. LVS judges each guard ring's tie through the bulk of the device inside it.

| row | limit | worst | where |
|---|---|---|---|
| mirror_ratio | at most 2 % | 7.2e-5 % | fast_cold_high |
| resistor_ratio | at most 0.5 % | 0.048 % | fast_cold_high |
| capacitor_ratio | at most 1 % | 0.012 % | fast_cold_high |
| pair_offset_sigma (stretch) | at most 3 mV | 1.83 mV | typical, sigma of 20 samples |
| mirror_mismatch_sigma (stretch) | at most 1 % | 0.87 % | typical, sigma of 20 samples |
| resistor_mismatch_sigma (stretch) | at most 0.2 % | 0.131 % | typical, sigma of 20 samples |
| capacitor_mismatch_sigma (stretch) | at most 0.2 % | 0.043 % | typical, sigma of 20 samples |

The pair's offset sigma agrees with a hand estimate. The kit gives each npn13G2 a 10 % sigma on its area factor whatever its size (qarea in its mismatch library), which scales the saturation current. Four devices a side give 5 %, the difference of the two sides 7.1 %, and the offset VT x 7.1 % = 1.83 mV at 27 C.

The mirror's ratio error at the nominal point is only what extraction adds, because both drains sit at the same voltage. Its mismatch sigma is close to the stretch bar. With one reference unit against four output units of the same size, the reference carries four fifths of the variance, so a larger unit is the lever.

The routed gm stage `gm_nx2_u2` (`build/route/gm_nx2_u2.txt` from the same run's `make layouts`) has these routes, and `make check-current` passed every net, the closest being GND's Metal3 at 1.32 times its 3.04 mA.

| net | class | length | resistance | bends | vias |
|---|---|---|---|---|---|
| EP, EN | 2 mA | 49.5 um each | 25.1 ohm | 3 | 6 |
| OUTP, OUTN | 2 mA | 124.0 um each | 42.8 ohm | 5 | 9 |
| INP, INN | 0.5 mA | 17.0 um each | 17.0 ohm | 0 | 1 |
| TAIL | 4 mA | 28.0 um | 13.4 ohm | 3 | 6 |
| VCC | 4 mA | 197.0 um | 28.1 ohm | 7 | 9 |
| BIAS | 1 mA | 15.0 um | 23.1 ohm | 1 | 3 |
| GND | 4 mA | 113.5 um | 33.8 ohm | 5 | 14 |

The resistances are mostly via cuts (20 ohm a cut in the tech LEF), so the two-cut stacks of the inputs dominate theirs. A 2 mA wire of 1 um on Metal3 adds 0.103 ohm per 1 um of length.

The resistor array's ratio error is wiring. With capacitance-only extraction it read exactly zero at every corner, and with wire resistance A's links span 11 segment pitches against B's 9. One resistor of six 4 x 16 um segments is 6326 ohm from the model (260 ohm/sq over 4 squares a segment, plus 35 ohm um of head resistance over w at each end), and a run of the bench on a capacitance-only extraction, made while the array was drawn, read 6326.4 ohm. The kit scales the rppd mismatch as 1.5 %/sqrt(W L) on the sheet resistance and 0.01 um on each of w and l, which gives 0.20 % a segment, 0.080 % a resistor of six and 0.113 % on the ratio, against the 0.131 % of 20 samples (a sigma from 20 samples is good to about 16 %).

The capacitor array's unit of 10 um is 1.5 fF/um2 x 100 um2 plus 40 aF/um x 40 um = 151.6 fF, so eight units make 1212.8 fF. The bench reads 1233.9 fF at typical, and the 21 fF difference is the extracted plate-to-plate wiring capacitance. The kit gives each unit a sigma of 1 %/sqrt(area in um2), 0.1 % at 10 um, so eight units a side give 0.035 % and the ratio 0.050 %, against the 0.043 % of 20 samples. The remaining ratio error of 0.012 % comes from the exits: every column leaves through the gap on its right, so in ABBAABBA two B exit wires run beside a B strip while the last A column runs beside a dummy.

B devices of the pair are flipped about the centre line so that their straps mirror the A straps. Effects that depend on a device's orientation, such as implant tilt, are not in the kit's models, so the offset bench can't show them.

### Amplifier on the schematic

`signoff run signoff/miller_opamp.toml` in `.ci/run` on a fresh clone of commit f4f28bf measured every row that has a bench on the schematic, since the block had no layout then. Every row is met at every corner and sample, and each stays on the pending list until the drawn block meets them. The hand model's figures (`make hand-model` at the same commit) are beside them.

| row | limit | worst on the schematic | where | hand model at that corner |
|---|---|---|---|---|
| gain | 11.54 to 12.54 dB | 11.91 to 12.15 dB | slow_hot_low, fast_cold_high | 11.91, 12.21 dB |
| bandwidth | at least 1 GHz | 8.27 GHz | slow_hot_low | |
| phase_margin | at least 50 deg | 64.3 deg | fast_cold_high, inputs from an ideal source | 79.9 deg (a listed miss) |
| oip3 | at least 18 dBm | 20.67 dBm | slow_hot_low | 21.13 dBm |
| supply_current | at most 25 mA | 23.85 mA | fast_cold_high | 22.48 mA (a listed miss) |
| supply_current_hot (own row) | at most 25 mA | 24.05 mA | fast_cold_high at 85 C | |
| vce | at most 1.499 V | 1.333 V | fast_cold_high | |
| gain_mismatch | 11.54 to 12.54 dB | 11.95 to 12.06 dB | typical, 5 samples | |
| oip3_mismatch | at least 18 dBm | 23.34 to 24.39 dBm | typical, 5 samples | |
| vce_mismatch | at most 1.499 V | 1.245 V | typical, 5 samples | |
| oip3_1ghz (stretch) | at least 18 dBm | 8.22 dBm, missed | slow_hot_low | 9.03 dBm |

The rows hold with the input pins driven from a low-impedance source, as every bench but the S-parameter bench drives them. A source resistance lowers the phase margin, since it raises the loop gain and the crossover. With 50 ohm a side between each input pin and its source, the loop bench read 57.7, 63.1 and 51.0 deg at typical, slow_hot_low and fast_cold_high, and 49.7 deg in the passives-fast crossing case against 63.1 deg there with an ideal source, so that source brings the margin to the row's limit (`signoff sim` of the loop on the schematic of commit eb75119, with the source resistors added in a scratch copy of the bench).

The start-up of step 6 took the reference's start-up resistor away and added the detector's two reference units, which moved these rows a little. In the CI run of commit a73921d on a fresh clone the worst cases read 11.90 dB of gain, 8.10 GHz, 63.4 deg, 20.34 dBm of OIP3 at slow_hot_low, 23.75 mA, 24.14 mA at 85 C and a VCE of 1.352 V, and over the 5 samples 11.94 to 12.06 dB, 23.03 to 24.09 dBm and 1.240 V.

With every device in the block's cells (step 8), `signoff run signoff/miller_opamp.toml` on the working tree of commit 9bd0395 read the same worst cases to their printed digits (11.90 dB of gain, 8.10 GHz, 63.4 deg, 23.75 mA, 24.14 mA at 85 C and 1.352 V), with OIP3 at 20.35 dBm. The five mismatch samples read 11.96 to 12.06 dB of gain, 23.63 to 23.99 dBm of OIP3 and 1.253 V of VCE. Their draws fall on a netlist that now holds the dummies and the split units as devices of their own, so they are not the same samples as before. The start-up rows read 1.358 V (slow_hot_low) and 1.349 V (typical at -40 C), and every run settled within 0.013 %.

The two-tone records of the same run give OIP3 by the formula at each level, and the fits over the three levels.

| OIP3 | typical | slow_hot_low | fast_cold_high |
|---|---|---|---|
| at -25 dBm a tone | 24.68 dBm | 21.10 dBm | 28.88 dBm |
| at -20 dBm a tone | 24.59 dBm | 21.00 dBm | 28.80 dBm |
| at -15 dBm a tone (the oip3 row) | 24.30 dBm | 20.67 dBm | 28.54 dBm |
| where the fitted lines meet | 22.90 dBm | 19.23 dBm | 27.16 dBm |
| fitted IM3 slope | 3.08 | 3.08 | 3.07 |
| at 1000 and 1005 MHz, -15 dBm a tone | 13.32 dBm | 8.22 dBm | 18.96 dBm |

IM3 grows a little faster than the third power over these levels, since higher orders add to it near -15 dBm a tone, so the formula reads lower as the level rises and the lines of free slope meet 1.4 dB under it. The test that holds the formula within 1 dB of the fit at typical is a listed miss. The hand model puts T at 200 MHz at 31.2, 26.9 and 36.8 dB and its third-order intercept at 24.16, 21.13 and 28.00 dBm at typical, slow_hot_low and fast_cold_high.

Before the bias reference was changed, the same rows on the schematic of commit b9066a2 read OIP3 of 21.68, 16.59 and 27.18 dBm and a supply current of 19.17, 15.81 and 23.09 mA. With the old reference, two rppd from VCC into the gate line, the supply current ran 18 % under typical at slow_hot_low and 20 % over at fast_cold_high. The new one follows only the rppd sheet, so the same largest supply current leaves more current at slow_hot_low. Together with the larger gm3 tail and the smaller Cint, which raises the crossover, this lifted OIP3 at slow_hot_low by 4.1 dB.

### Mismatch spread on the schematic

`make mc RUNS=60` runs the op, ac, loop and two-tone benches at typical over RUNS fixed-seed mismatch samples, outside CI. It calls `signoff sim signoff/miller_opamp.toml op ac loop twotone --corner typical --schematic --samples RUNS -j JOBS --out build/montecarlo` with sign-off's default draw, so the samples carry seeds 1 to RUNS, and then `python -m opamp.measure.montecarlo`. That reads each sample's printed figures from its run folder (`run.log` and `post.log` of a deck bench, `command.log` of a command bench) and prints each figure's least and greatest with the seed where it fell, and its sigma. RUNS must be a whole number from 20 to 60, and any other value stops make before anything runs. JOBS is 4 unless given. No row of the loop has samples, but `signoff sim --samples` runs every bench it is given over the samples, the loop included. The summary fails on a missing sample folder, a figure missing from a sample, a garbled or non-finite figure and fewer samples than asked. Sigma is the sample standard deviation (n - 1), and all 17 figures matched sign-off's own `mismatch` lines of the same run to their printed digits.

The table comes from `make mc RUNS=60` on the schematic and benches of commit 356e132, with JOBS=4 (39 min of wall time, 157 CPU-minutes). The rows gain_mismatch, oip3_mismatch and vce_mismatch held at all 60 samples.

| figure | least | seed | greatest | seed | sigma | unit |
|---|---|---|---|---|---|---|
| `op.idd_ma` | 19.974 | 2 | 21.089 | 33 | 0.238 | mA |
| `op.vce_max_v` | 1.2277 | 48 | 1.256 | 55 | 0.0072 | V |
| `ac.gain_db` | 11.937 | 32 | 12.113 | 29 | 0.0462 | dB |
| `ac.bw_ghz` | 13.781 | 2 | 16.294 | 21 | 0.592 | GHz |
| `ac.peaking_db` | 0.014605 | 44 | 0.027691 | 24 | 0.00177 | dB |
| `loop.pm_deg` | 65.631 | 24 | 71.359 | 42 | 1.15 | deg |
| `loop.crossover_ghz` | 8.2941 | 2 | 9.1865 | 33 | 0.209 | GHz |
| `loop.t200_db` | 30.413 | 2 | 31.656 | 21 | 0.283 | dB |
| `loop.gm_db` | 12.98 | 44 | 14.114 | 2 | 0.236 | dB |
| `loop.t0_db` | 32.43 | 2 | 34.211 | 15 | 0.393 | dB |
| `twotone.oip3_dbm` | 23.027 | 2 | 24.653 | 33 | 0.333 | dBm |
| `twotone.fund_dbm` | -15.084 | 32 | -14.909 | 29 | 0.0457 | dBm |
| `twotone.im3_dbm` | -94.225 | 55 | -91.281 | 2 | 0.624 | dBm |
| `twotone.oip3_fit_dbm` | 21.453 | 2 | 23.265 | 33 | 0.376 | dBm |
| `twotone.fund_slope` | 0.99971 | 2 | 0.99983 | 55 | 2.34e-05 | |
| `twotone.im3_slope` | 3.0722 | 52 | 3.0884 | 48 | 0.00351 | |

The bandwidth in Hz (`ac.bw_hz`) is the same as `ac.bw_ghz` and is left out. Seed 2 is the least of crossover, T at 200 MHz, T0 and OIP3 alike, as OIP3 follows the loop gain.

### Crossing study on the schematic

`make crossings` on commit 21fb5b0 (the same parameter set) runs the op, ac, loop and two-tone benches through `signoff sim signoff/crossings.toml`, which is the block's configuration with four more corners, without mismatch samples. It is not part of CI. Every row is met in every case.

| case | MOS | npn13G2 | rppd, cap_cmim | VCC | temp | supply current | gain | phase margin | OIP3 | largest VCE |
|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss | wcs | wcs | 2.375 V | -40 C | 17.71 mA | 11.97 dB | 67.5 deg | 24.13 dBm | 1.279 V |
| fast and hot, low supply | ff | bcs | bcs | 2.375 V | 85 C | 21.85 mA | 12.12 dB | 71.5 deg | 23.51 dBm | 1.166 V |
| passives fast | ss | wcs | bcs | 2.5 V | 27 C | 22.68 mA | 12.06 dB | 63.6 deg | 24.22 dBm | 1.254 V |
| passives slow | ff | bcs | wcs | 2.5 V | 27 C | 19.23 mA | 12.02 dB | 75.9 deg | 24.33 dBm | 1.232 V |

The bandwidth reads 14.3 GHz or more in every case. The supply current at 85 C at each case's process, resistors and supply reads 22.77 mA at most (passives fast). The input common mode was not moved by 100 mV in this study, and the extracted block repeats the study once it is drawn.

## Layout of the repository

| folder | holds |
|---|---|
| `src/sg13layout/` | the library, the build, the checks and the bench measurements |
| `src/opamp/` | the amplifier's parameter set, schematic generator, hand model and bench measurements |
| `cells/` | the primitives' subcircuits and, in `cells/opamp/`, the amplifier's schematic and VCE list, generated by `make cells` and compared with the build by sign-off |
| `benches/` | ngspice decks |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | tests; `tests/cases/` our own inputs, `tests/faults/` deliberate test bugs; no test uses a file from elsewhere yet, and `tests/fixtures/` will be made for the first one |
| `doc/` | the design review table |
