source lib/taysize/layout/drawn.tcl
source cells/floorplan.tcl

# The arrangement and the rule arithmetic of docs/floorplan.md, in nm from
# the lower left corner. Shapes on the edges are drawn whole, and the
# mirrored neighbours of the array draw them again on top.
taysize::layout::drawn::run bitcell {
    taysize::layout::drawn::cell bitcell [taysize::layout::nm $column_pitch_um] [taysize::layout::nm $row_pitch_um] {
        half {
            # DEVICES
            # Left nmos strip: ground on the bottom edge, Q, the bitline
            # on the top edge; the access device narrowed on its outer side
            strip nmos 270 570 {0 590 1180} {{305 300 left} {875 200 left}}
            # Left pmos strip: supply on the bottom edge, Q
            strip pmos 1190 1490 {0 590} {{305 150 left}}
            # Left inverter's gate QB, contacted in the gap between the
            # pmos strips, and the access gate, contacted on the column edge
            gate 305 90 1560
            pad 1710 305
            gate 875 -150 650
            pad 0 875

            # METAL1
            # ground from its contact to the landing on the column edge
            metal m1 -145 -105 550 105
            # bitline contact to the Metal2 track
            metal m1 285 1070 720 1290
            # word line landing, tall for the Metal1 area
            metal m1 -105 660 105 1090
            # supply contact to the Metal2 track
            metal m1 1235 -215 1445 215
            # Q from the nmos and pmos drains up to the other gate's pad
            metal m1 290 505 1425 675
            metal m1 1255 460 1425 720
            metal m1 1255 505 1425 960
            metal m1 1255 795 1795 955
            metal m1 1630 745 1790 1005

            # VIAS AND METAL2
            # ground and word line landings on the column edge
            cut 1 0 0
            cut 2 0 0
            metal m2 -250 -150 250 150
            cut 1 0 875
            cut 2 0 590
            metal m2 -125 440 125 1025
            # bitline and supply tracks, each reaching its via on the edge
            cut 1 560 1180
            metal m2 460 -145 660 1325
            cut 1 1340 0
            metal m2 1240 -145 1440 1180

            # METAL3
            # ground on the row edges, the word line in the middle
            metal m3 -145 -150 3565 150
            metal m3 -145 490 3565 690
        }
        well 880 -460 2540 1640

        # PORTS
        port BL m2 460 0 660 1180
        port BLB m2 2760 0 2960 1180
        port WL m3 0 490 3420 690
        # the supply and ground come in two pieces each, which the array joins
        port VDD m2 1240 0 1440 1180
        port VDD m2 1980 0 2180 1180
        port VSS m3 0 -150 3420 150
        port VSS m3 0 1030 3420 1330
        # the bodies: the NWell on the supply, the substrate on ground
        port VDD nwell 880 0 2540 1180
        port VSS pwell 0 200 250 450
    }
}
