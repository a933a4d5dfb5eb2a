# Cells drawn shape by shape at a fixed pitch, such as the bitcell, and
# tiles of such a cell in mirrored rows and columns.  A cell's script calls
# taysize::layout::drawn::cell with its name and a script of the words
# below, in nm from the cell's lower left corner.  Shapes on the cell's
# edges are drawn whole, so that mirrored neighbours draw them again on
# top of each other.

source [file join [file dirname [info script]] cell.tcl]
source [file join [file dirname [info script]] .. tile.tcl]

namespace eval taysize::layout::drawn {
    # the kit's rules that the words draw to, in nm
    variable rule [dict create \
        contact 160 diff_contact 70 poly_contact 70 gate_length 130 \
        gate_diff 70 contact_gate 110 cut 200 \
        nwell_ntap 240 nwell_ptap 240 tap 300]
    # the drawing's state: the cell's size and whether a half is turned
    variable size {0 0}
    variable turned 0
    variable ports {}
    variable drawn {}
}

namespace eval taysize::layout::drawn::words {}

# PAINT

# a rectangle, also turned by 180 degrees about the cell's centre inside
# a half
proc taysize::layout::drawn::paint_rect {layer x0 y0 x1 y1} {
    variable size
    variable turned
    taysize::layout::rect $layer $x0 $y0 $x1 $y1
    if {$turned} {
        lassign $size width height
        taysize::layout::rect $layer [expr {$width - $x1}] [expr {$height - $y1}] \
            [expr {$width - $x0}] [expr {$height - $y0}]
    }
}

proc taysize::layout::drawn::erase_rect {layer x0 y0 x1 y1} {
    variable size
    variable turned
    taysize::layout::box_nm $x0 $y0 $x1 $y1
    erase $layer
    if {$turned} {
        lassign $size width height
        taysize::layout::box_nm [expr {$width - $x1}] [expr {$height - $y1}] \
            [expr {$width - $x0}] [expr {$height - $y0}]
        erase $layer
    }
}

# WORDS

# half SCRIPT: the words of the left half, drawn again turned by 180
# degrees about the cell's centre
proc taysize::layout::drawn::words::half {script} {
    variable ::taysize::layout::drawn::turned
    if {$turned} {
        error "half: a half holds no half"
    }
    set turned 1
    set failed [catch {namespace eval ::taysize::layout::drawn::words $script} message options]
    set turned 0
    if {$failed} {
        return -options $options $message
    }
}

# strip KIND X0 X1 CONTACTS GATES: a vertical strip of diffusion from X0 to
# X1 with a contact at each height of CONTACTS, from the bottom, and a
# gate between each pair of contacts, {Y WIDTH SIDE}: its centre, the
# device width, and the side (left or right) that a narrower device keeps
# flush with the strip.  The strip narrows to the device width from the
# contact below to the contact above, less the contact enclosure.
proc taysize::layout::drawn::words::strip {kind x0 x1 contacts gates} {
    variable ::taysize::layout::drawn::rule
    variable ::taysize::layout::drawn::drawn
    if {$kind ni {nmos pmos}} {
        error "strip: kind '$kind' is neither nmos nor pmos"
    }
    if {[llength $gates] != [llength $contacts] - 1} {
        error "strip: [llength $contacts] contacts hold [expr {[llength $contacts] - 1}] gates between them, not [llength $gates]"
    }
    set diff [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
    set half [expr {[dict get $rule contact] / 2}]
    set enclosure [dict get $rule diff_contact]
    set length [dict get $rule gate_length]
    set width [expr {$x1 - $x0}]
    if {$width < [dict get $rule contact] + 2 * $enclosure} {
        error "strip: [expr {$x1 - $x0}] nm holds no contact (Cnt.a and Cnt.c)"
    }
    set reach [expr {$half + $enclosure}]
    set bottom [expr {[lindex $contacts 0] - $reach}]
    set top [expr {[lindex $contacts end] + $reach}]
    taysize::layout::drawn::paint_rect $diff $x0 $bottom $x1 $top
    set xc [expr {($x0 + $x1) / 2}]
    foreach y $contacts {
        taysize::layout::drawn::paint_rect ${diff}c [expr {$xc - $half}] [expr {$y - $half}] \
            [expr {$xc + $half}] [expr {$y + $half}]
    }
    set index 0
    foreach gate $gates {
        lassign $gate y w side
        set below [lindex $contacts $index]
        set above [lindex $contacts [incr index]]
        set g0 [expr {$y - $length / 2}]
        set g1 [expr {$g0 + $length}]
        if {$g0 - ($below + $half) < [dict get $rule contact_gate] || ($above - $half) - $g1 < [dict get $rule contact_gate]} {
            error "strip: the gate at $y nm lies closer than Cnt.f to a contact"
        }
        if {$w > $width} {
            error "strip: a device $w nm wide is wider than its strip of $width nm"
        }
        lappend drawn [list $kind $w]
        if {$::taysize::layout::drawn::turned} {
            lappend drawn [list $kind $w]
        }
        if {$w == $width} continue
        if {$w < 150} {
            error "strip: a device $w nm wide is narrower than Act.a"
        }
        # the jogs where the strip widens again for a contact
        set j0 [expr {$below + $reach}]
        set j1 [expr {$above - $reach}]
        if {$g0 - $j0 < [dict get $rule gate_diff] || $j1 - $g1 < [dict get $rule gate_diff]} {
            error "strip: the gate at $y nm lies closer than Gat.d to a jog of its narrowed strip"
        }
        switch -- $side {
            left {taysize::layout::drawn::erase_rect $diff [expr {$x0 + $w}] $j0 $x1 $j1}
            right {taysize::layout::drawn::erase_rect $diff $x0 $j0 [expr {$x1 - $w}] $j1}
            default {error "strip: side '$side' is neither left nor right"}
        }
    }
}

# gate Y X0 X1: a poly line centred on Y, a transistor where it crosses a strip
proc taysize::layout::drawn::words::gate {y x0 x1} {
    variable ::taysize::layout::drawn::rule
    set g0 [expr {$y - [dict get $rule gate_length] / 2}]
    taysize::layout::drawn::paint_rect poly $x0 $g0 $x1 [expr {$g0 + [dict get $rule gate_length]}]
}

# pad X Y: a poly pad with its contact centred on X Y
proc taysize::layout::drawn::words::pad {x y} {
    variable ::taysize::layout::drawn::rule
    set half [expr {[dict get $rule contact] / 2}]
    set reach [expr {$half + [dict get $rule poly_contact]}]
    taysize::layout::drawn::paint_rect poly [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
    taysize::layout::drawn::paint_rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal LAYER X0 Y0 X1 Y1: a rectangle of m1, m2 or m3
proc taysize::layout::drawn::words::metal {layer x0 y0 x1 y1} {
    if {$layer ni {m1 m2 m3 m4}} {
        error "metal: '$layer' is not m1, m2, m3 or m4"
    }
    taysize::layout::drawn::paint_rect $layer $x0 $y0 $x1 $y1
}

# cut LEVEL X Y: a via1 or via2 centred on X Y, whose metal the metal word draws
proc taysize::layout::drawn::words::cut {level x y} {
    variable ::taysize::layout::drawn::rule
    if {$level ni {1 2 3}} {
        error "cut: level '$level' is not 1, 2 or 3"
    }
    set half [expr {[dict get $rule cut] / 2}]
    taysize::layout::drawn::paint_rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# well X0 Y0 X1 Y1: NWell
proc taysize::layout::drawn::words::well {x0 y0 x1 y1} {
    taysize::layout::drawn::paint_rect nwell $x0 $y0 $x1 $y1
}

# port NET LAYER X0 Y0 X1 Y1: a port label of NET on metal, or on nwell
# or pwell for the body of the cell's devices; a net may have several
# pieces. The kit's pwell is no mask layer, and the label alone reaches
# the GDS, where it names the substrate.
proc taysize::layout::drawn::words::port {net layer x0 y0 x1 y1} {
    variable ::taysize::layout::drawn::ports
    variable ::taysize::layout::drawn::turned
    if {$turned} {
        error "port: a half holds no port, since its image would label the other net"
    }
    if {$layer ni {m1 m2 m3 m4 nwell pwell}} {
        error "port: '$layer' is no metal and no well"
    }
    if {$layer eq "pwell"} {
        taysize::layout::drawn::paint_rect pwell $x0 $y0 $x1 $y1
    }
    dict lappend ports $net [list $layer $x0 $y0 $x1 $y1]
}

# ties X0 X1 NWELL CONTACTS: a tie row from X0 to X1 below NWELL, the top
# of its band of NWell, which joins the wells above it: an ntap strip in
# the band, a ptap strip below it, each with a contact at every x of
# CONTACTS, and Metal1 along both strips.
# Returns the Metal1 strips {ntap {x0 y0 x1 y1} ptap {x0 y0 x1 y1}}.
proc taysize::layout::drawn::words::ties {x0 x1 nwell contacts} {
    variable ::taysize::layout::drawn::rule
    set tap [dict get $rule tap]
    set enclosure [dict get $rule diff_contact]
    set half [expr {[dict get $rule contact] / 2}]
    # NWell band, ntap strip inside it by NW.e, ptap strip outside by NW.f
    set ntap_top [expr {$nwell - [dict get $rule nwell_ntap]}]
    set ntap_bottom [expr {$ntap_top - $tap}]
    set band_bottom [expr {$ntap_bottom - [dict get $rule nwell_ntap]}]
    set ptap_top [expr {$band_bottom - [dict get $rule nwell_ptap]}]
    set ptap_bottom [expr {$ptap_top - $tap}]
    taysize::layout::drawn::paint_rect nwell $x0 $band_bottom $x1 $nwell
    set strips {}
    foreach {kind top bottom} [list ntap $ntap_top $ntap_bottom ptap $ptap_top $ptap_bottom] {
        set diff [expr {$kind eq "ntap" ? "nsd" : "psd"}]
        set cont [expr {$kind eq "ntap" ? "nsc" : "psc"}]
        # the ntap keeps NW.e inside the band's ends too
        set inset [expr {$kind eq "ntap" ? [dict get $rule nwell_ntap] : 0}]
        set s0 [expr {$x0 + $inset}]
        set s1 [expr {$x1 - $inset}]
        taysize::layout::drawn::paint_rect $diff $s0 $bottom $s1 $top
        set yc [expr {($top + $bottom) / 2}]
        foreach x $contacts {
            if {$x - $half - $enclosure < $s0 || $x + $half + $enclosure > $s1} {
                error "ties: the contact at $x nm lies outside the $kind strip from $s0 to $s1 nm, less Cnt.c"
            }
            taysize::layout::drawn::paint_rect $cont [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
        }
        # Metal1 along the strip, with the contacts' endcap in y
        set m1 [list $x0 [expr {$yc - $half - 50}] $x1 [expr {$yc + $half + 50}]]
        taysize::layout::drawn::paint_rect m1 {*}$m1
        dict set strips $kind $m1
    }
    return $strips
}

# BUILD

# the devices drawn by the strips against the netlist's: equal in number
# for each kind and width
proc taysize::layout::drawn::check_devices {netlist path} {
    variable drawn
    set devices [lsort [lmap device $drawn {join $device :}]]
    set wanted [lsort [lmap device [dict values [dict get $netlist devices]] {
        expr {[dict get $device l_nm] == 130 && [dict get $device ng] == 1
            ? "[dict get $device kind]:[dict get $device w_nm]"
            : [error "[dict get $device line]: the drawn cell holds single 0.13 um gates only"]}
    }]]
    if {$devices ne $wanted} {
        error "the cell draws the devices {$devices}, and $path holds {$wanted}"
    }
}

proc taysize::layout::drawn::label_ports {ports order} {
    foreach net $order {
        if {![dict exists $ports $net]} {
            error "port $net of the netlist has no port word in the layout"
        }
        foreach piece [dict get $ports $net] {
            lassign $piece layer x0 y0 x1 y1
            # the kit writes a substrate label to the GDS only as a plain text
            if {$layer eq "pwell"} {
                taysize::layout::box_nm $x0 $y0 $x1 $y1
                label $net c pwell
                continue
            }
            taysize::layout::label_port $net {*}$piece
        }
    }
    foreach net [dict keys $ports] {
        if {$net ni $order} {
            error "the layout labels $net, which is no port of the netlist"
        }
    }
}

# Magic's DRC of the loaded cell, an error when it finds any
proc taysize::layout::drawn::magic_drc {cell} {
    set count [taysize::layout::drc_count]
    if {$count != 0} {
        error "Magic's DRC finds $count errors in $cell"
    }
}

proc taysize::layout::drawn::write {cell gds} {
    set magdir [file join [file dirname [file dirname $gds]] mag]
    file mkdir $magdir [file dirname $gds]
    cellname filepath $cell $magdir
    save
    gds write $gds
}

# cell NAME WIDTH HEIGHT SCRIPT: the cell from its sizes and netlist, drawn
# by SCRIPT at WIDTH by HEIGHT nm
proc taysize::layout::drawn::cell {cell width height script} {
    variable size
    variable ports
    variable drawn
    set sizes_path [taysize::layout::setting TAYSIZE_SIZES cells/$cell/$cell.sizes]
    set netlist_path [taysize::layout::setting TAYSIZE_NETLIST build/netlist/$cell.spice]
    set gds [taysize::layout::setting TAYSIZE_GDS build/gds/$cell.gds]
    file delete -force $gds
    set sizes [taysize::sizes::read $sizes_path]
    set netlist [taysize::layout::read_netlist $netlist_path $cell]
    taysize::layout::check_against_sizes $netlist $sizes $netlist_path
    set size [list $width $height]
    set ports [dict create]
    set drawn {}
    cellname create $cell
    load $cell
    drc off
    namespace eval words $script
    check_devices $netlist $netlist_path
    label_ports $ports [dict get $netlist ports]
    puts "$cell: [taysize::layout::um $width] x [taysize::layout::um $height] um, area [format %.4f [expr {$width * $height / 1e6}]] um2"
    magic_drc $cell
    write $cell $gds
}

# tile NAME CELL ROWS COLUMNS SCRIPT: ROWS by COLUMNS instances of CELL,
# which the cell's build saved beside its GDS, every odd column mirrored
# about its left edge and every odd row about its bottom edge, and the
# tile's own shapes from SCRIPT, in nm from the lower left corner of the
# first cell.  The cell's pitch is its size in the WIDTH and HEIGHT of
# the netlist reader's checks.
proc taysize::layout::drawn::tile {name cell rows columns width height script} {
    variable size
    variable ports
    set gds [taysize::layout::setting TAYSIZE_GDS build/gds/$name.gds]
    set netlist_path [taysize::layout::setting TAYSIZE_NETLIST build/netlist/$name.spice]
    set order [taysize::tile::ports $netlist_path $name]
    set cell_gds [taysize::layout::setting TAYSIZE_CELL_GDS build/gds/$cell.gds]
    file delete -force $gds
    set magdir [file join [file dirname [file dirname $cell_gds]] mag]
    if {![file isfile [file join $magdir $cell.mag]]} {
        error "[file join $magdir $cell.mag] not found: the build of $cell saves it beside its GDS"
    }
    path search [concat [list $magdir] [path search]]
    set size [list [expr {$columns * $width}] [expr {$rows * $height}]]
    set ports [dict create]
    cellname create $name
    load $name
    drc off
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            # the instance's origin: a mirrored cell's origin lies on its far edge
            set x [expr {($column + $column % 2) * $width}]
            set y [expr {($row + $row % 2) * $height}]
            set orient [lindex {0 h v 180} [expr {$column % 2 + 2 * ($row % 2)}]]
            getcell $cell $orient child 0 0 parent [taysize::layout::um $x]um [taysize::layout::um $y]um
            select clear
        }
    }
    namespace eval words $script
    puts "$name: $rows x $columns of $cell, [taysize::layout::um [lindex $size 0]] x [taysize::layout::um [lindex $size 1]] um"
    label_ports $ports $order
    magic_drc $name
    write $name $gds
}

# runs a drawing, and on an error writes what was drawn for a look and exits 1
proc taysize::layout::drawn::run {name body} {
    if {[catch {uplevel 1 $body} message]} {
        catch {
            file mkdir build/layout
            gds write build/layout/$name.failed.gds
        }
        puts stderr "$name layout: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
