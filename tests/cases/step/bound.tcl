source [file join [file dirname [info script]] support.tcl]

# One target lies beyond its bound. F keeps a floor there, so the steps in
# the other variable overshoot, c halves, and the run stalls on the grid.
proc bounded {targets bounds width} {
    set result [taysize::step::descend [list quadratic {1 1} $targets 1] {1 1} \
        {*}$bounds -grid 0.01 -count 100]
    lassign [dict get $result widths] first second
    lassign $bounds option limits
    set limit [lindex $limits 0]
    expect {$first == $limit} "the first width ends at $first um, not at its bound $limit um"
    expect {$second == $width} "the second width ends at $second um, not at the grid point $width um nearest its target"
    expect {[dict get $result status] eq "stalled"} "status [dict get $result status]"
    expect {[string match "step of * um is below one grid step of 0.01 um" [dict get $result reason]]} \
        "reason [dict get $result reason]"
    set reached 0
    foreach step [steps $result] {
        set width [lindex [field $step widths] 0]
        expect {!$reached || $width == $limit} "step [field $step step] leaves the bound for $width um"
        set reached [expr {$reached || $width == $limit}]
    }
}

case lower {
    bounded [list [expr {log(0.4)}] [expr {log(1.8765)}]] {-lower {0.5 0.01}} 1.88
}

case upper {
    bounded [list [expr {log(2.5)}] [expr {log(0.7654)}]] {-upper {2.0 1000}} 0.77
}

# A component pushing out through an active bound is zeroed, so with the
# other component zero there is no descent direction. Unzeroed, the clamped
# step would be empty and stall on the grid instead.
case zeroed_at_lower {
    set targets [list [expr {log(0.4)}] [expr {log(1.3)}]]
    set result [taysize::step::descend [list quadratic {1 1} $targets 1] {0.5 1.3} \
        -lower {0.5 0.01}]
    expect {[string match "no descent direction*" [dict get $result reason]]} \
        "reason [dict get $result reason]"
    expect {[dict get $result evaluations] == 1} "[dict get $result evaluations] evaluations"
}

case zeroed_at_upper {
    set targets [list [expr {log(2.5)}] [expr {log(1.3)}]]
    set result [taysize::step::descend [list quadratic {1 1} $targets 1] {2.0 1.3} \
        -upper {2.0 1000}]
    expect {[string match "no descent direction*" [dict get $result reason]]} \
        "reason [dict get $result reason]"
}

# A component pointing into the range is kept
case free_at_lower {
    set targets [list [expr {log(0.8)}] [expr {log(1.3)}]]
    set result [taysize::step::descend [list quadratic {1 1} $targets 1] {0.5 1.3} \
        -lower {0.5 0.01} -count 1]
    expect {[llength [steps $result]] == 2} "no step: [dict get $result reason]"
    set width [lindex [dict get $result widths] 0]
    expect {$width > 0.5} "the first width stays at $width um"
}

case free_at_upper {
    set targets [list [expr {log(1.5)}] [expr {log(1.3)}]]
    set result [taysize::step::descend [list quadratic {1 1} $targets 1] {2.0 1.3} \
        -upper {2.0 1000} -count 1]
    expect {[llength [steps $result]] == 2} "no step: [dict get $result reason]"
    set width [lindex [dict get $result widths] 0]
    expect {$width < 2.0} "the first width stays at $width um"
}

run
