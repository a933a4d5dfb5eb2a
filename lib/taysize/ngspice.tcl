namespace eval taysize::ngspice {
    # ngspice exits 0 after most errors in a control section, so the log decides
    variable failure {(?i)error|failed|warning|timestep too small|singular matrix}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Runs decks side by side, each in its own folder with the project's
# .spiceinit, at most jobs at a time. runs is a list of folder and deck text
# pairs. Returns the logs in the same order, or fails on the first bad run
# after all have ended.
proc taysize::ngspice::run_all {runs {jobs 0}} {
    if {$jobs < 1} {
        set jobs [taysize::jobs]
    }
    if {[auto_execok ngspice] eq ""} {
        taysize::fail "ngspice is not on PATH"
    }
    taysize::pdk_root
    # the machine's PDK names another kit
    set ::env(PDK) ihp-sg13g2
    set init [taysize::path .spiceinit]
    set folders {}
    foreach {folder deck} $runs {
        file delete -force $folder
        file mkdir $folder
        file copy $init [file join $folder .spiceinit]
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel $deck
        close $channel
        lappend folders $folder
    }
    variable state
    array unset state
    set state(running) 0
    set state(errors) {}
    set queue $folders
    while {[llength $queue] > 0 || $state(running) > 0} {
        while {[llength $queue] > 0 && $state(running) < $jobs} {
            set queue [lassign $queue folder]
            start $folder
        }
        vwait [namespace current]::state(running)
    }
    if {[llength $state(errors)] > 0} {
        taysize::fail [join $state(errors) \n]
    }
    set logs {}
    foreach folder $folders {
        lappend logs [taysize::read_text [file join $folder ngspice.log]]
    }
    return $logs
}

proc taysize::ngspice::start {folder} {
    variable state
    set here [pwd]
    cd $folder
    try {
        set channel [open "|ngspice -b deck.sp 2>@1" r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set state(log,$folder) ""
    fileevent $channel readable [list [namespace current]::finish $channel $folder]
    incr state(running)
}

proc taysize::ngspice::finish {channel folder} {
    variable state
    variable failure
    append state(log,$folder) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message]} {
        set status 1
    }
    set log $state(log,$folder)
    unset state(log,$folder)
    set file [open [file join $folder ngspice.log] w]
    puts -nonewline $file $log
    close $file
    set bad [lsearch -all -inline -regexp [split $log \n] $failure]
    if {$status != 0} {
        set shown [expr {[llength $bad] > 0 ? [lrange $bad 0 9] : [lrange [split $log \n] end-10 end]}]
        lappend state(errors) "ngspice failed in $folder\n[join $shown \n]"
    } elseif {[llength $bad] > 0} {
        lappend state(errors) "ngspice reported errors in $folder\n[join [lrange $bad 0 9] \n]"
    }
    incr state(running) -1
}

# The value printed as 'name = number', which must occur exactly once
proc taysize::ngspice::figure {log name} {
    variable number
    set values {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[lindex [split $line " ="] 0] ne $name} continue
        if {![regexp "^\\S+ = ($number)\$" $line -> value]} {
            taysize::fail "unreadable figure line '$line'"
        }
        if {![string is double -strict $value] || abs($value) > 1e300} {
            taysize::fail "figure $name is not a finite number in '$line'"
        }
        lappend values [expr {double($value)}]
    }
    if {[llength $values] != 1} {
        taysize::fail "[llength $values] lines of $name, expected 1"
    }
    return [lindex $values 0]
}
