# Specification settings

set spec_folder [scratch spec_variants]
set spec_file [file join $crimp::test::root spec crimp.toml]

# Write a changed copy of spec/crimp.toml
proc spec_variant {name from to} {
    set fd [open $::spec_file]
    set text [read $fd]
    close $fd
    set changed [regsub -line "^$from\\s*=\\s*\[^#\]*" $text "$from = $to "]
    if {$changed eq $text} {
        error "spec_variant $name changed nothing"
    }
    set path [file join $::spec_folder $name.toml]
    set fd [open $path w]
    puts -nonewline $fd $changed
    close $fd
    return $path
}

puts "-- committed specification"
check spec_committed_reads {
    dict get [crimp::config::spec] constraint bracket_doublings
} 6

puts "-- values just past each limit"
fails spec_zero_resolution {crimp::config::spec [spec_variant zero resolution_ps 0]} \
    "*zero.toml: constraint.resolution_ps is 0, not a positive number"
fails spec_negative_load {crimp::config::spec [spec_variant negative load_pf -0.001]} \
    "*negative.toml: constraint.load_pf is -0.001, not a positive number"
check spec_smallest_resolution {
    dict get [crimp::config::spec [spec_variant small resolution_ps 0.001]] constraint resolution_ps
} 0.001
fails spec_text_pushout {crimp::config::spec [spec_variant text pushout_pct {"ten"}]} \
    "*text.toml: constraint.pushout_pct is \"ten\", not a number"
fails spec_boolean_glitch {crimp::config::spec [spec_variant boolean glitch_pct true]} \
    "*boolean.toml: constraint.glitch_pct is \"true\", not a number"
fails spec_infinite_pushout {crimp::config::spec [spec_variant infinite pushout_pct inf]} \
    "cannot parse *infinite.toml: *Out of range float values*"
fails spec_fractional_doublings {crimp::config::spec [spec_variant fraction bracket_doublings 6.5]} \
    "*fraction.toml: constraint.bracket_doublings is \"6.5\", not a whole number"
fails spec_zero_doublings {crimp::config::spec [spec_variant nodoubling bracket_doublings 0]} \
    "*nodoubling.toml: constraint.bracket_doublings is 0, not a positive number"
check spec_one_doubling {
    dict get [crimp::config::spec [spec_variant onedoubling bracket_doublings 1]] constraint bracket_doublings
} 1

puts "-- missing or garbled file"
fails spec_missing_file {crimp::config::spec [file join $spec_folder absent.toml]} "cannot read *absent.toml"
fails spec_bad_toml {
    set path [file join $spec_folder bad.toml]
    set fd [open $path w]
    puts $fd "\[constraint\]\npushout_pct = = 10"
    close $fd
    crimp::config::spec $path
} "cannot parse *bad.toml: *"
fails spec_missing_key {
    set path [file join $spec_folder missing.toml]
    set fd [open $path w]
    puts $fd "\[constraint\]\npushout_pct = 10\nglitch_pct = 10\nresolution_ps = 0.5\nbracket_doublings = 6"
    close $fd
    crimp::config::spec $path
} "*missing.toml has no constraint.load_pf"

puts "-- load_pf in the constraint decks"
check spec_load_reaches_every_output {
    set spec [crimp::config::spec [spec_variant load load_pf 0.0123]]
    set ctx [crimp::characterise::prepare sg13g2_dfrbp_1 [crimp::config::corner typ] $spec]
    set desc [dict get $ctx desc]
    set check [lindex [dict get $desc checks] 0]
    set deck [crimp::characterise::constraint_deck $ctx $check rise 0.0966 0.0966 0.05]
    lsort [regexp -all -inline -line {^cload\S* .*$} [dict get $deck text]]
} {{cload_Q Q 0 0.0123p} {cload_Q_N Q_N 0 0.0123p}}
fails spec_checked_before_any_job {
    set saved_root $crimp::config::root
    set crimp::config::root $spec_folder
    file mkdir [file join $spec_folder spec]
    file copy -force [spec_variant zero_again resolution_ps 0] [file join $spec_folder spec crimp.toml]
    set failed [catch {crimp::characterise::run {typ} {sg13g2_dfrbp_1} {} 1 test} message]
    set crimp::config::root $saved_root
    if {$failed} {
        error $message
    }
} "*crimp.toml: constraint.resolution_ps is 0, not a positive number"
