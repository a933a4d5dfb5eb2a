namespace eval taysize::probes {
    variable usage "usage: taysize probes NETLIST --out FILE \[--nets NET,NET\] \[--list FILE\]"

    # The kit's MOS subcircuits, whose four terminals are drain, gate, source and bulk
    variable mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc taysize::probes::main {arguments} {
    set options [parse $arguments]
    set netlist [read_netlist [dict get $options netlist]]
    set nets [dict get $options nets]
    lassign [probed $netlist $nets] text probes
    taysize::write_atomic [dict get $options out] $text
    if {[dict exists $options list]} {
        taysize::write_atomic [dict get $options list] [listing $probes]
    }
    set counts [lmap net $nets {
        set count 0
        foreach probe $probes {
            if {[string equal -nocase [dict get $probe net] $net]} {
                incr count
            }
        }
        string cat "$count on $net"
    }]
    puts "wrote [dict get $options out] with [llength $probes] probes, [join $counts {, }]"
}

# ARGUMENTS
proc taysize::probes::parse {arguments} {
    variable usage
    set arguments [lassign $arguments netlist]
    if {$netlist eq "" || [string match -* $netlist]} {
        taysize::fail "give the netlist first\n$usage"
    }
    set options [dict create netlist $netlist nets VDD]
    dict for {option value} [taysize::options $arguments {--out --nets --list} $usage] {
        switch -- $option {
            --out - --list {
                if {$value eq "" || [string match -* $value]} {
                    taysize::fail "$option '$value' is not a file name"
                }
                dict set options [string range $option 2 end] $value
            }
            --nets {
                set nets {}
                foreach name [split $value ,] {
                    if {![regexp {^[^\s,=]+$} $name]} {
                        taysize::fail "--nets '$value' has an empty or spaced net name"
                    }
                    if {[string tolower $name] in [lmap net $nets {string tolower $net}]} {
                        taysize::fail "--nets '$value' names $name twice"
                    }
                    lappend nets $name
                }
                dict set options nets $nets
            }
        }
    }
    if {![dict exists $options out]} {
        taysize::fail "give --out, the copy to write\n$usage"
    }
    foreach option {out list} {
        if {[dict exists $options $option]
            && [file normalize [dict get $options $option]] eq [file normalize $netlist]} {
            taysize::fail "--$option would replace the netlist itself"
        }
    }
    if {[dict exists $options list]
        && [file normalize [dict get $options list]] eq [file normalize [dict get $options out]]} {
        taysize::fail "--list and --out name the same file"
    }
    return $options
}

# NETLIST
# Returns the netlist's physical lines, its subcircuit's name, every node
# name and its elements, each with its name, kind, terminal names, nodes,
# the fields after its nodes and the lines it spans
proc taysize::probes::read_netlist {path} {
    set netlist [taysize::flat_subcircuit $path probed]
    set elements {}
    set nodes [dict create]
    foreach port [dict get $netlist ports] {
        dict set nodes [string tolower $port] $port
    }
    foreach entry [dict get $netlist entries] {
        set place [dict get $entry place]
        if {[dict get $entry keyword] eq ".end" && $place eq "after"} continue
        set first [dict get $entry first]
        if {$place ne "inside"} {
            taysize::fail "$path:$first: '[dict get $entry text]' lies outside the subcircuit"
        }
        set element [element $path $first [dict get $entry fields]]
        dict set element first $first
        dict set element last [dict get $entry last]
        foreach node [dict get $element nodes] {
            dict set nodes [string tolower $node] $node
        }
        lappend elements $element
    }
    taysize::subcircuit_closed $netlist
    return [dict create lines [dict get $netlist lines] subcircuit [dict get $netlist subcircuit] \
        nodes $nodes elements $elements]
}

# One element's line as its name, kind, terminals, nodes and the fields
# after the nodes
proc taysize::probes::element {path line fields} {
    variable mos
    variable number
    set name [lindex $fields 0]
    set letter [string tolower [string index $name 0]]
    switch -- $letter {
        x - m {
            set end [lsearch -glob [lrange $fields 1 end] *=*]
            set positional [expr {$end < 0 ? [lrange $fields 1 end] : [lrange $fields 1 $end]}]
            set model [lindex $positional end]
            if {$letter eq "x" && [string tolower $model] ni $mos} {
                taysize::fail "$path:$line: $name is an instance of '$model', which is no MOS device of the kit"
            }
            if {[llength $positional] != 5} {
                taysize::fail "$path:$line: $name has [expr {[llength $positional] - 1}] nodes before\
                    its model '$model', expected drain, gate, source and bulk"
            }
            set terminals {d g s b}
            set kind $model
            set nodes [lrange $positional 0 3]
            set after [lrange $fields 5 end]
            set parameters [lrange $fields 6 end]
        }
        c - r {
            if {[llength $fields] < 4} {
                taysize::fail "$path:$line: $name has [llength $fields] fields, expected a name, two nodes and a value"
            }
            set value [lindex $fields 3]
            if {![regexp -nocase "^$number\(?:(?:meg|mil|\[tgkmunpfa\])\[a-z\]*)?\$" $value]} {
                taysize::fail "$path:$line: cannot read the value '$value' of $name"
            }
            set terminals {p n}
            set kind [expr {$letter eq "c" ? "capacitor" : "resistor"}]
            set nodes [lrange $fields 1 2]
            set after [lrange $fields 3 end]
            set parameters [lrange $fields 4 end]
        }
        default {
            taysize::fail "$path:$line: cannot read '[join $fields]', which is no MOS device, capacitor or resistor"
        }
    }
    foreach parameter $parameters {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=[^=]+$} $parameter]} {
            taysize::fail "$path:$line: cannot read '$parameter' of $name, expected NAME=VALUE"
        }
    }
    return [dict create name $name kind $kind terminals $terminals nodes $nodes after $after]
}

# The nets that a current through one terminal charges. For a drain, a
# source or a plate they are the other end, and for a gate or a bulk the
# channel's nets. The probed net itself stands only where nothing else is left.
proc taysize::probes::charged {element terminal net} {
    set nodes [dict get $element nodes]
    switch -- $terminal {
        d {set others [list [lindex $nodes 2]]}
        s {set others [list [lindex $nodes 0]]}
        g - b {set others [list [lindex $nodes 0] [lindex $nodes 2]]}
        p {set others [list [lindex $nodes 1]]}
        n {set others [list [lindex $nodes 0]]}
    }
    set charged {}
    foreach node $others {
        if {[string equal -nocase $node $net]} continue
        if {[string tolower $node] ni [lmap known $charged {string tolower $known}]} {
            lappend charged $node
        }
    }
    if {[llength $charged] == 0} {
        return [list $net]
    }
    return $charged
}

# PROBED COPY
# Returns the netlist's text with a 0 V source in series with every terminal
# on one of the nets, and the probes, each with its name, net, element,
# kind, terminal, charged nets and the element's nodes. A probed element is
# written on one line, in place of all the lines it spanned.
proc taysize::probes::probed {netlist nets} {
    set wanted [dict create]
    foreach net $nets {
        dict set wanted [string tolower $net] $net
    }
    set taken [dict create]
    foreach element [dict get $netlist elements] {
        dict set taken [string tolower [dict get $element name]] 1
    }
    set probes {}
    set changed [dict create]
    foreach element [dict get $netlist elements] {
        set name [dict get $element name]
        set nodes {}
        set inserted {}
        foreach terminal [dict get $element terminals] node [dict get $element nodes] {
            set key [string tolower $node]
            if {![dict exists $wanted $key]} {
                lappend nodes $node
                continue
            }
            set probe Vprobe_${name}_$terminal
            set inner probe_${name}_$terminal
            if {[dict exists $taken [string tolower $probe]]} {
                taysize::fail "the probe $probe would take the name of an element"
            }
            if {[dict exists [dict get $netlist nodes] [string tolower $inner]]} {
                taysize::fail "the probe's node $inner is a net of the netlist already"
            }
            dict set taken [string tolower $probe] 1
            lappend inserted "$probe $node $inner 0"
            lappend nodes $inner
            lappend probes [dict create name $probe net [dict get $wanted $key] element $name \
                kind [dict get $element kind] terminal $terminal \
                charged [charged $element $terminal $node] nodes [dict get $element nodes]]
        }
        if {[llength $inserted] > 0} {
            dict set changed [dict get $element first] [dict create last [dict get $element last] \
                inserted $inserted rewritten "$name [join $nodes] [join [dict get $element after]]"]
        }
    }
    set found [lsort -unique [lmap probe $probes {string tolower [dict get $probe net]}]]
    set missing [lmap net $nets {
        if {[string tolower $net] in $found} continue
        set net
    }]
    if {[llength $missing] > 0} {
        taysize::fail "no terminal of .subckt [dict get $netlist subcircuit] lies on [join $missing {, }]"
    }

    set text [taysize::replace_elements [dict get $netlist lines] $changed {apply {{element} {
        return [concat [dict get $element inserted] [list [string trimright [dict get $element rewritten]]]]
    }}}]
    return [list $text $probes]
}

# The probes as a table of whitespace-separated fields, one probe a line
proc taysize::probes::listing {probes} {
    set lines [list "# probe net element kind terminal charged nodes, generated by bin/taysize probes"]
    foreach probe $probes {
        lappend lines [join [list [dict get $probe name] [dict get $probe net] [dict get $probe element] \
            [dict get $probe kind] [dict get $probe terminal] [join [dict get $probe charged] ,] \
            [join [dict get $probe nodes] ,]]]
    }
    return [join $lines \n]\n
}
