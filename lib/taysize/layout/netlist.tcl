namespace eval taysize::layout {
    namespace export read_netlist check_against_sizes
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
}

# CONNECTIVITY
#
# read_netlist returns the ports and devices of one .subckt of a netlist
# that the build wrote: {ports {..} devices {NAME {kind d g s b w_nm l_nm ng}}},
# with NAME the schematic's instance name in upper case (XMNIN_L gives MNIN_L).
# A line that it cannot read is an error, never a skip.

proc taysize::layout::read_netlist {path cell} {
    variable models
    if {![file isfile $path]} {
        error "netlist $path not found: the build writes it from the schematic before the layout"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    # continuation lines
    regsub -all {\n\+} $text { } text
    set inside 0
    set ports ""
    set devices [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} continue
        set first [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
                set inside 1
                set ports [lrange $fields 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 2
            break
        }
        if {[string index $first 0] ne "x" || [llength $fields] < 6} {
            error "$path:$number: not a device line of $cell: [string trim $line]"
        }
        lassign $fields name d g s b model
        if {![dict exists $models $model]} {
            error "$path:$number: $name is a $model, which the layout cannot draw"
        }
        set params [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([a-z]+)=(\S+)$} [string tolower $field] -> key value]} {
                error "$path:$number: unreadable parameter '$field' of $name"
            }
            dict set params $key $value
        }
        foreach key {w l ng} {
            if {![dict exists $params $key]} {
                error "$path:$number: $name has no $key"
            }
        }
        if {[dict exists $params m] && [dict get $params m] ne "1"} {
            error "$path:$number: $name has m=[dict get $params m], which the layout does not draw"
        }
        set key [taysize::sizes::key [string range $name 1 end]]
        if {[dict exists $devices $key]} {
            error "$path:$number: $name is given twice"
        }
        dict set devices $key [dict create kind [dict get $models $model] \
            d $d g $g s $s b $b \
            w_nm [length_nm [dict get $params w] $path:$number] \
            l_nm [length_nm [dict get $params l] $path:$number] \
            ng [dict get $params ng] line $path:$number]
    }
    if {$inside == 0} {
        error "$path has no .subckt $cell"
    }
    if {$inside == 1} {
        error "$path: .subckt $cell has no .ends"
    }
    if {[dict size $devices] == 0} {
        error "$path: .subckt $cell holds no device"
    }
    return [dict create ports $ports devices $devices]
}

# a SPICE length such as 8.00u or 0.13u in integer nm
proc taysize::layout::length_nm {value where} {
    if {![regexp {^([0-9]*\.?[0-9]+)u$} [string tolower $value] -> number]} {
        error "$where: length '$value' is not in microns"
    }
    return [expr {round($number * 1000.0)}]
}

# The netlist and the sizes file must describe the same devices; a
# netlist left from other sizes is an error.
proc taysize::layout::check_against_sizes {netlist sizes netlist_path} {
    set devices [dict get $netlist devices]
    dict for {key size} $sizes {
        set line [dict get $size line]
        if {![dict exists $devices $key]} {
            error "$line: [dict get $size name] is not in $netlist_path"
        }
        set device [dict get $devices $key]
        if {[dict get $device kind] ne [dict get $size kind]} {
            error "$line: [dict get $size name] is a [dict get $device kind] in $netlist_path, not [dict get $size kind]"
        }
        set width [expr {[dict get $size fw_nm] * [dict get $size nf]}]
        if {[dict get $device w_nm] != $width || [dict get $device l_nm] != [dict get $size l_nm] \
                || [dict get $device ng] != [dict get $size nf]} {
            error "$line: $netlist_path has [dict get $size name] at w [dict get $device w_nm] nm l [dict get $device l_nm] nm ng [dict get $device ng], not the sizes file's: build the netlist from the same sizes"
        }
        set bulk [expr {[dict get $size kind] eq "nmos" ? "VSS" : "VDD"}]
        if {[dict get $device b] ne $bulk} {
            error "[dict get $device line]: the bulk of [dict get $size name] is [dict get $device b], and the layout ties it to $bulk"
        }
    }
    dict for {key device} $devices {
        if {![dict exists $sizes $key]} {
            error "[dict get $device line]: $key has no line in the sizes file"
        }
    }
}
