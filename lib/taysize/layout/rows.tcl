namespace eval taysize::layout {
    namespace export nm um box_nm rect metal hwire vwire via label_port device finish_row join_facing \
        solve_row fold fit_row place_row row_bbox row_diff bbox device_slot dummy_slot row_slots spread_row
    # Magic's internal grid on this kit, in nm
    variable grid 5
    # where generated device cells are written
    variable magdir build/mag
    variable devices [dict create]
    # drawing rules used by the placer and the router, in nm
    variable rule [dict create \
        active_space 210 \
        m1_width 160 m1_space 180 m1_area 90000 \
        m2_width 200 m2_space 210 m2_area 144000 \
        m3_width 200 m3_space 210 m3_area 144000 \
        m4_width 200 m4_space 210 m4_area 144000 \
        via 200 via_endcap 45 contact 160 \
        lmin 130]
}

# UNITS

proc taysize::layout::nm {um} {
    variable grid
    set value [expr {round($um * 1000.0)}]
    if {$value % $grid != 0} {
        error "$um um is off the ${grid} nm grid"
    }
    return $value
}

proc taysize::layout::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc taysize::layout::snap {nm} {
    variable grid
    return [expr {int(round(double($nm) / $grid)) * $grid}]
}

# PAINT

proc taysize::layout::box_nm {x0 y0 x1 y1} {
    foreach value [list $x0 $y0 $x1 $y1] {
        if {$value != [snap $value]} {
            error "coordinate $value nm is off the grid"
        }
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty rectangle $x0 $y0 $x1 $y1"
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc taysize::layout::rect {layer x0 y0 x1 y1} {
    box_nm [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
        [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}

# a metal rectangle grown to the minimum area along its long side
proc taysize::layout::metal {layer x0 y0 x1 y1} {
    variable rule
    set area [dict get $rule ${layer}_area]
    lassign [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
        [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]] x0 y0 x1 y1
    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    if {$w * $h < $area} {
        if {$w >= $h} {
            set grow [snap [expr {($area / double($h) - $w) / 2.0 + 5}]]
            set x0 [expr {$x0 - $grow}]
            set x1 [expr {$x1 + $grow}]
        } else {
            set grow [snap [expr {($area / double($w) - $h) / 2.0 + 5}]]
            set y0 [expr {$y0 - $grow}]
            set y1 [expr {$y1 + $grow}]
        }
    }
    rect $layer $x0 $y0 $x1 $y1
}

proc taysize::layout::hwire {layer x0 x1 y {width 0}} {
    variable rule
    if {$width == 0} {set width [dict get $rule ${layer}_width]}
    set half [expr {$width / 2}]
    metal $layer [expr {min($x0,$x1) - $half}] [expr {$y - $half}] \
        [expr {max($x0,$x1) + $half}] [expr {$y - $half + $width}]
}

proc taysize::layout::vwire {layer x y0 y1 {width 0}} {
    variable rule
    if {$width == 0} {set width [dict get $rule ${layer}_width]}
    set half [expr {$width / 2}]
    metal $layer [expr {$x - $half}] [expr {min($y0,$y1) - $half}] \
        [expr {$x - $half + $width}] [expr {max($y0,$y1) + $half}]
}

# Via1 or via2 centred on x y; the metal above and below is grown to the
# endcap along dir (h or v) and to the minimum area.
proc taysize::layout::via {level x y {dir v}} {
    set lower [expr {$level == 1 ? "m1" : "m2"}]
    set upper [expr {$level == 1 ? "m2" : "m3"}]
    set cut [expr {$level == 1 ? "via1" : "via2"}]
    set h 100
    set e 145
    if {$dir eq "v"} {
        metal $lower [expr {$x - $h - 5}] [expr {$y - $e}] [expr {$x + $h + 5}] [expr {$y + $e}]
        metal $upper [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    } else {
        metal $lower [expr {$x - $e}] [expr {$y - $h - 5}] [expr {$x + $e}] [expr {$y + $h + 5}]
        metal $upper [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    }
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# The label is sticky: Magic otherwise shrinks a label over Metal1 that
# holds both the ring's contacts and a Via1 to the part without them.
proc taysize::layout::label_port {name layer x0 y0 x1 y1} {
    box_nm $x0 $y0 $x1 $y1
    label $name c -$layer
    select area label
    port make
    select clear
}

# DEVICE CELLS

proc taysize::layout::read_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set unit 10
    set layers [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {10 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend layers $layer [list [expr {$x0*$unit}] [expr {$y0*$unit}] \
                [expr {$x1*$unit}] [expr {$y1*$unit}]]
        }
    }
    return $layers
}

proc taysize::layout::bbox {rects} {
    set x0 1e12; set y0 1e12; set x1 -1e12; set y1 -1e12
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
        set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
    }
    return [list [expr {int($x0)}] [expr {int($y0)}] [expr {int($x1)}] [expr {int($y1)}]]
}

proc taysize::layout::by_x {a b} {
    return [expr {[lindex $a 0] - [lindex $b 0]}]
}

# Draws (once) a kit transistor with fw per finger, nf fingers and length l,
# its gate contacts on side up or down, and returns its geometry in nm
# relative to the cell origin.
proc taysize::layout::device {kind fw l nf side} {
    variable devices
    variable magdir
    set key [list $kind $fw $l $nf $side]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    set topc [expr {$side eq "up"}]
    set botc [expr {$side eq "down"}]
    set made [magic::gencell_makecell sg13g2::sg13_lv_$kind \
        w $fw l $l nf $nf m 1 guard 0 topc $topc botc $botc \
        conn_gates 0 gate_ring 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    # The generator names a cell by a short hash of its parameters, and two
    # devices can get one name, the second then redrawing the first, so each
    # cell takes a name of its own parameters at once.
    set cell [string map {. p} sg13_lv_${kind}_w${fw}_l${l}_nf${nf}_$side]
    cellname rename $made $cell
    cellname filepath $cell $magdir
    set current [cellname list self]
    load $cell
    save
    load $current
    set layers [read_mag [file join $magdir $cell.mag]]
    set d [expr {$kind eq "nmos" ? "n" : "p"}]
    set gates [lsort -command taysize::layout::by_x [dict get $layers ${kind}]]
    set contacts [lsort -command taysize::layout::by_x [dict get $layers ${d}diffc]]
    set pads [lsort -command taysize::layout::by_x [dict get $layers polycont]]
    set diff [bbox [concat [dict get $layers ${d}diff] $contacts]]
    # each gate finger is drawn as one rectangle; check the drawn width
    set wnm [nm $fw]
    set lnm [nm $l]
    if {[llength $gates] != $nf || [llength $contacts] != $nf + 1} {
        error "$cell: expected $nf gates and [expr {$nf+1}] contacts, drew [llength $gates] and [llength $contacts]"
    }
    foreach g $gates {
        lassign $g x0 y0 x1 y1
        if {$y1 - $y0 != $wnm || $x1 - $x0 != $lnm} {
            error "$cell: drawn finger [expr {$x1-$x0}] x [expr {$y1-$y0}] nm, asked $lnm x $wnm nm"
        }
    }
    set all {}
    dict for {layer rects} $layers {
        if {$layer ni {properties nwell checkpaint}} {set all [concat $all $rects]}
    }
    set geometry [dict create cell $cell kind $kind fw $fw l $l nf $nf side $side \
        gates $gates contacts $contacts pads $pads diff $diff \
        bbox [bbox $all] layers $layers]
    dict set devices $key $geometry
    return $geometry
}

# SLOTS

# a slot of a device: its sizes, and its terminals from the netlist
proc taysize::layout::device_slot {devices sizes instance args} {
    if {![dict exists $sizes $instance]} {
        error "the floorplan places $instance, which the sizes file does not size"
    }
    if {![dict exists $devices $instance]} {
        error "the floorplan places $instance, which the netlist does not have"
    }
    set size [dict get $sizes $instance]
    set device [dict get $devices $instance]
    set slot [dict create name $instance kind [dict get $size kind] \
        fw [dict get $size fw] l [dict get $size l] nf [dict get $size nf] \
        nets [list [dict get $device d] [dict get $device s]] gate [dict get $device g] dummy 0]
    return [dict merge $slot [dict create {*}$args]]
}

# The slots of a row's items from left to right.  {optional INSTANCE ...}
# stands for the item {INSTANCE ...} when the netlist or the sizes file has
# the instance, and for nothing when neither has it, so that one floorplan
# draws a circuit with and without that device.  {series A B} places two
# devices in series on one diffusion, B beside A sharing the contact of
# their common net, and the row fails when the sizes do not allow it.
proc taysize::layout::row_slots {items devices sizes} {
    set slots {}
    foreach item $items {
        switch -- [lindex $item 0] {
            dummy {
                lassign $item word like net
                lappend slots [dummy_slot [device_slot $devices $sizes $like] $net]
            }
            series {
                if {[llength $item] != 3} {
                    error "the floorplan item {$item} is not {series INSTANCE INSTANCE}"
                }
                lassign $item word first second
                lappend slots [device_slot $devices $sizes $first]
                lappend slots [device_slot $devices $sizes $second joins $first]
            }
            optional {
                set instance [lindex $item 1]
                if {$instance eq "" || $instance in {dummy optional}} {
                    error "the floorplan item {$item} names no instance"
                }
                if {[dict exists $devices $instance] || [dict exists $sizes $instance]} {
                    lappend slots [device_slot $devices $sizes {*}[lrange $item 1 end]]
                }
            }
            default {
                lappend slots [device_slot $devices $sizes {*}$item]
            }
        }
    }
    return $slots
}

# A dummy shaped like a finger of its neighbour, every terminal on net: it
# shares the neighbour's end contact, and LVS drops it as shorted.
proc taysize::layout::dummy_slot {like net} {
    return [dict create name DUMMY_[dict get $like name] kind [dict get $like kind] \
        fw [dict get $like fw] l [dict get $like l] nf 1 \
        nets [list $net $net] gate $net dummy 1]
}

# ROW SOLVER
#
# A slot is a dict: name, kind, fw, l, nf, nets {a b} (the two diffusion
# nets; contacts alternate a b a ...), gate, dummy (0 or 1), prefer (a net
# wanted at the slot's outer end, optional).  A row is a list of slots from
# left to right.  solve_row chooses for each slot which net sits on the
# even contacts, so that neighbours on the same net share a diffusion
# contact, and returns the slots with x offsets (origin of each device cell)
# relative to the row centre, plus contacts with their nets.

proc taysize::layout::contact_nets {slot flip} {
    lassign [dict get $slot nets] a b
    if {$flip} {lassign [list $b $a] a b}
    set nets {}
    for {set i 0} {$i <= [dict get $slot nf]} {incr i} {
        lappend nets [expr {$i % 2 == 0 ? $a : $b}]
    }
    return $nets
}

proc taysize::layout::chain {slots flips side} {
    variable rule
    set x 0
    set placed {}
    set previous {}
    set breaks 0
    foreach slot $slots flip $flips {
        set geometry [device [dict get $slot kind] [dict get $slot fw] \
            [dict get $slot l] [dict get $slot nf] $side]
        set nets [contact_nets $slot $flip]
        set first [lindex [dict get $geometry contacts] 0]
        set firstx [expr {([lindex $first 0] + [lindex $first 2]) / 2}]
        if {$previous eq ""} {
            set x [expr {-[lindex [dict get $geometry diff] 0]}]
        } else {
            lassign $previous pgeo px pnets
            set last [lindex [dict get $pgeo contacts] end]
            set lastx [expr {([lindex $last 0] + [lindex $last 2]) / 2}]
            # a shared contact needs equal widths: the narrower device's
            # poly would otherwise come too close to the wider diffusion
            if {[lindex $pnets end] eq [lindex $nets 0] && [dict get $pgeo fw] == [dict get $geometry fw]} {
                set x [expr {$px + $lastx - $firstx}]
            } else {
                incr breaks
                set x [expr {$px + [lindex [dict get $pgeo diff] 2] \
                    + [dict get $rule active_space] - [lindex [dict get $geometry diff] 0]}]
            }
        }
        set previous [list $geometry $x $nets]
        lappend placed [dict merge $slot [dict create geometry $geometry x $x contact_nets $nets]]
    }
    set right [expr {$x + [lindex [dict get $geometry diff] 2]}]
    return [list $placed $right $breaks]
}

proc taysize::layout::solve_row {slots side mirror} {
    set n [llength $slots]
    set free {}
    for {set i 0} {$i < $n} {incr i} {
        set slot [lindex $slots $i]
        lassign [dict get $slot nets] a b
        if {$a ne $b} {lappend free $i}
    }
    set best {}
    set bestcost {}
    for {set code 0} {$code < (1 << [llength $free])} {incr code} {
        set flips [lrepeat $n 0]
        set bit 0
        foreach i $free {
            lset flips $i [expr {($code >> $bit) & 1}]
            incr bit
        }
        lassign [chain $slots $flips $side] placed width breaks
        # mirror symmetry and preferred outer nets break ties
        set asym 0
        set miss 0
        for {set i 0} {$i < $n} {incr i} {
            set left [lindex $placed $i]
            set right [lindex $placed [expr {$n - 1 - $i}]]
            set lnets [dict get $left contact_nets]
            set rnets [dict get $right contact_nets]
            set mapped [lreverse [lmap net $rnets {mirror_net $mirror $net}]]
            if {$lnets ne $mapped} {incr asym}
            if {[dict exists $left prefer]} {
                set outer [expr {$i < $n / 2 ? [lindex $lnets 0] : [lindex $lnets end]}]
                if {$outer ne [dict get $left prefer]} {incr miss}
            }
        }
        set cost [list [llength [unshared $placed]] $width $asym $miss]
        if {$bestcost eq "" || [cost_less $cost $bestcost]} {
            set bestcost $cost
            set best $placed
        }
    }
    # centre the row on x = 0
    set width [lindex $bestcost 1]
    set shift [expr {-[snap [expr {$width / 2.0}]]}]
    set result {}
    foreach slot $best {
        dict set slot x [expr {[dict get $slot x] + $shift}]
        lappend result $slot
    }
    return [dict create slots $result width $width unshared [lindex $bestcost 0]]
}

# the series pairs of a placed row that do not share their contact
proc taysize::layout::unshared {placed} {
    set pairs {}
    set previous ""
    foreach slot $placed {
        if {[dict exists $slot joins]} {
            if {$previous eq "" || [dict get $previous name] ne [dict get $slot joins]
                    || [lindex [dict get $previous contact_nets] end] ne [lindex [dict get $slot contact_nets] 0]
                    || [dict get $previous fw] != [dict get $slot fw]} {
                lappend pairs [list [dict get $slot joins] [dict get $slot name]]
            }
        }
        set previous $slot
    }
    return $pairs
}

proc taysize::layout::cost_less {a b} {
    foreach x $a y $b {
        if {$x < $y} {return 1}
        if {$x > $y} {return 0}
    }
    return 0
}

proc taysize::layout::mirror_net {mirror net} {
    if {[dict exists $mirror $net]} {return [dict get $mirror $net]}
    return $net
}

# Splits every device of a row into k rows of fingers (first rows get the
# remainder); dummies repeat in every row, and a series pair is kept only
# where both devices have fingers.
proc taysize::layout::fold {slots k} {
    set rows {}
    for {set r 0} {$r < $k} {incr r} {
        set row {}
        foreach slot $slots {
            if {[dict get $slot dummy]} {
                lappend row $slot
                continue
            }
            set nf [dict get $slot nf]
            set share [expr {$nf / $k + ($r < $nf % $k ? 1 : 0)}]
            if {$share > 0} {
                dict set slot nf $share
                lappend row $slot
            }
        }
        set names [lmap slot $row {dict get $slot name}]
        set row [lmap slot $row {
            if {[dict exists $slot joins] && [dict get $slot joins] ni $names} {dict unset slot joins}
            set slot
        }]
        lappend rows $row
    }
    return $rows
}

# Fits a row into the width available: first as drawn, then with dummies of
# minimum length, then folded into 2, 3, ... rows.  Returns a list of solved
# rows.
proc taysize::layout::fit_row {name slots side mirror available} {
    variable rule
    set maxnf 1
    foreach slot $slots {
        if {![dict get $slot dummy]} {set maxnf [expr {max($maxnf, [dict get $slot nf])}]}
    }
    set short [lmap slot $slots {
        if {[dict get $slot dummy]} {dict set slot l [um [dict get $rule lmin]]}
        set slot
    }]
    set tried {}
    for {set k 1} {$k <= $maxnf} {incr k} {
        foreach variant [list $slots $short] {
            set solved {}
            set fits 1
            foreach row [fold $variant $k] {
                set solution [solve_row $row $side $mirror]
                lappend tried [dict get $solution width]
                if {[dict get $solution width] > $available} {set fits 0}
                lappend solved $solution
            }
            if {!$fits} continue
            foreach solution $solved {
                foreach pair [unshared [dict get $solution slots]] {
                    error "row $name: [join $pair { and }] in series share no diffusion contact at these sizes"
                }
            }
            return $solved
        }
    }
    error "row $name does not fit in [um $available] um (widths tried: [lmap w $tried {um $w}])"
}

# A row that fills less than 70% of its room is spread: each diffusion
# break widens by the same amount, up to 840 nm, so that the contacts of
# different nets stand farther apart for the router.  A mirrored row stays
# mirrored.
proc taysize::layout::spread_row {solution room} {
    set slots [dict get $solution slots]
    set width [dict get $solution width]
    if {$width >= 0.7 * $room} {return $solution}
    set breaks {}
    for {set i 0} {$i < [llength $slots] - 1} {incr i} {
        set a [lindex $slots $i]
        set b [lindex $slots [expr {$i + 1}]]
        set last [lindex [dict get $a geometry contacts] end]
        set first [lindex [dict get $b geometry contacts] 0]
        set right [expr {[dict get $a x] + ([lindex $last 0] + [lindex $last 2]) / 2}]
        set left [expr {[dict get $b x] + ([lindex $first 0] + [lindex $first 2]) / 2}]
        if {$right != $left} {lappend breaks $i}
    }
    if {[llength $breaks] == 0} {return $solution}
    set extra [expr {int(min(840.0, (0.8 * $room - $width) / [llength $breaks]) / 10) * 10}]
    if {$extra <= 0} {return $solution}
    set shift 0
    set result {}
    set i 0
    foreach slot $slots {
        dict set slot x [expr {[dict get $slot x] + $shift}]
        lappend result $slot
        if {$i in $breaks} {incr shift $extra}
        incr i
    }
    # centred again
    set half [snap [expr {$shift / 2.0}]]
    set result [lmap slot $result {dict set slot x [expr {[dict get $slot x] - $half}]}]
    return [dict create slots $result width [expr {$width + $shift}]]
}

# Places the device cells of a solved row with its gate edge at y and its
# centre at xc; returns the slots with absolute geometry:
#   contacts {x0 y0 x1 y1 net}, gates {x0 y0 x1 y1}, pads {x0 y0 x1 y1}.
proc taysize::layout::place_row {solution xc y prefix} {
    set placed {}
    set index 0
    foreach slot [dict get $solution slots] {
        set geometry [dict get $slot geometry]
        set gate [lindex [dict get $geometry gates] 0]
        if {[dict get $geometry side] eq "up"} {
            set oy [expr {$y - [lindex $gate 3]}]
        } else {
            set oy [expr {$y - [lindex $gate 1]}]
        }
        set ox [expr {$xc + [dict get $slot x]}]
        box values 0 0 0 0
        getcell [dict get $geometry cell] child 0 0 parent [um $ox] [um $oy]
        identify ${prefix}_[dict get $slot name]_$index
        incr index
        set shift [list $ox $oy $ox $oy]
        set move {{r shift} {lmap a $r b $shift {expr {$a + $b}}}}
        set contacts {}
        foreach c [dict get $geometry contacts] net [dict get $slot contact_nets] {
            lappend contacts [concat [apply $move $c $shift] [list $net]]
        }
        dict set slot contacts $contacts
        dict set slot gates [lmap g [dict get $geometry gates] {apply $move $g $shift}]
        dict set slot pads [lmap g [dict get $geometry pads] {apply $move $g $shift}]
        dict set slot diff [apply $move [dict get $geometry diff] $shift]
        dict set slot bbox [apply $move [dict get $geometry bbox] $shift]
        dict set slot ox $ox
        dict set slot oy $oy
        lappend placed $slot
    }
    return $placed
}

# extent of a placed row: {x0 y0 x1 y1} of diffusion, poly and pads
proc taysize::layout::row_bbox {placed} {
    return [bbox [lmap slot $placed {dict get $slot bbox}]]
}

proc taysize::layout::row_diff {placed} {
    return [bbox [lmap slot $placed {dict get $slot diff}]]
}

# ROW WIRING
#
# finish_row draws what belongs to a placed row alone: Metal1 over each
# contact, gate bars of multi-finger devices, dummy ties, stubs from rail
# contacts to the rail on the diffusion side (rail_y is the near edge of
# that rail's Metal1, or "" when none) and ties of end dummies to the ring
# (ring is {x_left x_right}, the inner edges of the ring's Metal1, or ""),
# or of all dummies to a rail that the gates face (gate_rail_y, its near edge).
# It registers every shape with the router and returns the pins: every
# signal contact and gate, and rail contacts that no stub or tie reaches.

proc taysize::layout::finish_row {row rails rail_y ring {gate_rail_y ""}} {
    set side [dict get $row side]
    # direction from the diffusion towards the contact side
    set out [expr {$side eq "up" ? -1 : 1}]
    set pins {}
    set slots [dict get $row slots]
    set covered {}
    # twice the row's centre, from the first and last contacts
    set centre2 [expr {[lindex [dict get [lindex $slots 0] contacts] 0 0] + [lindex [dict get [lindex $slots end] contacts] end 2]}]
    set index 0
    foreach slot $slots {
        set contacts [dict get $slot contacts]
        set pads [dict get $slot pads]
        if {[dict get $slot dummy]} {
            set net [lindex $contacts 0 4]
            set first [lindex $contacts 0]
            set last [lindex $contacts end]
            set cy0 [lindex $first 1]
            set cy1 [lindex $first 3]
            set bx0 [expr {[lindex $first 0] - 50}]
            set bx1 [expr {[lindex $last 2] + 50}]
            shape m1 $bx0 $cy0 $bx1 $cy1 $net raw
            # a dummy takes its via on its contact away from the row's
            # centre, so that the vias of a mirrored row stay mirrored
            set end [expr {$index == 0 || $index == [llength $slots] - 1}]
            set outer [expr {[lindex $first 0] + [lindex $last 2] < $centre2 ? $first : $last}]
            lassign $outer ox0 oy0 ox1 oy1
            foreach pad $pads {
                lassign $pad px0 py0 px1 py1
                shape m1 $px0 [expr {min($py0, $cy0)}] $px1 [expr {max($py1, $cy1)}] $net raw
                # Metal1 solid from the outer contact to the pad, so that
                # the via's Metal1 leaves no notch beside the pad
                if {$end} {
                    shape m1 [expr {min($ox0 - 50, $px0)}] [expr {min($py0, $cy0)}] \
                        [expr {max($ox1 + 50, $px1)}] [expr {max($py1, $cy1)}] $net raw
                }
            }
            foreach c $contacts {
                lappend covered [expr {([lindex $c 0] + [lindex $c 2]) / 2}]
            }
            set tied 0
            if {$net ni $rails} {
                set tied 1
            } elseif {$gate_rail_y ne ""} {
                # gates and terminals to the rail that the gates face
                foreach pad $pads {
                    lassign $pad px0 py0 px1 py1
                    if {$out < 0} {
                        shape m1 $px0 $py1 $px1 $gate_rail_y $net raw
                    } else {
                        shape m1 $px0 $gate_rail_y $px1 $py0 $net raw
                    }
                }
                set tied 1
            } elseif {$ring ne "" && $index == 0} {
                shape m1 [lindex $ring 0] $cy0 $bx1 $cy1 $net raw
                set tied 1
            } elseif {$ring ne "" && $index == [llength $slots] - 1} {
                shape m1 $bx0 $cy0 [lindex $ring 1] $cy1 $net raw
                set tied 1
            }
            if {$rail_y ne "" && $net in $rails} {
                foreach c $contacts {rail_stub $c $out $rail_y}
            } elseif {!$tied} {
                set cx [expr {($ox0 + $ox1) / 2}]
                lappend pins [dict create net $net x $cx ys [strip_ys $cy0 $cy1 $out] layer m1 kind rail out $out]
            }
        }
        incr index
    }
    set gates {}
    foreach slot $slots {
        if {[dict get $slot dummy]} continue
        set contacts [dict get $slot contacts]
        set pads [dict get $slot pads]
        foreach c $contacts {
            lassign $c cx0 cy0 cx1 cy1 net
            set cx [expr {($cx0 + $cx1) / 2}]
            if {$net in $rails} {
                shape m1 [expr {$cx0 - 50}] $cy0 [expr {$cx1 + 50}] $cy1 $net raw
                if {$rail_y ne ""} {
                    rail_stub $c $out $rail_y
                    continue
                }
                if {$cx in $covered} continue
                # the row's outermost contact meets the ring beside it
                if {$ring ne "" && $slot eq [lindex $slots 0] && $c eq [lindex $contacts 0]} {
                    shape m1 [lindex $ring 0] $cy0 [expr {$cx1 + 50}] $cy1 $net raw
                    continue
                }
                if {$ring ne "" && $slot eq [lindex $slots end] && $c eq [lindex $contacts end]} {
                    shape m1 [expr {$cx0 - 50}] $cy0 [lindex $ring 1] $cy1 $net raw
                    continue
                }
            }
            # Metal1 over the contact, lengthened towards the contact side
            # until a via fits and the area holds
            set height [expr {$cy1 - $cy0}]
            if {$height >= 350} {
                shape m1 [expr {$cx0 - 50}] $cy0 [expr {$cx1 + 50}] $cy1 $net raw
                set ys [strip_ys $cy0 $cy1 $out]
            } else {
                set grow [expr {350 - $height}]
                if {$out < 0} {
                    shape m1 [expr {$cx0 - 50}] [expr {$cy0 - $grow}] [expr {$cx1 + 50}] $cy1 $net raw
                    set ys [list [expr {$cy0 - $grow + 145}]]
                } else {
                    shape m1 [expr {$cx0 - 50}] $cy0 [expr {$cx1 + 50}] [expr {$cy1 + $grow}] $net raw
                    set ys [list [expr {$cy1 + $grow - 145}]]
                }
            }
            lappend pins [dict create net $net x $cx ys $ys layer m1 kind contact out $out]
        }
        set net [dict get $slot gate]
        # A device at the row's end whose gate sits on the net of its outer
        # contact, such as a dummy on VSS beside a shared contact, ties its
        # gate to that contact on Metal1 outside the diffusion
        set first [expr {$slot eq [lindex $slots 0]}]
        set last [expr {$slot eq [lindex $slots end]}]
        set outer [expr {$first ? [lindex $contacts 0] : [lindex $contacts end]}]
        if {($first || $last) && $net eq [lindex $outer 4] && [llength $pads] == 1} {
            lassign [lindex $pads 0] px0 py0 px1 py1
            lassign $outer ox0 oy0 ox1 oy1
            if {$first} {
                shape m1 [expr {$ox0 - 50}] $py0 [expr {$px1 + 50}] $py1 $net raw
            } else {
                shape m1 [expr {$px0 - 50}] $py0 [expr {$ox1 + 50}] $py1 $net raw
            }
            shape m1 [expr {$ox0 - 50}] [expr {min($py0, $oy0)}] [expr {$ox1 + 50}] [expr {max($py1, $oy1)}] $net raw
            continue
        }
        # gate: a bar over the pads, whose Metal1 the generator draws 50 nm
        # wider than the contact; pins at every pad
        set px0 [expr {[lindex $pads 0 0] - 50}]
        set px1 [expr {[lindex $pads end 2] + 50}]
        lassign [lindex $pads 0] a py0 b py1
        shape m1 $px0 $py0 $px1 $py1 $net raw
        set xs [lmap pad $pads {expr {([lindex $pad 0] + [lindex $pad 2]) / 2}}]
        set last [lindex $gates end]
        if {$last ne "" && [dict get $last net] eq $net && [dict get $last y0] == $py0 && [dict get $last next] == $slot} {
            # the neighbour has the same gate: one bar for both
            shape m1 [dict get $last x1] $py0 $px0 $py1 $net raw
            set between [expr {([dict get $last x1] + $px0) / 2 / 5 * 5}]
            # a via between the two pads only where it keeps clear of theirs
            if {$between - [lindex [dict get $last xs] end] >= 390 && [lindex $xs 0] - $between >= 390} {
                dict set last xs [concat [dict get $last xs] [list $between] $xs]
            } else {
                dict set last xs [concat [dict get $last xs] $xs]
            }
            dict set last x1 $px1
            lset gates end $last
        } else {
            lappend gates [dict create net $net y0 $py0 y1 $py1 xs $xs x1 $px1]
        }
        set following [lindex $slots [expr {[lsearch -exact $slots $slot] + 1}]]
        set g [lindex $gates end]
        dict set g next $following
        lset gates end $g
    }
    # Metal1 for a via beside each pad, away from the diffusion
    foreach g $gates {
        set net [dict get $g net]
        set py0 [dict get $g y0]
        set py1 [dict get $g y1]
        if {$out < 0} {
            set ya $py0
            set yb [expr {$py0 + 430}]
            set vy [expr {$py0 + 145}]
        } else {
            set ya [expr {$py1 - 430}]
            set yb $py1
            set vy [expr {$py1 - 145}]
        }
        foreach mx [dict get $g xs] {
            shape m1 [expr {$mx - 105}] $ya [expr {$mx + 105}] $yb $net raw
        }
        # a via fits anywhere on the landing beyond the pad
        set far [expr {$out < 0 ? $yb - 145 : $ya + 145}]
        lappend pins [dict create net $net x [lindex [dict get $g xs] 0] xs [dict get $g xs] ys [lsort -integer [list $vy $far]] layer m1 kind gate out [expr {-$out}]]
    }
    return $pins
}

# via centres along a contact strip, middle first
proc taysize::layout::strip_ys {cy0 cy1 out} {
    set height [expr {$cy1 - $cy0}]
    set mid [expr {($cy0 + $cy1) / 2 / 5 * 5}]
    if {$height < 290} {return [list $mid]}
    set ys {}
    for {set d 0} {$d <= ($height - 290) / 2} {incr d 25} {
        lappend ys [expr {$mid + $d * $out}]
        if {$d > 0} {lappend ys [expr {$mid - $d * $out}]}
    }
    return $ys
}

proc taysize::layout::rail_stub {contact out rail_y} {
    lassign $contact cx0 cy0 cx1 cy1 net
    if {$out < 0} {
        shape m1 [expr {$cx0 - 50}] $rail_y [expr {$cx1 + 50}] $cy1 $net raw
    } else {
        shape m1 [expr {$cx0 - 50}] $cy0 [expr {$cx1 + 50}] $rail_y $net raw
    }
}

# Two rows whose gate sides face each other: a gate net with pins in both
# is joined on Metal1 across the channel where the way is clear, by a
# straight bar or by two legs and a jog, and its two pins become one with
# the spots of both.  top_lower is the top of the lower row's gate Metal1,
# bottom_upper the bottom of the upper row's.
proc taysize::layout::join_facing {lower upper top_lower bottom_upper {mirror {}} {xs2 0} {reach 800}} {
    set ya [expr {$top_lower - 160}]
    set yb [expr {$bottom_upper + 160}]
    # the closest pairs first, and none farther apart than reach
    set pairs {}
    set i 0
    foreach a $lower {
        set j 0
        foreach b $upper {
            if {[dict get $a net] eq [dict get $b net] && [dict get $a kind] eq "gate" && [dict get $b kind] eq "gate"} {
                foreach xa [spot_xs $a] {
                    foreach xb [spot_xs $b] {
                        set d [expr {abs($xa - $xb)}]
                        if {$d <= $reach} {lappend pairs [list $d $i $j $xa $xb]}
                    }
                }
            }
            incr j
        }
        incr i
    }
    set merged [dict create]
    set used_upper {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair d i j xa xb
        if {[dict exists $merged $i] || $j in $used_upper} continue
        set a [lindex $lower $i]
        set b [lindex $upper $j]
        set net [dict get $a net]
        set join [join_shapes $xa $xb $ya $yb $net]
        if {$join eq ""} continue
        lassign $join rects spots
        set joins [list [list $i $j $net $rects $spots]]
        # a pair's other half joins as the mirror image, or neither joins
        if {[dict size $mirror] > 0} {
            set image [expr {[dict exists $mirror $net] ? [dict get $mirror $net] : $net}]
            set i2 [facing_image $lower $a $image $xs2]
            set j2 [facing_image $upper $b $image $xs2]
            if {$i2 eq "" || $j2 eq ""} continue
            if {$i2 != $i || $j2 != $j} {
                if {[dict exists $merged $i2] || $j2 in $used_upper} continue
                set images [lmap r $rects {lassign $r layer x0 y0 x1 y1; list $layer [expr {$xs2 - $x1}] $y0 [expr {$xs2 - $x0}] $y1}]
                if {![clear_raw $images $image]} continue
                set apart 1
                foreach r $rects {
                    foreach q $images {
                        if {$image ne $net && [too_close [lrange $r 1 4] [lrange $q 1 4] 180]} {set apart 0}
                    }
                }
                if {!$apart} continue
                set image_spots [lmap spot $spots {list [expr {$xs2 - [lindex $spot 0]}] [lindex $spot 1]}]
                lappend joins [list $i2 $j2 $image $images $image_spots]
            }
        }
        foreach item $joins {
            lassign $item i j net rects spots
            foreach r $rects {shape {*}$r $net raw}
            set pin [lindex $lower $i]
            dict set pin x [lindex $spots 0 0]
            dict set pin spots [concat $spots [spots [lindex $lower $i]] [spots [lindex $upper $j]]]
            dict set merged $i $pin
            lappend used_upper $j
        }
    }
    set joined {}
    set i 0
    foreach a $lower {
        lappend joined [expr {[dict exists $merged $i] ? [dict get $merged $i] : $a}]
        incr i
    }
    set j 0
    foreach b $upper {
        if {$j ni $used_upper} {lappend joined $b}
        incr j
    }
    return $joined
}

# the index of the gate pin of net in pins whose spots mirror those of pin
proc taysize::layout::facing_image {pins pin net xs2} {
    set want [lsort -integer [lmap x [spot_xs $pin] {expr {$xs2 - $x}}]]
    set index 0
    foreach other $pins {
        if {[dict get $other net] eq $net && [dict get $other kind] eq "gate" \
                && [lsort -integer [spot_xs $other]] eq $want} {
            return $index
        }
        incr index
    }
    return ""
}

# Rectangles that fill the gaps under the spacing between rects and the
# shapes of their own net (a notch), or "" when a fill would come too
# close to another net.  A gap only at a corner is left to the spacing.
proc taysize::layout::notch_fills {rects net} {
    # a fill may leave a notch of its own, so fill until none is left
    set all {}
    for {set round 0} {$round < 4} {incr round} {
        set fills [notch_fills_once [concat $rects $all] $net]
        if {$fills eq ""} {return ""}
        set fills [lindex $fills 0]
        if {[llength $fills] == 0} {return [list $all]}
        set all [concat $all $fills]
    }
    return ""
}

proc taysize::layout::notch_fills_once {rects net} {
    variable bylayer
    set fills {}
    foreach c $rects {
        lassign $c layer x0 y0 x1 y1
        foreach s [concat [dict get $bylayer $layer] [lmap r $rects {concat $r [list $net]}]] {
            if {[lindex $s 5] ne $net} continue
            lassign $s l u0 v0 u1 v1
            set dx [expr {max($x0,$u0) - min($x1,$u1)}]
            set dy [expr {max($y0,$v0) - min($y1,$v1)}]
            if {($dx <= 0 && $dy <= 0) || max(0,$dx) ** 2 + max(0,$dy) ** 2 >= 180 ** 2} continue
            if {$dx > 0 && $dy < 0} {
                set fill [list $layer [expr {min($x1,$u1)}] [expr {max($y0,$v0)}] [expr {max($x0,$u0)}] [expr {min($y1,$v1)}]]
            } elseif {$dy > 0 && $dx < 0} {
                set fill [list $layer [expr {max($x0,$u0)}] [expr {min($y1,$v1)}] [expr {min($x1,$u1)}] [expr {max($y0,$v0)}]]
            } else {
                return ""
            }
            # a gap that a shape of the net already fills is no notch
            set filled 0
            lassign $fill l f0 g0 f1 g1
            foreach o [concat [dict get $bylayer $layer] [lmap r [concat $rects $fills] {concat $r [list $net]}]] {
                lassign $o l o0 p0 o1 p1 owner
                if {$owner eq $net && $o0 <= $f0 && $o1 >= $f1 && $p0 <= $g0 && $p1 >= $g1} {set filled 1; break}
            }
            if {$filled} continue
            if {![clear_raw [list $fill] $net]} {return ""}
            lappend fills $fill
        }
    }
    return [list $fills]
}

# Metal1 joining x xa at ya to x xb at yb, clear of other nets: {rects spots}
# with the via spots along it, or "" when no shape fits
proc taysize::layout::join_shapes {xa xb ya yb net} {
    set bar [list m1 [expr {min($xa,$xb) - 105}] $ya [expr {max($xa,$xb) + 105}] $yb]
    if {[clear_raw [list $bar] $net] && [set fills [notch_fills [list $bar] $net]] ne ""} {
        set mx [snap [expr {($xa + $xb) / 2.0}]]
        return [list [concat [list $bar] [lindex $fills 0]] [list [list $mx [strip_ys $ya $yb 1]]]]
    }
    # a jog 160 nm high, tried from the middle outwards to both ends
    set my [snap [expr {($ya + $yb) / 2.0}]]
    set heights {}
    for {set d 0} {$my - $d - 80 >= $ya} {incr d 25} {
        lappend heights [expr {$my - $d}] [expr {$my + $d}]
    }
    lappend heights [expr {$ya + 80}] [expr {$yb - 80}]
    foreach yj $heights {
        if {$yj - 80 < $ya || $yj + 80 > $yb} continue
        set rects [list \
            [list m1 [expr {$xa - 105}] $ya [expr {$xa + 105}] [expr {$yj + 80}]] \
            [list m1 [expr {min($xa,$xb) - 105}] [expr {$yj - 80}] [expr {max($xa,$xb) + 105}] [expr {$yj + 80}]] \
            [list m1 [expr {$xb - 105}] [expr {$yj - 80}] [expr {$xb + 105}] $yb]]
        if {[clear_raw $rects $net] && [set fills [notch_fills $rects $net]] ne ""} {
            set rects [concat $rects [lindex $fills 0]]
            set spots [list [list $xa [strip_ys $ya [expr {$yj + 80}] 1]] [list $xb [strip_ys [expr {$yj - 80}] $yb 1]]]
            return [list $rects $spots]
        }
    }
    return ""
}
