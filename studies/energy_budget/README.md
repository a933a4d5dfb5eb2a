# Energy budget study

This study splits the sense amplifier's energy per decision at tt by the device that draws it and by the net that the device charges (the second review's finding R13). It measures the charge through every terminal that lies on VDD or on SAE in the netlist that `signoff` extracts from the layout, over the decide bench's own energy windows. It replaces the energy attribution study, which removed or scaled groups of wiring and took the change of the energy as their share. It runs outside CI.

| part | what it is |
| --- | --- |
| netlist | build/extracted/senseamp.spice, which `signoff extract signoff/senseamp.toml` writes from the layout of the committed sizes |
| probes | `bin/taysize probes NETLIST --nets VDD,SAE --out COPY --list LIST`, a copy with a 0 V source in series with each drain, gate, source and bulk on VDD or SAE and each capacitor plate on them, one probe a terminal |
| bench | decide.sp in this folder, the decide bench with a PROBES section that integrates each probe and prints its charge in fC |
| configuration | senseamp.toml in this folder, which includes signoff/senseamp.toml and adds the bench `budget` |
| reference | signoff's own decide bench on the same netlist without probes |

## Running it

From the project's root:

    bash studies/energy_budget/run.sh

It builds the views with `make views`, extracts the layout, and runs the study's bench and the reference side by side, each signoff process on one core. It needs `signoff`, ngspice, xschem, Magic and tclsh. The run on commit dce3e14 that wrote results.md took 8 s of wall time and 12.6 s of CPU time by `/usr/bin/time`, pinned to two cores with `taskset -c 0,1`.

The runner writes results.md in this folder, the study's table from table.py. The wiring table, the copies of both decks and each signoff run go under build/studies/energy_budget/, and the probed copy, the list of probes, the deck and the ngspice log of the study's run under runs/budget/spec/budget/tt/ there.

## How the runs are made

`signoff` refuses a netlist with a source in it as an extraction, so the probed copy cannot be the cell's `extracted` netlist. The study's configuration names build/extracted/senseamp.spice as that netlist instead (`-D netlist=FILE` names another), and its bench `budget` is a command, bench.py. The command probes the netlist that `signoff` hands it, writes a deck of signoff's header, the probed copy and decide.sp, and runs it in ngspice with signoff's .spiceinit. The models, the corner, the temperature and the options are thus sign-off's.

decide.sp is benches/senseamp/decide.sp with a new title and the PROBES section added, and the generator fails when the decide bench has changed in any other way. The probes on VDD are integrated from tstart to tcycle and those on SAE from tstart to tdrop, the windows over which the bench's ENERGY section integrates i(VDD) and i(Vsae). A probe's current counts into the cell, and the energy is its charge times the supply, as the bench counts it.

The net that a probe charges is the other end of a channel, the other plate of a capacitor, or both channel nets for a bulk. The enable source charges SAE, and its share is split by the gates and wiring on SAE. A device is named by its schematic instance, found by its gate, its pair of channel nets and its model, as the offset budget study finds it.

## Checks

The generator writes no table and exits 1 when one of these does not hold, and prints the checks.

- In each sense, the probes on VDD add up to the bench's supply charge, and those on SAE to its enable charge, within 1%.
- In each sense, all probes times the supply add up to the bench's energy_fj of the same run within 1%.
- The study's larger energy lies within 0.5% of signoff's own decide bench, which shows that the probes and the added measures change nothing else.

It also fails on a missing or unreadable input, and when decide.sp is no longer the decide bench with lines added. tests/test_energy_budget.py runs the probes, bench.py and table.py on a stand-in cell whose 100 fF load must draw C times V squared from VDD per cycle.

## Reading the table

The energy row judges the larger of the bench's two senses, and the tables give that sense. A negative row is charge that flows back into its source. A capacitor to VDD holds the same voltage at both ends of the cycle, so its charge is near zero, and the charge of a net's wiring shows up in the device that charges the net.

In the run on commit dce3e14 the reset devices of X, Y and RN and the output pmos of QB draw most of the supply's share, and the enable source draws a fifth of the total, most of it into SAE's wiring. MPRST_L returns 8.32 fC to VDD in sense -1, while MPLAT_L delivers 10.01 fC to LN. When we wrote out the waveforms of the same deck, LN rose above VDD during the reset while MPRST_R recharged RN, and MPRST_L let that charge back into the supply.
