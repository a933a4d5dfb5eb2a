namespace eval taysize::layout {
    namespace export shape route_net route_pair shapes_reset
    # drawn metal and vias with their nets: {layer x0 y0 x1 y1 net}
    variable shapes {}
    variable spacing [dict create m1 180 m2 210 m3 210 via1 220 via2 220]
}

proc taysize::layout::shapes_reset {} {
    variable shapes
    set shapes {}
}

# records a shape that the router must keep clear of (and paints it unless
# paint is 0)
proc taysize::layout::shape {layer x0 y0 x1 y1 net {mode grow}} {
    variable shapes
    lassign [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
        [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]] x0 y0 x1 y1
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

# the rectangles that a via of level 1 or 2 at x y draws: lower metal,
# cut, upper metal; dir h or v gives the endcap direction of each metal
proc taysize::layout::via_rects {level x y lowerdir upperdir} {
    set lower [expr {$level == 1 ? "m1" : "m2"}]
    set upper [expr {$level == 1 ? "m2" : "m3"}]
    set cut [expr {$level == 1 ? "via1" : "via2"}]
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

proc taysize::layout::clear {candidates net} {
    variable shapes
    variable spacing
    foreach c $candidates {
        lassign $c layer x0 y0 x1 y1
        set r [grown $layer $x0 $y0 $x1 $y1]
        set space [dict get $spacing $layer]
        foreach s $shapes {
            if {[lindex $s 0] ne $layer || [lindex $s 5] eq $net} continue
            if {[too_close $r [lrange $s 1 4] $space]} {return 0}
        }
    }
    return 1
}

# A pin is a dict: net, x, ys (via centres allowed, best first), layer
# (m1 for contacts and gate pads, or edge for a port at y), dir (endcap
# direction of its via1 metal).
#
# route_net joins the pins of one net with a vertical Metal2 trunk and
# horizontal Metal3 jogs; it tries trunk positions nearest the pins first
# and returns the choice {x {pin y ...}} or an error.
proc taysize::layout::plan_net {net pins trunks} {
    foreach x $trunks {
        set pending {}
        set ys {}
        set ok 1
        foreach pin $pins {
            if {[dict get $pin layer] eq "edge"} {
                lappend ys [dict get $pin y]
                continue
            }
            set px [dict get $pin x]
            set found 0
            foreach y [dict get $pin ys] {
                set rects [pin_rects $pin $x $y]
                if {[clear $rects $net] && [clear_among $rects $pending]} {
                    set pending [concat $pending [lmap r $rects {concat $r [list $net]}]]
                    lappend ys $y
                    set found 1
                    break
                }
            }
            if {!$found} {set ok 0; break}
        }
        if {!$ok} continue
        set y0 1e12
        set y1 -1e12
        foreach pin $pins y $ys {
            set reach [expr {[dict get $pin layer] eq "edge" ? 0 : 145}]
            set y0 [expr {min($y0, $y - $reach)}]
            set y1 [expr {max($y1, $y + $reach)}]
        }
        set y0 [expr {int($y0)}]
        set y1 [expr {int($y1)}]
        if {$y1 - $y0 > 290} {
            set trunk [list m2 [expr {$x - 100}] $y0 [expr {$x + 100}] $y1]
            if {![clear [list $trunk] $net]} continue
            lappend pending [concat $trunk [list $net]]
        }
        return [list $x $ys $pending]
    }
    return {}
}

# shapes that a pin's connection to a trunk at x draws, via at y
proc taysize::layout::pin_rects {pin x y} {
    set px [dict get $pin x]
    if {$px eq ""} {set px $x}
    # the pin's Metal1 is drawn with the row
    set first [lrange [via_rects 1 $px $y v v] 1 end]
    if {$px == $x} {
        return $first
    }
    set rects [concat $first [via_rects 2 $px $y v h] [via_rects 2 $x $y v h]]
    set a [expr {min($px,$x) - 145}]
    set b [expr {max($px,$x) + 145}]
    lappend rects [list m3 $a [expr {$y - 100}] $b [expr {$y + 100}]]
    return $rects
}

proc taysize::layout::clear_among {rects pending} {
    variable spacing
    foreach c $rects {
        lassign $c layer x0 y0 x1 y1
        foreach s $pending {
            if {[lindex $s 0] ne $layer} continue
            # same net: overlapping is fine, but a gap below the spacing is not
            lassign $s l u0 v0 u1 v1
            set dx [expr {max(0, max($x0,$u0) - min($x1,$u1))}]
            set dy [expr {max(0, max($y0,$v0) - min($y1,$v1))}]
            if {($dx > 0 || $dy > 0) && $dx * $dx + $dy * $dy < [dict get $spacing $layer] ** 2} {return 0}
        }
    }
    return 1
}

proc taysize::layout::commit {pending} {
    foreach s $pending {
        lassign $s layer x0 y0 x1 y1 net
        shape $layer $x0 $y0 $x1 $y1 $net
    }
}

# trunk positions to try: the pins' own x first, then a 50 nm grid by
# distance from the pins' mean
proc taysize::layout::trunk_order {pins xmin xmax {prefer {}}} {
    set xs {}
    set sum 0
    set count 0
    foreach pin $pins {
        if {[dict get $pin layer] ne "edge" && [dict get $pin x] ne ""} {
            lappend xs [dict get $pin x]
            incr sum [dict get $pin x]
            incr count
        }
    }
    set mean [expr {$count ? $sum / $count : ($xmin + $xmax) / 2}]
    if {$prefer ne ""} {set mean $prefer}
    set grid {}
    for {set x [expr {$xmin / 50 * 50}]} {$x <= $xmax} {incr x 50} {
        lappend grid [list $x [expr {abs($x - $mean)}]]
    }
    set grid [lmap g [lsort -integer -index 1 $grid] {lindex $g 0}]
    set own [lsort -unique -integer $xs]
    set own [lsort -command [list taysize::layout::nearer $mean] $own]
    if {$prefer ne ""} {set own [concat [list $prefer] $own]}
    return [concat $own $grid]
}

proc taysize::layout::nearer {mean a b} {
    return [expr {abs($a - $mean) - abs($b - $mean)}]
}

proc taysize::layout::route_net {net pins xmin xmax {prefer {}}} {
    set plan [plan_net $net $pins [trunk_order $pins $xmin $xmax $prefer]]
    if {$plan eq ""} {
        error "router: no way found for net $net"
    }
    commit [lindex $plan 2]
    return [lrange $plan 0 1]
}

# Routes a net and its mirror image about x = xc, mirrored exactly when
# the mirror is clear, else on its own.
proc taysize::layout::route_pair {net pins mirror_net mirror_pins xc xmin xmax} {
    lassign [route_net $net $pins $xmin $xmax] x ys
    set mx [expr {2 * $xc - $x}]
    # pins of the mirror net in the mirrored order, with the mirrored y first
    set ordered {}
    foreach pin $pins y $ys {
        set target [expr {[dict get $pin layer] eq "edge" ? "" : 2 * $xc - [dict get $pin x]}]
        foreach other $mirror_pins {
            if {[dict get $other layer] eq "edge" && $target eq "" && [dict get $other y] == [dict get $pin y]} {
                lappend ordered $other
                break
            }
            if {$target ne "" && [dict get $other layer] ne "edge" && [dict get $other x] == $target} {
                dict set other ys [concat [list $y] [dict get $other ys]]
                lappend ordered $other
                break
            }
        }
    }
    if {[llength $ordered] == [llength $mirror_pins]} {
        set plan [plan_net $mirror_net $ordered [list $mx]]
        if {$plan ne ""} {
            commit [lindex $plan 2]
            return 1
        }
    }
    route_net $mirror_net $mirror_pins $xmin $xmax
    return 0
}
