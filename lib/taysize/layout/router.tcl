namespace eval taysize::layout {
    namespace export shape shapes_reset spots spot_xs clear_raw route_tracks
    # drawn metal and vias with their nets: {layer x0 y0 x1 y1 net}
    variable shapes {}
    # the same shapes by layer, for the clearance checks
    variable bylayer [dict create]
    # routed shapes, drawn once every net has its way
    variable routes {}
    variable spacing [dict create m1 180 m2 210 m3 210 m4 210 via1 220 via2 220 via3 220]
    # Metal4 trunk of every routed net: {x y0 y1}
    variable trunks [dict create]
    # how far a pin's Metal1 may be lengthened to reach a free track
    variable stub_reach 1500
    variable verbose 0
}

# SHAPES

# where a pin may take its via: a list of {x ys}
proc taysize::layout::spots {pin} {
    if {[dict exists $pin spots]} {return [dict get $pin spots]}
    set xs [expr {[dict exists $pin xs] ? [dict get $pin xs] : [list [dict get $pin x]]}]
    return [lmap x $xs {list $x [dict get $pin ys]}]
}

proc taysize::layout::spot_xs {pin} {
    return [lmap spot [spots $pin] {lindex $spot 0}]
}

proc taysize::layout::shapes_reset {} {
    variable shapes
    variable bylayer
    set shapes {}
    set bylayer [dict create]
}

proc taysize::layout::index_shapes {} {
    variable shapes
    variable bylayer
    set bylayer [dict create]
    foreach s $shapes {dict lappend bylayer [lindex $s 0] $s}
}

# records a shape that the router must keep clear of, and paints it as it
# is (raw), grown to the minimum area (grow) or not at all (none)
proc taysize::layout::shape {layer x0 y0 x1 y1 net {mode grow}} {
    variable shapes
    lassign [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
        [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]] x0 y0 x1 y1
    variable bylayer
    dict lappend bylayer $layer [list $layer $x0 $y0 $x1 $y1 $net]
    if {$mode eq "raw"} {
        rect $layer $x0 $y0 $x1 $y1
    } elseif {$mode eq "grow"} {
        if {$layer in {m1 m2 m3}} {
            metal $layer $x0 $y0 $x1 $y1
        } else {
            rect $layer $x0 $y0 $x1 $y1
        }
    }
    lappend shapes [list $layer $x0 $y0 $x1 $y1 $net]
}

proc taysize::layout::too_close {a b space} {
    lassign $a x0 y0 x1 y1
    lassign $b u0 v0 u1 v1
    set dx [expr {max(0, max($x0,$u0) - min($x1,$u1))}]
    set dy [expr {max(0, max($y0,$v0) - min($y1,$v1))}]
    return [expr {$dx * $dx + $dy * $dy < $space * $space}]
}

# the rectangles that a via of level 1, 2 or 3 at x y draws: lower metal,
# cut, upper metal; dir h or v gives the endcap direction of each metal
proc taysize::layout::via_rects {level x y lowerdir upperdir} {
    set lower m$level
    set upper m[expr {$level + 1}]
    set cut via$level
    set rects {}
    foreach {layer dir side} [list $lower $lowerdir [expr {$level == 1 ? 105 : 100}] $upper $upperdir 100] {
        if {$dir eq "v"} {
            lappend rects [list $layer [expr {$x - $side}] [expr {$y - 145}] [expr {$x + $side}] [expr {$y + 145}]]
        } else {
            lappend rects [list $layer [expr {$x - 145}] [expr {$y - $side}] [expr {$x + 145}] [expr {$y + $side}]]
        }
    }
    lappend rects [list $cut [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]]
    return $rects
}

# grows a metal rectangle to the minimum area the way metal does
proc taysize::layout::grown {layer x0 y0 x1 y1} {
    variable rule
    if {![dict exists $rule ${layer}_area]} {return [list $x0 $y0 $x1 $y1]}
    set area [dict get $rule ${layer}_area]
    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    if {$w * $h < $area} {
        if {$w >= $h} {
            set grow [snap [expr {($area / double($h) - $w) / 2.0 + 5}]]
            return [list [expr {$x0 - $grow}] $y0 [expr {$x1 + $grow}] $y1]
        }
        set grow [snap [expr {($area / double($w) - $h) / 2.0 + 5}]]
        return [list $x0 [expr {$y0 - $grow}] $x1 [expr {$y1 + $grow}]]
    }
    return [list $x0 $y0 $x1 $y1]
}

# a trunk named NET+ belongs to NET
proc taysize::layout::same_net {a b} {
    return [expr {[string trimright $a +] eq [string trimright $b +]}]
}

proc taysize::layout::clear_raw {candidates net} {
    variable bylayer
    variable spacing
    variable blocker
    foreach c $candidates {
        lassign $c layer x0 y0 x1 y1
        set space [dict get $spacing $layer]
        if {![dict exists $bylayer $layer]} continue
        foreach s [dict get $bylayer $layer] {
            if {[same_net [lindex $s 5] $net]} continue
            if {[too_close [list $x0 $y0 $x1 $y1] [lrange $s 1 4] $space]} {
                set blocker [list $c $s]
                return 0
            }
        }
    }
    return 1
}

# TRACK ROUTER
#
# Every net has one vertical Metal4 trunk on a column of its own; two nets
# may share a column only where their trunks do not overlap.  Each pin
# reaches its trunk by a Via1 on its own Metal1, lengthened away from the
# diffusion where needed, and a horizontal Metal2 or Metal3 wire at a
# height that is free between the pin and the trunk.  A port is its trunk
# run to the cell's edge.  Every shape keeps the spacing above from the
# other nets' shapes drawn so far, and from its own net's unless joined.
# A net named with a trailing + is a second trunk of the net without it.

# rectangles of a pin's connection at x y to a trunk at tx, with the
# horizontal wire on layer (m2 or m3)
proc taysize::layout::link_rects {x y tx stub layer} {
    set rects {}
    if {$stub ne ""} {lappend rects $stub}
    if {$x eq ""} {
        # a rail under the trunk: a stack straight onto it
        lappend rects {*}[via_rects 1 $tx $y h h] {*}[via_rects 2 $tx $y h h] {*}[via_rects 3 $tx $y h v]
        lappend rects [landing m2 $tx $y] [landing m3 $tx $y]
        return $rects
    }
    lappend rects {*}[via_rects 1 $x $y v h]
    set x0 [expr {min($x, $tx) - 145}]
    set x1 [expr {max($x, $tx) + 145}]
    if {$layer eq "m2"} {
        lappend rects [list m2 {*}[grown m2 $x0 [expr {$y - 100}] $x1 [expr {$y + 100}]]]
        lappend rects {*}[via_rects 2 $tx $y h h] [landing m3 $tx $y]
    } else {
        lappend rects {*}[via_rects 2 $x $y h h] [landing m2 $x $y]
        lappend rects [list m3 {*}[grown m3 $x0 [expr {$y - 100}] $x1 [expr {$y + 100}]]]
    }
    lappend rects {*}[via_rects 3 $tx $y h v]
    return $rects
}

# the metal between two stacked vias alone: a square of the minimum area
proc taysize::layout::landing {layer x y} {
    return [list $layer [expr {$x - 190}] [expr {$y - 190}] [expr {$x + 190}] [expr {$y + 190}]]
}

# places where a pin can take its Via1: {cost x y stub layer}, cheapest first
proc taysize::layout::pin_options {pin tx} {
    variable stub_reach
    set options {}
    if {[dict get $pin x] eq ""} {
        foreach y [dict get $pin ys] {lappend options [list 0 "" $y "" m2]}
        return $options
    }
    set out [expr {[dict exists $pin out] ? [dict get $pin out] : 0}]
    foreach spot [spots $pin] {
        lassign $spot x ys
        set run [expr {abs($x - $tx)}]
        set places {}
        foreach y $ys {lappend places [list $run $y ""]}
        if {$out != 0 && ![dict exists $pin spots]} {
            set edge [expr {$out > 0 ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
            for {set d 50} {$d <= $stub_reach} {incr d 25} {
                set y [expr {$edge + $out * $d}]
                set stub [list m1 [expr {$x - 105}] [expr {min($edge, $y) - 145}] \
                    [expr {$x + 105}] [expr {max($edge, $y) + 145}]]
                lappend places [list [expr {$run + 3 * $d}] $y $stub]
            }
        }
        foreach place $places {
            lassign $place cost y stub
            lappend options [list $cost $x $y $stub m2] [list [expr {$cost + 200}] $x $y $stub m3]
        }
    }
    return [lsort -integer -index 0 $options]
}

# shapes of one net must touch or keep the spacing
proc taysize::layout::clear_own {rects net} {
    variable bylayer
    variable spacing
    foreach c $rects {
        lassign $c layer x0 y0 x1 y1
        if {![dict exists $bylayer $layer]} continue
        set space [dict get $spacing $layer]
        if {[covered $c $net]} continue
        foreach s [dict get $bylayer $layer] {
            if {![same_net [lindex $s 5] $net]} continue
            lassign $s l u0 v0 u1 v1
            set dx [expr {max($x0,$u0) - min($x1,$u1)}]
            set dy [expr {max($y0,$v0) - min($y1,$v1)}]
            if {$dx <= 0 && $dy <= 0} continue
            if {max(0,$dx) ** 2 + max(0,$dy) ** 2 < $space ** 2 && ![bridged $rects $c $s] && ![bridged_drawn $c $s $net]} {
                variable blocker
                set blocker [list $c $s]
                return 0
            }
        }
    }
    return 1
}

proc taysize::layout::touches {a b} {
    lassign $a l x0 y0 x1 y1
    lassign $b l u0 v0 u1 v1
    return [expr {max($x0,$u0) <= min($x1,$u1) && max($y0,$v0) <= min($y1,$v1)}]
}

# a gap closed by another rectangle of the same link
proc taysize::layout::bridged {rects a b} {
    foreach r $rects {
        if {[lindex $r 0] eq [lindex $a 0] && [touches $r $a] && [touches $r $b]} {return 1}
    }
    return 0
}

# a rectangle inside a shape of its net already drawn
proc taysize::layout::covered {c net} {
    variable bylayer
    lassign $c layer x0 y0 x1 y1
    foreach s [dict get $bylayer $layer] {
        if {![same_net [lindex $s 5] $net]} continue
        lassign $s l u0 v0 u1 v1
        if {$u0 <= $x0 && $u1 >= $x1 && $v0 <= $y0 && $v1 >= $y1} {return 1}
    }
    return 0
}

# a gap closed by a shape of the net already drawn, which covers the gap
# across its whole facing length
proc taysize::layout::bridged_drawn {a b net} {
    variable bylayer
    lassign $a layer x0 y0 x1 y1
    lassign $b l u0 v0 u1 v1
    if {max($x0,$u0) > min($x1,$u1)} {
        # side by side: the gap from x gx0 to gx1 over the common y span
        set gap [list [expr {min($x1,$u1)}] [expr {max($y0,$v0)}] [expr {max($x0,$u0)}] [expr {min($y1,$v1)}]]
    } elseif {max($y0,$v0) > min($y1,$v1)} {
        set gap [list [expr {max($x0,$u0)}] [expr {min($y1,$v1)}] [expr {min($x1,$u1)}] [expr {max($y0,$v0)}]]
    } else {
        return 1
    }
    lassign $gap g0 h0 g1 h1
    # corner to corner gaps are left to the spacing check
    if {$g0 > $g1 || $h0 > $h1} {return 0}
    foreach s [dict get $bylayer $layer] {
        if {![same_net [lindex $s 5] $net]} continue
        lassign $s l s0 t0 s1 t1
        if {$s0 <= $g0 && $s1 >= $g1 && $t0 <= $h0 && $t1 >= $h1} {return 1}
    }
    return 0
}

proc taysize::layout::record {rects net} {
    variable shapes
    variable bylayer
    variable routes
    foreach r $rects {
        set s [concat $r [list $net]]
        lappend shapes $s
        lappend routes $s
        dict lappend bylayer [lindex $r 0] $s
    }
}

# joins one pin to the trunk of its net at column tx; returns the wire's y
proc taysize::layout::link_pin {pin net tx} {
    variable trunks
    variable blocker
    set seen {}
    foreach option [pin_options $pin $tx] {
        lassign $option cost x y stub layer
        set rects [link_rects $x $y $tx $stub $layer]
        lassign [dict get $trunks $net] t y0 y1
        set trunk [list m4 [expr {$tx - 100}] [expr {min($y0, $y - 145)}] [expr {$tx + 100}] [expr {max($y1, $y + 145)}]]
        lappend rects $trunk
        if {![clear_raw $rects $net]} {
            lappend seen [list $option $blocker]
            continue
        }
        if {![clear_own [lrange $rects 0 end-1] $net]} {
            lappend seen [list $option own $blocker]
            continue
        }
        record [lrange $rects 0 end-1] $net
        dict set trunks $net [list $tx [expr {min($y0, $y - 145)}] [expr {max($y1, $y + 145)}]]
        return $y
    }
    variable verbose
    if {$verbose} {foreach s [lrange $seen 0 80] {puts "  tried $s"}}
    error "router: no way from the pin of $net at [dict get $pin x] to its trunk at $tx"
}

# nets: list of {net column}, in routing order; edges: net -> y of its port.
# When a net finds no way, it moves to the front and all start again.
proc taysize::layout::route_tracks {nets bynet edges {tries 20}} {
    variable trunks
    variable routes
    variable shapes
    set saved $shapes
    for {set try 1} {$try <= $tries} {incr try} {
        set shapes $saved
        index_shapes
        set routes {}
        set trunks [dict create]
        foreach item $nets {
            lassign $item net tx
            dict set trunks $net [list $tx 1e12 -1e12]
            if {[dict exists $edges $net]} {
                set y [dict get $edges $net]
                dict set trunks $net [list $tx $y $y]
            }
        }
        set failed ""
        foreach item $nets {
            lassign $item net tx
            if {[catch {
                foreach pin [dict get $bynet $net] {
                    if {[dict get $pin layer] eq "edge"} continue
                    link_pin $pin $net $tx
                }
            } message]} {
                set failed $item
                break
            }
            lassign [dict get $trunks $net] tx y0 y1
            record [list [list m4 [expr {$tx - 100}] $y0 [expr {$tx + 100}] $y1]] $net
        }
        if {$failed eq ""} break
        puts "router: try $try, $message"
        set index [lsearch -exact $nets $failed]
        set nets [concat [list $failed] [lreplace $nets $index $index]]
    }
    # what was routed is drawn also when no order routes, for a look
    foreach s $routes {
        lassign $s layer x0 y0 x1 y1 net
        rect $layer $x0 $y0 $x1 $y1
    }
    if {$failed ne ""} {error "router: no order of the nets routes them all"}
    puts "router: all nets routed at try $try"
}
