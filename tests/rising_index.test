# Index values that must rise

puts "-- index of a results file"
proc results_axis {values} {
    crimp::liberty::axis [dict create cell good_ff index [dict create slew $values]] slew
}
check axis_rising {results_axis {0.1 0.2 0.4}} {0.1 0.2 0.4}
fails axis_equal_values {results_axis {0.1 0.2 0.2}} "results of good_ff have a slew index that does not rise: 0.1 0.2 0.2"
fails axis_equal_first_values {results_axis {0.1 0.1 0.4}} "results of good_ff have a slew index that does not rise: *"
fails axis_falling {results_axis {0.1 0.4 0.2}} "results of good_ff have a slew index that does not rise: *"
fails axis_falling_first {results_axis {0.2 0.1 0.4}} "results of good_ff have a slew index that does not rise: *"
fails axis_one_value {results_axis {0.1}} "results of good_ff have a slew index of 1 values"
fails axis_garbled_value {results_axis {0.1 fast 0.4}} "not a number: \"fast\""
fails axis_missing {
    crimp::liberty::axis [dict create cell good_ff index {}] slew
} "results of good_ff have no slew index"

puts "-- a table's own index in a results file"
proc arc_axis {values} {
    set arc [dict create pin D related_pin CLK timing_type setup_rising \
        index [dict create rise [dict create constrained $values]]]
    crimp::liberty::axis [dict create cell good_ff index {}] constrained $arc rise
}
check arc_axis_rising {arc_axis {0.0186 0.0966}} {0.0186 0.0966}
fails arc_axis_equal_values {arc_axis {0.0966 0.0966}} "results of good_ff have the constrained index of setup_rising D rise that does not rise: *"
fails arc_axis_falling {arc_axis {0.0966 0.0186}} "results of good_ff have the constrained index of setup_rising D rise that does not rise: *"

puts "-- index of a table lookup"
check interval_rising {crimp::table::interval {0.1 0.2 0.4} 0.3} 1
check interval_at_an_index_value {crimp::table::interval {0.1 0.2 0.4} 0.2} 0
fails interval_equal_values {crimp::table::interval {0.1 0.2 0.2} 0.15} "index values must rise: 0.1, 0.2, 0.2"
fails interval_equal_first_values {crimp::table::interval {0.1 0.1 0.4} 0.3} "index values must rise: *"
fails interval_falling {crimp::table::interval {0.1 0.4 0.2} 0.3} "index values must rise: *"
fails interval_falling_first {crimp::table::interval {0.2 0.1 0.4} 0.3} "index values must rise: *"
fails interval_one_value {crimp::table::interval {0.1} 0.1} "an index needs two or more values, got 1"
fails interval_garbled_index {crimp::table::interval {a b c} 0.3} "*not a number*"
fails interval_garbled_value {crimp::table::interval {0.1 0.2 0.4} x} "*not a number*"
