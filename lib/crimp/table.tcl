# Table lookup

namespace eval crimp::table {}

# Interval of an index that a value falls in, the end ones stretched
#   Returns the lower position; values past either end take the end
#   interval, which gives linear extrapolation.
proc crimp::table::interval {index value} {
    set count [llength $index]
    if {$count < 2} {
        error "an index needs two or more values, got [llength $index]"
    }
    foreach number [concat $index [list $value]] {
        if {![string is double -strict $number]} {
            error "index value or point \"$number\" is not a number"
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $index $i] <= [lindex $index $i-1]} {
            error "index values must rise: [join $index {, }]"
        }
    }
    set position 0
    while {$position < $count - 2 && $value > [lindex $index $position+1]} {
        incr position
    }
    return $position
}

# Bilinear lookup in index values, linear beyond the last point
#   rows follow index_1 and columns index_2, as Liberty's values do
proc crimp::table::bilinear {index_1 index_2 rows x y} {
    if {[llength $rows] != [llength $index_1]} {
        error "the table has [llength $rows] rows for [llength $index_1] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "a table row has [llength $row] values for [llength $index_2] index_2 values"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "table value \"$value\" is not a number"
            }
        }
    }
    foreach value [list $x $y] {
        if {![string is double -strict $value]} {
            error "lookup point \"$value\" is not a number"
        }
    }
    set i [interval $index_1 $x]
    set j [interval $index_2 $y]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 $i+1]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    return [expr {(1.0 - $u) * (1.0 - $v) * $v00 + (1.0 - $u) * $v * $v01
        + $u * (1.0 - $v) * $v10 + $u * $v * $v11}]
}

# Largest change of a new table against an old one, at the new index points
#   Each new value is compared with the old table interpolated bilinearly
#   there. Returns the signed change of greatest size and its point "x/y";
#   of two of the same size the first in row order is kept.
proc crimp::table::largest_change {old new} {
    set most 0.0
    set where ""
    if {[llength [dict get $new rows]] != [llength [dict get $new index_1]]} {
        error "the new table has [llength [dict get $new rows]] rows for\
            [llength [dict get $new index_1]] index_1 values"
    }
    foreach x [dict get $new index_1] row [dict get $new rows] {
        if {[llength $row] != [llength [dict get $new index_2]]} {
            error "a row of the new table has [llength $row] values for\
                [llength [dict get $new index_2]] index_2 values"
        }
        foreach y [dict get $new index_2] value $row {
            if {![string is double -strict $value]} {
                error "new table value \"$value\" is not a number"
            }
            set then [bilinear [dict get $old index_1] [dict get $old index_2] [dict get $old rows] $x $y]
            set difference [expr {$value - $then}]
            if {abs($difference) > abs($most)} {
                set most $difference
                set where "$x/$y"
            }
        }
    }
    return [list $most $where]
}

# Axes and rows of a Liberty table in the order first, second
#   variables: the template's variable_1 and variable_2; a table indexed the
#   other way round is turned, and rows of unequal length are refused
proc crimp::table::oriented {variables first second axes rows where} {
    set widths [lsort -unique [lmap row $rows {llength $row}]]
    if {[llength $widths] > 1} {
        error "$where: values rows differ in length ([join [lmap row $rows {llength $row}] {, }])"
    }
    if {$variables eq [list $first $second]} {
        set index_1 [dict get $axes index_1]
        set index_2 [dict get $axes index_2]
    } elseif {$variables eq [list $second $first]} {
        set index_1 [dict get $axes index_2]
        set index_2 [dict get $axes index_1]
        set turned {}
        for {set column 0} {$column < [llength [lindex $rows 0]]} {incr column} {
            lappend turned [lmap row $rows {lindex $row $column}]
        }
        set rows $turned
    } else {
        error "$where: the template has variables [join $variables {, }], not $first and $second"
    }
    if {[llength $rows] != [llength $index_1] || [llength [lindex $rows 0]] != [llength $index_2]} {
        error "$where: values are not [llength $index_1] by [llength $index_2]"
    }
    return [list $index_1 $index_2 $rows]
}
