# Runs inside xschem in batch mode (see the Makefile's netlist target), with
# taysize(mode) netlist or save, taysize(schematic), taysize(sizes) and
# taysize(netlist) set by --tcl. Paths are relative to the project's root.

namespace eval taysize {
    variable symbols {nmos sg13_lv_nmos.sym pmos sg13_lv_pmos.sym}
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable wiring_types {ipin opin iopin label logo noconn}
}

# The one place where names meet: a sizes line names the schematic instance
# (MNIN_L), and xschem writes it to SPICE with the symbol's prefix (XMNIN_L).
# Matching ignores case as SPICE does.
proc taysize::instance_key {name} {
    return [string toupper $name]
}

# Decimal microns to integer nanometres, or "" when off the 1 nm grid
proc taysize::nanometres {text} {
    if {![regexp {^([0-9]+)(?:\.([0-9]{1,3}))?$} $text -> whole fraction]} {
        return ""
    }
    set fraction [string range "${fraction}000" 0 2]
    return [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
}

proc taysize::microns {nanometres} {
    set text [format %.3f [expr {$nanometres / 1000.0}]]
    regsub {0$} $text {} text
    return ${text}u
}

proc taysize::read_sizes {path} {
    if {![file isfile $path]} {
        error "sizes file $path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set sizes [dict create]
    set number 0
    foreach line $lines {
        incr number
        regsub {#.*$} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set where "$path:$number"
        if {[llength $fields] != 5} {
            error "$where: expected 'instance kind finger_width_um fingers length_um', got '[string trim $line]'"
        }
        lassign $fields instance kind finger_width fingers length
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $instance]} {
            error "$where: bad instance name '$instance'"
        }
        if {$kind ni {nmos pmos}} {
            error "$where: kind '$kind' is neither nmos nor pmos"
        }
        set finger_nm [nanometres $finger_width]
        if {$finger_nm eq "" || $finger_nm % 10 != 0 || $finger_nm < 150} {
            error "$where: finger width '$finger_width' is not a multiple of 0.01 um of at least 0.15 um"
        }
        if {![regexp {^[1-9][0-9]*$} $fingers]} {
            error "$where: finger count '$fingers' is not a positive integer"
        }
        set length_nm [nanometres $length]
        if {$length_nm eq "" || $length_nm % 5 != 0 || $length_nm < 130} {
            error "$where: length '$length' is not a multiple of 0.005 um of at least 0.13 um"
        }
        set key [instance_key $instance]
        if {[dict exists $sizes $key]} {
            error "$where: instance $instance is sized twice"
        }
        dict set sizes $key [dict create name $instance kind $kind line $where \
            w [microns [expr {$finger_nm * $fingers}]] \
            l [microns $length_nm] ng $fingers]
    }
    if {[dict size $sizes] == 0} {
        error "$path holds no sizes"
    }
    return $sizes
}

proc taysize::apply_sizes {sizes} {
    variable symbols
    variable models
    variable wiring_types
    set problems {}
    set seen {}
    set sized 0
    for {set index 0} {$index < [xschem get instances]} {incr index} {
        set name [xschem getprop instance $index name]
        set symbol [xschem getprop instance $index cell::name]
        set type [xschem getprop instance $index cell::type]
        if {$type in $wiring_types} {
            continue
        }
        set key [instance_key $name]
        if {$key in $seen} {
            lappend problems "instance name $name is used twice in the schematic"
            continue
        }
        lappend seen $key
        if {$type eq "missing"} {
            lappend problems "symbol $symbol of $name is missing"
            continue
        }
        if {$type ni {nmos pmos}} {
            lappend problems "instance $name ($symbol, type $type) is no device that a sizes file can size"
            continue
        }
        if {![dict exists $sizes $key]} {
            lappend problems "device $name of the schematic has no sizes line"
            continue
        }
        set size [dict get $sizes $key]
        set kind [dict get $size kind]
        if {[file tail $symbol] ne [dict get $symbols $kind]} {
            lappend problems "[dict get $size line]: $name is $symbol in the schematic, not $kind"
            continue
        }
        set model [xschem getprop instance $name model]
        if {$model ne [dict get $models $kind]} {
            lappend problems "$name has model '$model', not [dict get $models $kind]"
            continue
        }
        set multiplier [xschem getprop instance $name m]
        if {$multiplier ni {"" 1}} {
            lappend problems "$name has m=$multiplier, which the sizes file cannot express"
            continue
        }
        foreach property {w l ng} {
            xschem setprop instance $name $property [dict get $size $property] fast
        }
        incr sized
    }
    dict for {key size} $sizes {
        if {$key ni $seen} {
            lappend problems "[dict get $size line]: instance [dict get $size name] is missing in the schematic"
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return $sized
}

proc taysize::write_netlist {schematic sizes_path path} {
    global netlist_dir
    file mkdir [file dirname $path]
    file delete $path
    set netlist_dir [file normalize [file dirname $path]]
    xschem set netlist_name [file tail $path]
    # In a script xschem prints no netlist errors, it only returns 1
    if {[xschem netlist -noalert] != 0} {
        error "xschem found errors in $schematic, such as shorted nets (netlist it with xschem -n to see them)"
    }
    if {![file isfile $path]} {
        error "xschem wrote no netlist to $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string match "*IS MISSING*" $text]} {
        error "symbols of $schematic are missing, see the 'IS MISSING' lines of $path"
    }
    # xschem writes absolute paths, which differ between copies of the project
    set text [string map [list "[pwd]/" ""] $text]
    set channel [open $path w]
    puts $channel "** Generated by lib/taysize/schematic.tcl in xschem from $schematic and $sizes_path, do not edit"
    puts -nonewline $channel $text
    close $channel
}

proc taysize::main {} {
    global taysize top_is_subckt
    foreach key {mode schematic sizes netlist} {
        if {![info exists taysize($key)]} {
            error "taysize($key) is not set (pass it with --tcl)"
        }
    }
    if {$taysize(mode) ni {netlist save}} {
        error "taysize(mode) is '$taysize(mode)', not netlist or save"
    }
    if {![file isfile $taysize(schematic)]} {
        error "schematic $taysize(schematic) not found"
    }
    set sizes [read_sizes $taysize(sizes)]
    xschem load [file normalize $taysize(schematic)]
    if {[xschem get schname] ne [file normalize $taysize(schematic)]} {
        error "xschem did not load $taysize(schematic)"
    }
    set count [apply_sizes $sizes]
    set top_is_subckt 1
    write_netlist $taysize(schematic) $taysize(sizes) $taysize(netlist)
    if {$taysize(mode) eq "save"} {
        xschem saveas [file normalize $taysize(schematic)] schematic
    }
    puts "schematic.tcl: sized $count devices, wrote $taysize(netlist)"
}

# A Tcl error in an xschem script still exits 0, so every error exits 1 here
if {[catch {taysize::main} message]} {
    puts stderr "schematic.tcl: ERROR: $message"
    exit 1
}
exit 0
