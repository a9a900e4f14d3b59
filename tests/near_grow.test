# Points that -near and -grow remake and keep

set near_desc [crimp::desc::cell sg13g2_dfrbp_1]
set near_base [crimp::liberty::read_results [case liberty_complete.json]]
foreach check [dict get $near_desc checks] {
    set near_checks([dict get $check timing_type]) $check
}
set near_setup $near_checks(setup_rising)

# Index of 4 data slews by 3 clock slews, and its 3 x 2 subset before a grow
set near_grid {constrained {0.1 0.2 0.4 0.8} related {0.1 0.3 0.9}}
set near_sparse {constrained {0.1 0.4 0.8} related {0.1 0.9}}
# A fall table of 3 by 2 that no grow touches
set near_fall {constrained {0.1 0.3 0.9} related {0.2 0.6}}

# Stand-in boundary (ns), rising with the data slew and falling with the clock slew
proc near_boundary {data clock} {
    expr {0.02 + 0.1 * $data - 0.02 * $clock}
}

# Stand-in reference run, which records each point that is run
proc near_reference {ctx check edge data_slew clock_slew name {run ""}} {
    lappend ::near_made [list $edge $data_slew $clock_slew]
    return {0.1}
}

# Stand-in constraint run: a margin of 40 a ns through the boundary, pass-fail
# 10 ps under it, and a void run at each point of ::near_void
proc near_constraint_run {ctx check edge data_slew clock_slew reference offset} {
    if {[list $edge $data_slew $clock_slew] in $::near_void} {
        error "void run $edge $data_slew $clock_slew: stand-in error"
    }
    set boundary [near_boundary $data_slew $clock_slew]
    set margin [expr {40.0 * ($offset - $boundary)}]
    return [dict create pushout [expr {$margin >= 0}] passfail [expr {$offset >= $boundary - 0.01}] \
        margin $margin]
}

# Earlier fields of one table, each told apart from the others and from
# the stand-in's own values: the pushout 1 ps over the boundary, its bracket
# from 0.3 ps under to 0.2 ps over that, margins that differ by row and
# column, the crossing flag alternating, and pass-fail 10 ps under it
proc near_fields {index} {
    set fields {}
    set i 0
    foreach data [dict get $index constrained] {
        set j 0
        foreach clock [dict get $index related] {
            set value [expr {[near_boundary $data $clock] + 0.001}]
            foreach {field number} [list pushout $value pushout_end [expr {$value + 0.0002}] \
                    pushout_lo [expr {$value - 0.0003}] margin_lo [expr {-0.011 - 0.001 * $i - 0.0001 * $j}] \
                    margin_hi [expr {0.002 + 0.001 * $j + 0.0001 * $i}] crossing [expr {($i + $j) % 2}] \
                    runs [expr {7 + $i + $j}] passfail [expr {$value - 0.01}]] {
                lappend rows($field) [format %.6g $number]
            }
            incr j
        }
        foreach field [array names rows] {
            dict lappend fields $field $rows($field)
        }
        array unset rows
        incr i
    }
    return $fields
}

# Earlier entry of a check with both tables on their own index
proc near_entry {check rise fall commit} {
    set entry [dict create pin [dict get $check pin] related_pin [dict get $check related_pin] \
        timing_type [dict get $check timing_type] when [dict get $check when] \
        sdf_cond [dict get $check sdf_cond] commit $commit]
    foreach table {rise_constraint fall_constraint} index [list $rise $fall] {
        set fields [near_fields $index]
        dict set entry tables $table [dict get $fields pushout]
        dict set entry passfail $table [dict get $fields passfail]
        dict set entry index $table $index
        dict set entry brackets $table [dict remove $fields pushout passfail]
    }
    return $entry
}

# Earlier results: the fixture's cell with its setup entry on the given index
proc near_old {rise fall} {
    set old $::near_base
    dict set old arcs [lmap arc [dict get $old arcs] {
        if {[dict get $arc timing_type] eq "setup_rising"} {
            near_entry $::near_setup $rise $fall old0001
        } else {
            set arc
        }
    }]
    return [dict merge $old {counts {} added {}}]
}

# Context of a run on the fixture's grid whose setup tables take these indexes
proc near_ctx {rise fall} {
    set grid [dict get $::near_base index]
    set own [dict create constrained [dict get $grid constrained] related [dict get $grid related]]
    return [dict create cell sg13g2_dfrbp_1 corner [crimp::config::corner slow] desc $::near_desc \
        spec [crimp::config::spec] grid $grid area 52.6176 max_capacitance {Q 0.3 Q_N 0.3} \
        tables [dict create {setup_rising D rise} $rise {setup_rising D fall} $fall \
            {hold_rising D rise} $own {hold_rising D fall} $own]]
}

# Run a body at commit fresh01 with stand-ins for some procs and for the
# constraint runs, restoring them after
#   standins: NAME ARGS BODY for each proc to replace
proc near_standins {standins body} {
    lappend standins crimp::characterise::reference_delays args {near_reference {*}$args} \
        crimp::characterise::constraint_run args {near_constraint_run {*}$args}
    set started $crimp::characterise::started
    set crimp::characterise::started fresh01
    foreach {name arguments code} $standins {
        rename $name ${name}_saved
        proc $name $arguments $code
    }
    try {
        return [uplevel 1 $body]
    } finally {
        foreach {name arguments code} $standins {
            rename $name {}
            rename ${name}_saved $name
        }
        set crimp::characterise::started $started
    }
}

# Run the setup tables of these edges with the stand-ins
#   void: {EDGE DATA CLOCK} points whose run is void. Returns the cell's state.
proc near_run {ctx edges {void {}}} {
    set ::near_made {}
    set ::near_void $void
    array unset crimp::characterise::state
    set crimp::characterise::state(sg13g2_dfrbp_1,slow) \
        [dict create void {} tables {} constraints {} capacitance {} runs {}]
    near_standins {} {
        foreach edge $edges {
            crimp::characterise::constraint_points $ctx $::near_setup $edge
        }
    }
    return $crimp::characterise::state(sg13g2_dfrbp_1,slow)
}

# Result of a script for the checks below, or "" where it fails, so that
# each of those checks fails on its own
proc near_try {script} {
    if {[catch {uplevel 1 $script} result]} {
        puts "the run for the checks below failed: $result"
        return ""
    }
    return $result
}

# Points that were run, as {EDGE DATA CLOCK}, in order
proc near_made {} {
    lsort -unique $::near_made
}

# Fields of a written table that differ from the earlier ones at the points
# kept (row,column of the new index -> row,column of the earlier one)
proc near_differ {found old fields kept} {
    set differ {}
    foreach field $fields {
        set new [dict get $found $field]
        foreach {at then} $kept {
            lassign [split $at ,] r c
            lassign [split $then ,] i j
            set expected [lindex [dict get $old $field] $i $j]
            if {$field eq "runs"} {
                set expected 0
            }
            if {[lindex $new $r $c] != $expected} {
                lappend differ "$field $at"
            }
        }
    }
    return $differ
}

# Remade points of a written table off the stand-in's boundary or its bracket
proc near_off {found index points} {
    set off {}
    foreach at $points {
        lassign [split $at ,] r c
        set boundary [near_boundary [lindex [dict get $index constrained] $r] [lindex [dict get $index related] $c]]
        set value [lindex [dict get $found pushout] $r $c]
        if {abs($value - $boundary) > 1e-6
                || !([lindex [dict get $found pushout_lo] $r $c] < $boundary && $boundary <= [lindex [dict get $found pushout_end] $r $c])
                || !([lindex [dict get $found margin_lo] $r $c] < 0 && [lindex [dict get $found margin_hi] $r $c] >= 0)
                || [lindex [dict get $found runs] $r $c] < 1
                || abs([lindex [dict get $found passfail] $r $c] - ($boundary - 0.01)) > 0.0006} {
            lappend off $at
        }
    }
    return $off
}

# Every row,column of an index but some
proc near_others {index except} {
    set result {}
    for {set r 0} {$r < [llength [dict get $index constrained]]} {incr r} {
        for {set c 0} {$c < [llength [dict get $index related]]} {incr c} {
            if {"$r,$c" ni $except} {
                lappend result $r,$c $r,$c
            }
        }
    }
    return $result
}

# Write the cell's results at slow under a project root
proc near_write {project results} {
    file mkdir [file join $project build results slow]
    set fd [open [file join $project build results slow sg13g2_dfrbp_1.json] w]
    puts $fd [crimp::characterise::to_json [dict merge {command test commit old0001} $results]]
    close $fd
}

# Write results under a scratch project root and run a body there
proc near_in_project {name results body} {
    set project [scratch $name]
    near_write $project $results
    set saved $crimp::characterise::root
    set crimp::characterise::root $project
    try {
        return [uplevel 1 $body]
    } finally {
        set crimp::characterise::root $saved
    }
}

puts "-- points that -near remakes"
# The point 0.3/0.2 ns lies in the second data interval (0.2 to 0.4) and the
# first clock interval (0.1 to 0.3), so rows 1 and 2 by columns 0 and 1
set near_old [near_old $near_grid $near_fall]
set near_ctx [near_ctx $near_grid $near_fall]
dict set near_ctx near [dict create old $near_old points {{0.3 0.2}}]
set near_state [near_try {near_run $near_ctx rise}]
set near_found [near_try {dict get $near_state constraints setup D rise_constraint}]
set near_earlier [near_fields $near_grid]
set near_remade {1,0 1,1 2,0 2,1}
check near_remakes_the_corners_around_the_point {near_made} \
    {{rise 0.2 0.1} {rise 0.2 0.3} {rise 0.4 0.1} {rise 0.4 0.3}}
check near_remade_points_on_the_boundary {near_off $near_found $near_grid $near_remade} {}
check near_keeps_pushout_and_passfail_elsewhere {
    near_differ $near_found $near_earlier {pushout passfail} [near_others $near_grid $near_remade]
} {}
check near_keeps_both_bracket_ends_elsewhere {
    near_differ $near_found $near_earlier {pushout_lo pushout_end} [near_others $near_grid $near_remade]
} {}
check near_keeps_both_end_margins_elsewhere {
    near_differ $near_found $near_earlier {margin_lo margin_hi} [near_others $near_grid $near_remade]
} {}
check near_keeps_the_crossing_flag_and_counts_no_transients_elsewhere {
    near_differ $near_found $near_earlier {crossing runs} [near_others $near_grid $near_remade]
} {}
check near_writes_the_table_on_its_own_index {dict get $near_found index} $near_grid

puts "-- points that -grow runs"
# The grown index adds 0.2 ns of data slew and 0.3 ns of clock slew, so row 1
# and column 1 are new (6 points) and the other 6 come from the 3 x 2 table
set grow_old [near_old $near_sparse $near_fall]
set grow_ctx [near_ctx $near_grid $near_fall]
dict set grow_ctx grow $grow_old
set grow_state [near_try {near_run $grow_ctx {rise fall}}]
set grow_found [near_try {dict get $grow_state constraints setup D rise_constraint}]
set grow_earlier [near_fields $near_sparse]
set grow_kept {0,0 0,0 0,2 0,1 2,0 1,0 2,2 1,1 3,0 2,0 3,2 2,1}
set grow_new {0,1 1,0 1,1 1,2 2,1 3,1}
check grow_runs_only_the_new_points {near_made} \
    {{rise 0.1 0.3} {rise 0.2 0.1} {rise 0.2 0.3} {rise 0.2 0.9} {rise 0.4 0.3} {rise 0.8 0.3}}
check grow_new_points_on_the_boundary {near_off $grow_found $near_grid $grow_new} {}
check grow_keeps_pushout_and_passfail_by_value {
    near_differ $grow_found $grow_earlier {pushout passfail} $grow_kept
} {}
check grow_keeps_both_bracket_ends_by_value {
    near_differ $grow_found $grow_earlier {pushout_lo pushout_end} $grow_kept
} {}
check grow_keeps_both_end_margins_by_value {
    near_differ $grow_found $grow_earlier {margin_lo margin_hi} $grow_kept
} {}
check grow_keeps_the_crossing_flag_by_value {
    near_differ $grow_found $grow_earlier {crossing runs} $grow_kept
} {}
check grow_keeps_a_table_without_new_points_whole {
    set fall [dict get $grow_state constraints setup D fall_constraint]
    near_differ $fall [near_fields $near_fall] {pushout passfail pushout_lo pushout_end margin_lo margin_hi crossing runs} \
        [near_others $near_fall {}]
} {}

puts "-- commits of grown tables"
check grow_table_without_new_points_keeps_its_commit {
    list [dict get $grow_state constraints setup D rise_constraint commit] \
        [dict get $grow_state constraints setup D fall_constraint commit]
} {fresh01 old0001}
set grow_merged [near_try {crimp::characterise::merge $grow_ctx $grow_state $grow_old setup:D}]
proc near_setup_entry {results} {
    foreach arc [dict get $results arcs] {
        if {[dict get $arc timing_type] eq "setup_rising"} {
            return $arc
        }
    }
    error "no setup entry"
}
check grow_merge_names_the_commit_of_each_table {
    set entry [near_setup_entry $grow_merged]
    list [dict get $grow_merged status] [dict get $entry commit] [dict get $entry commits]
} {complete fresh01 {rise_constraint fresh01 fall_constraint old0001}}
check grow_library_comment_names_both_commits {crimp::liberty::results_commits $grow_merged} \
    {0f3c2a1 fresh01 old0001}
check grow_commits_kept_by_the_results_file {
    set back [json::json2dict [crimp::characterise::to_json [dict merge $grow_merged {command test commit fresh01}]]]
    dict get [near_setup_entry $back] commits
} {rise_constraint fresh01 fall_constraint old0001}
check grow_without_new_points_keeps_the_earlier_commit {
    set ctx [near_ctx $near_sparse $near_fall]
    dict set ctx grow $grow_old
    set merged [crimp::characterise::merge $ctx [near_run $ctx {rise fall}] $grow_old setup:D]
    set entry [near_setup_entry $merged]
    list [near_made] [dict get $entry commit] [dict exists $entry commits] [crimp::liberty::results_commits $merged]
} {{} old0001 0 {0f3c2a1 old0001}}
check liberty_header_names_the_commit_of_the_start {
    set started $crimp::characterise::started
    set crimp::characterise::started "abc1234 (with uncommitted changes)"
    try {
        crimp::liberty::commit
    } finally {
        set crimp::characterise::started $started
    }
} "abc1234 (with uncommitted changes)"

puts "-- a void point under -grow or -near"
# Both tables grow; the run at the new point 0.2/0.3 ns of the rise table is void
set void_old [near_old $near_sparse $near_sparse]
set void_ctx [near_ctx $near_grid $near_grid]
dict set void_ctx grow $void_old
set void_state [near_try {near_run $void_ctx {rise fall} {{rise 0.2 0.3}}}]
set void_merged [near_try {crimp::characterise::merge $void_ctx $void_state $void_old setup:D}]
check grow_void_point_voids_the_results {
    list [dict get $void_merged status] \
        [llength [lsearch -all -glob [dict get $void_merged void] "*void run rise 0.2 0.3: stand-in error"]] \
        [expr {"the earlier rise_constraint for setup_rising of D is kept unchanged" in [dict get $void_merged void]}]
} {void 1 1}
check grow_void_point_keeps_the_earlier_table {
    set earlier [near_entry $near_setup $near_sparse $near_sparse old0001]
    set differ {}
    foreach group {tables passfail index brackets} {
        if {[dict get [near_setup_entry $void_merged] $group rise_constraint] ne [dict get $earlier $group rise_constraint]} {
            lappend differ $group
        }
    }
    set differ
} {}
check grow_void_point_keeps_the_fresh_other_table {
    set void_entry [near_setup_entry $void_merged]
    list [dict get $void_entry index fall_constraint] [dict get $void_entry commits] \
        [near_off [dict create pushout [dict get $void_entry tables fall_constraint] \
            passfail [dict get $void_entry passfail fall_constraint] \
            {*}[dict get $void_entry brackets fall_constraint]] $near_grid {0,1 1,0 1,1 1,2 2,1 3,1}]
} [list $near_grid {rise_constraint old0001 fall_constraint fresh01} {}]
check grow_after_a_void_point_keeps_its_earlier_points {
    set kept [near_in_project near_grow_void $void_merged {
        set old [crimp::characterise::earlier_context $void_ctx setup:D -grow 0]
        dict get [crimp::characterise::near_earlier $void_ctx $old $near_setup rise] pushout
    }]
    list [dict size $kept] [expr {$kept eq [dict get [crimp::characterise::near_earlier $void_ctx $void_old \
        $near_setup rise] pushout]}]
} {6 1}
check near_void_point_keeps_the_earlier_table {
    set state [near_run $near_ctx rise {{rise 0.4 0.3}}]
    set merged [crimp::characterise::merge $near_ctx $state $near_old setup:D]
    set entry [near_setup_entry $merged]
    list [dict get $merged status] \
        [expr {[dict get $entry tables rise_constraint] eq [dict get [near_entry $near_setup $near_grid $near_fall old0001] tables rise_constraint]}] \
        [dict get $entry commit]
} {void 1 old0001}
check void_results_without_an_earlier_table_drop_the_check {
    set old [dict replace $near_base arcs [lmap arc [dict get $near_base arcs] {
        if {[dict get $arc timing_type] eq "setup_rising"} continue
        set arc
    }]]
    set merged [crimp::characterise::merge $void_ctx $void_state $old setup:D]
    set entry [near_setup_entry $merged]
    list [dict get $merged status] [dict keys [dict get $entry tables]] [dict get $entry commit]
} {void fall_constraint fresh01}
# A later run keeps an earlier entry only with both of its tables
check earlier_entry_without_one_table_not_kept {
    set old [dict replace $void_merged arcs [lmap arc [dict get $void_merged arcs] {
        if {[dict get $arc timing_type] eq "setup_rising"} {
            dict unset arc tables rise_constraint
        }
        set arc
    }]]
    set merged [crimp::characterise::merge [near_ctx $near_grid $near_grid] [dict create void {} tables {} \
        constraints {} capacitance {} runs {}] $old hold:D]
    list [dict get $merged status] [dict get $merged void]
} {void {{no complete fall_constraint for hold_rising of D} {no complete rise_constraint for hold_rising of D} {no earlier rise_constraint for setup_rising of D} {the earlier fall_constraint for hold_rising of D is kept unchanged} {the earlier rise_constraint for hold_rising of D is kept unchanged}}}

puts "-- a points file whose entries name their tables"
set near_file [case near_grow_points.toml]
set near_file_points [crimp::verify::points [crimp::config::toml $near_file] $near_file]
check near_context_keeps_the_points_that_name_tables {
    near_in_project near_grow_file $near_old {
        dict get [crimp::characterise::near_context [near_ctx $near_grid $near_fall] $near_file_points \
            setup:D $near_file] points
    }
} {{0.3 0.2 {{setup_rising D rise}}} {0.15 0.5 {{setup_rising D fall}}} {0.7 0.7 {{hold_rising D rise}}}}
check near_file_remakes_each_table_around_its_own_points {
    set ctx [near_ctx $near_grid $near_fall]
    dict set ctx near [near_in_project near_grow_file $near_old {
        crimp::characterise::near_context $ctx $near_file_points setup:D $near_file
    }]
    near_run $ctx {rise fall}
    near_made
} {{fall 0.1 0.2} {fall 0.1 0.6} {fall 0.3 0.2} {fall 0.3 0.6} {rise 0.2 0.1} {rise 0.2 0.3} {rise 0.4 0.1} {rise 0.4 0.3}}
# On 0.1 0.2 0.4 each way: 0.15/0.3 ns takes rows 0 and 1 by columns 1 and 2,
# and 0.3/0.15 ns rows 1 and 2 by columns 0 and 1
check near_points_of_a_table_named_by_the_point {
    crimp::characterise::near_points {0.1 0.2 0.4} {0.1 0.2 0.4} \
        {{0.15 0.3 {{setup_rising D rise}}} {0.3 0.15}} {setup_rising D rise}
} {0,1 0,2 1,0 1,1 1,2 2,0 2,1}
check near_points_of_a_table_that_the_point_does_not_name {
    crimp::characterise::near_points {0.1 0.2 0.4} {0.1 0.2 0.4} \
        {{0.15 0.3 {{setup_rising D rise}}} {0.3 0.15}} {setup_rising D fall}
} {1,0 1,1 2,0 2,1}
fails near_file_without_a_point_for_the_remade_tables {
    crimp::characterise::near_context [near_ctx $near_grid $near_fall] \
        [crimp::verify::points [crimp::config::toml [case near_grow_hold_only.toml]] hold.toml] setup:D hold.toml
} "hold.toml has no point for sg13g2_dfrbp_1 at slow in the tables that -near remakes (setup_rising D rise, setup_rising D fall)"
fails near_file_with_points_of_another_cell_alone {
    crimp::characterise::near_context [near_ctx $near_grid $near_fall] \
        {{constrained 0.3 related 0.2 cells sg13g2_dfrbp_2 tables {{setup_rising D rise}}}} setup:D other.toml
} "other.toml has no point for sg13g2_dfrbp_1 at slow*"

puts "-- tables that a narrow run leaves out"
set near_make "`crimp characterise -corners slow -cells sg13g2_dfrbp_1`"
fails narrow_run_without_earlier_results {
    set saved $crimp::characterise::root
    set crimp::characterise::root [scratch near_grow_none]
    try {
        crimp::characterise::left_out [near_ctx $near_grid $near_fall] setup:D -tables
    } finally {
        set crimp::characterise::root $saved
    }
} "cannot read results of sg13g2_dfrbp_1 at slow for the tables that -tables leaves out; make them first with $near_make, which writes */near_grow_none/build/results/slow/sg13g2_dfrbp_1.json"
check narrow_run_with_every_other_table_kept {
    near_in_project near_grow_kept $near_old {
        crimp::characterise::left_out [near_ctx $near_grid $near_fall] setup:D -tables
    }
} {}
fails narrow_run_with_a_hold_table_on_another_index {
    set ctx [near_ctx $near_grid $near_fall]
    dict set ctx tables {hold_rising D rise} constrained {0.0186 0.0966 0.267 0.51636 0.9 1.263 2.5074}
    near_in_project near_grow_other $near_old {
        crimp::characterise::left_out $ctx setup:D -grow
    }
} "sg13g2_dfrbp_1 at slow: */sg13g2_dfrbp_1.json cannot give the tables that -grow leaves out (the earlier rise_constraint for hold_rising of D was measured on constrained index (0.0186, 0.0966, 0.267, 0.51636, 1.263, 2.5074), not on this run's (0.0186, 0.0966, 0.267, 0.51636, 0.9, 1.263, 2.5074)); make them first with $near_make"
fails narrow_run_without_earlier_reset_tables {
    set old [dict replace $near_old arcs [lmap arc [dict get $near_old arcs] {
        if {[dict get $arc related_pin] eq "RESET_B"} continue
        set arc
    }]]
    near_in_project near_grow_reset $old {
        crimp::characterise::left_out [near_ctx $near_grid $near_fall] setup:D -near
    }
} "*-near leaves out (no earlier table for RESET_B to Q; no earlier table for RESET_B to Q_N); make them first with $near_make"
fails narrow_run_without_earlier_capacitance_of_one_pin {
    near_in_project near_grow_capacitance [dict replace $near_old capacitance \
            [dict remove [dict get $near_old capacitance] D]] {
        crimp::characterise::left_out [near_ctx $near_grid $near_fall] setup:D -tables
    }
} "*-tables leaves out (no earlier capacitance for D); make them first with $near_make"
check narrow_run_that_remakes_the_missing_capacitance {
    near_in_project near_grow_capacitance [dict replace $near_old capacitance \
            [dict remove [dict get $near_old capacitance] D]] {
        crimp::characterise::left_out [near_ctx $near_grid $near_fall] {setup:D capacitance} -tables
    }
} {}

# Characterise under a scratch project root with stand-in jobs
#   run: 1 where a job runs at once, 0 where it is only named in ::near_jobs
proc near_characterise {project run args} {
    set ::near_jobs {}
    set saved $crimp::characterise::root
    set crimp::characterise::root $project
    set job [expr {$run ? {lappend ::near_jobs $name; uplevel #0 $script} : {lappend ::near_jobs $name}}]
    try {
        near_standins [list crimp::pool::job {name script} $job \
                crimp::pool::session_begin corner {} crimp::pool::session_end {} {}] {
            crimp::characterise::run slow sg13g2_dfrbp_1 {*}$args
        }
    } finally {
        set crimp::characterise::root $saved
    }
}

# Earlier results of the cell on the grid that characterisation prepares now
proc near_prepared {project} {
    set saved $crimp::characterise::root
    set crimp::characterise::root $project
    try {
        set ctx [crimp::characterise::prepare sg13g2_dfrbp_1 [crimp::config::corner slow] [crimp::config::spec]]
    } finally {
        set crimp::characterise::root $saved
    }
    set old [dict replace $::near_base index [dict get $ctx grid]]
    dict set old arcs [lmap arc [dict get $old arcs] {
        set type [dict get $arc timing_type]
        if {[info exists ::near_checks($type)]} {
            set arc [near_entry $::near_checks($type) [crimp::characterise::table_grid $ctx $::near_checks($type) rise] \
                [crimp::characterise::table_grid $ctx $::near_checks($type) fall] old0001]
        }
        set arc
    }]
    return [dict merge $old {counts {} added {}}]
}

check run_refuses_before_its_first_transient {
    set project [scratch near_grow_run_none]
    set failed [catch {near_characterise $project 0 setup:D 1 test} message]
    list $failed [string match "cannot read results of sg13g2_dfrbp_1 at slow for the tables that -tables leaves out;\
        make them first with $near_make, which writes *" $message] $::near_jobs
} {1 1 {}}
check run_refuses_left_out_tables_on_another_grid_before_its_first_transient {
    set project [scratch near_grow_run_other]
    file mkdir [file join $project build results slow]
    file copy [case liberty_complete.json] [file join $project build results slow sg13g2_dfrbp_1.json]
    set failed [catch {near_characterise $project 0 hold:D 1 test "" 1} message]
    list $failed [string match "sg13g2_dfrbp_1 at slow: *cannot give the tables that -grow leaves out (*); make them first with $near_make" $message] $::near_jobs
} {1 1 {}}
check run_gives_0_where_a_remade_table_is_not_complete {
    set project [scratch near_grow_run_void]
    set prepared [near_prepared $project]
    near_write $project $prepared
    set complete [near_characterise $project 0 setup:D 1 test]
    set written [crimp::liberty::read_results [file join $project build results slow sg13g2_dfrbp_1.json]]
    list $complete [llength $::near_jobs] [dict get $written status] \
        [expr {[dict get [near_setup_entry $written] tables] eq [dict get [near_setup_entry $prepared] tables]}]
} {0 2 void 1}
check run_gives_1_where_every_table_is_complete {
    set project [scratch near_grow_run_whole]
    near_write $project [near_prepared $project]
    set complete [near_characterise $project 1 setup:D 1 test "" 1]
    set written [crimp::liberty::read_results [file join $project build results slow sg13g2_dfrbp_1.json]]
    list $complete [llength $::near_jobs] [dict get $written status] [dict get [near_setup_entry $written] commit] \
        [dict get $written commit]
} {1 2 complete old0001 fresh01}
