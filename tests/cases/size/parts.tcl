source [file join [file dirname [info script]] support.tcl]

# A run's state without simulating: limits, constants, shares, groups and
# variables, with options as for a run
proc prepare {args} {
    set options [options {*}$args]
    array unset taysize::size::state
    array set taysize::size::state {evaluations 0 confirmations 0 counter 0 log {} cache {} c 0.5 scale {} bias {} aims {}}
    set taysize::size::state(options) $options
    set taysize::size::state(limits) [taysize::size::rows_of [taysize::read_limits [dict get $options limits]]]
    set taysize::size::state(constants) [taysize::mismatch::read_constants [dict get $options constants]]
    set taysize::size::state(shares) [taysize::size::read_shares [dict get $options shares]]
    set taysize::size::state(base) [taysize::size::read_sizes [dict get $options start]]
    set taysize::size::state(groups) [taysize::size::read_groups [dict get $options groups]]
    set taysize::size::state(variables) [taysize::size::variables \
        $taysize::size::state(groups) $taysize::size::state(base)]
    set taysize::size::state(follows) [taysize::size::follows \
        $taysize::size::state(groups) $taysize::size::state(base)]
    return [lmap variable $taysize::size::state(variables) {dict get $variable value}]
}

proc written {name text} {
    set path [file join $::scratch $name]
    taysize::write_atomic $path $text
    return $path
}

proc fails {script pattern} {
    set failed [catch {uplevel 1 $script} message]
    expect {$failed} "no error, expected '$pattern'"
    expect {!$failed || [string match $pattern $message]} "message '$message'"
}

# OFFSET ESTIMATE
# Input pair of 4 fingers of 2 um, 0.13 um long, share 1: by hand
# sqrt(2) * 3.818 mV um / sqrt(8 * 0.13 um2) = 5.2946 mV
case estimate_by_hand {
    set values [prepare]
    set sigma [taysize::size::estimate $values tt]
    expect {abs($sigma - 5.2946) < 0.001} "estimate $sigma mV"
    # ff_cold takes the ff_hot shares, whose sign does not count
    expect {abs([taysize::size::estimate $values ff_cold] - $sigma) < 1e-9} "ff_cold [taysize::size::estimate $values ff_cold]"
}

# Measured above and below the estimate: each corner's later estimates
# carry measured over estimated sigma, and the mean its offset from the
# nominal search
proc confirmed {values ratio mean} {
    set figures {}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        dict set figures "sigma $corner" [expr {$ratio * [taysize::size::estimate $values $corner]}]
        dict set figures "mean $corner" $mean
        dict set figures "systematic $corner" 1.0
    }
    return $figures
}

foreach {name ratio} {measured_above_estimate 1.5 measured_below_estimate 0.6} {
    case $name [string map [list RATIO $ratio] {
        set values [prepare]
        taysize::size::rescale [confirmed $values RATIO -2.0] $values
        expect {abs([taysize::size::scale ff_hot] - RATIO) < 1e-9} "scale [taysize::size::scale ff_hot]"
        expect {abs([taysize::size::bias ff_hot] + 3.0) < 1e-9} "bias [taysize::size::bias ff_hot]"
        # a wider input pair: the estimate falls as 1/sqrt(W L), scaled
        set wider [lreplace $values 1 1 4.0]
        set sigma [taysize::size::sigma {} $wider tt]
        expect {abs($sigma - RATIO * 5.2946 / sqrt(2)) < 0.001} "sigma $sigma mV"
        set margins [taysize::size::row_margins offset_spread {{systematic tt} 0.5} $wider]
        set spread [expr {abs(0.5 - 3.0) + 3.0 * $sigma}]
        expect {abs([dict get $margins tt] - (24.0 - $spread) / 24.0) < 1e-9} "spread margin [dict get $margins tt]"
    }]
}

case measured_sigma_taken_over_estimate {
    set values [prepare]
    expect {[taysize::size::sigma {{sigma tt} 9.0} $values tt] == 9.0} "measured sigma not taken"
}

# SIGNOFF'S VALUES
case values_worst_in_both_orders {
    set first [list {delay ss_cold {} 500.0} {delay ss_cold {} 620.0}]
    set second [lreverse $first]
    foreach values [list $first $second] {
        set figures [taysize::size::bench_figures decide $values]
        expect {[dict get $figures "delay ss_cold"] == 620.0} "delay [dict get $figures {delay ss_cold}]"
    }
}

# The spread row's two values are mean - 3 sigma and mean + 3 sigma:
# (-16.957 + 21.358) / 2 = 2.2005 mV
case spread_mean_by_hand {
    set values [list {offset_spread tt {3sigma of 40 samples} -16.957} {offset_spread tt {3sigma of 40 samples} 21.358} {offset_sigma tt {sigma of 40 samples} 6.386}]
    set figures [taysize::size::bench_figures offset $values]
    expect {abs([dict get $figures "mean tt"] - 2.2005) < 1e-9} "mean [dict get $figures {mean tt}]"
    expect {[dict get $figures "sigma tt"] == 6.386} "sigma [dict get $figures {sigma tt}]"
}

case spread_with_one_value_fails {
    fails {taysize::size::bench_figures offset [list {offset_spread tt {} 3.0}]} "*gives 1 values*"
}

case standby_at_27_only {
    set figures [taysize::size::bench_figures standby [list {standby ff_hot temp=27 4.37} {standby ff_hot temp=85 12.4}]]
    expect {[dict get $figures "standby ff_hot"] == 4.37} "standby [dict get $figures {standby ff_hot}]"
}

case values_read {
    set path [written values.csv "row,where,value,unit,netlist\ndelay,ss_cold,619.7,ps,layout\nstandby,ff_hot temp=27,4.37,nA,layout\noffset_sigma,\"tt, sigma of 40 samples\",6.38,mV,layout\n"]
    set values [taysize::size::read_values $path]
    expect {[lindex $values 0] eq {delay ss_cold {} 619.7}} "first [lindex $values 0]"
    expect {[lindex $values 1] eq {standby ff_hot temp=27 4.37}} "second [lindex $values 1]"
    expect {[lindex $values 2] eq {offset_sigma tt {sigma of 40 samples} 6.38}} "third [lindex $values 2]"
}

case values_garbled {
    set path [written values.csv "row,where,value,unit,netlist\ndelay,ss_cold,fast,ps,layout\n"]
    fails {taysize::size::read_values $path} "*value 'fast' of delay is not a number*"
}

case values_schematic {
    set path [written values.csv "row,where,value,unit,netlist\ndelay,ss_cold,400,ps,schematic\n"]
    fails {taysize::size::read_values $path} "*not taken on the extracted netlist*"
}

case values_missing {
    fails {taysize::size::read_values [file join $::scratch none.csv]} "*is not a readable file*"
}

case values_without_header {
    set path [written values.csv "delay,ss_cold,400,ps,layout\n"]
    fails {taysize::size::read_values $path} "*does not start with signoff's header*"
}

# ROWS
case margin_just_past_limit {
    set values [prepare]
    set margins [taysize::size::row_margins delay {{delay ss_cold} 400.1 {delay tt} 399.9} $values]
    expect {[dict get $margins ss_cold] < 0 && [dict get $margins tt] > 0} "margins $margins"
}

case worst_corner_in_both_orders {
    set values [prepare]
    foreach figures [list {{delay ss_cold} 500.0 {delay tt} 300.0 area 50 {kickback tt} 1 {energy tt} 1 {standby tt} 1 {systematic tt} 0} \
            {{delay tt} 300.0 {delay ss_cold} 500.0 area 50 {kickback tt} 1 {energy tt} 1 {standby tt} 1 {systematic tt} 0}] {
        set judged [taysize::size::judge $figures $values]
        expect {[dict get $judged details delay corner] eq "ss_cold"} "worst [dict get $judged details delay corner]"
    }
}

case row_without_figure_fails {
    set values [prepare]
    fails {taysize::size::row_margins delay {area 50} $values} "*no figure of row delay*"
}

# INPUTS
case group_partly_in_sizes {
    prepare
    set groups [taysize::size::read_groups [written partly.groups "input {width} {MNIN_L MNIN_X}\ntail {width} {MNTAIL}\nisolation {width} {MPISO_L MPISO_R}\n"]]
    fails {taysize::size::variables $groups $taysize::size::state(base)} "*only partly in the sizes file*"
}

case group_absent_is_left_out {
    prepare
    set groups [taysize::size::read_groups [written absent.groups "input {width} {MNIN_L MNIN_R}\ntail {width} {MNTAIL}\nisolation {width} {MPISO_L MPISO_R}\nreset_drains {width} {MPRSTX_L MPRSTX_R}\n"]]
    set names [lmap variable [taysize::size::variables $groups $taysize::size::state(base)] {dict get $variable name}]
    expect {$names eq {input.width tail.width isolation.width}} "variables $names"
}

case instance_in_no_group {
    prepare
    set groups [taysize::size::read_groups [written none.groups "input {width} {MNIN_L MNIN_R}\nisolation {width} {MPISO_L MPISO_R}\n"]]
    fails {taysize::size::variables $groups $taysize::size::state(base)} "*MNTAIL of the sizes file is in no group*"
}

case group_not_matched {
    prepare
    set sizes $taysize::size::state(base)
    dict set sizes MNIN_R nf 2
    set groups [taysize::size::read_groups [file join $::here start.groups]]
    fails {taysize::size::variables $groups $sizes} "*not matched*MNIN_R*nf*"
}

case group_garbled {
    fails {taysize::size::read_groups [written garbled.groups "input {width depth} {MNIN_L MNIN_R}\n"]} "*'depth' is not a size*"
    fails {taysize::size::read_groups [written twice.groups "input {width} {MNIN_L}\ntail {width} {mnin_l}\n"]} "*already in group input*"
    fails {taysize::size::read_groups [written short.groups "input {width}\n"]} "*expected a group*"
}

# FOLLOWED SIZES
proc names {} {
    lmap variable $taysize::size::state(variables) {dict get $variable name}
}

# The values with the named variables set
proc stepped {values changes} {
    foreach {name value} $changes {
        set index [lsearch -exact [names] $name]
        if {$index < 0} {
            error "no variable $name among [names]"
        }
        lset values $index $value
    }
    return $values
}

# The follower's entries in both orders, and the tail's line before and
# after it, which moves the variables' indices
case follow_copies_width_after_step {
    set text [taysize::read_text [file join $::here follow.groups]]
    set reordered [string map [list "{width=input fingers length}" "{fingers length width=input}"] $text]
    regsub -line {^tail .*\n} $reordered {} reordered
    append reordered "tail {width length} {MNTAIL}\n"
    foreach groups [list [file join $::here follow.groups] [written reordered.groups $reordered]] {
        set values [prepare start [file join $::here follow.sizes] groups $groups]
        set sizes [taysize::size::apply [stepped $values {input.width 2.537 latch_nmos.fingers 3 latch_nmos.length 0.52}]]
        foreach instance {MNIN_L MNIN_R MNLAT_L MNLAT_R MNDUM_L MNDUM_R} {
            expect {[dict get $sizes $instance fw] eq "2.54"} "$instance finger width [dict get $sizes $instance fw] in [file tail $groups]"
        }
        expect {[dict get $sizes MNLAT_L nf] == 3 && [dict get $sizes MNLAT_R nf] == 3} "latch fingers [dict get $sizes MNLAT_L nf]"
        expect {[dict get $sizes MNDUM_L nf] == 1 && [dict get $sizes MNDUM_R nf] == 1} "dummy fingers [dict get $sizes MNDUM_L nf]"
        expect {[dict get $sizes MNDUM_L l] eq "0.52" && [dict get $sizes MNDUM_R l] eq "0.52"} "dummy length [dict get $sizes MNDUM_L l]"
        expect {[dict get $sizes MNIN_L l] eq "0.13"} "input length [dict get $sizes MNIN_L l]"
    }
}

# The dummy follows the latch nmos, which follows the input
case follow_chain {
    set groups [written chain.groups "input {width fingers length} {MNIN_L MNIN_R}\nlatch_nmos {width=input fingers=input length} {MNLAT_L MNLAT_R}\ndummy {width=latch_nmos fingers=latch_nmos length=latch_nmos} {MNDUM_L MNDUM_R}\ntail {width length} {MNTAIL}\nisolation {width} {MPISO_L MPISO_R}\n"]
    set start [written chain.sizes [join {
        "MNIN_L  nmos 2.00 4 0.13" "MNIN_R  nmos 2.00 4 0.13" "MNTAIL  nmos 0.30 1 0.13"
        "MPISO_L pmos 0.15 1 0.13" "MPISO_R pmos 0.15 1 0.13"
        "MNLAT_L nmos 2.00 4 0.26" "MNLAT_R nmos 2.00 4 0.26"
        "MNDUM_L nmos 2.00 4 0.26" "MNDUM_R nmos 2.00 4 0.26" ""} \n]]
    set values [prepare start $start groups $groups]
    expect {[names] eq {input.width input.fingers input.length latch_nmos.length tail.width tail.length isolation.width}} "variables [names]"
    set sizes [taysize::size::apply [stepped $values {input.width 3.1 input.fingers 6 latch_nmos.length 0.3}]]
    foreach instance {MNDUM_L MNDUM_R} {
        expect {[dict get $sizes $instance fw] eq "3.10"} "$instance finger width [dict get $sizes $instance fw]"
        expect {[dict get $sizes $instance nf] == 6} "$instance fingers [dict get $sizes $instance nf]"
        expect {[dict get $sizes $instance l] eq "0.30"} "$instance length [dict get $sizes $instance l]"
    }
}

case follow_of_later_or_unknown_group_fails {
    fails {taysize::size::read_groups [written later.groups "latch_nmos {width=input fingers} {MNLAT_L MNLAT_R}\ninput {width} {MNIN_L MNIN_R}\n"]} \
        "*later.groups:1: group latch_nmos follows the width of 'input', which is not a group on an earlier line"
    fails {taysize::size::read_groups [written unknown.groups "input {width} {MNIN_L MNIN_R}\nlatch_nmos {width=inputs} {MNLAT_L MNLAT_R}\n"]} \
        "*unknown.groups:2: group latch_nmos follows the width of 'inputs', which is not a group on an earlier line"
    fails {taysize::size::read_groups [written itself.groups "input {width length=input} {MNIN_L MNIN_R}\n"]} \
        "*itself.groups:1: group input follows the length of 'input', which is not a group on an earlier line"
}

case follow_of_absent_group_fails {
    prepare start [file join $::here follow.sizes] groups [file join $::here follow.groups]
    set groups [taysize::size::read_groups [written absent.groups "reset_drains {width} {MPRSTX_L MPRSTX_R}\ninput {width fingers length} {MNIN_L MNIN_R}\ntail {width length} {MNTAIL}\nisolation {width} {MPISO_L MPISO_R}\nlatch_nmos {width=reset_drains fingers length} {MNLAT_L MNLAT_R}\ndummy {width=input length=latch_nmos} {MNDUM_L MNDUM_R}\n"]]
    fails {taysize::size::follows $groups $taysize::size::state(base)} "*group latch_nmos follows the finger width of group reset_drains, which is not in the sizes file"
}

case follow_garbled {
    foreach {entries pattern} {
        {width= fingers} "*'width=' of group latch_nmos is neither a size nor KIND=GROUP"
        {=input fingers} "*'=input' of group latch_nmos is neither a size nor KIND=GROUP"
        {width=input=tail} "*'width=input=tail' of group latch_nmos is neither a size nor KIND=GROUP"
        {width=Input} "*'width=Input' of group latch_nmos is neither a size nor KIND=GROUP"
        {depth=input} "*'depth' is not a size*"
        {width width=input} "*group latch_nmos names its width twice"
        {length=input fingers length} "*group latch_nmos names its length twice"
    } {
        set path [written garbled.groups "input {width fingers length} {MNIN_L MNIN_R}\nlatch_nmos {$entries} {MNLAT_L MNLAT_R}\n"]
        fails {taysize::size::read_groups $path} "*garbled.groups:2: $pattern"
    }
}

# A start whose latch nmos finger width is not the input's fails before
# any evaluation, and the start is not changed to fit
case follow_start_disagrees_fails {
    set text [taysize::read_text [file join $::here follow.sizes]]
    set start [written disagrees.sizes [string map {"MNLAT_L     nmos   2.00" "MNLAT_L     nmos   1.00" "MNLAT_R     nmos   2.00" "MNLAT_R     nmos   1.00"} $text]]
    set failed [catch {quietly {taysize::size::sizing [options start $start groups [file join $::here follow.groups]]}} message]
    expect {$failed} "the run went on"
    expect {[string match "group latch_nmos follows the finger width of group input, but the start gives latch_nmos 1.00 and input 2.00" $message]} "message '$message'"
    expect {[llength [dict get $::model requests]] == 0} "[llength [dict get $::model requests]] evaluations before the failure"
    set start [written disagrees.sizes [string map {"MNDUM_L     nmos   2.00   1  0.26" "MNDUM_L     nmos   2.00   1  0.13" "MNDUM_R     nmos   2.00   1  0.26" "MNDUM_R     nmos   2.00   1  0.13"} $text]]
    fails {prepare start $start groups [file join $::here follow.groups]} \
        "group dummy follows the length of group latch_nmos, but the start gives dummy 0.13 and latch_nmos 0.26"
}

# A group with only follows, or with no size at all, adds no variable
case follow_only_adds_no_variable {
    prepare start [file join $::here follow.sizes] groups [file join $::here follow.groups]
    expect {[names] eq {isolation.width input.width input.fingers input.length tail.width tail.length latch_nmos.fingers latch_nmos.length}} "variables [names]"
    set groups [written fixed.groups "input {width fingers length} {MNIN_L MNIN_R}\ntail {} {MNTAIL}\nisolation {} {MPISO_L MPISO_R}\nlatch_nmos {width=input} {MNLAT_L MNLAT_R}\ndummy {width=input length=latch_nmos} {MNDUM_L MNDUM_R}\n"]
    prepare start [file join $::here follow.sizes] groups $groups
    expect {[names] eq {input.width input.fingers input.length}} "variables [names]"
    set groups [written none.groups "input {} {MNIN_L MNIN_R}\ntail {} {MNTAIL}\nisolation {} {MPISO_L MPISO_R}\nlatch_nmos {width=input} {MNLAT_L MNLAT_R}\ndummy {width=input length=latch_nmos} {MNDUM_L MNDUM_R}\n"]
    fails {prepare start [file join $::here follow.sizes] groups $groups} "the groups vary no size"
}

# The dummy pair, share 0.5 at tt, takes the input's finger width and the
# latch nmos length and counts both halves. The Pelgrom sum at an input
# finger width of 2.50 um:
# 3.818 * sqrt(2 / (4 * 2.50 * 0.13) + 2 * 0.5^2 / (2.50 * 0.26)) = 5.8000 mV
case estimate_takes_followed_sizes {
    set shares [written follow_shares.txt "share MNIN_L tt 1.00\nshare MNDUM_L tt 0.50\nsystematic tt 0.00\n"]
    set values [prepare start [file join $::here follow.sizes] groups [file join $::here follow.groups] shares $shares]
    set sigma [taysize::size::estimate [stepped $values {input.width 2.50}] tt]
    expect {abs($sigma - 5.8000) < 0.001} "estimate $sigma mV"
}

case shares_garbled {
    fails {taysize::size::read_shares [written shares.txt "share MNIN_L tt large\n"]} "*cannot read*"
    fails {taysize::size::read_shares [written shares.txt "share MNIN_L tt 1.0\nshare MNIN_L tt 0.9\n"]} "*given twice*"
    fails {taysize::size::read_shares [written shares.txt "# nothing\n"]} "*holds no share*"
    fails {taysize::size::read_shares [file join $::scratch missing.txt]} "*is not a readable file*"
}

case binding_row_unknown {
    set text [taysize::read_text [taysize::path signoff/senseamp.limits.toml]]
    append text "\n\[\[spec\]\]\nname = \"noise\"\nfigure = \"noise.vn_uv\"\nmax = 10\n"
    set limits [taysize::read_limits [written limits.toml $text]]
    fails {taysize::size::rows_of $limits} "*binding row noise has no figure*"
}

# UNDRAWABLE SIZES
case undrawable_marker_read {
    set folder [file join $::scratch undrawn]
    file delete -force $folder
    file mkdir $folder
    written undrawn/undrawable "senseamp layout: row latchp does not fit in 3.960 um (widths tried: 4.380)\n"
    set figures [taysize::size::figures_of $folder {decide tt standby {} develop {} offset {} samples 0}]
    expect {$figures eq {infeasible {undrawable, row latchp does not fit in 3.960 um (widths tried: 4.380)}}} "figures $figures"
}

case undrawable_marker_empty_fails {
    set folder [file join $::scratch undrawn]
    file delete -force $folder
    file mkdir $folder
    written undrawn/undrawable ""
    fails {taysize::size::figures_of $folder {decide tt standby {} develop {} offset {} samples 0}} "*undrawable is empty*"
}

# A decision that never resolves gives no figures, and only in the decide
# and develop benches
case unresolved_decision {
    set log [written decide.log "decide tt: vsupply=1.2\ndecide ff_hot: the measure delaynext found nothing, and other figures rest on it; see run.log\n"]
    set reason [taysize::size::unresolved $log decide]
    expect {$reason eq "unresolved, the decide bench's measure delaynext found nothing at ff_hot"} "reason '$reason'"
    set log [written offset.log "offset ff_hot: the measure delaynext found nothing\n"]
    expect {[taysize::size::unresolved $log offset] eq ""} "the offset bench read as unresolved"
    set log [written develop.log "develop ss_cold: the measure delayfirst gave nan\n"]
    expect {[taysize::size::unresolved $log develop] eq ""} "another failure read as unresolved"
    fails {taysize::size::unresolved [file join $::scratch absent.log] decide} "*absent.log*"
}

# The evaluation's script keeps a failed build that is not a fit as a failure
case undrawable_only_for_fit {
    prepare
    set script [taysize::size::script [file join [taysize::path build] runs size test e000] \
        {decide tt standby {} develop {} offset {} samples 0} 1]
    set pattern "senseamp layout: .*($taysize::size::undrawable)"
    foreach {line drawn} {
        "senseamp layout: row latchp does not fit in 3.960 um (widths tried: 4.380)" 0
        "senseamp layout: the floorplan crosses LN at row latchn, which it does not place whole" 0
        "senseamp layout: Magic's DRC finds 3 errors in senseamp" 1
        "make: magic failed on senseamp" 1
    } {
        expect {[regexp $pattern $line] == !$drawn} "'$line' read as [expr {$drawn ? "undrawable" : "a failure"}]"
    }
    expect {[string match "*grep -E -m 1 *senseamp layout: *does not fit in*undrawable; then exit 0; fi*make views failed*exit 1*" $script]} "script\n$script"
}

# AIMED ROWS
case aimed_rows_read {
    expect {[taysize::size::aimed_rows energy] eq "energy"} "energy"
    expect {[taysize::size::aimed_rows energy,delay] eq "energy delay"} "two rows"
    fails {taysize::size::aimed_rows nokit_row} "*'nokit_row' is not one of the binding rows*"
    fails {taysize::size::aimed_rows energy,energy} "*names a row twice*"
    fails {taysize::size::aimed_rows ""} "*names no row*"
}

# Energy limit 60 fJ aimed at 96 fJ: 96 fJ gives half the target margin,
# 100.8 fJ none, 91.2 fJ the whole target
case aimed_margin_by_hand {
    prepare
    dict set taysize::size::state(aims) energy 96.0
    foreach {value expected} {96.0 0.05 100.8 0.0 91.2 0.10} {
        set margin [expr {(60.0 - $value) / 60.0}]
        set aimed [taysize::size::aimed energy $margin]
        expect {abs($aimed - $expected) < 1e-9} "$value fJ gives $aimed, expected $expected"
    }
}

case sizes_text_reads_back {
    prepare
    set path [written back.sizes [taysize::size::sizes_text $taysize::size::state(base) "# test"]]
    set sizes [taysize::sizes::read $path]
    expect {[dict get $sizes MNIN_L fw] eq "2.00" && [dict get $sizes MNIN_L nf] == 4} "read back [dict get $sizes MNIN_L]"
}

run
