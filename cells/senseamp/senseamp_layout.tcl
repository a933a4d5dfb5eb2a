source lib/taysize/layout/cell.tcl

taysize::layout::draw senseamp {
    # ROWS, from the bottom
    # Hold capacitors and tail on one diffusion, their rail contacts on the ring
    row captail nmos up {MNCAP_L MNTAIL MNCAP_R}
    # The input pair side by side, its dummies sharing the end contacts on
    # TAIL. The sense amplifier note gives why it is not interleaved, under
    # Layout, Matching.
    row input nmos down {{dummy MNIN_L TAIL} MNIN_L MNIN_R {dummy MNIN_R TAIL}}
    row latchn nmos up {{MNOUT_L prefer VSS} MNLAT_L MNLAT_R {MNOUT_R prefer VSS}}
    # Each latch pmos gate faces the latch nmos gate of its net, and the two
    # meet in the middle, where the latch nets cross; the well's ntaps stand
    # at the ends of this row. The circuit without the X and Y reset leaves
    # its devices out.
    row latchp pmos down {{optional MPRSTX_L} MPRST_L MPLAT_L MPLAT_R MPRST_R {optional MPRSTX_R}} taps 1
    # The outputs at the outer ends, so that VDD stands between each output
    # and its bitline
    row output pmos up {{MPOUT_L prefer Q} MPISO_L MPISO_R {MPOUT_R prefer QB}}
    stack {ring captail input latchn latchp rail output ring}
    # The latch nets cross between the latch rows, on two tracks of their own
    channel latchn latchp 760
    # The isolation devices' narrow contacts reach a second track towards the rail
    channel rail output 330

    # ROUTES, in order
    # The bitlines first, straight to the top edge, since every femtofarad
    # beside them kicks the bitline; then the latch nets, whose crossing
    # between the latch rows is drawn last; SAE alone climbs on Metal4,
    # which carries the ports too
    route BL edge top
    route BLB edge top
    route LN
    route RN
    route SAE layers {m2 m3 m4} symmetric 1 trunk 1
    route X
    route Y
    route INP
    route INN
    route TAIL symmetric 1
    route Q edge bottom
    route QB edge bottom
    mirror {INP INN X Y LN RN Q QB BL BLB}
    # The latch nets cross between the latch rows
    cross LN latchn latchp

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
