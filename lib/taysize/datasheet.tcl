package require yaml
package require csv

namespace eval taysize::datasheet {
    variable cells {senseamp}
    variable usage "usage: taysize datasheet CELL \[--datasheet FILE\] \[--out FILE\] \[--only PARAMETERS\]"

    # The base unit that CACE converts a row's limit to, by the prefix of the
    # unit. CACE leaves fJ as written, since it knows no unit J.
    variable factors {ps 1e-12 mV 1e-3 nA 1e-9 fF 1e-15 fJ 1 um2 1e-12}

    # Templates are named BENCH.FIGURE and then their options
    variable template_options {mismatch temperature vdd}

    # The parameters that stand for no row
    variable plots {delay_supply}
}

proc taysize::datasheet::main {arguments} {
    set options [parse $arguments]
    set cell [dict get $options cell]
    set datasheet [dict get $options datasheet]
    set rows [rows $cell]
    set sheet [read_datasheet $datasheet]
    set parameters [parameters $sheet [dict get $options only]]
    check_rows $sheet $rows $parameters [expr {[dict get $options only] eq ""}]
    set paths [paths $sheet $datasheet]

    # the tree as the run starts, since the run takes minutes
    set source [list [commit] [cace_version]]
    set netlist [extract $cell]
    set prepared [prepare $sheet $parameters $cell $netlist $paths]
    set run [run_cace $datasheet [dict get $prepared run] [dict get $paths runs] [taysize::jobs]]
    puts "CACE ran in [taysize::relative $run]"
    set results [read_run $run $sheet [dict get $prepared run] [may_fail $cell]]
    set values [file join [file dirname [dict get $paths runs]] values.csv]
    write_values $values $results $rows
    puts "wrote [taysize::relative $values]"
    if {[dict get $options only] ne ""} {
        return
    }

    set limits [taysize::read_limits [taysize::path signoff/$cell.limits.toml]]
    set table [table $rows $results [dict get $prepared skipped]]
    set out [dict get $options out]
    set figures [plot $results $table [file rootname $out]]
    taysize::write_atomic $out [document $cell $limits $table $figures $out $run \
        [dict get $options command] {*}$source]
    puts "wrote [taysize::relative $out]"
}

# ARGUMENTS
proc taysize::datasheet::parse {arguments} {
    variable cells
    variable usage
    set arguments [lassign $arguments cell]
    if {$cell eq ""} {
        taysize::fail "datasheet needs a cell\n$usage"
    }
    if {$cell ni $cells} {
        taysize::fail "datasheet knows the cells [join $cells {, }], not '$cell'"
    }
    set options [dict create cell $cell only {} \
        datasheet [taysize::path cells/$cell/cace/$cell.yaml] \
        out [taysize::path docs/$cell-datasheet.md] \
        command "bin/taysize datasheet $cell"]
    dict for {option value} [taysize::options $arguments {--datasheet --out --only} $usage] {
        if {$value eq "" || [string match -* $value]} {
            taysize::fail "$option '$value' is not a value"
        }
        if {$option eq "--only"} {
            dict set options only [split $value ,]
        } else {
            dict set options [string range $option 2 end] [file normalize $value]
        }
        dict append options command " $option $value"
    }
    if {[file extension [dict get $options out]] ne ".md"} {
        taysize::fail "--out '[dict get $options out]' is not a .md file"
    }
    return $options
}

# A finite number, which string is double alone does not make sure of
proc taysize::datasheet::finite {text} {
    if {![string is double -strict $text] || $text ne [string trim $text]} {
        return 0
    }
    if {[catch {expr {abs(double($text)) < 1e300}} small]} {
        return 0
    }
    return $small
}

# ROWS
# The rows of the cell's configuration and its locked limits file, binding
# rows first, each with the corners where it holds
proc taysize::datasheet::rows {cell} {
    set limits [taysize::read_limits [taysize::path signoff/$cell.limits.toml]]
    set config [taysize::read_limits [taysize::path signoff/$cell.toml] {vars library spice}]
    set all [corner_names $limits]
    set binding {}
    set stretch {}
    foreach row [concat [dict get $limits spec] [dict get $config spec]] {
        foreach key {name figure unit} {
            if {![dict exists $row $key]} {
                taysize::fail "a row of signoff/$cell has no $key"
            }
        }
        if {![dict exists $row corners]} {
            dict set row corners $all
        }
        if {![dict exists $row stretch]} {
            dict set row stretch 0
        }
        if {[dict get $row stretch]} {
            lappend stretch $row
        } else {
            lappend binding $row
        }
    }
    return [concat $binding $stretch]
}

proc taysize::datasheet::corner_names {limits} {
    set names {}
    foreach corner [dict get $limits corner] {
        lappend names [dict get $corner name]
    }
    return $names
}

proc taysize::datasheet::limit_text {row} {
    set unit [dict get $row unit]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "within [dict get $row min] and [dict get $row max] $unit"
    }
    if {[dict exists $row max]} {
        return "at most [dict get $row max] $unit"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min] $unit"
    }
    return "none"
}

# DATASHEET
proc taysize::datasheet::read_datasheet {path} {
    if {[catch {yaml::yaml2dict -file $path} sheet]} {
        taysize::fail "cannot read the datasheet $path: $sheet"
    }
    foreach key {name paths parameters default_conditions} {
        if {![dict exists $sheet $key]} {
            taysize::fail "the datasheet $path has no $key"
        }
    }
    return $sheet
}

# The folders of the datasheet's paths that CACE reads and writes, from the
# project's root that the datasheet names
proc taysize::datasheet::paths {sheet datasheet} {
    set root [file normalize [file join [file dirname $datasheet] [dict get $sheet paths root]]]
    if {$root ne [file normalize [taysize::path .]]} {
        taysize::fail "the datasheet's root $root is not the project's"
    }
    set paths {}
    foreach key {templates netlist runs} {
        if {![dict exists $sheet paths $key]} {
            taysize::fail "the datasheet has no path $key"
        }
        set path [file normalize [file join $root [dict get $sheet paths $key]]]
        if {[string first [file normalize [taysize::path build]]/ $path] != 0} {
            taysize::fail "the datasheet's path $key is $path, outside build/"
        }
        dict set paths $key $path
    }
    return $paths
}

# Every row is a parameter of the same name where the whole datasheet runs,
# and every parameter that runs is a row or a plot
proc taysize::datasheet::check_rows {sheet rows parameters whole} {
    variable plots
    set names {}
    foreach row $rows {
        set name [dict get $row name]
        lappend names $name
        if {$whole && ![dict exists $sheet parameters $name]} {
            taysize::fail "the datasheet has no parameter $name for the row $name"
        }
    }
    foreach name $parameters {
        if {$name ni $names && $name ni $plots} {
            taysize::fail "the datasheet's parameter $name is no row of the configuration"
        }
    }
}

proc taysize::datasheet::parameters {sheet only} {
    set all [dict keys [dict get $sheet parameters]]
    if {$only eq ""} {
        return $all
    }
    foreach name $only {
        if {$name ni $all} {
            taysize::fail "--only names $name, which the datasheet lacks"
        }
    }
    return $only
}

proc taysize::datasheet::tool {sheet name} {
    set tool [dict get $sheet parameters $name tool]
    if {[llength $tool] == 1} {
        return [list $tool {}]
    }
    if {[llength $tool] != 2} {
        taysize::fail "the parameter $name has more than one tool"
    }
    return $tool
}

# The bench, figure and options that a template's name gives
proc taysize::datasheet::template_parts {template} {
    variable template_options
    set parts [split [file rootname $template] .]
    if {[file extension $template] ne ".sch" || [llength $parts] < 2} {
        taysize::fail "the template $template is not named BENCH.FIGURE.sch"
    }
    set options [lrange $parts 2 end]
    foreach option $options {
        if {$option ni $template_options} {
            taysize::fail "the template $template names the option $option, not one of [join $template_options {, }]"
        }
    }
    return [list [lindex $parts 0] [lindex $parts 1] $options]
}

# PREPARATION
# signoff's extraction of the layout, the netlist that every row is judged on
proc taysize::datasheet::extract {cell} {
    set layout [taysize::path build/gds/$cell.gds]
    if {![file isfile $layout]} {
        taysize::fail "$layout is missing: run make views first"
    }
    # CACE's area reads this cell, and without it the GDS, whose box Magic widens
    set cell_view [taysize::path build/mag/$cell.mag]
    if {![file isfile $cell_view]} {
        taysize::fail "$cell_view is missing: run make views first"
    }
    set netlist [taysize::path build/extracted/$cell.spice]
    file delete -force $netlist
    set here [pwd]
    cd [taysize::path .]
    try {
        if {[catch {exec signoff extract signoff/$cell.toml $cell 2>@1} log]} {
            taysize::fail "signoff extract failed:\n$log"
        }
    } finally {
        cd $here
    }
    if {![file isfile $netlist]} {
        taysize::fail "signoff extract wrote no $netlist"
    }
    return $netlist
}

# Writes the templates, the corner files and the netlists that CACE reads,
# and returns the parameters to run with those skipped for a missing bench
proc taysize::datasheet::prepare {sheet parameters cell netlist paths} {
    variable factors
    set config [taysize::read_limits [taysize::path signoff/$cell.toml] {vars library spice}]
    set limits [taysize::read_limits [taysize::path signoff/$cell.limits.toml]]
    set options ""
    if {[dict exists $config spice options]} {
        set options [dict get $config spice options]
    }
    set units [figure_units [rows $cell]]

    set templates [dict get $paths templates]
    foreach key {templates netlist runs} {
        file delete -force [dict get $paths $key]
        file mkdir [dict get $paths $key]
    }
    foreach corner [dict get $limits corner] {
        foreach mismatch {0 1} {
            set name [dict get $corner name][expr {$mismatch ? "_mismatch" : ""}]
            taysize::write_atomic [file join $templates corners $name.spice] \
                [corner_text $corner $mismatch]
        }
        taysize::write_atomic [file join $templates corners [dict get $corner name].supply.spice] \
            ".param vdd=[dict get $corner vdd]\n"
    }

    set run {}
    set skipped {}
    foreach name $parameters {
        lassign [tool $sheet $name] tool settings
        if {$tool ne "ngspice"} {
            lappend run $name
            continue
        }
        set template [dict get $settings template]
        lassign [template_parts $template] bench figure template_options
        set deck [taysize::path benches/$cell/$bench.sp]
        if {![file isfile $deck]} {
            dict set skipped $name "no $bench bench"
            continue
        }
        if {![dict exists $units $bench.$figure]} {
            taysize::fail "the template $template measures $bench.$figure, which no row names"
        }
        set unit [dict get $units $bench.$figure]
        if {![dict exists $factors $unit]} {
            taysize::fail "no base unit is known for $unit, the unit of $bench.$figure"
        }
        set lines [template_lines [taysize::read_text $deck] $figure \
            [dict get $factors $unit] $template_options $options]
        taysize::write_atomic [file join $templates $template] [schematic_text $lines]
        lappend run $name
    }

    # CACE extracts the layout again unless its netlist is newer than the
    # layout, so the copy of signoff's extraction is written after it
    set extracted [file join [dict get $paths netlist] pex $cell.spice]
    file mkdir [file dirname $extracted]
    file copy -force $netlist $extracted
    file mtime $extracted [expr {max([clock seconds], [file mtime [taysize::path build/gds/$cell.gds]] + 1)}]
    return [dict create run $run skipped $skipped]
}

proc taysize::datasheet::figure_units {rows} {
    set units {}
    foreach row $rows {
        dict set units [dict get $row figure] [dict get $row unit]
    }
    return $units
}

# The kit's libraries as signoff gives them for a corner, its temperature
# and its supply
proc taysize::datasheet::corner_text {corner mismatch} {
    set models [file join [taysize::pdk_root] ihp-sg13g2/libs.tech/ngspice/models]
    set process [dict get $corner process]
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set lines [list "* corner [dict get $corner name]"]
    foreach {library section} [list cornerMOSlv mos_$process$suffix cornerMOShv mos_$process$suffix \
            cornerRES res_typ$suffix cornerCAP cap_typ$suffix cornerHBT hbt_typ$suffix \
            cornerDIO dio_$process] {
        lappend lines ".lib $models/$library.lib $section"
    }
    lappend lines ".include $models/sg13g2_bondpad.lib" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]\n
}

# TEMPLATES
# The bench as CACE's testbench: the corner's libraries, seed, temperature and
# supply around the deck as signoff runs it, and each value of the figure also
# appended to the result file in the base unit. The bench's own supply
# parameter is overridden at the end, as signoff does.
proc taysize::datasheet::template_lines {deck figure factor options spice_options} {
    set lines [split [string trimright $deck \n] \n]
    set body [lrange $lines 1 end]
    if {[string tolower [string trim [lindex $body end]]] ne ".end"} {
        taysize::fail "the bench's last line is not .end"
    }
    set body [lrange $body 0 end-1]
    set mismatch [expr {"mismatch" in $options}]
    set seed [expr {$mismatch ? "CACE{seed}" : "1"}]
    set out [list \
        ".include CACE{templates}/corners/CACE{corner}[expr {$mismatch ? "_mismatch" : ""}].spice" \
        [string trimright ".option seed=$seed $spice_options"]]
    if {"temperature" in $options} {
        lappend out ".temp CACE{temperature}"
    }
    lappend out ".include CACE{DUT_path}"
    set values 0
    foreach line $body {
        lappend out $line
        if {[regexp "^(\\s*)echo \"$figure = \\$&(\\w+)\"\\s*\$" $line -> indent variable]} {
            lappend out "${indent}let cace_value = $factor*$variable" \
                "${indent}echo \"\$&cace_value\" >> CACE{simpath}/CACE{filename}_CACE{N}.data"
            incr values
        } elseif {[regexp "\\m$figure\\M" $line] && [regexp {^\s*echo\s} $line]} {
            taysize::fail "cannot read the echo of $figure in '$line'"
        }
    }
    if {$values == 0} {
        taysize::fail "the bench prints no line 'echo \"$figure = \$&NAME\"'"
    }
    if {"vdd" in $options} {
        lappend out ".param vdd=CACE{vdd}"
    } else {
        lappend out ".include CACE{templates}/corners/CACE{corner}.supply.spice"
    }
    return $out
}

# An xschem schematic whose only element is a code block with the lines.
# xschem reads a backslash before a brace or a backslash, and two before a
# double quote, so that it writes the quote into the netlist.
proc taysize::datasheet::schematic_text {lines} {
    set value [string map [list \\ \\\\ \" \\\\\" \{ \\\{ \} \\\}] [join $lines \n]]
    return [join [list \
        "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "C {code.sym} 0 0 0 0 {name=BENCH only_toplevel=false value=\"$value\"}"] \n]\n
}

# CACE
# CACE's exit code is that of the last parameter it checked, so an error of
# one can hide behind the failed limit of another, and the status of each
# parameter in its summary decides
proc taysize::datasheet::run_cace {datasheet parameters runs jobs} {
    set cace [taysize::path build/venv/bin/cace]
    if {![file executable $cace]} {
        taysize::fail "$cace is missing: make build/venv/requirements.txt installs it"
    }
    foreach tool {xschem ngspice magic} {
        if {[auto_execok $tool] eq ""} {
            taysize::fail "$tool is not on PATH"
        }
    }
    set ::env(PDK) ihp-sg13g2
    taysize::pdk_root
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        set ::env(HOME) [taysize::path build/home]
    }
    file mkdir [file join $::env(HOME) .xschem]
    file delete -force $runs
    file mkdir $runs
    set log [file join [file dirname $runs] cace.log]
    set command [list $cace $datasheet -s pex -j $jobs --parallel-parameters $jobs \
        --no-progress-bar --run-path $runs -p {*}$parameters]
    set status 0
    if {[catch {exec {*}$command > $log 2>@1} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            taysize::fail "CACE did not run: $message"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    # 2 is a limit that a parameter failed
    if {$status ni {0 2}} {
        taysize::fail "CACE exited with $status, see [taysize::relative $log]"
    }
    set found [glob -nocomplain -type d -directory $runs RUN_*]
    if {[llength $found] != 1} {
        taysize::fail "CACE left [llength $found] run folders in $runs, expected 1"
    }
    return [lindex $found 0]
}

# Each parameter's status in the run's summary.md, which names a parameter by
# its display and has a line for each of its results: Pass, Fail or Skip, and
# the value of each result against its limit, in the unit of the limit
proc taysize::datasheet::statuses {run sheet} {
    set names {}
    dict for {name parameter} [dict get $sheet parameters] {
        set display $name
        if {[dict exists $parameter display]} {
            set display [dict get $parameter display]
        }
        if {[dict exists $names $display]} {
            taysize::fail "the parameters [dict get $names $display] and $name share the display '$display'"
        }
        dict set names $display $name
    }
    set path [file join $run summary.md]
    set statuses {}
    foreach line [split [taysize::read_text $path] \n] {
        if {![string match "|*" $line] || [string match "|*Parameter*" $line] || [string match "| :*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim [string map {\u200b ""} $cell]}]
        if {[llength $cells] != 10} {
            taysize::fail "$path: cannot read '$line'"
        }
        lassign $cells display tool result
        if {![dict exists $names $display]} {
            taysize::fail "$path: the datasheet has no parameter shown as '$display'"
        }
        set name [dict get $names $display]
        set status [lindex [lindex $cells 9] 0]
        if {$status ni {Pass Fail Skip}} {
            taysize::fail "$path: the result $result of $name ends with '[lindex $cells 9]'"
        }
        if {[dict exists $statuses $name status] && [dict get $statuses $name status] ne "Pass"} {
            if {$status eq "Skip" || [dict get $statuses $name status] eq "Skip"} {
                set status Skip
            } else {
                set status Fail
            }
        }
        dict set statuses $name status $status
        set value ""
        foreach column {8 4 6} {
            if {[lindex $cells $column] ne ""} {
                set value [lindex [lindex $cells $column] 0]
                break
            }
        }
        dict set statuses $name values $result $value
    }
    return $statuses
}

# RESULTS
# For each parameter, its status and its runs: each run's conditions, the
# values of its script's variables in the base unit, and the values that its
# ngspice runs wrote
proc taysize::datasheet::read_run {run sheet parameters may_fail} {
    variable factors
    set statuses [statuses $run $sheet]
    set results {}
    foreach name $parameters {
        if {![dict exists $statuses $name]} {
            taysize::fail "CACE's summary has no parameter $name"
        }
        set status [dict get $statuses $name status]
        if {$status eq "Skip"} {
            taysize::fail "CACE skipped the parameter $name"
        }
        lassign [tool $sheet $name] tool settings
        set folder [file join $run parameters $name]
        if {$tool eq "magic_area"} {
            set area [dict get $statuses $name values area]
            if {![finite $area]} {
                taysize::fail "CACE's summary gives the area of $name as '$area'"
            }
            # the summary prints the area in um2
            set area [expr {$area * [dict get $factors um2]}]
            dict set results $name [dict create status $status tool $tool \
                runs [list [dict create conditions {} values [dict create area $area] raw {}]]]
            continue
        }
        if {$tool ne "ngspice"} {
            taysize::fail "the parameter $name uses $tool, which the datasheet cannot read"
        }
        lassign [template_parts [dict get $settings template]] bench figure
        set variables [dict get $settings script_variables]
        set runs {}
        foreach entry [summary_rows [file join $folder simulation_summary.csv] $variables] {
            lassign $entry label values
            set expected {}
            if {[dict exists $may_fail $bench]} {
                set expected [dict get $may_fail $bench]
            }
            set raw [run_values [file join $folder $label] \
                [file rootname [dict get $settings template]] $figure $expected]
            lappend runs [dict create conditions [run_conditions [file join $folder $label]] \
                values $values raw $raw]
        }
        if {[llength $runs] == 0} {
            taysize::fail "CACE ran no simulation of $name"
        }
        dict set results $name [dict create status $status tool $tool bench $bench figure $figure runs $runs]
    }
    return $results
}

# The rows of a simulation summary: each run's label and its named values
proc taysize::datasheet::summary_rows {path variables} {
    set lines [split [string trimright [taysize::read_text $path] \n] \n]
    set header [csv::split [lindex $lines 0]]
    if {[lindex $header 0] ne "run"} {
        taysize::fail "$path: the header does not start with run"
    }
    set columns {}
    foreach variable $variables {
        set column [lsearch -exact $header $variable]
        if {$column < 0} {
            taysize::fail "$path: no column $variable"
        }
        dict set columns $variable $column
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[regexp -all {"} $line] % 2 != 0 || [llength $fields] != [llength $header]
                || ![regexp {^run_[0-9]+$} [lindex $fields 0]]} {
            taysize::fail "$path:$number: cannot read '$line'"
        }
        set values {}
        dict for {variable column} $columns {
            set value [lindex $fields $column]
            if {![finite $value]} {
                taysize::fail "$path:$number: $variable is '$value', not a number"
            }
            dict set values $variable $value
        }
        lappend rows [list [lindex $fields 0] $values]
    }
    return $rows
}

# A run's conditions, from its own folder or, for collated runs, its first
proc taysize::datasheet::run_conditions {folder} {
    set path [file join $folder conditions.yaml]
    if {![file isfile $path]} {
        set path [file join $folder run_0 conditions.yaml]
    }
    if {[catch {yaml::yaml2dict -file $path} conditions]} {
        taysize::fail "cannot read $path: $conditions"
    }
    # CACE writes its reserved variables among the conditions that a template names
    foreach key {simpath DUT_path root filename N templates include_DUT random jobs PDK PDK_ROOT
            DUT_name netlist_source} {
        dict unset conditions $key
    }
    return $conditions
}

# The values that the ngspice runs of a folder wrote, each checked against
# the figure that its log prints, the collated runs in the order of their
# folders
proc taysize::datasheet::run_values {folder stem figure may_fail} {
    set leaves [list $folder]
    if {![file isfile [file join $folder conditions.yaml]]} {
        set leaves [lsort -dictionary [glob -nocomplain -type d -directory $folder run_*]]
        if {[llength $leaves] == 0} {
            taysize::fail "$folder holds no run"
        }
    }
    set values {}
    foreach leaf $leaves {
        set data [glob -nocomplain -directory $leaf $stem\_*.data]
        if {[llength $data] != 1} {
            taysize::fail "$leaf holds [llength $data] result files of $stem, expected 1"
        }
        set written [written [lindex $data 0]]
        set printed [printed [file join $leaf ngspice_stdout.out] $figure]
        check_log $leaf $may_fail
        if {[llength $written] != [llength $printed]} {
            taysize::fail "$leaf: the log prints [llength $printed] values of $figure and the result file holds [llength $written]"
        }
        lappend values {*}$written
    }
    return $values
}

proc taysize::datasheet::written {path} {
    set text [taysize::read_text $path]
    if {[string index $text end] ne "\n"} {
        taysize::fail "$path does not end with a whole line"
    }
    set values {}
    set number 0
    foreach line [split [string range $text 0 end-1] \n] {
        incr number
        if {![finite $line]} {
            taysize::fail "$path:$number: '$line' is not a number"
        }
        lappend values $line
    }
    return $values
}

proc taysize::datasheet::printed {path figure} {
    set values {}
    foreach line [split [taysize::read_text $path] \n] {
        set line [string trim $line]
        if {[lindex [split $line " ="] 0] ne $figure} continue
        if {![regexp "^$figure = (\\S+)\$" $line -> value] || ![finite $value]} {
            taysize::fail "$path: unreadable figure line '$line'"
        }
        lappend values $value
    }
    return $values
}

# ngspice exits 0 after a failed measure, which leaves an empty line in the
# result file, so its messages decide. A search expects some of its measures
# to fail, which its bench's may_fail in the configuration names.
proc taysize::datasheet::check_log {folder may_fail} {
    set text ""
    foreach name {ngspice_stdout.out ngspice_stderr.out} {
        set path [file join $folder $name]
        if {[file isfile $path]} {
            append text [taysize::read_text $path]
        }
    }
    if {$text eq ""} {
        taysize::fail "$folder holds no ngspice log"
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {error|failed|timestep too small|singular matrix} $line]} continue
        if {([regexp {^\s*meas \w+ (\w+) .* failed!$} $line -> measure]
                || [regexp {^Error: measure\s+(\w+)\s} $line -> measure]) && $measure in $may_fail} {
            continue
        }
        taysize::fail "ngspice reported an error in $folder: [string trim $line]"
    }
}

# The measures that each bench of the cell's configuration may fail
proc taysize::datasheet::may_fail {cell} {
    set config [taysize::read_limits [taysize::path signoff/$cell.toml] {vars library spice}]
    set may_fail {}
    foreach bench [dict get $config bench] {
        if {[dict exists $bench may_fail]} {
            dict set may_fail [dict get $bench name] [dict get $bench may_fail]
        }
    }
    return $may_fail
}

# TABLE
# Each row's value at each of its corners in the row's unit, and its worst
proc taysize::datasheet::table {rows results skipped} {
    variable factors
    set table {}
    foreach row $rows {
        set name [dict get $row name]
        set entry [dict create row $row values {} worst {} status ""]
        if {[dict exists $skipped $name]} {
            dict set entry status "not measured, [dict get $skipped $name]"
            lappend table $entry
            continue
        }
        if {![dict exists $results $name]} {
            taysize::fail "CACE gave no result for the row $name"
        }
        set result [dict get $results $name]
        set factor [dict get $factors [dict get $row unit]]
        set values {}
        foreach run [dict get $result runs] {
            set corner layout
            if {[dict exists $run conditions corner]} {
                set corner [dict get $run conditions corner]
            }
            if {[dict exists $values $corner]} {
                taysize::fail "CACE ran the row $name twice at $corner"
            }
            set scaled {}
            dict for {variable value} [dict get $run values] {
                dict set scaled $variable [expr {$value / $factor}]
            }
            dict set values $corner $scaled
        }
        if {[dict get $result tool] ne "magic_area"} {
            foreach corner [dict get $row corners] {
                if {![dict exists $values $corner]} {
                    taysize::fail "CACE gave the row $name no value at $corner"
                }
            }
        }
        dict set entry values $values
        dict set entry worst [worst $values]
        dict set entry status [dict get $result status]
        lappend table $entry
    }
    return $table
}

# The corner and value that bound the row for each of its variables: the
# least of a variable named _least or _low, the one of greatest magnitude of
# a variable named _extreme, else the greatest. A tie keeps the corner that
# comes first.
proc taysize::datasheet::worst {values} {
    set worst {}
    dict for {corner pairs} $values {
        dict for {variable value} $pairs {
            if {![dict exists $worst $variable]} {
                dict set worst $variable [list $corner $value]
                continue
            }
            set bound [lindex [dict get $worst $variable] 1]
            if {[regexp {_extreme$} $variable]} {
                set beyond [expr {abs($value) > abs($bound)}]
            } elseif {[regexp {_(least|low)$} $variable]} {
                set beyond [expr {$value < $bound}]
            } else {
                set beyond [expr {$value > $bound}]
            }
            if {$beyond} {
                dict set worst $variable [list $corner $value]
            }
        }
    }
    return $worst
}

# Every value of the run in the unit of its figure: each run's reduced values
# and then the values that its ngspice runs wrote, in the order written
proc taysize::datasheet::write_values {path results rows} {
    variable factors
    set units [figure_units $rows]
    set lines [list parameter,conditions,variable,value,unit]
    dict for {name result} $results {
        if {[dict get $result tool] eq "magic_area"} {
            set unit um2
        } else {
            set unit [dict get $units [dict get $result bench].[dict get $result figure]]
        }
        set factor [dict get $factors $unit]
        foreach run [dict get $result runs] {
            set where [join [lmap {key value} [dict get $run conditions] {
                if {$key eq "seed"} continue
                string cat $key=$value
            }] " "]
            dict for {variable value} [dict get $run values] {
                lappend lines [join [list $name $where $variable [expr {$value / $factor}] $unit] ,]
            }
            foreach value [dict get $run raw] {
                lappend lines [join [list $name $where [dict get $result figure] [expr {$value / $factor}] $unit] ,]
            }
        }
    }
    taysize::write_atomic $path [join $lines \n]\n
}

# PLOTS
# The offset samples at the corner of the greatest sigma and the worst delay
# against the supply at each temperature, drawn by lib/taysize/plots.py into
# the folder named after the datasheet. Returns each plot's file and caption.
proc taysize::datasheet::plot {results table folder} {
    variable factors
    set python [taysize::path build/venv/bin/python]
    if {![file executable $python]} {
        taysize::fail "$python is missing: make build/venv/requirements.txt makes it"
    }
    set work [taysize::path build/cace/plots]
    file delete -force $work $folder
    file mkdir $work $folder
    set figures {}

    set entry [table_entry $table offset_sigma]
    lassign [dict get $entry worst offset_mv_sigma] corner sigma
    set samples {}
    foreach run [dict get $results offset_sigma runs] {
        if {[dict get $run conditions corner] eq $corner} {
            set samples [lmap value [dict get $run raw] {expr {$value / [dict get $factors mV]}}]
        }
    }
    set spread [dict get [table_entry $table offset_spread] row]
    set limit [dict get $spread max]
    if {[dict get $spread min] != -$limit} {
        taysize::fail "the offset plot draws a spread that is symmetric about zero"
    }
    set csv [file join $work offset.csv]
    taysize::write_atomic $csv [join [concat offset_mv $samples] \n]\n
    set title "Offset of [llength $samples] mismatch samples at $corner"
    draw $python offset $csv [file join $folder offset.png] $title $limit
    lappend figures offset.png $title "Input-referred offset of the [llength $samples] mismatch samples at $corner, the corner of the greatest sigma, [format %.3g $sigma] mV. The dotted lines are the limits of the offset spread row, [dict get $spread min] and $limit mV."

    set lines [list temperature,vdd,delay_ps]
    foreach run [dict get $results delay_supply runs] {
        set conditions [dict get $run conditions]
        lappend lines [join [list [dict get $conditions temperature] [dict get $conditions vdd] \
            [expr {[dict get $run values delay_ps_greatest] / [dict get $factors ps]}]] ,]
    }
    set csv [file join $work delay_supply.csv]
    taysize::write_atomic $csv [join $lines \n]\n
    set limit [dict get [table_entry $table delay] row max]
    set title "Delay against supply at the tt process"
    draw $python supply $csv [file join $folder delay_supply.png] $title $limit
    lappend figures delay_supply.png $title "Worst delay of the decide bench at the tt process against the supply at -40, 27 and 85 C. The dotted line is the delay row's limit, $limit ps."
    return $figures
}

proc taysize::datasheet::table_entry {table name} {
    foreach entry $table {
        if {[dict get $entry row name] eq $name} {
            return $entry
        }
    }
    taysize::fail "the table has no row $name"
}

proc taysize::datasheet::draw {python kind csv png title limit} {
    if {[catch {exec $python [taysize::path lib/taysize/plots.py] $kind $csv $png \
            --title $title --limit $limit 2>@1} message]} {
        taysize::fail "the $kind plot failed: $message"
    }
    if {![file isfile $png]} {
        taysize::fail "the $kind plot wrote no $png"
    }
}

# DOCUMENT
proc taysize::datasheet::number {value} {
    return [format %.4g $value]
}

proc taysize::datasheet::cell_text {values} {
    set numbers [lmap value [dict values $values] {number $value}]
    return [join $numbers " to "]
}

proc taysize::datasheet::commit {} {
    set here [pwd]
    cd [taysize::path .]
    try {
        if {[catch {exec git rev-parse --short=7 HEAD} commit]} {
            taysize::fail "git cannot name the commit: $commit"
        }
        if {[catch {exec git status --porcelain --untracked-files=no} changes]} {
            taysize::fail "git cannot read the tree: $changes"
        }
    } finally {
        cd $here
    }
    if {$changes ne ""} {
        return "$commit with uncommitted changes"
    }
    return $commit
}

proc taysize::datasheet::cace_version {} {
    set version [taysize::path build/venv/bin/cace]
    if {[catch {exec $version --version 2>@1} text] || ![regexp {([0-9]+\.[0-9]+\.[0-9]+)} $text -> number]} {
        taysize::fail "cace --version gives no version: $text"
    }
    return $number
}

proc taysize::datasheet::document {cell limits table figures out run command commit version} {
    set corners [corner_names $limits]
    set lines {}
    lappend lines "# Sense amplifier datasheet" "" \
        "`$command` wrote this datasheet on commit $commit. It ran CACE $version on the datasheet cells/$cell/cace/$cell.yaml in batch mode with JOBS=[taysize::jobs] runs side by side, each ngspice run on the netlist that `signoff extract signoff/$cell.toml` draws from the layout build/gds/$cell.gds. The project's benches are CACE's testbenches, each in a schematic that the command writes from the bench. CACE's run folder was [taysize::relative $run]." ""
    lappend lines "## Design" "" \
        "The sense amplifier `$cell` is a StrongARM latch with PMOS input isolation and buffered outputs, which decides which of two precharged bitlines sits lower when SAE rises. The sense amplifier note describes the circuit, its sizes and its layout." "" \
        "| port | direction | meaning |" "| --- | --- | --- |" \
        "| BL, BLB | in | bitline pair, precharged to VDD |" \
        "| SAE | in | sense enable, high to decide |" \
        "| Q, QB | out | decision, Q high when BL is above BLB, both low while SAE is low |" \
        "| VDD, VSS | supply | 1.2 V core supply and ground |" ""
    lappend lines "## Corners" "" \
        "Each corner of the locked limits file gives the process, the supply and the temperature together." "" \
        "| corner | process | supply (V) | temperature (C) |" "| --- | --- | --- | --- |"
    foreach corner [dict get $limits corner] {
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] |"
    }
    lappend lines "" "## Results" "" \
        "Each row of the sense amplifier's configuration and its locked limits file is the CACE parameter of the same name. An entry is the row's value at the corner: the greatest value that the bench prints there, the least for the develop split, the value for the systematic offset, the sigma of the 40 mismatch samples for the offset sigma and their mean less and plus three sigma for the offset spread. The standby rows hold each corner's process and supply at 27 C and at 85 C. Worst names the corner that bounds the row, or for the systematic offset the value of greatest magnitude, and CACE gives the status of the parameter against its limit. Stretch rows gate nothing." "" \
        "| row | limit | [join $corners { | }] | worst | CACE |" \
        "| --- | --- | [join [lrepeat [llength $corners] ---] { | }] | --- | --- |"
    foreach entry $table {
        set row [dict get $entry row]
        set label "[dict get $row name] ([dict get $row unit])"
        if {[dict get $row stretch]} {
            append label ", stretch"
        }
        set cells {}
        set values [dict get $entry values]
        foreach corner $corners {
            if {[dict exists $values $corner]} {
                lappend cells [cell_text [dict get $values $corner]]
            } elseif {[dict size $values] == 0 && $corner eq [lindex $corners 0]} {
                lappend cells [dict get $entry status]
            } else {
                lappend cells ""
            }
        }
        set worst [lmap {variable bound} [dict get $entry worst] {
            lassign $bound corner value
            expr {$corner eq "layout" ? [number $value] : "[number $value] at $corner"}
        }]
        set status [dict get $entry status]
        if {[dict size $values] == 0} {
            set status "not run"
        }
        lappend lines "| $label | [limit_text $row] | [join $cells { | }] | [join $worst {, }] | $status |"
    }
    lappend lines "" "The area is the bounding box of the Magic cell that the layout script saves beside the GDS, which CACE's magic_area measures, and so it has no corner." ""
    lappend lines "## Plots" ""
    set folder [file tail [file rootname $out]]
    foreach {file title caption} $figures {
        lappend lines "### $title" "" "!\[$title\]($folder/$file)" "" $caption ""
    }
    return [join $lines \n]
}
