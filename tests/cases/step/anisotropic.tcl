source [file join [file dirname [info script]] support.tcl]

# For F = e'Ae with curvatures k1 and k2 a step of damping c gives
# F_new / F = 1 - c + c^2 (e'Ae)(e'A^3e) / 4 (e'A^2e)^2, which lies between
# (1 - c/2)^2 and 1 - c + c^2 (k1 + k2)^2 / 16 k1 k2 (Kantorovich).
proc ceiling {c k1 k2} {
    return [expr {1 - $c + $c * $c * ($k1 + $k2) ** 2 / (16.0 * $k1 * $k2)}]
}

# Checks the kept F at every step and returns the number of rises
proc descent {result k1 k2} {
    set kept [field [lindex [steps $result] 0] F]
    set rises 0
    foreach step [lrange [steps $result] 1 end] {
        set number [field $step step]
        set c [field $step c]
        set F [field $step F]
        if {[field $step accepted]} {
            expect {$F < $kept} "step $number accepted F $F, not below the kept $kept"
            expect {$F / $kept <= [ceiling $c $k1 $k2] + 1e-6} \
                "step $number: F falls by [expr {$F / $kept}], above [ceiling $c $k1 $k2]"
            expect {$F / $kept >= (1 - $c / 2.0) ** 2 - 1e-6} \
                "step $number: F falls by [expr {$F / $kept}], below (1 - c/2)^2"
        } else {
            expect {$F >= $kept} "step $number rejected F $F below the kept $kept"
            incr rises
        }
        expect {[field $step best] <= $kept} "step $number: kept F rises from $kept to [field $step best]"
        set kept [field $step best]
    }
    return $rises
}

# Curvatures 1 and 4 at c = 0.5 never rise, since the ceiling is 0.598. The
# run ends 3.94e-3 from t after 20 steps, where x1 shrinks by 1 - c/2 a step.
case ratio4 {
    set targets {0.5 -0.5}
    set result [taysize::step::descend [list quadratic {1 4} $targets 1] {1 1} \
        -grid 1e-9 -count 20]
    expect {[descent $result 1 4] == 0} "F rose at c = 0.5 on curvatures 1 and 4"
    expect {[llength [steps $result]] == 21} "[llength [steps $result]] steps, expected 0 to 20"
    set left [distance [dict get $result widths] $targets]
    expect {$left <= 0.004} "ends [format %.3g $left] from t after 20 steps, expected 0.004 at most"
}

# Curvatures 100 and 1 from e = (0.01, 1), where F = 1.01. The first step
# rises to 2.11 and the second, at c = 0.25, to 1.16. Below c = 0.157 the
# ceiling is under 1, so c stays at 0.125. The slow axis then shrinks by
# 1 - c/2 = 0.9375 a step, and the run ends 9.18e-4 from t after 200 steps.
case ratio100 {
    set targets {-0.01 -1.0}
    set result [taysize::step::descend [list quadratic {100 1} $targets 1] {1 1} \
        -grid 1e-9 -count 200]
    set first [lindex [steps $result] 1]
    expect {![field $first accepted] && [near [field $first F] 2.1148 1e-4]} \
        "step 1 gave F [field $first F], expected the rise to 2.1148"
    expect {[near [field $first best] 1.01 1e-12]} "step 1 kept F [field $first best], expected 1.01"
    set second [lindex [steps $result] 2]
    expect {![field $second accepted] && [field $second c] == 0.25} "step 2 did not rise at c = 0.25"
    set rises [descent $result 100 1]
    expect {$rises == 2} "F rose $rises times, expected at steps 1 and 2 only"
    expect {[dict get $result c] == 0.125} "c ends at [dict get $result c], expected 0.125"
    set left [distance [dict get $result widths] $targets]
    expect {$left <= 0.001} "ends [format %.3g $left] from t after 200 steps, expected 0.001 at most"
}

run
