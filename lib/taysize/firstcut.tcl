source [file join [file dirname [info script]] sizes.tcl]

namespace eval taysize::firstcut {
    variable cells {senseamp}

    # KIT RULES
    variable grid_nm 10
    variable minimum_width 0.15
    variable minimum_length 0.13

    # Unit devices of the figure runs, two fingers of 1 um
    variable unit_width 2.0
    variable unit_fingers 2

    # DESIGN CHOICES
    # Each is stated with its reason in the sizing method note
    variable choices {
        margin              0.10
        share_input         0.60
        share_latch_nmos    0.35
        share_latch_pmos    0.05
        split_integration   0.25
        split_regeneration  0.50
        split_output        0.25
        output_step_share   0.50
        reset_share         1.00
        restore_level       0.90
        hold_ratio          2.0
        hold_length         0.50
        finger_width        2.0
        latch_on_current    1e-6
        wiring_x            2e-15
        wiring_ln           2e-15
        wiring_inp          2e-15
    }

    # Sense amplifier instances and the size each one takes
    variable senseamp_roles {
        MPISO_L isolation   MPISO_R isolation
        MNCAP_L hold        MNCAP_R hold
        MNIN_L input        MNIN_R input
        MNTAIL tail
        MNLAT_L latch_nmos  MNLAT_R latch_nmos
        MPLAT_L latch_pmos  MPLAT_R latch_pmos
        MPRST_L reset_ln    MPRST_R reset_ln
        MPRSTX_L reset_x    MPRSTX_R reset_x
        MPOUT_L output_pmos MPOUT_R output_pmos
        MNOUT_L output_nmos MNOUT_R output_nmos
        MNDUM_L dummy       MNDUM_R dummy
    }

    # Figures of each corner run, in SI units per um of width where the unit says so
    variable figure_units {
        latch_gm_p uS/um  latch_cg_p fF/um  latch_cd_p fF/um  latch_vth_p V
        tail_current uA/um
        input_cgs fF/um   input_cd fF/um
        iso_cov fF/um     iso_cox fF/um2  iso_vth V  iso_cd fF/um
        hold_cg fF/um
        reset_resistance kOhm.um  output_resistance kOhm.um
    }
    variable scales {uS/um 1e6 fF/um 1e15 fF/um2 1e15 uA/um 1e6 V 1 kOhm.um 1e-3}

    # Latch nmos figures at each length, the first the minimum
    variable latch_lengths {0.13 0.26 0.52 1.04}
    variable latch_units {gm_n uS/um cg_n fF/um cd_n fF/um vth V cs fF/um}

    variable sweep_points 40
}

proc taysize::firstcut::choice {name} {
    variable choices
    return [dict get $choices $name]
}

proc taysize::firstcut::main {arguments} {
    set options [parse $arguments]
    set out [dict get $options out]
    set table [file rootname $out].md
    file delete -force $out $table
    set result [senseamp $options]
    set command [dict get $options command]
    set report [report $result $command]
    taysize::write_atomic $out [sizes_text $result $command]
    taysize::write_atomic $table $report
    puts -nonewline $report
    puts "wrote [taysize::relative $out]"
    puts "wrote [taysize::relative $table]"
}

# ARGUMENTS
proc taysize::firstcut::parse {arguments} {
    variable cells
    set usage "usage: taysize firstcut CELL \[--out FILE\] \[--limits FILE\] \[--constants FILE\]"
    set arguments [lassign $arguments cell]
    if {$cell eq ""} {
        taysize::fail "firstcut needs a cell\n$usage"
    }
    if {$cell ni $cells} {
        taysize::fail "firstcut knows the cells [join $cells {, }], not '$cell'"
    }
    set options [dict create cell $cell \
        out [taysize::path build/firstcut/$cell.sizes] \
        limits [taysize::path signoff/$cell.limits.toml] \
        constants [taysize::path sizing/mismatch.txt] \
        command "bin/taysize firstcut $cell"]
    dict for {option value} [taysize::options $arguments {--out --limits --constants} $usage] {
        if {$value eq "" || [string match -* $value]} {
            taysize::fail "$option '$value' is not a file name"
        }
        dict set options [string range $option 2 end] [file normalize $value]
        dict append options command " $option $value"
    }
    set out [file normalize [dict get $options out]]
    if {$out eq [file normalize [taysize::path cells/$cell/$cell.sizes]]} {
        taysize::fail "firstcut never writes the cell's own sizes file"
    }
    if {[file extension $out] eq ".md"} {
        taysize::fail "--out '$out' ends in .md, the name that the table takes"
    }
    dict set options out $out
    return $options
}

# LIMITS
# The tighter of the sigma row and the spread row over three, in mV
proc taysize::firstcut::offset_limit {limits} {
    set sigma [taysize::limit_row $limits offset_sigma]
    set spread [taysize::limit_row $limits offset_spread]
    if {[row_value $sigma statistic] ne "sigma" || [row_value $spread statistic] ne "3sigma"} {
        taysize::fail "the offset rows are not a sigma row and a 3sigma row"
    }
    set bounds [list [bound $sigma max mV]]
    foreach key {min max} {
        if {[dict exists $spread $key]} {
            unit $spread mV
            lappend bounds [expr {abs([number $spread $key]) / 3.0}]
        }
    }
    if {[llength $bounds] < 2} {
        taysize::fail "the offset_spread row has no bound"
    }
    set limit [least $bounds]
    if {$limit <= 0} {
        taysize::fail "the offset rows leave no room: $limit mV"
    }
    return $limit
}

proc taysize::firstcut::least {values} {
    if {[llength $values] == 0} {
        taysize::fail "no value to choose from"
    }
    set best [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $best} {
            set best $value
        }
    }
    return $best
}

# The key of the largest value, the first of equals
proc taysize::firstcut::largest {values} {
    set best ""
    dict for {name value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $name
        }
    }
    if {$best eq ""} {
        taysize::fail "no corner to choose from"
    }
    return $best
}

proc taysize::firstcut::unit {row unit} {
    if {[row_value $row unit] ne $unit} {
        taysize::fail "row [dict get $row name] is in [dict get $row unit], the first cut expects $unit"
    }
}

# A positive bound of a row, in the unit that the equations use
proc taysize::firstcut::bound {row key unit} {
    unit $row $unit
    set value [number $row $key]
    if {$value <= 0} {
        taysize::fail "$key of row [dict get $row name] is not positive: $value"
    }
    return $value
}

proc taysize::firstcut::row_value {row key} {
    if {![dict exists $row $key]} {
        taysize::fail "row [dict get $row name] has no $key"
    }
    return [dict get $row $key]
}

proc taysize::firstcut::number {row key} {
    set value [row_value $row $key]
    if {![string is double -strict $value]} {
        taysize::fail "$key of row [dict get $row name] is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# The corners that a row is judged at
proc taysize::firstcut::row_corners {limits name} {
    set row [taysize::limit_row $limits $name]
    if {[dict exists $row corners]} {
        set names [dict get $row corners]
    } else {
        set names {}
        foreach corner [dict get $limits corner] {
            lappend names [dict get $corner name]
        }
    }
    if {[llength $names] == 0} {
        taysize::fail "row $name has no corner"
    }
    foreach corner $names {
        taysize::corner $limits $corner
    }
    return $names
}

# OTHER INPUTS
proc taysize::firstcut::constants {path} {
    set constants [taysize::mismatch::read_constants $path]
    foreach kind {nmos pmos} {
        if {![dict exists $constants $kind]} {
            taysize::fail "$path gives no constant of $kind"
        }
        set value [dict get $constants $kind]
        if {![string is double -strict $value] || !($value > 0 && $value < 1e3)} {
            taysize::fail "$path gives a constant of $kind that is not a positive number: '$value'"
        }
    }
    return $constants
}

# The offset budget study's shares file: lines 'share DEVICE CORNER SHARE'
# and 'systematic CORNER OFFSET_MV'. Returns the signed shares by corner and
# device; the sizing loop reads it too.
proc taysize::firstcut::read_shares {path} {
    set shares [dict create]
    foreach {number line} [taysize::data_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]
        if {$kind eq "share" && [llength $fields] == 4} {
            lassign $fields kind device corner value
        } elseif {$kind eq "systematic" && [llength $fields] == 3} {
            lassign $fields kind corner value
            set device ""
        } else {
            taysize::fail "$path:$number: cannot read '$line'"
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            taysize::fail "$path:$number: cannot read the number in '$line'"
        }
        if {$device eq ""} continue
        # scan, because expr would read 010 as octal
        set value [scan $value %g]
        if {[dict exists $shares $corner $device]} {
            taysize::fail "$path:$number: $device at $corner given twice"
        }
        dict set shares $corner $device $value
    }
    return $shares
}

# Shares at the input of the latch devices at tt, as magnitudes
proc taysize::firstcut::offset_shares {{path ""}} {
    if {$path eq ""} {
        set path [taysize::path studies/offset_budget/shares.txt]
    }
    set all [read_shares $path]
    set shares [dict create]
    foreach device {MNLAT_L MPLAT_L} {
        if {![dict exists $all tt $device]} {
            taysize::fail "$path has no share of $device at tt"
        }
        set value [dict get $all tt $device]
        if {abs($value) > 1} {
            taysize::fail "$path: the share of $device is above 1 at tt, $value"
        }
        dict set shares $device [expr {abs($value)}]
    }
    return $shares
}

# Bitline capacitance, output load and input split of the decide bench
proc taysize::firstcut::bench_loads {} {
    set path [taysize::path benches/senseamp/decide.sp]
    set text [taysize::read_text $path]
    set loads [dict create]
    foreach {name pattern} {
        bitline {^Cbl\s+bl\s+0\s+(\S+)\s*$}
        output {^Cq\s+q\s+0\s+(\S+)\s*$}
        split {^\.param\s.*\msplit=(\S+)}
    } {
        set found [regexp -all -inline -line $pattern $text]
        if {[llength $found] != 2} {
            taysize::fail "$path: expected one line matching $pattern"
        }
        set value [spice_number [lindex $found 1]]
        if {$value <= 0} {
            taysize::fail "$path: the $name is not positive"
        }
        dict set loads $name $value
    }
    return $loads
}

proc taysize::firstcut::spice_number {text} {
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$} \
            [string tolower $text] -> value suffix]} {
        taysize::fail "cannot read the number '$text'"
    }
    return [expr {$value * [dict get $scales $suffix]}]
}

proc taysize::firstcut::committed_sizes {cell} {
    set path [taysize::path cells/$cell/$cell.sizes]
    if {[catch {taysize::sizes::read $path} sizes]} {
        taysize::fail $sizes
    }
    return $sizes
}

# DEVICE FIGURES
proc taysize::firstcut::device {name kind drain gate source bulk {length ""}} {
    variable unit_width
    variable unit_fingers
    variable minimum_length
    if {$length eq ""} {
        set length $minimum_length
    }
    return "X$name $drain $gate $source $bulk sg13_lv_$kind w=${unit_width}u l=${length}u ng=$unit_fingers"
}

proc taysize::firstcut::deck {corner} {
    variable unit_width
    variable minimum_length
    variable latch_lengths
    variable sweep_points
    set kit [taysize::models]
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            taysize::fail "a corner of the limits file has no $key"
        }
    }
    dict with corner {}
    if {![regexp {^[a-z]+$} $process]} {
        taysize::fail "corner $name: process '$process' is not a corner of the kit"
    }
    if {![string is double -strict $vdd] || $vdd <= 0 || ![string is double -strict $temp]} {
        taysize::fail "corner $name: vdd '$vdd' or temp '$temp' is not a number"
    }
    set half [expr {$vdd / 2.0}]
    set sink [expr {[choice latch_on_current] * $unit_width}]
    set lines [list \
        "* taysize firstcut device figures at $name ($process, $vdd V, $temp C)" \
        ".lib $kit mos_$process" \
        ".temp $temp" \
        "" \
        "Vdd vdd 0 $vdd" \
        "Vhalf half 0 $half" \
        "" \
        "* LATCH PMOS AT HALF THE SUPPLY" \
        [device latp pmos half half vdd vdd] \
        "" \
        "* LATCH NMOS AT HALF THE SUPPLY, AND TURNING ON WITH ITS SOURCE AT X" ]
    set index 0
    foreach length $latch_lengths {
        incr index
        lappend lines \
            [device latn$index nmos half half 0 0 $length] \
            [device follow$index nmos vdd vdd follow$index 0 $length] \
            "Ifollow$index follow$index 0 $sink"
    }
    lappend lines \
        "" \
        "* TAIL, WITH TAIL AT HALF THE SUPPLY" \
        [device tail nmos half vdd 0 0] \
        "" \
        "* INPUT HALFWAY DOWN THE FALL OF TAIL" \
        [device input nmos vdd vdd half 0] \
        "" \
        "* ISOLATION ON AND OFF, BITLINE AT VDD" \
        [device ison pmos vdd 0 vdd vdd] \
        [device isoff pmos vdd vdd vdd vdd] \
        "" \
        "* HOLD CAPACITOR" \
        [device hold nmos 0 vdd 0 0 [choice hold_length]] \
        "" \
        "* SWEPT DEVICES" \
        "Vgate gate 0 0" \
        [device sweep nmos half gate 0 0] \
        "Vcharge charge 0 0" \
        [device charge pmos charge 0 vdd vdd] \
        "" \
        ".control" \
        "op"

    # PSP operating-point values, summed to node capacitances per um
    set n "@n.x%s.nsg13_lv_nmos\[%s\]"
    set p "@n.x%s.nsg13_lv_pmos\[%s\]"
    set w $unit_width
    set figures [list \
        latch_gm_p "[format $p latp gm] / $w" \
        latch_cg_p "([format $p latp cgg] + [format $p latp cgsol] + [format $p latp cgdol]) / $w" \
        latch_cd_p "([format $p latp cdd] + [format $p latp cjd] + [format $p latp cgdol]) / $w" \
        latch_vth_p "abs([format $p latp vth])" \
        tail_current "[format $n tail ids] / $w" \
        input_cgs "([format $n input cgs] + [format $n input cgsol]) / $w" \
        input_cd "([format $n input cdd] + [format $n input cjd] + [format $n input cgdol]) / $w" \
        iso_cov "([format $p ison cgsol] + [format $p isoff cgsol]) / (2 * $w)" \
        iso_cox "[format $p ison cgg] / ($w * $minimum_length)" \
        iso_vth "abs([format $p ison vth])" \
        iso_cd "([format $p isoff cdd] + [format $p isoff cjd] + [format $p isoff cgdol]) / $w" \
        hold_cg "([format $n hold cgg] + [format $n hold cgsol] + [format $n hold cgdol]) / $w"]
    for {set index 1} {$index <= [llength $latch_lengths]} {incr index} {
        set latch latn$index
        set follow follow$index
        lappend figures \
            latch_gm_n_$index "[format $n $latch gm] / $w" \
            latch_cg_n_$index "([format $n $latch cgg] + [format $n $latch cgsol] + [format $n $latch cgdol]) / $w" \
            latch_cd_n_$index "([format $n $latch cdd] + [format $n $latch cjd] + [format $n $latch cgdol]) / $w" \
            latch_vth_$index "abs([format $n $follow vth])" \
            latch_cs_$index "([format $n $follow css] + [format $n $follow cjs] + [format $n $follow cgsol]) / $w"
    }
    foreach {figure expression} $figures {
        lappend lines "let $figure = $expression" "echo \"$figure = \$&$figure\""
    }

    # gm/ID of the input device against its current per um
    set low [expr {$vdd / 4.0}]
    set gm [format $n sweep gm]
    set ids [format $n sweep ids]
    lappend lines \
        "save $gm $ids vcharge#branch" \
        "dc vgate $low $vdd [expr {($vdd - $low) / $sweep_points}]" \
        "let density = $ids / $w" \
        "let gmid = $gm / $ids" \
        "let point = 0" \
        "while point < length(density)" \
        "  let value = density\[point\]" \
        "  echo \"density_\$&point = \$&value\"" \
        "  let value = gmid\[point\]" \
        "  echo \"gmid_\$&point = \$&value\"" \
        "  let point = point + 1" \
        "end"

    # Integral of dV / I per um, for a node that a pmos charges from 0
    foreach {figure top} [list \
        reset_resistance [expr {[choice restore_level] * $vdd}] \
        output_resistance $half] {
        lappend lines \
            "dc vcharge 0 $top [expr {$top / 100.0}]" \
            "let $figure = mean($w / abs(vcharge#branch)) * $top" \
            "echo \"$figure = \$&$figure\""
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Runs the figure decks at the given corners and returns corner -> figures
proc taysize::firstcut::measure {limits names} {
    variable figure_units
    variable latch_lengths
    variable latch_units
    variable sweep_points
    set folder [taysize::path build/runs/firstcut]
    file delete -force $folder
    set runs {}
    foreach name $names {
        lappend runs [file join $folder $name] [deck [taysize::corner $limits $name]]
    }
    set logs [taysize::ngspice::run_all $runs [expr {min([taysize::jobs], [llength $names])}]]
    set result [dict create]
    foreach name $names log $logs {
        set figures [dict create]
        foreach figure [dict keys $figure_units] {
            dict set figures $figure [positive_figure $log $figure $name]
        }
        set latch {}
        set index 0
        foreach length $latch_lengths {
            incr index
            set at [dict create length $length]
            foreach figure [dict keys $latch_units] {
                dict set at $figure [positive_figure $log latch_${figure}_$index $name]
            }
            lappend latch $at
        }
        dict set figures latch $latch
        set sweep {}
        for {set point 0} {$point <= $sweep_points} {incr point} {
            lappend sweep [list [taysize::ngspice::figure $log density_$point] \
                [taysize::ngspice::figure $log gmid_$point]]
        }
        dict set figures sweep $sweep
        dict set result $name $figures
    }
    return $result
}

proc taysize::firstcut::positive_figure {log figure corner} {
    set value [taysize::ngspice::figure $log $figure]
    if {!($value > 0)} {
        taysize::fail "corner $corner: $figure is $value, not a positive figure"
    }
    return $value
}

# gm/ID at a current per um, linear in the logarithm of the current
proc taysize::firstcut::gm_over_id {sweep density} {
    set previous {}
    foreach point $sweep {
        lassign $point current ratio
        if {!($current > 0) || !($ratio > 0)} {
            taysize::fail "the gm/ID sweep has a point that is not positive: $point"
        }
        if {$previous ne ""} {
            lassign $previous low low_ratio
            if {$current <= $low} {
                taysize::fail "the gm/ID sweep does not rise in current at $point"
            }
            if {$density >= $low && $density <= $current} {
                set fraction [expr {log($density / $low) / log($current / $low)}]
                return [expr {$low_ratio + $fraction * ($ratio - $low_ratio)}]
            }
        }
        set previous $point
    }
    taysize::fail [format "the input current of %.3g A/um lies outside the gm/ID sweep" $density]
}

# Latch nmos figures at a length between two measured ones, linear in the
# logarithms of length and figure, the threshold linear in its own value
proc taysize::firstcut::latch_at {latch length} {
    set previous {}
    foreach point $latch {
        if {$previous ne ""} {
            set low [dict get $previous length]
            set high [dict get $point length]
            if {$length >= $low - 1e-9 && $length <= $high + 1e-9} {
                set fraction [expr {log($length / $low) / log($high / $low)}]
                set result [dict create length $length]
                foreach figure {gm_n cg_n cd_n cs} {
                    set a [dict get $previous $figure]
                    set b [dict get $point $figure]
                    dict set result $figure [expr {$a * ($b / $a) ** $fraction}]
                }
                set a [dict get $previous vth]
                set b [dict get $point vth]
                dict set result vth [expr {$a + $fraction * ($b - $a)}]
                return $result
            }
        }
        set previous $point
    }
    taysize::fail "latch length $length um lies outside the measured lengths"
}

# The latch nmos takes the offset area at the length where the time constant
# of LN is shortest, the first of equals from the minimum length up, and is
# widened there when that time constant is still above tau. fixed is the
# rest of LN's capacitance and pmos the latch pmos's gm. Returns the width,
# the length, what set them and the figures at that length.
proc taysize::firstcut::latch_size {latch area tau fixed pmos} {
    variable minimum_width
    variable minimum_length
    variable grid_nm
    set longest [dict get [lindex $latch end] length]
    set steps [expr {int(round(($longest - $minimum_length) * 1000 / $grid_nm))}]
    set best {}
    for {set step 0} {$step <= $steps} {incr step} {
        set length [expr {$minimum_length + $step * $grid_nm / 1000.0}]
        set width [expr {max($minimum_width, $area / $length)}]
        set at [latch_at $latch $length]
        set time [expr {($fixed + ([dict get $at cg_n] + [dict get $at cd_n]) * $width)
            / ([dict get $at gm_n] * $width + $pmos)}]
        if {$best eq "" || $time < [lindex $best 0]} {
            set best [list $time $width $length $at]
        }
    }
    lassign $best time width length at
    if {$time <= $tau} {
        return [list $width $length offset $at]
    }
    set denominator [expr {$tau * [dict get $at gm_n] - [dict get $at cg_n] - [dict get $at cd_n]}]
    if {$denominator <= 0} {
        taysize::fail [format "the regeneration time constant of %.1f ps is below the latch nmos's own C/gm at %.2f um" \
            [expr {$tau * 1e12}] $length]
    }
    set width [expr {max($width, ($fixed - $tau * $pmos) / $denominator)}]
    return [list $width $length tau $at]
}

# Bitline step in V per um of isolation width
proc taysize::firstcut::kick_per_um {figures vdd bitline} {
    variable minimum_length
    set overlap [expr {[dict get $figures iso_cov] * $vdd}]
    set channel [expr {[dict get $figures iso_cox] * $minimum_length
        * max(0.0, $vdd - [dict get $figures iso_vth]) / 2}]
    return [expr {($overlap + $channel) / $bitline}]
}

# GRID
proc taysize::firstcut::grid_up {width} {
    variable grid_nm
    return [expr {$grid_nm * int(ceil($width * 1000.0 / $grid_nm - 1e-6)) / 1000.0}]
}

proc taysize::firstcut::grid_down {width} {
    variable grid_nm
    return [expr {$grid_nm * int(floor($width * 1000.0 / $grid_nm + 1e-6)) / 1000.0}]
}

# Finger width and count for a total width: fingers of at most the stated
# width, an even count where asked, the finger width rounded up to the grid
# or down where asked. The sizes file's bounds come last, so that past its
# most fingers the fingers widen and past its widest finger the total falls
# short of the width asked.
proc taysize::firstcut::fingers {width {even 0} {round up}} {
    variable minimum_width
    set most_fingers [lindex $::taysize::sizes::fingers 1]
    set widest [expr {[lindex $::taysize::sizes::finger_width_nm 1] / 1000.0}]
    set most [choice finger_width]
    set count [expr {max(1, int(ceil($width / $most - 1e-9)))}]
    if {$even && $count % 2} {
        incr count
    }
    set count [expr {min($count, $most_fingers)}]
    set finger [grid_$round [expr {$width / $count}]]
    return [list [expr {min($widest, max($minimum_width, $finger))}] $count]
}

# Kind, fingers, length and reason of one device as drawn, the reason saying
# so when the sizes file's widest finger cuts the width short
proc taysize::firstcut::drawn {kind width even length reason {round up}} {
    lassign [fingers $width $even $round] finger count
    set widest [expr {[lindex $::taysize::sizes::finger_width_nm 1] / 1000.0}]
    if {$width / $count > $widest + 1e-9} {
        append reason [format ", cut to %d fingers of %.2f um from %.2f um" $count $finger $width]
    }
    return [list $kind [list $finger $count] $length $reason]
}

# EQUATIONS
proc taysize::firstcut::senseamp {options} {
    variable minimum_width
    variable minimum_length
    variable senseamp_roles
    set cell [dict get $options cell]
    set limits [taysize::read_limits [dict get $options limits]]
    set constants [constants [dict get $options constants]]
    set shares [offset_shares]
    set loads [bench_loads]
    set committed [committed_sizes $cell]
    foreach instance [dict keys $committed] {
        if {![dict exists $senseamp_roles $instance]} {
            taysize::fail "the cell's sizes name $instance, which the first cut has no equation for"
        }
    }
    foreach instance [dict keys $senseamp_roles] {
        if {![dict exists $committed $instance]} {
            taysize::fail "the cell's sizes have no line for $instance"
        }
    }
    set margin [choice margin]
    set a_n [dict get $constants nmos]
    set a_p [dict get $constants pmos]
    set length $minimum_length

    # OFFSET
    set offset_limit [offset_limit $limits]
    set sigma_target [expr {(1 - $margin) * $offset_limit}]
    set sigma_input [expr {sqrt([choice share_input]) * $sigma_target}]
    set area_input [expr {2 * $a_n ** 2 / $sigma_input ** 2}]
    set width_input [expr {$area_input / $length}]
    set share_n [dict get $shares MNLAT_L]
    set share_p [dict get $shares MPLAT_L]
    set sigma_latch_n [expr {sqrt([choice share_latch_nmos]) * $sigma_target}]
    set area_latch_n [expr {2 * ($share_n * $a_n) ** 2 / $sigma_latch_n ** 2}]
    set sigma_latch_p [expr {sqrt([choice share_latch_pmos]) * $sigma_target}]
    set area_latch_p [expr {2 * ($share_p * $a_p) ** 2 / $sigma_latch_p ** 2}]
    set width_latch_p [expr {max($minimum_width, $area_latch_p / $length)}]

    # CORNERS
    # The longest unit latch time constant and the largest unit kickback pick them
    set delay_corners [row_corners $limits delay]
    set kickback_corners [row_corners $limits kickback]
    set names $delay_corners
    foreach name $kickback_corners {
        if {$name ni $names} {
            lappend names $name
        }
    }
    set figures [measure $limits $names]
    set bitline [dict get $loads bitline]
    set unit_tau [dict create]
    foreach name $delay_corners {
        set f [dict get $figures $name]
        set at [lindex [dict get $f latch] 0]
        dict set unit_tau $name [expr {
            ([dict get $at cg_n] + [dict get $at cd_n] + [dict get $f latch_cg_p] + [dict get $f latch_cd_p])
            / ([dict get $at gm_n] + [dict get $f latch_gm_p])}]
    }
    set unit_kick [dict create]
    foreach name $kickback_corners {
        set vdd [dict get [taysize::corner $limits $name] vdd]
        dict set unit_kick $name [kick_per_um [dict get $figures $name] $vdd $bitline]
    }
    set delay_corner [largest $unit_tau]
    set kick_corner [largest $unit_kick]

    # ISOLATION
    set kick_budget [expr {(1 - $margin) * [bound [taysize::limit_row $limits kickback] max mV] * 1e-3}]
    set width_iso_exact [expr {$kick_budget / [dict get $unit_kick $kick_corner]}]
    set width_iso [grid_down $width_iso_exact]
    set iso_clamped [expr {$width_iso < $minimum_width}]
    if {$iso_clamped} {
        set width_iso $minimum_width
    }

    # DELAY
    set f [dict get $figures $delay_corner]
    dict with f {}
    set vdd [dict get [taysize::corner $limits $delay_corner] vdd]
    set delay_budget [expr {(1 - $margin) * [bound [taysize::limit_row $limits delay] max ps] * 1e-12}]
    set t_int [expr {[choice split_integration] * $delay_budget}]
    set t_reg [expr {[choice split_regeneration] * $delay_budget}]
    set t_out [expr {[choice split_output] * $delay_budget}]
    set t_step [expr {[choice output_step_share] * $t_out}]
    set t_rst [expr {[choice reset_share] * $delay_budget}]
    set split [dict get $loads split]
    set minimum [lindex $latch 0]

    # Output inverters: the pmos lifts the load and both drains to half the supply
    set denominator [expr {$t_step - $output_resistance * ($latch_cd_p + [dict get $minimum cd_n] / 2)}]
    if {$denominator <= 0} {
        taysize::fail "the output stage's share of the delay is below the inverter's own delay"
    }
    set width_out_p [expr {$output_resistance * [dict get $loads output] / $denominator}]
    set width_out_n [expr {$width_out_p / 2}]

    # Latch, reset and tail together, since each loads the others
    set reset_denominator [expr {$t_rst - $latch_cd_p * $reset_resistance}]
    if {$reset_denominator <= 0} {
        taysize::fail "the reset time is below the reset device's own time constant"
    }
    set width_latch_n [expr {$area_latch_n / $length}]
    set length_latch_n $length
    set at $minimum
    set width_reset_ln $minimum_width
    set width_reset_x $minimum_width
    set c_ln 0.0
    set wire_x [choice wiring_x]
    set wire_ln [choice wiring_ln]
    set converged 0
    for {set pass 1} {$pass <= 100} {incr pass} {
        set c_x [expr {$input_cd * $width_input + [dict get $at cs] * $width_latch_n
            + $latch_cd_p * $width_reset_x + $wire_x}]
        set threshold [dict get $at vth]
        set current [expr {2 * ($c_x * $threshold + ($c_x + $c_ln) * $latch_vth_p) / $t_int}]
        set density [expr {$current / (2 * $width_input)}]
        set gmid [gm_over_id $sweep $density]
        set imbalance [expr {$gmid * $threshold * $split}]
        set logarithm [expr {max(1.0, log($vdd / (2 * $imbalance)))}]
        set tau [expr {$t_reg / $logarithm}]
        set fixed [expr {$latch_cg_p * $width_out_p + [dict get $minimum cg_n] * $width_out_n + $wire_ln
            + ($latch_cg_p + $latch_cd_p) * $width_latch_p + $latch_cd_p * $width_reset_ln}]
        lassign [latch_size $latch $area_latch_n $tau $fixed [expr {$latch_gm_p * $width_latch_p}]] \
            new_width new_length latch_binding at
        set c_ln [expr {$fixed + ([dict get $at cg_n] + [dict get $at cd_n]) * $new_width}]
        set new_reset_ln [expr {($c_ln - $latch_cd_p * $width_reset_ln) * $reset_resistance / $reset_denominator}]
        set new_reset_x [expr {($c_x - $latch_cd_p * $width_reset_x) * $reset_resistance / $reset_denominator}]
        set change [expr {max(abs($new_width - $width_latch_n), abs($new_length - $length_latch_n),
            abs($new_reset_ln - $width_reset_ln), abs($new_reset_x - $width_reset_x))}]
        set width_latch_n $new_width
        set length_latch_n $new_length
        set width_reset_ln $new_reset_ln
        set width_reset_x $new_reset_x
        if {$change < 1e-6} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        taysize::fail "the latch, reset and tail widths did not settle in 100 passes"
    }
    set width_tail [expr {$current / $tail_current}]
    set tau_latch [expr {$c_ln / ([dict get $at gm_n] * $width_latch_n + $latch_gm_p * $width_latch_p)}]

    # HOLD CAPACITOR
    set c_gs [expr {$input_cgs * $width_input}]
    set c_rest [expr {[choice hold_ratio] * $c_gs}]
    set c_hold [expr {$c_rest - [choice wiring_inp] - $iso_cd * $width_iso}]
    set width_hold [expr {max($minimum_width, $c_hold / $hold_cg)}]

    # SIZES
    set sized [dict create \
        isolation [drawn pmos $width_iso 0 $length \
            [expr {$iso_clamped ? "kickback budget, held at the minimum width" : "kickback budget"}] down] \
        hold [drawn nmos $width_hold 0 [choice hold_length] "kept overdrive"] \
        input [drawn nmos $width_input 1 $length "offset, input share"] \
        tail [drawn nmos $width_tail 0 $length "integration time"] \
        latch_nmos [drawn nmos $width_latch_n 0 $length_latch_n \
            [expr {$latch_binding eq "tau" ? "regeneration time constant" : "offset, latch share, fastest length"}]] \
        latch_pmos [drawn pmos $width_latch_p 0 $length "offset, latch pmos share"] \
        reset_ln [drawn pmos $width_reset_ln 0 $length "reset time of LN"] \
        reset_x [drawn pmos $width_reset_x 0 $length "reset time of X"] \
        output_pmos [drawn pmos $width_out_p 0 $length "output stage delay"] \
        output_nmos [drawn nmos $width_out_n 0 $length "half the output pmos"]]
    # a dummy is one finger of the latch nmos beside it, at the least length
    dict set sized dummy [list nmos [list [lindex [dict get $sized latch_nmos] 1 0] 1] $length \
        "one finger of the latch nmos beside it"]
    set instances {}
    dict for {instance sizes} $committed {
        lassign [dict get $sized [dict get $senseamp_roles $instance]] kind fingers size equation
        set instance [dict get $sizes name]
        if {$kind ne [dict get $sizes kind]} {
            taysize::fail "$instance is [dict get $sizes kind] in the cell's sizes and $kind in the first cut"
        }
        lappend instances [list $instance $kind {*}$fingers $size $equation \
            [dict get $sizes fw] [dict get $sizes nf] [dict get $sizes l]]
    }

    set ps 1e12
    set fF 1e15
    set quantities [list \
        "offset limit, the tighter of sigma and spread / 3" [format "%.3f mV" $offset_limit] \
        "sigma target" [format "%.3f mV" $sigma_target] \
        "input pair sigma" [format "%.3f mV" $sigma_input] \
        "input device W L" [format "%.4f um2" $area_input] \
        "input device W" [format "%.3f um" $width_input] \
        "latch nmos share at the input" $share_n \
        "latch nmos pair sigma" [format "%.3f mV" $sigma_latch_n] \
        "latch nmos W L for offset" [format "%.4f um2" $area_latch_n] \
        "latch pmos share at the input" $share_p \
        "latch pmos pair sigma" [format "%.3f mV" $sigma_latch_p] \
        "latch pmos W L for offset" [format "%.4f um2" $area_latch_p] \
        "delay corner, longest unit latch C/gm" $delay_corner \
        "kickback corner, largest unit kickback" $kick_corner \
        "delay budget" [format "%.1f ps" [expr {$delay_budget * $ps}]] \
        "integration, regeneration, output" [format "%.1f, %.1f, %.1f ps" \
            [expr {$t_int * $ps}] [expr {$t_reg * $ps}] [expr {$t_out * $ps}]] \
        "output step delay" [format "%.1f ps" [expr {$t_step * $ps}]] \
        "reset time" [format "%.1f ps" [expr {$t_rst * $ps}]] \
        "C_X" [format "%.2f fF" [expr {$c_x * $fF}]] \
        "C_LN" [format "%.2f fF" [expr {$c_ln * $fF}]] \
        "V_TN of the latch nmos" [format "%.3f V" $threshold] \
        "V_TP of the latch pmos" [format "%.3f V" $latch_vth_p] \
        "tail current I_T" [format "%.1f uA" [expr {$current * 1e6}]] \
        "input current per um" [format "%.3f uA/um" [expr {$density * 1e6}]] \
        "input gm/ID" [format "%.2f /V" $gmid] \
        "imbalance after integration dV_0" [format "%.1f mV" [expr {$imbalance * 1e3}]] \
        "ln(V_DD / (2 dV_0)), at least 1" [format "%.3f" $logarithm] \
        "regeneration time constant allowed" [format "%.1f ps" [expr {$tau * $ps}]] \
        "latch nmos W and L" [format "%.3f um, %.2f um" $width_latch_n $length_latch_n] \
        "latch time constant at that size" [format "%.1f ps" [expr {$tau_latch * $ps}]] \
        "latch pmos W" [format "%.3f um" $width_latch_p] \
        "reset W of LN" [format "%.3f um" $width_reset_ln] \
        "reset W of X" [format "%.3f um" $width_reset_x] \
        "tail W" [format "%.3f um" $width_tail] \
        "output pmos W" [format "%.3f um" $width_out_p] \
        "output nmos W" [format "%.3f um" $width_out_n] \
        "kickback budget" [format "%.1f mV" [expr {$kick_budget * 1e3}]] \
        "kickback per um at $kick_corner" [format "%.2f mV/um" [expr {[dict get $unit_kick $kick_corner] * 1e3}]] \
        "isolation W allowed" [format "%.3f um" $width_iso_exact] \
        "input C_gs" [format "%.2f fF" [expr {$c_gs * $fF}]] \
        "input node besides C_gs" [format "%.2f fF" [expr {$c_rest * $fF}]] \
        "hold capacitor" [format "%.2f fF" [expr {$c_hold * $fF}]] \
        "hold capacitor W at [choice hold_length] um" [format "%.3f um" $width_hold]]
    return [dict create cell $cell instances $instances quantities $quantities \
        figures $figures unit_tau $unit_tau unit_kick $unit_kick \
        constants $constants limits_path [dict get $options limits] \
        constants_path [dict get $options constants]]
}

# OUTPUT
proc taysize::firstcut::sizes_text {result command} {
    set lines [list "# Generated by $command. Do not edit." \
        "# instance  kind  finger_width_um  fingers  length_um"]
    foreach row [dict get $result instances] {
        lassign $row instance kind finger count length
        lappend lines [format "%-11s %s   %.2f  %d  %.2f" $instance $kind $finger $count $length]
    }
    return [join $lines \n]\n
}

proc taysize::firstcut::report {result command} {
    variable figure_units
    variable latch_units
    variable scales
    set cell [dict get $result cell]
    set lines [list "# First cut of $cell" "" \
        "Generated by `$command` from the equations of the sizing method note. Do not edit." \
        "" \
        "The limits are those of [taysize::relative [dict get $result limits_path]]." \
        [format "The mismatch constants are those of %s, %.3f mV um for nmos and %.3f mV um for pmos." \
            [taysize::relative [dict get $result constants_path]] \
            [dict get $result constants nmos] [dict get $result constants pmos]] \
        "" "## Sizes" "" \
        "| instance | first cut fw x nf (um) | total (um) | length (um) | committed fw x nf (um) | total (um) | length (um) | set by |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    foreach row [dict get $result instances] {
        lassign $row instance kind finger count length equation old_finger old_count old_length
        lappend lines [format "| %s | %.2f x %d | %.2f | %.2f | %.2f x %d | %.2f | %.2f | %s |" \
            $instance $finger $count [expr {$finger * $count}] $length \
            $old_finger $old_count [expr {$old_finger * $old_count}] $old_length $equation]
    }
    lappend lines "" "## Quantities" "" "| quantity | value |" "| --- | --- |"
    foreach {name value} [dict get $result quantities] {
        lappend lines "| $name | $value |"
    }

    set figures [dict get $result figures]
    set corners [dict keys $figures]
    lappend lines "" "## Device figures" "" \
        "From the unit devices in build/runs/firstcut/, per um of width where the unit says so." "" \
        "| figure | unit | [join $corners { | }] |" \
        "| --- | --- |[string repeat { --- |} [llength $corners]]"
    dict for {figure unit} $figure_units {
        set row "| $figure | $unit |"
        foreach corner $corners {
            append row [format " %.4g |" [expr {[dict get $figures $corner $figure] * [dict get $scales $unit]}]]
        }
        lappend lines $row
    }
    dict for {figure unit} $latch_units {
        set count [llength [dict get $figures [lindex $corners 0] latch]]
        for {set index 0} {$index < $count} {incr index} {
            set length [dict get [lindex [dict get $figures [lindex $corners 0] latch] $index] length]
            set row "| latch_$figure at $length um | $unit |"
            foreach corner $corners {
                set value [dict get [lindex [dict get $figures $corner latch] $index] $figure]
                append row [format " %.4g |" [expr {$value * [dict get $scales $unit]}]]
            }
            lappend lines $row
        }
    }
    foreach {name key unit scale} {"unit latch C/gm" unit_tau ps 1e12 "unit kickback" unit_kick mV/um 1e3} {
        set row "| $name | $unit |"
        foreach corner $corners {
            if {[dict exists $result $key $corner]} {
                append row [format " %.2f |" [expr {[dict get $result $key $corner] * $scale}]]
            } else {
                append row " |"
            }
        }
        lappend lines $row
    }
    lappend lines ""
    return [join $lines \n]
}
