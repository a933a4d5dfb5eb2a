# ARGUMENTS
# ?LIBRARY? ?CASE ...? with the package folder lib/taysize by default, and
# every case when none is named
set library [file normalize [file join [file dirname [info script]] .. .. .. lib taysize]]
if {$argc > 0} {
    set library [lindex $argv 0]
}
source [file join $library step.tcl]

source [file join [file dirname [info script]] .. harness.tcl]

proc before_case {} {
    set ::visited {}
}

# Runs a script that must stop with the routine's own error naming phrase
proc refuses {script phrase} {
    if {![catch {uplevel 1 $script} message options]} {
        expect 0 "accepted, expected an error naming '$phrase'"
        return
    }
    expect {[dict get $options -errorcode] eq "TAYSIZE"} "error '$message' is not the routine's own"
    expect {[string first $phrase $message] >= 0} "error '$message' does not name '$phrase'"
}

# TEST FUNCTIONS
# Each takes its parameters, then the widths in um, and notes every width list
# it is called with in ::visited.

# F = sum k (x - t)^2 with one row per variable, which never holds
proc quadratic {curvatures targets gradient widths} {
    lappend ::visited $widths
    set F 0.0
    set slopes {}
    set rows {}
    foreach k $curvatures t $targets w $widths {
        set error [expr {log($w) - $t}]
        set F [expr {$F + $k * $error * $error}]
        lappend slopes [expr {2.0 * $k * $error}]
        lappend rows [list x[expr {[llength $rows] + 1}] [expr {-sqrt($k) * abs($error)}]]
    }
    set result [dict create F $F rows $rows]
    if {$gradient} {
        dict set result gradient $slopes
    }
    return $result
}

# Rows whose margins grow as slope (x - t), and F the norm of the shortfalls
# against the target margin of 0.10, as the sizing loop forms it
proc shortfall {slope targets gradient widths} {
    lappend ::visited $widths
    set rows {}
    set sum 0.0
    set shortfalls {}
    foreach t $targets w $widths {
        set margin [expr {$slope * (log($w) - $t)}]
        lappend rows [list row[expr {[llength $rows] + 1}] $margin]
        set short [expr {max(0.0, 0.10 - $margin)}]
        lappend shortfalls $short
        set sum [expr {$sum + $short * $short}]
    }
    set F [expr {sqrt($sum)}]
    set result [dict create F $F rows $rows]
    if {$gradient} {
        dict set result gradient [lmap short $shortfalls {
            expr {$F > 0 ? -$slope * $short / $F : 0.0}
        }]
    }
    return $result
}

# F = intercept + slope x in one variable, so that the first step is known
proc linear {intercept slope widths} {
    lappend ::visited $widths
    set x [expr {log([lindex $widths 0])}]
    return [dict create F [expr {max(0.0, $intercept + $slope * $x)}] \
        rows {{line -0.2}} gradient [list $slope]]
}

# F = |x - t|^exponent in one variable, where an exponent below c/2 makes
# the first step raise F
proc power {exponent target gradient widths} {
    lappend ::visited $widths
    set error [expr {log([lindex $widths 0]) - $target}]
    set result [dict create F [expr {abs($error) ** $exponent}] \
        rows [list [list x1 [expr {-abs($error)}]]]]
    if {$gradient} {
        set sign [expr {$error < 0 ? -1.0 : 1.0}]
        dict set result gradient [list [expr {$sign * $exponent * abs($error) ** ($exponent - 1)}]]
    }
    return $result
}

proc constant {result widths} {
    lappend ::visited $widths
    return $result
}

# Returns the given results one call after another
proc sequence {results widths} {
    lappend ::visited $widths
    return [lindex $results [expr {[llength $::visited] - 1}]]
}

# MEASURES
proc distance {widths targets} {
    set sum 0.0
    foreach w $widths t $targets {
        set sum [expr {$sum + (log($w) - $t) ** 2}]
    }
    return [expr {sqrt($sum)}]
}

proc steps {result} {
    return [dict get $result steps]
}

proc field {step key} {
    return [dict get $step $key]
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Runs descend with a progress channel and returns the result and the lines
proc watched {evaluate widths args} {
    set channel [file tempfile path]
    try {
        set result [taysize::step::descend $evaluate $widths {*}$args -progress $channel]
        seek $channel 0
        set lines [split [string trimright [read $channel] \n] \n]
    } finally {
        close $channel
        file delete $path
    }
    return [list $result $lines]
}
