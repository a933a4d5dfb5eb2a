package require csv
package require json

namespace eval taysize::size {
    variable cells {senseamp}
    variable usage "usage: taysize size senseamp \[--start SIZES\] \[--schematic FILE\] \[--run NAME\] \[--budget N\] \[--aim ROWS\] \[--report FILE\]"

    # Grid and bounds of each kind of variable, as the sizes file allows
    variable grid {width 0.01 fingers 1 length 0.01}
    variable lowest {width 0.15 fingers 1 length 0.13}
    variable highest {width 4.00 fingers 12 length 2.00}
    variable field {width fw fingers nf length l}

    # The binding rows that the loop knows, with the figure that gives each
    variable known {delay energy kickback standby area offset_sigma offset_spread}
    variable target 0.10
    # A corner stays in the plan while its margin lies this close to the worst
    variable near 0.05
    variable confirmations 3
    variable steps 20
    # The layout library's messages for sizes that the floorplan cannot draw.
    # Such a point is a rise of the step or a probe taken the other way, and
    # any other failed build ends the run.
    variable undrawable {does not fit in|which it does not place whole|leaves no room for its ntaps|no route in any of the attempts|in series share no diffusion contact}

    variable state
}

proc taysize::size::main {arguments} {
    set options [parse $arguments]
    set result [sizing $options]
    puts "[dict get $result status]: [dict get $result reason]"
    puts "wrote [dict get $result sizes]"
    puts "wrote [dict get $result report]"
}

# ARGUMENTS
proc taysize::size::parse {arguments} {
    variable cells
    variable usage
    set arguments [lassign $arguments cell]
    if {$cell ni $cells} {
        taysize::fail "no sizing loop for cell '$cell', expected one of [join $cells {, }]\n$usage"
    }
    set given [taysize::options $arguments {--start --schematic --run --budget --aim --report} $usage]
    set run [expr {[dict exists $given --run] ? [dict get $given --run] : "latest"}]
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.-]*$} $run]} {
        taysize::fail "run name '$run' is not a plain folder name"
    }
    set options [dict create cell $cell run $run \
        start [taysize::path cells/$cell/$cell.sizes] \
        schematic [taysize::path cells/$cell/$cell.sch] \
        groups [taysize::path cells/$cell/$cell.groups] \
        limits [taysize::path signoff/$cell.limits.toml] \
        config signoff/$cell.toml \
        constants [taysize::path sizing/mismatch.txt] \
        shares [taysize::path studies/offset_budget/shares.txt] \
        folder [taysize::path build/runs/size/$run] \
        report [taysize::path docs/sizing/$run.md] \
        budget 150 aim {} \
        command [join [concat bin/taysize size $cell $arguments]]]
    foreach {option key} {--start start --schematic schematic --report report --budget budget} {
        if {[dict exists $given $option]} {
            dict set options $key [dict get $given $option]
        }
    }
    # a circuit of its own may bring its own groups
    if {[dict exists $given --schematic]} {
        set beside [file join [file dirname [dict get $given --schematic]] $cell.groups]
        if {[file exists $beside]} {
            dict set options groups $beside
        }
    }
    set budget [dict get $options budget]
    if {![string is integer -strict $budget] || $budget < 1} {
        taysize::fail "--budget '$budget' is not a positive whole number of evaluations"
    }
    if {[dict exists $given --aim]} {
        dict set options aim [aimed_rows [dict get $given --aim]]
    }
    return $options
}

# Rows that --aim names, comma-separated, each a binding row of the loop
proc taysize::size::aimed_rows {text} {
    variable known
    set rows [split $text ,]
    if {[llength $rows] == 0} {
        taysize::fail "--aim names no row"
    }
    foreach row $rows {
        if {$row ni $known} {
            taysize::fail "--aim '$row' is not one of the binding rows [join $known {, }]"
        }
    }
    if {[llength [lsort -unique $rows]] != [llength $rows]} {
        taysize::fail "--aim '$text' names a row twice"
    }
    return $rows
}

# THE RUN
# Surveys the start at every corner with the Monte Carlo confirmation, then
# descends on the nominal figures and the offset estimate. A confirmation
# that fails rescales the estimate and the descent goes on from the point
# that failed with c halved, while confirmations and budget are left. The
# best confirmed point is written.
proc taysize::size::sizing {options} {
    variable state
    variable confirmations
    variable target
    variable steps
    array unset state
    array set state {evaluations 0 confirmations 0 counter 0 log {} cache {} c 0.5 aims {}}
    set state(options) $options
    set state(limits) [rows_of [taysize::read_limits [dict get $options limits]]]
    set state(constants) [taysize::mismatch::read_constants [dict get $options constants]]
    set state(shares) [read_shares [dict get $options shares]]
    set state(base) [read_sizes [dict get $options start]]
    set state(groups) [read_groups [dict get $options groups]]
    set state(variables) [variables $state(groups) $state(base)]
    set state(follows) [follows $state(groups) $state(base)]
    set state(scale) [dict create]
    set state(bias) [dict create]
    set state(plan) [survey_plan]
    file delete -force [dict get $options folder]
    file mkdir [dict get $options folder]

    set values [lmap variable $state(variables) {dict get $variable value}]
    set measured [confirm $values]
    set start $measured
    set best $measured
    set status ""
    while {1} {
        set budget [expr {[dict get $options budget] - $state(evaluations)}]
        if {$budget < 1} {
            set status "out of budget"
            set reason "the budget of [dict get $options budget] evaluations is used"
            break
        }
        set result [taysize::step::descend [namespace current]::evaluate $values \
            -grid [lmap variable $state(variables) {dict get $variable grid}] \
            -lower [lmap variable $state(variables) {dict get $variable lowest}] \
            -upper [lmap variable $state(variables) {dict get $variable highest}] \
            -c $state(c) -count $steps -target $target -budget $budget \
            -probe [namespace current]::probe -onstep [namespace current]::onstep]
        set values [dict get $result widths]
        set status [dict get $result status]
        set reason [dict get $result reason]
        # A descent that did not move leaves nothing new to confirm
        if {$values eq [dict get $measured values]} {
            break
        }
        if {$state(confirmations) >= $confirmations} {
            if {$status eq "converged"} {
                set status stalled
                set reason "the estimate holds but no confirmation is left to measure it"
            }
            break
        }
        set measured [confirm $values]
        if {[better $measured $best $start]} {
            set best $measured
        }
        if {[dict get $measured holds]} {
            set status converged
            set reason "every row holds with half the target margin in the Monte Carlo confirmation"
            if {[dict size $state(aims)] > 0} {
                append reason ", the aimed rows at or below their start values"
            }
            break
        }
        if {$status eq "out of budget" || $state(confirmations) >= $confirmations} {
            break
        }
        # Half the c that the last descent started with, not the c that its
        # rises left, since the rescaled estimate gives a new F
        set state(c) [expr {$state(c) / 2.0}]
        lappend state(log) [dict create kind restart c $state(c)]
        puts "confirmation failed on [dict get $measured worst]: estimate rescaled, c now $state(c), going on from the failed point"
    }
    # A descent that converged on the estimate, where the last confirmation
    # failed, has not converged
    if {$status eq "converged" && ![dict get $measured holds]} {
        set status stalled
        set reason "the estimate holds but the last confirmation fails"
    }

    # The best confirmed point is the result, which may be the start
    set values [dict get $best values]
    set sizes [dict get $options folder]/[dict get $options cell].sizes
    set text [sizes_text [apply $values] "# Generated by [dict get $options command], run [dict get $options run]: $status, confirmation [dict get $best number]"]
    set report [report_text $status $reason $values $best]
    taysize::write_atomic [file join [dict get $options folder] log.md] $report
    taysize::write_atomic [dict get $options report] $report
    taysize::write_atomic $sizes $text
    return [dict create status $status reason $reason sizes $sizes \
        report [dict get $options report] values $values measured $best \
        evaluations $state(evaluations) confirmations $state(confirmations)]
}

# A confirmation where every row holds beats one where some row fails. Then
# the one that breaks fewer rows that held at the start wins, so that the
# loop gives up no row that the start met, and then the lower F.
proc taysize::size::better {measured best start} {
    set holds [dict get $measured holds]
    if {$holds != [dict get $best holds]} {
        return $holds
    }
    set broken [broken $measured $start]
    set before [broken $best $start]
    if {$broken != $before} {
        return [expr {$broken < $before}]
    }
    return [expr {[dict get $measured judged F] < [dict get $best judged F]}]
}

# The rows past their limit in a confirmation that held at the start
proc taysize::size::broken {measured start} {
    set count 0
    dict for {row detail} [dict get $measured judged details] {
        if {[dict get $detail margin] < 0 && [dict get $start judged details $row margin] >= 0} {
            incr count
        }
    }
    return $count
}

# EVALUATION
# Called by the step routine with the values of the variables. The figures
# of a point are kept, so that a point measured before costs nothing.
proc taysize::size::evaluate {values} {
    variable state
    return [lindex [points [list $values] [step_plan]] 0]
}

proc taysize::size::probe {points} {
    variable state
    return [points $points [probe_plan]]
}

proc taysize::size::points {points plan} {
    variable state
    set requests {}
    set missing {}
    foreach values $points {
        set key [sizes_text [apply $values] ""]
        if {![dict exists $state(cache) $key] || ![covers [dict get $state(cache) $key] $plan]} {
            if {$key ni $missing} {
                lappend missing $key
                lappend requests [dict create sizes [apply $values] plan $plan]
            }
        }
    }
    if {[llength $requests] > 0} {
        foreach key $missing figures [simulate $requests] request $requests {
            if {[dict exists $figures infeasible]} {
                dict set state(cache) $key $figures
                continue
            }
            check_figures $figures [dict get $request plan]
            set known [expr {[dict exists $state(cache) $key] ? [dict get $state(cache) $key] : {}}]
            dict set state(cache) $key [dict merge $known $figures]
        }
        incr state(evaluations) [llength $requests]
    }
    set results {}
    foreach values $points {
        set key [sizes_text [apply $values] ""]
        set figures [dict get $state(cache) $key]
        if {[dict exists $figures infeasible]} {
            set judged [dict create infeasible [dict get $figures infeasible]]
        } else {
            set judged [judge $figures $values]
        }
        dict set judged cost [expr {$key in $missing ? 1 : 0}]
        if {$key in $missing} {
            # a point asked twice in one batch costs once
            set missing [lsearch -all -inline -not -exact $missing $key]
        }
        lappend results $judged
    }
    return $results
}

# The figures a plan asks for, as keys "FIGURE CORNER", at the corners of
# the plan where the figure's row is judged
proc taysize::size::wanted {plan} {
    variable state
    set keys {area}
    foreach {bench figure row} {
        decide delay delay decide energy energy decide kickback kickback
        standby standby standby develop develop {} offset systematic {}
    } {
        foreach corner [dict get $plan $bench] {
            if {$row eq "" || $corner in [dict get $state(limits) rows $row corners]} {
                lappend keys "$figure $corner"
            }
        }
    }
    if {[dict get $plan samples]} {
        foreach corner [dict get $plan offset] {
            lappend keys "sigma $corner" "mean $corner"
        }
    }
    return $keys
}

proc taysize::size::covers {figures plan} {
    if {[dict exists $figures infeasible]} {
        return 1
    }
    foreach key [wanted $plan] {
        if {![dict exists $figures $key]} {
            return 0
        }
    }
    return 1
}

# A figure that a plan asked for and the benches did not give ends the run
proc taysize::size::check_figures {figures plan} {
    foreach key [wanted $plan] {
        if {![dict exists $figures $key]} {
            taysize::fail "no figure '$key' from the evaluation, so the run stops"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            taysize::fail "figure '$key' is '$value', which is not a number"
        }
    }
}

# PLANS
# Which benches run at which corners. The survey runs everything at every
# corner, the steps only at each row's worst corners as the last survey found
# them, and the probes of a gradient leave out the develop bench.
proc taysize::size::survey_plan {} {
    set corners [all_corners]
    return [dict create decide $corners offset $corners standby $corners \
        develop $corners samples 1]
}

proc taysize::size::step_plan {} {
    variable state
    return $state(plan)
}

proc taysize::size::probe_plan {} {
    variable state
    return [dict replace $state(plan) develop {}]
}

proc taysize::size::all_corners {} {
    variable state
    return [dict get $state(limits) corners]
}

# After a survey: for each bench the corners where one of its rows lies
# within near of its worst margin, and the develop bench at its slowest
proc taysize::size::replan {figures values} {
    variable state
    variable near
    set corners [dict create decide {} offset {} standby {} develop {}]
    foreach {row bench} {delay decide energy decide kickback decide standby standby offset_spread offset} {
        set margins [row_margins $row $figures $values]
        set worst [tcl::mathfunc::min {*}[dict values $margins]]
        dict for {corner margin} $margins {
            if {$margin <= $worst + $near && $corner ni [dict get $corners $bench]} {
                dict lappend corners $bench $corner
            }
        }
    }
    set slowest ""
    foreach corner [all_corners] {
        set delay [dict get $figures "develop $corner"]
        if {$slowest eq "" || $delay > [dict get $figures "develop $slowest"]} {
            set slowest $corner
        }
    }
    dict set corners develop [list $slowest]
    dict set corners samples 0
    set state(plan) $corners
}

# ROWS
# The margin of each binding row at each corner where the figures give it,
# (limit - value) / limit, positive where the row holds
proc taysize::size::row_margins {row figures values} {
    variable state
    set limit [dict get $state(limits) rows $row limit]
    set margins [dict create]
    switch -- $row {
        area {
            dict set margins - [expr {($limit - [dict get $figures area]) / $limit}]
        }
        offset_sigma {
            foreach corner [dict get $state(limits) rows $row corners] {
                set sigma [sigma $figures $values $corner]
                dict set margins $corner [expr {($limit - $sigma) / $limit}]
            }
        }
        offset_spread {
            foreach corner [dict get $state(limits) rows $row corners] {
                if {[dict exists $figures "mean $corner"]} {
                    set mean [dict get $figures "mean $corner"]
                } elseif {[dict exists $figures "systematic $corner"]} {
                    set mean [expr {[dict get $figures "systematic $corner"] + [bias $corner]}]
                } else {
                    continue
                }
                set spread [expr {abs($mean) + 3.0 * [sigma $figures $values $corner]}]
                dict set margins $corner [expr {($limit - $spread) / $limit}]
            }
        }
        default {
            set figure [dict get {delay delay energy energy kickback kickback standby standby} $row]
            foreach corner [dict get $state(limits) rows $row corners] {
                if {[dict exists $figures "$figure $corner"]} {
                    set value [dict get $figures "$figure $corner"]
                    dict set margins $corner [expr {($limit - $value) / $limit}]
                }
            }
        }
    }
    if {[dict size $margins] == 0} {
        taysize::fail "no figure of row $row at any of its corners"
    }
    return $margins
}

# F and the worst margin of each row, with its corner and value for the log
proc taysize::size::judge {figures values} {
    variable state
    variable target
    set rows {}
    set details {}
    set sum 0.0
    foreach row [dict get $state(limits) names] {
        set margins [row_margins $row $figures $values]
        set worst ""
        dict for {corner margin} $margins {
            if {$worst eq "" || $margin < [dict get $margins $worst]} {
                set worst $corner
            }
        }
        set margin [dict get $margins $worst]
        dict set details $row [dict create corner $worst margin $margin]
        if {[dict exists $state(aims) $row]} {
            set margin [aimed $row $margin]
            dict set details $row aimed $margin
        }
        lappend rows [list $row $margin]
        set shortfall [expr {max(0.0, $target - $margin)}]
        set sum [expr {$sum + $shortfall * $shortfall}]
    }
    return [dict create F [expr {sqrt($sum)}] rows $rows details $details]
}

# An aimed row's margin against its aim, the worst value at the start, plus
# half the target margin. It holds at or below the aim, and its shortfall
# grows as it rises above, so the descent trades it against the others as
# a row whose limit were the aim. The limit is unchanged, and the log keeps
# the margin against it.
proc taysize::size::aimed {row margin} {
    variable state
    variable target
    set limit [dict get $state(limits) rows $row limit]
    set aim [dict get $state(aims) $row]
    set value [expr {$limit * (1.0 - $margin)}]
    return [expr {($aim - $value) / $aim + $target / 2.0}]
}

# The aims of the aimed rows from the start's figures
proc taysize::size::set_aims {figures values} {
    variable state
    set rows [expr {[dict exists $state(options) aim] ? [dict get $state(options) aim] : {}}]
    foreach row $rows {
        set limit [dict get $state(limits) rows $row limit]
        set margins [row_margins $row $figures $values]
        set worst [tcl::mathfunc::min {*}[dict values $margins]]
        set aim [expr {$limit * (1.0 - $worst)}]
        if {$aim <= 0} {
            taysize::fail "the start gives $row $aim, which cannot be an aim"
        }
        dict set state(aims) $row $aim
    }
}

# OFFSET ESTIMATE
# Pelgrom's sigma of each device's threshold, carried to the input by the
# offset budget study's share, summed in power over the devices; a matched
# pair counts both halves. Scaled at each corner by measured over estimated
# sigma from the last Monte Carlo confirmation.
proc taysize::size::estimate {values corner} {
    variable state
    set sizes [apply $values]
    set shares [shares_at $corner]
    set power 0.0
    dict for {device share} $shares {
        set key [taysize::sizes::key $device]
        if {![dict exists $sizes $key]} continue
        set size [dict get $sizes $key]
        set constant [dict get $state(constants) [dict get $size kind]]
        set area [expr {[dict get $size fw] * [dict get $size nf] * [dict get $size l]}]
        set halves [expr {[paired $key] ? 2 : 1}]
        set power [expr {$power + $halves * pow($share * $constant, 2) / $area}]
    }
    return [expr {sqrt($power)}]
}

proc taysize::size::sigma {figures values corner} {
    if {[dict exists $figures "sigma $corner"]} {
        return [dict get $figures "sigma $corner"]
    }
    return [expr {[scale $corner] * [estimate $values $corner]}]
}

proc taysize::size::scale {corner} {
    variable state
    if {[dict exists $state(scale) $corner]} {
        return [dict get $state(scale) $corner]
    }
    return 1.0
}

proc taysize::size::bias {corner} {
    variable state
    if {[dict exists $state(bias) $corner]} {
        return [dict get $state(bias) $corner]
    }
    return 0.0
}

# Measured over estimated sigma, and the mean that the samples add to the
# nominal offset, at each corner of a confirmation
proc taysize::size::rescale {figures values} {
    variable state
    foreach corner [dict get $state(limits) rows offset_sigma corners] {
        set estimated [estimate $values $corner]
        if {$estimated <= 0} {
            taysize::fail "the offset estimate at $corner is $estimated mV"
        }
        dict set state(scale) $corner [expr {[dict get $figures "sigma $corner"] / $estimated}]
        dict set state(bias) $corner [expr {[dict get $figures "mean $corner"] - [dict get $figures "systematic $corner"]}]
    }
}

# The study's shares at the corner, or at the corner of the same process, or at tt
proc taysize::size::shares_at {corner} {
    variable state
    if {[dict exists $state(shares) $corner]} {
        return [dict get $state(shares) $corner]
    }
    set process [dict get $state(limits) process $corner]
    foreach {other shares} $state(shares) {
        if {[dict exists $state(limits) process $other]
                && [dict get $state(limits) process $other] eq $process} {
            return $shares
        }
    }
    if {[dict exists $state(shares) tt]} {
        return [dict get $state(shares) tt]
    }
    taysize::fail "the offset shares have no corner for $corner"
}

# From the groups and not the variables, since a group may vary nothing
proc taysize::size::paired {key} {
    variable state
    foreach group $state(groups) {
        set instances [lindex $group 2]
        if {$key in [lmap instance $instances {taysize::sizes::key $instance}]} {
            return [expr {[llength $instances] == 2}]
        }
    }
    return 0
}

# CONFIRMATION
# Every bench at every corner with the Monte Carlo samples. It counts
# against the confirmations, not the evaluations.
proc taysize::size::confirm {values} {
    variable state
    variable target
    incr state(confirmations)
    set plan [survey_plan]
    set figures [lindex [simulate [list [dict create sizes [apply $values] plan $plan]]] 0]
    if {[dict exists $figures infeasible]} {
        taysize::fail "confirmation $state(confirmations) gives no figures: [dict get $figures infeasible]"
    }
    check_figures $figures $plan
    set key [sizes_text [apply $values] ""]
    set known [expr {[dict exists $state(cache) $key] ? [dict get $state(cache) $key] : {}}]
    dict set state(cache) $key [dict merge $known $figures]

    # measured rows, then the estimate of the same point
    if {$state(confirmations) == 1} {
        set_aims $figures $values
    }
    set judged [judge $figures $values]
    set holds [taysize::step::holds [dict get $judged rows] $target]
    set worst [taysize::step::worst [dict get $judged rows]]
    set estimated {}
    foreach corner [dict get $state(limits) rows offset_sigma corners] {
        dict set estimated $corner [expr {[scale $corner] * [estimate $values $corner]}]
    }
    rescale $figures $values
    replan $figures $values
    set record [dict create kind confirmation number $state(confirmations) \
        values $values figures $figures judged $judged estimated $estimated \
        scale $state(scale) holds $holds worst [lindex $worst 0]]
    lappend state(log) $record
    puts [format "confirmation %d  F %.4f  worst %s margin %.4f  %s" $state(confirmations) \
        [dict get $judged F] {*}$worst [expr {$holds ? "holds" : "fails"}]]
    flush stdout
    return $record
}

# PROGRESS
proc taysize::size::onstep {record} {
    variable state
    set values [dict get $record widths]
    set key [sizes_text [apply $values] ""]
    set figures [dict get $state(cache) $key]
    if {[dict exists $figures infeasible]} {
        set line [format "step %d  infeasible: %s  evaluations %d  rise" \
            [dict get $record step] [dict get $figures infeasible] $state(evaluations)]
        puts $line
        flush stdout
        lappend state(log) [dict merge $record [dict create kind step figures $figures line $line]]
        return
    }
    set develop ""
    foreach corner [dict get $state(plan) develop] {
        if {[dict exists $figures "develop $corner"]} {
            set develop [format "  develop %.1f ps at %s" [dict get $figures "develop $corner"] $corner]
        }
    }
    set judged [judge $figures $values]
    set worst [dict get $judged details [dict get $record worst]]
    set line [format "step %d  F %.4f  worst %s margin %.4f at %s  evaluations %d%s" \
        [dict get $record step] [dict get $record F] [dict get $record worst] \
        [dict get $record margin] [dict get $worst corner] $state(evaluations) $develop]
    if {![dict get $record accepted]} {
        append line "  rise"
    }
    puts $line
    flush stdout
    lappend state(log) [dict merge $record [dict create kind step figures $figures \
        judged $judged line $line]]
}

# VARIABLES
# One variable for each size that a group varies, in the order of the
# groups. A followed size makes no variable.
proc taysize::size::variables {groups sizes} {
    variable grid
    variable lowest
    variable highest
    variable field
    set placed [dict create]
    set variables {}
    foreach group $groups {
        lassign $group name varied instances
        set keys [present $group $sizes]
        if {[llength $keys] == 0} continue
        set first [dict get $sizes [lindex $keys 0]]
        foreach key $keys {
            set size [dict get $sizes $key]
            foreach part {kind fw nf l} {
                if {[dict get $size $part] ne [dict get $first $part]} {
                    taysize::fail "group $name is not matched: [dict get $size name] differs from [dict get $first name] in $part"
                }
            }
            dict set placed $key $name
        }
        foreach kind $varied {
            set value [dict get $first [dict get $field $kind]]
            lappend variables [dict create name $name.$kind group $name kind $kind keys $keys \
                value [expr {double($value)}] grid [dict get $grid $kind] \
                lowest [dict get $lowest $kind] highest [dict get $highest $kind]]
        }
    }
    foreach key [dict keys $sizes] {
        if {![dict exists $placed $key]} {
            taysize::fail "instance [dict get $sizes $key name] of the sizes file is in no group"
        }
    }
    if {[llength $variables] == 0} {
        taysize::fail "the groups vary no size"
    }
    return $variables
}

# The followed sizes of the groups in the sizes file, in the order of the
# groups, each with the keys that take the value and the key of the
# followed group's first instance that gives it. The start must already
# give each the followed group's value.
proc taysize::size::follows {groups sizes} {
    variable field
    set firsts [dict create]
    set follows {}
    foreach group $groups {
        lassign $group name varied instances followed
        set keys [present $group $sizes]
        if {[llength $keys] == 0} continue
        dict set firsts $name [lindex $keys 0]
        dict for {kind from} $followed {
            if {![dict exists $firsts $from]} {
                taysize::fail "group $name follows the [size_name $kind] of group $from, which is not in the sizes file"
            }
            set part [dict get $field $kind]
            set own [dict get $sizes [lindex $keys 0] $part]
            set other [dict get $sizes [dict get $firsts $from] $part]
            if {$own != $other} {
                taysize::fail "group $name follows the [size_name $kind] of group $from, but the start gives $name $own and $from $other"
            }
            lappend follows [dict create group $name kind $kind from $from keys $keys \
                source [dict get $firsts $from]]
        }
    }
    return $follows
}

# The keys of a group's instances, none when all are missing from the sizes
proc taysize::size::present {group sizes} {
    lassign $group name varied instances
    set keys [lmap instance $instances {taysize::sizes::key $instance}]
    set present [lmap key $keys {expr {[dict exists $sizes $key] ? $key : [continue]}}]
    if {[llength $present] > 0 && [llength $present] != [llength $keys]} {
        taysize::fail "group $name is only partly in the sizes file: [join $present {, }] of [join $keys {, }]"
    }
    return $present
}

proc taysize::size::size_name {kind} {
    return [dict get {width "finger width" fingers "finger count" length length} $kind]
}

# The base sizes with the variables' values, then each followed size copied
# in the order of the groups, so that a size may follow a followed size
proc taysize::size::apply {values} {
    variable state
    variable field
    set sizes $state(base)
    foreach variable $state(variables) value $values {
        set kind [dict get $variable kind]
        set text [on_grid $kind $value]
        foreach key [dict get $variable keys] {
            dict set sizes $key [dict get $field $kind] $text
        }
    }
    foreach follow $state(follows) {
        set kind [dict get $follow kind]
        set part [dict get $field $kind]
        set text [on_grid $kind [dict get $sizes [dict get $follow source] $part]]
        foreach key [dict get $follow keys] {
            dict set sizes $key $part $text
        }
    }
    return $sizes
}

# Finger widths and lengths on the 10 nm grid, finger counts whole
proc taysize::size::on_grid {kind value} {
    if {$kind eq "fingers"} {
        return [expr {int(round($value))}]
    }
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

proc taysize::size::sizes_text {sizes header} {
    set lines {}
    if {$header ne ""} {
        lappend lines $header
    }
    lappend lines "# instance  kind  finger_width_um  fingers  length_um"
    dict for {key size} $sizes {
        lappend lines [format "%-11s %-4s  %5.2f %3d  %.2f" [dict get $size name] \
            [dict get $size kind] [dict get $size fw] [dict get $size nf] [dict get $size l]]
    }
    return "[join $lines \n]\n"
}

# INPUTS
proc taysize::size::read_sizes {path} {
    if {[catch {taysize::sizes::read $path} sizes]} {
        taysize::fail $sizes
    }
    return $sizes
}

# Lines of group name, sizes and instances, each a Tcl list. A size is
# varied as KIND, or follows a group of an earlier line as KIND=GROUP. A
# group is a list of its name, varied kinds, instances and follows, the
# follows a dict of kind and followed group.
proc taysize::size::read_groups {path} {
    set groups {}
    set names {}
    set seen [dict create]
    foreach {number line} [taysize::data_lines $path] {
        if {[catch {llength $line} length] || $length != 3} {
            taysize::fail "$path:$number: expected a group, its sizes and its instances, got '$line'"
        }
        lassign $line name entries instances
        if {![regexp {^[a-z][a-z_]*$} $name] || $name in $names} {
            taysize::fail "$path:$number: group name '$name' is not a new lower-case word"
        }
        set varied {}
        set follows [dict create]
        set named {}
        foreach entry $entries {
            set kind $entry
            set from ""
            if {[string first = $entry] >= 0} {
                if {![regexp {^([^=]+)=([a-z][a-z_]*)$} $entry -> kind from]} {
                    taysize::fail "$path:$number: '$entry' of group $name is neither a size nor KIND=GROUP"
                }
            }
            if {$kind ni {width fingers length}} {
                taysize::fail "$path:$number: '$kind' is not a size a group varies or follows (width, fingers, length)"
            }
            if {$kind in $named} {
                taysize::fail "$path:$number: group $name names its $kind twice"
            }
            lappend named $kind
            if {$from eq ""} {
                lappend varied $kind
            } elseif {$from ni $names} {
                taysize::fail "$path:$number: group $name follows the $kind of '$from', which is not a group on an earlier line"
            } else {
                dict set follows $kind $from
            }
        }
        if {[llength $instances] == 0 || [llength $instances] > 2} {
            taysize::fail "$path:$number: group $name has [llength $instances] instances, expected one or a matched pair"
        }
        foreach instance $instances {
            set key [taysize::sizes::key $instance]
            if {[dict exists $seen $key]} {
                taysize::fail "$path:$number: $instance is already in group [dict get $seen $key]"
            }
            dict set seen $key $name
        }
        lappend names $name
        lappend groups [list $name $varied $instances $follows]
    }
    if {[llength $groups] == 0} {
        taysize::fail "$path holds no group"
    }
    return $groups
}

# The offset budget study's shares by corner and device
proc taysize::size::read_shares {path} {
    set shares [taysize::firstcut::read_shares $path]
    if {[dict size $shares] == 0} {
        taysize::fail "$path holds no share"
    }
    return $shares
}

# The binding rows with their limit and corners. A binding row that the
# loop has no figure for stops it, so that no row is silently left out.
proc taysize::size::rows_of {limits} {
    variable known
    set corners {}
    set process [dict create]
    foreach corner [dict get $limits corner] {
        lappend corners [dict get $corner name]
        dict set process [dict get $corner name] [dict get $corner process]
    }
    set rows [dict create]
    set names {}
    foreach row [dict get $limits spec] {
        if {[dict exists $row stretch] && [dict get $row stretch]} continue
        set name [dict get $row name]
        if {$name ni $known} {
            taysize::fail "binding row $name has no figure in the sizing loop"
        }
        if {![dict exists $row max]} {
            taysize::fail "binding row $name has no max"
        }
        if {[dict exists $row min] && [dict get $row min] != -[dict get $row max]} {
            taysize::fail "binding row $name has a min that is not minus its max"
        }
        set limit [dict get $row max]
        if {![string is double -strict $limit] || $limit <= 0} {
            taysize::fail "binding row $name has a max '$limit' that is not positive"
        }
        set those [expr {[dict exists $row corners] ? [dict get $row corners] : $corners}]
        dict set rows $name [dict create limit [expr {double($limit)}] corners $those]
        lappend names $name
    }
    foreach name $known {
        if {$name ni $names} {
            taysize::fail "the limits file has no binding row $name"
        }
    }
    return [dict create rows $rows names $names corners $corners process $process]
}

# SIMULATION
# Each request is a sizes dict and a plan. Each gets a folder of its own,
# eNNN, with a script that builds the views there and runs the benches
# through signoff on the extracted netlist. The requests run side by side.
proc taysize::size::simulate {requests} {
    variable state
    set options $state(options)
    set jobs [taysize::jobs]
    set share [expr {max(1, $jobs / [llength $requests])}]
    set folders {}
    foreach request $requests {
        set name [format e%03d $state(counter)]
        incr state(counter)
        set folder [file join [dict get $options folder] $name]
        file delete -force $folder
        file mkdir $folder
        set sizes [file join $folder [dict get $options cell].sizes]
        taysize::write_atomic $sizes [sizes_text [dict get $request sizes] "# evaluation $name of run [dict get $options run]"]
        taysize::write_atomic [file join $folder run.sh] [script $folder [dict get $request plan] $share]
        lappend folders $folder
    }
    run_scripts $folders $jobs
    return [lmap folder $folders request $requests {
        figures_of $folder [dict get $request plan]
    }]
}

proc taysize::size::script {folder plan jobs} {
    variable state
    variable undrawable
    set options $state(options)
    set root [taysize::path ""]
    set views [taysize::relative $folder]
    if {![string match build/* $views]} {
        taysize::fail "run folder $folder is not under the project's build folder"
    }
    set variant [string range $views [string length build/] end]
    set config [dict get $options config]
    set sim "signoff sim $config -D variant=$variant -j $jobs"
    set lines [list "set -u" "cd [shell $root]" \
        "make views VIEWS=$views CELLS=[dict get $options cell] SIZES=$views/[dict get $options cell].sizes SCHEMATIC=[shell [taysize::relative [dict get $options schematic]]] > $views/build.log 2>&1 || {" \
        "  if grep -E -m 1 [shell "[dict get $options cell] layout: .*($undrawable)"] $views/build.log > $views/undrawable; then exit 0; fi" \
        "  echo 'make views failed'; exit 1" "}" \
        "signoff run $config --only lvs -D variant=$variant --out $views/lvs > $views/lvs.log 2>&1"]
    # A sim exits 1 when a row misses, so its values decide, not its status
    foreach bench {decide standby develop} {
        set corners [dict get $plan $bench]
        if {[llength $corners] > 0} {
            lappend lines "$sim $bench --corner [join $corners ,] --samples 0 --out $views/$bench > $views/$bench.log 2>&1"
        }
    }
    set corners [dict get $plan offset]
    if {[llength $corners] > 0} {
        set samples [expr {[dict get $plan samples] ? "" : " --samples 0"}]
        lappend lines "$sim offset --corner [join $corners ,]$samples --out $views/offset > $views/offset.log 2>&1"
    }
    lappend lines "exit 0"
    return "[join $lines \n]\n"
}

proc taysize::size::shell {path} {
    return "'[string map {' '\\''} $path]'"
}

# Runs each folder's run.sh, at most jobs at a time, and fails after all
# have ended when one failed
proc taysize::size::run_scripts {folders jobs} {
    variable running
    array unset running
    set running(count) 0
    set running(errors) {}
    set queue $folders
    while {[llength $queue] > 0 || $running(count) > 0} {
        while {[llength $queue] > 0 && $running(count) < $jobs} {
            set queue [lassign $queue folder]
            set channel [open "|bash [file join $folder run.sh] 2>@1" r]
            fconfigure $channel -blocking 0
            set running(out,$folder) ""
            fileevent $channel readable [list [namespace current]::ended $channel $folder]
            incr running(count)
        }
        vwait [namespace current]::running(count)
    }
    if {[llength $running(errors)] > 0} {
        taysize::fail [join $running(errors) \n]
    }
}

proc taysize::size::ended {channel folder} {
    variable running
    append running(out,$folder) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend running(errors) "evaluation in $folder failed: [string trim $running(out,$folder)], see its logs"
    }
    incr running(count) -1
}

# FIGURES OF AN EVALUATION
proc taysize::size::figures_of {folder plan} {
    set figures [dict create]
    set marker [file join $folder undrawable]
    if {[file exists $marker]} {
        set reason [string trim [taysize::read_text $marker]]
        if {$reason eq ""} {
            taysize::fail "$marker is empty"
        }
        regsub {^\S+ layout: } $reason {} reason
        return [dict create infeasible "undrawable, $reason"]
    }
    set report [file join $folder lvs report.json]
    if {[catch {json::json2dict [taysize::read_text $report]} parsed]} {
        taysize::fail "cannot read the lvs report $report: $parsed"
    }
    if {[catch {dict get $parsed checks lvs status} status] || $status ne "pass"} {
        taysize::fail "the lvs check did not pass in $report"
    }
    if {[catch {dict get $parsed figures senseamp.area_um2} area]} {
        taysize::fail "$report gives no senseamp.area_um2"
    }
    dict set figures area $area
    foreach bench {decide standby develop offset} {
        if {[llength [dict get $plan $bench]] == 0} continue
        set reason [unresolved [file join $folder $bench.log] $bench]
        if {$reason ne ""} {
            return [dict create infeasible $reason]
        }
        set values [read_values [file join $folder $bench spec values.csv]]
        set figures [dict merge $figures [bench_figures $bench $values]]
    }
    return $figures
}

# Why a bench gave no figures where the amplifier did not decide: signoff's
# line for a measure that found no crossing, in the decide and develop
# benches, whose measures wait for an output to resolve. Any other gap in
# the figures still stops the run.
proc taysize::size::unresolved {log bench} {
    if {$bench ni {decide develop}} {
        return ""
    }
    set text [taysize::read_text $log]
    if {[regexp -line "^$bench (\\S+): the measure (\\S+) found nothing" $text -> corner measure]} {
        return "unresolved, the $bench bench's measure $measure found nothing at $corner"
    }
    return ""
}

# Lines row, where, value, unit and netlist of signoff's values.csv
proc taysize::size::read_values {path} {
    set lines [split [string trim [taysize::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        taysize::fail "$path does not start with signoff's header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            taysize::fail "$path: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            taysize::fail "$path: value '$value' of $row is not a number"
        }
        if {$netlist ne "layout"} {
            taysize::fail "$path: $row at $where was not taken on the extracted netlist"
        }
        if {![regexp {^([A-Za-z0-9_]+)(.*)$} $where -> corner rest]} {
            taysize::fail "$path: cannot read the corner of '$where'"
        }
        lappend values [list $row $corner [string trim $rest " ,"] $value]
    }
    return $values
}

# The worst of each figure at each corner: the largest delay, energy,
# kickback and standby current
proc taysize::size::bench_figures {bench values} {
    set figures [dict create]
    set rows [dict get {
        decide {delay delay energy energy kickback kickback}
        standby {standby standby}
        develop {develop_delay develop}
        offset {offset_systematic systematic offset_sigma sigma offset_spread spread}
    } $bench]
    set spreads [dict create]
    foreach entry $values {
        lassign $entry row corner rest value
        if {![dict exists $rows $row]} continue
        set name [dict get $rows $row]
        # the standby row is at 27 C, the hot one a stretch row of its own
        if {$name eq "standby" && $rest ne "temp=27"} continue
        if {$name eq "spread"} {
            dict lappend spreads $corner $value
            continue
        }
        set key "$name $corner"
        if {![dict exists $figures $key] || $value > [dict get $figures $key]} {
            dict set figures $key $value
        }
    }
    # the spread row gives mean - 3 sigma and mean + 3 sigma
    dict for {corner bounds} $spreads {
        if {[llength $bounds] != 2} {
            taysize::fail "offset_spread at $corner gives [llength $bounds] values, expected 2"
        }
        dict set figures "mean $corner" [expr {([lindex $bounds 0] + [lindex $bounds 1]) / 2.0}]
    }
    return $figures
}

# REPORT
proc taysize::size::report_text {status reason values measured} {
    variable state
    set options $state(options)
    set lines [list "# Sizing run [dict get $options run]" "" \
        "Generated by `[dict get $options command]` from [taysize::relative [dict get $options start]]; not edited by hand." "" \
        "The run ended $status: $reason. It used $state(evaluations) nominal evaluations of the budget of [dict get $options budget] and $state(confirmations) Monte Carlo confirmations." ""]
    dict for {row aim} $state(aims) {
        lappend lines "The run aimed $row at its start value of [format %.4g $aim] in place of its limit of [dict get $state(limits) rows $row limit], which stays the row's limit in sign-off. The descent traded it against the other rows as if the aim were its limit, and its column gives the margin against the limit." ""
    }
    lappend lines "## Variables" "" "| variable | start | end |" "| --- | --- | --- |"
    foreach variable $state(variables) value $values {
        lappend lines [format "| %s | %s | %s |" [dict get $variable name] \
            [number [dict get $variable value] [dict get $variable kind]] [number $value [dict get $variable kind]]]
    }
    if {[llength $state(follows)] > 0} {
        lappend lines "" "The sizes below are not variables. Each takes the value of the group that it follows after every step." "" \
            "| group | size | follows |" "| --- | --- | --- |"
        foreach follow $state(follows) {
            lappend lines [format "| %s | %s | %s |" [dict get $follow group] \
                [size_name [dict get $follow kind]] [dict get $follow from]]
        }
    }
    lappend lines "" "## Steps" "" \
        "Each step's figures are nominal on the extracted netlist at the corners that the last survey found worst. The offset rows are the scaled Pelgrom estimate with the nominal search." "" \
        "| step | F | accepted | worst row | margin | evaluations | [join [dict get $state(limits) names] { | }] | sizes |" \
        "| [join [lrepeat [expr {7 + [llength [dict get $state(limits) names]]}] ---] { | }] |"
    foreach record $state(log) {
        switch -- [dict get $record kind] {
            step {
                if {[dict exists $record infeasible]} {
                    lappend lines [format "| %d | infeasible | no | %s | | %d | %s | %s |" \
                        [dict get $record step] [dict get $record infeasible] \
                        [dict get $record evaluations] [join [lrepeat [llength [dict get $state(limits) names]] {}] { | }] \
                        [join [lmap variable $state(variables) value [dict get $record widths] {number $value [dict get $variable kind]}] " "]]
                    continue
                }
                set cells {}
                foreach row [dict get $state(limits) names] {
                    lappend cells [format %.3f [dict get $record judged details $row margin]]
                }
                lappend lines [format "| %d | %.4f | %s | %s | %.4f | %d | %s | %s |" \
                    [dict get $record step] [dict get $record F] \
                    [expr {[dict get $record accepted] ? "yes" : "no"}] [dict get $record worst] \
                    [dict get $record margin] [dict get $record evaluations] [join $cells { | }] \
                    [join [lmap variable $state(variables) value [dict get $record widths] {number $value [dict get $variable kind]}] " "]]
            }
            restart {
                lappend lines "| restart | | | | | | [join [lrepeat [llength [dict get $state(limits) names]] {}] { | }] | c [dict get $record c] |"
            }
            confirmation {
                set cells {}
                foreach row [dict get $state(limits) names] {
                    lappend cells [format %.3f [dict get $record judged details $row margin]]
                }
                lappend lines [format "| confirmation %d | %.4f | %s | %s | | | %s | |" \
                    [dict get $record number] [dict get $record judged F] \
                    [expr {[dict get $record holds] ? "holds" : "fails"}] [dict get $record worst] \
                    [join $cells { | }]]
            }
        }
    }
    lappend lines "" "The sizes columns follow the variables' order above. Margins are (limit - value) / limit at the row's worst corner." ""
    lappend lines "## Best confirmation" "" \
        "The result is the point of confirmation [dict get $measured number], the best of the run's confirmations: one where every row holds, or else the one that breaks the fewest rows that held at the start, and then the one of least F. Every bench at every corner, with the 40 Monte Carlo samples of the offset rows, on its extracted netlist." "" \
        "| corner | delay (ps) | energy (fJ) | kickback (mV) | standby (nA) | offset sigma (mV) | estimated sigma (mV) | offset mean (mV) | systematic offset (mV) | develop delay (ps) |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    set figures [dict get $measured figures]
    foreach corner [all_corners] {
        set cells [list $corner]
        foreach key {delay energy kickback standby sigma} {
            lappend cells [format %.2f [dict get $figures "$key $corner"]]
        }
        lappend cells [format %.2f [dict get $measured estimated $corner]]
        foreach key {mean systematic develop} {
            lappend cells [format %.2f [dict get $figures "$key $corner"]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines "" [format "The area is %.2f um2." [dict get $figures area]] ""
    return [join $lines \n]
}

proc taysize::size::number {value kind} {
    if {$kind eq "fingers"} {
        return [expr {int(round($value))}]
    }
    return [format %.2f $value]
}
