namespace eval taysize::layout {
    namespace export shape shapes_reset spots spot_xs clear_raw route_grid supply_access
    # drawn Metal1 and other shapes with their nets: {layer x0 y0 x1 y1 net}
    variable shapes {}
    variable bylayer [dict create]
    variable spacing [dict create m1 180 m2 210 m3 210 m4 210 via1 220 via2 220 via3 220]
    # grid: columns (x of Metal3 and Metal4) and tracks (y of Metal2)
    variable columns {}
    variable tracks {}
    # occupancy of each track and column: "m2,ROW" or "m3,COLUMN" -> {{lo hi net} ...}
    variable used [dict create]
    # nodes that the net being routed is drawn to: the mirror image of its pair
    variable guide [dict create]
    # the columns that the search may use
    variable region {0 1000}
    # the cell's width and height
    variable bounds {0 0}
    # nets that are their own mirror image
    variable symmetric {}
    # nets whose Metal4 stays on the centre column
    variable trunks {}
    # pairs that cross between two rows: NET -> {ylo yhi}, the channel's Metal1
    variable crossings [dict create]
    # crossings drawn last: NET -> {image trees singles}
    variable pending [dict create]
    # pieces of tracks and columns that only a pair may use, for its
    # crossing or always: {key lo hi nets ?always?}
    variable keepouts {}
    # set while a crossing is drawn, which may use what is kept for it
    variable crossing_now 0
    # pairs of nets whose routes mirror about the centre: NET -> IMAGE
    variable mirrors [dict create]
    # the way onto the grid given to each pin: "NET,INDEX" -> way
    variable assigned [dict create]
    # what each net draws: {m2 ROW LO HI}, {m3 or m4 COLUMN LO HI}, {via X Y}, {m1 X0 Y0 X1 Y1}
    variable elements [dict create]
    # how far a pin's Metal1 may be lengthened to reach a track
    variable stub_reach 700
    # coupling weights of nets that must not run side by side: "NET,OTHER" -> cost
    variable enemies [dict create]
    # the via stacks dropped on supply rails: {layer x0 y0 x1 y1 net}
    variable stacks {}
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
    variable stacks
    set shapes {}
    set bylayer [dict create]
    set stacks {}
}

# records a shape that the router must keep clear of, and paints it as it
# is (raw), grown to the minimum area (grow) or not at all (none)
proc taysize::layout::shape {layer x0 y0 x1 y1 net {mode grow}} {
    variable shapes
    variable bylayer
    lassign [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
        [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]] x0 y0 x1 y1
    dict lappend bylayer $layer [list $layer $x0 $y0 $x1 $y1 $net]
    if {$mode eq "raw"} {
        rect $layer $x0 $y0 $x1 $y1
    } elseif {$mode eq "grow"} {
        metal $layer $x0 $y0 $x1 $y1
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

# the Metal1 that a Via1 at x y needs
proc taysize::layout::via1_pad {x y} {
    return [list m1 [expr {$x - 105}] [expr {$y - 145}] [expr {$x + 105}] [expr {$y + 145}]]
}

# candidates keep the spacing from every shape of another net
proc taysize::layout::clear_raw {candidates net} {
    variable bylayer
    variable spacing
    foreach c $candidates {
        lassign $c layer x0 y0 x1 y1
        if {![dict exists $bylayer $layer]} continue
        set space [dict get $spacing $layer]
        foreach s [dict get $bylayer $layer] {
            if {[lindex $s 5] eq $net} continue
            if {[too_close [list $x0 $y0 $x1 $y1] [lrange $s 1 4] $space]} {
                return 0
            }
        }
    }
    return 1
}

# GRID ROUTER
#
# Metal2 runs along tracks (horizontal), Metal3 and Metal4 along columns
# (vertical); Via2 and Via3 sit where a track meets a column.  A pin is
# reached by a Via1 on its own Metal1 where a track crosses it, or on a
# stub of Metal1 lengthened to the track, and a Metal2 piece along the
# track to a column.  Every piece keeps the spacing from other nets along
# its track or column; neighbouring tracks and columns are one pitch
# apart, which keeps the spacing by construction.  Each pin is given its
# way onto the grid before any net is routed.  Nets are then routed one at
# a time by a cheapest-path search from the net's tree to its next pin;
# the second net of a pair takes the mirror image, and a pair that crosses
# the centre crosses last.  When a net finds no way it moves to the front
# and all start again.

proc taysize::layout::node {layer c r} {return "$layer,$c,$r"}

proc taysize::layout::free {key lo hi net} {
    variable used
    variable keepouts
    variable crossing_now
    foreach keepout $keepouts {
        lassign $keepout kkey klo khi nets always
        if {$kkey eq $key && !(($crossing_now || $always eq "always") && $net in $nets) && $lo < $khi + 210 && $klo < $hi + 210} {return 0}
    }
    if {![dict exists $used $key]} {return 1}
    foreach piece [dict get $used $key] {
        lassign $piece a b owner
        if {$owner eq $net} continue
        if {$lo < $b + 210 && $a < $hi + 210} {return 0}
    }
    return 1
}

proc taysize::layout::occupy {key lo hi net} {
    variable used
    dict lappend used $key [list $lo $hi $net]
}

# nets on the tracks or columns beside a piece, for the coupling cost
proc taysize::layout::neighbours {layer index lo hi} {
    variable used
    set found {}
    foreach {d weight} {-1 1 1 1 -2 2 2 2} {
        set key $layer,[expr {$index + $d}]
        if {![dict exists $used $key]} continue
        foreach piece [dict get $used $key] {
            lassign $piece a b owner
            if {$lo < $b && $a < $hi} {lappend found [list $owner $weight]}
        }
    }
    return $found
}

proc taysize::layout::coupling_cost {net layer index lo hi} {
    variable enemies
    set cost 0
    foreach item [neighbours $layer $index $lo $hi] {
        lassign $item owner distance
        if {$owner eq $net} continue
        if {[dict exists $enemies "$net,$owner"]} {
            set weight [dict get $enemies "$net,$owner"]
            set cost [expr {$cost + ($distance == 1 ? $weight : $weight / 4)}]
        } elseif {$distance == 1} {
            incr cost 1
        }
    }
    return $cost
}

# ways from a pin onto the grid: {cost row x stubs column kind}, with the
# Metal1 that the Via1 needs beyond the pin's own (stubs, and fills of
# notches against the net's own shapes)
proc taysize::layout::pin_access {pin net} {
    variable tracks
    variable columns
    variable stub_reach
    if {[dict get $pin kind] eq "edge"} {
        return [edge_ways $pin]
    }
    set out [expr {[dict exists $pin out] ? [dict get $pin out] : 0}]
    set ways {}
    foreach spot [spots $pin] {
        lassign $spot x ys
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        set r 0
        foreach y $tracks {
            set stub ""
            set extra 0
            if {$y >= $lo && $y <= $hi} {
            } elseif {$y > $hi && $y - $hi <= $stub_reach && $out >= 0} {
                set stub [list m1 [expr {$x - 105}] [expr {$hi - 145}] [expr {$x + 105}] [expr {$y + 145}]]
                set extra [expr {($y - $hi) / 41}]
            } elseif {$y < $lo && $lo - $y <= $stub_reach && $out <= 0} {
                set stub [list m1 [expr {$x - 105}] [expr {$y - 145}] [expr {$x + 105}] [expr {$lo + 145}]]
                set extra [expr {($lo - $y) / 41}]
            } else {
                incr r
                continue
            }
            set stubs [expr {$stub eq "" ? {} : [list $stub]}]
            set m1 [concat $stubs [list [via1_pad $x $y]]]
            set fills [notch_fills $m1 $net]
            # a way whose notch no fill closes, or whose Metal1 comes too
            # close to another net, is no way
            if {$fills ne "" && [clear_raw $m1 $net]} {
                set c 0
                foreach cx $columns {
                    set run [expr {abs($cx - $x)}]
                    if {$run <= 900} {
                        lappend ways [list [expr {20 + $extra + $run / 41}] $r $x [concat $stubs [lindex $fills 0]] $c pin]
                    }
                    incr c
                }
            }
            incr r
        }
    }
    return $ways
}

# a way is usable when its Metal2, or its Metal3 landing and Metal4, are free
proc taysize::layout::way_free {way net} {
    variable columns
    variable tracks
    lassign $way cost r x stub c kind
    set cx [lindex $columns $c]
    if {$kind eq "edge"} {
        set y [lindex $tracks $r]
        lassign $stub lo hi
        return [expr {[free m3,$c [expr {$y - 145}] [expr {$y + 145}] $net] && [free m4,$c $lo $hi $net]}]
    }
    return [free m2,$r [expr {min($x, $cx) - 145}] [expr {max($x, $cx) + 145}] $net]
}

proc taysize::layout::way_node {way} {
    lassign $way cost r x stub c kind
    return [node [expr {$kind eq "edge" ? "m3" : "m2"}] $c $r]
}

# Pins are given their way onto the grid before any net is routed, those
# with the fewest ways first: the Metal2 piece of a way, lengthened to the
# minimum area, and its Metal1 must be free.  A pin that finds none is left
# to the router with all its ways.
proc taysize::layout::assign_pins {pins {rounds 12}} {
    variable assigned
    variable mirrors
    variable symmetric
    variable tracks
    variable columns
    variable bylayer
    variable shapes
    variable used
    set all {}
    dict for {net list} $pins {
        set index 0
        foreach pin $list {
            if {[dict get $pin kind] ne "edge"} {
                set ways [lsort -integer -index 0 [pin_access $pin $net]]
                lappend all [list [llength $ways] $net $index $ways]
            }
            incr index
        }
    }
    # pins left without a way go first in the next round
    set order [lsort -integer -index 0 $all]
    set start [list $used $bylayer $shapes]
    set best ""
    for {set round 1} {$round <= $rounds} {incr round} {
        lassign $start used bylayer shapes
        set given [dict create]
        set missed {}
        foreach item $order {
            lassign $item count net index ways
            if {[dict exists $given $net,$index]} continue
            # the pin's mirror image, which takes the mirrored way
            lassign [image_pin $pins $net $index] image jndex
            if {$image ne "" && [dict exists $given $image,$jndex]} {set image ""}
            set found 0
            foreach way $ways {
                # a pin of a pair keeps to its own side of the centre
                set centre [expr {[llength $columns] / 2}]
                set c [lindex $way 4]
                set x [lindex $way 2]
                set xc [lindex $columns $centre]
                if {[dict exists $mirrors $net]} {
                    lassign [half_gaps $net] gap_left gap_right
                    if {$x < $xc && $c > $centre - $gap_left} continue
                    if {$x > $xc && $c < $centre + $gap_right} continue
                } elseif {$net in $symmetric} {
                    # pins reaching the left half are routed there
                    set least [tcl::mathfunc::min {*}[spot_xs [lindex [dict get $pins $net] $index]]]
                    if {($least <= $xc && $c > $centre) || ($least > $xc && $c < $centre)} continue
                }
                set claims [list [list $net $index $way]]
                if {$image ne ""} {lappend claims [list $image $jndex [mirror_way $way]]}
                set pieces {}
                set ok 1
                foreach claim $claims {
                    lassign $claim owner number w
                    lassign $w cost r x stubs c kind
                    set cx [lindex $columns $c]
                    set away [expr {$image eq "" ? "" : ($x < $xc ? "left" : "right")}]
                    set span [grown_span m2,$r [expr {min($x, $cx) - 145}] [expr {max($x, $cx) + 145}] $owner $away]
                    set y [lindex $tracks $r]
                    set m1 [concat $stubs [list [via1_pad $x $y]]]
                    if {$span eq "" || ![clear_raw $m1 $owner]} {set ok 0; break}
                    # the two halves must keep apart from each other too
                    foreach piece $pieces {
                        lassign $piece pr pspan powner
                        if {$pr == $r && $powner ne $owner && [lindex $span 0] < [lindex $pspan 1] + 210 && [lindex $pspan 0] < [lindex $span 1] + 210} {set ok 0}
                    }
                    lappend pieces [list $r $span $owner $m1 $number $w]
                }
                if {!$ok} continue
                foreach piece $pieces {
                    lassign $piece r span owner m1 number w
                    occupy m2,$r {*}$span $owner
                    foreach rect $m1 {
                        dict lappend bylayer m1 [concat $rect [list $owner]]
                        lappend shapes [concat $rect [list $owner]]
                    }
                    dict set given $owner,$number $w
                }
                set found 1
                break
            }
            if {!$found} {lappend missed $item}
        }
        if {$best eq "" || [llength $missed] < [lindex $best 0]} {
            set best [list [llength $missed] $given $used $bylayer $shapes]
        }
        if {[llength $missed] == 0} break
        set order [concat $missed [lmap item $order {if {$item in $missed} continue; set item}]]
    }
    lassign $best count assigned used bylayer shapes
}

# A pair that crosses between two rows keeps the two tracks of the channel
# to itself near the centre, and the tracks beside the channel within a
# column of the centre.
proc taysize::layout::set_keepouts {} {
    variable keepouts
    variable crossings
    variable mirrors
    variable tracks
    variable columns
    set keepouts {}
    set centre [expr {[llength $columns] / 2}]
    set wide [list [expr {[lindex $columns [expr {$centre - 3}]] - 145}] [expr {[lindex $columns [expr {$centre + 3}]] + 145}]]
    set near [list [lindex $columns [expr {$centre - 1}]] [lindex $columns [expr {$centre + 1}]]]
    dict for {net span} $crossings {
        lassign $span ylo yhi
        set inside [crossing_tracks $ylo $yhi]
        if {[llength $inside] != 2} {
            error "router: the channel where $net crosses holds [llength $inside] free tracks, and the crossing needs two"
        }
        set pair [list $net [dict get $mirrors $net]]
        foreach r $inside {
            lappend keepouts [list m2,$r {*}$wide $pair]
        }
        # the tracks beside the channel stay clear of other nets over the
        # crossing, so that each crossing has one empty side
        foreach r [list [expr {[lindex $inside 0] - 1}] [expr {[lindex $inside 1] + 1}]] {
            if {$r >= 0 && $r < [llength $tracks]} {
                lappend keepouts [list m2,$r {*}$near $pair always]
            }
        }

    }
}

# The two tracks of a crossing channel stand 500 nm apart about its middle,
# where room allows, so that the Metal3 of the two crossings on one column
# keep their spacing.
proc taysize::layout::spread_channel {ylo yhi {pitch 420}} {
    variable tracks
    set inside [crossing_tracks $ylo $yhi]
    if {[llength $inside] != 2} return
    lassign $inside r1 r2
    set below [expr {$r1 > 0 ? [lindex $tracks [expr {$r1 - 1}]] : -1e9}]
    set above [expr {$r2 < [llength $tracks] - 1 ? [lindex $tracks [expr {$r2 + 1}]] : 1e9}]
    set middle [expr {([lindex $tracks $r1] + [lindex $tracks $r2]) / 2 / 5 * 5}]
    set y1 [expr {$middle - 250}]
    set y2 [expr {$middle + 250}]
    if {$y1 - $below >= $pitch && $above - $y2 >= $pitch && $y1 - 100 >= $ylo && $y2 + 100 <= $yhi} {
        lset tracks $r1 $y1
        lset tracks $r2 $y2
    }
}

# the two middle tracks of a channel, or all when it holds fewer
proc taysize::layout::crossing_tracks {ylo yhi} {
    set inside [channel_tracks $ylo $yhi]
    if {[llength $inside] <= 2} {return $inside}
    set first [expr {([llength $inside] - 2) / 2}]
    return [lrange $inside $first [expr {$first + 1}]]
}

# the tracks strictly inside a channel, clear of its Metal1 edges
proc taysize::layout::channel_tracks {ylo yhi} {
    variable tracks
    set inside {}
    set r 0
    foreach y $tracks {
        if {$y - 100 >= $ylo && $y + 100 <= $yhi} {lappend inside $r}
        incr r
    }
    return $inside
}

# the pin of the mirror net (or of the same net) whose spots mirror those
# of pin index of net: {net index}, or {"" ""}; a pin that is its own
# image has none
proc taysize::layout::image_pin {pins net index} {
    variable mirrors
    set image [expr {[dict exists $mirrors $net] ? [dict get $mirrors $net] : $net}]
    if {![dict exists $pins $image]} {return {"" ""}}
    set want [spot_key [lindex [dict get $pins $net] $index] 1]
    set jndex 0
    foreach other [dict get $pins $image] {
        if {[dict get $other kind] ne "edge"} {
            if {[spot_key $other] eq $want} {
                if {$image eq $net && $jndex == $index} {return {"" ""}}
                return [list $image $jndex]
            }
        }
        incr jndex
    }
    return {"" ""}
}

proc taysize::layout::mirror_way {way} {
    variable columns
    set xs2 [expr {[lindex $columns 0] + [lindex $columns end]}]
    set ncol [llength $columns]
    lassign $way cost r x stubs c kind
    set stubs [lmap rect $stubs {
        lassign $rect layer x0 y0 x1 y1
        list $layer [expr {$xs2 - $x1}] $y0 [expr {$xs2 - $x0}] $y1
    }]
    return [list $cost $r [expr {$xs2 - $x}] $stubs [expr {$ncol - 1 - $c}] $kind]
}

# a span lengthened to the minimum area where its track is free, or ""
proc taysize::layout::grown_span {key a b net {away ""}} {
    set short [expr {720 - ($b - $a)}]
    if {$short <= 0} {
        return [expr {[free $key $a $b $net] ? [list $a $b] : ""}]
    }
    set half [expr {($short + 9) / 10 * 5}]
    set centred [list [expr {$a - $half}] [expr {$b + $half}]]
    set left [list [expr {$a - 2 * $half}] $b]
    set right [list $a [expr {$b + 2 * $half}]]
    # a pin of a pair grows away from the centre first, where its image
    # does not
    switch $away {
        left {set tries [list $left $centred $right]}
        right {set tries [list $right $centred $left]}
        default {set tries [list $centred $left $right]}
    }
    foreach try $tries {
        if {[inside $key {*}$try] && [free $key {*}$try $net]} {return $try}
    }
    return ""
}

# a piece along a track lies within the cell's width, along a column
# within its height
proc taysize::layout::inside {key lo hi} {
    variable bounds
    lassign $bounds width height
    set limit [expr {[string match m2,* $key] ? $width : $height}]
    return [expr {$lo >= 0 && $hi <= $limit}]
}

# a port's edge: a Via3 on any column at the outermost track, and Metal4
# from there to the edge, at least as long as the minimum area asks
proc taysize::layout::edge_pin {net edge height} {
    return [dict create net $net kind edge edge $edge height $height]
}

proc taysize::layout::edge_ways {pin} {
    variable tracks
    variable columns
    set height [dict get $pin height]
    if {[dict get $pin edge] eq "top"} {
        set r [expr {[llength $tracks] - 1}]
        set y [lindex $tracks $r]
        set span [list [expr {min($y - 145, $height - 720)}] $height]
    } else {
        set r 0
        set y [lindex $tracks $r]
        set span [list 0 [expr {max($y + 145, 720)}]]
    }
    variable trunks
    set ways {}
    for {set c 0} {$c < [llength $columns]} {incr c} {
        if {[dict get $pin net] in $trunks && $c != [llength $columns] / 2} continue
        lappend ways [list 0 $r [lindex $columns $c] $span $c edge]
    }
    return $ways
}

# cheapest path from the net's tree (or the first pin's ways) to a pin of
# targets; returns {nodes startway endpin endway}
proc taysize::layout::search {net tree startways targets layers {goalnodes {}}} {
    variable guide
    variable region
    variable columns
    variable trunks
    # a net with a trunk climbs on Metal4 only at the centre column
    set trunk [expr {$net in $trunks ? [llength $columns] / 2 : ""}]
    variable tracks
    set ncol [llength $columns]
    set nrow [llength $tracks]
    set best [dict create]
    set from [dict create]
    set queue [dict create]
    foreach n $tree {
        dict set best $n 0
        dict lappend queue 0 $n
    }
    foreach way $startways {
        set cost [lindex $way 0]
        set n [way_node $way]
        if {![dict exists $best $n] || [dict get $best $n] > $cost} {
            dict set best $n $cost
            dict set from $n [list start $way]
            dict lappend queue $cost $n
        }
    }
    # the target ways by node
    set goal [dict create]
    foreach {index pin} $targets {
        foreach way [dict get $pin ways] {
            set cost [lindex $way 0]
            set n [way_node $way]
            if {![dict exists $goal $n] || [lindex [dict get $goal $n] 0] > $cost} {
                dict set goal $n [list $cost $index $way]
            }
        }
    }
    foreach n $goalnodes {
        dict set goal $n [list 0 "" ""]
    }
    # the guide's columns and tracks, one more each side
    set corridor {}
    if {[dict size $guide] > 0} {
        set cs {}
        set rs {}
        foreach n [dict keys $guide] {
            lassign [split $n ,] gl gc gr
            lappend cs $gc
            lappend rs $gr
        }
        set corridor [list [expr {[tcl::mathfunc::min {*}$cs] - 1}] [expr {[tcl::mathfunc::max {*}$cs] + 1}] \
            [expr {[tcl::mathfunc::min {*}$rs] - 1}] [expr {[tcl::mathfunc::max {*}$rs] + 1}]]
    }
    set found ""
    set bound 1e12
    set done [dict create]
    while {[dict size $queue] > 0} {
        set cost [tcl::mathfunc::min {*}[dict keys $queue]]
        if {$cost >= $bound} break
        set list [dict get $queue $cost]
        set n [lindex $list 0]
        if {[llength $list] > 1} {
            dict set queue $cost [lrange $list 1 end]
        } else {
            dict unset queue $cost
        }
        if {[dict exists $done $n]} continue
        dict set done $n 1
        if {[dict exists $goal $n]} {
            lassign [dict get $goal $n] extra index way
            if {$cost + $extra < $bound} {
                set bound [expr {$cost + $extra}]
                set found [list $n $index $way]
            }
        }
        lassign [split $n ,] layer c r
        set steps {}
        switch $layer {
            m2 {
                foreach d {-1 1} {
                    set c2 [expr {$c + $d}]
                    if {$c2 < 0 || $c2 >= $ncol} continue
                    set lo [expr {min([lindex $columns $c], [lindex $columns $c2]) - 145}]
                    set hi [expr {max([lindex $columns $c], [lindex $columns $c2]) + 145}]
                    if {[free m2,$r $lo $hi $net]} {
                        lappend steps [list [node m2 $c2 $r] [expr {10 + [coupling_cost $net m2 $r $lo $hi]}]]
                    }
                }
                if {"m3" in $layers} {
                    set y [lindex $tracks $r]
                    set x [lindex $columns $c]
                    if {[free m2,$r [expr {$x - 145}] [expr {$x + 145}] $net] && [free m3,$c [expr {$y - 145}] [expr {$y + 145}] $net]} {
                        lappend steps [list [node m3 $c $r] 20]
                    }
                }
            }
            m3 {
                foreach d {-1 1} {
                    set r2 [expr {$r + $d}]
                    if {$r2 < 0 || $r2 >= $nrow} continue
                    set lo [expr {min([lindex $tracks $r], [lindex $tracks $r2]) - 145}]
                    set hi [expr {max([lindex $tracks $r], [lindex $tracks $r2]) + 145}]
                    if {[free m3,$c $lo $hi $net]} {
                        # a net with a trunk climbs on Metal3 only for short hops
                        set climb [expr {$trunk eq "" ? 10 : 40}]
                        lappend steps [list [node m3 $c $r2] [expr {$climb + [coupling_cost $net m3 $c $lo $hi]}]]
                    }
                }
                lappend steps [list [node m2 $c $r] 20]
                if {"m4" in $layers && ($trunk eq "" || $c == $trunk)} {
                    set y [lindex $tracks $r]
                    if {[free m4,$c [expr {$y - 145}] [expr {$y + 145}] $net]} {
                        lappend steps [list [node m4 $c $r] 20]
                    }
                }
            }
            m4 {
                foreach d {-1 1} {
                    set r2 [expr {$r + $d}]
                    if {$r2 < 0 || $r2 >= $nrow} continue
                    set lo [expr {min([lindex $tracks $r], [lindex $tracks $r2]) - 145}]
                    set hi [expr {max([lindex $tracks $r], [lindex $tracks $r2]) + 145}]
                    if {[free m4,$c $lo $hi $net]} {
                        lappend steps [list [node m4 $c $r2] 8]
                    }
                }
                lappend steps [list [node m3 $c $r] 20]
            }
        }
        foreach step $steps {
            lassign $step next add
            set column [lindex [split $next ,] 1]
            if {$column < [lindex $region 0] || $column > [lindex $region 1]} continue
            if {[dict exists $guide $next]} {
                set add [expr {$add / 4}]
            } elseif {[llength $corridor] > 0} {
                # off the mirror image: dear, and dearer outside its corridor
                lassign [split $next ,] nl nc nr
                lassign $corridor c0 c1 r0 r1
                if {$nc < $c0 || $nc > $c1 || $nr < $r0 || $nr > $r1} {incr add 40}
            }
            set total [expr {$cost + $add}]
            if {[dict exists $done $next]} continue
            if {![dict exists $best $next] || [dict get $best $next] > $total} {
                dict set best $next $total
                dict set from $next [list step $n]
                dict lappend queue $total $next
            }
        }
    }
    if {$found eq ""} {return ""}
    lassign $found n index way
    set nodes {}
    set startway ""
    while {1} {
        lappend nodes $n
        if {![dict exists $from $n]} break
        set link [dict get $from $n]
        if {[lindex $link 0] eq "start"} {
            set startway [lindex $link 1]
            break
        }
        set n [lindex $link 1]
    }
    return [list [lreverse $nodes] $startway $index $way]
}

# draws nothing yet: records a way and a path of nodes as the net's
# elements and marks their tracks and columns used
proc taysize::layout::commit_way {net way} {
    variable columns
    variable tracks
    variable elements
    variable bylayer
    variable shapes
    lassign $way cost r x stub c kind
    set y [lindex $tracks $r]
    set cx [lindex $columns $c]
    if {$kind eq "edge"} {
        lassign $stub lo hi
        occupy m3,$c [expr {$y - 145}] [expr {$y + 145}] $net
        occupy m4,$c $lo $hi $net
        dict lappend elements $net [list via3 $cx $y]
        dict lappend elements $net [list m3 $c [expr {$y - 145}] [expr {$y + 145}]]
        dict lappend elements $net [list m4 $c $lo $hi]
        return
    }
    set lo [expr {min($x, $cx) - 145}]
    set hi [expr {max($x, $cx) + 145}]
    occupy m2,$r $lo $hi $net
    dict lappend elements $net [list m2 $r $lo $hi]
    dict lappend elements $net [list via1 $x $y]
    foreach m1 [concat $stub [list [via1_pad $x $y]]] {
        dict lappend bylayer m1 [concat $m1 [list $net]]
        lappend shapes [concat $m1 [list $net]]
        dict lappend elements $net [list m1 {*}[lrange $m1 1 4]]
    }
}

proc taysize::layout::commit_nodes {net nodes} {
    variable elements
    foreach item [path_steps $nodes] {
        if {[lindex $item 0] eq "piece"} {
            lassign $item kind key lo hi
            occupy $key $lo $hi $net
            dict lappend elements $net [list {*}[split $key ,] $lo $hi]
        } else {
            dict lappend elements $net [lrange $item 1 end]
        }
    }
}

# A piece shorter than the minimum area allows is lengthened where its
# track or column is free, first on both ends, then on one.
proc taysize::layout::finish_net {net} {
    variable elements
    set result [lmap e [dict get $elements $net] {
        if {[lindex $e 0] in {m2 m3 m4}} continue
        set e
    }]
    dict for {key spans} [net_spans $net] {
        lassign [split $key ,] layer index
        foreach span $spans {
            set grown [grown_span $key {*}$span $net]
            if {$grown eq ""} {
                error "router: no room for the minimum area of $net on $key at $span"
            }
            if {$grown ne $span} {occupy $key {*}$grown $net}
            lappend result [list $layer $index {*}$grown]
        }
    }
    dict set elements $net $result
}

# the pieces of a net merged along each track and column: key -> {{a b} ...}
proc taysize::layout::net_spans {net} {
    variable elements
    set merged [dict create]
    foreach e [dict get $elements $net] {
        if {[lindex $e 0] in {m2 m3 m4}} {
            dict lappend merged [lindex $e 0],[lindex $e 1] [lrange $e 2 3]
        }
    }
    set result [dict create]
    dict for {key pieces} $merged {
        set spans {}
        foreach piece [lsort -integer -index 0 $pieces] {
            lassign $piece a b
            # a gap under the spacing is filled, nothing else can be in it
            if {[llength $spans] > 0 && $a < [lindex $spans end 1] + 210} {
                lset spans end 1 [expr {max([lindex $spans end 1], $b)}]
            } else {
                lappend spans [list $a $b]
            }
        }
        dict set result $key $spans
    }
    return $result
}

# the columns that a search may use: {first last}
proc taysize::layout::in_region {way} {
    variable region
    set c [lindex $way 4]
    return [expr {$c >= [lindex $region 0] && $c <= [lindex $region 1]}]
}

# joins two trees of one net by the cheapest path; returns its nodes
proc taysize::layout::route_join {net from to options} {
    set layers [dict get $options layers]
    set result [search $net $from {} {} $layers $to]
    if {$result eq ""} {
        error "router: no way to join the two halves of $net"
    }
    set nodes [lindex $result 0]
    commit_nodes $net $nodes
    if {[set problem [area_problem $net]] ne ""} {
        error "router: no room for the minimum area of $net on [lindex $problem 0]"
    }
    return $nodes
}

# the first piece of net that cannot be lengthened to the minimum area:
# {key a b}, or "" when all can
proc taysize::layout::area_problem {net} {
    dict for {key spans} [net_spans $net] {
        foreach span $spans {
            if {[grown_span $key {*}$span $net] eq ""} {return [list $key {*}$span]}
        }
    }
    return ""
}

# The other half of a mirrored pair: every element of net mirrored about
# the centre column, if all are free.
proc taysize::layout::mirror_route {net image {list ""}} {
    variable elements
    variable columns
    variable bylayer
    variable shapes
    set ncol [llength $columns]
    set xs2 [expr {[lindex $columns 0] + [lindex $columns end]}]
    set mirrored {}
    if {$list eq ""} {set list [dict get $elements $net]}
    foreach e $list {
        switch [lindex $e 0] {
            m2 {
                lassign $e layer r a b
                lappend mirrored [list m2 $r [expr {$xs2 - $b}] [expr {$xs2 - $a}]]
            }
            m3 - m4 {
                lassign $e layer c a b
                lappend mirrored [list $layer [expr {$ncol - 1 - $c}] $a $b]
            }
            via1 - via2 - via3 {
                lassign $e layer x y
                lappend mirrored [list $layer [expr {$xs2 - $x}] $y]
            }
            m1 {
                lassign $e layer x0 y0 x1 y1
                lappend mirrored [list m1 [expr {$xs2 - $x1}] $y0 [expr {$xs2 - $x0}] $y1]
            }
        }
    }
    foreach e $mirrored {
        switch [lindex $e 0] {
            m2 {if {![free m2,[lindex $e 1] [lindex $e 2] [lindex $e 3] $image]} {return 0}}
            m3 - m4 {if {![free [lindex $e 0],[lindex $e 1] [lindex $e 2] [lindex $e 3] $image]} {return 0}}
            m1 {if {![clear_raw [list $e] $image]} {return 0}}
        }
    }
    foreach e $mirrored {
        switch [lindex $e 0] {
            m2 - m3 - m4 {occupy [lindex $e 0],[lindex $e 1] [lindex $e 2] [lindex $e 3] $image}
            m1 {
                dict lappend bylayer m1 [concat $e [list $image]]
                lappend shapes [concat $e [list $image]]
            }
        }
    }
    dict set elements $image [concat [expr {[dict exists $elements $image] ? [dict get $elements $image] : {}}] $mirrored]
    return 1
}

# A mirrored pair.  Each half of the net's pins, left and right of the
# centre column, is routed on its own side and mirrored for the image; the
# two halves are then joined across the centre, the image's join drawn to
# the mirror image of the net's.  Only the joins differ between the two.
proc taysize::layout::route_pair {net image indexed options} {
    variable columns
    variable region
    variable guide
    variable elements
    set ncol [llength $columns]
    set centre [expr {$ncol / 2}]
    set xc [lindex $columns $centre]
    set halves [dict create left {} right {}]
    foreach {index pin} $indexed {
        if {[dict get $pin kind] eq "edge"} {
            set side edge
        } else {
            set xs [spot_xs $pin]
            set side [expr {[tcl::mathfunc::max {*}$xs] < $xc ? "left" : ([tcl::mathfunc::min {*}$xs] > $xc ? "right" : "both")}]
        }
        dict lappend halves $side $index $pin
    }
    if {[dict exists $halves both]} {
        error "router: a pin of the pair $net straddles the centre"
    }
    if {[dict exists $halves edge]} {
        set side [expr {[llength [dict get $halves left]] ? "left" : "right"}]
        dict set halves $side [concat [dict get $halves $side] [dict get $halves edge]]
    }
    variable crossings
    set trees [dict create]
    set singles [dict create left {} right {}]
    foreach side {left right} {
        if {[llength [dict get $halves $side]] == 0} continue
        # a half of one pin is reached by the crossing itself, at its way
        # nearest the centre
        if {[dict exists $crossings $net] && [llength [dict get $halves $side]] == 2} {
            lassign [dict get $halves $side] index pin
            variable crossing_now
            set crossing_now 1
            dict set singles $side [lmap way [pin_access $pin $net] {
                if {![way_free $way $net]} continue
                set way
            }]
            set crossing_now 0
            dict set trees $side {}
            continue
        }
        # A pair that crosses in a channel keeps its left half two columns
        # off the centre and its right half one: the two crossings then jog
        # on four different columns.
        lassign [half_gaps $net] gap_left gap_right
        set region [expr {$side eq "left" ? [list 0 [expr {$centre - $gap_left}]] : [list [expr {$centre + $gap_right}] [expr {$ncol - 1}]]}]
        set before [expr {[dict exists $elements $net] ? [llength [dict get $elements $net]] : 0}]
        dict set trees $side [route_net $net [dict get $halves $side] $options]
        set added [lrange [dict get $elements $net] $before end]
        if {![mirror_route $net $image $added]} {
            error "router: the mirror image of the $side half of $net does not fit for $image"
        }
    }
    set region {0 1000}
    # A crossing in a channel is drawn after every other net, so that its
    # tracks can be chosen for equal neighbours among all of them.
    if {[dict size $trees] == 2 && [dict exists $crossings $net]} {
        variable pending
        dict set pending $net [list $image $trees $singles]
        return
    }
    join_pair $net $image $trees $singles $options
}

# the two halves of a pair joined across the centre, and its pieces finished
proc taysize::layout::join_pair {net image trees singles options} {
    variable guide
    variable crossings
    if {[dict size $trees] == 2 && [cross_join $net $image [dict get $trees left] [dict get $trees right] \
            [dict get $singles left] [dict get $singles right]]} {
    } elseif {[dict size $trees] == 2} {
        if {[llength [dict get $singles left]] || [llength [dict get $singles right]]} {
            error "router: $net finds no balanced crossing to its pin of one half"
        }
        puts "router: $net and $image cross by a searched join, not a balanced one"
        set join [route_join $net [dict get $trees left] [dict get $trees right] $options]
        set guide [dict create]
        foreach n [mirror_nodes $join] {
            dict set guide $n 1
        }
        route_join $image [mirror_nodes [dict get $trees right]] [mirror_nodes [dict get $trees left]] $options
        set guide [dict create]
    }
    # the pair's own pieces may grow where the channel is kept for it
    variable crossing_now
    set crossing_now [dict exists $crossings $net]
    finish_net $net
    finish_net $image
    set crossing_now 0
}

# A net that is its own mirror image: the pins left of the centre, and those
# that reach across it, are routed on the left side and the centre column,
# and the route is mirrored onto itself for the pins on the right.
proc taysize::layout::route_symmetric {net indexed options} {
    variable columns
    variable region
    variable elements
    set centre [expr {[llength $columns] / 2}]
    set xc [lindex $columns $centre]
    set left {}
    foreach {index pin} $indexed {
        if {[dict get $pin kind] eq "edge" || [tcl::mathfunc::min {*}[spot_xs $pin]] <= $xc} {
            lappend left $index $pin
        }
    }
    set region [list 0 $centre]
    route_net $net $left $options
    set region {0 1000}
    if {![mirror_route $net $net [dict get $elements $net]]} {
        error "router: the mirror image of the route of $net does not fit"
    }
    finish_net $net
}

# The two crossings of a pair whose halves lie on both sides.  The net
# joins node a of its left tree to node b of its right tree by Metal3 on
# a's column to track r1, Metal2 along r1 to b's column and Metal3 to b; the
# image does the same, mirrored, on track r2.  With both tracks between the
# rows of a and b the two crossings are equally long.  The pair whose
# neighbours differ least is taken, then the pair nearest in length, then
# the shortest: a difference of tenths of a femtofarad between the latch
# nets moves the offset by millivolts.  Returns 0 when no pair is free.
proc taysize::layout::cross_join {net image left right {leftways {}} {rightways {}}} {
    variable crossing_now
    set crossing_now 1
    set result [cross_join_choose $net $image $left $right $leftways $rightways]
    set crossing_now 0
    return $result
}

proc taysize::layout::cross_join_choose {net image left right leftways rightways} {
    variable columns
    variable tracks
    variable crossings
    set ncol [llength $columns]
    set centre [expr {$ncol / 2}]
    set nrow [llength $tracks]
    set candidates {}
    # a crossing in a channel stays within two columns of the centre, where
    # the channel is kept for it
    set reach [expr {[dict exists $crossings $net] ? 2 : 4}]
    # ends: tree nodes, or the ways of a half's one pin
    set starts [concat [lmap n $left {list $n ""}] [lmap w $leftways {list [way_node $w] $w}]]
    set ends [concat [lmap n $right {list $n ""}] [lmap w $rightways {list [way_node $w] $w}]]
    foreach start $starts {
        lassign $start a waya
        lassign [split $a ,] la ca ra
        if {$ca < $centre - $reach} continue
        if {$waya ne "" && ![way_clear $waya $net $image]} continue
        foreach end $ends {
            lassign $end b wayb
            lassign [split $b ,] lb cb rb
            if {$cb > $centre + $reach} continue
            # the image jogs on the mirrored columns, which must not be ours
            if {$ca == $ncol - 1 - $cb} continue
            if {$wayb ne "" && ![way_clear $wayb $net $image]} continue
            set lo [expr {min($ra, $rb)}]
            set hi [expr {max($ra, $rb)}]
            set choices {}
            for {set r [expr {max(0, $lo - 3)}]} {$r <= min($nrow - 1, $hi + 3)} {incr r} {lappend choices $r}
            if {[dict exists $crossings $net]} {set choices [crossing_tracks {*}[lrange [dict get $crossings $net] 0 1]]}
            foreach r1 $choices {
                set path1 [cross_path $a $b $r1]
                if {![path_free $path1 $net]} continue
                foreach r2 $choices {
                    if {$r2 == $r1} continue
                    set path2 [mirror_nodes [cross_path $a $b $r2]]
                    if {![path_free $path2 $image $path1 $net]} continue
                    set length1 [expr {abs($ra - $r1) + abs($r1 - $rb)}]
                    set length2 [expr {abs($ra - $r2) + abs($r2 - $rb)}]
                    set around [neighbour_difference $path1 $net $path2 $image]
                    # equal in neighbours first, then in length, then short
                    set cost [list $around [expr {abs($length1 - $length2)}] [expr {$length1 + $length2}]]
                    lappend candidates [list $cost $path1 $path2 $waya $wayb]
                }
            }
        }
    }
    # the best that leaves room for the minimum area of every piece
    variable used
    variable elements
    variable shapes
    variable bylayer
    set order [lsort -command {apply {{a b} {
        if {[taysize::layout::cost_less [lindex $a 0] [lindex $b 0]]} {return -1}
        if {[taysize::layout::cost_less [lindex $b 0] [lindex $a 0]]} {return 1}
        return 0
    }}} $candidates]
    foreach candidate [lrange $order 0 200] {
        lassign $candidate cost path1 path2 waya wayb
        set saved [list $used $elements $shapes $bylayer]
        foreach way [list $waya $wayb] {
            if {$way eq ""} continue
            commit_way $net $way
            commit_way $image [mirror_way $way]
        }
        commit_nodes $net $path1
        commit_nodes $image $path2
        if {[area_problem $net] eq "" && [area_problem $image] eq ""} {
            return 1
        }
        lassign $saved used elements shapes bylayer
    }
    return 0
}

# How much the neighbours of two crossings differ: for each other net, the
# length that runs beside the first crossing on the tracks or columns next
# to it, against the length beside the second for the mirror of that net.
# Pieces on the other layer that lie over a crossing's track count too.
proc taysize::layout::neighbour_difference {path1 net path2 image} {
    variable mirrors
    set one [beside $path1 $net $image]
    set two [beside $path2 $image $net]
    set total 0
    foreach other [lsort -unique [concat [dict keys $one] [lmap n [dict keys $two] {expr {[dict exists $mirrors $n] ? [dict get $mirrors $n] : $n}}]]] {
        set a [expr {[dict exists $one $other] ? [dict get $one $other] : 0}]
        set m [expr {[dict exists $mirrors $other] ? [dict get $mirrors $other] : $other}]
        set b [expr {[dict exists $two $m] ? [dict get $two $m] : 0}]
        set total [expr {$total + abs($a - $b)}]
    }
    return $total
}

# other nets beside a path: net -> length, leaving out the pair itself
proc taysize::layout::beside {nodes net pair} {
    variable used
    variable columns
    variable tracks
    set found [dict create]
    foreach piece [path_pieces $nodes] {
        lassign $piece key lo hi
        lassign [split $key ,] layer index
        set near {}
        foreach d {-1 1} {lappend near $layer,[expr {$index + $d}]}
        foreach k $near {
            if {![dict exists $used $k]} continue
            foreach o [dict get $used $k] {
                lassign $o a b owner
                if {$owner in [list $net $pair]} continue
                set overlap [expr {min($b, $hi) - max($a, $lo)}]
                if {$overlap > 0} {dict incr found $owner $overlap}
            }
        }
        # the other layer over or under the piece, within a pitch of it
        set other [expr {$layer eq "m2" ? "m3" : "m2"}]
        if {$layer eq "m2"} {
            set y [lindex $tracks $index]
            set c 0
            foreach x $columns {
                if {$x >= $lo && $x <= $hi && [dict exists $used m3,$c]} {
                    foreach o [dict get $used m3,$c] {
                        lassign $o a b owner
                        if {$owner in [list $net $pair]} continue
                        if {$a < $y + 420 && $b > $y - 420} {dict incr found $owner 200}
                    }
                }
                incr c
            }
        }
    }
    return $found
}

# a pin's way and its mirror image are free for the pair, and apart
proc taysize::layout::way_clear {way net image} {
    variable tracks
    variable columns
    set image_way [mirror_way $way]
    foreach {w owner} [list $way $net $image_way $image] {
        if {![way_free $w $owner]} {return 0}
        lassign $w cost r x stubs
        set y [lindex $tracks $r]
        if {![clear_raw [concat $stubs [list [via1_pad $x $y]]] $owner]} {return 0}
    }
    lassign $way cost r x stubs c
    lassign $image_way icost ir ix istubs ic
    set lo [expr {min($x, [lindex $columns $c]) - 145}]
    set hi [expr {max($x, [lindex $columns $c]) + 145}]
    set ilo [expr {min($ix, [lindex $columns $ic]) - 145}]
    set ihi [expr {max($ix, [lindex $columns $ic]) + 145}]
    return [expr {$r != $ir || $lo >= $ihi + 210 || $ilo >= $hi + 210}]
}

# nodes from a up or down its column to track r, along r and down or up to b
proc taysize::layout::cross_path {a b r} {
    lassign [split $a ,] la ca ra
    lassign [split $b ,] lb cb rb
    set nodes [list $a]
    if {$la ne "m3"} {lappend nodes m3,$ca,$ra}
    set step [expr {$r >= $ra ? 1 : -1}]
    for {set y $ra} {$y != $r} {} {
        incr y $step
        lappend nodes m3,$ca,$y
    }
    lappend nodes m2,$ca,$r
    set step [expr {$cb >= $ca ? 1 : -1}]
    for {set x $ca} {$x != $cb} {} {
        incr x $step
        lappend nodes m2,$x,$r
    }
    lappend nodes m3,$cb,$r
    set step [expr {$rb >= $r ? 1 : -1}]
    for {set y $r} {$y != $rb} {} {
        incr y $step
        lappend nodes m3,$cb,$y
    }
    if {$lb ne "m3"} {lappend nodes $b}
    return $nodes
}

proc taysize::layout::mirror_nodes {nodes} {
    variable columns
    set ncol [llength $columns]
    return [lmap n $nodes {lassign [split $n ,] l c r; list $l,[expr {$ncol - 1 - $c}],$r}]
}

# every piece of a path free for net, and apart from another path of
# another net when given
proc taysize::layout::path_free {nodes net {other {}} {owner ""}} {
    variable columns
    variable tracks
    set pieces [path_pieces $nodes]
    set others [expr {$owner eq "" ? {} : [path_pieces $other]}]
    foreach piece $pieces {
        lassign $piece key lo hi
        if {[lindex [split $key ,] 0] eq "m4"} {return 0}
        if {![free $key $lo $hi $net]} {return 0}
        foreach o $others {
            lassign $o okey olo ohi
            if {$okey eq $key && $lo < $ohi + 210 && $olo < $hi + 210} {return 0}
        }
    }
    return 1
}

# what a path draws: {piece KEY LO HI} along tracks and columns, and
# {via NAME X Y} where it changes layer
proc taysize::layout::path_steps {nodes} {
    variable columns
    variable tracks
    set steps {}
    set previous ""
    foreach n $nodes {
        lassign [split $n ,] layer c r
        set x [lindex $columns $c]
        set y [lindex $tracks $r]
        if {$previous ne ""} {
            lassign [split $previous ,] pl pc pr
            if {$pl ne $layer} {
                set lower [expr {$pl eq "m4" || $layer eq "m4" ? "m3" : "m2"}]
                set upper [expr {$lower eq "m3" ? "m4" : "m3"}]
                set landing [expr {$lower eq "m2" ? [list m2,$r [expr {$x - 145}] [expr {$x + 145}]] : [list m3,$c [expr {$y - 145}] [expr {$y + 145}]]}]
                lappend steps [list via [expr {$lower eq "m2" ? "via2" : "via3"}] $x $y] \
                    [list piece {*}$landing] [list piece $upper,$c [expr {$y - 145}] [expr {$y + 145}]]
            } elseif {$layer eq "m2"} {
                lappend steps [list piece m2,$r [expr {min($x, [lindex $columns $pc]) - 145}] [expr {max($x, [lindex $columns $pc]) + 145}]]
            } else {
                lappend steps [list piece $layer,$c [expr {min($y, [lindex $tracks $pr]) - 145}] [expr {max($y, [lindex $tracks $pr]) + 145}]]
            }
        }
        set previous $n
    }
    return $steps
}

# the pieces that commit_nodes would occupy: {key lo hi}
proc taysize::layout::path_pieces {nodes} {
    return [lmap step [path_steps $nodes] {
        if {[lindex $step 0] ne "piece"} continue
        lrange $step 1 end
    }]
}

# How far the left and right halves of a pair's net keep from the centre
# column: one column each, but a pair that crosses in a channel keeps the
# first net's left half and its image's right half two columns off.
proc taysize::layout::half_gaps {net} {
    variable crossings
    variable mirrors
    if {[dict exists $crossings $net]} {return {2 1}}
    if {[dict exists $mirrors $net] && [dict exists $crossings [dict get $mirrors $net]]} {return {1 2}}
    return {1 1}
}

# pins of image are the mirror images of the pins of net
proc taysize::layout::pins_mirror {pins images} {
    set a [lsort [lmap p $pins {spot_key $p 1}]]
    set b [lsort [lmap p $images {spot_key $p}]]
    return [expr {$a eq $b}]
}

# the spots of a pin in a form to compare, mirrored about the centre column
# where asked
proc taysize::layout::spot_key {pin {mirrored 0}} {
    variable columns
    set xs2 [expr {$mirrored ? [lindex $columns 0] + [lindex $columns end] : 0}]
    return [lsort [lmap s [spots $pin] {
        list [expr {$mirrored ? $xs2 - [lindex $s 0] : [lindex $s 0]}] [lsort -integer [lindex $s 1]]
    }]]
}

# Routes one net: pins are connected one by one to the growing tree; a
# port is a pin whose ways end on a column at the cell's edge.
proc taysize::layout::route_net {net indexed options {seed {}}} {
    variable elements
    variable tracks
    variable columns
    variable assigned
    variable region
    set layers [dict get $options layers]
    set targets {}
    foreach {index pin} $indexed {
        set candidates [pin_access $pin $net]
        if {[dict exists $assigned $net,$index]} {
            set candidates [list [dict get $assigned $net,$index]]
        }
        set ways [lmap way $candidates {
            if {![way_free $way $net] || ![in_region $way]} continue
            set way
        }]
        if {[llength $ways] == 0} {
            error "router: the pin of $net at [lindex [spots $pin] 0 0] has no way onto the grid (spots [spots $pin], out [expr {[dict exists $pin out] ? [dict get $pin out] : 0}], columns $region, tracks $tracks)"
        }
        lappend targets $index [dict create ways $ways]
    }
    if {![dict exists $elements $net]} {dict set elements $net {}}
    set tree $seed
    set first {}
    if {[llength $tree] == 0} {
        set first [dict get [lindex $targets 1] ways]
        set targets [lrange $targets 2 end]
        if {[llength $targets] == 0} {
            # one pin alone: its cheapest way
            set way [lindex [lsort -integer -index 0 $first] 0]
            commit_way $net $way
            lappend tree [way_node $way]
        }
    }
    set banned {}
    set attempts 0
    while {[llength $targets] > 0} {
        set first [lmap w $first {if {$w in $banned} continue; set w}]
        set open {}
        dict for {i pin} $targets {
            lappend open $i [dict create ways [lmap w [dict get $pin ways] {if {$w in $banned} continue; set w}]]
        }
        set result [search $net $tree $first $open $layers]
        if {$result eq ""} {
            error "router: no way for $net to its pins [dict keys $targets] (columns $region)"
        }
        lassign $result nodes startway index way
        # a connection whose pieces leave no room for the minimum area is
        # taken back, and the ways on that piece are not offered again
        variable used
        variable shapes
        variable bylayer
        set saved [list $used $elements $shapes $bylayer]
        if {$startway ne ""} {commit_way $net $startway}
        commit_nodes $net $nodes
        commit_way $net $way
        set problem [area_problem $net]
        if {$problem ne ""} {
            lassign $saved used elements shapes bylayer
            lassign $problem key a b
            set before [llength $banned]
            foreach w [list $startway $way] {
                if {$w eq ""} continue
                lassign $w cost r x
                if {"m2,$r" eq $key && $x >= $a - 145 && $x <= $b + 145} {lappend banned $w}
            }
            if {[llength $banned] == $before || [incr attempts] > 40} {
                error "router: no room for the minimum area of $net on $key at $a $b"
            }
            continue
        }
        set tree [lsort -unique [concat $tree $nodes]]
        set first {}
        set targets [dict remove $targets $index]
        # ways of the pins left may have been taken by this net's own pieces
        set kept {}
        dict for {i pin} $targets {
            lappend kept $i [dict create ways [lmap w [dict get $pin ways] {
                if {![way_free $w $net]} continue
                set w
            }]]
        }
        set targets $kept
    }
    return $tree
}

# nets: {net options ...} in order, options: layers, mirror (the net whose
# route this one mirrors), edge (top or bottom, for a port).  Returns the
# port places: net -> {layer x0 y0 x1 y1}.
proc taysize::layout::route_grid {nets pins height {tries 12}} {
    variable used
    variable elements
    variable shapes
    variable bylayer
    variable columns
    variable tracks
    set saved $shapes
    set order [dict keys $nets]
    variable crossings
    set kept $crossings
    # the last tries give up the crossings in channels: a pair then crosses
    # where the search finds room
    variable mirrors
    variable symmetric
    set kept_mirrors $mirrors
    set kept_symmetric $symmetric
    for {set try 1} {$try <= $tries} {incr try} {
        if {$try == $tries - 5 && [dict size $crossings] > 0} {
            puts "router: the crossings in channels find no room, the next tries route without them"
            set crossings [dict create]
        }
        if {$try == $tries - 2 && [dict size $mirrors] + [llength $symmetric] > 0} {
            puts "router: the pairs find no mirrored routes, the last tries route every net on its own"
            set mirrors [dict create]
            set symmetric {}
        }
        set shapes $saved
        set bylayer [dict create]
        foreach s $shapes {dict lappend bylayer [lindex $s 0] $s}
        set used [dict create]
        set elements [dict create]
        set places [dict create]
        set_keepouts
        variable pending [dict create]
        assign_pins $pins
        set failed ""
        variable region
        foreach net $order {
            set options [dict get $nets $net]
            if {[dict exists $elements $net]} continue
            if {[catch {
                set image [expr {[dict exists $mirrors $net] ? [dict get $mirrors $net] : ""}]
                set edge [expr {[dict exists $options edge] ? [dict get $options edge] : ""}]
                set indexed {}
                set index 0
                foreach pin [dict get $pins $net] {
                    lappend indexed $index $pin
                    incr index
                }
                if {$edge ne ""} {
                    lappend indexed $index [edge_pin $net $edge $height]
                }
                set region {0 1000}
                if {$image ne "" && [dict exists $nets $image]} {
                    if {![pins_mirror [dict get $pins $net] [dict get $pins $image]]} {
                        error "router: the pins of $image are no mirror image of those of $net"
                    }
                    route_pair $net $image $indexed $options
                } elseif {$net in $symmetric && [pins_mirror [dict get $pins $net] [dict get $pins $net]]} {
                    route_symmetric $net $indexed $options
                } else {
                    route_net $net $indexed $options
                    finish_net $net
                }
            } message]} {
                set failed $net
                set region {0 1000}
                break
            }
        }
        if {$failed eq ""} {
            dict for {net item} $pending {
                lassign $item image trees singles
                if {[catch {
                    join_pair $net $image $trees $singles [dict get $nets $net]
                } message]} {
                    set failed $net
                    break
                }
            }
        }
        if {$failed eq ""} break
        puts "router: try $try, $message"
        set index [lsearch -exact $order $failed]
        set order [concat [list $failed] [lreplace $order $index $index]]
    }
    set crossings $kept
    set mirrors $kept_mirrors
    set symmetric $kept_symmetric
    if {$failed ne ""} {
        draw_routes
        error "router: no order of the nets routes them all ($message)"
    }
    puts "router: all nets routed at try $try"
    draw_routes
    return [port_places $nets $height]
}

# Pieces of one net on one track or column that stand closer than the
# metal space are joined. The two mirrored halves of a symmetric net can
# leave such a gap at the centre, which Magic's DRC counts as a spacing.
proc taysize::layout::close_gaps {list} {
    variable rule
    set spans [dict create]
    set others {}
    foreach e $list {
        if {[lindex $e 0] in {m2 m3 m4}} {
            lassign $e layer index a b
            dict lappend spans [list $layer $index] [list $a $b]
        } else {
            lappend others $e
        }
    }
    set result {}
    dict for {key pieces} $spans {
        lassign $key layer index
        set space [dict get $rule ${layer}_space]
        set merged {}
        foreach piece [lsort -integer -index 0 $pieces] {
            lassign $piece a b
            if {[llength $merged] > 0 && $a - [lindex $merged end 1] < $space} {
                lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
            } else {
                lappend merged [list $a $b]
            }
        }
        foreach piece $merged {
            lappend result [list $layer $index {*}$piece]
        }
    }
    return [concat $result $others]
}

proc taysize::layout::draw_routes {} {
    foreach shape [route_shapes] {
        rect {*}[lrange $shape 0 4]
    }
}

# the routes' shapes with their nets: {{layer x0 y0 x1 y1 net} ...}
proc taysize::layout::route_shapes {} {
    variable elements
    variable tracks
    variable columns
    set shapes {}
    dict for {net list} $elements {
        foreach e [close_gaps $list] {
            switch [lindex $e 0] {
                m2 {
                    lassign $e layer r a b
                    set y [lindex $tracks $r]
                    lappend shapes [list m2 $a [expr {$y - 100}] $b [expr {$y + 100}] $net]
                }
                m3 - m4 {
                    lassign $e layer c a b
                    set x [lindex $columns $c]
                    lappend shapes [list $layer [expr {$x - 100}] $a [expr {$x + 100}] $b $net]
                }
                via1 - via2 - via3 {
                    lassign $e layer x y
                    lappend shapes [list $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}] $net]
                }
                m1 {
                    lassign $e layer x0 y0 x1 y1
                    lappend shapes [list m1 $x0 $y0 $x1 $y1 $net]
                }
            }
        }
    }
    return $shapes
}

# GRID

# Columns stand one pitch apart about the cell's centre, so that a pair's
# routes mirror.  The pitch is 420 nm, not the 410 nm that width and space
# allow: Magic reads a via from GDS by growing each cut by 110 nm and
# closing, so cuts of two nets 410 nm apart would come back as one via.  Tracks are chosen so that as many narrow via windows as
# possible (gate landings) are crossed by one, then the gaps are filled.
proc taysize::layout::set_grid {width height pins {pitch 420}} {
    variable columns
    variable tracks
    variable bounds [list $width $height]
    set xc [expr {$width / 2}]
    set columns {}
    for {set k [expr {-(($xc - 100) / $pitch)}]} {$xc + $k * $pitch + 100 <= $width} {incr k} {
        lappend columns [expr {$xc + $k * $pitch}]
    }
    # Each pin is served by a track through any one of its windows.  The
    # windows are taken from the lowest top, narrow ones first, and a new
    # track goes as high in its window as the others allow, which serves
    # the most windows that overlap.
    set items {}
    set index 0
    dict for {net list} $pins {
        foreach pin $list {
            foreach spot [spots $pin] {
                set ys [lindex $spot 1]
                set lo [tcl::mathfunc::min {*}$ys]
                set hi [tcl::mathfunc::max {*}$ys]
                lappend items [list [expr {$hi - $lo >= $pitch}] $hi $lo $index]
            }
            incr index
        }
    }
    set low 145
    set high [expr {$height - 145}]
    set tracks {}
    set served {}
    foreach item [lsort -integer -index 0 [lsort -integer -index 1 $items]] {
        lassign $item wide hi lo index
        if {$index in $served} continue
        set found 0
        foreach y $tracks {
            if {$y >= $lo && $y <= $hi} {set found 1; break}
        }
        if {!$found} {
            for {set y [expr {$hi / 5 * 5}]} {$y >= $lo} {incr y -5} {
                if {$y < $low || $y > $high} continue
                set clear 1
                foreach t $tracks {
                    if {abs($t - $y) < $pitch} {set clear 0; break}
                }
                if {$clear} {
                    lappend tracks $y
                    set found 1
                    break
                }
            }
        }
        if {$found} {lappend served $index}
    }
    set tracks [lsort -integer $tracks]
    # fill the gaps, the ends included
    set filled {}
    set edges [concat [list [expr {$low - $pitch}]] $tracks [list [expr {$high + $pitch}]]]
    for {set i 0} {$i < [llength $edges] - 1} {incr i} {
        set a [lindex $edges $i]
        set b [lindex $edges [expr {$i + 1}]]
        if {$i > 0} {lappend filled $a}
        set count [expr {int(($b - $a) / $pitch) - 1}]
        if {$count > 0} {
            set step [expr {($b - $a) / double($count + 1)}]
            for {set j 1} {$j <= $count} {incr j} {
                lappend filled [expr {int(round(($a + $j * $step) / 5.0)) * 5}]
            }
        }
    }
    set tracks $filled
}

# A track whose Via1 pads would come within Metal1 space of a rail, and
# not onto it, takes no via of any net there.  Such a track moves away from
# the rail until its pads clear it, where its neighbours leave the room.
proc taysize::layout::clear_rails {rails {pitch 420}} {
    variable tracks
    variable spacing
    set space [dict get $spacing m1]
    set last [expr {[llength $tracks] - 1}]
    for {set r 0} {$r <= $last} {incr r} {
        set y [lindex $tracks $r]
        foreach rail $rails {
            lassign $rail x0 y0 x1 y1
            set pad0 [expr {$y - 145}]
            set pad1 [expr {$y + 145}]
            if {$pad1 >= $y0 && $pad0 <= $y1} continue
            if {$pad0 >= $y1 + $space || $pad1 <= $y0 - $space} continue
            set moved [expr {$pad0 > $y1 ? $y1 + $space + 145 : $y0 - $space - 145}]
            set below [expr {$r > 0 ? [lindex $tracks [expr {$r - 1}]] : -1e9}]
            set above [expr {$r < $last ? [lindex $tracks [expr {$r + 1}]] : 1e9}]
            if {$moved - $below >= $pitch && $above - $moved >= $pitch} {
                lset tracks $r $moved
            }
        }
    }
}

# where each port is labelled: on its Metal4 at the edge, or for a net
# without an edge at the top of its highest Metal4
proc taysize::layout::port_places {nets height} {
    variable elements
    variable columns
    set places [dict create]
    dict for {net options} $nets {
        if {![dict exists $elements $net]} continue
        set best ""
        foreach e [dict get $elements $net] {
            if {[lindex $e 0] ne "m4"} continue
            lassign $e layer c a b
            if {[dict exists $options edge] && [dict get $options edge] eq "bottom"} {
                if {$a == 0} {set best [list $c 0 200]}
            } elseif {[dict exists $options edge]} {
                if {$b == $height} {set best [list $c [expr {$height - 200}] $height]}
            } elseif {$best eq "" || $b > [lindex $best 2]} {
                set best [list $c [expr {$b - 200}] $b]
            }
        }
        if {$best eq ""} continue
        lassign $best c y0 y1
        set x [lindex $columns $c]
        dict set places $net [list m4 [expr {$x - 100}] $y0 [expr {$x + 100}] $y1]
    }
    return $places
}

# SUPPLY ACCESS
#
# A supply's Metal1 rail is reached from above by via stacks to Metal4,
# dropped after routing where the routes leave room.  A stack is a Via1,
# Via2 and Via3 on one spot over the rail, on a column, so that its Metal3
# and Metal4 keep the columns' pitch, with pads of the minimum area on
# Metal2 to Metal4.  Its cut may sit off the tracks, so every pad is
# checked against the drawn shapes rather than a track's occupancy.  The
# stacks come as a pair mirrored about the centre, or one on the centre
# column. One alone off the centre, which would unbalance a pair's nets,
# is the last choice, for an unmatched circuit with no mirrored place free.

# every drawn shape with its net, by layer: layer -> {{x0 y0 x1 y1 net} ...}
proc taysize::layout::drawn_shapes {} {
    variable bylayer
    variable stacks
    set drawn [dict create]
    # the routes' own Metal1 is also among the router's shapes below
    foreach shape [route_shapes] {
        if {[lindex $shape 0] ne "m1"} {
            dict lappend drawn [lindex $shape 0] [lrange $shape 1 5]
        }
    }
    # the Metal1 of rows, rails and vias, which the router's own shapes hold
    if {[dict exists $bylayer m1]} {
        foreach s [dict get $bylayer m1] {
            dict lappend drawn m1 [lrange $s 1 5]
        }
    }
    foreach s $stacks {
        dict lappend drawn [lindex $s 0] [lrange $s 1 5]
    }
    return $drawn
}

# the box between two rectangles that do not touch: the gap beside them
# where they overlap along one axis, or the corner between them
proc taysize::layout::gap_box {a b} {
    lassign $a x0 y0 x1 y1
    lassign $b u0 v0 u1 v1
    set xs [lsort -integer [list [expr {max($x0, $u0)}] [expr {min($x1, $u1)}]]]
    set ys [lsort -integer [list [expr {max($y0, $v0)}] [expr {min($y1, $v1)}]]]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]]
}

# A shape of net lies in the cell and keeps its layer's space from every
# drawn shape there.  A metal may come closer to a shape of its own net
# that it touches, or where a third shape of the net fills the gap between
# them, as the rail fills it between a pad and a strip on its far side.
proc taysize::layout::place_clear {drawn layer rect net} {
    variable spacing
    variable bounds
    lassign $bounds width height
    lassign $rect x0 y0 x1 y1
    if {$x0 < 0 || $y0 < 0 || $x1 > $width || $y1 > $height} {return 0}
    if {![dict exists $drawn $layer]} {return 1}
    set space [dict get $spacing $layer]
    set cut [string match via* $layer]
    set own [lmap s [dict get $drawn $layer] {
        if {[lindex $s 4] ne $net} continue
        lrange $s 0 3
    }]
    foreach s [dict get $drawn $layer] {
        set other [lrange $s 0 3]
        if {![too_close $rect $other $space]} continue
        if {$cut || [lindex $s 4] ne $net} {return 0}
        # touching, closer than 1 nm
        if {[too_close $rect $other 1]} continue
        lassign [gap_box $rect $other] g0 h0 g1 h1
        set filled 0
        foreach o $own {
            lassign $o o0 p0 o1 p1
            if {$o0 <= $g0 && $o1 >= $g1 && $p0 <= $h0 && $p1 >= $h1} {set filled 1; break}
        }
        if {!$filled} {return 0}
    }
    return 1
}

# the length that a pad runs beside other nets' shapes of its layer on the
# next track or column
proc taysize::layout::beside_length {drawn layer rect net} {
    if {![dict exists $drawn $layer]} {return 0}
    lassign $rect x0 y0 x1 y1
    set along [expr {$x1 - $x0 >= $y1 - $y0}]
    set total 0
    foreach s [dict get $drawn $layer] {
        lassign $s u0 v0 u1 v1 owner
        if {$owner eq $net} continue
        if {$along} {
            set gap [expr {max($v0 - $y1, $y0 - $v1)}]
            set run [expr {min($x1, $u1) - max($x0, $u0)}]
        } else {
            set gap [expr {max($u0 - $x1, $x0 - $u1)}]
            set run [expr {min($y1, $v1) - max($y0, $v0)}]
        }
        if {$gap >= 0 && $gap < 420 && $run > 0} {incr total $run}
    }
    return $total
}

proc taysize::layout::mirror_rect {rect xs2} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$xs2 - $x1}] $y0 [expr {$xs2 - $x0}] $y1]
}

# The shapes of a via stack with its cut at x y and of its mirror image:
# {layer x0 y0 x1 y1} each, or "" when a layer has no free choice.  Each
# cut keeps the endcaps of the metals around it (Via1 to Via3 of the kit's
# rules, 0.05 um on two sides).  A pad of several choices takes the one
# beside the least of other nets.  The image keeps clear of the stack, and
# on the centre column the stack is its own image.  The cuts and the
# Metal4 pads are always mirrored; a landing pad below Metal4 is mirrored
# too where both halves are free, and otherwise each half takes its own,
# since routes that are not mirrored may leave room on each side
# differently.
proc taysize::layout::stack_at {drawn net x y xs2} {
    variable rule
    set long [expr {[dict get $rule m2_area] / [dict get $rule m2_width]}]
    set choices [dict create \
        m1 [list [list [expr {$x - 145}] [expr {$y - 105}] [expr {$x + 145}] [expr {$y + 105}]] \
            [lrange [via1_pad $x $y] 1 4]] \
        via1 [list [list [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]]] \
        m2 [list [list [expr {$x + 145 - $long}] [expr {$y - 100}] [expr {$x + 145}] [expr {$y + 100}]] \
            [list [expr {$x - $long / 2}] [expr {$y - 100}] [expr {$x + $long / 2}] [expr {$y + 100}]] \
            [list [expr {$x - 145}] [expr {$y - 100}] [expr {$x - 145 + $long}] [expr {$y + 100}]]] \
        via2 [list [list [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]]]]
    foreach layer {m3 m4} {
        dict set choices $layer [list \
            [list [expr {$x - 100}] [expr {$y - $long / 2}] [expr {$x + 100}] [expr {$y + $long / 2}]] \
            [list [expr {$x - 100}] [expr {$y + 145 - $long}] [expr {$x + 100}] [expr {$y + 145}]] \
            [list [expr {$x - 100}] [expr {$y - 145}] [expr {$x + 100}] [expr {$y - 145 + $long}]]]
    }
    dict set choices via3 [dict get $choices via2]
    set centred [expr {2 * $x == $xs2}]
    set shapes {}
    foreach layer {m1 via1 m2 via2 m3 via3 m4} {
        set best ""
        foreach rect [dict get $choices $layer] {
            set image [mirror_rect $rect $xs2]
            if {$centred && $image ne $rect} continue
            if {![place_clear $drawn $layer $rect $net]} continue
            set length [beside_length $drawn $layer $rect $net]
            set pair [list $rect]
            if {!$centred} {
                set with $drawn
                dict lappend with $layer [concat $rect [list $net]]
                if {![place_clear $with $layer $image $net]} continue
                incr length [beside_length $drawn $layer $image $net]
                lappend pair $image
            }
            if {$best eq "" || $length < [lindex $best 0]} {
                set best [list $length $pair]
            }
        }
        if {$best eq "" && !$centred && $layer in {m1 m2 m3}} {
            set best [halves $drawn $layer $net [dict get $choices $layer] $xs2]
        }
        if {$best eq ""} {return ""}
        foreach rect [lindex $best 1] {
            lappend shapes [list $layer {*}$rect]
        }
    }
    return $shapes
}

# the least coupled free choice of a stack and then of its image, each on
# its own: {length {rect image}}, or ""
proc taysize::layout::halves {drawn layer net choices xs2} {
    set pair {}
    set total 0
    foreach side {stack image} {
        set best ""
        foreach rect $choices {
            if {$side eq "image"} {set rect [mirror_rect $rect $xs2]}
            if {![place_clear $drawn $layer $rect $net]} continue
            set length [beside_length $drawn $layer $rect $net]
            if {$best eq "" || $length < [lindex $best 0]} {
                set best [list $length $rect]
            }
        }
        if {$best eq ""} {return ""}
        lappend pair [lindex $best 1]
        incr total [lindex $best 0]
        dict lappend drawn $layer [concat [lindex $best 1] [list $net]]
    }
    return [list $total $pair]
}

# draws a stack's shapes on the net and returns its Metal4 pads
proc taysize::layout::draw_stack {shapes net} {
    variable stacks
    set pads {}
    foreach s $shapes {
        rect {*}$s
        lappend stacks [concat $s [list $net]]
        if {[lindex $s 0] eq "m4"} {lappend pads [lrange $s 1 4]}
    }
    return $pads
}

# Drops the via stacks of net on its Metal1 rail {x0 y0 x1 y1}: a pair
# mirrored about the centre, nearest the centre first, then one on the
# centre column, and only where neither is free one stack on the free
# column nearest the centre; along a column the cut goes from the rail's
# middle out to its edges.  Draws them and returns their Metal4 pads, which
# the caller labels as ports of net.
proc taysize::layout::supply_access {net rail} {
    variable columns
    lassign $rail rx0 ry0 rx1 ry1
    set ncol [llength $columns]
    if {$ncol == 0} {
        error "access: $net has no columns to reach its rail on, since nothing was routed"
    }
    set centre [expr {$ncol / 2}]
    set xs2 [expr {[lindex $columns 0] + [lindex $columns end]}]
    # only shapes near the rail can come close to a stack
    set drawn [dict create]
    dict for {layer list} [drawn_shapes] {
        dict set drawn $layer [lmap s $list {
            if {[lindex $s 3] < $ry0 - 1500 || [lindex $s 1] > $ry1 + 1500} continue
            set s
        }]
    }
    set middle [expr {($ry0 + $ry1) / 2 / 5 * 5}]
    set ys [list $middle]
    for {set d 5} {$middle - $d >= $ry0 || $middle + $d <= $ry1} {incr d 5} {
        foreach y [list [expr {$middle - $d}] [expr {$middle + $d}]] {
            if {$y >= $ry0 && $y <= $ry1} {lappend ys $y}
        }
    }
    set order {}
    for {set c [expr {$centre - 1}]} {$c >= 0} {incr c -1} {lappend order $c}
    if {2 * [lindex $columns $centre] == $xs2} {lappend order $centre}
    foreach c $order {
        set x [lindex $columns $c]
        if {$x - 145 < $rx0 || $x + 145 > $rx1} continue
        foreach y $ys {
            set shapes [stack_at $drawn $net $x $y $xs2]
            if {$shapes eq ""} continue
            set pads [draw_stack $shapes $net]
            # the layers whose pads the image does not mirror
            set unmirrored {}
            foreach s $shapes {
                set image [list [lindex $s 0] {*}[mirror_rect [lrange $s 1 4] $xs2]]
                if {$image ni $shapes && [lindex $s 0] ni $unmirrored} {lappend unmirrored [lindex $s 0]}
            }
            puts "access: $net reaches its rail at x [join [lmap p $pads {um [expr {([lindex $p 0] + [lindex $p 2]) / 2}]}] {, }] um, y [um $y] um, pads mirrored [expr {[llength $unmirrored] ? "but on $unmirrored" : "on every layer"}]"
            return $pads
        }
    }
    # An unmatched circuit, such as a planted fault with one input device
    # wider, may leave no mirrored place. One stack then takes the free column
    # nearest the centre, each pad centred on it.
    set order [lsort -integer -index 1 [lmap x $columns {list $x [expr {abs(2 * $x - $xs2)}]}]]
    foreach entry $order {
        set x [lindex $entry 0]
        if {$x - 145 < $rx0 || $x + 145 > $rx1} continue
        foreach y $ys {
            set shapes [stack_at $drawn $net $x $y [expr {2 * $x}]]
            if {$shapes eq ""} continue
            set pads [draw_stack $shapes $net]
            puts "access: $net reaches its rail at x [um $x] um, y [um $y] um, one stack off the centre, since no mirrored place is free"
            return $pads
        }
    }
    error "access: no free place over the $net rail at x [um $rx0] to [um $rx1] um, y [um $ry0] to [um $ry1] um for a via stack to Metal4"
}
