# Liberty reader cache

# Write text to a Liberty file
proc libparse_write {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}
proc libparse_text {cell} {
    return "library (x) {\n  time_unit : \"1ns\";\n  cell ($cell) {\n    area : 1;\n  }\n}\n"
}

puts "-- a rewrite of the same size within one second"
check libparse_same_size_rewrite_is_read_again {
    set path [file join [scratch libparse] lib.lib]
    libparse_write $path [libparse_text sg13g2_dfrbp_1]
    set before [crimp::libparse::cell_names $path]
    set stamp [file mtime $path]
    libparse_write $path [libparse_text sg13g2_dfrbp_2]
    file mtime $path $stamp
    list $before [crimp::libparse::cell_names $path] [dict get [crimp::libparse::cell $path sg13g2_dfrbp_2] args]
} {sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dfrbp_2}
fails libparse_same_size_rewrite_drops_the_old_cell {
    set path [file join [scratch libparse] lib.lib]
    libparse_write $path [libparse_text sg13g2_dfrbp_1]
    crimp::libparse::cell $path sg13g2_dfrbp_1
    set stamp [file mtime $path]
    libparse_write $path [libparse_text sg13g2_dfrbp_2]
    file mtime $path $stamp
    crimp::libparse::cell $path sg13g2_dfrbp_1
} "*lib.lib has no cell sg13g2_dfrbp_1"
fails libparse_same_size_rewrite_that_is_garbled {
    set path [file join [scratch libparse] lib.lib]
    libparse_write $path [libparse_text sg13g2_dfrbp_1]
    crimp::libparse::cell $path sg13g2_dfrbp_1
    set stamp [file mtime $path]
    libparse_write $path [string map {"area : 1;" "area : 1 "} [libparse_text sg13g2_dfrbp_1]]
    file mtime $path $stamp
    crimp::libparse::cell $path sg13g2_dfrbp_1
} "*cell sg13g2_dfrbp_1: attribute area in cell (sg13g2_dfrbp_1) has no \";\""
check libparse_unchanged_text_keeps_its_parse {
    set path [file join [scratch libparse] lib.lib]
    libparse_write $path [libparse_text sg13g2_dfrbp_1]
    crimp::libparse::cell $path sg13g2_dfrbp_1
    libparse_write $path [libparse_text sg13g2_dfrbp_1]
    crimp::libparse::cell_names $path
    info exists crimp::libparse::cells([file normalize $path],sg13g2_dfrbp_1)
} 1

puts "-- missing file"
fails libparse_missing_file {
    crimp::libparse::cell_names [file join $crimp::test::root build test no_library.lib]
} "cannot read Liberty file *no_library.lib"
