# Floorplan

This note fixes the bitcell pitches of the array and the width of the sense amplifier. The bitcell is a 6T cell drawn under the ordinary logic rules of IHP SG13G2, not the relaxed rules that the kit's own SRAM cells use. The values below are read by the layout scripts from `cells/floorplan.tcl`.

| quantity | value |
| --- | --- |
| column pitch, along the word line | 3.42 um |
| row pitch, along the bitline | 1.18 um |
| bitcell area | 4.04 um2 |
| 8x8 core, cells only | 27.36 um by 9.44 um |
| sense amplifier width, two column pitches | 6.84 um |
| sense amplifier height budget | 11.69 um |

Both pitches are on the 10 nm grid. We derived them by rule arithmetic and then drew the footprint in KLayout and ran the kit's DRC on a 4 by 4 array of it. The footprint is a rough cell with every device, contact and wire of the final cell, but it was not extracted or compared by LVS, and its read and write margins were not simulated.

## Cell arrangement

We use the usual thin cell, wide along the word line and short along the bitline.

- From left to right the cell holds the left nmos strip (pull-down and access), the two pmos pull-up strips in one NWell, and the right nmos strip. The right half is the left half turned by 180 degrees.
- Active strips run vertically. The inverter gates and the access gates run horizontally, with the pull-down gate low in the cell on the left and high on the right.
- Device sizes are pull-down 0.30 um, access 0.20 um and pull-up 0.15 um, all 0.13 um long. The access and pull-up strips narrow from the 0.30 um needed under a contact to their device width at the gate.
- Each inverter gate runs on past its pull-up into the gap between the pmos strips, where it is contacted and tied by Metal1 to the opposite storage node. The kit's logic rules allow no contact on gate over Activ and no butted contact, so this gap is where the cross coupling goes.
- The access gates are two poly segments. Each one crosses the column edge into the mirrored neighbour and is contacted there, so one contact serves two cells.
- Columns are mirrored about their edges and rows about theirs. Bitline, ground and supply contacts sit on the cell edges and are shared.
- Metal2 runs vertically and carries BL, BLB and VDD. Metal3 runs horizontally and carries the word line in the middle of the row and ground on the row edges. Word line and ground reach Metal3 through stacked landings on the column edges.

## Column pitch

The pitch is the sum of the pieces along the word line. The right half mirrors the left.

| piece | width (um) | rules |
| --- | --- | --- |
| column edge to nmos strip | 0.27 | Gat.c 0.18 plus half of Gat.b 0.18, because the pull-down endcaps of two mirrored columns face each other |
| nmos strip | 0.30 | Cnt.a 0.16 plus twice Cnt.c 0.07 |
| nmos strip to pmos strip | 0.62 | NW.d 0.31 plus NW.c 0.31 |
| pmos strip | 0.30 | Cnt.a 0.16 plus twice Cnt.c 0.07 |
| gap between the pmos strips | 0.44 | Cnt.e 0.14, Cnt.a 0.16, Cnt.e 0.14 for the cross-coupling contact |
| pmos strip, gap, nmos strip, edge on the right | 1.49 | as on the left |
| total | 3.42 | |

Some rules are met with room to spare. The word line contact on the column edge needs only 0.22 um from edge to strip (half of Cnt.a plus Cnt.e 0.14). The implant needs 0.60 um between the strips (pSD.j 0.30 plus pSD.i 0.30), less than the 0.62 um of the NWell rules. The poly pads in the gap keep Gat.d 0.07 to both pmos strips exactly.

## Row pitch

The row pitch is set in the pmos strip and on the column edge. Half a row holds, from the row edge, the supply contact, the pull-up gate and the drain contact.

| piece | height (um) | rules |
| --- | --- | --- |
| row edge to pull-up gate centre | 0.305 | two mirrored word line landings on Metal1 with M1.b 0.18 between them, each 0.43 um tall (M1.d 0.09 um2 on a 0.21 um landing, from V1.a 0.19 and V1.c 0.01) |
| pull-up gate centre to drain contact centre | 0.285 | half of Gat.a 0.13, Gat.d 0.07 to the jog where the strip widens, Cnt.c 0.07, half of Cnt.a 0.16 |
| half row | 0.59 | |
| row | 1.18 | |

The pmos chain alone gives 0.57 um from supply contact to drain contact, so Activ and poly allow 1.14 um and the Metal1 landing adds 0.04 um. The nmos strip needs less. Without jogs it would need only 1.02 um, two contacted gate pitches of 0.51 um (Cnt.a, twice Cnt.f 0.11 and Gat.a).

Gat.d measures from the gate to every Activ edge, including the jog of a narrowed strip, so a narrow device needs 0.14 um from gate to contact instead of the 0.11 um of Cnt.f. This rule, not the contacted gate pitch, is what sets the row.

## Metal2 tracks

Two bitlines and the supply fit with room to spare. The minimum for landing, BL, VDD, BLB and landing with M2.a 0.20 and M2.b 0.21 is 1.94 um against the 3.42 um pitch. The footprint uses two supply lines, one over each pmos strip, so that each supply contact takes a via directly.

| track | x in the cell (um) | width (um) |
| --- | --- | --- |
| word line and ground landings, shared with the left neighbour | -0.25 to 0.25 | 0.50 |
| BL | 0.46 to 0.66 | 0.20 |
| VDD | 1.24 to 1.44 | 0.20 |
| VDD | 1.98 to 2.18 | 0.20 |
| BLB | 2.76 to 2.96 | 0.20 |
| word line and ground landings, shared with the right neighbour | 3.17 to 3.67 | 0.50 |

The narrowest Metal2 space is 0.21 um, between a ground landing and a bitline. The space between bitline and supply is 0.58 um, so the bitlines can be widened later if their resistance matters.

## Rules used

The values come from the rule tables of the kit's KLayout DRC deck (main rules and extra rules) and from the deck itself. We did not read the kit's layout rules document, because there is no tool on this machine that extracts its text.

| rule | value (um) | meaning | where it enters |
| --- | --- | --- | --- |
| Act.a | 0.15 | Activ width | pull-up width |
| Act.b | 0.21 | Activ space | met everywhere with room |
| Act.c | 0.23 | source and drain extension | met, shared contacts extend past the row edge |
| Gat.a | 0.13 | GatPoly width | channel length |
| Gat.b | 0.18 | GatPoly space | facing endcaps on the column edge, gate pads |
| Gat.c | 0.18 | GatPoly endcap over Activ | column edge |
| Gat.d | 0.07 | GatPoly space to Activ | gate to jog, pads in the pmos gap |
| Cnt.a | 0.16 | Cont width | strip width, gap, row |
| Cnt.b | 0.18 | Cont space | met with room |
| Cnt.c | 0.07 | Activ enclosure of Cont | strip width, row |
| Cnt.d | 0.07 | GatPoly enclosure of Cont | 0.30 um gate pads |
| Cnt.e | 0.14 | Cont on GatPoly to Activ | pmos gap, word line contact |
| Cnt.f | 0.11 | Cont on Activ to GatPoly | pull-down and access gates |
| NW.c | 0.31 | NWell enclosure of P+Activ | nmos to pmos strip |
| NW.d | 0.31 | NWell space to N+Activ | nmos to pmos strip |
| NW.b | 0.62 | NWell space, same net | wells of neighbouring columns, 1.76 um apart |
| NW.b1 | 1.80 | PWell width between NWells of different nets | see below |
| pSD.c | 0.18 | pSD enclosure of P+Activ in NWell | met, 0.31 um |
| pSD.d | 0.18 | pSD space to N+Activ | met, 0.31 um |
| pSD.i | 0.30 | pSD enclosure of pmos gate | met, 0.31 um or more |
| pSD.j | 0.30 | pSD space to nmos gate | met, 0.31 um |
| M1.a, M1.b | 0.16, 0.18 | Metal1 width and space | storage node wiring, landings |
| M1.c1 | 0.05 | Metal1 endcap on Cont | landing shapes |
| M1.d | 0.09 um2 | Metal1 area | word line and supply landings, row pitch |
| V1.a, V1.c, V1.c1 | 0.19, 0.01, 0.05 | Via1 size and Metal1 enclosure | landings |
| M2.a, M2.b | 0.20, 0.21 | Metal2 width and space | tracks |
| M2.c, M2.c1, M2.d | 0.005, 0.05, 0.144 um2 | Metal2 enclosure and area | landings on the column edge |
| V2.a, M3.a, M3.b | 0.19, 0.20, 0.21 | Via2 and Metal3 | word line and ground lines |
| LU.a, LU.b | 20 | largest distance to a well or substrate tie | array tap rows |

## Check

We drew the footprint in KLayout Python (`build/floorplan/footprint.py`, a scratch script that is not kept in the repository), placed it as a 4 by 4 array with mirrored columns and rows, and ran the kit's DRC with the main and the full rule sets, grid and angle checks on and density off.

```
$PYTHON_EXE build/floorplan/footprint.py
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=build/floorplan/footprint.gds --topcell=array \
    --run_dir=build/floorplan/drc --no_density
```

The only violations left are LU.a and LU.b, because the footprint has no well or substrate ties. The first drawings failed Gat.d at the jogs of the narrowed strips and M1.d at the landings, and the row pitch above is the result of fixing both. Two variants fail as the arithmetic predicts. With the column pitch 0.02 um narrower, the facing endcaps fail Gat.b and the edge landings merge. With the row pitch at 1.16 um, the word line landings fail M1.b.

## Sense amplifier

The sense amplifier is exactly two column pitches wide, 6.84 um, so that one sense amplifier serves two columns. The locked sense amplifier specification bounds the layout bounding box to 80 um2, which leaves a height of at most 80 / 6.84 = 11.696 um, or 11.69 um on the 10 nm grid (79.96 um2). Dummies and the substrate guard ring of the sense amplifier come out of this budget.

The bitcell issue must meet the column pitch of 3.42 um, and should meet the row pitch of 1.18 um. A wider bitcell makes the sense amplifier wider as well and costs it height, while a narrower one leaves the sense amplifier wider than its two columns.

## Open points

- The array needs tie rows within 20 um of every device (LU.a, LU.b). An 8-row array at 1.18 um is 9.44 um tall, so one tie row above or below it is enough.
- The NWells of neighbouring columns are 1.76 um apart, which is less than NW.b1 for wells of different nets. The array must join them into one VDD well, for instance in the tie row, and in the check we joined them above the array. Then NW.b at 0.62 um applies.
- Each access and pull-up gate sits 0.07 um to 0.09 um from the jog where its strip widens. The rules allow this, but the printed width of these devices may differ from the drawn width, and the bitcell issue should compare its extracted widths with the sizes file.
- Read stability and writability at these sizes were not simulated here. They are for the bitcell issue.
