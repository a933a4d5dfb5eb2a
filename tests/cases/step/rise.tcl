source [file join [file dirname [info script]] support.tcl]

# On F = |x - t|^0.2 the step is 5 c |x - t|. From x = 0 with t = 0.5 the
# first step at c = 0.5 lands at x = 1.25 and F rises. From the kept start
# the second step at c = 0.25 lands at x = 0.625 and F falls.
proc risen {count} {
    return [taysize::step::descend [list power 0.2 0.5 1] {1} -grid 1e-9 -count $count]
}

case halves_after_rise {
    set result [risen 2]
    lassign [lrange [steps $result] 0 2] start first second
    expect {![field $first accepted] && [field $first F] > [field $start F]} "step 1 did not rise"
    expect {[field $first c] == 0.5} "step 1 used c [field $first c]"
    expect {[near [field $first widths] [expr {exp(1.25)}] 1e-8]} "step 1 went to [field $first widths]"
    expect {[field $first best] == [field $start F]} "step 1 kept F [field $first best]"
    expect {[field $second c] == 0.25} "step 2 used c [field $second c], expected 0.25"
    expect {[near [field $second widths] [expr {exp(0.625)}] 1e-8]} \
        "step 2 went to [field $second widths], expected exp(0.625) from the kept start"
    expect {[field $second accepted]} "step 2 rejected"
    expect {[dict get $result widths] eq [field $second widths]} "result widths [dict get $result widths]"
}

case keeps_best_point {
    set result [risen 1]
    expect {[dict get $result widths] == 1} "result widths [dict get $result widths], expected the start"
    expect {[dict get $result F] == [field [lindex [steps $result] 0] F]} "result F [dict get $result F]"
    expect {[dict get $result c] == 0.25} "c ends at [dict get $result c], expected 0.25"
}

run
