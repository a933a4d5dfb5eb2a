namespace eval taysize::layout {
    namespace export shape route_net route_pair route_all shapes_reset spots spot_xs clear_raw
    variable routes {}
    variable allpins {}
    # trunk position of every routed net
    variable trunk_x [dict create]
    # the same shapes by layer, for the clearance checks
    variable bylayer [dict create]
    # drawn metal and vias with their nets: {layer x0 y0 x1 y1 net}
    variable shapes {}
    variable spacing [dict create m1 180 m2 210 m3 210 m4 210 via1 220 via2 220 via3 220]
    variable jog_reach 1000
    variable verbose 0
}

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

# records a shape that the router must keep clear of (and paints it unless
# paint is 0)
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

# the rectangles that a via of level 1 or 2 at x y draws: lower metal,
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

proc taysize::layout::clear {candidates net} {
    variable shapes
    variable spacing
    variable blocker
    foreach c $candidates {
        lassign $c layer x0 y0 x1 y1
        set r [grown $layer $x0 $y0 $x1 $y1]
        set space [dict get $spacing $layer]
        foreach s $shapes {
            if {[lindex $s 0] ne $layer || [lindex $s 5] eq $net} continue
            if {[too_close $r [lrange $s 1 4] $space]} {
                set blocker [list $c $s]
                return 0
            }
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
        # a trunk through the pins' first via heights anchors their pads
        set first {}
        foreach pin $pins {
            lappend first [expr {[dict get $pin layer] eq "edge" ? [dict get $pin y] : [lindex [dict get $pin ys] 0]}]
        }
        set pending [list [list m4 [expr {$x - 100}] [expr {[tcl::mathfunc::min {*}$first] - 145}] \
            [expr {$x + 100}] [expr {[tcl::mathfunc::max {*}$first] + 145}] $net]]
        set ys {}
        set chosen {}
        set ok 1
        foreach pin $pins {
            if {[dict get $pin layer] eq "edge"} {
                lassign [edge_rects $x [dict get $pin y]] ye rects
                set rects [fit_rects $rects $net $pending]
                if {$rects eq ""} {
                    variable failed_pin
                    set failed_pin $pin
                    set ok 0
                    break
                }
                set pending [concat $pending $rects]
                lappend ys $ye
                lappend chosen ""
                continue
            }
            set found 0
            set alternatives [spots $pin]
            # the alternative nearest the trunk first
            if {[dict get $pin x] ne "" && ![dict exists $pin spots]} {
                set alternatives [lsort -command [list taysize::layout::spot_nearer $x] $alternatives]
            }
            foreach spot $alternatives {
                lassign $spot px pys
                dict set pin x $px
                foreach y $pys {
                    foreach yj [jog_ys $pin $x $y] {
                        set out [expr {[dict exists $pin out] ? [dict get $pin out] : 1}]
                        foreach jog {m3 m2} {
                            if {[dict exists $pin joglayer] && $jog ne [dict get $pin joglayer]} continue
                            set rects [fit_rects [pin_rects $pin $x $y $yj $jog] $net $pending $out]
                            if {$rects ne ""} {
                                set pending [concat $pending $rects]
                                lappend ys $yj
                                lappend chosen [list $px $y $jog]
                                set found 1
                                break
                            }
                        }
                        if {$found} break
                    }
                    if {$found} break
                }
                if {$found} break
            }
            if {!$found} {
                variable failed_pin
                set failed_pin $pin
                set ok 0
                break
            }
        }
        if {!$ok} continue
        set y0 1e12
        set y1 -1e12
        foreach pin $pins y $ys {
            set y0 [expr {min($y0, $y - 145)}]
            set y1 [expr {max($y1, $y + 145)}]
        }
        set y0 [expr {int($y0)}]
        set y1 [expr {int($y1)}]
        if {$y1 - $y0 > 290} {
            set trunk [list m4 [expr {$x - 100}] $y0 [expr {$x + 100}] $y1]
            if {![clear_raw [list $trunk] $net]} continue
            lappend pending [concat $trunk [list $net]]
        }
        set pending [lrange $pending 1 end]
        return [list $x $ys $pending $chosen]
    }
    return {}
}

# shapes that a pin's connection to a trunk at x draws, via at y
# The pin's via1 sits at y on the pin; a jog to a trunk elsewhere runs on
# Metal3 at yj, reached from the via by a Metal2 stub.
proc taysize::layout::pin_rects {pin x y yj {jog m3}} {
    set px [dict get $pin x]
    if {$px eq ""} {set px $x}
    # the pin's Metal1 is drawn with the row; its via1 lands on Metal2
    set rects [lrange [via_rects 1 $px $y v v] 1 end]
    if {$yj != $y} {
        lappend rects [list m2 [expr {$px - 100}] [expr {min($y,$yj) - 145}] [expr {$px + 100}] [expr {max($y,$yj) + 145}]]
    }
    # along Metal3 (or Metal2) at the jog height to the trunk, and up to
    # the Metal4 trunk
    set a [expr {min($px,$x) - 145}]
    set b [expr {max($px,$x) + 145}]
    if {$jog eq "m3"} {
        set rects [concat $rects [via_rects 2 $px $yj v h]]
        if {$px != $x} {
            lappend rects [list m3 $a [expr {$yj - 100}] $b [expr {$yj + 100}]]
        }
        set rects [concat $rects [via_rects 3 $x $yj h v]]
    } else {
        if {$px != $x} {
            lappend rects [list m2 $a [expr {$yj - 100}] $b [expr {$yj + 100}]]
        }
        set rects [concat $rects [via_rects 2 $x $yj h v] [via_rects 3 $x $yj v v]]
    }
    return $rects
}

# a port on an edge: the trunk comes down to Metal2 300 nm inside the edge
# and Metal2 runs out to the edge
proc taysize::layout::edge_rects {x edge} {
    set ye [expr {$edge == 0 ? 300 : $edge - 300}]
    set rects [concat [via_rects 3 $x $ye v v] [via_rects 2 $x $ye v v]]
    lappend rects [list m2 [expr {$x - 100}] [expr {min($ye,$edge)}] [expr {$x + 100}] [expr {max($ye,$edge)}]]
    return [list $ye $rects]
}

# jog heights to try for a pin: its via's own first, then steps away
proc taysize::layout::jog_ys {pin x y} {
    variable jog_reach
    set px [dict get $pin x]
    if {$px eq ""} {return [list $y]}
    if {[dict exists $pin jog]} {return [list [dict get $pin jog]]}
    # outwards from the row first: into the channel beside it
    set out [expr {[dict exists $pin out] ? [dict get $pin out] : 1}]
    set ys [list $y]
    for {set d 50} {$d <= $jog_reach} {incr d 50} {
        lappend ys [expr {$y + $out * $d}]
    }
    for {set d 50} {$d <= $jog_reach} {incr d 50} {
        lappend ys [expr {$y - $out * $d}]
    }
    return $ys
}

# Small metal below the minimum area is grown, vertically, horizontally or
# square, whichever is clear; metal that overlaps a large enough shape of
# its own net needs no growth.  Returns the rectangles as drawn, or "".
proc taysize::layout::fit_rects {rects net pending {grow_out 1}} {
    variable rule
    variable shapes
    set out {}
    foreach c $rects {
        lassign $c layer x0 y0 x1 y1
        set variants [list [list $x0 $y0 $x1 $y1]]
        if {[dict exists $rule ${layer}_area]} {
            set area [dict get $rule ${layer}_area]
            set w [expr {$x1 - $x0}]
            set h [expr {$y1 - $y0}]
            if {$w * $h < $area && ![anchored $layer $c $net [concat $pending $out]]} {
                set gy [snap [expr {($area / double($w) - $h) / 2.0 + 5}]]
                set gx [snap [expr {($area / double($h) - $w) / 2.0 + 5}]]
                set side [snap [expr {sqrt($area) + 5}]]
                set sx [snap [expr {max(0, ($side - $w) / 2.0 + 2)}]]
                set sy [snap [expr {max(0, ($side - $h) / 2.0 + 2)}]]
                # outwards from the row first, where the channel is
                set outwards [expr {$grow_out > 0 ? [list $x0 $y0 $x1 [expr {$y1 + 2 * $gy}]] : [list $x0 [expr {$y0 - 2 * $gy}] $x1 $y1]}]
                set inwards [expr {$grow_out > 0 ? [list $x0 [expr {$y0 - 2 * $gy}] $x1 $y1] : [list $x0 $y0 $x1 [expr {$y1 + 2 * $gy}]]}]
                # never towards the row: that is where the neighbours' pads are
                set variants [list $outwards \
                    [list [expr {$x0 - $gx}] $y0 [expr {$x1 + $gx}] $y1]]
            }
        }
        set done 0
        foreach v $variants {
            set r [concat [list $layer] $v]
            if {![clear_raw [list $r] $net]} continue
            set bridges [bridges $r [concat $pending $out]]
            if {$bridges eq "fail" || ![clear_raw $bridges $net]} continue
            lappend out [concat $r [list $net]]
            foreach b $bridges {lappend out [concat $b [list $net]]}
            set done 1
            break
        }
        if {!$done} {return ""}
    }
    return $out
}

proc taysize::layout::anchored {layer c net others} {
    variable rule
    variable bylayer
    set area [dict get $rule ${layer}_area]
    lassign $c l x0 y0 x1 y1
    set mine [expr {[dict exists $bylayer $layer] ? [dict get $bylayer $layer] : {}}]
    foreach s [concat $others $mine] {
        lassign $s sl u0 v0 u1 v1 snet
        if {$sl ne $layer || $snet ne $net} continue
        if {($u1 - $u0) * ($v1 - $v0) < $area} continue
        if {$u0 <= $x1 && $x0 <= $u1 && $v0 <= $y1 && $y0 <= $v1} {return 1}
    }
    return 0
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
            if {[lindex $s 5] eq $net} continue
            if {[too_close [list $x0 $y0 $x1 $y1] [lrange $s 1 4] $space]} {
                set blocker [list $c $s]
                return 0
            }
        }
    }
    return 1
}

# Metal of one net closer than the spacing is joined by a bridge; a
# diagonal gap cannot be, and fails.
proc taysize::layout::bridges {r pending} {
    variable spacing
    lassign $r layer x0 y0 x1 y1
    set space [dict get $spacing $layer]
    set out {}
    foreach s $pending {
        if {[lindex $s 0] ne $layer} continue
        lassign $s l u0 v0 u1 v1
        set dx [expr {max($x0,$u0) - min($x1,$u1)}]
        set dy [expr {max($y0,$v0) - min($y1,$v1)}]
        if {$dx <= 0 && $dy <= 0} continue
        if {max(0,$dx) ** 2 + max(0,$dy) ** 2 >= $space ** 2} continue
        if {$dx >= 0 && $dy >= 0} {return fail}
        if {$dx > 0} {
            # side by side: bridge across the x gap over the shared y span
            lappend out [list $layer [expr {min($x1,$u1)}] [expr {max($y0,$v0)}] [expr {max($x0,$u0)}] [expr {min($y1,$v1)}]]
        } else {
            lappend out [list $layer [expr {max($x0,$u0)}] [expr {min($y1,$v1)}] [expr {min($x1,$u1)}] [expr {max($y0,$v0)}]]
        }
    }
    return $out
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

# routed shapes are only recorded; paint_routes draws them once every net
# has its way, so that a failed order can be undone
proc taysize::layout::commit {pending} {
    variable shapes
    variable routes
    variable bylayer
    foreach s $pending {
        lappend shapes $s
        lappend routes $s
        dict lappend bylayer [lindex $s 0] $s
    }
}

proc taysize::layout::paint_routes {} {
    variable routes
    foreach s $routes {
        lassign $s layer x0 y0 x1 y1 net
        rect $layer $x0 $y0 $x1 $y1
    }
}

# Routes groups of nets in order, each {net NAME preferred_x} or
# {pair NAME MIRROR};
# when a group finds no way, it moves to the front and all start again.
proc taysize::layout::route_all {groups bynet xc xmin xmax {tries 10}} {
    variable shapes
    variable routes
    variable allpins
    set allpins [concat {*}[dict values $bynet]]
    expr {srand(12345)}
    set saved $shapes
    for {set try 1} {$try <= $tries} {incr try} {
        set shapes $saved
        index_shapes
        set routes {}
        set failed ""
        foreach group $groups {
            set code [catch {
                lassign $group kind net other
                if {$kind eq "pair"} {
                    route_pair $net [dict get $bynet $net] $other [dict get $bynet $other] $xc $xmin $xmax
                } else {
                    route_net $net [dict get $bynet $net] $xmin $xmax $other
                }
            } message]
            if {$code} {
                set failed $group
                break
            }
        }
        if {$failed eq ""} {
            puts "router: all nets routed at try $try"
            paint_routes
            return
        }
        puts "router: try $try stopped at [lindex $failed 1]: $message"
        # the failed group first, the others shuffled (a fixed seed keeps
        # the build repeatable)
        set index [lsearch -exact $groups $failed]
        set rest [lreplace $groups $index $index]
        set shuffled {}
        while {[llength $rest]} {
            set k [expr {int(rand() * [llength $rest])}]
            lappend shuffled [lindex $rest $k]
            set rest [lreplace $rest $k $k]
        }
        set groups [concat [list $failed] $shuffled]
    }
    # the last try stays drawn for a look
    paint_routes
    error "router: no order of the nets routes them all"
}

# trunk positions to try: the pins' own x first, then a 50 nm grid by
# distance from the pins' mean
# Trunk positions cost their distance from the pins' mean, and much more
# for every pin of another net that they pass near (within a track).
proc taysize::layout::trunk_order {pins xmin xmax {prefer {}}} {
    variable allpins
    # Metal4 trunks pass over the rows' pins, so other pins cost a trunk
    # little
    set blocking_weight 50.0
    set net [dict get [lindex $pins 0] net]
    set lo 1e12
    set hi -1e12
    set sum 0
    set count 0
    foreach pin $pins {
        set y [expr {[dict get $pin layer] eq "edge" ? [dict get $pin y] : [lindex [dict get $pin ys] 0]}]
        set lo [expr {min($lo, $y)}]
        set hi [expr {max($hi, $y)}]
        if {[dict get $pin layer] ne "edge" && [dict get $pin x] ne ""} {
            incr sum [dict get $pin x]
            incr count
        }
    }
    set mean [expr {$count ? $sum / $count : ($xmin + $xmax) / 2}]
    if {$prefer ne ""} {set mean $prefer}
    set foreign {}
    foreach pin $allpins {
        if {[dict get $pin net] eq $net || [dict get $pin layer] eq "edge" || [dict get $pin x] eq ""} continue
        set y [lindex [dict get $pin ys] 0]
        if {$y < $lo - 300 || $y > $hi + 300} continue
        set xs [spot_xs $pin]
        # a pin with alternatives blocks less
        lappend foreign [list $xs [expr {1.0 / [llength $xs]}]]
    }
    set own {}
    foreach pin $pins {
        if {[dict get $pin layer] ne "edge" && [dict get $pin x] ne ""} {
            set own [concat $own [spot_xs $pin]]
        }
    }
    set candidates [lsort -unique -integer $own]
    for {set x [expr {($xmin + 49) / 50 * 50}]} {$x <= $xmax} {incr x 50} {lappend candidates $x}
    if {$prefer ne ""} {lappend candidates $prefer}
    set scored {}
    foreach x [lsort -unique -integer $candidates] {
        set blocking 0.0
        foreach f $foreign {
            lassign $f xs weight
            foreach fx $xs {
                if {abs($fx - $x) < 400} {set blocking [expr {$blocking + $weight}]}
            }
        }
        lappend scored [list $x [expr {$blocking_weight * $blocking + abs($x - $mean)}]]
    }
    return [lrange [lmap c [lsort -real -index 1 $scored] {lindex $c 0}] 0 59]
}

proc taysize::layout::trunk_order_plain {pins xmin xmax {prefer {}}} {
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

proc taysize::layout::spot_nearer {mean a b} {
    return [expr {abs([lindex $a 0] - $mean) - abs([lindex $b 0] - $mean)}]
}

proc taysize::layout::nearer {mean a b} {
    return [expr {abs($a - $mean) - abs($b - $mean)}]
}

proc taysize::layout::route_net {net pins xmin xmax {prefer {}}} {
    variable blocker
    set pins [lsort -unique $pins]
    set order [trunk_order $pins $xmin $xmax $prefer]
    set plan [plan_net $net $pins $order]
    if {$plan eq ""} {
        variable verbose
        if {$verbose} {
            foreach x [lrange $order 0 3] {
                set blocker {}
                variable failed_pin
                set failed_pin {}
                plan_net $net $pins [list $x]
                puts stderr "  $net trunk $x blocked: $blocker at pin $failed_pin"
                if {$verbose > 1 && $failed_pin ne ""} {
                    set seen {}
                    foreach spot [spots $failed_pin] {
                        lassign $spot px pys
                        set p $failed_pin
                        dict set p x $px
                        foreach y $pys {
                            foreach yj [jog_ys $p $x $y] {
                                foreach jog {m3 m2} {
                                    set blocker {}
                                    set r [fit_rects [pin_rects $p $x $y $yj $jog] $net {} 1]
                                    set key [lindex $blocker 1]
                                    if {$r eq "" && $key ni $seen} {
                                        lappend seen $key
                                        puts stderr "    spot $px y $y jog $yj $jog: $blocker"
                                    }
                                }
                            }
                        }
                    }
                }
            }
        }
        error "router: no way found for net $net"
    }
    commit [lindex $plan 2]
    variable trunk_x
    dict set trunk_x $net [lindex $plan 0]
    return [list [lindex $plan 0] [lindex $plan 1] [lindex $plan 3]]
}

# Routes a net and its mirror image about x = xc, mirrored exactly when
# the mirror is clear, else on its own.
proc taysize::layout::route_pair {net pins mirror_net mirror_pins xc xmin xmax} {
    set pins [lsort -unique $pins]
    set mirror_pins [lsort -unique $mirror_pins]
    lassign [route_net $net $pins $xmin $xmax] x ys chosen
    set mx [expr {2 * $xc - $x}]
    # pins of the mirror net in the mirrored order, with the mirrored
    # choices only
    set ordered {}
    foreach pin $pins yj $ys choice $chosen {
        lassign $choice px y jog
        set target [expr {[dict get $pin layer] eq "edge" ? "" : 2 * $xc - $px}]
        foreach other $mirror_pins {
            if {[dict get $other layer] eq "edge" && $target eq "" && [dict get $other y] == [dict get $pin y]} {
                lappend ordered $other
                break
            }
            if {$target eq "" || [dict get $other layer] eq "edge"} continue
            if {$target in [spot_xs $other]} {
                dict set other x $target
                dict set other spots [list [list $target [list $y]]]
                dict set other jog $yj
                dict set other joglayer $jog
                lappend ordered $other
                break
            }
        }
    }
    if {[llength $ordered] == [llength $mirror_pins]} {
        set plan [plan_net $mirror_net $ordered [list $mx]]
        if {$plan ne ""} {
            commit [lindex $plan 2]
            variable trunk_x
            dict set trunk_x $mirror_net $mx
            return 1
        }
    }
    route_net $mirror_net $mirror_pins $xmin $xmax
    return 0
}
