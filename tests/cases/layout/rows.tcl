source [file join [file dirname [info script]] .. .. .. lib taysize layout cell.tcl]

# The devices and sizes of a made-up circuit, a line per instance:
# NAME KIND FINGER_WIDTH FINGERS LENGTH DRAIN GATE SOURCE
proc circuit {lines} {
    set ::devices [dict create]
    set ::sizes [dict create]
    foreach line [split [string trim $lines] \n] {
        lassign $line name kind fw nf l d g s
        dict set ::devices $name [dict create kind $kind d $d g $g s $s]
        dict set ::sizes $name [dict create kind $kind fw $fw nf $nf l $l]
    }
}

proc slots {items} {
    return [taysize::layout::row_slots $items $::devices $::sizes]
}

# the device that a slot joins in series, or "-"
proc joins {slot} {
    return [expr {[dict exists $slot joins] ? [dict get $slot joins] : "-"}]
}

# Each part of a fitted row: its count of unshared series pairs, and for every slot
# its fingers, contact nets, the device it joins, and the centres of its
# first and last contacts
proc show {rows} {
    set index 0
    foreach row $rows {
        set slots [dict get $row slots]
        puts "row part $index unshared [llength [taysize::layout::unshared $slots]]"
        foreach slot $slots {
            set contacts [dict get $slot geometry contacts]
            set from [expr {[dict get $slot x] + ([lindex $contacts 0 0] + [lindex $contacts 0 2]) / 2}]
            set to [expr {[dict get $slot x] + ([lindex $contacts end 0] + [lindex $contacts end 2]) / 2}]
            puts "row slot [dict get $slot name] nf [dict get $slot nf] contacts [dict get $slot contact_nets] joins [joins $slot] from $from to $to"
        }
        incr index
    }
}

# Draws a row of one part in a cell of its own, prints its contact nets,
# the pins that finish_row returns and Magic's DRC count, and extracts it
# flat to FOLDER/row.spice
proc draw_row {items folder} {
    set rows [taysize::layout::fit_row stack [slots $items] up {} 20000]
    if {[llength $rows] != 1} {
        error "the row folds in [llength $rows] parts"
    }
    set row [lindex $rows 0]
    cellname create row
    load row
    drc off
    taysize::layout::shapes_reset
    dict set row side up
    dict set row slots [taysize::layout::place_row $row 0 0 stack]
    foreach slot [dict get $row slots] {
        puts "contacts [dict get $slot name] [dict get $slot contact_nets]"
    }
    foreach pin [taysize::layout::finish_row $row VSS "" ""] {
        puts "pin [dict get $pin kind] [dict get $pin net]"
    }
    select top cell
    drc on
    drc check
    drc catchup
    puts "drc [drc list count total]"
    cellname filepath row $taysize::layout::magdir
    save
    file mkdir $folder
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -p $folder -o [file join $folder row.spice]
}
