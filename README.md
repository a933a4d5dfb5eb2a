# taysize

taysize sizes the read path of small SRAMs on IHP SG13G2 at 1.2 V: a StrongARM-style latch sense amplifier, a 6T bitcell, the precharge and the write driver. It is a Tcl program that drives xschem, ngspice, Magic, netgen and KLayout with the kit's decks, and every block it sizes is judged by `signoff`.

The first block is the sense amplifier `senseamp`. The sizing tool itself (`bin/taysize`) comes in a later issue. For now the repository holds the cell's views, its benches and the build that turns a sizes file into a netlist and a layout.

## Layout of the repository

| path | what it holds |
| --- | --- |
| cells/CELL/ | xschem schematic and symbol, sizes file, the SPICE netlist that xschem writes (committed, generated), the Magic layout script |
| benches/CELL/ | ngspice decks that `signoff` runs, each printing its figures as `name = number` |
| lib/taysize/ | the tool's Tcl code: schematic.tcl, which applies a sizes file to a schematic inside xschem, and layout/, which places and routes a cell in Magic |
| studies/ | design studies run outside CI, each with its runner and its generated results |
| signoff/ | the project's configuration of each block, the copies of the locked limits files, and the pending list |
| tests/ | pytest suite, with inputs we write in tests/cases/, files taken from elsewhere in tests/fixtures/ and fault patches in tests/faults/ |
| docs/ | design notes of each block |
| build/ | everything that is built (ignored by git) |

A sizes file holds one line per device instance:

    # instance  kind  finger_width_um  fingers  length_um
    MNIN_L      nmos  1.00             2        0.50

The kind is nmos or pmos (the kit's sg13_lv_nmos and sg13_lv_pmos). The finger width lies on the 10 nm grid, and the total width is the finger width times the finger count. The schematic and the layout both read this file, so a change of size reaches both views together. The build fails when a line cannot be read, when it names an instance that the schematic lacks, or when a device of the schematic has no line.

## Tools

We need these on PATH:

- xschem, ngspice, Magic, netgen and KLayout
- tclsh 8.6 with tcllib
- GNU make and Python 3 with venv (pytest is installed into build/venv from requirements.txt)
- `signoff`, the sign-off command, which is required

The kit is found under `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk). The Makefile sets PDK to ihp-sg13g2 itself, because xschem's start-up file for the kit reads it and the machine's own PDK may name another kit. The project's .spiceinit loads the kit's compiled models for ngspice and runs one thread per ngspice process.

The last line that `signoff run` prints is its verdict. Only `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that everything still failing stands on signoff/pending, so the block is not finished. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail CI.

## Commands

`make size` builds the sense amplifier's netlist and layout from its sizes file and prints the figures of the offset, decide and standby benches at tt on the extracted netlist, with `signoff sim signoff/senseamp.toml offset decide standby --corner tt`. It runs on 2 cores unless JOBS says otherwise, and SIM_FLAGS passes more options to `signoff sim`, such as `--samples 0`, or `--schematic` for the schematic netlist.

`make test` is what CI runs: it builds every netlist and every layout from source and runs the pytest suite. The suite fails, and never skips, when a tool or the kit is missing.

The other targets are for designers.

| target | what it does |
| --- | --- |
| `make netlist` | applies the sizes file to the schematic in xschem and writes build/netlist/senseamp.spice |
| `make schematic` | as netlist, and also saves the sized schematic and copies the netlist to cells/senseamp/senseamp.spice, both to be committed |
| `make placement` | runs the Magic layout script without routing the signal nets and writes build/layout/placed.gds, for looking at only |
| `make layout` | runs the Magic layout script, which places and routes the cell from the sizes file and writes build/gds/senseamp.gds |
| `make views` | netlist and layout |
| `make signoff` | `signoff run signoff/senseamp.toml`, which takes minutes |
| `make lock` | copies the locked specification into the project (CI never runs it) |

## Continuous integration

`.ci/run` installs the Debian packages it uses, makes the venv under build/, runs `make test`, then runs `signoff run` whole on every configuration in signoff/ and prints signoff/pending last. It fails when any of these fails, after all configurations have run. It works with an empty HOME, in which case xschem's folder goes under build/.
