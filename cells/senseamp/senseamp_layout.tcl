if {[catch {

# SETTINGS

set root [pwd]
source lib/taysize/layout/sizes.tcl
source lib/taysize/layout/rows.tcl
source lib/taysize/layout/router.tcl
namespace import taysize::layout::*

if {[info exists env(TAYSIZE_SIZES)] && $env(TAYSIZE_SIZES) ne ""} {
    set sizes_path $env(TAYSIZE_SIZES)
} elseif {[llength $argv] > 0} {
    set sizes_path [lindex $argv end]
} else {
    set sizes_path cells/senseamp/senseamp.sizes
}
set sizes [read_sizes $sizes_path]

# The column pitch is the floorplan's; 2.80 um stands until it is written.
set column_pitch_um 2.80
if {[file exists cells/floorplan.tcl]} {
    source cells/floorplan.tcl
}
set width [expr {2 * [nm $column_pitch_um]}]
set xc [expr {$width / 2}]

# ISO is a port of its own; with 0 the isolation gates are tied to SAE
set iso_port 1
set ports [expr {$iso_port ? {BL BLB ISO SAE Q QB VDD VSS} : {BL BLB SAE Q QB VDD VSS}}]

file mkdir build/mag build/gds
set taysize::layout::magdir build/mag

# TOPOLOGY

# instance: drain gate source (bulk is VDD for pmos, VSS for nmos)
set isogate [expr {$iso_port ? "ISO" : "SAE"}]
set topology [dict create \
    MPISO_L  [list INP $isogate BL] \
    MPISO_R  [list INN $isogate BLB] \
    MNIN_L   {X INP TAIL} \
    MNIN_R   {Y INN TAIL} \
    MNTAIL   {TAIL SAE VSS} \
    MNLAT_L  {LN RN X} \
    MNLAT_R  {RN LN Y} \
    MPLAT_L  {LN RN VDD} \
    MPLAT_R  {RN LN VDD} \
    MPRST_L  {LN SAE VDD} \
    MPRST_R  {RN SAE VDD} \
    MPRSTX_L {X SAE VDD} \
    MPRSTX_R {Y SAE VDD} \
    MPOUT_L  {Q LN VDD} \
    MNOUT_L  {Q LN VSS} \
    MPOUT_R  {QB RN VDD} \
    MNOUT_R  {QB RN VSS}]
set mirror [dict create INP INN INN INP X Y Y X LN RN RN LN Q QB QB Q BL BLB BLB BL]

dict for {instance terminals} $topology {
    if {![dict exists $sizes $instance]} {
        error "sizes file $sizes_path has no line for $instance"
    }
}
dict for {instance size} $sizes {
    if {![dict exists $topology $instance]} {
        error "sizes file $sizes_path names $instance, which the sense amplifier does not have"
    }
    set kind [expr {[string index $instance 1] eq "N" ? "nmos" : "pmos"}]
    if {[dict get $size kind] ne $kind} {
        error "$instance is a $kind, the sizes file says [dict get $size kind]"
    }
}

proc slot {instance args} {
    global sizes topology
    set size [dict get $sizes $instance]
    lassign [dict get $topology $instance] d g s
    set slot [dict create name $instance kind [dict get $size kind] \
        fw [dict get $size fw] l [dict get $size l] nf [dict get $size nf] \
        nets [list $d $s] gate $g dummy 0]
    return [dict merge $slot [dict create {*}$args]]
}

# a dummy shaped like its neighbour, every terminal on the rail
proc dummy {like} {
    global sizes
    set size [dict get $sizes $like]
    set rail [expr {[dict get $size kind] eq "nmos" ? "VSS" : "VDD"}]
    return [dict create name DUM_$like kind [dict get $size kind] \
        fw [dict get $size fw] l [dict get $size l] nf 1 \
        nets [list $rail $rail] gate $rail dummy 1]
}

# RULES (nm)

set ring 300
set ring_narrow 150
set ring_gap 200
set nwell_ring 240
set nwell_pdiff 310
set nwell_ndiff 310
set tap 300
set tap_pdiff 240
set strap 200
set m1_space 180
set poly_gap 200

# an nmos row may come up to a narrowed ring (activ without contacts)
set nmos_room [expr {$width - 2 * ($ring_narrow + 210)}]
set well_x0 [expr {$ring + $nwell_ring}]
set well_x1 [expr {$width - $well_x0}]
set pmos_room [expr {$width - 2 * ($well_x0 + $nwell_pdiff)}]

# ROWS
#
# Slots from left to right.  The tail is split into two halves at the ends
# of the input row.  Dummies share a diffusion only with rail contacts.

set tail_nf [dict get $sizes MNTAIL nf]
set tail_left [slot MNTAIL nf [expr {($tail_nf + 1) / 2}]]
set tail_right [slot MNTAIL nf [expr {$tail_nf / 2}]]
set inslots [list [dummy MNTAIL] $tail_left [slot MNIN_L] [slot MNIN_R]]
if {[dict get $tail_right nf] > 0} {lappend inslots $tail_right}
lappend inslots [dummy MNTAIL]

set rowspec [dict create \
    iso [list pmos up [list [slot MPRSTX_L] [dummy MPISO_L] [slot MPISO_L] [slot MPISO_R] [dummy MPISO_R] [slot MPRSTX_R]]] \
    lp  [list pmos down [list [slot MPOUT_L] [dummy MPRST_L] [slot MPRST_L] [slot MPLAT_L] [slot MPLAT_R] [slot MPRST_R] [dummy MPRST_R] [slot MPOUT_R]]] \
    ln  [list nmos up [list [dummy MNOUT_L] [slot MNOUT_L] [slot MNLAT_L] [slot MNLAT_R] [slot MNOUT_R] [dummy MNOUT_R]]] \
    in  [list nmos up $inslots]]

cellname create senseamp
load senseamp
drc off

set solved [dict create]
dict for {name spec} $rowspec {
    lassign $spec kind side slots
    set room [expr {$kind eq "nmos" ? $nmos_room : $pmos_room}]
    set rows [fit_row $name $slots $side $mirror $room]
    if {[llength $rows] != 1} {
        error "row $name needs [llength $rows] folded rows; the router handles one"
    }
    set row [lindex $rows 0]
    dict set row side $side
    dict set solved $name [list $row]
}

# extent of a solved row around its gate edge: below above, diffusion below above
proc extent {row} {
    set below 0; set above 0; set dbelow 0; set dabove 0
    foreach slot [dict get $row slots] {
        set g [dict get $slot geometry]
        set gate [lindex [dict get $g gates] 0]
        set ref [expr {[dict get $g side] eq "up" ? [lindex $gate 3] : [lindex $gate 1]}]
        lassign [dict get $g bbox] x0 y0 x1 y1
        lassign [dict get $g diff] dx0 dy0 dx1 dy1
        set below [expr {max($below, $ref - $y0)}]
        set above [expr {max($above, $y1 - $ref)}]
        set dbelow [expr {max($dbelow, $ref - $dy0)}]
        set dabove [expr {max($dabove, $dy1 - $ref)}]
    }
    return [list $below $above $dbelow $dabove]
}

# how far beyond the diffusion a via stub reaches for the narrowest finger
proc stub {row} {
    set least 1e9
    foreach slot [dict get $row slots] {
        set least [expr {min($least, [nm [dict get $slot fw]])}]
    }
    return [expr {max(0, 360 - int($least))}]
}

# PLACEMENT, bottom to top

# reach of a row's gate side beyond its gate edge: the generator's pads,
# or the Metal1 of the gate vias (430 nm beyond the pad's near edge)
proc gate_reach {row} {
    lassign [extent $row] below above
    set reach [expr {[dict get $row side] eq "up" ? $above : $below}]
    return [expr {max($reach, 140 + 430)}]
}

set placed [dict create]
proc put {name row ref} {
    global xc placed
    set slots [place_row $row $xc $ref $name]
    dict set placed $name [dict create slots $slots ref $ref side [dict get $row side] \
        diff [row_diff $slots] bbox [row_bbox $slots]]
}
set fet_tap 330

# input row, contacts facing the ring
set inrow [lindex [dict get $solved in] 0]
lassign [extent $inrow] below above dbelow dabove
set in_diff_y0 [expr {$ring + max($fet_tap, [stub $inrow] + $m1_space)}]
put in $inrow [expr {$in_diff_y0 + $dbelow}]
set in_gate_top [expr {[dict get $placed in ref] + [gate_reach $inrow]}]

# latch and output nmos, contacts facing the input gates
set lnrow [lindex [dict get $solved ln] 0]
lassign [extent $lnrow] below above dbelow dabove
set ln_diff_y0 [expr {$in_gate_top + $m1_space + [stub $lnrow]}]
put ln $lnrow [expr {$ln_diff_y0 + $dbelow}]
set ln_gate_top [expr {[dict get $placed ln ref] + [gate_reach $lnrow]}]

# latch, reset and output pmos, gates facing the latch nmos gates across
# the well edge
set lprow [lindex [dict get $solved lp] 0]
lassign [extent $lprow] below above dbelow dabove
set ndiff_top [lindex [dict get $placed ln diff] 3]
set lp_ref [expr {max($ln_gate_top + $m1_space + [gate_reach $lprow], \
    $ndiff_top + $nwell_ndiff + $nwell_pdiff + $dbelow)}]
put lp $lprow $lp_ref
set well_y0 [expr {[lindex [dict get $placed lp diff] 1] - $nwell_pdiff}]

# VDD tap
set tap_y0 [expr {[lindex [dict get $placed lp diff] 3] + max($fet_tap, [stub $lprow] + $m1_space)}]
set tap_y1 [expr {$tap_y0 + $tap}]

# isolation and reset pmos, contacts facing the tap
set isorow [lindex [dict get $solved iso] 0]
lassign [extent $isorow] below above dbelow dabove
set iso_diff_y0 [expr {$tap_y1 + max($fet_tap, [stub $isorow] + $m1_space)}]
put iso $isorow [expr {$iso_diff_y0 + $dbelow}]

set iso_gate_top [expr {[dict get $placed iso ref] + [gate_reach $isorow]}]
set iso_diff_top [lindex [dict get $placed iso diff] 3]
set height [expr {max($iso_gate_top + $m1_space + $ring, $iso_diff_top + $nwell_pdiff + $nwell_ring + $ring)}]
set height [expr {($height + 9) / 10 * 10}]
set well_y1 [expr {$height - $ring - $nwell_ring}]

# RING, WELL AND TAP

proc ring_side {x0 x1} {
    global height ring
    rect psd $x0 0 $x1 $height
    rect psc [expr {$x0 + 70}] 70 [expr {$x1 - 70}] [expr {$height - 70}]
}
rect psd 0 0 $width $ring
rect psd 0 [expr {$height - $ring}] $width $height
rect psc 70 70 [expr {$width - 70}] [expr {$ring - 70}]
rect psc 70 [expr {$height - $ring + 70}] [expr {$width - 70}] [expr {$height - 70}]
ring_side 0 $ring
ring_side [expr {$width - $ring}] $width
rect m1 0 0 $width $ring
rect m1 0 [expr {$height - $ring}] $width $height
rect m1 0 0 $ring $height
rect m1 [expr {$width - $ring}] 0 $width $height

# narrow the ring beside nmos rows that need the room
foreach name {in ln} {
    lassign [dict get $placed $name diff] dx0 dy0 dx1 dy1
    if {$dx0 < $ring + 210} {
        set ya [expr {$dy0 - 210}]
        set yb [expr {$dy1 + 210}]
        foreach {a b} [list 0 $ring [expr {$width - $ring}] $width] {
            box_nm $a [expr {$ya - 70}] $b [expr {$yb + 70}]
            erase psc
            box_nm $a [expr {$ya - 70}] $b [expr {$yb + 70}]
            paint psd
        }
        rect m1 0 [expr {$ya - 70}] $ring [expr {$yb + 70}]
        rect m1 [expr {$width - $ring}] [expr {$ya - 70}] $width [expr {$yb + 70}]
        box_nm $ring_narrow $ya $ring $yb
        erase psd
        box_nm [expr {$width - $ring}] $ya [expr {$width - $ring_narrow}] $yb
        erase psd
    }
}

rect nwell $well_x0 $well_y0 $well_x1 $well_y1
set tap_x0 [expr {$well_x0 + 240}]
set tap_x1 [expr {$well_x1 - 240}]
rect nsd $tap_x0 $tap_y0 $tap_x1 $tap_y1
rect nsc [expr {$tap_x0 + 70}] [expr {$tap_y0 + 70}] [expr {$tap_x1 - 70}] [expr {$tap_y1 - 70}]
rect m1 $tap_x0 $tap_y0 $tap_x1 $tap_y1

puts "senseamp: [um $width] x [um $height] um, area [format %.2f [expr {$width * $height / 1e6}]] um2"
dict for {name row} $placed {
    puts "  row $name: ref [um [dict get $row ref]] diff [lmap v [dict get $row diff] {um $v}]"
    foreach slot [dict get $row slots] {
        puts "    [dict get $slot name] nf [dict get $slot nf] l [dict get $slot l] x [um [dict get $slot ox]] nets [dict get $slot contact_nets] contacts [lmap c [dict get $slot contacts] {um [expr {([lindex $c 0]+[lindex $c 2])/2}]}]"
    }
}

# WIRING

shapes_reset
foreach r [list [list 0 0 $width $ring] [list 0 [expr {$height - $ring}] $width $height] \
    [list 0 0 $ring $height] [list [expr {$width - $ring}] 0 $width $height]] {
    shape m1 {*}$r VSS none
}
shape m1 $tap_x0 $tap_y0 $tap_x1 $tap_y1 VDD none

set pins {}
lappend pins {*}[finish_row [dict get $placed in] {VSS} $ring]
lappend pins {*}[finish_row [dict get $placed ln] {VSS} ""]
lappend pins {*}[finish_row [dict get $placed lp] {VDD} $tap_y0]
lappend pins {*}[finish_row [dict get $placed iso] {VDD} $tap_y1]

# nmos dummies at the row ends tie to the ring
foreach name {in ln} {
    set slots [dict get $placed $name slots]
    foreach slot [list [lindex $slots 0] [lindex $slots end]] {
        if {![dict get $slot dummy]} continue
        set c [lindex [dict get $slot contacts] 0]
        lassign $c cx0 cy0 cx1 cy1
        if {$cx0 < $xc} {
            shape m1 0 $cy0 $cx1 $cy1 VSS raw
        } else {
            shape m1 [lindex [dict get $slot contacts] end 0] $cy0 $width $cy1 VSS raw
        }
    }
}

# port pins on the edges
set top $height
lappend pins [dict create net BL layer edge y $top] [dict create net BLB layer edge y $top]
if {$iso_port} {lappend pins [dict create net ISO layer edge y $top]}
lappend pins [dict create net Q layer edge y 0] [dict create net QB layer edge y 0] \
    [dict create net SAE layer edge y 0]

set bynet [dict create]
foreach pin $pins {dict lappend bynet [dict get $pin net] $pin}
set xmin 300
set xmax [expr {$width - 300}]
set routed {}
foreach net {SAE TAIL ISO} {
    if {![dict exists $bynet $net]} continue
    route_net $net [dict get $bynet $net] $xmin $xmax $xc
    lappend routed $net
}
foreach {net other} {INP INN X Y LN RN Q QB BL BLB} {
    set mirrored [route_pair $net [dict get $bynet $net] $other [dict get $bynet $other] $xc $xmin $xmax]
    puts "routed $net and $other[expr {$mirrored ? " mirrored" : " apart"}]"
    lappend routed $net $other
}
foreach net [dict keys $bynet] {
    if {$net ni $routed} {error "net $net has pins but no route"}
}

# OUTPUT

select top cell
drc on
drc check
drc catchup
set drc_count [drc list count total]
puts "magic drc: $drc_count"
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] x $why: [lmap b [lrange $boxes 0 2] {lmap v $b {format %.3f $v}}]"
}
cellname filepath senseamp build/mag
save
gds write build/gds/senseamp.gds

} message]} {
    puts stderr "senseamp_layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
