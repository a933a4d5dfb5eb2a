source [file join [file dirname [info script]] support.tcl]

# On F = a |x - t|^2 each step shrinks |x - t| by exactly 1 - c/2. The 1e-9 um
# grid moves x by under 1e-8, against |x - t| of 0.029 after 12 steps.
proc isotropic {c} {
    set targets [list [expr {log(1.5)}] 0.0 [expr {log(0.8)}]]
    set result [taysize::step::descend [list quadratic {3 3 3} $targets 1] {1 2 0.5} \
        -c $c -grid 1e-9 -count 12]
    set ratio [expr {1 - $c / 2.0}]
    expect {[dict get $result status] eq "stalled"} "status [dict get $result status]"
    expect {[dict get $result reason] eq "step count 12 reached"} "reason [dict get $result reason]"
    expect {[llength [steps $result]] == 13} "[llength [steps $result]] steps, expected 0 to 12"
    expect {[dict get $result evaluations] == 13} "[dict get $result evaluations] evaluations"
    set before [distance {1 2 0.5} $targets]
    foreach step [lrange [steps $result] 1 end] {
        set after [distance [field $step widths] $targets]
        set number [field $step step]
        expect {[field $step accepted]} "step $number rejected"
        expect {[near [expr {$after / $before}] $ratio 1e-6]} \
            "step $number shrinks |x - t| by [expr {$after / $before}], expected $ratio"
        set before $after
    }
}

case c0.5 {
    isotropic 0.5
}

case c0.2 {
    isotropic 0.2
}

run
