# CASES
# Each script's cases, run by name or all of them. A support file may define
# before_case, which runs before each case.
set cases [dict create]
set failures {}

proc case {name body} {
    dict set ::cases $name $body
}

# The condition is an expression, taken in the caller's frame
proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        lappend ::failures $message
    }
}

proc run {} {
    set names [dict keys $::cases]
    if {$::argc > 1} {
        set names [lrange $::argv 1 end]
    }
    set failed 0
    foreach name $names {
        if {![dict exists $::cases $name]} {
            puts "FAIL $name: no such case in [file tail $::argv0]"
            set failed 1
            continue
        }
        set ::failures {}
        if {[info procs ::before_case] ne ""} {
            before_case
        }
        if {[catch {apply [list {} [dict get $::cases $name]]} message]} {
            puts "FAIL $name: error: $message"
            set failed 1
        } elseif {[llength $::failures] > 0} {
            foreach failure $::failures {
                puts "FAIL $name: check: $failure"
            }
            set failed 1
        } else {
            puts "ok $name"
        }
    }
    exit $failed
}
