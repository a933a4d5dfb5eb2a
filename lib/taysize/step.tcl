namespace eval taysize::step {
    namespace export descend
}

# Steps the widths down the safety distance F in the log-width variables
# x = ln w until every row holds with half the target margin.
#
# evaluate is a command prefix called with a list of widths in um. It returns
# a dict with F (>= 0), rows (a list of {name margin} pairs, positive margin
# holding) and optionally gradient (dF/dx, one value per width). Without a
# gradient the routine takes forward differences in x.
#
# A step whose F is not below the F of the kept point is a rise: c is halved
# and the next step starts again from the kept point. A tie counts as a rise,
# so a step that gains nothing also halves c. A step to a point where every
# row holds ends the run there, even if its F is higher.
proc taysize::step::descend {evaluate widths args} {
    set options [dict create -lower {} -upper {} -grid 0.01 -c 0.5 -count 20 \
        -target 0.10 -delta 0.05 -progress {}]
    if {[llength $args] % 2 != 0} {
        fail "options come in pairs, got '$args'"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            fail "unknown option '$name', expected one of [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    foreach name {lower upper grid c count target delta progress} {
        set $name [dict get $options -$name]
    }

    # OPTIONS
    if {[catch {llength $evaluate} length] || $length == 0} {
        fail "evaluate '$evaluate' is not a command prefix"
    }
    if {![finite $grid] || $grid <= 0} {
        fail "-grid '$grid' is not a positive number"
    }
    if {![finite $c] || $c <= 0 || $c >= 1} {
        fail "-c '$c' is not a damping factor strictly between 0 and 1"
    }
    if {![finite $target] || $target <= 0} {
        fail "-target '$target' is not a positive margin"
    }
    if {![finite $delta] || $delta <= 0} {
        fail "-delta '$delta' is not a positive step in ln w"
    }
    if {![string is integer -strict $count] || $count < 0} {
        fail "-count '$count' is not a whole number of steps"
    }
    if {$progress ne "" && $progress ni [chan names]} {
        fail "-progress '$progress' is not an open channel"
    }

    # WIDTHS AND BOUNDS
    if {[catch {llength $widths} size] || $size == 0} {
        fail "widths '$widths' are not a list of positive numbers"
    }
    foreach width $widths {
        if {![finite $width] || $width <= 0} {
            fail "width '$width' is not a positive number"
        }
    }
    if {$lower eq ""} {
        set lower [lrepeat $size $grid]
    }
    # Default upper bound of 1 mm, only to keep exp(x) finite
    if {$upper eq ""} {
        set upper [lrepeat $size 1000.0]
    }
    foreach name {lower upper} {
        set bounds [set $name]
        if {[catch {llength $bounds} length] || $length != $size} {
            fail "-$name '$bounds' is not a list of $size bounds"
        }
        foreach bound $bounds {
            if {![finite $bound] || $bound <= 0} {
                fail "-$name bound '$bound' is not a positive number"
            }
        }
    }
    foreach width $widths low $lower high $upper {
        if {$low > $high} {
            fail "lower bound $low um lies above upper bound $high um"
        }
        if {[first_index $low $grid] > [last_index $high $grid]} {
            fail "no multiple of the $grid um grid lies between $low and $high um"
        }
        if {$width < $low || $width > $high} {
            fail "start width $width um lies outside its bounds $low to $high um"
        }
    }

    # START
    set evaluations 0
    set here [measure $evaluate $widths $size]
    incr evaluations
    set path {}
    lappend path [record 0 $widths $here $c 1 [dict get $here F] 0.0 $evaluations]
    report $progress [lindex $path end]
    set status stalled
    set reason ""
    if {[holds [dict get $here rows] $target]} {
        set status converged
        set reason "every row holds with half the target margin"
    }

    # STEPS
    for {set step 1} {$status ne "converged" && $step <= $count} {incr step} {
        if {![dict exists $here gradient]} {
            set probed [differences $evaluate $widths $here $lower $upper $grid $delta $size]
            incr evaluations [dict get $probed evaluations]
            dict set here gradient [dict get $probed gradient]
        }

        # Zero components pushing out through an active bound
        set gradient {}
        foreach g [dict get $here gradient] width $widths low $lower high $upper {
            set index [expr {round($width / $grid)}]
            if {($g > 0 && $index <= [first_index $low $grid])
                    || ($g < 0 && $index >= [last_index $high $grid])} {
                set g 0.0
            }
            lappend gradient $g
        }
        set norm 0.0
        foreach g $gradient {
            set norm [expr {$norm + $g * $g}]
        }
        if {$norm == 0} {
            set reason "no descent direction: the gradient is zero once components at active bounds are zeroed"
            break
        }

        # Damped step, clamped and snapped
        set b [expr {$c * [dict get $here F] / $norm}]
        set trial {}
        set move 0.0
        foreach g $gradient width $widths low $lower high $upper {
            set x [expr {log($width) - $b * $g}]
            set x [expr {min(max($x, log($low)), log($high))}]
            set stepped [expr {exp($x)}]
            set move [expr {max($move, abs($stepped - $width))}]
            lappend trial [snap $stepped $low $high $grid]
        }
        if {$move < $grid} {
            set reason "step of [format %.3g $move] um is below one grid step of $grid um"
            break
        }

        set there [measure $evaluate $trial $size]
        incr evaluations
        set used $c
        if {[holds [dict get $there rows] $target]} {
            set status converged
            set reason "every row holds with half the target margin"
            set accepted 1
        } elseif {[dict get $there F] < [dict get $here F]} {
            set accepted 1
        } else {
            set c [expr {$c / 2.0}]
            set accepted 0
        }
        if {$accepted} {
            set widths $trial
            set here $there
        }
        lappend path [record $step $trial $there $used $accepted [dict get $here F] $move $evaluations]
        report $progress [lindex $path end] $c
    }
    if {$status ne "converged" && $reason eq ""} {
        set reason "step count $count reached"
    }
    if {$progress ne ""} {
        puts $progress "$status: $reason"
    }
    return [dict create status $status reason $reason widths $widths \
        F [dict get $here F] rows [dict get $here rows] c $c \
        steps $path evaluations $evaluations]
}

# FORWARD DIFFERENCES
# Probe widths are snapped to the grid, and the difference is divided by the
# step in x that the snapped width actually makes. At an upper bound the
# difference goes backward. A width fixed by equal bounds costs no evaluation.
proc taysize::step::differences {evaluate widths here lower upper grid delta size} {
    set gradient {}
    set evaluations 0
    set i 0
    foreach width $widths low $lower high $upper {
        if {[first_index $low $grid] >= [last_index $high $grid]} {
            lappend gradient 0.0
            incr i
            continue
        }
        set probe [snap [expr {$width * exp($delta)}] $low $high $grid]
        if {$probe <= $width} {
            set probe [snap [expr {$width + $grid}] $low $high $grid]
        }
        if {$probe <= $width} {
            set probe [snap [expr {$width * exp(-$delta)}] $low $high $grid]
            if {$probe >= $width} {
                set probe [snap [expr {$width - $grid}] $low $high $grid]
            }
        }
        set probed [measure $evaluate [lreplace $widths $i $i $probe] $size]
        incr evaluations
        set h [expr {log($probe / $width)}]
        lappend gradient [expr {([dict get $probed F] - [dict get $here F]) / $h}]
        incr i
    }
    return [dict create gradient $gradient evaluations $evaluations]
}

# EVALUATION
proc taysize::step::measure {evaluate widths size} {
    set result [{*}$evaluate $widths]
    set where "evaluate at widths {$widths}"
    if {[catch {dict size $result}]} {
        fail "$where returned '$result', which is not a dict"
    }
    foreach key {F rows} {
        if {![dict exists $result $key]} {
            fail "$where returned no $key"
        }
    }
    set F [dict get $result F]
    if {![finite $F] || $F < 0} {
        fail "$where returned F '$F', which is not a number >= 0"
    }
    set rows [dict get $result rows]
    if {[catch {llength $rows} length] || $length == 0} {
        fail "$where returned no rows"
    }
    foreach row $rows {
        if {[catch {llength $row} length] || $length != 2} {
            fail "$where returned row '$row', which is not a name and a margin"
        }
        lassign $row name margin
        if {![finite $margin]} {
            fail "$where returned margin '$margin' for row $name, which is not a number"
        }
    }
    set checked [dict create F $F rows $rows]
    if {[dict exists $result gradient]} {
        set gradient [dict get $result gradient]
        if {[catch {llength $gradient} length] || $length != $size} {
            fail "$where returned a gradient '$gradient' of the wrong length for $size widths"
        }
        foreach g $gradient {
            if {![finite $g]} {
                fail "$where returned gradient component '$g', which is not a number"
            }
        }
        dict set checked gradient $gradient
    }
    return $checked
}

# ROWS
proc taysize::step::worst {rows} {
    set worst [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 1] < [lindex $worst 1]} {
            set worst $row
        }
    }
    return $worst
}

proc taysize::step::holds {rows target} {
    foreach row $rows {
        if {[lindex $row 1] < $target / 2.0} {
            return 0
        }
    }
    return 1
}

# RECORD AND PROGRESS
proc taysize::step::record {step widths point c accepted best move evaluations} {
    lassign [worst [dict get $point rows]] name margin
    return [dict create step $step widths $widths F [dict get $point F] \
        worst $name margin $margin c $c accepted $accepted best $best \
        move $move evaluations $evaluations]
}

proc taysize::step::report {channel step {c ""}} {
    if {$channel eq ""} {
        return
    }
    set line [format "step %d  F %.4f  worst %s margin %.4f  evaluations %d" \
        [dict get $step step] [dict get $step F] [dict get $step worst] \
        [dict get $step margin] [dict get $step evaluations]]
    if {![dict get $step accepted]} {
        append line [format "  rise, c now %g" $c]
    }
    puts $channel $line
    flush $channel
}

# GRID
# Grid indices carry a tolerance of 1e-6 grid steps, so that a bound on the
# grid is not lost to rounding in the division.
proc taysize::step::first_index {lower grid} {
    return [expr {ceil($lower / $grid - 1e-6)}]
}

proc taysize::step::last_index {upper grid} {
    return [expr {floor($upper / $grid + 1e-6)}]
}

proc taysize::step::snap {width lower upper grid} {
    set index [expr {round($width / $grid)}]
    set index [expr {min(max($index, [first_index $lower $grid]), [last_index $upper $grid])}]
    set snapped [expr {double([format %.15g [expr {$index * $grid}]])}]
    return [expr {min(max($snapped, $lower), $upper)}]
}

# CHECKS
proc taysize::step::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # NaN fails every comparison and makes expr raise
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc taysize::step::fail {message} {
    return -code error -errorcode {TAYSIZE} "taysize::step: $message"
}
