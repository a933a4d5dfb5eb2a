namespace eval taysize::sizes {
    variable fields "instance kind finger_width_um fingers length_um"
    variable grid_nm 10

    # Bounds of the sizing loop, lowest and highest, in nm and in fingers
    variable finger_width_nm {150 4000}
    variable length_nm {130 2000}
    variable fingers {1 12}
}

# A sizes file as a dict keyed by the instance name in upper case, each value
# a dict of name, kind, fw, fw_nm, nf, l, l_nm and line. The one reader of
# sizes files for xschem, Magic, the first cut and the tests.
proc taysize::sizes::read {path} {
    variable fields
    if {![file isfile $path]} {
        error "sizes file $path not found"
    }
    if {[catch {open $path r} channel]} {
        error "sizes file $path cannot be read: $channel"
    }
    set text [::read $channel]
    close $channel
    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        regsub {#.*$} $line {} content
        set words [regexp -all -inline {\S+} $content]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 5} {
            error "$where: expected '$fields', got '[string trim $content]'"
        }
        lassign $words name kind finger_width count length
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$where: instance name '$name' is not a letter followed by letters, digits and underscores"
        }
        if {$kind ni {nmos pmos}} {
            error "$where: kind '$kind' is neither nmos nor pmos"
        }
        set fw_nm [dimension $where "finger width" $finger_width finger_width_nm]
        set nf [count $where $count]
        set l_nm [dimension $where length $length length_nm]
        set key [key $name]
        if {[dict exists $sizes $key]} {
            error "$where: instance $name is sized twice, first at [dict get $sizes $key line]"
        }
        dict set sizes $key [dict create name $name kind $kind \
            fw [format %.2f [expr {$fw_nm / 1000.0}]] fw_nm $fw_nm nf $nf \
            l [format %.2f [expr {$l_nm / 1000.0}]] l_nm $l_nm line $where]
    }
    if {[dict size $sizes] == 0} {
        error "$path holds no sizes"
    }
    return $sizes
}

# The key of an instance in a sizes dict, and the one place where names
# meet. A sizes line names the schematic instance (MNIN_L), and xschem
# writes it to SPICE with the symbol's prefix (XMNIN_L). Matching ignores
# case as SPICE does.
proc taysize::sizes::key {name} {
    return [string toupper $name]
}

# Decimal microns read as text into integer nanometres, never through a
# floating-point number, so that 1.005 is off the grid and 0.1e1 is garbled
proc taysize::sizes::dimension {where what text bounds} {
    variable grid_nm
    variable $bounds
    lassign [set $bounds] lowest highest
    set limits [format "%.2f to %.2f um" [expr {$lowest / 1000.0}] [expr {$highest / 1000.0}]]
    if {![regexp {^(0|[1-9][0-9]*)(?:\.([0-9]+))?$} $text -> whole fraction]} {
        error "$where: $what '$text' is not a plain decimal number of um"
    }
    set fraction ${fraction}000
    if {[string trimright [string range $fraction 3 end] 0] ne ""} {
        error "$where: $what $text um is off the $grid_nm nm grid"
    }
    scan [string range $fraction 0 2] %d part
    # A whole part without a leading zero is no octal number to expr
    set nm [expr {$whole * 1000 + $part}]
    if {$nm % $grid_nm != 0} {
        error "$where: $what $text um is off the $grid_nm nm grid"
    }
    if {$nm < $lowest || $nm > $highest} {
        error "$where: $what $text um is outside $limits"
    }
    return $nm
}

proc taysize::sizes::count {where text} {
    variable fingers
    lassign $fingers lowest highest
    # A leading zero is refused, since expr once read 010 as octal 8
    if {![regexp {^(0|[1-9][0-9]*)$} $text]} {
        error "$where: fingers '$text' is not a plain decimal integer"
    }
    if {$text < $lowest || $text > $highest} {
        error "$where: fingers $text is outside $lowest to $highest"
    }
    return [expr {$text}]
}

# Nanometres as SPICE microns, such as 8.00u or 0.15u
proc taysize::sizes::microns {nm} {
    if {$nm % 10 == 0} {
        return [format %.2fu [expr {$nm / 1000.0}]]
    }
    return [format %.3fu [expr {$nm / 1000.0}]]
}
