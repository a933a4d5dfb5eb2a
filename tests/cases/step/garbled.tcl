source [file join [file dirname [info script]] support.tcl]

set good {F 0.3 rows {{delay -0.1}} gradient {1}}

proc descend {widths args} {
    taysize::step::descend [list constant $::good] $widths {*}$args
}

proc evaluated {result} {
    taysize::step::descend [list constant $result] {1}
}

# WIDTHS
case width_word {
    refuses {descend {1 abc}} "width 'abc' is not a positive number"
}

case width_zero {
    refuses {descend {1 0}} "width '0' is not a positive number"
}

case width_negative {
    refuses {descend {1 -2}} "width '-2' is not a positive number"
}

case width_nan {
    refuses {descend {NaN 1}} "width 'NaN' is not a positive number"
}

case widths_empty {
    refuses {descend {}} "are not a list of positive numbers"
}

case widths_unbalanced {
    refuses {descend "1 \{2"} "are not a list of positive numbers"
}

# BOUNDS
case lower_short {
    refuses {descend {1 1} -lower {0.1}} "-lower '0.1' is not a list of 2 bounds"
}

case upper_long {
    refuses {descend {1 1} -upper {5 5 5}} "-upper '5 5 5' is not a list of 2 bounds"
}

case lower_word {
    refuses {descend {1 1} -lower {0.1 x}} "-lower bound 'x' is not a positive number"
}

case upper_nan {
    refuses {descend {1 1} -upper {5 NaN}} "-upper bound 'NaN' is not a positive number"
}

case start_below_lower {
    refuses {descend {0.1 1} -lower {0.2 0.2}} "start width 0.1 um lies outside its bounds 0.2 to"
}

case start_above_upper {
    refuses {descend {3 1} -upper {2 2}} "start width 3 um lies outside its bounds 0.01 to 2 um"
}

case bounds_crossed {
    refuses {descend {1 1} -lower {2 0.1} -upper {1 5}} "lower bound 2 um lies above upper bound 1 um"
}

case bounds_between_grid {
    refuses {descend {0.155} -lower {0.151} -upper {0.159}} \
        "no multiple of the 0.01 um grid lies between 0.151 and 0.159 um"
}

# OPTIONS
foreach c {0 1 1.2 -0.5 half} {
    case c_$c [list refuses [list descend {1} -c $c] "-c '$c' is not a damping factor strictly between 0 and 1"]
}

case grid_zero {
    refuses {descend {1} -grid 0} "-grid '0' is not a positive number"
}

case count_negative {
    refuses {descend {1} -count -1} "-count '-1' is not a whole number of steps"
}

case count_fraction {
    refuses {descend {1} -count 2.5} "-count '2.5' is not a whole number of steps"
}

case target_zero {
    refuses {descend {1} -target 0} "-target '0' is not a positive margin"
}

case delta_zero {
    refuses {descend {1} -delta 0} "-delta '0' is not a positive step in ln w"
}

case option_unknown {
    refuses {descend {1} -step 2} "unknown option '-step'"
}

case evaluate_empty {
    refuses {taysize::step::descend {} {1}} "evaluate '' is not a command prefix"
}

case progress_not_channel {
    refuses {descend {1} -progress nowhere} "-progress 'nowhere' is not an open channel"
}

case option_unpaired {
    refuses {descend {1} -c} "options come in pairs"
}

# EVALUATE RESULTS
case result_not_dict {
    refuses {evaluated {F 0.3 rows}} "which is not a dict"
}

case result_without_F {
    refuses {evaluated {rows {{delay -0.1}} gradient {1}}} "returned no F"
}

case result_without_rows {
    refuses {evaluated {F 0.3 gradient {1}}} "returned no rows"
}

case rows_empty {
    refuses {evaluated {F 0.3 rows {} gradient {1}}} "returned no rows"
}

case F_word {
    refuses {evaluated {F high rows {{delay -0.1}}}} "returned F 'high', which is not a number >= 0"
}

case F_negative {
    refuses {evaluated {F -0.1 rows {{delay -0.1}}}} "returned F '-0.1', which is not a number >= 0"
}

case F_nan {
    refuses {evaluated {F NaN rows {{delay -0.1}}}} "returned F 'NaN', which is not a number >= 0"
}

case F_infinite {
    refuses {evaluated {F Inf rows {{delay -0.1}}}} "returned F 'Inf', which is not a number >= 0"
}

case margin_nan {
    refuses {evaluated {F 0.3 rows {{delay NaN}}}} "returned margin 'NaN' for row delay"
}

case margin_word {
    refuses {evaluated {F 0.3 rows {{delay low}}}} "returned margin 'low' for row delay"
}

case row_without_margin {
    refuses {evaluated {F 0.3 rows {delay -0.1}}} "returned row 'delay', which is not a name and a margin"
}

case gradient_long {
    refuses {evaluated {F 0.3 rows {{delay -0.1}} gradient {1 2}}} "returned a gradient '1 2' of the wrong length for 1 widths"
}

case gradient_nan {
    refuses {evaluated {F 0.3 rows {{delay -0.1}} gradient {NaN}}} "returned gradient component 'NaN'"
}

# A trial point and a probe are checked as the start is
case nan_on_step {
    set results [list $::good {F NaN rows {{delay -0.1}} gradient {1}}]
    refuses {taysize::step::descend [list sequence $results] {1}} "returned F 'NaN'"
}

case nan_on_probe {
    set results {{F 0.3 rows {{delay -0.1}}} {F NaN rows {{delay -0.1}}}}
    refuses {taysize::step::descend [list sequence $results] {1}} "returned F 'NaN'"
}

run
