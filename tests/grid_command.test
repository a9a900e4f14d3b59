# Middles of a study added to the descriptions

# Read a study's results from a case
proc grid_study {name} {
    set fd [open [case $name.json]]
    set text [read $fd]
    close $fd
    return [json::json2dict $text]
}

# The descriptions that the made-up rounds are added to: a copy of cells/
# as it stood before its slow rounds, so that the cases' slow round 1 is new
proc grid_cells {} {
    file join $crimp::test::root tests cases grid_cells
}

# Copy the descriptions to a scratch folder, for crimp grid to write there
proc grid_folder {name} {
    set folder [scratch grid_$name]
    file copy [grid_cells] [file join $folder cells]
    return $folder
}

# Append a study's middles to the copies in a folder
proc grid_append {folder study} {
    set saved $crimp::desc::root
    set crimp::desc::root $folder
    try {
        return [lmap {file count} [crimp::desc::append_grid $study] {list [file tail $file] $count}]
    } finally {
        set crimp::desc::root $saved
    }
}

# Copies in a folder that differ from the committed descriptions
proc grid_changed {folder} {
    set changed {}
    foreach path [lsort [glob [file join [grid_cells] *.tcl]]] {
        set copy [file join $folder cells [file tail $path]]
        set texts {}
        foreach file [list $path $copy] {
            set fd [open $file]
            lappend texts [read $fd]
            close $fd
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            lappend changed [file tail $path]
        }
    }
    return $changed
}

# Refuse a study: give the error and the copies that it changed
proc grid_refused {name study} {
    set folder [grid_folder $name]
    if {![catch {grid_append $folder $study} message]} {
        set message "added $message"
    }
    list $message [grid_changed $folder]
}

# A study with one pick of round 1 changed
proc grid_pick {changes} {
    set study [grid_study grid_slow_round1]
    set picks [dict get $study picks]
    lset picks end [dict merge [lindex $picks end] $changes]
    dict replace $study picks $picks
}

# A study of one pick
proc grid_one {pick {round 1}} {
    set study [grid_study grid_slow_round1]
    dict replace $study round $round picks [list [dict merge [lindex [dict get $study picks] 0] $pick]]
}

puts "-- a round added to the descriptions"
check grid_adds_every_cell {
    set folder [grid_folder adds]
    list [grid_append $folder [grid_study grid_slow_round1]] [grid_changed $folder]
} {{{sg13g2_dfrbp_1.tcl 2} {sg13g2_dfrbpq_1.tcl 1}} {sg13g2_dfrbp_1.tcl sg13g2_dfrbpq_1.tcl}}
check grid_added_points_load {
    set folder [grid_folder load]
    grid_append $folder [grid_study grid_slow_round1]
    set desc [crimp::desc::load [file join $folder cells sg13g2_dfrbp_1.tcl]]
    crimp::desc::table_points $desc slow setup_rising D fall 1
} {constrained {0.0381 0.1392} related 0.70302}
check grid_of_no_pick {
    set folder [grid_folder none]
    list [grid_append $folder [dict replace [grid_study grid_slow_round1] picks {}]] [grid_changed $folder]
} {{} {}}

puts "-- a study checked before any file is written"
check grid_negative_middle {
    grid_refused negative [grid_study grid_negative_middle]
} {{the pick of sg13g2_dfrbpq_1 hold_rising D has middle "-0.5", not a positive number of ns} {}}
check grid_middle_of_zero {
    grid_refused zero [grid_pick {middle 0}]
} {{the pick of sg13g2_dfrbpq_1 hold_rising D has middle "0", not a positive number of ns} {}}
check grid_middle_not_a_number {
    grid_refused word [grid_pick {middle fast}]
} {{the pick of sg13g2_dfrbpq_1 hold_rising D has middle "fast", not a positive number of ns} {}}
check grid_cell_without_description {
    set result [grid_refused nocell [grid_study grid_cell_without_description]]
    list [string match "the study picked middles of sg13g2_nocell_1, which has no description *cells/sg13g2_nocell_1.tcl" \
        [lindex $result 0]] [lindex $result 1]
} {1 {}}
check grid_cell_with_a_path {
    grid_refused path [grid_study grid_cell_with_a_path]
} {{a pick of the study results names cell "../x", which is not a plain name} {}}
check grid_unknown_corner {
    grid_refused corner [grid_study grid_unknown_corner]
} {{the pick of sg13g2_dfrbpq_1 hold_rising D is at corner "nominal", which is not one of fast, typ, slow} {}}
check grid_check_that_the_cell_lacks {
    set result [grid_refused recovery [grid_pick {timing_type recovery_rising pin RESET_B}]]
    list [string match "the study's lines for sg13g2_dfrbpq_1 would leave a description that does not load:*not a check of the cell" \
        [lindex $result 0]] [lindex $result 1]
} {1 {}}
check grid_edge_of_both {
    grid_refused edge [grid_pick {edge both}]
} {{the pick of sg13g2_dfrbpq_1 hold_rising D has edge "both", not rise or fall} {}}
check grid_axis_of_slew {
    grid_refused axis [grid_pick {axis slew}]
} {{the pick of sg13g2_dfrbpq_1 hold_rising D is on axis "slew", not constrained or related} {}}
check grid_negative_share {
    grid_refused share [grid_pick {share -0.01}]
} {{the pick of sg13g2_dfrbpq_1 hold_rising D has share "-0.01", not a number of 0 or more} {}}
check grid_pick_without_a_middle {
    grid_refused nomiddle [dict replace [grid_study grid_slow_round1] picks \
        [list [dict remove [lindex [dict get [grid_study grid_slow_round1] picks] 0] middle]]]
} {{a pick of the study results has no middle} {}}
check grid_commit_with_a_bracket {
    grid_refused commit [dict replace [grid_study grid_slow_round1] commit {51d8c80 [cell x flipflop]}]
} {{the study results give commit "51d8c80 [cell x flipflop]", which a description cannot quote} {}}
foreach round {0 5 one} {
    check grid_round_$round {
        grid_refused round_$round [dict replace [grid_study grid_slow_round1] round $round]
    } [list "the study results give round \"$round\", not a whole number from 1 to 4" {}]
}
check grid_round_4 {
    set folder [grid_folder round_4]
    grid_append $folder [dict replace [grid_study grid_slow_round1] round 4]
} {{sg13g2_dfrbp_1.tcl 2} {sg13g2_dfrbpq_1.tcl 1}}

puts "-- a study added twice"
check grid_second_time_refused {
    set folder [grid_folder twice]
    grid_append $folder [grid_study grid_slow_round1]
    set fd [open [file join $folder cells sg13g2_dfrbp_1.tcl]]
    set before [read $fd]
    close $fd
    catch {grid_append $folder [grid_study grid_slow_round1]} message
    set fd [open [file join $folder cells sg13g2_dfrbp_1.tcl]]
    set after [read $fd]
    close $fd
    list [string match "*sg13g2_dfrbp_1.tcl already holds round 1's middle 0.70302 ns on the related axis\
        of slow setup_rising D fall, so the study has been added before" $message] [expr {$before eq $after}]
} {1 1}
# The committed sg13g2_dfrbp_1 holds round 1's constrained 0.1392 ns of
# fast hold_rising D fall
set grid_held {corner fast timing_type hold_rising pin D edge fall axis constrained}
check grid_held_middle_refused {
    set result [grid_refused held [grid_one [dict merge $grid_held {middle 0.1392}]]]
    list [string match "*sg13g2_dfrbp_1.tcl already holds round 1's middle 0.1392 ns on the constrained axis\
        of fast hold_rising D fall, so the study has been added before" [lindex $result 0]] [lindex $result 1]
} {1 {}}
check grid_held_middle_written_otherwise {
    set result [grid_refused held_zero [grid_one [dict merge $grid_held {middle 0.139200}]]]
    list [string match "*already holds round 1's middle 0.1392 ns*" [lindex $result 0]] [lindex $result 1]
} {1 {}}
check grid_held_middle_at_another_round {
    lindex [grid_refused held_round [grid_one [dict merge $grid_held {middle 0.1392}] 2]] 0
} {added {sg13g2_dfrbp_1.tcl 1}}
check grid_held_middle_on_the_other_edge {
    lindex [grid_refused held_edge [grid_one [dict merge $grid_held {middle 0.1392 edge rise}]]] 0
} {added {sg13g2_dfrbp_1.tcl 1}}
check grid_held_middle_on_the_other_axis {
    lindex [grid_refused held_axis [grid_one [dict merge $grid_held {middle 0.1392 axis related}]]] 0
} {added {sg13g2_dfrbp_1.tcl 1}}
check grid_next_to_a_held_middle {
    lindex [grid_refused held_next [grid_one [dict merge $grid_held {middle 0.13921}]]] 0
} {added {sg13g2_dfrbp_1.tcl 1}}
check grid_same_pick_twice_in_a_study {
    set study [grid_study grid_slow_round1]
    set picks [dict get $study picks]
    grid_refused repeat [dict replace $study picks [linsert $picks end [dict replace [lindex $picks 1] middle 0.03810]]]
} {{the study results pick 0.03810 ns on the constrained axis of sg13g2_dfrbp_1 slow setup_rising D fall twice} {}}

puts "-- crimp grid on a copy of the tree"
# Copy the tree's commands and descriptions to a scratch folder and run
# crimp grid there, giving its exit status and output
proc grid_command {name args} {
    set folder [scratch grid_command_$name]
    foreach part {bin lib spec signoff} {
        file copy [file join $crimp::test::root $part] $folder
    }
    file copy [grid_cells] [file join $folder cells]
    set status [catch {exec tclsh [file join $folder bin crimp] grid {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status [string map [list $folder/ ""] $output] [grid_changed $folder]
}
check command_grid_writes {
    grid_command writes -study [case grid_slow_round1.json]
} {0 {grid: added 2 lines to cells/sg13g2_dfrbp_1.tcl
grid: added 1 lines to cells/sg13g2_dfrbpq_1.tcl} {sg13g2_dfrbp_1.tcl sg13g2_dfrbpq_1.tcl}}
check command_grid_twice {
    set folder [file join $crimp::test::root build test grid_command_twice]
    grid_command twice -study [case grid_slow_round1.json]
    set status [catch {exec tclsh [file join $folder bin crimp] grid -study [case grid_slow_round1.json] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status [string match "crimp: *already holds round 1's middle*" $output] [llength [split $output \n]] \
        [grid_changed $folder]
} {1 1 1 {sg13g2_dfrbp_1.tcl sg13g2_dfrbpq_1.tcl}}
foreach {case message} {
    grid_negative_middle {crimp: the pick of sg13g2_dfrbpq_1 hold_rising D has middle "-0.5", not a positive number of ns}
    grid_cell_without_description {crimp: the study picked middles of sg13g2_nocell_1, which has no description cells/sg13g2_nocell_1.tcl}
    grid_cell_with_a_path {crimp: a pick of the study results names cell "../x", which is not a plain name}
    grid_unknown_corner {crimp: the pick of sg13g2_dfrbpq_1 hold_rising D is at corner "nominal", which is not one of fast, typ, slow}
} {
    check command_$case [list grid_command $case -study [case $case.json]] [list 1 $message {}]
}
check command_grid_not_json {
    lassign [grid_command not_json -study [case grid_not_json.json]] status output changed
    list $status [string match "crimp: *grid_not_json.json is not valid JSON*" $output] $changed
} {1 1 {}}
check command_grid_missing_study {
    lassign [grid_command missing -study [file join $crimp::test::root build test absent.json]] status output changed
    list $status [string match "crimp: cannot read study results *absent.json" $output] $changed
} {1 1 {}}

puts "-- crimp grid from a round's report"
# The report of a round gives the same lines as its JSON file
check command_grid_report_as_json {
    set json [grid_command report_json -study [case grid_slow_round1.json]]
    set report [grid_command report_md -study [case grid_slow_round1.md]]
    set texts {}
    foreach name {report_json report_md} {
        set fd [open [file join $crimp::test::root build test grid_command_$name cells sg13g2_dfrbp_1.tcl]]
        lappend texts [read $fd]
        close $fd
    }
    list [lindex $report 0] [lindex $report 1] [expr {$json eq $report}] \
        [expr {[lindex $texts 0] eq [lindex $texts 1]}]
} {0 {grid: added 2 lines to cells/sg13g2_dfrbp_1.tcl
grid: added 1 lines to cells/sg13g2_dfrbpq_1.tcl} 1 1}
check grid_report_picks {
    set study [crimp::verify::report_picks [case grid_slow_round1.md]]
    list [dict get $study command] [dict get $study commit] [dict get $study round] \
        [lmap pick [dict get $study picks] {list [dict get $pick cell] [dict get $pick axis] \
            [dict get $pick middle] [dict get $pick share]}]
} {{crimp study -corners slow -round 1} 51d8c80 1 {{sg13g2_dfrbp_1 related 0.70302 1.62} {sg13g2_dfrbp_1 constrained 0.0381 2.03} {sg13g2_dfrbp_1 constrained 0.1392 0.74} {sg13g2_dfrbpq_1 related 1.07634 0.58}}}
check command_grid_report_off_middle {
    lassign [grid_command report_off_middle -study [case grid_report_off_middle.md]] status output changed
    list $status [string match "crimp: *the picked point 0.0391/0.70302 does not lie at the middle of 0.0186 to 0.0576 ns*" \
        $output] $changed
} {1 1 {}}
check command_grid_report_no_commit {
    lassign [grid_command report_no_commit -study [case grid_report_no_commit.md]] status output changed
    list $status [string match "crimp: *grid_report_no_commit.md does not say which command and commit wrote it" \
        $output] $changed
} {1 1 {}}
