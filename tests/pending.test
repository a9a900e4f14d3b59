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
