# Corner crossings study

This study runs the sense amplifier's shortest benches at every crossing of the locked corners' processes, supplies and temperatures, and asks whether any crossing is worse than all five locked corners. The processes are tt, ss and ff, the supplies 1.08, 1.2 and 1.32 V and the temperatures -40, 27 and 85 C, 27 crossings in all. It runs on the netlist that `signoff extract` writes from the layout of the committed sizes, and it runs outside CI.

| bench | rows read |
| --- | --- |
| decide | delay, energy, kickback |
| standby | standby, standby_hot |
| input | input_capacitance, input_time_constant |
| offset, nominal search with `--samples 0` | offset_systematic |

## Running it

From the project's root:

    JOBS=3 bash studies/crossings/run.sh

It builds the views with `make views`, extracts the layout, runs the benches at the five locked corners and then at the 27 crossings, each `signoff sim` with JOBS runs side by side (default 3), and writes results.md in this folder with table.py. It needs `signoff`, ngspice, xschem and Magic. results.md gives the wall time of the run that wrote it. Each run's deck, log and values.csv go under build/studies/crossings/, the locked corners' under corners/ and the crossings' under crossings/.

## How the runs are made

`signoff sim --corner NAME` loads the models of the named corner's process, and `--at vdd=...` and `--at temp=...` replace the corner's supply and temperature. The crossings therefore run as one `signoff sim` with `--corner tt,ss_cold,ff_cold`, which stand for the processes tt, ss and ff, and `--at vdd=1.08,1.2,1.32 --at temp=-40,27,85`, which signoff runs as every combination. The `--at temp` of a crossing also replaces the temperature that the limits give the standby rows, so a crossing's standby current is at the crossing's own temperature.

The five locked corners run as signoff names them in a second `signoff sim`, so that their figures are the ones that sign-off judges. There the standby row runs at 27 C and standby_hot at 85 C, at each corner's process and supply.

## Checks

table.py writes no table and exits 1 when one of these does not hold, and names the file and the item.

- Every bench ran at every crossing, and each crossing's deck loads the kit's lv and hv models of its process, holds one `.temp` of its temperature, and sets its supply in the last `.param vdd`, which ngspice takes.
- Each log runs every analysis at the crossing's temperature, and the decide, input and offset logs start every transient with vdd at the crossing's supply. The standby bench is a bare operating point whose log lists no node voltage, so its supply is checked in the deck alone.
- Every row has the number of values that its bench prints at every crossing and corner, each a number, in its unit, on the extracted netlist.
- Each locked corner's values equal those of the crossing at its process, supply and temperature, which shows that `--corner` with `--at` gives the corner's own deck.

tests/test_crossings.py runs table.py on a case of all 27 crossings written from tests/cases/crossings/.

## Reading the table

A row's figure at a run is the worst of the values that its bench prints, over both senses and both decisions. The worst is the greatest figure, and for the offset with no mismatch the figure of greatest magnitude, whatever its sign. A crossing is named as worse than all five corners when its figure lies beyond the worst corner's by any amount, as signoff printed both.

The limits hold the standby row at 27 C at every corner and the stretch row standby_hot at 85 C. We compare standby like with like, the crossings at 27 C with the standby row and those at 85 C with standby_hot, each at the five corners' processes and supplies. No row holds -40 C, so the crossings at -40 C are listed and not compared. The limits judge energy at tt alone, and the table compares it with all five corners as the other rows.
