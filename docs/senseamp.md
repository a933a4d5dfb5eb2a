# Sense amplifier

The sense amplifier `senseamp` is a StrongARM latch with PMOS input isolation and buffered outputs. It decides which of two precharged bitlines sits lower when SAE rises, and it is pitch-matched to two bitcell columns. Its specification is the locked limits file of the sense amplifier, and `signoff run signoff/senseamp.toml` judges it on the extracted netlist at five corners.

## Circuit

| port | direction | meaning |
| --- | --- | --- |
| BL, BLB | in | bitline pair, precharged to VDD |
| SAE | in | sense enable, high to decide |
| Q, QB | out | buffered decision, Q high when BL is above BLB |
| VDD, VSS | supply | 1.2 V core supply and ground |

While SAE is low the isolation devices MPISO_L and MPISO_R connect the bitlines to the input gates INP and INN, and the reset devices hold LN, RN, X and Y at VDD. When SAE rises the isolation devices open, the tail MNTAIL turns on, and the input pair MNIN_L and MNIN_R discharge X and Y at rates set by the stored input voltages. The cross-coupled pairs MNLAT and MPLAT then regenerate LN and RN to the rails, and the inverters MPOUT and MNOUT drive Q and QB. With BL above BLB, X falls first, LN falls, and Q rises.

| instance | kind | finger width (um) | fingers | length (um) | role |
| --- | --- | --- | --- | --- | --- |
| MPISO_L, MPISO_R | pmos | 0.15 | 1 | 0.13 | input isolation, gate on SAE |
| MNCAP_L, MNCAP_R | nmos | 1.00 | 1 | 0.50 | hold capacitor on INP and INN |
| MNIN_L, MNIN_R | nmos | 2.00 | 4 | 0.13 | input pair |
| MNTAIL | nmos | 0.45 | 2 | 0.13 | tail |
| MNLAT_L, MNLAT_R | nmos | 1.00 | 2 | 0.26 | latch, nmos pair |
| MPLAT_L, MPLAT_R | pmos | 0.30 | 1 | 0.13 | latch, pmos pair |
| MPRST_L, MPRST_R | pmos | 0.30 | 1 | 0.13 | reset of LN and RN |
| MPRSTX_L, MPRSTX_R | pmos | 0.30 | 1 | 0.13 | reset of X and Y |
| MPOUT_L, MPOUT_R | pmos | 0.60 | 1 | 0.13 | output inverters |
| MNOUT_L, MNOUT_R | nmos | 0.30 | 1 | 0.13 | output inverters |

The sizes live in cells/senseamp/senseamp.sizes, one line per instance. The schematic, the netlist and the layout are all built from that file. The layout redraw re-fingered the input pair and the hold capacitors without changing their areas, and cut the tail from 2.0 um to 0.9 um of width, for the reasons given under layout and results. The hand sizing below describes the first sizes.

The isolated input gates float once SAE rises. When the tail node falls from about VDD minus a threshold to ground, the gate-source capacitance of the input pair drags the floating gates down with it, and the input pair loses most of its overdrive. In our first schematic runs the input gates fell from 1.1 V to 0.5 V at ss_cold and the decision took over a nanosecond. The hold capacitors MNCAP_L and MNCAP_R, nmos gates tied to VSS, divide that coupling. They also load the bitline while SAE is low, and with the input pair's overlaps and the wiring each bitline sees 18.3 fF through the amplifier after extraction at tt (see the datasheet below), which the array's timing must allow for.

## Enable path

The enable path was settled by a sweep before any sizing (design review finding DR7). The two candidates were direct drive, where SAE drives the tail, the reset devices and the isolation gates, and a separate isolation input ISO that the array asserts a fixed setup time before SAE. The sweep measured ss_cold delay, tt energy and ff_cold kickback at schematic level with the decide bench's definitions, counting the drive of every enable source on its rising edge and taking the kickback reference before the first of ISO and SAE moves.

The table is the result of `tclsh studies/enable_path/run.tcl` on the committed netlist, at schematic level.

| candidate | setup (ps) | ss_cold delay (ps) | tt energy (fJ) | ff_cold kickback (mV) |
| --- | --- | --- | --- | --- |
| A, isolation on SAE | none | 373 | 57.5 | 8.6 |
| B, isolation on ISO | 30 | 371 | 57.5 | 7.1 |
| B, isolation on ISO | 60 | 371 | 57.4 | 7.0 |
| B, isolation on ISO | 100 | 371 | 57.4 | 7.0 |

For candidate B the bitline precharge is released 100 ps before ISO, so that the precharge switch does not absorb the kick of the ISO edge.

We chose direct drive. Both arrangements meet the delay, energy and kickback rows at schematic level with the same sizes, and they differ by 2 ps of delay and 1.6 mV of kickback. Direct drive keeps the port list of the plan and puts no setup requirement on the array's timing, so the sense amplifier has one timing input. The race at ff_cold, where the tail turns on before the isolation devices are fully open, costs about 1.6 mV of kickback against the 20 mV limit.

## Hand sizing

We sized the cell from the offset rows first, because offset sets the input area, and then checked delay, energy and kickback at schematic level. The mismatch constants are the kit's own one-sigma threshold parameters, 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos (threshold sigma of one device is the constant over the square root of its gate area).

**Input pair.** Its contribution to the offset sigma is

    sigma_in = sqrt(2) * A_VTn / sqrt(W * L)

We give the input pair and the nmos latch pair about 5.3 mV each, so that their sum in quadrature stays near 7.5 mV, under the 8 mV row. That asks for W L of at least 1.08 um2, and we take 8 um by 0.13 um (1.04 um2, 5.4 mV), drawn as eight fingers of 1 um so that the pair and the tail share a finger width. The input gates sit near VDD, so the pair runs at a large overdrive, and the integration gain before the latch turns on is roughly (gm / I) times the latch threshold. A wide, short pair at a modest tail current keeps gm / I high, which is why we spend the area on width and not on length.

**Latch pair.** A threshold shift of the nmos latch pair reaches the input divided by the integration gain. The offset budget study (`bash studies/offset_budget/run.sh`, a 10 mV gate shift planted on one device at a time, tt, schematic netlist) gives the share of each device at the input:

| device | offset after 10 mV (mV) | share at the input |
| --- | --- | --- |
| MNIN_L | -9.80 | 0.98 |
| MNLAT_L | -6.76 | 0.68 |
| MPLAT_L | -1.37 | 0.14 |
| MNCAP_L | -0.20 | 0.02 |
| MPRST_L, MPRSTX_L, MPISO_L, MNOUT_L, MNTAIL | 0.04 or less | 0.00 |

With the latch pair's share of 0.68, its contribution is 0.68 sqrt(2) A_VTn / sqrt(W L), and 5.3 mV asks for W L of at least 0.52 um2. We take 2 um by 0.26 um. The pmos latch pair's share is 0.14, so minimum-width devices contribute 2.2 mV. The sum in quadrature of the three is 7.8 mV. The reset, isolation, hold and output devices contribute less than 0.3 mV each.

**Tail.** The tail sets the integration time, t_int = 2 C_X V_TN / I_T, with C_X the capacitance on X and V_TN the latch threshold with body effect. A larger tail shortens the decision but lowers gm / I of the input pair and so raises the latch's share of the offset. We took 1 um in two fingers, which gives about 7% delay margin at ss_cold at schematic level.

**Isolation.** The charge that an isolation device releases onto its bitline when it opens is its overlap charge plus about half its channel charge,

    dV_BL = (C_ov W VDD + C_ox W L (VDD - V_TP) / 2) / C_BL

With the kit's pmos oxide (1.97 nm, about 17.5 fF/um2) and overlap (25 nm, about 0.44 fF/um), a 0.15 um device gives about 12 mV at ff_cold on 20 fF. The limit is 20 mV, so we take the minimum width.

**Hold capacitors.** The floating input gate falls by the tail swing times C_gs / (C_gs + C_hold). A larger hold capacitor keeps more overdrive and shortens the decision, but it also shortens the integration phase relative to regeneration and raises the latch's share of the offset. We took 1 um by 0.5 um in two fingers as the middle of that trade. The sizing tool will revisit it.

**Reset, latch pmos and output devices.** These are minimum or near-minimum devices. The output inverters drive 5 fF, and their pmos is twice the nmos.

The figures of these sizes are in the results below. Offset sigma comes out at 9.3 mV at tt and 12.2 mV at ff_hot, above the 8 mV row, so the hand sizes do not close the offset rows even before extraction. The sum in quadrature above leaves out the mobility mismatch of the kit's model, and the latch pair's share grows at the fast corners, where the input pair runs at a lower gm / I. Closing these rows is the work of the sizing tool.

## Benches

Each bench is a plain ngspice deck in benches/senseamp/ that instantiates the cell by name and is fed from {vdd}. The bitlines are 20 fF capacitors precharged by a bench switch. Each output carries 5 fF, and the enable source has 50 ps edges.

| bench | figures | definition |
| --- | --- | --- |
| offset | offset_mv | split at which the decision changes sign, by a bracket from 20 mV doubling up to 300 mV and bisection to 0.1 mV, printed signed |
| decide | delay_ps, energy_fj, kickback_mv | two decisions of opposite data with a 50 mV split, for each sense of the second. Delay is SAE at vdd/2 to the resolving output at vdd/2, and kickback the largest excursion of either bitline from its value just before SAE moves until SAE falls, both printed for each decision. Energy is vdd times the charge from VDD over the second decision's whole cycle, from just before its enable edge to where the next would start, plus vdd times the charge that SAE delivers on its rising edge |
| develop | delay_ps, input_split_mv, bitline_split_mv, current_ua | two reads of opposite data in which a constant current discharges one bitline from 300 ps before the enable edge until SAE falls. The current is set so that the bitline split is 50 mV at the second read's enable edge. Delay and the split at the input gates INP and INN at the enable edge are printed for each read, signed towards its data |
| input | cin_ff, tau_ps | with SAE low, the capacitance that each bitline sees through the amplifier at 1 MHz, and the time from a 20 mV step on the bitline to 63.2% of the change at its input gate |
| standby | current_na | current drawn from VDD and from both bitline sources, all held at vdd, with SAE low, from an operating point |

In the decide and develop benches the first decision starts from the DC operating point, as a read after a long idle does. The SAE-low time between the two decisions is 1.1 ns, at or above the datasheet's minimum after a read. The precharge switch opens 100 ps before each enable edge in the decide bench, and when the cell current starts in the develop bench, and it closes again once SAE is low. TAIL has no reset device, so a read train leaves it lower than its DC value, which makes the second decision faster at the slow corners. The rows judge every printed value, so the first decision, the slower of the two, sets the delay row.

The standby figure counts the bitline sources, because the hold capacitors' gate leakage flows from BL and BLB to VSS while SAE is low, and the array's precharge supplies it. Current that passes from one held source to another cancels in the sum.

The offset search runs inside one ngspice run with `alterparam` and `reset`, which keep one mismatch sample under `signoff`. Each decision is a 1.6 ns transient from the start, and the decision is the sign of Q minus QB near its end. A search that cannot bracket by 300 mV prints no value, and the run fails. Its measures are listed in the bench's may_fail.

The energy of the enable drive is counted on the rising edge only. An ideal source takes back on the falling edge the charge it delivered, so the integral over the whole cycle would cancel the drive that a real driver draws from its supply.

The develop and input benches feed stretch rows of signoff/senseamp.toml, which print at every corner and gate nothing. The develop delay row has the delay row's limit. The input split, the input capacitance and the input time constant have no limit of their own, because they are figures that the array budgets.

## Layout

The layout is drawn by the layout library in lib/taysize/layout/. The cell's script, cells/senseamp/senseamp_layout.tcl, holds only the floorplan below. The library reads the sizes through lib/taysize/sizes.tcl and the connectivity from the netlist that the build wrote from the same sizes, and it stops when the two disagree. The width is two bitcell column pitches, 6.84 um, from cells/floorplan.tcl (see the floorplan note). A ptap guard ring to VSS runs round the cell, its activ 30 nm inside the edge because the kit grows pSD 30 nm round it.

The positions, counts, distances and areas of the drawing in this section are from the build log and sign-off report of the CI run of commit 915d9a6. The later commits draw the same shapes, which an XOR of their GDS against that run's, layer by layer, confirms for the committed sizes and both variants.

### Floorplan

The devices stand in five rows between the guard ring's two sides, with a VDD rail on Metal1 between the two pmos rows, which share one NWell. From the bottom:

| row | devices, left to right | gates | diffusion (um) |
| --- | --- | --- | --- |
| captail | MNCAP_L, MNTAIL, MNCAP_R | up | 0.69 to 1.69 |
| input | dummy, MNIN_L (four 2 um fingers), MNIN_R (four), dummy on one diffusion | down | 3.01 to 5.01 |
| latchn | MNOUT_L, MNLAT_L, MNLAT_R, MNOUT_R | up | 5.55 to 6.55 |
| latchp | MPRSTX_L, MPRST_L, MPLAT_L, MPLAT_R, MPRST_R, MPRSTX_R on one diffusion, an ntap at each end | down | 8.63 to 8.93 |
| VDD rail | Metal1, 0.24 um | | |
| output | MPOUT_L, MPISO_L, MPISO_R, MPOUT_R | up | 9.91 to 10.59 |

The cell is 6.84 um by 11.67 um, 79.82 um2 in Magic and 79.823 um2 in `signoff`'s bounding box, against the area row's 80 um2. Against the review's floorplan we made five changes.

- The hold capacitors are re-fingered to one 1.00 um finger of length 0.50 um, the same gate area as before. With the committed tail of 1.00 um fingers the three shared one diffusion, and the narrower tail that the offset row asked for (see the results) stands on its own.
- The input pair stands side by side, not interleaved, for the reason given under matching.
- The latch pmos row puts the latch devices in the middle and the reset devices outside them. Each latch pmos gate then faces the latch nmos gate of its net across the channel, and the latch nets cross in that channel, which we widened by 0.76 um so that it holds two tracks of its own.
- The ntap row is replaced by a VDD rail on Metal1 and an ntap at each end of the latch pmos row, which saves about 0.4 um of height. The output row keeps 0.33 um more room above the rail, where the isolation devices' narrow contacts reach a second track.
- The outputs stand at the outer ends of the output row, so that VDD lies between each output and its bitline.

The stack places each item as low as these rules allow against the item below, from the kit's rule tables (values in um).

| rule | value | where |
| --- | --- | --- |
| M1.b, Metal1 space | 0.18 | between rows, counting the gate landings and the Metal1 that the row adds for a via |
| Gat.b, GatPoly space | 0.18 | poly endcaps of facing rows |
| Act.b, Activ space | 0.21 | facing diffusions of one type |
| NW.c plus NW.d | 0.62 | nmos to pmos diffusion across the NWell edge |
| ptap or ntap to a device's diffusion | 0.33 | ring and ntaps |
| NW.c plus NWell to the ring | 0.55 | top pmos row to the top ring |
| Act.d, Activ area | 0.122 um2 | each ntap 0.30 by 0.42 |

### Routing

Metal2 runs along 24 horizontal tracks and Metal3 along 15 vertical columns, 0.42 um apart and mirrored about the cell's centre. The pitch is 0.42 um and not the 0.41 um that width and space allow, because Magic reads a via from GDS by growing each cut by 110 nm and closing the result, so two cuts of different nets 0.41 um apart come back as one via. We found this when LVS shorted BL, BLB and SAE through a row of Via3 cuts on one track. The tracks are chosen where they cross the narrow via windows of the gate landings, and the gaps between are filled. Each pin takes its way onto the grid by a Via1 on its own Metal1, lengthened by a stub where no track crosses it, before any net is routed, the pins with the fewest ways first, so that a net routed early does not take the only way of another.

Metal4 carries SAE and the ports only. SAE climbs on one Metal4 trunk at the centre column, and every other net stays on Metal1 to Metal3.

- **Mirrored pairs.** INP and INN, X and Y, LN and RN, Q and QB, BL and BLB are routed one of each pair, and the other takes the mirror image. Each pair's pins are given mirrored ways, and each half of a net keeps to its side of the centre.
- **The latch crossing.** LN and RN each have pins on both sides, since each latch net drives the gates of the other side, and two mirrored routes that cross the centre would meet on the same track. Their crossings are drawn last, on the two middle tracks of the channel between the latch rows, which no other net may use near the centre, and the tracks on both sides of the channel stay free of other nets within a column of the centre. The two crossings are equally long, and of the pairs of tracks that fit, the one whose neighbours differ least is taken.
- **Symmetric nets.** SAE and TAIL are their own mirror images. The left half of their pins is routed and mirrored onto itself.
- **Keeping apart.** A track beside a net that switches during a decision costs more for INP, INN, BL and BLB, and so does a track beside SAE, INP or INN for the bitlines. X and Y, LN and RN, and Q and QB cost more beside each other.

| port | layer | where |
| --- | --- | --- |
| BL, BLB | Metal4 | top edge |
| Q, QB | Metal4 | bottom edge |
| SAE | Metal4 | top end of the centre trunk, where an enable line on a higher metal can cross the row of amplifiers |
| VSS | Metal1 | bottom of the guard ring |
| VDD | Metal1 | the VDD rail |

### Matching

The input pair and the latch pair stand mirrored about the cell's centre, and each pair shares one row, so their centroids meet along the vertical axis and stand apart along the horizontal one, by 2.04 um for the input pair and 1.79 um for the latch pair. The input row's dummies share its end contacts on TAIL at the gate pitch, so that every input finger has a gate of the same length 0.38 um away on each side.

We drew the input pair with a common centroid first, in units of two fingers ordered ABBA. X then runs to the two outer units and Y to the two inner ones, and the extracted X carried 2.3 fF more wiring than Y. With no mismatch the offset at tt was -71.5 mV, from `signoff sim signoff/senseamp.toml offset --corner tt --samples 0` on the extracted netlist of that drawing, which was not committed. Interleaving ABAB keeps the row mirrored, but X and Y must then both cross the centre, and their routes can no longer be mirror images. We therefore put the pair side by side, where every route near X and Y is mirrored. The latch devices share no terminal, so a common centroid would cost a diffusion break at every finger.

The offset is very sensitive to any difference between the two halves. In an earlier drawing of this floorplan, not committed, the latch nets' capacitance to SAE differed by 0.034 fF, and making the two equal in a copy of its extracted netlist moved the offset at tt with no mismatch from -4.7 mV to -0.43 mV. The crossing of the latch nets is the one place where the two halves cannot be mirror images, and it sets the mean offset that is left, -2.5 mV at tt and -3.9 mV at ff_hot in the results below.

### Sizes variants

The generator draws any sizes within the loop's bounds. CI builds three sizes files, each through Magic's DRC and `signoff run --only drc,lvs -D variant=...`, and prints the area of each. The table is from the CI run of commit 915d9a6.

| sizes | what changes | cell (um) | area (um2) |
| --- | --- | --- | --- |
| cells/senseamp/senseamp.sizes | committed | 6.84 by 11.67 | 79.823 |
| cells/senseamp/variants/least.sizes | every device 0.15 um, one finger, 0.13 um long | 6.84 by 12.00 | 82.08 |
| cells/senseamp/variants/doubled.sizes | input pair and tail at twice their fingers | 6.84 by 14.40 | 98.496 |

The doubled input pair folds into two rows. The least sizes have a single via point on every contact, and the first drawing finds no route, so the library draws the cell again with every gap of the stack 0.42 um wider, which routes. Rows that fill less than 70% of their room are spread at their diffusion breaks, which the least sizes need and the committed sizes do not.

### Wiring by net

We summed the capacitors of the netlist that `signoff extract signoff/senseamp.toml` writes, build/extracted/senseamp.spice, by net with `bin/taysize wiring`, once on the layout of commit b12f686 (built on commit a684251, which draws the same layout) and once on commit 915d9a6. Each capacitor counts on both of its nets, so a column adds up to twice the total. Magic puts the capacitance to substrate on VSS.

| net | b12f686 (fF) | 915d9a6 (fF) | change (fF) |
| --- | --- | --- | --- |
| X | 8.942 | 5.302 | -3.640 |
| Y | 8.918 | 5.300 | -3.618 |
| INP | 8.234 | 4.464 | -3.770 |
| INN | 8.216 | 4.463 | -3.753 |
| LN | 5.776 | 6.950 | +1.174 |
| RN | 5.705 | 6.983 | +1.278 |
| TAIL | 5.800 | 6.318 | +0.518 |
| SAE | 5.047 | 7.362 | +2.315 |
| Q | 4.504 | 4.617 | +0.113 |
| QB | 4.488 | 4.617 | +0.129 |
| BL | 0.955 | 0.947 | -0.008 |
| BLB | 0.978 | 0.947 | -0.031 |
| VDD | 7.004 | 3.070 | -3.934 |
| VSS | 14.441 | 7.372 | -7.069 |
| total | 44.504 | 34.356 | -10.148 |

X, Y and the input nodes lost 3.6 to 3.8 fF each, as the review expected, and BL and BLB are unchanged. LN, RN and SAE gained. SAE's trunk runs the height of the cell, and its reset devices in the latch pmos row reach it from both sides. The latch nets carry the crossing, which the old trunks did without.

The wiring table is a figure that `signoff` does not simulate, so tests/test_wiring.py compares one wire with a calculation from the kit's coefficients. It draws an isolated Metal2 wire 0.20 um wide and 20 um long, extracts it with `signoff extract`, sums it with `bin/taysize wiring`, and reads the area and fringe coefficients of Metal2 to substrate from the kit's Magic extraction file. The calculation gives 4 um2 times 18.180 aF/um2 plus 40.4 um times 34.798 aF/um, 1478.6 aF, against 1.479 fF extracted when we ran the test's steps on their own on commit 4ed3bfe, and the test allows 15%. A wire of twice the length gives twice the capacitance within 2%, and the same holds on Metal4.

## Results

The table gives every row at every corner from the run of `.ci/run` on a clean clone of commit 915d9a6 with CI=true and an empty HOME, pinned to cores 0 and 1. Every figure is from the netlist that `signoff` extracts from the layout, with 34.4 fF of wiring capacitance and no wire resistance. The offset rows are the sigma, and the mean plus and minus three sigma, of 40 mismatch samples. The delay and kickback entries are the worse of the two input senses, given for the first decision, from the DC point, and for the second, in a read train. The energy row is specified at tt only and is the worse sense of the second decision's cycle. The standby rows are at 27 C and at 85 C at each process corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| offset_sigma (mV) | at most 8 | 5.90 | 5.20 | 5.64 | 6.21 | 7.08 |
| offset_spread (mV) | within -24 and 24 | -20.2 to 15.2 | -17.2 to 14.0 | -19.0 to 14.9 | -21.5 to 15.8 | -25.1 to 17.4 |
| delay, first decision (ps) | at most 400 | 343.0 | 619.7 | 584.6 | 221.1 | 244.8 |
| delay, second decision (ps) | at most 400 | 315.6 | 510.6 | 516.9 | 207.5 | 234.6 |
| energy (fJ) | at most 60 | 108.1 |  |  |  |  |
| standby at 27 C (nA) | at most 10 | 0.63 | 0.0801 | 0.0801 | 4.37 | 4.37 |
| kickback, first decision (mV) | at most 20 | 9.7 | 8.5 | 8.8 | 11.6 | 11.0 |
| kickback, second decision (mV) | at most 20 | 9.9 | 8.5 | 8.8 | 11.8 | 11.2 |
| standby at 85 C (nA), stretch | at most 10 | 1.79 | 0.198 | 0.198 | 12.4 | 12.4 |
| area (um2) | at most 80 | 79.823 |  |  |  |  |
| offset after ageing (mV), stretch | at most 8 | not measured, no aged bench |  |  |  |  |
| develop delay, first read (ps), stretch | at most 400 | 369.2 | 692.7 | 674.4 | 231.1 | 258.8 |
| develop delay, second read (ps), stretch | at most 400 | 340.3 | 563.6 | 583.1 | 217.1 | 247.6 |
| develop input split, least (mV), stretch | none | 28.6 | 22.3 | 19.1 | 34.2 | 31.2 |
| input capacitance (fF), stretch | none | 18.3 | 18.1 | 17.9 | 18.8 | 18.5 |
| input time constant (ps), stretch | none | 130 | 153 | 201 | 85 | 113 |

Three binding rows are unmet, and each stands on the pending list with its figure. The area row is met, and its pending row is gone.

| row | worst | gap |
| --- | --- | --- |
| delay | 619.7 ps at ss_cold, first decision | 220 ps, 55% over the limit. The second decision takes 510.6 ps there, and ss_hot's first 584.6 ps |
| energy | 108.1 fJ at tt | 48.1 fJ, 80% over |
| offset_spread | -25.1 mV at ff_hot | 1.1 mV over, from a mean of -3.9 mV and three sigma of 21.3 mV |

Two stretch rows miss as well, standby at 85 C with 12.4 nA at the fast corners and the develop delay with 692.7 ps at ss_cold. `signoff run` prints both as missed, and neither gates the verdict. The locked pending list has no key for a stretch row, so they are not on signoff/pending.

**Against commit b12f686.** The CI run of commit 145c891, which drew the layout of b12f686 with the sizes of the first block, gave the figures of the previous version of this note. The wiring fell from 44.5 fF to 34.4 fF, the area from 135.36 um2 to 79.82 um2, and kickback from 15.0 mV to 11.8 mV at the worst corner, because the bitlines no longer run beside Q and SAE. The other rows moved for two reasons.

- The lighter X and Y shorten the integration phase, t_int = 2 C_X V_TN / I_T, which gives the input pair less gain before the latch turns on and raises the latch's share of the offset. With the first block's tail, 1.00 um in two fingers, the redrawn cell gave an offset sigma of 9.30 mV at ff_hot, over the binding 8 mV row, in the CI run of commit 4e45544, while ss_cold delay fell to 456 ps.
- We therefore cut the tail to two fingers of 0.45 um, which lowers I_T and restores the gain. Sigma at ff_hot is 7.08 mV, and ss_cold delay rises to 619.7 ps, about where it was. A tail of 0.50 um gave 7.90 mV and one of 0.40 um 7.90 mV in runs of the offset bench at ff_hot on sizes files that were not committed. The step between them follows the routing as much as the tail, because each sizes file is drawn and routed anew.

The energy rose from 88.6 fJ to 108.1 fJ. The energy attribution study (studies/energy_attribution/results.md, run on commit 915d9a6) removes each group's wiring in turn. SAE's 7.4 fF now cost 24.4 fJ and LN and RN's 21.3 fJ, against 10.7 and 13.4 fJ before, because SAE's trunk runs the height of the cell and the latch nets carry the crossing. The input row's dummies share its TAIL diffusion, which adds junction area on TAIL, a node that swings in every cycle, and we did not measure that share apart. The study's own check of the X and Y scaling, linear within 5%, does not hold in this run, at 5.3%, so the X and Y figure of 17.8 fJ is less certain than the others.

With no mismatch the offset is -2.5 mV at tt and -3.9 mV at ff_hot, the mean of the 40 samples. The old layout's mean was 1.6 mV at ff_hot. The crossing of the latch nets and SAE's trunk beside it leave the two halves slightly unequal, and the sizing loop will weigh this mean with the rest of the spread row.

## Datasheet

These are the figures that the array needs from the amplifier. Each names the run that made it, on the extracted netlist.

| figure | value | run |
| --- | --- | --- |
| input capacitance per bitline, SAE low | 17.9 fF at ss_hot to 18.8 fF at ff_cold, 18.3 fF at tt | `.ci/run` of commit 915d9a6, input bench |
| input time constant, SAE low | 130 ps at tt, 153 ps at ss_cold, 201 ps at ss_hot | `.ci/run` of commit 915d9a6, input bench |
| minimum SAE-low time after a read | 1.0 ns, set at ss_cold | `bash studies/sae_low/run.sh` on commit 915d9a6 |
| minimum SAE-low time after a write, from the end of the write | 1.3 ns, set at ss_cold | `bash studies/sae_low/run.sh` on commit 915d9a6 |
| largest SAE transition, 0 to vdd | at least 300 ps, the longest swept | `bash studies/sae_transition/run.sh` on commit 915d9a6 |
| develop delay, 50 mV developed over 300 ps | 693 ps at ss_cold after a long idle, 564 ps in a read train | `.ci/run` of commit 915d9a6, develop bench |
| input split at the enable edge, 50 mV on the bitlines | 19.1 mV at ss_hot to 34.5 mV at ff_cold | `.ci/run` of commit 915d9a6, develop bench |

**Input capacitance.** With SAE low each bitline drives its input node through the isolation device. At schematic level the bitline sees 13.4 fF at tt, from `signoff sim signoff/senseamp.toml input --corner tt --schematic` on commit a8ab590, with the first block's sizes, whose hold capacitor and input pair have the same areas as today's. A calculation from the kit's oxide thickness and the device areas, written out in tests/test_input.py, gives 13.5 fF, of which 7.7 fF is the hold capacitor, whose gate sits at vdd over an inverted channel, 5.4 fF the overlaps of the input pair, whose channel is below threshold, and 0.3 fF the isolation device. A test compares the two. The CI run of commit 915d9a6 gives 18.3 fF on the extracted netlist, so extraction adds about 4.9 fF, against 8.7 fF with the old layout. A cell must deliver the charge of 38 fF per bitline, the 20 fF of the bench's bitline and the amplifier's 18.3 fF, for a given split, so the array budgets its read current against the sum.

**Minimum SAE-low time.** SAE-low time runs from SAE falling through vdd/2, or from the end of a write, to the next SAE edge at vdd/2. The recovery study (`bash studies/sae_low/run.sh` on commit 915d9a6, run with TIMES starting at 0.6 ns) measures the offset of the next decision, resolved to 0.02 mV, after a read of either data and after a write that holds one bitline at 0 for 1 ns, with the precharge switch closing once SAE is low. The shift that follows the data is half the difference between the two data. After a read it comes from the charge that the previous decision left on the input nodes and X and Y, and after a write from the input node that the isolation device must recharge from 0 V. The figure is the shortest swept time from which the shift stays below 1 mV at tt, ss_cold and ff_hot. After a read it is 0.8 ns at tt, 1.0 ns at ss_cold and 0.6 ns at ff_hot, and after a write 1.2, 1.3 and 1.1 ns. At ss_cold the read shift is 7.55 mV at 0.8 ns and 0.25 mV at 1.0 ns, and the write shift 1.07 mV at 1.2 ns and 0.62 mV at 1.3 ns. With the old layout the write needed 1.7 ns, in the run of commit f6fd748, and the shorter time constant of the lighter input node brings it to 1.3 ns. The 0.4 ns point of the old sweep is left out, because at ss_cold the search no longer brackets the shift within 300 mV there. The full table is studies/sae_low/results.md. tests/test_recovery.py checks the search against a second route at schematic level. The decide and develop benches keep 1.1 ns after a read, which lies above the new minimum.

A read train also moves the offset by 0.2 to 0.3 mV whatever the data, because it leaves TAIL lower than the DC point. That part is the same for both data, and the offset rows, which start from the DC point, do not include it.

**SAE transition.** The transition study (`bash studies/sae_transition/run.sh` on commit 915d9a6, studies/sae_transition/results.md) runs the decide bench at ff_cold and ff_hot with SAE edges of 50 to 300 ps, the same edge on both transitions. The tail starts to conduct before the isolation devices have turned off, and a slower edge lengthens that overlap. With the redrawn layout kickback stays between 10.3 and 12.3 mV over the whole sweep, so the row holds up to the longest transition swept, 300 ps. With the old layout it reached 21.9 mV at 250 ps at ff_hot, in the run of commit f6fd748. Delay at ff_hot grows by about 5 ps for each 25 ps of edge.

**Developing read.** The figures of this paragraph are from the CI run of commit 915d9a6. The develop bench sets its constant current so that the bitline split is 50 mV at the second read's enable edge, 300 ps after the current starts. That takes 5.2 uA at tt and 4.3 uA at ss_cold, for 20 fF of bitline and the amplifier's 18 fF. The input gates lag the bitline through the isolation time constant, so they see 19 to 34 mV of the 50 mV at the enable edge. At ss_cold the first read takes 693 ps and the read in a train 564 ps, against 620 ps and 511 ps for the same split held steady in the decide bench. The array's rule counts a read as an error when the split at the input gates is below 50 mV, so with these sizes the array has to develop 1.5 to 2.6 times that on its bitlines by the enable edge. Widening the isolation device shortens the time constant and raises kickback, and a smaller input node raises offset, so the isolation width, the hold capacitor and the input area are one trade for the sizing loop.

## CI time

We ran `.ci/run` on a clean clone of commit 915d9a6 with CI=true and an empty HOME folder, pinned with `taskset -c 0,1`, while studies ran on other cores. It took 9 minutes 15 seconds of wall time, about 19 core-minutes.

| part | measured | budget |
| --- | --- | --- |
| builds and the project's own tests | the three sizes files built, pytest 98 s | 20 core-minutes |
| sizes variants | `signoff run --only drc,lvs` on two variants, under 20 s each | |
| senseamp sign-off run, one fault so far | DRC, LVS and extraction under 15 s, the spec check 419 s on 2 cores, about 14 core-minutes | 40 core-minutes |
| CI whole | 9 minutes 15 seconds on 2 cores, about 19 core-minutes | 120 core-minutes |

The spec check took 419 s against 975 s in the run of commit 145c891, which shared its machine with more runs. We did not measure how much of the difference the smaller extracted netlist makes. The offset search still takes most of the spec check.
