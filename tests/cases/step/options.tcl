source [file join [file dirname [info script]] support.tcl]

# Probes in one batch: each call gets every probe of a gradient at once
proc batch {curvatures targets points} {
    lappend ::batches [llength $points]
    return [lmap widths $points {quadratic $curvatures $targets 0 $widths}]
}

# A result that says it cost nothing, as the sizing loop's known points do
proc known {widths} {
    set result [quadratic {1 1} [list [expr {log(1.5)}] [expr {log(3.0)}]] 0 $widths]
    dict set result cost 0
    return $result
}

proc noted {record} {
    lappend ::records $record
}

set targets [list [expr {log(1.5)}] [expr {log(3.0)}]]

# A width in um and a finger count on grids of their own
case grid_per_width {
    set result [taysize::step::descend [list quadratic {1 1} $::targets 0] {1.00 2} \
        -grid {0.01 1} -lower {0.15 1} -upper {4.0 12} -count 4]
    foreach widths $::visited {
        lassign $widths width fingers
        expect {abs($width * 100 - round($width * 100)) < 1e-6} "width $width off the 10 nm grid"
        expect {$fingers == round($fingers)} "finger count $fingers is not whole"
    }
    expect {[lindex [dict get $result widths] 1] == round([lindex [dict get $result widths] 1])} "fingers end at [lindex [dict get $result widths] 1]"
}

# A probe of one finger more where 5% of the count rounds back to it
case finger_probe_moves {
    taysize::step::descend [list quadratic {1 1} $::targets 0] {1.00 2} \
        -grid {0.01 1} -lower {0.15 1} -upper {4.0 12} -count 1
    set probed 0
    foreach widths $::visited {
        lassign $widths width fingers
        incr probed [expr {$width == 1.0 && $fingers == 3}]
    }
    expect {$probed == 1} "no probe at 3 fingers in $::visited"
}

# A length stepped off the grid lands on it
case length_snapped {
    set result [taysize::step::descend [list quadratic {1 1} [list [expr {log(0.137)}] [expr {log(3.0)}]] 0] \
        {0.13 3} -grid {0.01 1} -lower {0.13 1} -upper {2.0 12} -count 3]
    foreach widths $::visited {
        set length [lindex $widths 0]
        expect {abs($length * 100 - round($length * 100)) < 1e-6} "length $length off the grid"
    }
}

case probe_called_once_per_gradient {
    set ::batches {}
    set result [taysize::step::descend [list quadratic {1 1} $::targets 0] {1.0 1.0} \
        -probe [list batch {1 1} $::targets] -count 3]
    expect {[llength $::batches] == 3} "[llength $::batches] probe calls for 3 gradients"
    expect {[lsort -unique $::batches] eq {2}} "batches of $::batches"
}

case probe_count_wrong {
    refuses {taysize::step::descend [list quadratic {1 1} $::targets 0] {1.0 1.0} \
        -probe {apply {{points} {return {{F 1 rows {{a 0}}}}}}} -count 2} "probe returned 1 results for 2 points"
}

# The gradient of 2 probes would pass a budget of 2 after the start
case budget_before_gradient {
    set result [taysize::step::descend [list quadratic {1 1} $::targets 0] {1.0 1.0} -budget 2 -count 5]
    expect {[dict get $result status] eq "out of budget"} "status [dict get $result status]"
    expect {[dict get $result evaluations] == 1} "[dict get $result evaluations] evaluations"
}

# Start and gradient fill a budget of 3, so the step would pass it
case budget_before_step {
    set result [taysize::step::descend [list quadratic {1 1} $::targets 0] {1.0 1.0} -budget 3 -count 5]
    expect {[dict get $result status] eq "out of budget"} "status [dict get $result status]"
    expect {[dict get $result evaluations] == 3} "[dict get $result evaluations] evaluations"
}

case budget_just_enough {
    set result [taysize::step::descend [list quadratic {1 1} $::targets 0] {1.0 1.0} -budget 4 -count 1]
    expect {[dict get $result status] eq "stalled"} "status [dict get $result status]"
    expect {[dict get $result evaluations] == 4} "[dict get $result evaluations] evaluations"
}

case cost_zero_not_counted {
    set result [taysize::step::descend known {1.0 1.0} -count 2]
    expect {[dict get $result evaluations] == 0} "[dict get $result evaluations] evaluations"
}

case onstep_each_step {
    set ::records {}
    set result [taysize::step::descend [list quadratic {1 1} $::targets 0] {1.0 1.0} -onstep noted -count 3]
    expect {[lmap record $::records {dict get $record step}] eq {0 1 2 3}} "steps [lmap record $::records {dict get $record step}]"
}

case garbled_grid_list {
    refuses {taysize::step::descend [list quadratic {1 1} $::targets 0] {1.0 1.0} -grid {0.01 1 1}} "neither one grid nor a list of 2 grids"
    refuses {taysize::step::descend [list quadratic {1 1} $::targets 0] {1.0 1.0} -grid {0.01 fine}} "-grid 'fine' is not a positive number"
}

case garbled_budget {
    refuses {taysize::step::descend [list quadratic {1 1} $::targets 0] {1.0 1.0} -budget 0} "-budget '0'"
    refuses {taysize::step::descend [list quadratic {1 1} $::targets 0] {1.0 1.0} -budget many} "-budget 'many'"
}

case garbled_cost {
    refuses {taysize::step::descend {apply {{widths} {return {F 1 rows {{a 0}} cost 2}}}} {1.0}} "cost '2'"
}

# The quadratic, with every point whose first width passes the limit infeasible
proc bounded {limit widths} {
    if {[lindex $widths 0] > $limit} {
        lappend ::visited $widths
        return [dict create infeasible "row latchp does not fit"]
    }
    return [quadratic {1 1} $::targets 0 $widths]
}

# The forward probe of the first width is infeasible, so it goes backward
case infeasible_probe_backward {
    set result [taysize::step::descend [list bounded 1.0] {1.0 1.0} -count 1]
    set first [lmap widths $::visited {lindex $widths 0}]
    expect {1.05 in $first && 0.95 in $first} "first widths probed: $first"
    # the start, two forward probes, one backward probe and the step
    expect {[dict get $result evaluations] == 5} "[dict get $result evaluations] evaluations"
}

# Both probes infeasible hold the width for the step
case infeasible_both_ways_held {
    set ::records {}
    set result [taysize::step::descend {apply {{widths} {
        lappend ::visited $widths
        if {[lindex $widths 0] != 1.0} {
            return [dict create infeasible "no route in any of the attempts"]
        }
        return [quadratic {1 1} $::targets 0 $widths]
    }}} {1.0 1.0} -count 1 -onstep noted]
    expect {[lindex [dict get $result widths] 0] == 1.0} "first width moved to [lindex [dict get $result widths] 0]"
    expect {[lindex [dict get $result widths] 1] != 1.0} "second width held"
}

# A step that lands past the limit is a rise, and the kept point stays
case infeasible_step_is_rise {
    set ::records {}
    set result [taysize::step::descend [list bounded 1.08] {1.0 1.0} -count 1 -onstep noted]
    set last [lindex $::records end]
    expect {[dict exists $last infeasible]} "the step's record has no infeasible: $last"
    expect {![dict get $last accepted]} "an infeasible step was accepted"
    expect {[dict get $result c] == 0.25} "c [dict get $result c] after the rise"
    expect {[dict get $result widths] eq {1.0 1.0}} "kept point [dict get $result widths]"
}

case infeasible_start_fails {
    refuses {taysize::step::descend [list bounded 0.5] {1.0 1.0}} "start widths {1.0 1.0} are infeasible"
}

case infeasible_without_reason_fails {
    refuses {taysize::step::descend {apply {{widths} {return {infeasible {}}}}} {1.0}} "infeasible with no reason"
}

run
