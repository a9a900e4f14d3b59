# Merge of a partial run with earlier results

set merge_old [crimp::liberty::read_results [case liberty_complete.json]]
# the description as it stood before the slow rounds, whose grid the
# fixture's slow index still fits
set merge_desc [crimp::desc::load [case grid_cells/sg13g2_dfrbp_1.tcl]]

# Build a context on a grid, and a fresh run that remade the CLK arcs
proc merge_context {grid} {
    return [dict create cell sg13g2_dfrbp_1 desc $::merge_desc corner {name slow} \
        grid $grid tables [crimp::characterise::table_grids $::merge_desc $grid slow] \
        area 52.6176 max_capacitance {Q 0.3 Q_N 0.3}]
}

proc merge_fresh {} {
    set tables {}
    foreach arc [dict get $::merge_old arcs] {
        if {[dict get $arc related_pin] eq "CLK" && [dict exists $arc timing_sense]} {
            dict set arc commit fresh01
            dict set tables "delay:CLK:[dict get $arc pin]" $arc
        }
    }
    return [dict create void {} tables $tables constraints {} capacitance {} runs {delay:CLK:Q 56 delay:CLK:Q_N 56}]
}

# Give each arc's related pin, pin and commit
proc merge_commits {result} {
    lmap arc [dict get $result arcs] {
        list [dict get $arc related_pin] [dict get $arc pin] [dict get $arc timing_type] [dict get $arc commit]
    }
}

puts "-- earlier tables on the same index"
set same [crimp::characterise::merge [merge_context [dict get $merge_old index]] [merge_fresh] $merge_old delay:CLK]
check merge_same_index_complete {dict get $same status} complete
check merge_each_table_keeps_its_commit {merge_commits $same} \
    {{CLK Q rising_edge fresh01} {CLK Q_N rising_edge fresh01} {RESET_B Q clear 0f3c2a1} {RESET_B Q_N preset 0f3c2a1} {CLK D setup_rising 0f3c2a1} {CLK D hold_rising 0f3c2a1}}
check merge_capacitance_keeps_its_commit {
    lsort -unique [lmap {pin pair} [dict get $same capacitance] {dict get $pair commit}]
} 0f3c2a1
check merge_reused_values_unchanged {
    expr {[dict get [lindex [dict get $same arcs] 2] tables] eq [dict get [lindex [dict get $merge_old arcs] 1] tables]}
} 1
check merge_commits_in_the_library_comment {crimp::liberty::results_commits $same} {0f3c2a1 fresh01}

puts "-- earlier tables on another index"
# 0.0066 pF became 0.0122 pF, as when a grid point is moved between runs
set moved [dict get $merge_old index]
dict set moved load {0.001 0.0122 0.0234 0.039 0.0648 0.108 0.18 0.3}
set other [crimp::characterise::merge [merge_context $moved] [merge_fresh] $merge_old delay:CLK]
check merge_other_load_index_void {dict get $other status} void
check merge_other_load_index_reasons {
    dict get $other void
} {{the earlier table for RESET_B to Q was measured on load index (0.001, 0.0066, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3), not on this run's (0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)} {the earlier table for RESET_B to Q_N was measured on load index (0.001, 0.0066, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3), not on this run's (0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)}}
check merge_other_load_index_drops_the_tables {
    lmap arc [dict get $other arcs] {dict get $arc timing_type}
} {rising_edge rising_edge setup_rising hold_rising}

set moved [dict get $merge_old index]
dict set moved related {0.0186 0.0966 0.267 0.51636 1.263}
set shorter [crimp::characterise::merge [merge_context $moved] [merge_fresh] $merge_old delay:CLK]
check merge_shorter_related_index_void {
    list [dict get $shorter status] [llength [dict get $shorter void]]
} {void 2}

set garbled [dict replace $merge_old index [dict replace [dict get $merge_old index] slew {0.0186 x 0.174 0.3294 0.6408 1.263 2.5074}]]
check merge_garbled_earlier_index_void {
    dict get [crimp::characterise::merge [merge_context [dict get $merge_old index]] [merge_fresh] $garbled delay:CLK] status
} void

check merge_without_earlier_results_void {
    dict get [crimp::characterise::merge [merge_context [dict get $merge_old index]] [merge_fresh] {} delay:CLK] void
} {{no capacitance for CLK} {no capacitance for D} {no capacitance for RESET_B} {no earlier table for RESET_B to Q} {no earlier table for RESET_B to Q_N} {no earlier table for hold_rising of D} {no earlier table for setup_rising of D}}

puts "-- index comparison"
check same_index_to_six_digits {crimp::characterise::same_index {0.0966 0.267} {0.09660000001 0.267}} 1
check same_index_differs_in_the_sixth_digit {crimp::characterise::same_index {0.0966 0.267} {0.0966 0.267001}} 0
check same_index_of_unequal_length {crimp::characterise::same_index {0.0966 0.267} {0.0966}} 0

puts "-- brackets of a constraint table in the results"
# Both ends, both margins and whether the crossing was written survive a
# write and a read, a margin left empty where a run did not capture too
check merge_brackets_round_trip {
    set arc [dict create pin D related_pin CLK timing_type setup_rising \
        tables {rise_constraint {{0.1 0.2} {0.3 0.4}}} passfail {rise_constraint {{0.05 0.1} {0.2 0.3}}} \
        brackets {rise_constraint {pushout_end {{0.1 0.2} {0.3 0.4}} margin_lo {{-0.01 {}} {-0.02 -0.03}} crossing {{1 0} {1 1}}}} \
        commit abc]
    set result [dict create cell c corner typ status complete void {} area 1 index {slew {1 2}} added {} \
        capacitance {} max_capacitance {} arcs [list $arc] counts {} runs 0 command x commit y]
    set text [crimp::characterise::to_json $result]
    set back [json::json2dict $text]
    list [dict get [lindex [dict get $back arcs] 0] brackets rise_constraint margin_lo] \
        [string equal $text [crimp::characterise::to_json $back]]
} {{{-0.01 null} {-0.02 -0.03}} 1}
