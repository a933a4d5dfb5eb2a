source [file join [file dirname [info script]] support.tcl]

# Checks the cost of every step, 1 + free variables after a kept point and
# 1 after a rise, where the gradient of the kept point is still known
proc costs {result free} {
    set previous [lindex [steps $result] 0]
    foreach step [lrange [steps $result] 1 end] {
        set cost [expr {[field $step evaluations] - [field $previous evaluations]}]
        set expected [expr {[field $previous accepted] ? 1 + $free : 1}]
        expect {$cost == $expected} "step [field $step step] took $cost evaluations, expected $expected"
        set previous $step
    }
}

proc rises {result} {
    set count 0
    foreach step [steps $result] {
        incr count [expr {![field $step accepted]}]
    }
    return $count
}

# Forward differences with h = 0.05 add h to each component of 2 (x - t).
# The run ends 0.1048 from t after 5 steps, and 0.1098 with the exact gradient.
case per_step {
    set targets [list [expr {log(1.5)}] [expr {log(0.8)}]]
    set result [taysize::step::descend [list quadratic {1 1} $targets 0] {1 1} -grid 1e-9 -count 5]
    costs $result 2
    expect {[rises $result] == 0} "F rose [rises $result] times"
    expect {[dict get $result evaluations] == 16} "[dict get $result evaluations] evaluations, expected 1 + 5 x 3"
    set left [distance [dict get $result widths] $targets]
    expect {$left <= 0.106} "ends [format %.4g $left] from t after 5 steps, expected 0.106 at most"
}

# Equal bounds fix a width, which then costs no evaluation
case fixed_variable {
    set targets [list [expr {log(1.5)}] [expr {log(0.8)}] [expr {log(0.5)}]]
    set result [taysize::step::descend [list quadratic {1 1 1} $targets 0] {1 1 0.7} \
        -lower {0.01 0.01 0.7} -upper {1000 1000 0.7} -grid 1e-9 -count 5]
    costs $result 2
    foreach widths $::visited {
        expect {[lindex $widths 2] == 0.7} "the fixed width moved to [lindex $widths 2] um"
    }
}

# At its upper bound the difference goes backward, so no probe leaves the bounds
case probes_inside_bounds {
    set targets [list [expr {log(1.5)}] [expr {log(0.8)}]]
    set result [taysize::step::descend [list quadratic {1 1} $targets 0] {2.0 0.5} \
        -lower {0.5 0.5} -upper {2.0 2.0} -grid 0.01 -count 3]
    costs $result 2
    expect {[llength $::visited] == [dict get $result evaluations]} "[llength $::visited] calls"
    foreach widths $::visited {
        foreach width $widths {
            expect {$width >= 0.5 && $width <= 2.0} "probe at $width um outside 0.5 to 2.0 um"
        }
    }
    expect {{1.9 0.5} in $::visited} "no backward probe at 1.9 um"
}

# The sizing loop's form of F converges on the 10 nm grid without a gradient
case converges {
    set result [taysize::step::descend [list shortfall 0.5 {0.2 0.4} 0] {1 1}]
    expect {[dict get $result status] eq "converged"} "status [dict get $result status]: [dict get $result reason]"
    costs $result 2
    foreach row [dict get $result rows] {
        expect {[lindex $row 1] >= 0.05} "row [lindex $row 0] ends with margin [lindex $row 1]"
    }
}

case reuse_after_rise {
    set result [taysize::step::descend [list power 0.2 0.5 0] {1} -grid 1e-9 -count 4]
    expect {[rises $result] > 0} "F never rose, so the case checks nothing"
    costs $result 1
}

run
