if {[catch {

# SETTINGS

source lib/taysize/layout/sizes.tcl
source lib/taysize/layout/rows.tcl
source lib/taysize/layout/router.tcl
namespace import taysize::layout::*

# Magic passes the script's own name in argv, so the sizes file comes from
# the environment or the default path only
if {[info exists env(TAYSIZE_SIZES)] && $env(TAYSIZE_SIZES) ne ""} {
    set sizes_path $env(TAYSIZE_SIZES)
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

# With iso_port 1 the isolation gates have a port ISO of their own; with 0
# (direct drive, the current design) they are on SAE
set iso_port 0
set ports [expr {$iso_port ? {BL BLB ISO SAE Q QB VDD VSS} : {BL BLB SAE Q QB VDD VSS}}]

file mkdir build/mag build/gds
set taysize::layout::magdir build/mag

# TOPOLOGY

# instance: drain gate source (bulk is VDD for pmos, VSS for nmos)
set isogate [expr {$iso_port ? "ISO" : "SAE"}]
set topology [dict create \
    MPISO_L  [list INP $isogate BL] \
    MPISO_R  [list INN $isogate BLB] \
    MNCAP_L  {VSS INP VSS} \
    MNCAP_R  {VSS INN VSS} \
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

# the ring's activ stands 30 nm inside the cell, where the kit grows pSD
# around it, so that the implant ends at the cell's edge
set inset 30
set ring 330
set ring_narrow 180
set nwell_ring 240
set nwell_pdiff 310
set nwell_ndiff 310
set tap 300
set m1_space 180
# room for the router's jogs in every channel between rows
set channel [expr {[info exists env(TAYSIZE_CHANNEL)] ? $env(TAYSIZE_CHANNEL) : 400}]
# the latch gates face each other across one channel that the two latch
# nets and SAE all cross, so it holds one track more
set gate_channel 410

# an nmos row may come up to a narrowed ring (activ without contacts)
set nmos_room [expr {$width - 2 * ($ring_narrow + 210)}]
set well_x0 [expr {$ring + $nwell_ring}]
set well_x1 [expr {$width - $well_x0}]
set pmos_room [expr {$width - 2 * ($well_x0 + $nwell_pdiff)}]

# ROWS
#
# Slots run from left to right; a dummy shares a diffusion only with a rail
# contact of a device of its own width.  Plan "joined" puts the tail's two
# halves at the ends of the input row and the output nmos beside the latch
# nmos; it fits when the tail and input fingers are equally wide.  Plan
# "apart" gives the tail and output nmos a row of their own.

set tail_nf [dict get $sizes MNTAIL nf]
set tail_left [slot MNTAIL nf [expr {($tail_nf + 1) / 2}]]
set tail_right [slot MNTAIL nf [expr {$tail_nf / 2}]]
set joined_in [list [dummy MNTAIL] $tail_left [slot MNIN_L] [slot MNIN_R]]
if {[dict get $tail_right nf] > 0} {lappend joined_in $tail_right}
lappend joined_in [dummy MNTAIL]

set pmos_rows [dict create \
    lp  [list pmos down [list [dummy MPLAT_L] [slot MPLAT_L] [slot MPRST_L] [slot MPRST_R] [slot MPLAT_R] [dummy MPLAT_R]]] \
    rx  [list pmos up [list [slot MPOUT_L prefer Q] [slot MPRSTX_L] [slot MPRSTX_R] [slot MPOUT_R prefer QB]]] \
    iso [list pmos up [list [dummy MPISO_L] [slot MPISO_L prefer BL] [slot MPISO_R prefer BLB] [dummy MPISO_R]]]]
set cap_row [list cap [list nmos up [list [dummy MNCAP_L] [slot MNCAP_L] [slot MNCAP_R] [dummy MNCAP_R]]]]
set plans [list \
    joined [dict merge [dict create {*}$cap_row \
        in [list nmos up $joined_in] \
        ln [list nmos up [list [dummy MNOUT_L] [slot MNOUT_L] [slot MNLAT_L] [slot MNLAT_R] [slot MNOUT_R] [dummy MNOUT_R]]]] \
        $pmos_rows] \
    apart [dict merge [dict create {*}$cap_row \
        in [list nmos up [list [dummy MNIN_L] [slot MNIN_L] [slot MNIN_R] [dummy MNIN_R]]] \
        t  [list nmos up [list [dummy MNOUT_L] [slot MNOUT_L] [dummy MNTAIL] [slot MNTAIL] [dummy MNTAIL] [slot MNOUT_R] [dummy MNOUT_R]]] \
        ln [list nmos up [list [dummy MNLAT_L] [slot MNLAT_L] [slot MNLAT_R] [dummy MNLAT_R]]]] \
        $pmos_rows]]
set stacks [dict create \
    joined {ring cap in ln lp tap rx iso tap ring} \
    apart {ring cap in t ln lp tap rx iso tap ring}]

cellname create senseamp
load senseamp
drc off

# every plan is fitted; the one with the fewest rows wins
set misses {}
set best {}
foreach {plan rowspec} $plans {
    set solved [dict create]
    if {[catch {
        dict for {name spec} $rowspec {
            lassign $spec kind side slots
            set room [expr {$kind eq "nmos" ? $nmos_room : $pmos_room}]
            set rows [fit_row $name $slots $side $mirror $room]
            set index 0
            foreach row $rows {
                dict set row side $side
                dict set row kind $kind
                dict set solved [expr {[llength $rows] == 1 ? $name : "$name$index"}] $row
                incr index
            }
        }
    } miss]} {
        lappend misses "$plan: $miss"
        continue
    }
    if {$best eq "" || [dict size $solved] <= [dict size [lindex $best 1]]} {
        set best [list $plan $solved]
    }
}
if {$best eq ""} {
    error "no plan fits: [join $misses {; }]"
}
lassign $best plan solved
# a folded row stands in the stack as its parts
set stack {}
foreach item [dict get $stacks $plan] {
    if {$item in {ring tap} || [dict exists $solved $item]} {
        lappend stack $item
    } else {
        set index 0
        while {[dict exists $solved $item$index]} {
            lappend stack $item$index
            incr index
        }
    }
}
puts "senseamp: plan $plan"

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

# reach of a row's gate side beyond its gate edge: the generator's pads,
# or the Metal1 of the gate vias (430 nm beyond the pad's near edge)
proc gate_reach {row} {
    lassign [extent $row] below above
    set up [expr {[dict get $row side] eq "up"}]
    set reach [expr {$up ? $above : $below}]
    foreach slot [dict get $row slots] {
        set g [dict get $slot geometry]
        set gate [lindex [dict get $g gates] 0]
        foreach pad [dict get $g pads] {
            if {$up} {
                set reach [expr {max($reach, [lindex $pad 1] - [lindex $gate 3] + 430)}]
            } else {
                set reach [expr {max($reach, [lindex $gate 1] - [lindex $pad 3] + 430)}]
            }
        }
    }
    return $reach
}

# PLACEMENT, bottom to top
#
# Each item faces the one below with its diffusion side (sd), its gate
# side (gate) or a rail (ring, tap); the gap follows from the two faces.

set fet_tap 330
set nwell_ntap 240
set taps {}
set placed [dict create]
set frontier [dict create type rail y $ring stub 0]
set last_ndiff_top ""
set rail_below [dict create]
set previous ring
foreach item [lrange $stack 1 end] {
    set ftype [dict get $frontier type]
    set fy [dict get $frontier y]
    set fstub [dict get $frontier stub]
    if {$item eq "tap"} {
        # a track between the row's contacts and the tap
        set gap [expr {$ftype eq "sd" ? max($fet_tap, $fstub + $m1_space + $channel) : $m1_space}]
        set tap_y0 [expr {$fy + $gap}]
        set tap_y1 [expr {$tap_y0 + $tap}]
        lappend taps [list $tap_y0 $tap_y1]
        if {$ftype eq "sd"} {dict set placed $previous rail_y $tap_y0}
        # a row whose gates face the tap ties its dummies' gates to it
        if {$ftype eq "gate"} {dict set placed $previous gate_rail_y $tap_y0}
        set frontier [dict create type rail y $tap_y1 stub 0]
        set previous tap
        continue
    }
    if {$item eq "ring"} {
        set gap [expr {$ftype eq "sd" ? max($fet_tap, $fstub + $m1_space) : $m1_space}]
        set height [expr {$fy + $gap + $ring}]
        if {$previous eq "tap"} {
            set height [expr {max($height, $fy + $nwell_ntap + $nwell_ring + $ring)}]
        } elseif {[dict get $solved $previous kind] eq "pmos"} {
            set height [expr {max($height, [lindex [dict get $placed $previous diff] 3] + $nwell_pdiff + $nwell_ring + $ring)}]
        }
        set height [expr {($height + 9) / 10 * 10}]
        if {$ftype eq "sd"} {dict set placed $previous rail_y [expr {$height - $ring}]}
        continue
    }
    set row [dict get $solved $item]
    lassign [extent $row] below above dbelow dabove
    set reach [gate_reach $row]
    set rstub [stub $row]
    if {[dict get $row side] eq "up"} {
        # diffusion side down
        switch $ftype {
            rail {set gap [expr {max($fet_tap, $rstub + $m1_space)}]}
            gate {set gap [expr {$m1_space + $rstub + $channel}]}
            sd   {set gap [expr {max(210, $fstub + $rstub + $m1_space) + $channel}]}
        }
        set ref [expr {$fy + $gap + $dbelow}]
    } else {
        switch $ftype {
            rail {set gap $m1_space}
            gate {set gap [expr {$m1_space + $channel + $gate_channel}]}
            sd   {set gap [expr {$m1_space + $fstub + $channel}]}
        }
        set ref [expr {$fy + $gap + $reach}]
    }
    if {[dict get $row kind] eq "pmos" && $last_ndiff_top ne ""} {
        set ref [expr {max($ref, $last_ndiff_top + $nwell_ndiff + $nwell_pdiff + $dbelow)}]
        set well_y0 [expr {$ref - $dbelow - $nwell_pdiff}]
        set last_ndiff_top ""
    }
    set slots [place_row $row $xc $ref $item]
    set rail_y ""
    if {[dict get $row side] eq "up" && $ftype eq "rail"} {set rail_y $fy}
    dict set placed $item [dict create slots $slots ref $ref side [dict get $row side] \
        kind [dict get $row kind] diff [row_diff $slots] bbox [row_bbox $slots] rail_y $rail_y gate_rail_y ""]
    if {[dict get $row kind] eq "nmos"} {
        set last_ndiff_top [lindex [dict get $placed $item diff] 3]
    }
    if {[dict get $row side] eq "up"} {
        set frontier [dict create type gate y [expr {$ref + $reach}] stub 0]
    } else {
        set frontier [dict create type sd y [lindex [dict get $placed $item diff] 3] stub $rstub]
    }
    set previous $item
}
set well_y1 [expr {$height - $ring - $nwell_ring}]

# RING, WELL AND TAP

proc ring_side {x0 x1} {
    global height inset
    rect psd $x0 $inset $x1 [expr {$height - $inset}]
    rect psc [expr {$x0 + 70}] [expr {$inset + 70}] [expr {$x1 - 70}] [expr {$height - $inset - 70}]
}
set outer [expr {$width - $inset}]
rect psd $inset $inset $outer $ring
rect psd $inset [expr {$height - $ring}] $outer [expr {$height - $inset}]
rect psc [expr {$inset + 70}] [expr {$inset + 70}] [expr {$outer - 70}] [expr {$ring - 70}]
rect psc [expr {$inset + 70}] [expr {$height - $ring + 70}] [expr {$outer - 70}] [expr {$height - $inset - 70}]
ring_side $inset $ring
ring_side [expr {$width - $ring}] $outer
rect m1 0 0 $width $ring
rect m1 0 [expr {$height - $ring}] $width $height
rect m1 0 0 $ring $height
rect m1 [expr {$width - $ring}] 0 $width $height

# narrow the ring's activ beside nmos rows that need the room
dict for {name row} $placed {
    if {[dict get $row kind] ne "nmos"} continue
    lassign [dict get $row diff] dx0 dy0 dx1 dy1
    if {$dx0 < $ring + 210} {
        set ya [expr {$dy0 - 210}]
        set yb [expr {$dy1 + 210}]
        foreach {a b} [list $inset $ring [expr {$width - $ring}] $outer] {
            box_nm $a [expr {$ya - 70}] $b [expr {$yb + 70}]
            erase psc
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
foreach t $taps {
    lassign $t y0 y1
    rect nsd $tap_x0 $y0 $tap_x1 $y1
    rect nsc [expr {$tap_x0 + 70}] [expr {$y0 + 70}] [expr {$tap_x1 - 70}] [expr {$y1 - 70}]
    rect m1 $tap_x0 $y0 $tap_x1 $y1
}
lassign [lindex $taps 0] tap_y0 tap_y1

puts "senseamp: [um $width] x [um $height] um, area [format %.2f [expr {$width * $height / 1e6}]] um2"
dict for {name row} $placed {
    puts "  row $name: ref [um [dict get $row ref]] diff [lmap v [dict get $row diff] {um $v}]"
    foreach slot [dict get $row slots] {
        puts "    [dict get $slot name] w [dict get $slot fw] nf [dict get $slot nf] l [dict get $slot l] nets [dict get $slot contact_nets] contacts [lmap c [dict get $slot contacts] {um [expr {([lindex $c 0]+[lindex $c 2])/2}]}]"
    }
}

# WIRING

shapes_reset
foreach r [list [list 0 0 $width $ring] [list 0 [expr {$height - $ring}] $width $height] \
    [list 0 0 $ring $height] [list [expr {$width - $ring}] 0 $width $height]] {
    shape m1 {*}$r VSS none
}
foreach t $taps {
    shape m1 $tap_x0 [lindex $t 0] $tap_x1 [lindex $t 1] VDD none
}

set rowpins [dict create]
dict for {name row} $placed {
    if {[dict get $row kind] eq "nmos"} {
        dict set rowpins $name [finish_row $row {VSS} [dict get $row rail_y] [list $ring [expr {$width - $ring}]]]
    } else {
        dict set rowpins $name [finish_row $row {VDD} [dict get $row rail_y] "" [dict get $row gate_rail_y]]
    }
}
# the latch gates meet across the channel between the two latch rows
set pins {}
set lower_latch [lindex [lsearch -all -inline [dict keys $placed] ln*] end]
set upper_latch [lindex [lsearch -all -inline [dict keys $placed] lp*] 0]
if {[dict get $placed $lower_latch side] eq "up" && [dict get $placed $upper_latch side] eq "down"} {
    set ln_top [expr {[dict get $placed $lower_latch ref] + [gate_reach [dict get $solved $lower_latch]]}]
    set lp_bottom [expr {[dict get $placed $upper_latch ref] - [gate_reach [dict get $solved $upper_latch]]}]
    set pins [join_facing [dict get $rowpins $lower_latch] [dict get $rowpins $upper_latch] $ln_top $lp_bottom]
    set done [list $lower_latch $upper_latch]
} else {
    set done {}
}
dict for {name list} $rowpins {
    if {$name ni $done} {set pins [concat $pins $list]}
}

# rails and ports as pins: a rail pin takes the trunk's x
# low enough for the via's Metal1, high enough for its landings inside the cell
lappend pins [dict create net VSS x "" ys [list [expr {$ring - 135}]] layer m1 kind rail]
foreach t $taps {
    lappend pins [dict create net VDD x "" ys [list [expr {([lindex $t 0] + [lindex $t 1]) / 2}]] layer m1 kind rail]
}
set top $height
lappend pins [dict create net BL layer edge y $top] [dict create net BLB layer edge y $top]
if {$iso_port} {lappend pins [dict create net ISO layer edge y $top]}
lappend pins [dict create net Q layer edge y 0] [dict create net QB layer edge y 0]

# The rails take a trunk on each side, VSS+ and VDD+ on the right, so that
# the wiring near X, Y, LN and RN stays mirrored.  A rail pin serves both.
set bynet [dict create]
foreach pin $pins {
    set net [dict get $pin net]
    if {$net in {VSS VDD}} {
        if {[dict get $pin x] eq ""} {
            dict lappend bynet $net $pin
            dict lappend bynet $net+ $pin
        } elseif {[dict get $pin x] < $xc} {
            dict lappend bynet $net $pin
        } else {
            dict lappend bynet $net+ $pin
        }
    } else {
        dict lappend bynet $net $pin
    }
}
if {[info exists env(TAYSIZE_VERBOSE)] && $env(TAYSIZE_VERBOSE)} {
    dict for {net list} $bynet {puts "pins of $net: [lmap p $list {list [expr {[dict exists $p x] ? [dict get $p x] : ""}] [dict get $p layer] [expr {[dict exists $p kind] ? [dict get $p kind] : ""}]}]"}
}

# One Metal4 column a net, mirrored about the centre for each pair.  TAIL
# and SAE share the centre: TAIL's trunk ends in the tail row's diffusion
# side and SAE's begins on its gate side.
set column_pitch 410
set columns {
    TAIL 0 SAE 0 VDD -1 VDD+ 1 LN -2 RN 2 X -3 Y 3 INP -4 INN 4
    BL -5 BLB 5 Q -6 QB 6 VSS -7 VSS+ 7
}
foreach net [dict keys $bynet] {
    if {![dict exists $columns $net] && [llength [dict get $bynet $net]] > 1} {
        error "net $net has pins but no column"
    }
}
set order {}
foreach net {SAE LN RN X Y INP INN TAIL Q QB BL BLB VDD VDD+ VSS VSS+} {
    if {[dict exists $bynet $net]} {
        lappend order [list $net [expr {$xc + [dict get $columns $net] * $column_pitch}]]
    }
}
# SAE has no edge: the array's enable line meets its trunk from above
set edges [dict create BL $height BLB $height Q 0 QB 0]
if {$iso_port} {dict set edges ISO $height}
# TAYSIZE_ROUTE=0 leaves the signal nets unrouted (placement, ties, rails)
# and labels no ports; such a layout is for looking at, never for sign-off
set routed [expr {![info exists env(TAYSIZE_ROUTE)] || $env(TAYSIZE_ROUTE) ne "0"}]
if {$routed} {
    set taysize::layout::verbose [expr {[info exists env(TAYSIZE_VERBOSE)] && $env(TAYSIZE_VERBOSE)}]
    route_tracks $order $bynet $edges
}

# PORTS, in the order of the port list, on the metal of the shape under them

if {$routed} {
    foreach port $ports {
        switch $port {
            VSS {label_port VSS m1 $ring 0 [expr {$width - $ring}] $ring}
            VDD {label_port VDD m1 $tap_x0 $tap_y0 $tap_x1 $tap_y1}
            default {
                lassign [dict get $taysize::layout::trunks $port] x ty0 ty1
                if {[dict exists $edges $port]} {
                    set edge [dict get $edges $port]
                    set y0 [expr {$edge == 0 ? 0 : $edge - 200}]
                } else {
                    set y0 [expr {$ty1 - 200}]
                }
                label_port $port m4 [expr {$x - 100}] $y0 [expr {$x + 100}] [expr {$y0 + 200}]
            }
        }
    }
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
# an unrouted drawing never stands in for the cell
if {$routed} {
    cellname filepath senseamp build/mag
    save
    gds write build/gds/senseamp.gds
} else {
    file mkdir build/layout
    gds write build/layout/placed.gds
}

} message]} {
    # the drawing so far, for a look
    catch {
        file mkdir build/layout
        gds write build/layout/failed.gds
    }
    puts stderr "senseamp_layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
