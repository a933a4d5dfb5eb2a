source lib/taysize/layout/cell.tcl

taysize::layout::draw senseamp {
    # ROWS, from the bottom
    # The devices on VSS share one diffusion: the outputs at the outer ends,
    # the hold capacitors, and the tail at the centre below TAIL
    row foot nmos up {{MNOUT_L prefer Q} MNCAP_L MNTAIL MNCAP_R {MNOUT_R prefer QB}}
    # Each latch nmos and its input device in series on one diffusion, X and
    # Y between them and TAIL shared at the centre, a dummy on VSS at each end
    row stack nmos up {MNDUM_L {series MNLAT_L MNIN_L} {series MNIN_R MNLAT_R} MNDUM_R}
    # Each latch pmos gate faces the latch nmos gate of its net, and the two
    # meet in the middle, where the latch nets cross; the well's ntaps stand
    # at the ends of this row. The circuit without the X and Y reset leaves
    # its devices out.
    row latchp pmos down {{optional MPRSTX_L} MPRST_L MPLAT_L MPLAT_R MPRST_R {optional MPRSTX_R}} taps 1
    # The outputs at the outer ends, so that VDD stands between each output
    # and its bitline
    row output pmos up {{MPOUT_L prefer Q} MPISO_L MPISO_R {MPOUT_R prefer QB}}
    stack {ring foot stack latchp rail output ring}
    # Each gap between rows holds a track more than the rules need. Drawn
    # tight, the router ran INP beside X, and kickback rose past its row.
    channel foot stack 840
    # The latch nets cross between the latch rows, on two tracks of their own
    channel stack latchp 1180
    channel latchp rail 420
    # The isolation devices' narrow contacts reach a second track towards the rail
    channel rail output 750

    # ROUTES, in order
    # The bitlines first, straight to the top edge, since every femtofarad
    # beside them kicks the bitline; then the latch nets, whose crossing
    # between the latch rows is drawn last; SAE climbs on Metal4 at the
    # centre, which carries the ports too
    route BL edge top
    route BLB edge top
    route LN
    route RN
    route SAE layers {m2 m3 m4} symmetric 1
    route X
    route Y
    route INP
    route INN
    route TAIL symmetric 1
    route Q edge bottom
    route QB edge bottom
    mirror {INP INN X Y LN RN Q QB BL BLB}
    cross LN stack latchp
    # VDD reached from above on Metal4 pads over its rail, where the routes
    # leave room; VSS on the ring's bottom side as well
    access VDD rail
    access VSS ring bottom

    # The floating inputs and the bitlines keep away from the nets that
    # switch during a decision, and each pair's halves from each other
    foreach net {X Y LN RN Q QB} {
        foreach quiet {INP INN BL BLB} {
            apart $quiet $net 40
        }
    }
    # SAE and the isolated inputs kick a bitline
    foreach net {SAE INP INN} {
        apart BL $net 40
        apart BLB $net 40
    }
    apart X Y 30
    apart LN RN 30
    apart Q QB 30
}
