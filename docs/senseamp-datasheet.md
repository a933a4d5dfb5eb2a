# Sense amplifier datasheet

`bin/taysize datasheet senseamp` wrote this datasheet on commit 2cb83d9. It ran CACE 2.13.0 on the datasheet cells/senseamp/cace/senseamp.yaml in batch mode with JOBS=4 runs side by side, each ngspice run on the netlist that `signoff extract signoff/senseamp.toml` draws from the layout build/gds/senseamp.gds. The project's benches are CACE's testbenches, each in a schematic that the command writes from the bench. CACE's run folder was build/cace/runs/RUN_2026-12-25_21-19-51.

## Design

The sense amplifier `senseamp` is a StrongARM latch with PMOS input isolation and buffered outputs, which decides which of two precharged bitlines sits lower when SAE rises. The sense amplifier note describes the circuit, its sizes and its layout.

| port | direction | meaning |
| --- | --- | --- |
| BL, BLB | in | bitline pair, precharged to VDD |
| SAE | in | sense enable, high to decide |
| Q, QB | out | decision, Q high when BL is above BLB, both low while SAE is low |
| VDD, VSS | supply | 1.2 V core supply and ground |

## Corners

Each corner of the locked limits file gives the process, the supply and the temperature together.

| corner | process | supply (V) | temperature (C) |
| --- | --- | --- | --- |
| tt | tt | 1.2 | 27 |
| ss_cold | ss | 1.08 | -40 |
| ss_hot | ss | 1.08 | 85 |
| ff_cold | ff | 1.32 | -40 |
| ff_hot | ff | 1.32 | 85 |

## Results

Each row of the sense amplifier's configuration and its locked limits file is the CACE parameter of the same name. An entry is the row's value at the corner: the greatest value that the bench prints there, the least for the develop split, the value for the systematic offset, the sigma of the 40 mismatch samples for the offset sigma and their mean less and plus three sigma for the offset spread. The standby rows hold each corner's process and supply at 27 C and at 85 C. Worst names the corner that bounds the row, or for the systematic offset the value of greatest magnitude, and CACE gives the status of the parameter against its limit. Stretch rows gate nothing.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst | CACE |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| offset_sigma (mV) | at most 8 mV | 6.918 | 6.679 | 6.804 | 7.019 | 7.411 | 7.411 at ff_hot | Pass |
| offset_spread (mV) | within -24 and 24 mV | -21.44 to 20.07 | -20.59 to 19.48 | -21 to 19.82 | -21.81 to 20.3 | -22.91 to 21.56 | -22.91 at ff_hot, 21.56 at ff_hot | Pass |
| delay (ps) | at most 400 ps | 253.3 | 528.8 | 435.9 | 160.6 | 179.1 | 528.8 at ss_cold | Fail |
| energy (fJ) | at most 60 fJ | 102.5 |  |  |  |  | 102.5 at tt | Fail |
| standby (nA) | at most 10 nA | 0.7713 | 0.07631 | 0.07631 | 5.45 | 5.45 | 5.45 at ff_cold | Pass |
| kickback (mV) | at most 20 mV | 16.37 | 16.2 | 16.24 | 15.69 | 16.92 | 16.92 at ff_hot | Pass |
| area (um2) | at most 80 um2 |  |  |  |  |  | 79.62 | Pass |
| offset_aged (mV), stretch | at most 8 mV | not measured, no aged bench |  |  |  |  |  | not run |
| standby_hot (nA), stretch | at most 10 nA | 6.395 | 0.712 | 0.712 | 35.69 | 35.69 | 35.69 at ff_cold | Fail |
| develop_delay (ps), stretch | at most 400 ps | 277.7 | 613.1 | 548.1 | 169.9 | 189.5 | 613.1 at ss_cold | Fail |
| develop_split (mV), stretch | none | 29.14 | 24.63 | 19.91 | 35.09 | 32.15 | 19.91 at ss_hot | Pass |
| input_capacitance (fF), stretch | none | 16.6 | 16.44 | 16.31 | 16.93 | 16.23 | 16.93 at ff_cold | Pass |
| input_time_constant (ps), stretch | none | 113.5 | 134.4 | 177.4 | 73.72 | 98.46 | 177.4 at ss_hot | Pass |
| offset_systematic (mV), stretch | none | -0.8203 | -0.5078 | -0.6641 | -0.9766 | -1.133 | -1.133 at ff_hot | Pass |

The area is the bounding box of the Magic cell that the layout script saves beside the GDS, which CACE's magic_area measures, and so it has no corner.

## Plots

### Offset of 40 mismatch samples at ff_hot

![Offset of 40 mismatch samples at ff_hot](senseamp-datasheet/offset.png)

Input-referred offset of the 40 mismatch samples at ff_hot, the corner of the greatest sigma, 7.41 mV. The dotted lines are the limits of the offset spread row, -24 and 24 mV.

### Delay against supply at the tt process

![Delay against supply at the tt process](senseamp-datasheet/delay_supply.png)

Worst delay of the decide bench at the tt process against the supply at -40, 27 and 85 C. The dotted line is the delay row's limit, 400 ps.
