# ARGUMENTS
# ?LIBRARY? ?CASE ...? with the package folder lib/taysize by default
set here [file normalize [file dirname [info script]]]
set library [file normalize [file join $here .. .. .. lib taysize]]
if {$argc > 0} {
    set library [lindex $argv 0]
}
foreach part {common step mismatch firstcut size} {
    source [file join $library $part.tcl]
}

source [file join $here .. harness.tcl]

proc before_case {} {
    reset_model
}

# STAND-IN BENCHES
# Figures from a model of the sizes in place of the build and signoff:
# delay falls with the tail's width, energy and area rise with it and with
# the input, kickback rises with the isolation width. The Monte Carlo sigma
# is the unscaled estimate times the model's ratio at that confirmation. A
# tail wider than widest cannot be drawn.
proc reset_model {} {
    set ::model [dict create ratios {1.0} standby 2.0 systematic 1.0 bias 0.5 omit {} \
        requests {} confirmations 0 widest {}]
}

proc tail_width {sizes} {
    set tail [dict get $sizes MNTAIL]
    return [expr {[dict get $tail fw] * [dict get $tail nf]}]
}

proc taysize::size::simulate {requests} {
    set results {}
    foreach request $requests {
        set sizes [dict get $request sizes]
        set plan [dict get $request plan]
        dict lappend ::model requests $request
        # every written sizes file must read back on the grid
        set path [file join $::scratch check.sizes]
        taysize::write_atomic $path [sizes_text $sizes ""]
        taysize::sizes::read $path
        set tail [tail_width $sizes]
        set input [dict get $sizes MNIN_L]
        set input_width [expr {[dict get $input fw] * [dict get $input nf]}]
        set isolation [dict get $sizes MPISO_L fw]
        if {[dict get $::model widest] ne "" && $tail > [dict get $::model widest]} {
            lappend results [dict create infeasible "undrawable, row tail does not fit in 3.960 um"]
            continue
        }
        set figures [dict create area [expr {40.0 + 2.0 * $input_width}]]
        foreach corner [dict get $plan decide] {
            dict set figures "delay $corner" [expr {200.0 + 60.0 / $tail}]
            dict set figures "energy $corner" [expr {30.0 + 5.0 * $tail}]
            dict set figures "kickback $corner" [expr {5.0 + 10.0 * $isolation}]
        }
        foreach corner [dict get $plan standby] {
            dict set figures "standby $corner" [dict get $::model standby]
        }
        foreach corner [dict get $plan develop] {
            dict set figures "develop $corner" [expr {250.0 + 60.0 / $tail}]
        }
        foreach corner [dict get $plan offset] {
            dict set figures "systematic $corner" [dict get $::model systematic]
        }
        if {[dict get $plan samples]} {
            set count [dict get $::model confirmations]
            set ratios [dict get $::model ratios]
            set ratio [lindex $ratios [expr {min($count, [llength $ratios] - 1)}]]
            dict incr ::model confirmations
            foreach corner [dict get $plan offset] {
                set values [lmap variable $taysize::size::state(variables) {dict get $variable value}]
                set estimate [taysize::size::estimate [values_of $sizes] $corner]
                dict set figures "sigma $corner" [expr {$ratio * $estimate}]
                dict set figures "mean $corner" [expr {[dict get $::model systematic] + [dict get $::model bias]}]
            }
        }
        foreach key [dict get $::model omit] {
            dict unset figures $key
        }
        lappend results $figures
    }
    return $results
}

# The variables' values of a sizes dict
proc values_of {sizes} {
    lmap variable $taysize::size::state(variables) {
        set size [dict get $sizes [lindex [dict get $variable keys] 0]]
        dict get $size [dict get {width fw fingers nf length l} [dict get $variable kind]]
    }
}

# A run of the loop in a scratch folder under build/tests/size
set scratch [file normalize [file join $here .. .. .. build tests size]]
file mkdir $scratch
proc options {args} {
    set folder [file join $::scratch run]
    file delete -force $folder
    set options [dict create cell senseamp run test \
        start [file join $::here start.sizes] \
        schematic [file join $::here start.sch] \
        groups [file join $::here start.groups] \
        limits [taysize::path signoff/senseamp.limits.toml] \
        config signoff/senseamp.toml \
        constants [taysize::path sizing/mismatch.txt] \
        shares [file join $::here shares.txt] \
        folder $folder \
        report [file join $::scratch report.md] \
        budget 150 command "tests/cases/size"]
    file delete -force [dict get $options report]
    return [dict merge $options $args]
}

# Silences the progress lines of a run
proc quietly {script} {
    rename ::puts ::taysize_puts
    proc ::puts {args} {
        if {[llength $args] == 1 || [lindex $args 0] ne "stdout"} {
            if {[llength $args] == 1} return
        }
        if {[lindex $args 0] eq "stdout"} return
        ::taysize_puts {*}$args
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::taysize_puts ::puts
    }
}
