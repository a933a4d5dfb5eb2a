namespace eval taysize::layout {
    namespace export stack_rows draw_frame label_ports
    # frame and row spacing rules in nm, from the kit's rule tables
    variable frame [dict create \
        ring 330 ring_narrow 180 inset 30 tap 300 rail 240 \
        nwell_ring 240 nwell_pdiff 310 nwell_ndiff 310 nwell_ntap 240 \
        fet_tap 330 diff_space 210 poly_space 180 m1_space 180 \
        gate_landing 430 via_strip 350]
}

# PROFILES
#
# The profile of an item is how far its diffusion, body (diffusion, poly
# and contacts) and Metal1 reach below and above its reference: the gate
# edge of a row, the bottom of a tap or ring.  Metal1 counts the gate
# landings and the strips that finish_row lengthens for a via.

proc taysize::layout::row_profile {row} {
    variable frame
    set up [expr {[dict get $row side] eq "up"}]
    set diff {1e12 -1e12}
    set body {1e12 -1e12}
    set m1 {1e12 -1e12}
    set grow {{range lo hi} {list [expr {min([lindex $range 0], $lo)}] [expr {max([lindex $range 1], $hi)}]}}
    foreach slot [dict get $row slots] {
        set g [dict get $slot geometry]
        set gate [lindex [dict get $g gates] 0]
        set oy [expr {$up ? -[lindex $gate 3] : -[lindex $gate 1]}]
        lassign [dict get $g diff] x0 y0 x1 y1
        set diff [apply $grow $diff [expr {$y0 + $oy}] [expr {$y1 + $oy}]]
        dict for {layer rects} [dict get $g layers] {
            if {$layer in {checkpaint properties nwell}} continue
            lassign [bbox $rects] x0 y0 x1 y1
            if {$layer eq "metal1"} {
                set m1 [apply $grow $m1 [expr {$y0 + $oy}] [expr {$y1 + $oy}]]
            } else {
                set body [apply $grow $body [expr {$y0 + $oy}] [expr {$y1 + $oy}]]
            }
        }
        foreach c [dict get $g contacts] {
            lassign $c x0 y0 x1 y1
            set strip [dict get $frame via_strip]
            if {$up} {
                set m1 [apply $grow $m1 [expr {min($y0, $y1 - $strip) + $oy}] [expr {$y1 + $oy}]]
            } else {
                set m1 [apply $grow $m1 [expr {$y0 + $oy}] [expr {max($y1, $y0 + $strip) + $oy}]]
            }
        }
        foreach pad [dict get $g pads] {
            lassign $pad x0 y0 x1 y1
            set landing [dict get $frame gate_landing]
            if {$up} {
                set m1 [apply $grow $m1 [expr {$y0 + $oy}] [expr {$y0 + $landing + $oy}]]
            } else {
                set m1 [apply $grow $m1 [expr {$y1 - $landing + $oy}] [expr {$y1 + $oy}]]
            }
        }
    }
    return [dict create kind [dict get $row kind] diff $diff body $body m1 $m1]
}

proc taysize::layout::rail_profile {kind height} {
    variable frame
    set inset [expr {$kind eq "ring" ? [dict get $frame inset] : 0}]
    set top [expr {$kind eq "ring_top" ? $height - [dict get $frame inset] : $height}]
    # a Metal1 rail has no diffusion and no body to keep apart
    if {$kind eq "rail"} {
        set middle [expr {$height / 2}]
        return [dict create kind $kind diff [list $middle $middle] body [list $middle $middle] m1 [list 0 $height]]
    }
    return [dict create kind $kind diff [list $inset $top] body [list $inset $top] m1 [list 0 $height]]
}

# least distance from the diffusion of item a (below) to that of b (above)
proc taysize::layout::diff_gap {a b} {
    variable frame
    set ka [dict get $a kind]
    set kb [dict get $b kind]
    if {$ka eq "rail" || $kb eq "rail"} {
        return -1000000
    }
    set rails {ring ring_top tap}
    if {$ka in $rails || $kb in $rails} {
        # a pmos row under the top ring keeps its well inside the ring
        if {$kb eq "ring_top" && $ka eq "pmos"} {
            return [expr {[dict get $frame nwell_pdiff] + [dict get $frame nwell_ring]}]
        }
        return [dict get $frame fet_tap]
    }
    if {$ka ne $kb} {
        return [expr {[dict get $frame nwell_pdiff] + [dict get $frame nwell_ndiff]}]
    }
    return [dict get $frame diff_space]
}

# STACK
#
# stack_rows places the items of a stack from the bottom: "ring" at both
# ends, "tap" for an ntap row, "rail" for a VDD rail on Metal1 alone, or the
# name of a solved row.  Each item sits as
# low as the rules against the item below allow, plus the channel of the
# pair (channels: a dict "below,above" -> nm).  It returns the placed rows
# (with ref, rail_y and the solved row's slots placed), the taps and the
# height.

proc taysize::layout::stack_rows {stack solved xc {channels {}}} {
    variable frame
    set ring [dict get $frame ring]
    set previous [rail_profile ring $ring]
    set previous_name ring
    set previous_y 0
    set placed [dict create]
    set taps {}
    set rails {}
    foreach item [lrange $stack 1 end] {
        switch $item {
            ring {set profile [rail_profile ring_top $ring]}
            tap {set profile [rail_profile tap [dict get $frame tap]]}
            rail {set profile [rail_profile rail [dict get $frame rail]]}
            default {set profile [row_profile [dict get $solved $item]]}
        }
        set channel 0
        if {[dict exists $channels "$previous_name,$item"]} {
            set channel [dict get $channels "$previous_name,$item"]
        }
        # Two rows whose contacts face each other, one of them with fingers
        # too narrow for two tracks, get two tracks of room for the stubs
        # that reach a second track.
        if {$previous_name ni {ring tap rail} && $item ni {ring tap rail}
                && [dict get $solved $previous_name side] eq "down" && [dict get $solved $item side] eq "up"} {
            set narrowest 1e9
            foreach name [list $previous_name $item] {
                foreach slot [dict get $solved $name slots] {
                    set narrowest [expr {min($narrowest, [nm [dict get $slot fw]])}]
                }
            }
            if {$narrowest < 300} {incr channel 840}
        }
        set least -1e12
        foreach {layer space} [list m1 [expr {[dict get $frame m1_space] + $channel}] \
                body [dict get $frame poly_space] diff [diff_gap $previous $profile]] {
            set below [expr {$previous_y + [lindex [dict get $previous $layer] 1]}]
            set need [expr {$below + $space - [lindex [dict get $profile $layer] 0]}]
            set least [expr {max($least, $need)}]
        }
        set y [expr {int(ceil($least / 10.0)) * 10}]
        switch $item {
            ring {
                set height [expr {$y + $ring}]
            }
            tap {
                lappend taps [list $y [expr {$y + [dict get $frame tap]}]]
            }
            rail {
                lappend rails [list $y [expr {$y + [dict get $frame rail]}]]
            }
            default {
                set row [dict get $solved $item]
                set slots [place_row $row $xc $y $item]
                dict set placed $item [dict create slots $slots ref $y side [dict get $row side] \
                    kind [dict get $row kind] diff [row_diff $slots] bbox [row_bbox $slots] \
                    profile $profile rail_y "" gate_rail_y ""]
            }
        }
        # A rail of the row's own net next to it takes the stubs of the
        # side that faces it, the diffusion's or the gates'
        if {$previous_name ni {ring tap rail} && [rail_net $item] eq [row_net [dict get $placed $previous_name]]} {
            set key [expr {[dict get $placed $previous_name side] eq "down" ? "rail_y" : "gate_rail_y"}]
            dict set placed $previous_name $key $y
        }
        if {$item ni {ring tap rail} && [rail_net $previous_name] eq [row_net [dict get $placed $item]]} {
            set key [expr {[dict get $placed $item side] eq "up" ? "rail_y" : "gate_rail_y"}]
            dict set placed $item $key [expr {$previous_y + [lindex [dict get $previous m1] 1]}]
        }
        set previous $profile
        set previous_name $item
        set previous_y $y
    }
    return [dict create rows $placed taps $taps rails $rails height [expr {int(ceil($height / 10.0)) * 10}]]
}

# the net of a stack item, "" for a row
proc taysize::layout::rail_net {item} {
    set nets {ring VSS tap VDD rail VDD}
    return [expr {[dict exists $nets $item] ? [dict get $nets $item] : ""}]
}

proc taysize::layout::row_net {row} {
    return [expr {[dict get $row kind] eq "nmos" ? "VSS" : "VDD"}]
}

# FRAME
#
# The substrate ring on Metal1 (VSS), the NWell over the pmos rows and the
# ntaps (VDD).  The ring's activ stands inset inside the cell, where the kit
# grows pSD around it, so that the implant ends at the cell's edge.  Beside
# an nmos row that needs the room the ring's activ narrows.

proc taysize::layout::draw_frame {width height rows taps {rails {}} {tapped {}}} {
    variable frame
    set inset [dict get $frame inset]
    set ring [dict get $frame ring]
    set narrow [dict get $frame ring_narrow]
    set outer [expr {$width - $inset}]
    rect psd $inset $inset $outer $ring
    rect psd $inset [expr {$height - $ring}] $outer [expr {$height - $inset}]
    rect psc [expr {$inset + 70}] [expr {$inset + 70}] [expr {$outer - 70}] [expr {$ring - 70}]
    rect psc [expr {$inset + 70}] [expr {$height - $ring + 70}] [expr {$outer - 70}] [expr {$height - $inset - 70}]
    foreach {x0 x1} [list $inset $ring [expr {$width - $ring}] $outer] {
        rect psd $x0 $inset $x1 [expr {$height - $inset}]
        rect psc [expr {$x0 + 70}] [expr {$inset + 70}] [expr {$x1 - 70}] [expr {$height - $inset - 70}]
    }
    rect m1 0 0 $width $ring
    rect m1 0 [expr {$height - $ring}] $width $height
    rect m1 0 0 $ring $height
    rect m1 [expr {$width - $ring}] 0 $width $height
    dict for {name row} $rows {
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
            box_nm $narrow $ya $ring $yb
            erase psd
            box_nm [expr {$width - $ring}] $ya [expr {$width - $narrow}] $yb
            erase psd
        }
    }
    # one NWell from the lowest pmos row to under the top ring
    set well_y0 ""
    dict for {name row} $rows {
        if {[dict get $row kind] ne "pmos"} continue
        set y [expr {[lindex [dict get $row diff] 1] - [dict get $frame nwell_pdiff]}]
        if {$well_y0 eq "" || $y < $well_y0} {set well_y0 $y}
    }
    set well_x0 [expr {$ring + [dict get $frame nwell_ring]}]
    set well_x1 [expr {$width - $well_x0}]
    if {$well_y0 ne ""} {
        rect nwell $well_x0 $well_y0 $well_x1 [expr {$height - $ring - [dict get $frame nwell_ring]}]
    }
    set tap_x0 [expr {$well_x0 + [dict get $frame nwell_ntap]}]
    set tap_x1 [expr {$well_x1 - [dict get $frame nwell_ntap]}]
    set tapshapes {}
    foreach t $taps {
        lassign $t y0 y1
        rect nsd $tap_x0 $y0 $tap_x1 $y1
        rect nsc [expr {$tap_x0 + 70}] [expr {$y0 + 70}] [expr {$tap_x1 - 70}] [expr {$y1 - 70}]
        rect m1 $tap_x0 $y0 $tap_x1 $y1
        lappend tapshapes [list $tap_x0 $y0 $tap_x1 $y1]
    }
    # VDD rails on Metal1, and ntaps at both ends of the rows that carry them,
    # joined to the rail above or below by Metal1 along the well's edge
    set railshapes {}
    set ring_m1 [expr {$ring + [dict get $frame m1_space]}]
    foreach r $rails {
        lassign $r y0 y1
        rect m1 $ring_m1 $y0 [expr {$width - $ring_m1}] $y1
        lappend railshapes [list $ring_m1 $y0 [expr {$width - $ring_m1}] $y1]
    }
    set tap [dict get $frame tap]
    foreach name $tapped {
        set row [dict get $rows $name]
        lassign [dict get $row diff] dx0 dy0 dx1 dy1
        set ym [expr {($dy0 + $dy1) / 2 / 5 * 5}]
        # 420 nm tall for the diffusion's minimum area (Act.d) on a 300 nm tap
        set ty0 [expr {min($dy0, $ym - 210)}]
        set ty1 [expr {max($dy1, $ty0 + 420)}]
        set rail [lindex $railshapes [expr {[dict get $row side] eq "down" ? "end" : 0}]]
        foreach {x0 x1} [list $tap_x0 [expr {$tap_x0 + $tap}] [expr {$tap_x1 - $tap}] $tap_x1] {
            if {($x0 < $tap_x0 + $tap && $dx0 < $x1 + [dict get $frame fet_tap]) || ($x0 > $tap_x0 && $dx1 > $x0 - [dict get $frame fet_tap])} {
                error "row $name leaves no room for its ntaps"
            }
            rect nsd $x0 $ty0 $x1 $ty1
            rect nsc [expr {$x0 + 70}] [expr {$ty0 + 70}] [expr {$x1 - 70}] [expr {$ty1 - 70}]
            lassign $rail rx0 ry0 rx1 ry1
            rect m1 $x0 [expr {min($ty0, $ry0)}] $x1 [expr {max($ty1, $ry1)}]
            lappend tapshapes [list $x0 [expr {min($ty0, $ry0)}] $x1 [expr {max($ty1, $ry1)}]]
        }
    }
    # the router keeps clear of the rails
    foreach r [list [list 0 0 $width $ring] [list 0 [expr {$height - $ring}] $width $height] \
        [list 0 0 $ring $height] [list [expr {$width - $ring}] 0 $width $height]] {
        shape m1 {*}$r VSS none
    }
    foreach t [concat $tapshapes $railshapes] {
        shape m1 {*}$t VDD none
    }
    return [dict create taps $tapshapes rails $railshapes well [list $well_x0 $well_y0 $well_x1]]
}

# PORTS

proc taysize::layout::label_ports {ports places} {
    foreach port $ports {
        if {![dict exists $places $port]} {
            error "port $port has no place to be labelled"
        }
        lassign [dict get $places $port] layer x0 y0 x1 y1
        label_port $port $layer $x0 $y0 $x1 $y1
    }
}
