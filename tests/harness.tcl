# Test harness

namespace eval crimp::test {
    variable passed 0
    variable failed 0
    variable missed {}
    variable failures {}
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the corner at which .ci/run characterises sg13g2_dfrbp_1 afresh, whose
    # results and Liberty in build/ the tests of the CI sample read
    variable sample_corner typ
}

# Run one case: body must return expected
proc crimp::test::check {name body expected args} {
    set miss [expr {[dict exists $args -miss] ? [dict get $args -miss] : ""}]
    if {[catch {uplevel 1 $body} result]} {
        set outcome "error: $result"
        set ok 0
    } else {
        set ok [expr {$result eq $expected}]
        set outcome "got {$result}, expected {$expected}"
    }
    record $name $ok $outcome $miss
}

# Run one case: body must fail with a message matching pattern
proc crimp::test::fails {name body pattern args} {
    set miss [expr {[dict exists $args -miss] ? [dict get $args -miss] : ""}]
    if {[catch {uplevel 1 $body} result]} {
        set ok [string match $pattern $result]
        set outcome "failed with {$result}, expected {$pattern}"
    } else {
        set ok 0
        set outcome "returned {$result}, expected an error matching {$pattern}"
    }
    record $name $ok $outcome $miss
}

# Run one case: body must return a number within tolerance of expected
proc crimp::test::near {name body expected tolerance args} {
    set miss [expr {[dict exists $args -miss] ? [dict get $args -miss] : ""}]
    if {[catch {uplevel 1 $body} result]} {
        set ok 0
        set outcome "error: $result"
    } elseif {![string is double -strict $result]} {
        set ok 0
        set outcome "got {$result}, not a number"
    } else {
        set ok [expr {abs($result - $expected) <= $tolerance}]
        set outcome "got $result, expected $expected within $tolerance"
    }
    record $name $ok $outcome $miss
}

proc crimp::test::record {name ok outcome miss} {
    variable passed
    variable failed
    variable missed
    variable failures
    if {$miss ne ""} {
        if {$ok} {
            puts "PASS  $name (listed as a miss, which it no longer is: $miss)"
            incr passed
        } else {
            puts "MISS  $name: $outcome (listed: $miss)"
            lappend missed $name
        }
        return
    }
    if {$ok} {
        puts "PASS  $name"
        incr passed
    } else {
        puts "FAIL  $name: $outcome"
        lappend failures $name
        incr failed
    }
}

# Fresh scratch folder under build/test
proc crimp::test::scratch {name} {
    variable root
    set dir [file join $root build test $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc crimp::test::case {name} {
    variable root
    return [file join $root tests cases $name]
}

proc crimp::test::summary {} {
    variable passed
    variable failed
    variable missed
    variable failures
    if {[llength $missed]} {
        puts "listed misses: [join $missed {, }]"
    }
    if {[llength $failures]} {
        puts "failed: [join $failures {, }]"
    }
    puts "$passed passed, $failed failed"
    return $failed
}

namespace eval crimp::test {
    namespace export check fails near scratch case
}
