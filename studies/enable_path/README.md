# Enable-path study

This study settles the enable path of the sense amplifier (design review finding DR7). It compares two arrangements of the isolation devices on ss_cold delay, tt energy and ff_cold kickback. It runs outside CI, at schematic level on the cell's netlist, not on the extracted layout.

| candidate | what it is |
| --- | --- |
| A, isolation on SAE | the committed cell cells/senseamp/senseamp.spice as it is, with the isolation devices MPISO_L and MPISO_R, the tail and the reset devices all driven from SAE |
| B, isolation on ISO | the same netlist with the gates of MPISO_L and MPISO_R moved to a new port ISO, asserted a setup time of 30, 60 or 100 ps before SAE |

## Running it

From the project's root:

    tclsh studies/enable_path/run.tcl

It takes about 15 seconds. The runner pins each ngspice process to one of two cores, 0 and 1 unless `-cores N,M` names others, and stops a run after 900 s unless `-timeout SECONDS` says otherwise. It needs ngspice, taskset and timeout on PATH and the kit under `$PDK_ROOT/ihp-sg13g2`.

The runner writes results.md in this folder, the table of the study. The runs themselves go under build/studies/enable_path/, one folder a run with its deck, netlist, .spiceinit and log, and figures.txt there holds every figure of each sense.

## How the runs are made

The runner builds every deck from the decide bench benches/senseamp/decide.sp, so the definitions of delay, energy and kickback are the bench's. It adds the lines of corner.sp after the title (the kit's `cornerMOSlv.lib` section for the process, `.temp`, the ngspice options of signoff/senseamp.toml and the netlist) and sets vdd for the corner. Each run is its own ngspice process in its own folder, with a copy of the project's .spiceinit. The copy gets one more line that adds the kit's model folder to ngspice's source path, because the project's file leaves that to `signoff`.

| figure | corner |
| --- | --- |
| delay from SAE at vdd/2 to the resolving output at vdd/2, 50 mV split | ss_cold: ss, 1.08 V, -40 C |
| supply energy over the cycle, plus vdd times the charge that SAE (and ISO for B) delivers from before its rising edge until it starts to fall | tt: 1.2 V, 27 C |
| largest excursion of either bitline from its value 5 ps before the first of ISO and SAE starts to move, until SAE starts to fall | ff_cold: ff, 1.32 V, -40 C |

Each figure is taken for both input senses and judged at the worse. The corners are read from signoff/senseamp.limits.toml, and the runner stops when they differ from those above.

For candidate B the runner derives the netlist with the port ISO and changes the bench as follows:

- ISO has the 50 ps edges of SAE and reaches vdd/2 the setup time before SAE does (iso.sp). It falls together with SAE.
- The start of the windows for the bitline reference, the supply charge and the enable charge moves earlier by the setup time, so that they begin before ISO moves.
- The charge that ISO delivers is added to the energy in the same way as that of SAE.
- The bitline precharge is released 100 ps before ISO instead of before SAE. Released before SAE, the precharge switch still holds the bitlines during the first picoseconds of the ISO edge at a 100 ps setup, and hides part of its kick (about 1 mV at ff_cold).

A run fails, and the runner writes no table, when ngspice exits non-zero or times out, when its log holds an error or a failed measure, or when a figure is not printed exactly once for each sense. The runner also stops when a line that it changes in the bench or the netlist is not found exactly once.
