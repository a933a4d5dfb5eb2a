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
| MNCAP_L, MNCAP_R | nmos | 0.50 | 2 | 0.50 | hold capacitor on INP and INN |
| MNIN_L, MNIN_R | nmos | 1.00 | 8 | 0.13 | input pair |
| MNTAIL | nmos | 1.00 | 2 | 0.13 | tail |
| MNLAT_L, MNLAT_R | nmos | 1.00 | 2 | 0.26 | latch, nmos pair |
| MPLAT_L, MPLAT_R | pmos | 0.30 | 1 | 0.13 | latch, pmos pair |
| MPRST_L, MPRST_R | pmos | 0.30 | 1 | 0.13 | reset of LN and RN |
| MPRSTX_L, MPRSTX_R | pmos | 0.30 | 1 | 0.13 | reset of X and Y |
| MPOUT_L, MPOUT_R | pmos | 0.60 | 1 | 0.13 | output inverters |
| MNOUT_L, MNOUT_R | nmos | 0.30 | 1 | 0.13 | output inverters |

The sizes live in cells/senseamp/senseamp.sizes, one line per instance. The schematic, the netlist and the layout are all built from that file.

The isolated input gates float once SAE rises. When the tail node falls from about VDD minus a threshold to ground, the gate-source capacitance of the input pair drags the floating gates down with it, and the input pair loses most of its overdrive. In our first schematic runs the input gates fell from 1.1 V to 0.5 V at ss_cold and the decision took over a nanosecond. The hold capacitors MNCAP_L and MNCAP_R, nmos gates tied to VSS, divide that coupling. They also load the bitline while SAE is low, and with the input pair's overlaps and the wiring each bitline sees 22.0 fF through the amplifier after extraction at tt (see the datasheet below), which the array's timing must allow for.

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

In the decide and develop benches the first decision starts from the DC operating point, as a read after a long idle does. The SAE-low time between the two decisions is the datasheet's minimum after a read, 1.1 ns. The precharge switch opens 100 ps before each enable edge in the decide bench, and when the cell current starts in the develop bench, and it closes again once SAE is low. TAIL has no reset device, so a read train leaves it lower than its DC value, which makes the second decision faster at the slow corners. The rows judge every printed value, so the first decision, the slower of the two, sets the delay row.

The standby figure counts the bitline sources, because the hold capacitors' gate leakage flows from BL and BLB to VSS while SAE is low, and the array's precharge supplies it. Current that passes from one held source to another cancels in the sum.

The offset search runs inside one ngspice run with `alterparam` and `reset`, which keep one mismatch sample under `signoff`. Each decision is a 1.6 ns transient from the start, and the decision is the sign of Q minus QB near its end. A search that cannot bracket by 300 mV prints no value, and the run fails. Its measures are listed in the bench's may_fail.

The energy of the enable drive is counted on the rising edge only. An ideal source takes back on the falling edge the charge it delivered, so the integral over the whole cycle would cancel the drive that a real driver draws from its supply.

The develop and input benches feed stretch rows of signoff/senseamp.toml, which print at every corner and gate nothing. The develop delay row has the delay row's limit. The input split, the input capacitance and the input time constant have no limit of their own, because they are figures that the array budgets.

## Layout

The Magic script cells/senseamp/senseamp_layout.tcl places and routes the cell from the sizes file with the kit's device generator, and it checks every drawn finger against the file. The width is two bitcell column pitches, 6.84 um (see the floorplan note). A ptap guard ring to VSS runs round the cell. Its activ stands 30 nm inside the cell's edge, because the kit grows pSD 30 nm round it, so that the bounding box is exactly two pitches wide.

The devices stand in eight mirrored rows, with an ntap rail to VDD below and above the pmos rows, which share one NWell. From the bottom:

| row | devices | gates |
| --- | --- | --- |
| cap | MNCAP_L, MNCAP_R | up |
| in0, in1, in2 | MNIN_L, MNIN_R, eight fingers each folded over three rows | up |
| t | MNOUT_L, MNTAIL, MNOUT_R | up |
| ln | MNLAT_L, MNLAT_R | up |
| lp | MPLAT_L, MPRST_L, MPRST_R, MPLAT_R | down |
| ntap | | |
| rx | MPOUT_L, MPRSTX_L, MPRSTX_R, MPOUT_R | up |
| iso | MPISO_L, MPISO_R | up |
| ntap | | |

Each matched row has a dummy at both ends, and the tail has one on each side. A dummy has all its terminals on the rail. The nmos dummies at the row ends tie to the ring, and the isolation row's dummies tie their gates to the upper ntap.

Every signal net has one vertical Metal4 trunk in a column of its own. The columns are 0.41 um apart and mirrored about the cell's centre for each pair. TAIL and SAE share the centre column, because TAIL's trunk ends below the tail row and SAE's begins above it. VSS and VDD take a trunk on each side of the centre, so that the wiring next to X, Y, LN and RN is mirrored too. Each pin reaches its trunk through a Via1 on its own Metal1 and a horizontal Metal2 or Metal3 wire at a free height.

| port | layer | where |
| --- | --- | --- |
| BL, BLB | Metal4 | trunks run to the top edge |
| Q, QB | Metal4 | trunks run to the bottom edge |
| SAE | Metal4 | top end of the centre trunk, where an enable line on a higher metal can cross the row of amplifiers |
| VSS | Metal1 | bottom of the guard ring |
| VDD | Metal1 | lower ntap |

Three choices in the latch region are not what the row picture suggests.

- The latch pmos row puts the two SAE reset devices in the middle, so that their gates share one bar under the SAE trunk and each latch pmos gate stands over the nmos gate of its own net.
- The facing gates of LN and of RN are joined on Metal1 across the channel between the two latch rows, with a jog where a straight bar would come too near an SAE pad. LN, RN and SAE all cross this channel, so it is one track, 0.41 um, wider than the other channels.
- The isolation row's dummies tie to an ntap of their own, because a VDD wire from them would have to cross BL, INP and SAE.

`make layout` builds the cell with no error in Magic's DRC. In the CI run of the results below, the kit's KLayout DRC deck found no violation, LVS matched 19 devices and 7 ports, and extraction gave 44.5 fF of wiring capacitance. The cell stands 6.84 um by 19.79 um, 135.36 um2, against the area row's 80 um2. The input pair alone takes three rows, and a flatter floorplan is left to the sizing loop, which sets the fingers that the rows hold.

## Results

The table gives every row at every corner from the run of `.ci/run` on a clean clone of commit 145c891, pinned to cores 4 and 5. Every figure is from the netlist that `signoff` extracts from the layout, with 44.5 fF of wiring capacitance and no wire resistance. The offset rows are the sigma, and the mean plus and minus three sigma, of 40 mismatch samples. The delay and kickback entries are the worse of the two input senses, given for the first decision, from the DC point, and for the second, in a read train. The energy row is specified at tt only and is the worse sense of the second decision's cycle. The standby rows are at 27 C and at 85 C at each process corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| offset_sigma (mV) | at most 8 | 6.34 | 5.81 | 6.01 | 6.66 | 7.74 |
| offset_spread (mV) | within -24 and 24 | -18.6 to 19.4 | -17.8 to 17.1 | -18.0 to 18.0 | -19.1 to 20.9 | -21.6 to 24.8 |
| delay, first decision (ps) | at most 400 | 248.9 | 632.5 | 452.7 | 157.0 | 165.4 |
| delay, second decision (ps) | at most 400 | 233.3 | 456.0 | 397.0 | 150.5 | 162.4 |
| energy (fJ) | at most 60 | 88.6 | | | | |
| standby at 27 C (nA) | at most 10 | 0.706 | 0.088 | 0.088 | 4.82 | 4.82 |
| kickback, first decision (mV) | at most 20 | 13.6 | 12.7 | 12.9 | 14.1 | 15.0 |
| kickback, second decision (mV) | at most 20 | 12.5 | 11.3 | 11.4 | 13.1 | 14.2 |
| standby at 85 C (nA), stretch | at most 10 | 2.27 | 0.243 | 0.243 | 14.8 | 14.8 |
| area (um2) | at most 80 | 135.36 | | | | |
| offset after ageing (mV), stretch | at most 8 | not measured, no aged bench | | | | |
| develop delay, first read (ps), stretch | at most 400 | 277.6 | 741.4 | 537.7 | 167.9 | 178.0 |
| develop delay, second read (ps), stretch | at most 400 | 264.2 | 540.2 | 481.6 | 162.0 | 175.4 |
| develop input split, least (mV), stretch | none | 25.6 | 22.8 | 19.8 | 31.6 | 28.1 |
| input capacitance (fF), stretch | none | 22.0 | 21.8 | 21.6 | 22.5 | 22.0 |
| input time constant (ps), stretch | none | 151 | 179 | 236 | 98 | 132 |

Four binding rows are unmet, and each stands on the pending list with its figure.

| row | worst | gap |
| --- | --- | --- |
| delay | 632.5 ps at ss_cold, first decision | 233 ps, 58% over the limit. The second decision takes 456.0 ps there, and ss_hot's first 452.7 ps |
| energy | 88.6 fJ at tt | 28.6 fJ, 48% over |
| area | 135.36 um2 | 55.4 um2, 69% over |
| offset_spread | 24.85 mV at ff_hot | 0.85 mV over |

Two stretch rows miss as well. Standby at 85 C draws 14.8 nA at the fast corners. The old bench, which counted VDD alone, gave 9.4 nA there in the run of commit 59ba82a, the subthreshold leakage of the devices on VDD. The other 5.4 nA flows through the bitlines, mostly the hold capacitors' gate leakage. At 27 C the two parts are 1.2 nA and 3.6 nA. The develop delay reaches 741 ps at ss_cold, because the input gates see only about half of the bitline split at the enable edge. `signoff run` prints both as missed, and neither gates the verdict. The locked pending list has no key for a stretch row, so they are not on signoff/pending.

Against the run of commit 59ba82a, the offset rows, the area and the first decision's delay and kickback are unchanged, because the offset bench, the layout and the DC start are. The second decision is faster at the slow corners, 456 ps against 633 ps at ss_cold, because TAIL has no reset and a read train leaves it at a lower voltage, so the input pair starts with less charge to remove. The energy of a cycle in a read train is 88.6 fJ against the single decision's 86.9 fJ. The standby figure at 27 C rose from 1.17 nA to 4.82 nA at the fast corners, because it now counts the bitline sources, and it stays inside the row.

Extraction moved the rows a long way from the schematic figures of commit 225797e. Delay at ss_cold rose from 369 ps to 633 ps, and kickback at tt from 6.8 mV to 13.6 mV, while offset sigma at ff_hot fell from 12.2 mV to 7.74 mV. Summing the capacitors of the extracted netlist by net with `bin/taysize wiring` gives 17.7 fF on X and Y together, the largest share of it coupling to the input gates inside the folded input pair. A larger C_X lengthens the integration phase, t_int = 2 C_X V_TN / I_T, which delays the decision. The same longer integration gives the input pair more gain before the latch turns on, which lowers the latch's share of the offset.

The energy attribution study (studies/energy_attribution/, run on commit 145c891) removes each group's wiring from the extracted netlist in turn and runs the decide bench at tt. The savings are 13.4 fJ for LN and RN, 10.7 fJ for SAE, 9.4 fJ for Q and QB, 8.5 fJ for INP and INN and 8.3 fJ for X and Y. Scaling the X and Y wiring by 0, 0.5, 1 and 2 gives 80.3, 84.4, 88.6 and 96.9 fJ, linear within 1.1%. So the 17.7 fF on X and Y cost 8.3 fJ, not the 25.5 fJ that C times the supply squared gives, because most of it couples to nodes that move with them, and an earlier version of this note overstated it threefold. Energy is set by the device capacitance and the wiring of LN, RN, SAE and Q as much as by X and Y. A capacitor between two groups goes with either group, so the savings do not add up to the whole.

Kickback holds with 5 mV of margin at ff_hot. Delay at ss_cold is the largest miss. Closing it means less wiring on X and Y and a flatter floorplan, which the sizing loop on extracted netlists has to weigh against the offset rows.

## Datasheet

These are the figures that the array needs from the amplifier. Each names the run that made it, on the extracted netlist.

| figure | value | run |
| --- | --- | --- |
| input capacitance per bitline, SAE low | 21.6 fF at ss_hot to 22.5 fF at ff_cold, 22.0 fF at tt | `.ci/run` of commit 145c891, input bench |
| input time constant, SAE low | 151 ps at tt, 179 ps at ss_cold, 236 ps at ss_hot | `.ci/run` of commit 145c891, input bench |
| minimum SAE-low time after a read | 1.1 ns, set at ss_cold | `bash studies/sae_low/run.sh` on commit f6fd748 |
| minimum SAE-low time after a write, from the end of the write | 1.7 ns, set at ss_cold | `bash studies/sae_low/run.sh` on commit f6fd748 |
| largest SAE transition, 0 to vdd | 200 ps | `bash studies/sae_transition/run.sh` on commit f6fd748 |
| develop delay, 50 mV developed over 300 ps | 741 ps at ss_cold after a long idle, 540 ps in a read train | `.ci/run` of commit 145c891, develop bench |
| input split at the enable edge, 50 mV on the bitlines | 19.8 mV at ss_hot to 33.6 mV at ff_cold | `.ci/run` of commit 145c891, develop bench |

**Input capacitance.** With SAE low each bitline drives its input node through the isolation device. At schematic level the bitline sees 13.4 fF at tt, from `signoff sim signoff/senseamp.toml input --corner tt --schematic` on commit a8ab590. A calculation from the kit's oxide thickness and the device areas, written out in tests/test_input.py, gives 13.5 fF, of which 7.7 fF is the hold capacitor, whose gate sits at vdd over an inverted channel, 5.4 fF the overlaps of the input pair, whose channel is below threshold, and 0.3 fF the isolation device. A test compares the two. The CI run of commit 145c891 gives 22.0 fF on the extracted netlist, so extraction adds 8.7 fF, most of it wiring from the input node to X, VSS and Q. A cell must deliver the charge of 42 fF per bitline, the 20 fF of the bench's bitline and the amplifier's 22 fF, for a given split, so the array budgets its read current against the sum.

**Minimum SAE-low time.** SAE-low time runs from SAE falling through vdd/2, or from the end of a write, to the next SAE edge at vdd/2. The recovery study (`bash studies/sae_low/run.sh` on commit f6fd748) measures the offset of the next decision, resolved to 0.02 mV, after a read of either data and after a write that holds one bitline at 0 for 1 ns, with the precharge switch closing once SAE is low. The shift that follows the data is half the difference between the two data. After a read it comes from the charge that the previous decision left on the input nodes and X and Y, and after a write from the input node that the isolation device must recharge from 0 V. The figure is the shortest swept time from which the shift stays below 1 mV at tt, ss_cold and ff_hot. After a read it is 1.0 ns at tt, 1.1 ns at ss_cold and 0.8 ns at ff_hot, and after a write 1.4, 1.7 and 1.3 ns, on a sweep of 0.1 ns steps from 1.0 to 1.5 ns. At ss_cold the read shift is 1.45 mV at 1.0 ns and 0.88 mV at 1.1 ns, and the write shift 1.06 mV at 1.5 ns and 0.46 mV at 1.7 ns, the next point swept. A write costs more because the input node must come back from 0 V through the isolation device, and 1.7 ns is about nine and a half of its time constants at ss_cold. The full table is studies/sae_low/results.md. tests/test_recovery.py checks the search against a second route at schematic level, tt and 0.6 ns, to within 15%. In a run of its two decks with the recovery deck of commit f6fd748, the shift after a write was 11.0 mV and the split still left at the input gates at the enable edge 10.2 mV the other way. The decide and develop benches use the time after a read, 1.1 ns.

A read train also moves the offset by 0.2 to 0.3 mV whatever the data, because it leaves TAIL lower than the DC point. That part is the same for both data, and the offset rows, which start from the DC point, do not include it.

**SAE transition.** The transition study (`bash studies/sae_transition/run.sh` on commit f6fd748, studies/sae_transition/results.md) runs the decide bench at ff_cold and ff_hot with SAE edges of 50 to 300 ps, the same edge on both transitions. The tail starts to conduct before the isolation devices have turned off, and a slower edge lengthens that overlap. Kickback at ff_hot rises from 15.0 mV at 50 ps to 17.1 mV at 150 ps, 19.3 mV at 200 ps and 21.9 mV at 250 ps, so the row holds up to a 200 ps transition. The array's SAE driver must meet it at the fast corners. Delay at ff_hot grows by 4 to 5 ps for each 25 ps of edge.

**Developing read.** The figures of this paragraph are from the CI run of commit 145c891. The develop bench sets its constant current so that the bitline split is 50 mV at the second read's enable edge, 300 ps after the current starts. That takes 5.5 uA at tt and 5.2 uA at ss_cold, for 20 fF of bitline and the amplifier's 22 fF. The input gates lag the bitline through the isolation time constant, so they see 20 to 34 mV of the 50 mV at the enable edge. At ss_cold the first read takes 741 ps and the read in a train 540 ps, against 633 ps and 456 ps for the same split held steady in the decide bench. The array's rule counts a read as an error when the split at the input gates is below 50 mV, so with these sizes the array has to develop 1.5 to 2.5 times that on its bitlines by the enable edge. Widening the isolation device shortens the time constant and raises kickback, and a smaller input node raises offset, so the isolation width, the hold capacitor and the input area are one trade for the sizing loop.

## CI time

We ran `.ci/run` on a clean clone of commit 145c891 with CI=true and an empty HOME folder, pinned with `taskset -c 4,5`, while studies ran on the other cores. It took 18 minutes 14 seconds of wall time, about 36 core-minutes.

| part | measured | budget |
| --- | --- | --- |
| builds and the project's own tests | under 2 minutes of wall time, pytest 91 s | 20 core-minutes |
| senseamp sign-off run, one fault so far | DRC, LVS and extraction 20 s, the spec check 975 s on 2 cores, about 33 core-minutes | 40 core-minutes |
| CI whole | 18 minutes 14 seconds on 2 cores, about 36 core-minutes | 120 core-minutes |

The spec check took 975 s against 843 s in the run of commit 59ba82a. The decide bench now runs two decisions and the develop bench three transients of two reads for each sense, and the input bench adds an AC and a transient run for each side. The offset search still takes most of it, about 11 transients for each of 200 samples. The sizes faults of the sizing loop issue will add a share of the spec check each, and the senseamp run has about 7 core-minutes left for them.
