# Pending list guard

# Give the rows the guard refuses
proc guard {text} {
    return [llength [crimp::pending::standing $text]]
}

puts "-- accuracy rows that must stop CI"
foreach {name row} {
    verify_unseen_with_a_miss {brief:check:verify_unseen open: 9.4 ps over at slow; fast corner not built yet}
    unseen_open {brief:check:unseen open: setup rise 9.4 ps over}
    kit_median_open {brief:report:kit_median open: 31 %}
    leading_blanks {   brief:check:verify_unseen open: 9.4 ps over}
    leading_tab "\tbrief:check:timed_paths open: 3 paths over"
    timed_paths_with_more_text {brief:check:timed_paths not built yet: Icarus against ngspice}
    timed_paths_text_before {brief:check:timed_paths open, not built yet}
    signoff_reference_row {crimp:reference:sg13g2_dfrbp_1 tool: median 27 % at fast}
    signoff_reference_wildcard {crimp-lib:reference:* tool: every cell over}
    accuracy_row_in_capitals {brief:check:Timed_Paths open: one path over}
    unbuilt_key_of_another_kind {brief:check:unseen not built yet}
    verify_unseen_not_built {brief:check:verify_unseen not built yet}
    kit_median_report_not_built {brief:report:kit_median not built yet}
} {
    check "pending_refuses_$name" {guard $row} 1
}
check pending_refuses_every_accuracy_row_of_a_list {
    guard "# open items\nbrief:cell:sg13g2_dfrbp_2  not built yet: no description\nbrief:check:unseen open: 2 ps over\n\nbrief:report:kit_median open: 31 %\n"
} 2

puts "-- rows that may stand"
check pending_allows_timed_paths_not_built {guard "brief:check:timed_paths   not built yet"} 0
check pending_allows_other_rows {
    guard "brief:cell:sg13g2_dlhq_1 not built yet: not described\nbrief:arc:other_output_load open: 4 % at slow"
} 0
check pending_ignores_comments {guard "# brief:check:unseen open: 9.4 ps over\n  # crimp:reference open"} 0
check pending_committed_list_passes {
    set fd [open [file join $crimp::test::root signoff pending]]
    set committed [read $fd]
    close $fd
    guard $committed
} 0

puts "-- missing or garbled list"
fails pending_missing_file {
    crimp::pending::check [file join $crimp::test::root build test absent_pending]
} "cannot read the pending list *absent_pending"
fails pending_row_without_reason {guard "brief:check:verify_unseen"} "line 1 has a key and no reason*"
fails pending_row_with_garbled_key {guard "brief check:unseen open"} "line 1 has a garbled key \"brief\""
fails pending_check_names_the_row {
    set folder [scratch pending]
    set fd [open [file join $folder pending] w]
    puts $fd "brief:cell:sg13g2_dfrbp_2 not built yet: no description\n  brief:check:unseen open: 9.4 ps over"
    close $fd
    crimp::pending::check [file join $folder pending]
} "an accuracy check stands on *pending:\nline 2: brief:check:unseen open: 9.4 ps over"

puts "-- measured errors and keys of the written library"
# Write a library whose typical corner leaves sg13g2_dfrbpq_1 out and which has no slow corner
proc pending_library {} {
    set folder [scratch pending_guard]
    foreach {corner cells} {
        fast {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1}
        typ {sg13g2_dfrbp_1 sg13g2_dfrbp_2}
    } {
        file mkdir [file join $folder $corner]
        set fd [open [file join $folder $corner lib.lib] w]
        puts $fd "library (x) {"
        foreach cell $cells {
            puts $fd "  cell ($cell) {\n    area : 1;\n  }"
        }
        puts $fd "}"
        close $fd
    }
    return $folder
}
proc pending_refused {text} {
    return [llength [crimp::pending::standing $text [pending_library]]]
}
set pending_error "open: worst the setup of D falling at 0.0186/0.70302 ns, +4.0 ps against a bound of 2.0 ps"

foreach {name row} [list \
    corner_not_in_the_limits "crimp-lib:liberty:sg13g2_dfrbp_1/tpy/present  $pending_error" \
    cell_not_described "crimp-lib:liberty:sg13g2_dfrbp_9/typ/present  $pending_error" \
    shipped_cell_in_ns "crimp-lib:liberty:sg13g2_dfrbp_1/typ/present  open: setup of D falling, +0.0025 ns against a bound of 0.002 ns" \
    shipped_cell_bound_after_a_semicolon "crimp-lib:liberty:sg13g2_dfrbp_1/typ/present  open: setup of D falling, +2.5 ps; the bound is 2.0 ps" \
    shipped_cell_over_a_limit "crimp-lib:liberty:sg13g2_dfrbp_1/typ/present  open: setup of D falling, over its 2.0 ps limit" \
    shipped_cell_share_of_the_bound "crimp-lib:liberty:sg13g2_dfrbp_1/typ/present  open: setup of D falling, 1.25 of its bound" \
    error_in_ps "brief:grid:constraint_points  open: worst +2.1 ps; the bound is 2.0 ps" \
    error_in_ns "brief:grid:constraint_points  open: worst +0.0021 ns against 0.002 ns" \
    error_as_a_share "brief:grid:constraint_points  open: worst 1.05 of its bound" \
    error_as_a_share_in_percent "brief:grid:constraint_points  open: worst 105 % of the bound" \
    cell_not_described_without_an_error "crimp-lib:liberty:sg13g2_dfrbp_9/slow/present  open: left out" \
    corner_row_not_in_the_limits "crimp-lib:liberty:tpy/present  open: left out" \
] {
    check "pending_refuses_$name" {pending_refused $row} 1
}
check pending_names_the_wrong_corner {
    crimp::pending::standing "crimp-lib:liberty:sg13g2_dfrbp_1/tpy/present $pending_error" [pending_library]
} [list "line 1: crimp-lib:liberty:sg13g2_dfrbp_1/tpy/present $pending_error (names the corner tpy, which is not one of fast, typ, slow)"]
check pending_names_the_cell_not_described {
    crimp::pending::standing "crimp-lib:liberty:sg13g2_dfrbp_9/typ/present $pending_error" [pending_library]
} [list "line 1: crimp-lib:liberty:sg13g2_dfrbp_9/typ/present $pending_error (names the cell sg13g2_dfrbp_9, which is not described)"]
check pending_refuses_a_key_when_no_corner_is_known {
    expr {[crimp::pending::key_refusal crimp-lib:liberty:typ/present {} {}] ne ""}
} 1

foreach {name row} [list \
    left_out_cell_with_its_error "crimp-lib:liberty:sg13g2_dfrbpq_1/typ/present  $pending_error" \
    left_out_cell_with_a_share "crimp-lib:liberty:sg13g2_dfrbpq_1/typ/present  open: setup of D falling, 1.25 of its bound" \
    left_out_corner_with_its_error "crimp-lib:liberty:slow/present  $pending_error" \
    left_out_cell_without_an_error "crimp-lib:liberty:sg13g2_dfrbpq_1/typ/present  open: left out" \
    bound_without_a_figure "brief:grid:arc_leave_out  not built yet: an arc whose interval still exceeds its whole bound after round 4 is not left out by itself, and the rounds ended at round 2 with no interval over half its bound" \
    figure_without_a_bound "brief:fault:sdf_timescale  not built yet: ps values under a 1 ns TIMESCALE" \
] {
    check "pending_allows_$name" {pending_refused $row} 0
}

puts "-- a figure that is no measured error"
# The guard reads any figure in ns beside the word limit as a measured error,
# so a driver slew named beside an agreement limit is refused too
check pending_allows_a_slew_beside_a_limit {
    guard "brief:capacitance:undecided open: sg13g2_inv_1 at 0.0186 ns cannot move past its agreement limit"
} 0 -miss "the guard takes any ps, ns or % figure beside bound, limit or against as a measured error"
