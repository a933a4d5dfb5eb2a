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
| MNCAP_L, MNCAP_R | nmos | 0.50 | 1 | 0.50 | hold capacitor on INP and INN |
| MNIN_L, MNIN_R | nmos | 2.00 | 3 | 0.13 | input pair |
| MNTAIL | nmos | 0.23 | 4 | 0.13 | tail |
| MNLAT_L, MNLAT_R | nmos | 1.00 | 2 | 0.26 | latch, nmos pair |
| MPLAT_L, MPLAT_R | pmos | 0.30 | 1 | 0.13 | latch, pmos pair |
| MPRST_L, MPRST_R | pmos | 0.30 | 1 | 0.13 | reset of LN and RN |
| MPRSTX_L, MPRSTX_R | pmos | 0.30 | 1 | 0.13 | reset of X and Y |
| MPOUT_L, MPOUT_R | pmos | 0.60 | 1 | 0.13 | output inverters |
| MNOUT_L, MNOUT_R | nmos | 0.30 | 1 | 0.13 | output inverters |

The sizes live in cells/senseamp/senseamp.sizes, one line per instance. The schematic, the netlist and the layout are all built from that file. They are the best result of the sizing loop, described in its section below: half the hold capacitor and three quarters of the input pair of the previous sizes, with the tail as four fingers of 0.23 um. The hand sizing below describes the first sizes.

The isolated input gates float once SAE rises. When the tail node falls from about VDD minus a threshold to ground, the gate-source capacitance of the input pair drags the floating gates down with it, and the input pair loses most of its overdrive. In our first schematic runs the input gates fell from 1.1 V to 0.5 V at ss_cold and the decision took over a nanosecond. The hold capacitors MNCAP_L and MNCAP_R, nmos gates tied to VSS, divide that coupling. They also load the bitline while SAE is low, and with the input pair's overlaps and the wiring each bitline sees the input capacitance of the datasheet below through the amplifier, which the array's timing must allow for.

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

## Sizing loop

We ran `bin/taysize size senseamp` (the sizing loop section of the method note) eight times, from both circuits and from five starts, every figure taken by `signoff sim` on the extracted netlist of each evaluation. Each run's log is in docs/sizing/, generated by the command that it names. The runs were made on the working tree of this issue, between commit cc42a88 and the commit that adds this note, and the loop changed between them, as the paragraph below the table says.

Every start has the tail as four fingers of 0.23 um, so that the quarter-tail fault is one finger of four, in place of two fingers of 0.45 um. With the other sizes of commit cc42a88 that tail draws the cell 40 nm taller, 80.10 um2, just over the area row.

| run | circuit | start | aimed rows | end | evaluations | confirmations | CPU (core-minutes) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| reset | with the X and Y reset | sizes of cc42a88, four-finger tail | none | stalled | 95 | 2 | 90.5 |
| noreset | without | variants/noreset.sizes | none | stalled | 110 | 2 | 116.8 |
| aimed | with | sizes of cc42a88, four-finger tail | energy | stalled | 92 | 2 | 80.6 |
| lean | with | starts/lean.sizes | energy | out of budget | 150 | 2 | 102.4 |
| trade | with | sizes of cc42a88, four-finger tail | energy, delay | stalled at its start | 21 | 3 | 61.2 |
| recovered | with | starts/aimed.sizes, the aimed run's last point | energy | stalled at its start | 27 | 1 | 28.7 |
| held | with | starts/output.sizes | energy, delay | stopped by a DRC error at evaluation 71 | 70 | 1 | 50.3 |
| final | with | starts/lean.sizes | energy | out of budget | 150 | 2 | 93.0 |

The reset, noreset, aimed and lean runs kept the rules of the time: a failed confirmation after a stalled descent ended the run, the run wrote its last point, and a decision that did not resolve stopped the run, so that the first starts of noreset and lean ended that way before the loop took such a point as infeasible. The trade run confirmed the same point three times, which is how we found that an unmoved descent needs no confirmation. The recovered run took its start from the aimed run's last point, so that the rescaled estimate at that point could go on, which the aimed run's rule did not do. The logs of reset, aimed and trade name cells/senseamp/senseamp.sizes as their start, which then held the sizes of cc42a88 with the four-finger tail, and each log's variables table gives the start's values. The held run stopped when the layout library drew 4 DRC errors at the sizes of its 71st evaluation, which is a listed miss (taysize:misses:layout_drc), and so it wrote no log. The final run repeats the lean run with the loop as committed. It took the same steps to the same figures, since every run and sample has a fixed seed, and its result is the committed sizes.

Each confirmed point, with the worst corner of each row. Delay is the worse of ss_cold and ss_hot, energy is at tt, and the offset rows are at ff_hot, 40 samples.

| point | delay (ps) | energy (fJ) | offset sigma (mV) | offset spread (mV) | area (um2) |
| --- | --- | --- | --- | --- | --- |
| limit | 400 | 60 | 8 | 24 | 80 |
| sizes of cc42a88 with the four-finger tail, the start of reset, aimed and trade | 595.1 | 110.6 | 7.52 | -23.30 | 80.10 |
| reset, confirmation 2 | 474.4 | 96.2 | 9.78 | -33.03 | 77.02 |
| noreset start, confirmation 1 | 513.0 | 91.7 | 7.37 | -23.17 | 85.84 |
| noreset, confirmation 2 | 471.5 | 85.7 | 7.79 | -28.37 | 84.27 |
| aimed, confirmation 2, the start of recovered | 490.5 | 100.3 | 9.95 | -32.24 | 78.93 |
| lean start, confirmation 1 of lean and of final, the committed sizes | 627.3 | 105.1 | 6.63 | -24.31 | 76.68 |
| lean, confirmation 2 | 499.0 | 101.1 | 9.39 | -30.53 | 73.32 |
| held start, confirmation 1 | 599.4 | 110.5 | 9.77 | -33.98 | 79.96 |

What the runs show:

- Every run that cut the delay did so by trading offset. The descent narrowed the input pair from 8 um to between 4.5 and 5.3 um and widened the tail, and the offset sigma at ff_hot rose past its 8 mV row. The estimate took its shares from the committed sizes and so missed that the latch devices' share grows as the input pair shrinks and the tail widens: it gave 8.38 mV where the aimed run measured 9.95 mV, and 7.23 mV where the lean run measured 9.39 mV.
- A 40-sample sigma is itself uncertain by about 11%, and every new drawing of the layout draws new samples. The held start differs from the committed sizes only in the output pmos, 0.58 against 0.60 um, which carries about 3% of the offset, and its sigma at ff_hot is 9.77 mV against 7.52 mV. The 40 offsets of the two runs do not follow each other, so signoff's fixed seeds land on other devices once the extracted netlist numbers them anew. Two draws of the same design can thus differ by 30%, and a confirmation that fails by less than about 20% does not tell a worse design from a worse draw. This is the second review's finding R14 for the sigma as well as the mean.
- Energy did not come near its row. The least was 85.7 fJ, from the circuit without the X and Y reset, and 96.2 fJ with it. The wiring alone costs more than 60 fJ (finding R11), so energy waits for the short-wiring floorplan of issue 15, and every run after the first aimed it at its start value.
- The area row is a step function of the sizes, because the cell's height moves by whole routing tracks. Its probes give gradient components of a size that a smooth row never gives, and near a small F they shrink the step below one grid step, which stalled the trade and recovered runs at their starts.

### The committed sizes

The committed sizes are the final run's result. Its rule keeps the best confirmed point, and a point that breaks a row that held at the start loses to the start. Every later confirmation of the lean start broke the offset sigma row, so the result is the start itself, the lean start of half the hold capacitor and three quarters of the input pair. It is the only confirmed point of the eight runs at which the offset sigma, kickback, standby and area rows all hold, and those rows have no place on the pending list. Against the previous sizes, in the CI run of 915d9a6, it gives 627.3 ps of delay against 619.7 ps at ss_cold, 105.1 fJ against 108.1 fJ at tt, an offset spread of -24.3 mV against -25.1 mV and an area of 76.68 um2 against 79.82 um2. Its offset sigma of 6.63 mV at ff_hot against 7.08 mV is partly the draw, by the second point above.

The smaller hold capacitor lets the input gates droop further when TAIL falls, which slows the integration and raises its gain, so the latch's share of the offset falls while the decision slows. The offset budget study on the committed sizes (`bash studies/offset_budget/run.sh` on commit 274403c) gives the input pair a share of 1.01 at tt and at ff_hot, the latch nmos 0.52 at tt and 0.72 at ff_hot and the latch pmos 0.06 and 0.12, about as before, and a systematic offset of -1.21 mV at tt and -1.84 mV at ff_hot. The stretch row offset_systematic prints it at every corner in the results below.

### The circuit without the X and Y reset

The schematic variants/noreset/senseamp.sch leaves out MPRSTX_L and MPRSTX_R, and the same floorplan draws it with the optional items of its latch pmos row. Without them, X and Y are reset only through the latch nmos from LN and RN, so the LN and RN reset devices must be wide enough that a read leaves no memory. The recovery study, `VARIANT=NAME TIMES=1n bash studies/sae_low/run.sh`, and for 0.60 um also at 0.8 and 1.3 ns, gives the shift of the next decision's offset 1.0 ns after a read, the datasheet's SAE-low time when we ran it, and after a write. The committed sizes lower the datasheet's time to 0.8 ns, at which we did not run the variant at 1.20 um. The widths of 0.60 and 0.90 um are sizes files that were not committed, run on the working tree before commit 274403c, and 1.20 um is variants/noreset.sizes, run on the same tree. The other sizes of the variant are those of cc42a88 with the four-finger tail. The last line is the committed circuit and sizes, whose hold capacitor and input pair are smaller, from the datasheet's run on commit 274403c.

| MPRST_L, MPRST_R width (um) | read, tt (mV) | read, ss_cold (mV) | read, ff_hot (mV) | write, tt (mV) | write, ss_cold (mV) | write, ff_hot (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| 0.60 | 1.35 | 7.86 | 0.15 | 2.54 | 1.32 | 52.39 |
| 0.90 | 0.25 | 1.69 | 0.04 | 3.42 | 1.32 | 60.43 |
| 1.20 | 0.12 | 0.77 | 0.06 | 3.46 | 1.28 | 61.18 |
| with the X and Y reset, 0.30, the committed sizes | 0.09 | 0.24 | 0.03 | 0.22 | 0.56 | 0.09 |

At 1.20 um the read shift stays below 1 mV at all three corners, and the decide bench's second decision resolves at every corner and in both senses, in 389 to 432 ps at the slow corners, in the noreset run's first confirmation. The write leaves 61 mV at ff_hot, however wide the reset. After a write the input node recharges through the isolation device while X and Y, with no reset of their own, sit where leakage holds them, and they do not return within the 1.3 ns that the previous datasheet allowed after a write: at 0.60 um the shift was still 52.0 mV at 1.3 ns. The wider reset devices also draw the cell 85.84 um2 tall, over the area row. We therefore keep the X and Y reset. The variant stays in CI's builds, so that the floorplan keeps drawing both circuits.

### Sizing cost

The plan budgets 240 core-minutes for a sizing run. Each run above took 28.7 to 116.8 core-minutes of CPU time by `/usr/bin/time`, with JOBS=2 to 4 on a machine that ran other runs beside it, so each stayed within the budget. The run that made the committed sizes, final, took 93.0 core-minutes and 30 minutes of wall time with JOBS=4. The eight runs took 623.5 core-minutes together. Earlier starts of these runs, which a failed build, an unresolved decision or a change of the loop stopped part way, are not counted.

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

The positions, counts, distances and areas of the drawing in this section are from the build log and sign-off report of the CI run of commit 915d9a6, with the sizes of that commit. The library's changes since draw those sizes the same: the GDS that the working tree of this issue built from the sizes of commit cc42a88 equals, byte for byte, the one that cc42a88 builds. The committed sizes of commit 274403c are drawn by the same floorplan with a hold capacitor of 0.50 um, an input pair of three 2 um fingers a side and a tail of four 0.23 um fingers, and the cell is 6.84 um by 11.21 um, 76.676 um2. We did not take the row positions of that drawing again.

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

The offset is very sensitive to any difference between the two halves. In an earlier drawing of this floorplan, not committed, the latch nets' capacitance to SAE differed by 0.034 fF, and making the two equal in a copy of its extracted netlist moved the offset at tt with no mismatch from -4.7 mV to -0.43 mV. The crossing of the latch nets is the one place where the two halves cannot be mirror images, and it sets the systematic offset that is left, -1.21 mV at tt and -1.84 mV at ff_hot in the results below.

### Sizes variants

The generator draws any sizes within the loop's bounds that fit the column pitch. CI builds four sizes files, each through Magic's DRC and `signoff run --only drc,lvs -D variant=...`, and prints the area of each. The table is from the CI run of commit 274403c.

| sizes | what changes | cell (um) | area (um2) |
| --- | --- | --- | --- |
| cells/senseamp/senseamp.sizes | committed | 6.84 by 11.21 | 76.676 |
| cells/senseamp/variants/least.sizes | every device 0.15 um, one finger, 0.13 um long | 6.84 by 12.00 | 82.08 |
| cells/senseamp/variants/doubled.sizes | input pair and tail at twice their fingers | 6.84 by 21.87 | 149.59 |
| cells/senseamp/variants/noreset.sizes | the circuit without the X and Y reset, with MPRST_L and MPRST_R at 1.20 um | 6.84 by 12.55 | 85.842 |

The doubled input pair folds into two rows. The least sizes have a single via point on every contact, and the first drawing finds no route, so the library draws the cell again with every gap of the stack 0.42 um wider, which routes. Rows that fill less than 70% of their room are spread at their diffusion breaks. The latch pmos row of the floorplan names MPRSTX_L and MPRSTX_R as optional items, which the circuit without them leaves out.

The floorplan cannot draw every size within the bounds. In builds on the working tree before commit 274403c and in the sizing runs' undrawable points, a latch nmos pair of three or four fingers folded its row under the latch nets' crossing, and a latch pmos row grown past the column pitch did not fit. The sizing loop takes such sizes as undrawable points. At the sizes of tests/cases/layout/drc_miss.sizes, which the held sizing run reached, the library draws 4 Magic DRC errors, a listed miss of tests/test_layout.py that we have not found the cause of.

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

The table gives every row at every corner from the run of `.ci/run` on a clean clone of commit 274403c with CI=true and an empty HOME, pinned to cores 0 and 1. Every figure is from the netlist that `signoff` extracts from the layout, with 33.9 fF of wiring capacitance by `bin/taysize wiring` and no wire resistance. The offset rows are the sigma, and the mean plus and minus three sigma, of 40 mismatch samples, and the systematic offset is the search with no mismatch. The delay and kickback entries are the worse of the two input senses, given for the first decision, from the DC point, and for the second, in a read train. The energy row is specified at tt only and is the worse sense of the second decision's cycle. The standby rows are at 27 C and at 85 C at each process corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| offset_sigma (mV) | at most 8 | 5.61 | 5.33 | 5.39 | 5.83 | 6.63 |
| offset_spread (mV) | within -24 and 24 | -20.1 to 13.5 | -18.5 to 13.5 | -19.1 to 13.3 | -21.1 to 13.9 | -24.3 to 15.5 |
| offset_systematic (mV), stretch | none | -1.21 | -0.74 | -0.98 | -1.45 | -1.84 |
| delay, first decision (ps) | at most 400 | 331.9 | 627.3 | 576.0 | 211.6 | 232.6 |
| delay, second decision (ps) | at most 400 | 306.6 | 505.5 | 506.2 | 199.8 | 225.3 |
| energy (fJ) | at most 60 | 105.1 |  |  |  |  |
| standby at 27 C (nA) | at most 10 | 0.386 | 0.047 | 0.047 | 2.81 | 2.81 |
| kickback, first decision (mV) | at most 20 | 10.6 | 9.0 | 8.9 | 12.7 | 11.9 |
| kickback, second decision (mV) | at most 20 | 10.8 | 9.2 | 9.3 | 12.9 | 12.1 |
| standby at 85 C (nA), stretch | at most 10 | 1.43 | 0.147 | 0.147 | 10.3 | 10.3 |
| develop delay, first read (ps), stretch | at most 400 | 351.9 | 690.8 | 651.6 | 219.1 | 242.6 |
| develop delay, second read (ps), stretch | at most 400 | 327.4 | 553.6 | 563.0 | 207.8 | 235.7 |
| develop input split, least (mV), stretch | none | 32.6 | 25.7 | 22.2 | 37.4 | 34.9 |
| input capacitance (fF), stretch | none | 13.2 | 13.1 | 13.0 | 13.5 | 13.3 |
| input time constant (ps), stretch | none | 92 | 109 | 143 | 60 | 80 |
| area (um2) | at most 80 | 76.676 |  |  |  |  |
| offset after ageing (mV), stretch | at most 8 | not measured, no aged bench |  |  |  |  |

Three binding rows are unmet, and each stands on the pending list with its figure. The offset sigma, standby, kickback and area rows are met.

| row | worst | gap |
| --- | --- | --- |
| delay | 627.3 ps at ss_cold, first decision | 227 ps, 57% over the limit. The second decision takes 505.5 ps there, and ss_hot's first 576.0 ps |
| energy | 105.1 fJ at tt | 45.1 fJ, 75% over |
| offset_spread | -24.3 mV at ff_hot | 0.3 mV over, from a mean of -4.4 mV and three sigma of 19.9 mV |

Two stretch rows miss as well, standby at 85 C with 10.3 nA at the fast corners and the develop delay with 690.8 ps at ss_cold. `signoff run` prints both as missed, and neither gates the verdict. The locked pending list has no key for a stretch row, so they are not on signoff/pending.

**Against the previous sizes.** The CI run of commit 915d9a6 gave the figures of the previous version of this note, with the hold capacitor of 1.00 um, the input pair of four fingers and the tail of two fingers of 0.45 um. The hold capacitor halved and the input pair cut by a quarter took the input capacitance from 18.3 fF to 13.2 fF at tt and its time constant from 130 ps to 92 ps, and the area from 79.82 um2 to 76.68 um2. Energy fell from 108.1 fJ to 105.1 fJ and kickback rose from 11.8 mV to 12.9 mV at ff_cold. Delay at ss_cold rose from 619.7 ps to 627.3 ps, and the develop delay from 692.7 ps to 690.8 ps hardly moved. Standby at 85 C fell from 12.4 nA to 10.3 nA at the fast corners, with the smaller gate area of the hold capacitors. The offset sigma at ff_hot fell from 7.08 mV to 6.63 mV and the mean from -3.9 mV to -4.4 mV, within the uncertainty of a 40-sample draw that the sizing loop section describes.

## Datasheet

These are the figures that the array needs from the amplifier. Each names the run that made it, on the extracted netlist.

| figure | value | run |
| --- | --- | --- |
| input capacitance per bitline, SAE low | 13.0 fF at ss_hot to 13.5 fF at ff_cold, 13.2 fF at tt | `.ci/run` of commit 274403c, input bench |
| input time constant, SAE low | 92 ps at tt, 109 ps at ss_cold, 143 ps at ss_hot | `.ci/run` of commit 274403c, input bench |
| minimum SAE-low time after a read | 0.8 ns, set at tt and ss_cold | `bash studies/sae_low/run.sh` on commit 274403c |
| minimum SAE-low time after a write, from the end of the write | 1.0 ns, set at tt and ss_cold | `bash studies/sae_low/run.sh` on commit 274403c |
| largest SAE transition, 0 to vdd | at least 300 ps, the longest swept, with the previous sizes; not run again on the committed sizes | `bash studies/sae_transition/run.sh` on commit 915d9a6 |
| develop delay, 50 mV developed over 300 ps | 691 ps at ss_cold after a long idle, 563 ps in a read train at ss_hot | `.ci/run` of commit 274403c, develop bench |
| input split at the enable edge, 50 mV on the bitlines | 22.2 mV at ss_hot to 37.4 mV at ff_cold | `.ci/run` of commit 274403c, develop bench |

**Input capacitance.** With SAE low each bitline drives its input node through the isolation device. At schematic level the bitline sees 8.90 fF at tt, from `signoff sim signoff/senseamp.toml input --corner tt --schematic` on commit 274403c. A calculation from the kit's oxide thickness and the device areas, written out in tests/test_input.py, gives 8.28 fF for the committed sizes, of which about 3.9 fF is the hold capacitor, whose gate sits at vdd over an inverted channel, 4.1 fF the overlaps of the input pair, whose channel is below threshold, and 0.3 fF the isolation device. A test compares the two within 25%. The CI run of commit 274403c gives 13.2 fF on the extracted netlist, so extraction adds about 4.3 fF. A cell must deliver the charge of 33.2 fF per bitline, the 20 fF of the bench's bitline and the amplifier's 13.2 fF, for a given split, so the array budgets its read current against the sum.

**Minimum SAE-low time.** SAE-low time runs from SAE falling through vdd/2, or from the end of a write, to the next SAE edge at vdd/2. The recovery study (`bash studies/sae_low/run.sh` on commit 274403c, run with TIMES starting at 0.6 ns) measures the offset of the next decision, resolved to 0.02 mV, after a read of either data and after a write that holds one bitline at 0 for 1 ns, with the precharge switch closing once SAE is low. The shift that follows the data is half the difference between the two data. After a read it comes from the charge that the previous decision left on the input nodes and X and Y, and after a write from the input node that the isolation device must recharge from 0 V. The figure is the shortest swept time from which the shift stays below 1 mV at tt, ss_cold and ff_hot. After a read it is 0.8 ns at tt and ss_cold and 0.6 ns at ff_hot, and after a write 1.0, 1.0 and 0.8 ns. At ss_cold the read shift is 35.99 mV at 0.6 ns and 0.04 mV at 0.8 ns, and the write shift 2.54 mV at 0.8 ns and 0.56 mV at 1.0 ns. With the previous sizes, in the run of commit 915d9a6, the times were 1.0 ns after a read and 1.3 ns after a write, and the halved hold capacitor, which the isolation device recharges faster, shortens both. The 0.4 ns point of the default sweep is left out, because at ss_cold the search does not bracket the shift within 300 mV there. The full table is studies/sae_low/results.md. tests/test_recovery.py checks the search against a second route at schematic level. The decide and develop benches keep 1.1 ns after a read, which lies above the minimum.

A read train also moves the offset by 0.2 to 0.3 mV whatever the data, because it leaves TAIL lower than the DC point. That part is the same for both data, and the offset rows, which start from the DC point, do not include it.

**SAE transition.** The transition study (`bash studies/sae_transition/run.sh` on commit 915d9a6, studies/sae_transition/results.md) runs the decide bench at ff_cold and ff_hot with SAE edges of 50 to 300 ps, the same edge on both transitions. The tail starts to conduct before the isolation devices have turned off, and a slower edge lengthens that overlap. With the redrawn layout kickback stays between 10.3 and 12.3 mV over the whole sweep, so the row holds up to the longest transition swept, 300 ps. With the old layout it reached 21.9 mV at 250 ps at ff_hot, in the run of commit f6fd748. Delay at ff_hot grows by about 5 ps for each 25 ps of edge. We did not run the study again on the committed sizes. With the 50 ps edge of the decide bench, their kickback is 12.9 mV at ff_cold in the CI run of commit 274403c, 1.1 mV above the previous sizes, so the figure of 300 ps stands for the previous sizes only.

**Developing read.** The figures of this paragraph are from the CI run of commit 274403c. The develop bench sets its constant current so that the bitline split is 50 mV at the second read's enable edge, 300 ps after the current starts. That takes 4.9 uA at tt and 4.1 uA at ss_cold, for 20 fF of bitline and the amplifier's 13 fF. The input gates lag the bitline through the isolation time constant, so they see 22 to 37 mV of the 50 mV at the enable edge. At ss_cold the first read takes 691 ps and the read in a train 554 ps, against 627 ps and 506 ps for the same split held steady in the decide bench. The array's rule counts a read as an error when the split at the input gates is below 50 mV, so with these sizes the array has to develop 1.3 to 2.3 times that on its bitlines by the enable edge. Widening the isolation device shortens the time constant and raises kickback, and a smaller input node raises offset, so the isolation width, the hold capacitor and the input area are one trade, which the sizing loop's lean start took towards a smaller hold capacitor.

## CI time

We ran `.ci/run` on a clean clone of commit 274403c with CI=true and an empty HOME folder, pinned with `taskset -c 0,1`, while sizing runs and studies ran on the other cores. It took 41 minutes 56 seconds of wall time and 51.4 core-minutes of CPU time by `/usr/bin/time`, and it ended with SIGNOFF OPEN, every open item on the pending list.

| part | measured | budget |
| --- | --- | --- |
| builds and the project's own tests | the four sizes files built, pytest 158 s, 639 passed and the listed miss | 20 core-minutes |
| sizes variants | `signoff run --only drc,lvs` on three variants, under 20 s each | |
| senseamp sign-off run, spec check | DRC, LVS and extraction under 20 s, the spec check 490 s | 40 core-minutes |
| senseamp sign-off run, faults check | 1760 s for the three faults, most of it double_input, whose offset search at 40 samples and five corners brackets offsets of 115 to 159 mV | |
| CI whole | 41 minutes 56 seconds on 2 cores, 51.4 core-minutes | 120 core-minutes |

The faults check took more than the spec check. The planted double-width input device gives offsets of 115 to 159 mV over the 200 samples, so each search doubles its bracket to 160 mV before it bisects, and the fault's run repeats the offset rows' 200 searches. signoff counts neither sizes fault as caught, because the delay and offset_spread rows fail without them too, so their time buys no verdict until those rows hold. The quarter-tail fault gives 1306.9 ps at ss_cold against 627.3 ps without it.
