# Energy attribution study

This study splits the sense amplifier's energy per decision at tt among the wiring of its nets (design review finding R7). An earlier version of the design note attributed about 26 fJ to the wiring on X and Y, from C times the supply squared. The study measures the share instead, on the netlist that `signoff` extracts from the layout, by removing each group's wiring in turn and by scaling the wiring of X and Y. It runs outside CI.

| run | netlist |
| --- | --- |
| as extracted | build/extracted/senseamp.spice, through signoff/senseamp.toml |
| one group removed | a copy without the capacitors that touch X and Y, LN and RN, SAE, Q and QB, or INP and INN |
| X and Y scaled | a copy with every capacitor that touches X or Y multiplied by 0, 0.5, 1 or 2 |

## Running it

From the project's root:

    bash studies/energy_attribution/run.sh

It runs nine decide runs, two side by side unless JOBS says otherwise, and each signoff process on one core. The table gives the run time of the run that made it. It needs `signoff`, ngspice and the layout build/gds/senseamp.gds, which `make layout` writes.

The runner writes two generated files in this folder. wiring.md is the wiring table of the extracted netlist from `bin/taysize wiring`, by net pair and by net. results.md is the study's table from table.py. The copies of the netlist, their wiring tables and each signoff run go under build/studies/energy_attribution/.

## How the runs are made

The runner extracts the layout with `signoff extract` and writes each copy with `bin/taysize wiring --scale`, which leaves every other line of the netlist as it is. A capacitor that touches nets of two groups, such as the 3.78 fF from INP to X, goes with either group, so the savings do not add up to the whole.

The copies run through `signoff sim` with the study's configuration senseamp.toml. It includes signoff/senseamp.toml whole and names the copy as the cell's `extracted` netlist, so the bench, its settings, the models and the ngspice options are those of sign-off. The decide bench is read from benches/senseamp/decide.sp when the runs start. The runner keeps a copy of it, and stops without a table when the file changed while the runs went on. The table names the bench's title line and the commit that the runs used.

Each energy is the worse, the larger, of the bench's two input senses. The capacitance of a group is the total wiring of the extracted netlist less that of the copy without it, as `bin/taysize wiring` reads both.

## Checks

The generator writes the table and then fails when one of two checks does not hold.

- The energy moves linearly with the wiring of X and Y. E(2) - E(1) must lie within 5% of E(1) - E(0), so that the saving of a removed group is a fair measure of its cost.
- The copy with X and Y scaled by 1, through the study's configuration, must give signoff's own energy on the extracted netlist within 0.5%. This shows that the `extracted` route and the rewritten capacitor lines change nothing else.

The generator also fails, and writes no table, when a run wrote no values, when an energy is missing, repeated or unreadable, or when a wiring total cannot be read. tests/test_energy_attribution.py runs it on the case in tests/cases/energy_attribution/.
