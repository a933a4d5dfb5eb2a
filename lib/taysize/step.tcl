namespace eval taysize::step {
    namespace export descend
}

# Steps the widths down the safety distance F in the log-width variables
# x = ln w until every row holds with half the target margin. A width may be
# any positive size, such as a length or a finger count, each on its own grid.
#
# evaluate is a command prefix called with a list of widths in um. It returns
# a dict with F (>= 0), rows (a list of {name margin} pairs, positive margin
# holding), optionally gradient (dF/dx, one value per width) and optionally
# cost, the evaluations that the call counts for (1 by default, 0 for a point
# already known). Without a gradient the routine takes forward differences in
# x, through -probe where given, which is called once with the list of all
# probe width lists and returns their results in order, so that it may run
# them side by side.
#
# -grid is one grid for every width or a list of one grid per width. -budget
# bounds the evaluations: a gradient or a step that could pass it ends the run
# as out of budget. -onstep is a command prefix called with each step's record.
#
# A step whose F is not below the F of the kept point is a rise: c is halved
# and the next step starts again from the kept point. A tie counts as a rise,
# so a step that gains nothing also halves c. A step to a point where every
# row holds ends the run there, even if its F is higher.
#
# evaluate may instead return a dict with infeasible, the reason why the
# widths give no figures (they cannot be built, say), and optionally cost.
# A step to such a point counts as a rise. A forward probe that lands there
# is taken backward instead, and a width whose probes both land there is
# held for that step.
proc taysize::step::descend {evaluate widths args} {
    set options [dict create -lower {} -upper {} -grid 0.01 -c 0.5 -count 20 \
        -target 0.10 -delta 0.05 -progress {} -probe {} -budget {} -onstep {}]
    if {[llength $args] % 2 != 0} {
        fail "options come in pairs, got '$args'"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            fail "unknown option '$name', expected one of [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    foreach name {lower upper grid c count target delta progress probe budget onstep} {
        set $name [dict get $options -$name]
    }

    # OPTIONS
    if {[catch {llength $evaluate} length] || $length == 0} {
        fail "evaluate '$evaluate' is not a command prefix"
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
    if {$budget ne "" && (![string is integer -strict $budget] || $budget < 1)} {
        fail "-budget '$budget' is not a positive whole number of evaluations"
    }
    foreach name {probe onstep} {
        set prefix [set $name]
        if {$prefix ne "" && ([catch {llength $prefix} length] || $length == 0)} {
            fail "-$name '$prefix' is not a command prefix"
        }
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
    if {[catch {llength $grid} length] || ($length != 1 && $length != $size)} {
        fail "-grid '$grid' is neither one grid nor a list of $size grids"
    }
    foreach unit $grid {
        if {![finite $unit] || $unit <= 0} {
            fail "-grid '$unit' is not a positive number"
        }
    }
    set single [expr {$length == 1}]
    if {$single} {
        set grid [lrepeat $size $grid]
    }
    if {$lower eq ""} {
        set lower $grid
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
    foreach width $widths low $lower high $upper unit $grid {
        if {$low > $high} {
            fail "lower bound $low um lies above upper bound $high um"
        }
        if {[first_index $low $unit] > [last_index $high $unit]} {
            fail "no multiple of the $unit um grid lies between $low and $high um"
        }
        if {$width < $low || $width > $high} {
            fail "start width $width um lies outside its bounds $low to $high um"
        }
    }

    # START
    set evaluations 0
    set here [measure $evaluate $widths $size]
    incr evaluations [dict get $here cost]
    if {[dict exists $here infeasible]} {
        fail "the start widths {$widths} are infeasible: [dict get $here infeasible]"
    }
    set path {}
    lappend path [record 0 $widths $here $c 1 [dict get $here F] 0.0 $evaluations]
    report $progress [lindex $path end]
    announce $onstep [lindex $path end]
    set status stalled
    set reason ""
    if {[holds [dict get $here rows] $target]} {
        set status converged
        set reason "every row holds with half the target margin"
    }

    # STEPS
    for {set step 1} {$status ne "converged" && $step <= $count} {incr step} {
        if {![dict exists $here gradient]} {
            set free [llength [lsearch -all -exact [fixed $lower $upper $grid] 0]]
            if {$budget ne "" && $evaluations + $free > $budget} {
                set status "out of budget"
                set reason "a gradient of $free evaluations would pass the budget of $budget, $evaluations used"
                break
            }
            set room [expr {$budget eq "" ? "" : $budget - $evaluations}]
            set probed [differences $evaluate $probe $widths $here $lower $upper $grid $delta $size $room]
            incr evaluations [dict get $probed evaluations]
            dict set here gradient [dict get $probed gradient]
        }

        # Zero components pushing out through an active bound
        set gradient {}
        foreach g [dict get $here gradient] width $widths low $lower high $upper unit $grid {
            set index [expr {round($width / $unit)}]
            if {($g > 0 && $index <= [first_index $low $unit])
                    || ($g < 0 && $index >= [last_index $high $unit])} {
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
        set moved 0.0
        foreach g $gradient width $widths low $lower high $upper unit $grid {
            set x [expr {log($width) - $b * $g}]
            set x [expr {min(max($x, log($low)), log($high))}]
            set stepped [expr {exp($x)}]
            set move [expr {max($move, abs($stepped - $width))}]
            set moved [expr {max($moved, abs($stepped - $width) / $unit)}]
            lappend trial [snap $stepped $low $high $unit]
        }
        if {$moved < 1} {
            if {$single} {
                set reason "step of [format %.3g $move] um is below one grid step of [lindex $grid 0] um"
            } else {
                set reason "step moves no width by a whole step of its grid, at most [format %.3g $moved] of one"
            }
            break
        }
        if {$budget ne "" && $evaluations + 1 > $budget} {
            set status "out of budget"
            set reason "a step would pass the budget of $budget evaluations, $evaluations used"
            break
        }

        set there [measure $evaluate $trial $size]
        incr evaluations [dict get $there cost]
        set used $c
        if {[dict exists $there infeasible]} {
            set c [expr {$c / 2.0}]
            set accepted 0
        } elseif {[holds [dict get $there rows] $target]} {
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
        announce $onstep [lindex $path end]
    }
    if {$status eq "stalled" && $reason eq ""} {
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
# difference goes backward, and so does a probe that cannot be built, in a
# second batch while room, the evaluations left, allows. A width fixed by
# equal bounds costs no evaluation, and one that cannot be probed either way
# gets a zero component.
proc taysize::step::differences {evaluate probe widths here lower upper grid delta size {room ""}} {
    set points {}
    set indices {}
    set i 0
    foreach width $widths low $lower high $upper unit $grid fixed [fixed $lower $upper $grid] {
        if {!$fixed} {
            set moved [probe_width $width $low $high $unit $delta 1]
            lappend points [lreplace $widths $i $i $moved]
            lappend indices $i
        }
        incr i
    }
    set gradient [lrepeat $size 0.0]
    set evaluations 0
    set failed {}
    foreach i $indices point $points result [probed $evaluate $probe $points] {
        set probed [checked $result $point $size]
        incr evaluations [dict get $probed cost]
        set width [lindex $widths $i]
        set moved [lindex $point $i]
        if {[dict exists $probed infeasible]} {
            lappend failed $i $moved
        } else {
            lset gradient $i [expr {([dict get $probed F] - [dict get $here F]) / log($moved / $width)}]
        }
    }
    set backward {}
    set back {}
    foreach {i moved} $failed {
        set width [lindex $widths $i]
        set other [probe_width $width [lindex $lower $i] [lindex $upper $i] [lindex $grid $i] $delta -1]
        if {$other != $moved && $other != $width
                && ($room eq "" || $evaluations + [llength $backward] < $room)} {
            lappend backward [lreplace $widths $i $i $other]
            lappend back $i
        }
    }
    if {[llength $backward] > 0} {
        foreach i $back point $backward result [probed $evaluate $probe $backward] {
            set probed [checked $result $point $size]
            incr evaluations [dict get $probed cost]
            if {![dict exists $probed infeasible]} {
                set h [expr {log([lindex $point $i] / [lindex $widths $i])}]
                lset gradient $i [expr {([dict get $probed F] - [dict get $here F]) / $h}]
            }
        }
    }
    return [dict create gradient $gradient evaluations $evaluations]
}

# The probe width one step of delta in ln w away in the direction given,
# at least one grid step, and the other way at a bound
proc taysize::step::probe_width {width low high unit delta direction} {
    foreach sense [list $direction [expr {-$direction}]] {
        set moved [snap [expr {$width * exp($sense * $delta)}] $low $high $unit]
        if {$moved == $width} {
            set moved [snap [expr {$width + $sense * $unit}] $low $high $unit]
        }
        if {$moved != $width} {
            return $moved
        }
    }
    return $width
}

proc taysize::step::probed {evaluate probe points} {
    if {$probe eq ""} {
        return [lmap point $points {{*}$evaluate $point}]
    }
    set results [{*}$probe $points]
    if {[catch {llength $results} length] || $length != [llength $points]} {
        fail "probe returned [expr {[catch {llength $results} length] ? "no list" : "$length results"}] for [llength $points] points"
    }
    return $results
}

# 1 for each width that equal bounds fix on its grid
proc taysize::step::fixed {lower upper grid} {
    return [lmap low $lower high $upper unit $grid {
        expr {[first_index $low $unit] >= [last_index $high $unit]}
    }]
}

# EVALUATION
proc taysize::step::measure {evaluate widths size} {
    return [checked [{*}$evaluate $widths] $widths $size]
}

proc taysize::step::checked {result widths size} {
    set where "evaluate at widths {$widths}"
    if {[catch {dict size $result}]} {
        fail "$where returned '$result', which is not a dict"
    }
    set cost 1
    if {[dict exists $result cost]} {
        set cost [dict get $result cost]
        if {$cost ni {0 1}} {
            fail "$where returned cost '$cost', which is neither 0 nor 1"
        }
    }
    if {[dict exists $result infeasible]} {
        set reason [string trim [dict get $result infeasible]]
        if {$reason eq ""} {
            fail "$where returned infeasible with no reason"
        }
        return [dict create infeasible $reason cost $cost]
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
    set checked [dict create F $F rows $rows cost $cost]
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
# An infeasible point has no F, worst row or margin, and says why
proc taysize::step::record {step widths point c accepted best move evaluations} {
    if {[dict exists $point infeasible]} {
        return [dict create step $step widths $widths F "" worst "" margin "" \
            infeasible [dict get $point infeasible] c $c accepted $accepted \
            best $best move $move evaluations $evaluations]
    }
    lassign [worst [dict get $point rows]] name margin
    return [dict create step $step widths $widths F [dict get $point F] \
        worst $name margin $margin c $c accepted $accepted best $best \
        move $move evaluations $evaluations]
}

proc taysize::step::announce {prefix step} {
    if {$prefix ne ""} {
        {*}$prefix $step
    }
}

proc taysize::step::report {channel step {c ""}} {
    if {$channel eq ""} {
        return
    }
    if {[dict exists $step infeasible]} {
        set line [format "step %d  infeasible: %s  evaluations %d" [dict get $step step] \
            [dict get $step infeasible] [dict get $step evaluations]]
    } else {
        set line [format "step %d  F %.4f  worst %s margin %.4f  evaluations %d" \
            [dict get $step step] [dict get $step F] [dict get $step worst] \
            [dict get $step margin] [dict get $step evaluations]]
    }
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
