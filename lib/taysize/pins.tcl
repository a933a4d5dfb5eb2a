namespace eval taysize::pins {
    # the symbol's pin directions as the netlist's PININFO writes them
    variable directions {in I out O inout B}
}

# XSCHEM FILE
#
# The records of an xschem file as {line fields}: a record is one line,
# except that a field in braces may span lines. Inside it, braces nest and
# a backslash escapes the next character.

proc taysize::pins::records {path text} {
    set records {}
    set length [string length $text]
    set index 0
    set line 1
    while {$index < $length} {
        set start $line
        set fields {}
        while {$index < $length} {
            set char [string index $text $index]
            if {$char eq "\n"} {
                incr index
                incr line
                break
            }
            if {[string is space $char]} {
                incr index
                continue
            }
            if {$char eq "\{"} {
                set field ""
                incr index
                set depth 1
                while {$index < $length} {
                    set char [string index $text $index]
                    incr index
                    if {$char eq "\\" && $index < $length} {
                        set next [string index $text $index]
                        incr index
                        if {$next eq "\n"} {incr line}
                        append field $char $next
                        continue
                    }
                    if {$char eq "\{"} {
                        incr depth
                    } elseif {$char eq "\}" && [incr depth -1] == 0} {
                        break
                    }
                    if {$char eq "\n"} {incr line}
                    append field $char
                }
                if {$depth > 0} {
                    taysize::fail "$path:$start: a brace that is never closed"
                }
                lappend fields $field
                continue
            }
            set end $index
            while {$end < $length && ![string is space [string index $text $end]]} {
                incr end
            }
            lappend fields [string range $text $index [expr {$end - 1}]]
            set index $end
        }
        if {[llength $fields] > 0} {
            lappend records [list $start $fields]
        }
    }
    return $records
}

# The attributes of a record as a dict: key=value words, a value perhaps
# in double quotes with \" inside
proc taysize::pins::attributes {where text} {
    set attributes [dict create]
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=("(?:[^"\\]|\\.)*"|[^\s"]*)\s*(.*)$} $rest -> key value rest]} {
            taysize::fail "$where: unreadable attributes '[string range $rest 0 40]'"
        }
        if {[string index $value 0] eq "\""} {
            set value [string map {\\\" \" \\\\ \\} [string range $value 1 end-1]]
        }
        if {[dict exists $attributes $key]} {
            taysize::fail "$where: attribute $key is given twice"
        }
        dict set attributes $key $value
    }
    return $attributes
}

# SYMBOL
#
# read_symbol returns the pins of an xschem symbol in the order in which
# xschem writes them on the subcircuit's .subckt line, as a list of
# {name NAME direction I|O|B line N}. xschem 3.4.7 writes the pin boxes
# (B records on layer 5) in the order of the file, or sorted by
# sim_pinnumber when every pin has one; it ignores sim_pinnumber when only
# some pins have it, which this reader refuses as a trap.

proc taysize::pins::read_symbol {path} {
    variable directions
    set records [records $path [taysize::read_text $path]]
    lassign [lindex $records 0] line fields
    if {[lindex $fields 0] ne "v" || ![string match "xschem version=*" [lindex $fields 1]]} {
        taysize::fail "$path: not an xschem file, whose first line is 'v {xschem version=...}'"
    }
    set format ""
    set pins {}
    foreach record $records {
        lassign $record line fields
        set where "$path:$line"
        switch -- [lindex $fields 0] {
            K {
                set properties [attributes $where [lindex $fields 1]]
                if {![dict exists $properties type] || [dict get $properties type] ne "subcircuit"} {
                    taysize::fail "$where: the symbol is no subcircuit (type=subcircuit)"
                }
                if {[dict exists $properties format]} {
                    set format [dict get $properties format]
                }
            }
            B {
                if {[lindex $fields 1] ne "5"} continue
                if {[llength $fields] != 7} {
                    taysize::fail "$where: a pin is 'B 5 x1 y1 x2 y2 {attributes}', not '[join $fields]'"
                }
                foreach corner [lrange $fields 2 5] {
                    if {![string is double -strict $corner]} {
                        taysize::fail "$where: pin corner '$corner' is no number"
                    }
                }
                set pin [attributes $where [lindex $fields 6]]
                if {![dict exists $pin name] || [dict get $pin name] eq ""} {
                    taysize::fail "$where: a pin without a name"
                }
                set name [dict get $pin name]
                if {![dict exists $pin dir] || ![dict exists $directions [dict get $pin dir]]} {
                    set given [expr {[dict exists $pin dir] ? "'[dict get $pin dir]'" : "none"}]
                    taysize::fail "$where: pin $name has direction $given, not in, out or inout"
                }
                if {[dict exists $pin spice_ignore]} {
                    taysize::fail "$where: pin $name has spice_ignore, which this reader does not follow"
                }
                foreach other $pins {
                    if {[dict get $other name] eq $name} {
                        taysize::fail "$where: pin $name is drawn twice, also on line [dict get $other line]"
                    }
                }
                set entry [dict create name $name direction [dict get $directions [dict get $pin dir]] line $line]
                if {[dict exists $pin sim_pinnumber]} {
                    set number [dict get $pin sim_pinnumber]
                    if {![string is integer -strict $number]} {
                        taysize::fail "$where: pin $name has sim_pinnumber '$number', no whole number"
                    }
                    dict set entry number $number
                }
                lappend pins $entry
            }
        }
    }
    if {$format eq ""} {
        taysize::fail "$path: the symbol has no format attribute"
    }
    if {![regexp {@pinlist\M} $format]} {
        taysize::fail "$path: format '$format' has no @pinlist, and this reader follows only @pinlist"
    }
    if {[llength $pins] == 0} {
        taysize::fail "$path: the symbol has no pins (B 5 records)"
    }
    set numbered [lmap pin $pins {expr {[dict exists $pin number] ? [dict get $pin name] : [continue]}}]
    if {[llength $numbered] == 0} {
        return $pins
    }
    if {[llength $numbered] < [llength $pins]} {
        set unnumbered [lmap pin $pins {expr {[dict exists $pin number] ? [continue] : [dict get $pin name]}}]
        taysize::fail "$path: pins $numbered have sim_pinnumber and $unnumbered have none, and xschem then ignores it"
    }
    set seen [dict create]
    foreach pin $pins {
        set number [dict get $pin number]
        if {[dict exists $seen $number]} {
            taysize::fail "$path: pins [dict get $seen $number] and [dict get $pin name] have sim_pinnumber $number"
        }
        dict set seen $number [dict get $pin name]
    }
    set sorted [lsort -integer -index 0 [lmap pin $pins {list [dict get $pin number] $pin}]]
    return [lmap pair $sorted {lindex $pair 1}]
}

# SUBCIRCUIT
#
# read_subckt returns the ports of one .subckt of a netlist that xschem
# wrote, in their order, with the directions of the *.PININFO line that
# follows it: {ports {..} directions {PORT I|O|B}}.

proc taysize::pins::read_subckt {path cell} {
    set text [taysize::read_text $path]
    set ports ""
    set number 0
    set lines [split $text \n]
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
            set ports [lrange $fields 2 end]
            break
        }
    }
    if {$ports eq ""} {
        taysize::fail "$path has no .subckt $cell with ports"
    }
    set info [string trim [lindex $lines $number]]
    if {![string match {\*.PININFO *} $info]} {
        taysize::fail "$path:[expr {$number + 1}]: no *.PININFO line after the .subckt $cell line"
    }
    set directions [dict create]
    foreach word [lrange [regexp -all -inline {\S+} $info] 1 end] {
        if {![regexp {^([^:]+):([IOB])$} $word -> port direction]} {
            taysize::fail "$path:[expr {$number + 1}]: unreadable PININFO entry '$word', not PORT:I, PORT:O or PORT:B"
        }
        if {[dict exists $directions $port]} {
            taysize::fail "$path:[expr {$number + 1}]: PININFO gives $port twice"
        }
        dict set directions $port $direction
    }
    if {[lsort [dict keys $directions]] ne [lsort $ports]} {
        taysize::fail "$path:[expr {$number + 1}]: PININFO names [dict keys $directions], and the .subckt line $ports"
    }
    return [dict create ports $ports directions $directions]
}

# COMPARISON

# the ways in which a symbol's pins differ from a subcircuit's ports
proc taysize::pins::differences {pins subckt} {
    set problems {}
    set ports [dict get $subckt ports]
    set directions [dict get $subckt directions]
    set names [lmap pin $pins {dict get $pin name}]
    foreach port $ports {
        if {$port ni $names} {
            lappend problems "port $port of the netlist has no pin in the symbol"
        }
    }
    foreach pin $pins {
        set name [dict get $pin name]
        if {$name ni $ports} {
            lappend problems "pin $name of the symbol (line [dict get $pin line]) is no port of the netlist"
        } elseif {[dict get $pin direction] ne [dict get $directions $name]} {
            lappend problems "pin $name is [dict get $pin direction] in the symbol (line [dict get $pin line]) and [dict get $directions $name] in the netlist"
        }
    }
    if {[llength $problems] == 0 && $names ne $ports} {
        lappend problems "the symbol orders its pins $names, and the netlist its ports $ports"
    }
    return $problems
}

# COMMAND LINE

proc taysize::pins::main {arguments} {
    set usage "usage: taysize pins SYMBOL NETLIST ..."
    if {[llength $arguments] < 2 || [string match -* [lindex $arguments 0]]} {
        taysize::fail $usage
    }
    set arguments [lassign $arguments symbol]
    set cell [file rootname [file tail $symbol]]
    set pins [read_symbol $symbol]
    set problems {}
    foreach netlist $arguments {
        foreach problem [differences $pins [read_subckt $netlist $cell]] {
            lappend problems "$netlist: $problem"
        }
    }
    if {[llength $problems] > 0} {
        taysize::fail "$symbol does not agree with its netlists:\n  [join $problems "\n  "]"
    }
    puts [format "%-6s %-4s %s" pin dir line]
    foreach pin $pins {
        puts [format "%-6s %-4s %s" [dict get $pin name] [dict get $pin direction] [dict get $pin line]]
    }
    puts "$symbol: [llength $pins] pins in the order of [join $arguments {, }]"
}
