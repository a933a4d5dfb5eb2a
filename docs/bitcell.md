# Bitcell

## Cell

The bitcell is a 6T cell drawn under the kit's ordinary logic rules, at the column pitch of 3.42 um and the row pitch of 1.18 um of the floorplan note. The 8x8 array and the ageing review are built from it.

| port | direction | meaning |
| --- | --- | --- |
| BL, BLB | inout | bitline pair, precharged to VDD for a read |
| WL | in | word line, high to read or write |
| VDD, VSS | supply | 1.2 V core supply and ground |

The left inverter drives the storage node Q, on the BL side, and the right inverter drives QB. The access devices connect Q to BL and QB to BLB while WL is high.

| instance | kind | width (um) | length (um) | role |
| --- | --- | --- | --- | --- |
| MPULLDOWN_L, MPULLDOWN_R | nmos | 0.30 | 0.13 | pull-down of Q and QB |
| MPULLUP_L, MPULLUP_R | pmos | 0.15 | 0.13 | pull-up of Q and QB |
| MACCESS_L, MACCESS_R | nmos | 0.20 | 0.13 | access from BL to Q and from BLB to QB |

The sizes live in cells/bitcell/bitcell.sizes, and the schematic cells/bitcell/bitcell.sch and the netlist are built from it as the sense amplifier's are. They are the floorplan note's sizes, set by the pitches. The pull-down is the widest device that the nmos strip carries, 1.5 times the access device, which keeps a read from lifting Q past the right inverter's trip point. The pull-up is the narrowest device, 0.75 times the access device, so that the access device overpowers it in a write. Every device has the least length. The safety distances below show how much mismatch these ratios stand.

## Layout

We draw the cell at 3.42 by 1.18 um (4.04 um2) in the arrangement of the floorplan note (sections Cell arrangement, Column pitch, Row pitch and Metal2 tracks). From the left, the cell holds the left nmos strip, the left pmos strip, the gap with both inverters' gate pads, the right pmos strip and the right nmos strip. The right half is the left half turned by 180 degrees.

- The access and pull-up strips narrow to 0.20 um and 0.15 um on their outer side. Each narrow part reaches from 0.07 um past the contact below to 0.07 um before the contact above, so each gate keeps Gat.d (0.07 to 0.09 um) to its jogs.
- Q runs on Metal1 from the nmos and pmos drains up to the right gate's pad. QB is its image, so that the two keep M1.b.
- The word line poly is contacted on the column edge. A Metal1 landing of 0.21 by 0.43 um and a Metal2 landing of 0.25 by 0.585 um carry it to the Metal3 word line in the middle of the row.
- Ground reaches Metal3 on the row edges through a stacked landing on the column edge.
- Bitlines and the two supply tracks run on Metal2.

cells/bitcell/bitcell_layout.tcl draws the cell with the layout library's words for cells drawn shape by shape, in lib/taysize/layout/drawn.tcl. `strip` draws a diffusion strip with its contacts and narrows it round a narrower device, and it refuses a gate closer than Gat.d to a jog or Cnt.f to a contact, and a strip narrower than Act.a or than a contact allows. `half` draws the left half and again turned by 180 degrees. Shapes on a cell's edges are drawn whole, and the mirrored neighbour draws them again on top. The build checks the drawn devices against the netlist and requires Magic's DRC to find nothing.

The cell holds no well or substrate tie. The 4x4 tile, cells/tile4x4/, mirrors it in columns and rows, so that every abutment is drawn and checked. Below the cells the tile carries a tie row, an NWell band 0.46 um below the row edge (NW.d) that joins the columns' wells (NW.b1), with an ntap strip inside the band by NW.e and a ptap strip below it by NW.f. The supply tracks drop to the ntap strip, and the ground landings drop to the ptap strip. A Metal2 strap left of the tile joins the ground lines of every row edge. lib/taysize/tile.tcl writes the tile's netlist of 16 bitcells for LVS.

| tile port | meaning |
| --- | --- |
| BL0 to BL3, BLB0 to BLB3 | bitlines of the four columns |
| WL0 to WL3 | word lines of the four rows |
| VDD, VSS | supply and ground |

### What was checked

`signoff run signoff/sram8x8.toml --only drc,lvs,pex -j 2` on commit 102082b gave these.

| check | bitcell | tile4x4 |
| --- | --- | --- |
| kit DRC, full deck, no density | LU.a and LU.b only | no violation |
| LVS, pins and sizes | 6 devices, 5 ports match | 96 devices, 14 ports match |
| extracted wiring | 3.30 fF | 46.72 fF |

The lone cell fails LU.a and LU.b because it has no tie, and the tile with its tie row passes them. A tie needs about 0.72 um between the mirrored nmos strips, where there are 0.54 um, and none fits between the nmos and pmos strips under the NWell rules. The lone cell's failure stays on the pending list as a row of the tool, since signoff judges a lone cell as a block whose wells are tied inside it and has no setting for a slice whose array carries the ties, and the tile's run of the full deck stands in. In the lone cell the two pieces of VDD and of VSS are joined by the level above, and the NWell and the substrate are labelled as VDD and VSS.

`signoff extract signoff/sram8x8.toml bitcell` gives every device its sizes file's width and length, which tests/test_drawn.py holds. These are drawn widths, and we did not study the printed width of the narrowed devices, an open point of the floorplan note.

signoff's area figure is the bounding box of all shapes, in the CI run of commit 5465dc7 8.232 um2 for the bitcell and 107.23 um2 for the tile with its tie row and strap, since the cell draws edge shapes whole and its NWell reaches 0.46 um past the row edge. The pitch is 4.04 um2 per cell, and the 16 cells of the tile cover 64.57 um2.

## Benches

We measure the read and write margins as the safety distance of the reference on SRAM dynamic stability (A Robustness Optimization of SRAM Dynamic Stability by Sensitivity-based Reachability Analysis, the safety distance for read and for write). The distance is the Euclidean distance, in the plane of V(Q) and V(QB), from the state at the end of the word line pulse to the separatrix of the cell. It is positive on the safe side.

benches/bitcell/distance.py is a command bench of signoff/sram8x8.toml. It reads the extracted netlist that signoff gives it and finds each device by its terminal nets, since extraction renames devices. Q and QB are the nets behind the access devices that WL gates from BL and BLB. It shifts each device's threshold by three sigma in the direction that hurts the operation. Sigma is the one-device constant of sizing/mismatch.txt over the square root of the device's gate area, 58.0 mV for a pull-down, 71.0 mV for an access device and 48.2 mV for a pull-up. A series gate source carries each shift, because the kit's device subcircuit fixes its own threshold offset.

- **Read.** The cell holds its value, and the word line is high for 5 ns between its 50% points with 50 ps edges. Both bitlines are held at vdd.
- **Write.** The cell holds the opposite value, and the word line is high for 1 ns. The write driver is not built yet, so ideal sources stand in for its levels: the bitline of the side written low sits at 0 V and the other at vdd.
- **End state.** We take it where the word line starts to fall, the most disturbed state of a read.
- **Separatrix.** We release cells with the word line off and both bitlines at vdd, and see to which side each settles within 5 ns. We search along 13 lines from the end state, 15 degrees apart, about the direction towards the diagonal. Each line is bisected 10 times, so a crossing is known to about 1.5 mV. The distance is the least distance from the end state to the line through neighbouring crossings.
- **Senses.** Each operation is measured for Q low and Q high at the end of the pulse, and the bench prints the worse as `distance_mv`.
- **Failures.** A run that does not converge, a cell that does not settle, or a cell that ngspice starts away from its initial condition fails the bench with a message and no figure. With a single iteration for the initial point, ngspice once started the cells elsewhere without an error, so the bench compares each cell's state at time 0 with its initial condition. The decks integrate with Gear, because the trapezoidal rule stopped on too small a time step in 2 of 99 release runs.

benches/bitcell/hold.sp prints the current from the supply and both bitlines, word line low and bitlines at vdd, for a cell holding each value, at 27 C and 85 C.

### Adverse patterns

A plus shift raises the threshold's magnitude and weakens the device, and a minus shift strengthens it. Both tables are written for Q low at the end of the pulse, and the other sense mirrors them.

Read, Q storing 0:

| device | shift | why |
| --- | --- | --- |
| MACCESS_L | -3 sigma | it pulls Q up from BL |
| MPULLDOWN_L | +3 sigma | it holds Q low against the access device |
| MPULLUP_L | -3 sigma | it lifts Q once QB starts to fall |
| MPULLDOWN_R | -3 sigma | a stronger pull-down lowers the trip point of the inverter driven by Q |
| MPULLUP_R | +3 sigma | a weaker pull-up lowers the same trip point |
| MACCESS_R | +3 sigma | it keeps QB at BLB's vdd |

Write, 0 into Q, with Q high and QB low before the pulse, BL at 0 V and BLB at vdd:

| device | shift | why |
| --- | --- | --- |
| MACCESS_L | +3 sigma | it discharges Q into BL |
| MPULLUP_L | -3 sigma | it holds Q high against the access device |
| MPULLDOWN_L | +3 sigma | it pulls Q down once QB rises |
| MACCESS_R | +3 sigma | it lifts QB from BLB |
| MPULLUP_R | +3 sigma | it lifts QB once Q falls |
| MPULLDOWN_R | -3 sigma | it holds QB low until Q falls |

### Second simulation

At tt, tests/test_distance.py scales every shift by a factor k and bisects on k for the point where the printed distance crosses zero. It then runs a plain transient of the committed cell, with the shifts applied by instance name in the test's own code. At 0.98 times that k the cell keeps its value through the read and takes the written value, and at 1.02 times the read flips the cell and the write fails. The distance crosses zero at k = 2.773 for read and 3.383 for write, each known to within 0.016, on the working tree of commit 386df46. A deliberate test bug that flips the sign of the distance fails this test, and so does one that doubles every shift, each applied to a copy of the bench.

## Results

The distances and hold currents are from the run of `.ci/run` on a clean clone of commit 5465dc7 with CI=true and an empty HOME, pinned to two cores, on the extracted netlist. They equal those of `signoff sim -j 2 signoff/sram8x8.toml read write hold` on commit 386df46. Both senses give the same value at every corner.

| corner | read distance (mV) | write distance (mV) |
| --- | --- | --- |
| limit | at least 0 | at least 0 |
| tt | 620.42 | 768.18 |
| ss_cold | 562.87 | 683.48 |
| ss_hot | 555.94 | 683.48 |
| ff_cold | 678.91 | 852.72 |
| ff_hot | 659.70 | 850.82 |

Both rows hold at every corner with every device shifted three sigma against the operation. The read distance is least at ss_hot and the write distance at the slow corners. The write finishes within the pulse at every corner, so the write distance is that of the fully written state, and at ss_cold and ss_hot the separatrix moved by less than one bisection step. By the second simulation, the read holds up to about 8.3 sigma of shift at tt and the write up to about 10.1 sigma.

| process and supply | hold current at 27 C (pA) | hold current at 85 C (pA) |
| --- | --- | --- |
| tt, 1.2 V | 17.52 | 186.75 |
| ss, 1.08 V | 1.27 | 12.57 |
| ff, 1.32 V | 193.56 | 1715.1 |

The hold current is a stretch row with no limit.

## Not built yet

The precharge, the write driver, the column and the 8x8 array with its pattern bench are not built, and the pattern row stays on the pending list under sram8x8:spec:pattern. The write bench drives the bitlines from ideal sources until the write driver exists.
