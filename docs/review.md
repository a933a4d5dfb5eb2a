# Review table

This table follows each finding of the design review of the plan, DR1 to DR8, each case of the second review of the plan, each finding of the review of the first block, R1 to R10, and each finding of the review of the benches, the compact layout and the tool's first parts, R11 to R14. A row names where the finding is handled and the test or run that covers it, or says that its part is not built yet and which issue it belongs to.

## Design review findings

| finding | handled in | covered by |
| --- | --- | --- |
| DR1, offset search cannot reach the double-width fault | benches/senseamp/offset.sp brackets from 20 mV, doubling to 300 mV, then bisects to 0.1 mV; its measures are in the bench's may_fail | tests/test_offset.py: planted 120 mV and 280 mV are printed, one input device at double width prints beyond 24 mV, a planted 320 mV prints nothing and fails. The [[fault]] double_input of signoff/senseamp.toml plants that device in the sizes file and must fail the offset_spread row |
| DR2, plain ngspice draws a new sample at every reset | benches set no seed, and every sign-off figure comes from `signoff`, which keeps the sample across reset. taysize's own Monte Carlo, the mismatch constant, runs one sample per ngspice process with a seed from a fixed list | the 40-sample offset rows of `signoff run`, and tests/test_mismatch.py (a short run repeats exactly, two seeds differ). The sizing loop takes every figure from `signoff sim` on the extracted netlist of each evaluation, with `--samples 0` in the steps and the fixed 40 samples in its confirmations (tests/test_size.py checks the scripts that it writes) |
| DR3, Monte Carlo inside every sizing evaluation | the measured mismatch constant that the loop's Pelgrom estimate will use (sizing/mismatch.txt, from `bin/taysize mismatch`) | tests/test_mismatch.py compares it with the kit's parameter. The loop's Pelgrom estimate with the offset budget study's shares, scaled by each confirmation, is tested in tests/test_size.py against a hand calculation, and the sizing loop section of the method note gives its formulas |
| DR4, CI cannot end within 60 minutes on two cores | budgets in core-minutes, CI timed under `taskset -c 0,1` | the CI time section of the sense amplifier note |
| DR5, step routine's test answer and conditioning | lib/taysize/step.tcl: log-width variables, components at active bounds zeroed, the best point kept, c halved when F rises, stalled reported apart from converged | tests/test_step.py: the exact factor (1 - c/2) on an isotropic quadratic, F of the kept point falling on anisotropic quadratics of curvature ratio 4 and 100, a stop at an active bound reported as stalled, and the flipped-gradient patch, which fails them on a copy. The same patch is a planted fault of signoff/senseamp.toml |
| DR6, the stop rule F = 0 is never met | the step routine stops as converged when every row holds with half the target margin | tests/test_step.py: a margin of exactly half the target converges and one just under it does not |
| DR7, tail behind two inverters misses 400 ps at ss_cold | direct drive from SAE, chosen by the enable-path sweep | studies/enable_path/ and the enable path section of the sense amplifier note |
| DR8, sizes faults do not reach the built views | the sizes file holds finger width on the 10 nm grid and finger count, and `make views` builds the netlist and the layout from it with relative paths | tests/test_sizes.py (the grid and the bounds, at and just past each), tests/test_build.py (bad sizes files fail in xschem) and `signoff`'s rebuilt check (built netlist equals committed). The faults double_input and quarter_tail of signoff/senseamp.toml patch the sizes file and rebuild with `make views` |

## Second review cases

| case | outcome | where |
| --- | --- | --- |
| 1, the array passes with a split below the amplifier's offset | not built yet | The array's pending row carries the rule on the split at the amplifier's input gates as SAE rises |
| 2, the energy figure cancels the enable drive | fixed | The decide bench counts vdd times the charge that SAE delivers on its rising edge, with no credit for the falling edge, and the enable-path sweep uses the same definition. tests/test_benches.py recomputes the energy from the waveforms with that definition |
| 3, the aged offset row cannot see the shift that ageing causes | not built yet | The ageing pending row carries the rule: the review fails unless the aged mean plus and minus three sigma stays within 24 mV, with a stress case that always reads the same value |
| 4, with a separate ISO input, isolation kickback and drive energy fall outside the figures | already handled | We chose direct drive, so SAE is the only enable and its edge is the reference. The sweep's ISO candidate takes its reference before the first of ISO and SAE moves and counts the ISO drive |
| 5, after a failed Monte Carlo confirmation the loop returns to the failing sizes | fixed | After a failed confirmation `bin/taysize size` scales each corner's estimate by measured over estimated sigma, halves c and goes on from the failed point. tests/test_size.py holds the case, and the scale with the measured sigma above and below the estimate |

Case 2 holds for the plan's definition, because an ideal source integrated over the whole cycle returns its drive. Case 4 concerns a candidate that we did not choose, and the sweep measures it with the corrected definitions. Cases 1 and 3 concern parts that are not built, and we held them against the plan only by reading it.

## Review of the first block

| finding | handled in | covered by |
| --- | --- | --- |
| R1, the standby bench misses the current drawn through the bitlines | benches/senseamp/standby.sp counts the current of VDD and of both bitline sources, all held at vdd | tests/test_standby.py: stand-in cells with 1.2 GOhm from VDD, from BL and from BLB to VSS print 1.0 nA each, three leaks print their sum, current that passes between the sources prints 0, 118 MOhm prints 10.17 nA, just past the row, and cells with no operating point fail. The figures at every corner are in the results of the sense amplifier note |
| R2, the isolated input lags a developing bitline | benches/senseamp/develop.sp with the stretch rows develop_delay and develop_split of signoff/senseamp.toml, printed at every corner | tests/test_benches.py: the split on the bitlines reaches 50 mV, the printed splits and delays match the waveforms, an RC stand-in gives the current and the lag known from its parts, a stand-in 401 ps late prints past the row, and a cell without input nodes fails. The sizing loop varies isolation width, hold capacitor and input area together and prints the develop delay at every step, and the lean start of the sense amplifier note trades them against each other. The array's reading at the input gates is not built yet (array) |
| R3, each bitline carries 22 fF through the amplifier | benches/senseamp/input.sp with the stretch rows input_capacitance and input_time_constant, and the datasheet section of the sense amplifier note | tests/test_input.py: the schematic figure at tt against a calculation from the kit's oxide thickness and the device areas, within 25%, and stand-ins with known capacitance and time constant in both orders. The array's budget for it is not built yet (array) |
| R4, every bench starts from a DC operating point | the decide bench takes two decisions of opposite data, separated by an SAE-low time below the datasheet's minimum after a read, and prints delay and kickback of both and the energy of the second cycle. studies/sae_low/ measures the minimum SAE-low time after a read and after a write | tests/test_benches.py: energy, delay and kickback recomputed from the waveforms, stand-ins just past the delay, energy and kickback rows, the larger bitline kick taken in both orders, a cell that never resolves fails. tests/test_studies.py tests the study's table, and tests/test_recovery.py compares the shift after a write with the split still left at the input gates in a plain transient. The array's back-to-back reads and read after a write are not built yet (array) |
| R5, kickback holds only with the bench's 50 ps enable edge | studies/sae_transition/ sweeps the decide bench's SAE transition at the fast corners, and the datasheet states the largest transition at which the kickback row holds | tests/test_studies.py tests the study's table. The array's SAE driver is not built yet (array) |
| R6, one Metal4 trunk per net is the main source of wiring | the cell is redrawn in five rows and a VDD rail, 6.84 um by 11.67 um, and routed on Metal2 tracks and Metal3 columns; Metal4 carries the ports and SAE only. Each pair's route is the mirror image of the other's, but for the latch nets' two crossings, which stand in a channel of their own. The input pair stands in one row of 2 um fingers with dummies on shared diffusion, side by side rather than interleaved, for the reason the layout section of the sense amplifier note gives | `signoff run` (DRC, LVS, extraction), the wiring table by net before and after in the note, and the offset rows at no mismatch, which show what is left of the asymmetry |
| R7, the energy attribution in the note is three times too high | `bin/taysize wiring` sums the extracted capacitance by net pair and by net. The attribution study that removed each group's wiring in turn is replaced by the energy budget of R13, studies/energy_budget/. The note and the energy row's pending reason follow the attribution study's last table, on commit 915d9a6 | tests/test_wiring.py: sums, both orders of a pair, ranking in both orders, every value suffix, garbled and missing inputs, and one net's total against an ngspice AC run of the capacitors alone |
| R8, `make test` fails on a fresh clone | `make test` makes build/venv from requirements.txt when that file has changed, and .ci/run calls it | .ci/run on a clean clone, where no venv exists before `make test` |
| R9, three parsers read the sizes file by different rules | lib/taysize/sizes.tcl, the one parser, which the xschem script, the Magic scripts, the first cut and the tests source | tests/test_sizes.py: finger width 0.15 and 0.14 um, 4.00 and 4.01 um, length 0.13 and 0.12 um, 2.00 and 2.01 um, 1 and 0 fingers, 12 and 13 fingers, a leading zero, widths and lengths off the grid, a doubled instance, a trailing comment, four fields, a garbled number, an empty and a missing file, each failing case with its line. tests/test_build.py: a kind that disagrees with the schematic fails in xschem |
| R10, the build is bound to one cell, and a test copies a sign-off check | the Makefile builds the cells of CELLS with pattern rules, and variants of the sizes with VARIANT. lib/taysize/layout/ holds rows, stack, frame, ports and the router, and the cell's script holds only its floorplan and reads its connectivity from the built netlist. tests/test_build.py no longer compares the built and the committed netlists | tests/test_make.py (pattern rules for a second cell, variants), tests/test_layout.py (the netlist reader, a netlist of other sizes fails, no drawing without cells/floorplan.tcl), and three sizes files through Magic's DRC and `signoff run --only drc,lvs` in CI |

## Review of the benches, the compact layout and the tool's first parts

| finding | handled in | covered by |
| --- | --- | --- |
| R11, no sizing of today's circuit and wiring meets delay, energy and offset together | `bin/taysize size senseamp` varies finger widths, finger counts and lengths of each matched group on extracted netlists, and the circuit without the X and Y reset is a variant with its own schematic, drawn by the same floorplan. The stacked floorplan puts each input device and its latch nmos on one diffusion, and the groups file ties the sizes that share a contact. The sizing loop section of the sense amplifier note records the runs on both floorplans and the trades, and the energy budget section where the energy goes; the delay and energy rows stay pending with their best figures | the run logs in docs/sizing/, made by the commands that they name, studies/energy_budget/results.md, and the CI run's results table in the sense amplifier note. The wiring stays at 32.8 fF against the budget of 12 fF, for the reason that the wiring section of the note gives |
| R12, TAIL carries the dummies' diffusion and gates | the stacked floorplan puts a dummy device, MNDUM_L and MNDUM_R of the schematic, at each end of the stack row, its inner diffusion on the latch net's contact and its gate and outer diffusion on VSS, so that TAIL carries no dummy. The dummies take the input's finger width through the groups file | `signoff run signoff/senseamp.toml` passes drc and lvs with the dummies in the schematic, in CI; the wiring table of the sense amplifier note gives TAIL's capacitance before and after |
| R13, the energy attribution is no budget | studies/energy_budget/ measures the charge through every terminal on VDD and SAE of the extracted netlist, each with a 0 V probe that `bin/taysize probes` writes, over the decide bench's own windows at tt, and tabulates it by device and by the net that it charges | tests/test_energy_budget.py: a stand-in cell's 100 fF load draws C times V squared from VDD per cycle within 10%, the probe currents add up to the supply current, a device with two terminals on VDD gets two probes, and a missing file, a garbled line and a netlist with nothing on VDD fail. The study writes no table unless its probes add up to the bench's energy of the same run within 1% |
| R14, the offset spread row sits within the sampling error of 40 samples | the systematic offset, the offset search with no mismatch, is the stretch row offset_systematic of signoff/senseamp.toml, printed at every corner, and the offset budget study gives the shares by device at tt and ff_hot with the committed sizes. The loop judges the spread row with the target margin of 10% of 24 mV, 2.4 mV, and stops at half of it | the CI run's results table. The margin covers about one standard error of the mean (1.1 mV) and of three sigma (about 11% of 21 mV, 2.3 mV), not both together, so a spread within 2.4 mV of its limit can still move past it with fresh seeds. The sizing runs found the same for the sigma: every new drawing of the layout numbers the extracted devices anew and so draws new samples, and a change of the output pmos from 0.60 to 0.58 um moved the sigma at ff_hot from 7.52 to 9.77 mV (sizing loop section of the sense amplifier note). We did not run fresh seeds on the committed sizes |

