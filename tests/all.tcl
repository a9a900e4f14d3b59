# Unit tests

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
source [file join $testdir harness.tcl]
foreach source [lsort [glob [file join $root lib crimp *.tcl]]] {
    source $source
}
namespace import -force crimp::test::*

# Run each test file, or those named on the command line
set files [lsort [glob [file join $testdir *.test]]]
if {$argc > 0} {
    set files [lmap name $argv {file join $testdir $name.test}]
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        crimp::test::record "[file tail $file] (whole file)" 0 "error: $message" ""
    }
}
exit [expr {[crimp::test::summary] > 0}]
