namespace eval taysize {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# An error that the command line prints as it is, without a stack
proc taysize::fail {message} {
    return -code error -errorcode {TAYSIZE} $message
}

proc taysize::path {relative} {
    variable root
    return [file join $root $relative]
}

# A path inside the project relative to its root, any other path whole
proc taysize::relative {path} {
    set root [file normalize [path .]]
    set path [file normalize $path]
    if {[string first $root/ $path] != 0} {
        return $path
    }
    return [string range $path [string length $root/] end]
}

proc taysize::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is not a readable file"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Writes beside the target and renames, so that a failed run leaves no partial file
proc taysize::write_atomic {path text} {
    if {[file isdirectory $path]} {
        fail "$path is a folder"
    }
    file mkdir [file dirname $path]
    set partial $path.partial
    try {
        set channel [open $partial w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
        file rename -force $partial $path
    } on error {message options} {
        file delete -force $partial
        return -options $options $message
    }
}

# Option and value pairs in the order given, each option once
proc taysize::options {arguments names usage} {
    set pairs {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {$option ni $names} {
            fail "unknown argument '$option'\n$usage"
        }
        if {[llength $arguments] == 0} {
            fail "$option needs a value\n$usage"
        }
        set arguments [lassign $arguments value]
        if {[dict exists $pairs $option]} {
            fail "$option given twice\n$usage"
        }
        dict set pairs $option $value
    }
    return $pairs
}

# Cores to use: JOBS where set, else what this process may run on
proc taysize::jobs {} {
    if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
        set jobs $::env(JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            fail "JOBS='$jobs' is not a positive whole number"
        }
        return $jobs
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        return 1
    }
    return $cores
}

# KIT
proc taysize::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    return $::env(PDK_ROOT)
}

# The kit's corner library of the low-voltage devices
proc taysize::models {} {
    set path [file join [pdk_root] ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib]
    if {![file isfile $path]} {
        fail "the kit's model library $path is missing"
    }
    return $path
}

# The line numbers and trimmed lines of a text file, without blank lines and
# lines that start with #
proc taysize::data_lines {path} {
    set lines {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend lines $number $line
    }
    return $lines
}

# NETLIST
# Returns a SPICE file's physical lines and its logical lines, each logical
# line as its first and last line number and its text with the continuations
# joined. Comments and blank lines are left out.
proc taysize::spice_lines {path} {
    set lines [split [read_text $path] \n]
    set logical {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} continue
        if {[string index $text 0] eq "+"} {
            if {[llength $logical] == 0} {
                fail "$path:$number: a continuation line with no line before it"
            }
            lassign [lindex $logical end] first last joined
            lset logical end [list $first $number "$joined [string range $text 1 end]"]
            continue
        }
        lappend logical [list $number $number $text]
    }
    return [list $lines $logical]
}

# LIMITS FILE
# The locked limits files use a small part of TOML: comments, key = value with
# strings, numbers, booleans, arrays and inline tables, and [[table]] arrays.
# A configuration also has the [table] sections that sections names. Anything
# else is an error, so that a row is never silently lost, as it would be under
# a [spec] written for [[spec]].

# The one flat subcircuit of a netlist: its physical lines, its name and
# ports, and each logical line other than .subckt and .ends with its first
# and last line numbers, its fields and where it stands, before, inside or
# after the subcircuit. A second .subckt, one with no name and an .ends with
# none open fail here, and subcircuit_closed fails on a netlist with no
# .subckt or no .ends once the caller has judged its lines.
proc taysize::flat_subcircuit {path verb} {
    lassign [spice_lines $path] lines logical
    set subcircuit ""
    set ports {}
    set place before
    set entries {}
    foreach entry $logical {
        lassign $entry first last text
        set fields [regexp -all -inline {\S+} $text]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            if {$subcircuit ne ""} {
                fail "$path:$first: a second .subckt, and only one flat subcircuit can be $verb"
            }
            if {[llength $fields] < 2} {
                fail "$path:$first: a .subckt with no name"
            }
            set subcircuit [lindex $fields 1]
            set ports [lrange $fields 2 end]
            set place inside
            continue
        }
        if {$keyword eq ".ends"} {
            if {$place ne "inside"} {
                fail "$path:$first: .ends with no .subckt open"
            }
            set place after
            continue
        }
        lappend entries [dict create first $first last $last text $text fields $fields \
            keyword $keyword place $place]
    }
    return [dict create path $path lines $lines subcircuit $subcircuit ports $ports \
        entries $entries open [expr {$place eq "inside"}]]
}

proc taysize::subcircuit_closed {netlist} {
    set path [dict get $netlist path]
    if {[dict get $netlist subcircuit] eq ""} {
        fail "$path: no .subckt"
    }
    if {[dict get $netlist open]} {
        fail "$path: .subckt [dict get $netlist subcircuit] has no .ends"
    }
}

# The lines of a netlist with each changed element, from its first line to
# its last, replaced by the lines that command gives for it, and a comment
# among an element's lines kept. changed maps the number of an element's
# first line to a dict that holds its last line's number as last.
proc taysize::replace_elements {lines changed command} {
    set text {}
    set skip 0
    set number 0
    foreach line $lines {
        incr number
        if {$number <= $skip} {
            if {[regexp {^\s*(\*.*)?\r?$} $line]} {
                lappend text $line
            }
            continue
        }
        if {![dict exists $changed $number]} {
            lappend text $line
            continue
        }
        set element [dict get $changed $number]
        set skip [dict get $element last]
        set ending [expr {[string index [lindex $lines $skip-1] end] eq "\r" ? "\r" : ""}]
        foreach new [{*}$command $element] {
            lappend text $new$ending
        }
    }
    return [join $text \n]
}

proc taysize::read_limits {path {sections {}}} {
    set limits [dict create]
    set table {}
    set section {}
    set arrays {}
    foreach {number line} [data_lines $path] {
        if {[regexp {^\[\[([A-Za-z_]+)\]\]$} $line -> name]} {
            if {[dict exists $limits $name] && $name ni $arrays} {
                fail "$path:$number: \[\[$name\]\] after a key or section of that name"
            }
            lappend arrays $name
            dict lappend limits $name [dict create]
            set table $name
            set section {}
            continue
        }
        if {[regexp {^\[([A-Za-z_]+)\]$} $line -> name] && $name in $sections} {
            if {[dict exists $limits $name]} {
                fail "$path:$number: \[$name\] given twice"
            }
            dict set limits $name [dict create]
            set table {}
            set section $name
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]} {
            fail "$path:$number: cannot read '$line'"
        }
        set rest [string trim $text]
        if {[catch {toml_value rest} value] || ![regexp {^\s*(#.*)?$} $rest]} {
            fail "$path:$number: cannot read the value of $key in '$line'"
        }
        if {$section ne ""} {
            if {[dict exists $limits $section $key]} {
                fail "$path:$number: $key given twice in \[$section\]"
            }
            dict set limits $section $key $value
        } elseif {$table eq ""} {
            if {[dict exists $limits $key]} {
                fail "$path:$number: $key given twice"
            }
            dict set limits $key $value
        } else {
            set entries [dict get $limits $table]
            set entry [lindex $entries end]
            if {[dict exists $entry $key]} {
                fail "$path:$number: $key given twice in one \[\[$table\]\]"
            }
            dict set entry $key $value
            lset entries end $entry
            dict set limits $table $entries
        }
    }
    return $limits
}

# Reads one value from the front of the named variable and leaves the rest
proc taysize::toml_value {textName} {
    upvar 1 $textName text
    set text [string trimleft $text]
    if {[regexp {^"([^"\\]*)"(.*)$} $text -> value text]} {
        return $value
    }
    if {[regexp {^(true|false)(.*)$} $text -> value text]} {
        return [expr {$value eq "true"}]
    }
    if {[regexp {^([-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> value text]} {
        return $value
    }
    if {[string index $text 0] eq "\["} {
        set text [string range $text 1 end]
        set values {}
        while 1 {
            set text [string trimleft $text]
            if {[string index $text 0] eq "\]"} break
            lappend values [toml_value text]
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string range $text 1 end]
            } elseif {[string index $text 0] ne "\]"} {
                error "expected , or \]"
            }
        }
        set text [string range $text 1 end]
        return $values
    }
    if {[string index $text 0] eq "\{"} {
        set text [string range $text 1 end]
        set values [dict create]
        while 1 {
            set text [string trimleft $text]
            if {[string index $text 0] eq "\}"} break
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $text -> key text]} {
                error "expected a key"
            }
            dict set values $key [toml_value text]
            set text [string trimleft $text]
            if {[string index $text 0] eq ","} {
                set text [string range $text 1 end]
            } elseif {[string index $text 0] ne "\}"} {
                error "expected , or \}"
            }
        }
        set text [string range $text 1 end]
        return $values
    }
    error "no value"
}

# The row of the given name, or an error
proc taysize::limit_row {limits name} {
    foreach row [dict get $limits spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    fail "the limits file has no row $name"
}

proc taysize::corner {limits name} {
    foreach corner [dict get $limits corner] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "the limits file has no corner $name"
}
