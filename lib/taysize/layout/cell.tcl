# The parts of a cell's layout script that every cell shares: its
# environment, the floorplan's words, and the build from sizes and netlist
# to a DRC-clean GDS.  A cell's script calls taysize::layout::draw with its
# name and its floorplan, a script of the words below.

set here [file dirname [info script]]
source [file join $here .. sizes.tcl]
foreach part {rows router stack netlist} {
    source [file join $here $part.tcl]
}
unset here part

namespace eval taysize::layout {
    namespace export draw
    variable plan [dict create]
}

# FLOORPLAN WORDS

namespace eval taysize::layout::words {}

# the options of a word as a dict, an option that the word does not know
# being an error rather than ignored
proc taysize::layout::word_options {word arguments names} {
    if {[llength $arguments] % 2} {
        error "$word: option '[lindex $arguments end]' has no value"
    }
    foreach {key value} $arguments {
        if {$key ni $names} {
            error "$word: unknown option '$key', not one of $names"
        }
    }
    return [dict create {*}$arguments]
}

# row NAME KIND SIDE ITEMS ?taps 1?: a row of devices
# from left to right; an item is an instance, {INSTANCE prefer NET} for the
# net wanted at its outer end, {dummy INSTANCE NET}, or {optional INSTANCE
# ...}, the item {INSTANCE ...} when the circuit has that device and
# nothing otherwise.  SIDE is where the
# gates are.  A pmos row with taps has an ntap at each end, joined to the
# VDD rail next to it.
proc taysize::layout::words::row {name kind side items args} {
    upvar #0 taysize::layout::plan plan
    dict set plan rows $name [dict merge [dict create kind $kind side $side items $items] \
        [taysize::layout::word_options row $args {taps}]]
}

# stack ITEMS: rows, "tap", "rail" and "ring", from the bottom
proc taysize::layout::words::stack {items} {
    upvar #0 taysize::layout::plan plan
    dict set plan stack $items
}

# channel BELOW ABOVE NM: room added between two items
proc taysize::layout::words::channel {below above room} {
    upvar #0 taysize::layout::plan plan
    dict set plan channels "$below,$above" $room
}

# route NET ?layers {m2 m3}? ?edge top|bottom? ?symmetric 1? ?trunk 1?,
# in the order of routing; the image of a mirrored pair takes the
# mirror image of the route, a symmetric net is its own mirror image, and a
# net with a trunk climbs on Metal4 only at the centre column
proc taysize::layout::words::route {net args} {
    upvar #0 taysize::layout::plan plan
    dict set plan nets $net [dict merge [dict create layers {m2 m3}] \
        [taysize::layout::word_options route $args {layers edge symmetric trunk}]]
}

# apart NET OTHER WEIGHT: the cost of a track beside the other net
proc taysize::layout::words::apart {net other weight} {
    upvar #0 taysize::layout::plan plan
    dict set plan enemies "$net,$other" $weight
    dict set plan enemies "$other,$net" $weight
}

# mirror A B ...: pairs of nets that mirror about the cell's centre
proc taysize::layout::words::mirror {pairs} {
    upvar #0 taysize::layout::plan plan
    dict set plan mirror [dict create {*}$pairs]
    foreach {a b} $pairs {dict set plan mirror $b $a}
}

# cross NET BELOW ABOVE: a mirrored pair whose halves lie on both sides
# crosses in the channel between two rows, which must hold two tracks
proc taysize::layout::words::cross {net below above} {
    upvar #0 taysize::layout::plan plan
    dict set plan crossings $net [list $below $above]
}

# access NET ITEM ?SIDE?: via stacks from the Metal1 of a supply up to
# Metal4 pads labelled as ports of NET, mirrored about the centre where a
# place is free (supply_access); ITEM is
# "rail", the stack's VDD rail, or "ring" with SIDE bottom or top, a side
# of the VSS ring
proc taysize::layout::words::access {net item {side ""}} {
    upvar #0 taysize::layout::plan plan
    if {$item ni {rail ring}} {
        error "access: '$item' is no supply item, not rail or ring"
    }
    if {$item eq "rail" && $side ne ""} {
        error "access: the rail has no side, and '$side' was given"
    }
    if {$item eq "ring" && $side ni {bottom top}} {
        error "access: the ring's side is bottom or top, not '$side'"
    }
    dict lappend plan access [list $net $item $side]
}

# width NM: the cell's width
proc taysize::layout::words::width {value} {
    upvar #0 taysize::layout::plan plan
    dict set plan width $value
}

# BUILD

# the items of the stack that a row of the floorplan became: the row, or
# the parts of a folded row from the bottom
proc taysize::layout::row_parts {stack name} {
    if {$name in $stack} {return [list $name]}
    return [lmap item $stack {expr {[regexp "^$name\\d+\$" $item] ? $item : [continue]}}]
}

# the Metal1 that an access word reaches: {x0 y0 x1 y1}
proc taysize::layout::access_rail {access ports rails width height} {
    variable frame
    lassign $access net item side
    if {$net ni $ports} {
        error "access: $net is no port of the cell"
    }
    set owner [rail_net $item]
    if {$net ne $owner} {
        error "access: the $item carries $owner, not $net"
    }
    set ring [dict get $frame ring]
    if {$item eq "ring"} {
        set y0 [expr {$side eq "bottom" ? 0 : $height - $ring}]
        return [list $ring $y0 [expr {$width - $ring}] [expr {$y0 + $ring}]]
    }
    if {[llength $rails] != 1} {
        error "access: the stack has [llength $rails] rails, and the word reaches one"
    }
    return [lindex $rails 0]
}

proc taysize::layout::setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

proc taysize::layout::draw {cell floorplan} {
    variable plan
    set gds [setting TAYSIZE_GDS build/gds/$cell.gds]
    file delete -force $gds
    if {[catch {build $cell $floorplan $gds} message]} {
        # the drawing so far, for a look
        catch {
            file mkdir build/layout
            gds write build/layout/$cell.failed.gds
        }
        puts stderr "$cell layout: $message"
        puts stderr $::errorInfo
        file delete -force $gds
        exit 1
    }
    quit -noprompt
}

proc taysize::layout::build {cell floorplan gds} {
    variable plan
    variable magdir
    variable enemies
    set sizes_path [setting TAYSIZE_SIZES cells/$cell/$cell.sizes]
    set netlist_path [setting TAYSIZE_NETLIST build/netlist/$cell.spice]
    set routed [expr {[setting TAYSIZE_ROUTE 1] ne "0"}]
    if {![file isfile cells/floorplan.tcl]} {
        error "cells/floorplan.tcl is missing: it gives the column pitch that the cell's width follows"
    }
    source cells/floorplan.tcl
    set sizes [taysize::sizes::read $sizes_path]
    set netlist [read_netlist $netlist_path $cell]
    check_against_sizes $netlist $sizes $netlist_path
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]

    set plan [dict create rows {} stack {} channels {} nets {} enemies {} mirror {} crossings {} access {} \
        width [expr {2 * [nm $column_pitch_um]}]]
    namespace eval words $floorplan
    set width [dict get $plan width]
    set xc [expr {$width / 2}]

    set magdir [file join [file dirname [file dirname $gds]] mag]
    file mkdir $magdir [file dirname $gds]
    cellname create ${cell}_rows
    load ${cell}_rows
    drc off

    # ROWS
    # An nmos row may come up to the narrowed ring, and the Metal1 of its end
    # contacts, 20 nm outside its diffusion, keeps 0.22 um from the ring's,
    # the space of a wide Metal1 with a long run (M1.e).  A pmos row keeps
    # inside its well.
    variable frame
    set ring [dict get $frame ring]
    set nmos_room [expr {$width - 2 * max([dict get $frame ring_narrow] + 210, $ring + 220 - 20)}]
    set pmos_room [expr {$width - 2 * ($ring + [dict get $frame nwell_ring] + [dict get $frame nwell_pdiff])}]
    set mirror [dict get $plan mirror]
    set placed_instances {}
    set solved [dict create]
    set tapped {}
    dict for {name spec} [dict get $plan rows] {
        set slots [row_slots [dict get $spec items] $devices $sizes]
        if {[llength $slots] == 0} {
            error "the floorplan's row $name holds no device of $netlist_path"
        }
        foreach slot $slots {
            if {![dict get $slot dummy]} {
                lappend placed_instances [dict get $slot name]
            }
        }
        set kind [dict get $spec kind]
        set room [expr {$kind eq "nmos" ? $nmos_room : $pmos_room}]
        # a row with ntaps at its ends leaves them their room
        if {[dict exists $spec taps] && [dict get $spec taps]} {
            set room [expr {$width - 2 * ($ring + [dict get $frame nwell_ring] + [dict get $frame nwell_ntap] \
                + [dict get $frame tap] + [dict get $frame fet_tap])}]
        }
        set rows [fit_row $name $slots [dict get $spec side] $mirror $room]
        set index 0
        foreach row $rows {
            set row [spread_row $row $room]
            dict set row side [dict get $spec side]
            dict set row kind $kind
            set part [expr {[llength $rows] == 1 ? $name : "$name$index"}]
            dict set solved $part $row
            if {[dict exists $spec taps] && [dict get $spec taps]} {
                lappend tapped $part
            }
            incr index
        }
    }
    foreach instance [dict keys $devices] {
        if {$instance ni $placed_instances} {
            error "the floorplan of $cell places no $instance"
        }
    }
    # a folded row stands in the stack as its parts
    set stack {}
    foreach item [dict get $plan stack] {
        if {$item in {ring tap rail} || [dict exists $solved $item]} {
            lappend stack $item
        } else {
            for {set index 0} {[dict exists $solved $item$index]} {incr index} {
                lappend stack $item$index
            }
        }
    }

    # When no route is found, every gap of the stack grows by a track and
    # the cell is drawn again, at most twice; the committed sizes route at
    # the first attempt.
    set drawn ""
    foreach spare {0 420 840} {
        set attempt ${cell}_$spare
        cellname create $attempt
        load $attempt
        drc off
        shapes_reset
        set channels [dict get $plan channels]
        for {set i 0} {$i < [llength $stack] - 1} {incr i} {
            dict incr channels "[lindex $stack $i],[lindex $stack [expr {$i + 1}]]" $spare
        }
        if {[catch {
            # PLACEMENT
            set result [stack_rows $stack $solved $xc $channels]
            set placed [dict get $result rows]
            set height [dict get $result height]
            set frame_shapes [draw_frame $width $height $placed [dict get $result taps] [dict get $result rails] $tapped]
            puts "$cell: [um $width] x [um $height] um, area [format %.2f [expr {$width * $height / 1e6}]] um2"
            dict for {name row} $placed {
                puts "  row $name: ref [um [dict get $row ref]] diff [lmap v [dict get $row diff] {um $v}]"
                foreach slot [dict get $row slots] {
                    puts "    [dict get $slot name] w [dict get $slot fw] nf [dict get $slot nf] l [dict get $slot l] contacts [dict get $slot contact_nets]"
                }
            }

            # ROW WIRING
            set ringx [list $ring [expr {$width - $ring}]]
            set rowpins [dict create]
            dict for {name row} $placed {
                set rail [row_net $row]
                dict set rowpins $name [finish_row $row [list $rail] [dict get $row rail_y] \
                    [expr {$rail eq "VSS" ? $ringx : ""}] [dict get $row gate_rail_y]]
            }
            # rows whose gates face each other join their common gate nets on Metal1
            set pins {}
            set joined {}
            for {set i 0} {$i < [llength $stack] - 1} {incr i} {
                set lower [lindex $stack $i]
                set upper [lindex $stack [expr {$i + 1}]]
                if {![dict exists $placed $lower] || ![dict exists $placed $upper]} continue
                if {[dict get $placed $lower side] ne "up" || [dict get $placed $upper side] ne "down"} continue
                set top [expr {[dict get $placed $lower ref] + [lindex [dict get [dict get $placed $lower profile] m1] 1]}]
                set bottom [expr {[dict get $placed $upper ref] + [lindex [dict get [dict get $placed $upper profile] m1] 0]}]
                set pins [concat $pins [join_facing [dict get $rowpins $lower] [dict get $rowpins $upper] $top $bottom $mirror $width]]
                lappend joined $lower $upper
            }
            dict for {name list} $rowpins {
                if {$name ni $joined} {set pins [concat $pins $list]}
            }

            # ROUTING
            # a contact that two devices of a row share is one pin
            set bynet [dict create]
            set seen {}
            foreach pin $pins {
                set key [list [dict get $pin net] [spots $pin]]
                if {$key in $seen} continue
                lappend seen $key
                dict lappend bynet [dict get $pin net] $pin
            }
            # the rails as one pin each: the ring's sides, and the taps
            set rails [dict create VSS {} VDD {}]
            set routes [dict get $plan nets]
            foreach net {VSS VDD} {
                if {[dict exists $bynet $net] && ![dict exists $routes $net]} {
                    dict set routes $net [dict create layers {m2 m3}]
                }
            }
            set_grid $width $height $bynet
            clear_rails [dict get $frame_shapes rails]
            set tracks $taysize::layout::tracks
            set inside [lmap y $tracks {if {$y < $ring + 145 || $y > $height - $ring - 145} continue; set y}]
            dict set rails VSS [dict create net VSS kind rail out 0 \
                spots [list [list [expr {$ring / 2}] $inside] [list [expr {$width - $ring / 2}] $inside]]]
            set tapspots {}
            foreach t [concat [dict get $frame_shapes taps] [dict get $frame_shapes rails]] {
                lassign $t x0 y0 x1 y1
                foreach x $taysize::layout::columns {
                    if {$x - 105 >= $x0 && $x + 105 <= $x1} {
                        lappend tapspots [list $x [list [expr {($y0 + $y1) / 2 / 5 * 5}]]]
                    }
                }
            }
            dict set rails VDD [dict create net VDD kind rail out 0 spots $tapspots]
            foreach net {VSS VDD} {
                if {[dict exists $bynet $net]} {dict lappend bynet $net [dict get $rails $net]}
            }
            dict for {net list} $bynet {
                if {![dict exists $routes $net] && [llength $list] > 1} {
                    error "net $net has [llength $list] pins and no route in the floorplan"
                }
            }
            # a net with one pin and no port needs no route
            set order [dict create]
            dict for {net options} $routes {
                if {![dict exists $bynet $net]} {
                    error "the floorplan routes $net, which has no pin"
                }
                dict set order $net $options
            }
            set enemies [dict get $plan enemies]
            set taysize::layout::mirrors [dict get $plan mirror]
            set taysize::layout::crossings [dict create]
            dict for {net rows} [dict get $plan crossings] {
                lassign $rows below above
                # a folded row meets the channel with its top or bottom part
                set below [lindex [row_parts $stack $below] end]
                set above [lindex [row_parts $stack $above] 0]
                foreach row [list $below $above] {
                    if {![dict exists $placed $row]} {error "the floorplan crosses $net at row $row, which it does not place whole"}
                }
                set ylo [expr {[dict get $placed $below ref] + [lindex [dict get [dict get $placed $below profile] m1] 1]}]
                set yhi [expr {[dict get $placed $above ref] + [lindex [dict get [dict get $placed $above profile] m1] 0]}]
                dict set taysize::layout::crossings $net [list $ylo $yhi]
            }
            dict for {net span} $taysize::layout::crossings {
                spread_channel {*}$span
            }
            set taysize::layout::symmetric {}
            set taysize::layout::trunks {}
            dict for {net options} $order {
                if {[dict exists $options symmetric] && [dict get $options symmetric]} {
                    lappend taysize::layout::symmetric $net
                }
                if {[dict exists $options trunk] && [dict get $options trunk]} {
                    lappend taysize::layout::trunks $net
                }
            }
            set places [dict create]
            if {$routed} {
                set places [route_grid $order $bynet $height]
                puts "$cell: [llength $taysize::layout::tracks] tracks at [lmap y $taysize::layout::tracks {um $y}] um, [llength $taysize::layout::columns] columns"
            }

            # PORTS
            if {$routed} {
                set tap [lindex [concat [dict get $frame_shapes rails] [dict get $frame_shapes taps]] 0]
                dict set places VSS [list m1 $ring 0 [expr {$width - $ring}] $ring]
                dict set places VDD [concat m1 $tap]
                set pads {}
                foreach access [dict get $plan access] {
                    set net [lindex $access 0]
                    set rail [access_rail $access $ports [dict get $frame_shapes rails] $width $height]
                    foreach pad [supply_access $net $rail] {
                        lappend pads $net $pad
                    }
                }
                label_ports $ports $places
                foreach {net pad} $pads {
                    label_port $net m4 {*}$pad
                }
            }
        } message]} {
            if {![string match "router:*" $message]} {error $message $::errorInfo}
            puts "$cell: $message; the gaps grow by [expr {$spare + 420}] nm"
            continue
        }
        set drawn $attempt
        break
    }
    if {$drawn eq ""} {
        error "no route in any of the attempts: $message"
    }
    cellname rename $drawn $cell
    load $cell

    # CHECK AND OUTPUT
    set count [drc_count]
    # an unrouted drawing is for looking at, and Magic's DRC is not asked of it
    if {!$routed} {
        gds write $gds
        return
    }
    if {$count != 0} {
        error "Magic's DRC finds $count errors in $cell"
    }
    cellname filepath $cell $magdir
    save
    gds write $gds
}

# Magic's DRC of the loaded cell: prints the count and the first places of
# each rule, and returns the count
proc taysize::layout::drc_count {} {
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "magic drc: $count"
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes] x $why: [lmap b [lrange $boxes 0 2] {lmap v $b {format %.3f $v}}]"
    }
    return $count
}
