source lib/taysize/layout/drawn.tcl
source cells/floorplan.tcl
source cells/tile4x4/tile4x4.tcl

# Mirrored bitcells and a tie row below them, in nm from the lower left
# corner of the first cell
set width [taysize::layout::nm $column_pitch_um]
set height [taysize::layout::nm $row_pitch_um]
taysize::layout::drawn::run tile4x4 {
    taysize::layout::drawn::tile tile4x4 $tile(cell) $tile(rows) $tile(columns) $width $height {
        set right [expr {$tile(columns) * $width}]
        set top [expr {$tile(rows) * $height}]
        # bitline and supply tracks of each column, the same in a mirrored one
        set columns {}
        for {set column 0} {$column < $tile(columns)} {incr column} {
            set x0 [expr {$column * $width}]
            set mirrored [expr {$column % 2}]
            dict set columns $column bl [expr {$mirrored ? $x0 + $width - 560 : $x0 + 560}]
            dict set columns $column blb [expr {$mirrored ? $x0 + $width - 2860 : $x0 + 2860}]
            dict set columns $column vdd [list [expr {$x0 + 1340}] [expr {$x0 + 2080}]]
        }

        # TIE ROW
        # An NWell band below the cells' wells joins them (NW.b1) with its
        # ntap strip, and a ptap strip below it, within LU.a and LU.b of
        # every device. The band's top keeps NW.d from the nmos strips.
        set contacts {}
        for {set x -400} {$x <= $right + 400} {incr x 500} {lappend contacts $x}
        set strips [ties -800 [expr {$right + 800}] -460 $contacts]
        set ntap_y [expr {([lindex [dict get $strips ntap] 1] + [lindex [dict get $strips ntap] 3]) / 2}]
        set ptap_y [expr {([lindex [dict get $strips ptap] 1] + [lindex [dict get $strips ptap] 3]) / 2}]
        # each supply track down to the ntap strip
        dict for {column tracks} $columns {
            foreach x [dict get $tracks vdd] {
                metal m2 [expr {$x - 100}] [expr {$ntap_y - 145}] [expr {$x + 100}] 0
                cut 1 $x $ntap_y
            }
        }
        # each ground landing on the bottom edge down to the ptap strip
        for {set x 0} {$x <= $right} {incr x [expr {2 * $width}]} {
            metal m2 [expr {$x - 125}] [expr {$ptap_y - 145}] [expr {$x + 125}] -150
            cut 1 $x $ptap_y
        }

        # GROUND STRAP
        # The ground lines of the row edges meet only in the substrate, so a
        # Metal2 strap left of the tile joins them and the ptap strip
        set strap -600
        metal m2 [expr {$strap - 100}] [expr {$ptap_y - 145}] [expr {$strap + 100}] [expr {$top + 150}]
        cut 1 $strap $ptap_y
        for {set y 0} {$y <= $top} {incr y $height} {
            metal m3 [expr {$strap - 150}] [expr {$y - 150}] 0 [expr {$y + 150}]
            cut 2 $strap $y
        }

        # PORTS
        # on the tile's own copies of the cells' metal
        dict for {column tracks} $columns {
            foreach net {BL BLB} key {bl blb} {
                set x [dict get $tracks $key]
                metal m2 [expr {$x - 100}] 0 [expr {$x + 100}] $height
                port $net$column m2 [expr {$x - 100}] 0 [expr {$x + 100}] $height
            }
        }
        for {set row 0} {$row < $tile(rows)} {incr row} {
            set y [expr {$row * $height + 590}]
            metal m3 0 [expr {$y - 100}] $right [expr {$y + 100}]
            port WL$row m3 0 [expr {$y - 100}] $right [expr {$y + 100}]
        }
        set x [lindex [dict get $columns 0 vdd] 0]
        port VDD m2 [expr {$x - 100}] [expr {$ntap_y - 145}] [expr {$x + 100}] -145
        port VSS m2 [expr {$strap - 100}] 0 [expr {$strap + 100}] $top
    }
}
