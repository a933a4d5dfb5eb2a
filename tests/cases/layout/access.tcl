source [file join [file dirname [info script]] .. .. .. lib taysize layout cell.tcl]

# A stand-in for a routed cell: 6.84 um wide and 3 um tall, a VDD rail on
# Metal1 across it at y 1.00 to 1.24 um, and another net's Metal3 on the
# columns of blocks {COLUMN FROM TO ...} (nm), drawn as the router draws
# them.  Reaches the rail with supply_access, labels the pads, and prints
# each pad, the extent of the net that Magic selects from it, and Magic's
# DRC count.
proc reach {blocks} {
    cellname create standin
    load standin
    drc off
    taysize::layout::shapes_reset
    taysize::layout::rect m1 510 1000 6330 1240
    taysize::layout::shape m1 510 1000 6330 1240 VDD none
    taysize::layout::set_grid 6840 3000 {}
    set taysize::layout::used [dict create]
    set taysize::layout::elements [dict create]
    foreach {column from to} $blocks {
        dict lappend taysize::layout::elements OTHER [list m3 $column $from $to]
    }
    taysize::layout::draw_routes
    set pads [taysize::layout::supply_access VDD {510 1000 6330 1240}]
    foreach pad $pads {
        taysize::layout::label_port VDD m4 {*}$pad
    }
    foreach pad $pads {
        lassign $pad x0 y0 x1 y1
        taysize::layout::box_nm $x0 $y0 $x1 $y1
        select clear
        select net
        puts "pad $pad net [lmap v [select bbox] {taysize::layout::nm $v}]"
        select clear
    }
    select top cell
    drc on
    drc check
    drc catchup
    puts "drc [drc list count total]"
}
