namespace eval taysize::wiring {
    variable usage "usage: taysize wiring NETLIST \[--out FILE\]
       taysize wiring NETLIST --scale NET,NET=FACTOR --out FILE"

    # The scale suffixes that a capacitance may carry. SPICE reads M as milli
    # and F as femto, and ignores letters after the suffix, so 1.2fF is 1.2f.
    variable suffixes {meg 1e6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc taysize::wiring::main {arguments} {
    set options [parse $arguments]
    set path [dict get $options netlist]
    set netlist [read_netlist $path]
    if {[dict exists $options nets]} {
        set nets [dict get $options nets]
        set factor [dict get $options factor]
        set out [dict get $options out]
        lassign [scaled $netlist $nets $factor] text count
        taysize::write_atomic $out $text
        set action [expr {$factor == 0 ? "removed" : "scaled by [format %g $factor]"}]
        puts "wrote $out with $count capacitors on [join $nets {, }] $action"
        return
    }
    set text [report $netlist $path]
    if {[dict exists $options out]} {
        taysize::write_atomic [dict get $options out] $text
        puts "wrote [dict get $options out]"
    } else {
        puts -nonewline $text
    }
}

# ARGUMENTS
proc taysize::wiring::parse {arguments} {
    variable usage
    variable number
    set arguments [lassign $arguments netlist]
    if {$netlist eq "" || [string match -* $netlist]} {
        taysize::fail "give the netlist first\n$usage"
    }
    set options [dict create netlist $netlist]
    dict for {option value} [taysize::options $arguments {--out --scale} $usage] {
        switch -- $option {
            --out {
                if {$value eq "" || [string match -* $value]} {
                    taysize::fail "--out '$value' is not a file name"
                }
                dict set options out $value
            }
            --scale {
                if {![regexp {^([^=]+)=([^=]*)$} $value -> names factor]
                    || ![regexp "^$number\$" $factor]} {
                    taysize::fail "--scale '$value' is not NET,NET=FACTOR"
                }
                set factor [scan $factor %g]
                if {$factor < 0 || $factor > 1e300} {
                    taysize::fail "--scale '$value' needs a factor of 0 or more"
                }
                set nets {}
                foreach name [split $names ,] {
                    if {![regexp {^[^\s,]+$} $name]} {
                        taysize::fail "--scale '$value' has an empty or spaced net name"
                    }
                    if {[string tolower $name] ni [lmap net $nets {string tolower $net}]} {
                        lappend nets $name
                    }
                }
                dict set options nets $nets
                dict set options factor $factor
            }
        }
    }
    if {[dict exists $options nets]} {
        if {![dict exists $options out]} {
            taysize::fail "--scale needs --out, the copy to write\n$usage"
        }
        if {[file normalize [dict get $options out]] eq [file normalize $netlist]} {
            taysize::fail "--out would replace the netlist itself"
        }
    }
    return $options
}

# NETLIST
# Returns the netlist's physical lines, its subcircuit's name and its
# capacitors, each with its name, two nodes, farads and the lines it spans
proc taysize::wiring::read_netlist {path} {
    set netlist [taysize::flat_subcircuit $path read]
    set capacitors {}
    foreach entry [dict get $netlist entries] {
        if {[string index [dict get $entry keyword] 0] ne "c"} continue
        set first [dict get $entry first]
        set fields [dict get $entry fields]
        switch [dict get $entry place] {
            before {taysize::fail "$path:$first: capacitor [lindex $fields 0] comes before any .subckt"}
            after {taysize::fail "$path:$first: capacitor [lindex $fields 0] lies after .ends"}
        }
        if {[llength $fields] != 4} {
            taysize::fail "$path:$first: capacitor [lindex $fields 0] has [llength $fields] fields,\
                expected a name, two nodes and a value"
        }
        lassign $fields name a b value
        if {[catch {farads $value} farads]} {
            taysize::fail "$path:$first: cannot read the value '$value' of capacitor $name"
        }
        lappend capacitors [dict create name $name nodes [list $a $b] farads $farads \
            first $first last [dict get $entry last]]
    }
    taysize::subcircuit_closed $netlist
    set subcircuit [dict get $netlist subcircuit]
    if {[llength $capacitors] == 0} {
        taysize::fail "$path: no capacitor in .subckt $subcircuit"
    }
    return [dict create lines [dict get $netlist lines] subcircuit $subcircuit capacitors $capacitors]
}

# A capacitance in SPICE notation, in farads
proc taysize::wiring::farads {text} {
    variable suffixes
    variable number
    if {![regexp -nocase "^($number)(?:(meg|\[munpfa\])(\[a-z\]*))?\$" $text -> mantissa suffix unit]} {
        error "not a number"
    }
    # SPICE reads 1mil as 25.4 um, not 1 milli
    if {[string equal -nocase $suffix m] && [string match -nocase il* $unit]} {
        error "mil is no capacitance"
    }
    set value [scan $mantissa %g]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
    }
    if {$value < 0 || $value > 1e300} {
        error "not a capacitance"
    }
    return $value
}

# TABLES
proc taysize::wiring::femto {farads} {
    return [format %.3f [expr {$farads * 1e15}]]
}

# Sorts rows of the form {farads label ...} largest first, equal ones by label
proc taysize::wiring::ranked {rows} {
    return [lsort -real -decreasing -index 0 [lsort -dictionary -index 1 $rows]]
}

proc taysize::wiring::report {netlist path} {
    set spelling [dict create]
    set pairs [dict create]
    set counts [dict create]
    set nets [dict create]
    set same {}
    set total 0.0
    set count 0
    foreach capacitor [dict get $netlist capacitors] {
        set keys {}
        foreach node [dict get $capacitor nodes] {
            set key [string tolower $node]
            if {![dict exists $spelling $key]} {
                dict set spelling $key $node
            }
            lappend keys $key
        }
        set farads [dict get $capacitor farads]
        lassign $keys a b
        if {$a eq $b} {
            lappend same [list $farads [dict get $capacitor name] $a]
            continue
        }
        set pair [lsort $keys]
        if {![dict exists $pairs $pair]} {
            dict set pairs $pair 0.0
            dict set counts $pair 0
        }
        dict set pairs $pair [expr {[dict get $pairs $pair] + $farads}]
        dict incr counts $pair
        foreach key $keys {
            if {![dict exists $nets $key]} {
                dict set nets $key [list 0.0 0]
            }
            lassign [dict get $nets $key] sum number
            dict set nets $key [list [expr {$sum + $farads}] [incr number]]
        }
        set total [expr {$total + $farads}]
        incr count
    }

    set lines [list "# Wiring of $path, generated by bin/taysize wiring" ""]
    set noun [expr {$count == 1 ? "capacitor" : "capacitors"}]
    lappend lines "Subcircuit [dict get $netlist subcircuit] holds $count $noun on [dict size $nets] nets." \
        "" "The total wiring is [femto $total] fF." ""

    lappend lines "## By net pair" "" \
        "| net | net | capacitors | capacitance (fF) |" "| --- | --- | --- | --- |"
    set rows {}
    dict for {pair farads} $pairs {
        set label [join [lmap key $pair {dict get $spelling $key}] " | "]
        lappend rows [list $farads $label [dict get $counts $pair]]
    }
    foreach row [ranked $rows] {
        lassign $row farads label number
        lappend lines "| $label | $number | [femto $farads] |"
    }

    lappend lines "" "## By net" "" \
        "Each capacitor counts on both of its nets, so this column adds up to twice the total." "" \
        "| net | capacitors | capacitance (fF) |" "| --- | --- | --- |"
    set rows {}
    dict for {key entry} $nets {
        lassign $entry farads number
        lappend rows [list $farads [dict get $spelling $key] $number]
    }
    foreach row [ranked $rows] {
        lassign $row farads label number
        lappend lines "| $label | $number | [femto $farads] |"
    }

    lappend lines "" "## Both ends on one net" ""
    if {[llength $same] == 0} {
        lappend lines "No capacitor has both ends on one net."
    } else {
        lappend lines "These capacitors hold no charge and are left out of the tables above." "" \
            "| capacitor | net | capacitance (fF) |" "| --- | --- | --- |"
        foreach row [ranked $same] {
            lassign $row farads name key
            lappend lines "| $name | [dict get $spelling $key] | [femto $farads] |"
        }
    }
    return [join $lines \n]\n
}

# SCALED COPY
# Returns the netlist's text with every capacitor on one of the nets scaled,
# and the number of such capacitors. A scaled capacitor is written on one
# line, in place of all the lines it spanned.
proc taysize::wiring::scaled {netlist nets factor} {
    set wanted [lmap net $nets {string tolower $net}]
    set found [dict create]
    set changed [dict create]
    foreach capacitor [dict get $netlist capacitors] {
        set touched 0
        foreach node [dict get $capacitor nodes] {
            set key [string tolower $node]
            if {$key in $wanted} {
                dict set found $key 1
                set touched 1
            }
        }
        if {$touched} {
            dict set changed [dict get $capacitor first] $capacitor
        }
    }
    set missing [lmap net $nets {
        if {[dict exists $found [string tolower $net]]} continue
        set net
    }]
    if {[llength $missing] > 0} {
        taysize::fail "no capacitor on [join $missing {, }]"
    }
    set text [taysize::replace_elements [dict get $netlist lines] $changed [list apply {{factor capacitor} {
        if {$factor == 0} {return {}}
        set value [format %.6g [expr {[dict get $capacitor farads] * $factor}]]
        return [list "[dict get $capacitor name] [join [dict get $capacitor nodes]] $value"]
    }} $factor]]
    return [list $text [dict size $changed]]
}
