# Review table

This table follows each finding of the design review of the plan, DR1 to DR8, and each case of the second review of the plan. A row names where the finding is handled and the test or run that covers it, or says that its part is not built yet and which issue it belongs to.

## Design review findings

| finding | handled in | covered by |
| --- | --- | --- |
| DR1, offset search cannot reach the double-width fault | benches/senseamp/offset.sp brackets from 20 mV, doubling to 300 mV, then bisects to 0.1 mV; its measures are in the bench's may_fail | tests/test_offset.py: planted 120 mV and 280 mV are printed, one input device at double width prints beyond 24 mV, a planted 320 mV prints nothing and fails. The planted [[fault]] entry is not built yet (sizing loop issue) |
| DR2, plain ngspice draws a new sample at every reset | benches set no seed, and every sign-off figure comes from `signoff`, which keeps the sample across reset. taysize's own Monte Carlo, the mismatch constant, runs one sample per ngspice process with a seed from a fixed list | the 40-sample offset rows of `signoff run`, and tests/test_mismatch.py (a short run repeats exactly, two seeds differ). The loop's use of `signoff sim` is not built yet (sizing loop issue) |
| DR3, Monte Carlo inside every sizing evaluation | the measured mismatch constant that the loop's Pelgrom estimate will use (sizing/mismatch.txt, from `bin/taysize mismatch`) | tests/test_mismatch.py compares it with the kit's parameter. The estimate inside the loop and the confirmation runs are not built yet (sizing loop issue) |
| DR4, CI cannot end within 60 minutes on two cores | budgets in core-minutes, CI timed under `taskset -c 0,1` | the CI time section of the sense amplifier note |
| DR5, step routine's test answer and conditioning | lib/taysize/step.tcl: log-width variables, components at active bounds zeroed, the best point kept, c halved when F rises, stalled reported apart from converged | tests/test_step.py: the exact factor (1 - c/2) on an isotropic quadratic, F of the kept point falling on anisotropic quadratics of curvature ratio 4 and 100, a stop at an active bound reported as stalled, and the flipped-gradient patch, which fails them on a copy. The same patch is a planted fault of signoff/senseamp.toml |
| DR6, the stop rule F = 0 is never met | the step routine stops as converged when every row holds with half the target margin | tests/test_step.py: a margin of exactly half the target converges and one just under it does not |
| DR7, tail behind two inverters misses 400 ps at ss_cold | direct drive from SAE, chosen by the enable-path sweep | studies/enable_path/ and the enable path section of the sense amplifier note |
| DR8, sizes faults do not reach the built views | the sizes file holds finger width on the 10 nm grid and finger count, and `make views` builds the netlist and the layout from it with relative paths | tests/test_build.py (grid, built netlist equals committed, bad sizes files fail). The sizes faults with their build command are not built yet (sizing loop issue) |

## Second review cases

| case | outcome | where |
| --- | --- | --- |
| 1, the array passes with a split below the amplifier's offset | not built yet | The array's pending row carries the rule: a read counts as an error when the split at SAE, signed towards the stored value, is below 50 mV, at every corner |
| 2, the energy figure cancels the enable drive | fixed | The decide bench counts vdd times the charge that SAE delivers on its rising edge, with no credit for the falling edge, and the enable-path sweep uses the same definition. tests/test_benches.py recomputes the energy from the waveforms with that definition |
| 3, the aged offset row cannot see the shift that ageing causes | not built yet | The ageing pending row carries the rule: the review fails unless the aged mean plus and minus three sigma stays within 24 mV, with a stress case that always reads the same value |
| 4, with a separate ISO input, isolation kickback and drive energy fall outside the figures | already handled | We chose direct drive, so SAE is the only enable and its edge is the reference. The sweep's ISO candidate takes its reference before the first of ISO and SAE moves and counts the ISO drive |
| 5, after a failed Monte Carlo confirmation the loop returns to the failing sizes | not built yet | The sizing pending row carries the rule: after a failed confirmation the loop scales each corner's offset estimate by measured over estimated sigma, recomputes F and continues from the failed point |

Case 2 holds for the plan's definition, because an ideal source integrated over the whole cycle returns its drive. Case 4 concerns a candidate that we did not choose, and the sweep measures it with the corrected definitions. Cases 1, 3 and 5 concern parts that are not built, and we held them against the plan only by reading it.
