source [file join [file dirname [info script]] support.tcl]

# CONVERGENCE
# Every row must hold with half the target margin, checked at the start too
proc start {rows args} {
    return [taysize::step::descend [list constant [list F 0.3 rows $rows gradient {1}]] {1} \
        -count 1 {*}$args]
}

case half_target_holds {
    set result [start {{delay 0.05} {offset 0.2}}]
    expect {[dict get $result status] eq "converged"} "status [dict get $result status]"
    expect {[dict get $result reason] eq "every row holds with half the target margin"} \
        "reason [dict get $result reason]"
    expect {[llength [steps $result]] == 1} "[llength [steps $result]] steps, expected the start alone"
    expect {[dict get $result evaluations] == 1} "[dict get $result evaluations] evaluations"
    expect {[dict get $result widths] eq {1}} "widths [dict get $result widths]"
}

case just_under_half_target {
    set result [start {{delay 0.2} {offset 0.0499999}}]
    expect {[dict get $result status] eq "stalled"} "status [dict get $result status]"
    expect {[llength [steps $result]] == 2} "[llength [steps $result]] steps, expected the start and one"
}

case target_option_holds {
    set result [start {{delay 0.15}} -target 0.3]
    expect {[dict get $result status] eq "converged"} "status [dict get $result status]"
}

case target_option_under {
    set result [start {{delay 0.1499999}} -target 0.3]
    expect {[dict get $result status] eq "stalled"} "status [dict get $result status]"
}

# The sizing loop's form of F, with its gradient, converges on a step
case converges_on_step {
    set result [taysize::step::descend [list shortfall 0.5 {0.2 0.4} 1] {1 1} -grid 1e-4]
    expect {[dict get $result status] eq "converged"} "status [dict get $result status]: [dict get $result reason]"
    expect {[llength [steps $result]] > 1} "converged at the start"
    foreach row [dict get $result rows] {
        expect {[lindex $row 1] >= 0.05} "row [lindex $row 0] ends with margin [lindex $row 1]"
    }
}

# A step to a point where every row holds ends the run there even if F rose,
# and a point short of that by 1e-4 is a rise like any other
proc higher {margin} {
    set results [list {F 0.3 rows {{delay -0.1}} gradient {1}} \
        [list F 0.5 rows [list [list delay $margin]] gradient {1}]]
    return [taysize::step::descend [list sequence $results] {1} -count 1]
}

case holding_point_taken {
    set result [higher 0.05]
    expect {[dict get $result status] eq "converged"} "status [dict get $result status]"
    expect {[dict get $result widths] == 0.86 && [dict get $result F] == 0.5} \
        "ends at [dict get $result widths] um with F [dict get $result F], expected 0.86 um and 0.5"
}

case failing_point_not_taken {
    set result [higher 0.0499]
    expect {[dict get $result status] eq "stalled"} "status [dict get $result status]"
    expect {[dict get $result widths] == 1 && [dict get $result F] == 0.3} \
        "ends at [dict get $result widths] um with F [dict get $result F], expected the start"
    expect {[dict get $result c] == 0.25} "c ends at [dict get $result c]"
}

# An F of zero while a row fails is not convergence
case zero_F_failing_row {
    set result [taysize::step::descend [list constant {F 0 rows {{delay -0.1}} gradient {1}}] {1}]
    expect {[dict get $result status] eq "stalled"} "status [dict get $result status]"
    expect {[string match "step of 0 um is below one grid step*" [dict get $result reason]]} \
        "reason [dict get $result reason]"
}

case zero_gradient {
    set result [taysize::step::descend [list constant {F 0.3 rows {{delay -0.1}} gradient {0 0}}] {1 1}]
    expect {[dict get $result status] eq "stalled"} "status [dict get $result status]"
    expect {[string match "no descent direction*" [dict get $result reason]]} "reason [dict get $result reason]"
}

# STEP BELOW THE GRID
# F = intercept + x with gradient 1 steps x from 0 by c times the intercept,
# so the intercept sets the move
proc move {fraction} {
    set x [expr {-log(1 - $fraction * 0.01)}]
    return [taysize::step::descend [list linear [expr {2 * $x}] 1.0] {1} -grid 0.01 -count 1]
}

case step_of_0.99_grid_stalls {
    set result [move 0.99]
    expect {[string match "step of 0.0099 um is below one grid step of 0.01 um" [dict get $result reason]]} \
        "reason [dict get $result reason]"
    expect {[dict get $result evaluations] == 1} "[dict get $result evaluations] evaluations"
}

case step_of_1.01_grid_moves {
    set result [move 1.01]
    expect {[dict get $result reason] eq "step count 1 reached"} "reason [dict get $result reason]"
    expect {[llength [steps $result]] == 2} "[llength [steps $result]] steps, expected the start and one"
    expect {[dict get $result widths] == 0.99} "widths [dict get $result widths], expected 0.99 on the grid"
}

# STEP COUNT
proc counted {count} {
    set targets [list [expr {log(1.5)}] [expr {log(0.8)}]]
    set result [taysize::step::descend [list quadratic {1 1} $targets 1] {1 1} -grid 1e-9 -count $count]
    expect {[dict get $result reason] eq "step count $count reached"} "reason [dict get $result reason]"
    expect {[llength [steps $result]] == $count + 1} "[llength [steps $result]] steps for a count of $count"
    foreach step [steps $result] {
        expect {[field $step accepted]} "step [field $step step] rejected"
    }
}

case count_0 {
    counted 0
}

case count_1 {
    counted 1
}

case count_5 {
    counted 5
}

# WORST ROW
proc worst {rows name margin} {
    lassign [watched [list constant [list F 0.5 rows $rows gradient {1}]] {1} -count 0] result lines
    set line "step 0  F 0.5000  worst $name margin $margin  evaluations 1"
    expect {[lindex $lines 0] eq $line} "progress '[lindex $lines 0]', expected '$line'"
    set step [lindex [steps $result] 0]
    expect {[field $step worst] eq $name} "worst row [field $step worst], expected $name"
}

case worst_first {
    worst {{delay -0.3} {offset -0.1}} delay -0.3000
}

case worst_second {
    worst {{delay -0.1} {offset -0.3}} offset -0.3000
}

case worst_positive {
    worst {{delay 0.04} {offset 0.02} {energy 0.3}} offset 0.0200
}

# PROGRESS
case progress_lines {
    lassign [watched [list power 0.2 0.5 1] {1} -grid 1e-9 -count 2] result lines
    set expected [list \
        {step 0  F 0.8706  worst x1 margin -0.5000  evaluations 1} \
        {step 1  F 0.9441  worst x1 margin -0.7500  evaluations 2  rise, c now 0.25} \
        {step 2  F 0.6598  worst x1 margin -0.1250  evaluations 3} \
        {stalled: step count 2 reached}]
    expect {$lines eq $expected} "progress [join $lines |]"
}

run
