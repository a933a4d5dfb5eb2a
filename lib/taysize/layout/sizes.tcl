namespace eval taysize::layout {
    namespace export read_sizes
}

# Reads a sizes file into a dict: instance -> {kind fw nf l}.
# Every line is checked; anything unexpected is an error, never a skip.
proc taysize::layout::read_sizes {path} {
    if {![file readable $path]} {
        error "sizes file $path not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 5} {
            error "$path:$number: expected 5 fields, got '$line'"
        }
        lassign $line instance kind fw nf l
        if {$kind ni {nmos pmos}} {
            error "$path:$number: kind '$kind' is not nmos or pmos"
        }
        foreach {name value} [list finger_width $fw length $l] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path:$number: $name '$value' is not a positive number"
            }
            # 10 nm grid, checked in integer nanometres
            set nm [expr {round($value * 1000.0)}]
            if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % 10 != 0} {
                error "$path:$number: $name $value um is off the 10 nm grid"
            }
        }
        if {![string is integer -strict $nf] || $nf < 1} {
            error "$path:$number: fingers '$nf' is not a positive integer"
        }
        if {[dict exists $sizes $instance]} {
            error "$path:$number: instance $instance given twice"
        }
        dict set sizes $instance [dict create kind $kind fw $fw nf $nf l $l]
    }
    return $sizes
}
