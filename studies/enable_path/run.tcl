#!/usr/bin/env tclsh

set study [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $study]]
set work [file join $root build studies enable_path]
set command "tclsh studies/enable_path/run.tcl"

set cores {0 1}
set limit 900
set setups {30 60 100}

proc fail {message} {
    puts stderr "enable_path: $message"
    exit 1
}

proc readfile {path} {
    if {![file isfile $path]} { fail "missing file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc writefile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Index of the one line that matches, so that a changed bench stops the study
proc findone {lines pattern what} {
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} {
        fail "$what: expected one line matching {$pattern}, found [llength $found]"
    }
    return [lindex $found 0]
}

# OPTIONS
if {[llength $argv] % 2} { fail "usage: $command ?-cores N,M? ?-timeout SECONDS?" }
foreach {option value} $argv {
    switch -- $option {
        -cores { set cores [split $value ,] }
        -timeout { set limit $value }
        default { fail "unknown option $option, usage: $command ?-cores N,M? ?-timeout SECONDS?" }
    }
}
if {[llength $cores] < 1 || [llength $cores] > 2} { fail "give one or two cores, not '$cores'" }
foreach core $cores {
    if {![string is digit -strict $core]} { fail "core '$core' is not a number" }
}
if {![string is digit -strict $limit]} { fail "time-out '$limit' is not a whole number of seconds" }

# TOOLS
foreach tool {ngspice taskset timeout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { set env(PDK_ROOT) /opt/pdk }
# The machine's PDK names another kit
set env(PDK) ihp-sg13g2
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
if {![file isfile [file join $models cornerMOSlv.lib]]} { fail "no cornerMOSlv.lib in $models" }

# INPUTS
set bench [split [readfile [file join $root benches senseamp decide.sp]] \n]
set cell [split [readfile [file join $root cells senseamp senseamp.spice]] \n]
set spiceinit [readfile [file join $root .spiceinit]]
set cornertemplate [readfile [file join $study corner.sp]]
set isotemplate [split [readfile [file join $study iso.sp]] \n]
set config [readfile [file join $root signoff senseamp.toml]]
set limits [readfile [file join $root signoff senseamp.limits.toml]]

if {![regexp {\[spice\][^\[]*?\moptions\s*=\s*"([^"]*)"} $config -> options]} {
    fail "no options in the \[spice\] table of signoff/senseamp.toml"
}
foreach {name process vdd temp} {ss_cold ss 1.08 -40 tt tt 1.2 27 ff_cold ff 1.32 -40} {
    set pattern "\\\[\\\[corner\\\]\\\]\\s*name = \"$name\"\\s*process = \"$process\"\\s*vdd = $vdd\\s*temp = $temp\\s"
    if {![regexp $pattern $limits]} {
        fail "signoff/senseamp.limits.toml has no corner $name with process $process, vdd $vdd and temp $temp"
    }
    set corner($name) [list mos_$process $vdd $temp]
}
foreach {spec figure} {delay decide.delay_ps energy decide.energy_fj kickback decide.kickback_mv} {
    if {![regexp "name = \"$spec\"\\s*figure = \"$figure\"\\s*max = (\[0-9.\]+)" $limits -> bound($spec)]} {
        fail "signoff/senseamp.limits.toml has no maximum for $figure"
    }
}

# NETLISTS
# B is the committed cell with the isolation gates moved from SAE to a new port ISO
set netlist(A) $cell
set lines $cell
set index [findone $lines {^\.subckt senseamp BL BLB SAE Q QB VDD VSS$} "cell netlist"]
lset lines $index ".subckt senseamp_iso BL BLB SAE ISO Q QB VDD VSS"
set index [findone $lines {^\*\.PININFO BL:I BLB:I SAE:I } "cell netlist"]
lset lines $index [string map {"SAE:I " "SAE:I ISO:I "} [lindex $lines $index]]
foreach side {L R} {
    set index [findone $lines "^XMPISO_$side \\S+ SAE " "cell netlist"]
    lset lines $index [regsub {^(XMPISO_\w \S+) SAE } [lindex $lines $index] {\1 ISO }]
}
set netlist(B) [linsert $lines 0 "* Derived by $command from cells/senseamp/senseamp.spice, isolation gates on ISO"]
if {[llength [lsearch -all -regexp $netlist(B) {^X\S+ \S+ ISO }]] != 2} { fail "the derived netlist has not two gates on ISO" }

# DECKS
proc deck {candidate setup name} {
    global bench corner cornertemplate isotemplate options
    lassign $corner($name) library vdd temp
    set cellfile [expr {$candidate eq "A" ? "senseamp.spice" : "senseamp_iso.spice"}]
    set header [string map [list @PROCESS@ $library @TEMP@ $temp @OPTIONS@ $options @NETLIST@ $cellfile] $cornertemplate]
    set lines [linsert $bench 1 {*}[split [string trimright $header \n] \n]]

    set index [findone $lines {^\.param vdd=[0-9.]+ } "decide bench"]
    lset lines $index [regsub {^\.param vdd=[0-9.]+ } [lindex $lines $index] ".param vdd=$vdd "]
    if {$candidate eq "A"} { return [join $lines \n] }

    set index [findone $lines {^Xdut bl blb sae q qb vdd vss senseamp$} "decide bench"]
    lset lines $index "Xdut bl blb sae iso q qb vdd vss senseamp_iso"
    set index [findone $lines {^Vsae sae 0 } "decide bench"]
    set lines [linsert $lines [expr {$index + 1}] {*}[string map [list @SETUP@ ${setup}p] $isotemplate]]
    # Precharge released 100 ps before ISO, not SAE. Released before SAE, the
    # switch would still hold the bitlines at the start of the ISO edge at a
    # 100 ps setup and hide part of its kick.
    set index [findone $lines {^Vpre pre 0 PWL\(0 \{vdd\} \{ten - 100p - tedge\} \{vdd\} \{ten - 100p\} 0\)$} "decide bench"]
    lset lines $index [string map [list "\{ten - 100p" "\{ten - isosetup - 100p"] [lindex $lines $index]]
    # Reference, supply and charge windows start before ISO moves
    set index [findone $lines {^\s*let tstart = } "decide bench"]
    lset lines $index "[lindex $lines $index] - ${setup}p"
    set index [findone $lines {^\s*meas tran qenable integ i\(Vsae\) from=\$&tstart to=\$&tfall$} "decide bench"]
    set lines [linsert $lines [expr {$index + 1}] {  meas tran qiso integ i(Viso) from=$&tstart to=$&tfall}]
    set index [findone $lines {^\s*let energy_fj = .*\(qsupply \+ qenable\)$} "decide bench"]
    lset lines $index [string map {"qenable)" "qenable + qiso)"} [lindex $lines $index]]
    return [join $lines \n]
}

# RUNS
# One folder and one ngspice process a run, each pinned to one of the cores
file delete -force $work
set jobs {}
foreach {candidate setup} [concat {A none} [join [lmap setup $setups {list B $setup}]]] {
    foreach name {ss_cold tt ff_cold} {
        set job ${candidate}_${setup}_$name
        set folder [file join $work runs $job]
        file mkdir $folder
        writefile [file join $folder deck.sp] [deck $candidate $setup $name]
        if {$candidate eq "A"} {
            writefile [file join $folder senseamp.spice] [join $netlist(A) \n]
        } else {
            writefile [file join $folder senseamp_iso.spice] [join $netlist(B) \n]
        }
        # The project's .spiceinit leaves the model path to signoff
        writefile [file join $folder .spiceinit] "$spiceinit\nsetcs sourcepath = ( \$sourcepath \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )\n"
        lappend jobs $job
        set jobfolder($job) $folder
    }
}

set queue $jobs
set free $cores
set running 0
set failures {}

proc launch {} {
    global queue free running jobfolder limit root output
    while {[llength $queue] > 0 && [llength $free] > 0} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set core [lindex $free 0]
        set free [lrange $free 1 end]
        set output($job) ""
        cd $jobfolder($job)
        set channel [open [list | taskset -c $core timeout $limit ngspice -b deck.sp 2>@1] r]
        cd $root
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $job $core]
        incr running
    }
    if {$running == 0} { set ::finished 1 }
}

proc collect {channel job core} {
    global output jobfolder free running failures
    append output($job) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            lappend failures "$job timed out"
        } else {
            lappend failures "$job ended with $code"
        }
    }
    writefile [file join $jobfolder($job) run.log] $output($job)
    lappend free $core
    incr running -1
    puts "enable_path: $job done"
    launch
}

puts "enable_path: [llength $jobs] runs under $work/runs, on cores [join $cores ,]"
launch
vwait finished
if {[llength $failures] > 0} { fail "failed runs: [join $failures {, }]" }

# FIGURES
# Each figure must be printed once for each sense, and a log with an error
# or a failed measure is a failed run
foreach job $jobs {
    set log $output($job)
    set bad [lsearch -all -inline -regexp [split $log \n] {(?i)error|fail|abort|not found|cannot|can't}]
    if {[llength $bad] > 0} { fail "$job: [lindex $bad 0] (see $jobfolder($job)/run.log)" }
    foreach figure {delay_ps energy_fj kickback_mv} {
        set values [regexp -all -inline -line "^$figure = (\\S+)\$" $log]
        set values [lmap {line value} $values {set value}]
        if {[llength $values] != 2} {
            fail "$job: $figure printed [llength $values] times, not once for each sense (see $jobfolder($job)/run.log)"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                fail "$job: $figure = $value is not a positive number (see $jobfolder($job)/run.log)"
            }
        }
        set sense($job,$figure) $values
        set worst($job,$figure) [tcl::mathfunc::max {*}$values]
    }
}

set details "job delay_ps energy_fj kickback_mv (positive sense, negative sense)\n"
foreach job $jobs {
    append details "$job $sense($job,delay_ps) $sense($job,energy_fj) $sense($job,kickback_mv)\n"
}
writefile [file join $work figures.txt] $details

# RESULTS
# The commit that last changed an input, so that a later commit of this file alone leaves it alone
set inputs {cells/senseamp/senseamp.spice benches/senseamp/decide.sp signoff/senseamp.toml signoff/senseamp.limits.toml .spiceinit}
if {[catch {exec git -C $root log -1 --format=%h -- {*}$inputs} commit] || $commit eq ""} {
    set source "outside a git checkout"
} else {
    set source "as of commit $commit"
    if {![catch {exec git -C $root status --porcelain -- {*}$inputs} changes] && $changes ne ""} {
        append source ", with uncommitted changes to the cell, the bench, the configuration or the .spiceinit"
    }
}

set table "| candidate | setup (ps) | ss_cold delay (ps) | tt energy (fJ) | ff_cold kickback (mV) |\n"
append table "| --- | --- | --- | --- | --- |\n"
foreach {candidate setup label} [concat {A none "A, isolation on SAE"} [join [lmap setup $setups {list B $setup "B, isolation on ISO"}]]] {
    append table [format "| %s | %s | %.0f | %.1f | %.1f |\n" $label $setup \
        $worst(${candidate}_${setup}_ss_cold,delay_ps) \
        $worst(${candidate}_${setup}_tt,energy_fj) \
        $worst(${candidate}_${setup}_ff_cold,kickback_mv)]
}

set results "# Enable-path study results

This file is generated by `$command`, which writes it after every run. Do not edit it.

[string trimright $table \n]

The runs are at schematic level, on the cell's netlist cells/senseamp/senseamp.spice $source, not on the extracted layout. Candidate A is that netlist as it is. Candidate B is the same netlist with the gates of MPISO_L and MPISO_R on a new port ISO, which reaches vdd/2 the stated setup time before SAE does and falls with SAE. Both use the decide bench with the changes listed in the study's README, and each figure is the worse of the two input senses.

The corners are ss_cold (ss, 1.08 V, -40 C), tt (1.2 V, 27 C) and ff_cold (ff, 1.32 V, -40 C). The limits of the specification are $bound(delay) ps, $bound(energy) fJ and $bound(kickback) mV.
"
writefile [file join $study results.md] $results
puts -nonewline $table
puts "enable_path: wrote studies/enable_path/results.md, figures of each sense in $work/figures.txt"
