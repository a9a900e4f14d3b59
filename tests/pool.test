# Worker pool

# Take a worker count times, holding it over one turn of the event loop
proc pool_hop {name count} {
    for {set i 0} {$i < $count} {incr i} {
        set slot [crimp::pool::acquire]
        lappend ::pool_order $name
        after 1 [info coroutine]
        yield
        crimp::pool::release $slot
    }
}

puts "-- a released worker goes to the job that waited longest"
check pool_waiting_jobs_in_order {
    set ::pool_order {}
    crimp::pool::init 1
    crimp::pool::job first [list pool_hop first 3]
    crimp::pool::job second [list pool_hop second 1]
    crimp::pool::job third [list pool_hop third 1]
    crimp::pool::run
    set ::pool_order
} {first second third first first}
check pool_two_workers {
    set ::pool_order {}
    crimp::pool::init 2
    foreach name {a b c d} {
        crimp::pool::job $name [list pool_hop $name 2]
    }
    crimp::pool::run
    lrange $::pool_order 0 3
} {a b c d}

puts "-- workers follow the CPUs, not OMP_NUM_THREADS"
check pool_cores_ignore_omp_threads {
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
    set count [crimp::pool::cores]
    if {$saved eq ""} {
        unset ::env(OMP_NUM_THREADS)
    } else {
        set ::env(OMP_NUM_THREADS) $saved
    }
    expr {$count == [exec env -u OMP_NUM_THREADS nproc]}
} 1
