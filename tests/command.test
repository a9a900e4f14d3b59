# Command line

set crimp_command [file join $crimp::test::root bin crimp]

# Run crimp, giving its exit status and output
proc crimp_exec {args} {
    set failed [catch {exec tclsh $::crimp_command {*}$args 2>@1} output options]
    set status 0
    regsub {\nchild process exited abnormally$} $output "" output
    if {$failed} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $output"}]
    }
    return [list $status $output]
}

puts "-- bad command lines end in one line and status 1"
foreach {name words message} {
    unknown_corner {characterise -corners bogus} "crimp: no corner named bogus (corners: fast, typ, slow)"
    zero_jobs {characterise -jobs 0} "crimp: -jobs must be a whole number of 1 or more, not \"0\""
    word_jobs {characterise -jobs many} "crimp: -jobs must be a whole number of 1 or more, not \"many\""
    no_description {characterise -cells sg13g2_nocell_1} "crimp: no cell description *cells/sg13g2_nocell_1.tcl"
    unknown_table {characterise -tables nonsense} "crimp: no table nonsense in sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1 *"
    table_of_an_output {characterise -tables delay:Q} "crimp: no table delay:Q in sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1 *"
    capacitance_with_a_pin {characterise -tables capacitance:D} "crimp: no table capacitance:D in *"
    unknown_criteria {characterise -criteria passfail} "crimp: -criteria must be both or pushout, not \"passfail\""
    liberty_unknown_corner {liberty -corners bogus} "crimp: no corner named bogus *"
    pending_missing_list {pending -list absent_pending} "crimp: cannot read the pending list absent_pending"
} {
    check "command_$name" {
        lassign [crimp_exec {*}$words] status output
        list $status [string match $message $output] [llength [split $output \n]]
    } {1 1 1}
}
check command_missing_kit {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $crimp::test::root build test nokit]
    set result [crimp_exec characterise -tables capacitance -corners typ]
    set ::env(PDK_ROOT) $saved
    lassign $result status output
    list $status [string match "crimp: kit ihp-sg13g2 has no folder *nokit/ihp-sg13g2*" $output]
} {1 1}

puts "-- crimp run and liberty with a cell left out"
# Call main with stand-ins for characterisation and the writer, and an exit that returns
#   missed: {cell corner} pairs that the stand-in verify reports as missed;
#   ::left_out holds each leave_out call of the last run
proc crimp_main {skipped args} {
    set missed {}
    if {[lindex $args 0] eq "-missed"} {
        set missed [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set child [interp create]
    $child eval [list set auto_path $::auto_path]
    $child eval [list source $::crimp_command]
    $child eval {
        proc crimp::characterise::run {args} {}
        rename exit {}
        proc exit {{status 0}} {return -code error -errorcode [list EXIT $status] "exit $status"}
        set ::left_out {}
        set ::written_cells {}
        set ::sdf_written {}
        proc leave_out {corner reasons outdir} {lappend ::left_out $corner [dict keys $reasons]}
    }
    $child eval [list set ::sdf_error $::crimp_sdf_error]
    $child eval {
        proc crimp::sdf::write {lib fresh verilog out report command} {
            if {$::sdf_error ne ""} {
                error $::sdf_error
            }
            lappend ::sdf_written [file tail $lib] [file tail $verilog] [file tail $out]
        }
    }
    $child eval [list proc crimp::liberty::write_corner {corner outdir {cells {}}} \
        "lappend ::written_cells \$cells; return [list [dict create file lib written {} skipped $skipped]]"]
    set results [lmap pair $missed {
        dict create key [list {*}$pair setup_rising D rise] miss 1 error 0.003 bound 0.002 label $pair \
            point {0.8 0.15}
    }]
    $child eval {proc crimp::verify::plan {options} {return {}}}
    $child eval [list proc crimp::verify::execute {plan options command} [list return [dict create \
        results $results errors {} failed {} planned [llength $results] transients 0 out report.md]]]
    catch {$child eval [list main $args]} message options
    set ::left_out [$child eval {set ::left_out}]
    set ::written_cells [$child eval {set ::written_cells}]
    set ::sdf_written [$child eval {set ::sdf_written}]
    interp delete $child
    if {[lindex [dict get $options -errorcode] 0] eq "EXIT"} {
        return [lindex [dict get $options -errorcode] 1]
    }
    return "no exit: $message"
}
# a run writes the library folder that -out names, here a scratch one
set run_out [scratch command_run_out]
# the error of the stand-in for crimp sdf, none when empty
set crimp_sdf_error ""
check command_run_exits_1_with_a_cell_left_out {crimp_main {sg13g2_dfrbp_1 {{void run}}} run -out $run_out} 1
check command_run_exits_0_with_every_cell_written {crimp_main {} run -out $run_out} 0
check command_run_writes_the_sdf {
    crimp_main {} run -out $run_out
    set ::sdf_written
} {command_run_out cells.v cells.sdf}
check command_run_exits_1_without_sdf {
    set crimp_sdf_error "cell sg13g2_dfrbp_2 of the design is missing at slow"
    try {
        crimp_main {} run -out $run_out
    } finally {
        set crimp_sdf_error ""
    }
} 1
check command_run_exits_1_when_verify_misses {
    crimp_main {} -missed {{sg13g2_dfrbp_1 slow}} run -out $run_out
} 1
check command_run_leaves_out_the_missed_corner_only {
    crimp_main {} -missed {{sg13g2_dfrbp_1 slow}} run -out $run_out
    set ::left_out
} {slow sg13g2_dfrbp_1}
check command_run_writes_only_the_named_cells {
    crimp_main {} run -cells sg13g2_dfrbp_2 -out $run_out
    set ::written_cells
} {sg13g2_dfrbp_2 sg13g2_dfrbp_2 sg13g2_dfrbp_2}
check command_run_writes_every_described_cell {
    crimp_main {} run -out $run_out
    lindex $::written_cells 0
} {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbpq_1}
check command_run_takes_its_corners {
    crimp_main {} run -corners slow -out $run_out
    llength $::written_cells
} 1
check command_run_judges_at_the_unseen_points_and_at_the_check_points {
    set child [interp create]
    $child eval [list source $::crimp_command]
    $child eval {
        proc crimp::characterise::run {args} {}
        proc write_libraries {args} {return 1}
        proc leave_out {corner reasons outdir} {}
        rename exit {}
        proc exit {{status 0}} {return -code error -errorcode [list EXIT $status] "exit $status"}
        set ::judged {}
        proc crimp::verify::plan {options} {
            lappend ::judged [file tail [dict get $options points]]
        }
        proc crimp::verify::execute {plan options command} {
            return [dict create results {} errors {} failed {} planned 0 transients 0 out report.md]
        }
    }
    catch {$child eval [list main [list run -out $::run_out]]}
    set judged [$child eval {set ::judged}]
    interp delete $child
    set judged
} {{} verify-points.toml}
fails command_run_refuses_a_missing_points_file_before_any_run {
    set child [interp create]
    $child eval [list source $::crimp_command]
    $child eval {proc crimp::characterise::run {args} {error "characterised"}}
    try {
        $child eval [list main [list run -points nothing.toml -out $::run_out]]
    } finally {
        interp delete $child
    }
} "cannot read nothing.toml"
check command_judge_names_a_corner_without_a_library {
    set folder [scratch judge_corners]
    file mkdir [file join $folder typ] [file join $folder slow]
    file copy [case verify_ps.lib] [file join $folder typ]
    set child [interp create]
    $child eval [list source $::crimp_command]
    set corners [$child eval [list written_corners $folder]]
    interp delete $child
    set corners
} typ
fails command_judge_refuses_a_folder_without_any_library {
    set folder [scratch judge_empty]
    set child [interp create]
    $child eval [list source $::crimp_command]
    try {
        $child eval [list written_corners $folder]
    } finally {
        interp delete $child
    }
} "no corner of *judge_empty holds a library"

check command_liberty_exits_1_with_a_cell_left_out {crimp_main {sg13g2_dfrbp_1 {{void run}}} liberty} 1

puts "-- leaving a cell out of a written library"
check command_leave_out_removes_a_library_left_empty {
    set folder [scratch leave_out]
    file mkdir [file join $folder typ]
    file copy [case verify_ps.lib] [file join $folder typ]
    set child [interp create]
    $child eval [list source $::crimp_command]
    $child eval [list leave_out typ {good_ff {1 of 2 points missed}} $folder]
    interp delete $child
    llength [glob -nocomplain [file join $folder typ *.lib]]
} 0

check command_leave_out_cuts_the_judged_file {
    set folder [scratch leave_out_cut]
    file mkdir [file join $folder typ]
    file copy [case check_points.lib] [file join $folder typ]
    set path [file join $folder typ check_points.lib]
    set fd [open $path]
    set before [read $fd]
    close $fd
    set child [interp create]
    $child eval [list source $::crimp_command]
    $child eval [list leave_out typ {sg13g2_dfrbpq_1 {1 of 2 points missed}} $folder]
    interp delete $child
    set fd [open $path]
    set after [read $fd]
    close $fd
    set kept_before [string range $before [string first "  cell (sg13g2_dfrbp_1)" $before] [string first "  cell (sg13g2_dfrbpq_1)" $before]-1]
    set kept_after [string range $after [string first "  cell (sg13g2_dfrbp_1)" $after] end]
    list [crimp::libparse::cell_names $path] [expr {$kept_after eq "$kept_before\}\n"}] \
        [regexp {The judgement at commit [^"]+ left out sg13g2_dfrbpq_1 \(1 of 2 points missed\)\.";} $after]
} {sg13g2_dfrbp_1 1 1}
fails command_leave_out_of_a_cell_the_file_lacks {
    set folder [scratch leave_out_absent]
    file mkdir [file join $folder typ]
    file copy [case check_points.lib] [file join $folder typ]
    set child [interp create]
    $child eval [list source $::crimp_command]
    try {
        $child eval [list crimp::liberty::cut [file join $folder typ check_points.lib] {sg13g2_dfrbp_9 {missed}} 1234abc]
    } finally {
        interp delete $child
    }
} "*check_points.lib has no cell sg13g2_dfrbp_9"

puts "-- crimp judge plans every points file before it runs one"
# Judge with stand-ins: plan refuses the file named refuse, execute stops at
# the file named stop and misses sg13g2_dfrbp_1 at typ in every other one
proc judge_stand_in {files} {
    set child [interp create]
    $child eval [list source $::crimp_command]
    $child eval {
        set ::executed {}
        set ::left_out {}
        proc leave_out {corner reasons outdir} {lappend ::left_out $corner [dict keys $reasons]}
        proc crimp::verify::plan {options} {
            if {[dict get $options points] eq "refuse"} {
                error "refuse: planned and refused"
            }
            return {}
        }
        proc crimp::verify::execute {plan options command} {
            lappend ::executed [dict get $options points]
            if {[dict get $options points] eq "stop"} {
                error "stop: stopped"
            }
            return [dict create results [list [dict create key {sg13g2_dfrbp_1 typ setup_rising D rise} \
                miss 1 error 0.003 bound 0.002 label miss point {0.5 0.08}]] errors {} failed {} \
                planned 1 transients 0 out report.md]
        }
    }
    set failed [catch {$child eval [list judge libs {typ} $files 1 test]} message]
    set result [list $failed [$child eval {set ::executed}] [$child eval {set ::left_out}]]
    interp delete $child
    return $result
}
check command_judge_refuses_a_later_file_before_any_run {judge_stand_in {first refuse}} {1 {} {}}
check command_judge_leaves_out_a_miss_when_a_later_run_stops {
    judge_stand_in {stop}
} {1 {{} stop} {typ sg13g2_dfrbp_1}}
check command_judge_leaves_out_a_miss_of_every_file {
    judge_stand_in {first}
} {0 {{} first} {typ sg13g2_dfrbp_1}}

puts "-- every corner of the limits judges the sample cell"
set sample [scratch command_sample]
foreach {dir corner} {fresh slow held fast held typ} {
    file mkdir [file join $sample $dir $corner]
    file copy [case check_points.lib] [file join $sample $dir $corner]
}
proc sample_check {cell fresh held} {
    set child [interp create]
    $child eval [list source $::crimp_command]
    try {
        $child eval [list sample_corners $cell $fresh $held]
    } finally {
        interp delete $child
    }
}
check command_sample_every_corner {
    sample_check sg13g2_dfrbp_1 [file join $sample fresh] [file join $sample held]
} ""
fails command_sample_cell_at_no_corner {
    sample_check sg13g2_dfrbp_2 [file join $sample fresh] [file join $sample held]
} "sg13g2_dfrbp_2 is neither built afresh nor held at fast, typ, slow, so no run of this landing judges it there"
fails command_sample_corner_missing {
    sample_check sg13g2_dfrbp_1 [file join $sample fresh] [file join $sample fresh]
} "sg13g2_dfrbp_1 is neither built afresh nor held at fast, typ, so no run of this landing judges it there"
fails command_sample_two_libraries {
    file copy [case verify_ps.lib] [file join $sample held typ]
    sample_check sg13g2_dfrbp_1 [file join $sample fresh] [file join $sample held]
} "expected one Liberty file in *typ, found 2"

puts "-- options"
foreach {name words message} {
    repeated_option {verify -corners typ -corners slow} "crimp: option -corners is given twice"
    round_with_a_leading_zero {study -round 010} "crimp: -round must be a whole number from 1 to 4, not \"010\""
    round_zero {study -round 0} "crimp: -round must be a whole number from 1 to 4, not \"0\""
    round_past_the_last {study -round 5} "crimp: -round must be a whole number from 1 to 4, not \"5\""
    run_unknown_corner {run -corners bogus} "crimp: no corner named bogus *"
    points_without_a_study {points -lib libs -out build/test/points.toml} "crimp: -study names the results*"
} {
    check "command_$name" {
        lassign [crimp_exec {*}$words] status output
        list $status [string match $message [lindex [split $output \n] end]]
    } {1 1}
}
