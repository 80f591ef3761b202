package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners cells table decks measure plan} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases plan]
set iso1p sky130_fd_sc_hd__lpflow_inputiso1p_1
set lib [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] [list $iso1p]]
set header [::driftaudit::liberty::header_info $lib]
set context [dict create name tt_025C_1v80 corner [::driftaudit::corners::get tt_025C_1v80] lib $lib]
set tasks [::driftaudit::plan::tasks $context]

# HELPERS

proc near {expected actual} {
    expr {abs($expected - $actual) <= 1e-9 * max(abs($expected), 1e-9)}
}

proc task_named {name} {
    foreach task $::tasks {
        if {[dict get $task name] eq $name} {
            return $task
        }
    }
    error "no task $name"
}

# Task of a rising output on a 1.8 V rail with the given keys pending, each at tstop 0.4 ns
proc pending_task {keys} {
    set stops [dict create]
    foreach key $keys {
        dict set stops $key 0.4
    }
    return [dict create name arc pending $keys results [dict create] tries [dict create] \
        stops $stops rail 1.8 edge rise failed ""]
}

proc job {log} {
    return [dict create name tt_025C_1v80/arc.0 log [file join $::cases $log]]
}

# Task whose shipped delay and slew are flat at DELAY and SLEW ns
proc flat_task {delay slew} {
    set index [dict create index_1 {0.001 1.0} index_2 {0.001 0.1}]
    return [dict create edge rise shipped [dict create \
        delay [dict merge $index [list values [list [list $delay $delay] [list $delay $delay]]]] \
        slew [dict merge $index [list values [list [list $slew $slew] [list $slew $slew]]]]]]
}

# Two side states on a 2x2 grid with the given results
proc state_task {results} {
    return [dict create name grid states {{side {SLEEP 0}} {side {SLEEP 1}}} \
        index_1 {0.1 0.2} index_2 {0.01 0.02} results $results]
}

# TASKS
test plan-tasks-count {the isolation cell gives one task per timing group and output edge} -body {
    lmap task $tasks {dict get $task name}
} -result {sky130_fd_sc_hd__lpflow_inputiso1p_1-A-X-rise sky130_fd_sc_hd__lpflow_inputiso1p_1-A-X-fall sky130_fd_sc_hd__lpflow_inputiso1p_1-SLEEP-X-rise sky130_fd_sc_hd__lpflow_inputiso1p_1-SLEEP-X-fall}

test plan-tasks-pending {each task asks for 49 grid points and 36 centres in its one side state} -body {
    lmap task $tasks {list [llength [dict get $task states]] [llength [dict get $task pending]]}
} -result {{1 85} {1 85} {1 85} {1 85}}

# TRANSIENT WINDOW
# A to X rise at 0.0531329 ns and 0.00345385 pF: cell_rise 0.0953857, rise_transition
# 0.0464721, ramp 0.0531329 / 0.6, so 0.02 + 0.0885548333 + 2 * 0.1418578 = 0.3922704333 ns.
test plan-tstop-kit {the window is lead, ramp and twice the shipped delay and slew} -body {
    set stop [::driftaudit::plan::tstop [task_named $iso1p-A-X-rise] $header 0.0531329 0.00345385]
    near 0.3922704333 $stop
} -result 1

# At 1.0 ns and 0.1 pF, inside the last interval on both axes, the kit corners give by
# bilinear interpolation cell_rise 0.8132489 and rise_transition 0.9152088, so
# 0.02 + 1.0 / 0.6 + 2 * 1.7284577 = 5.1435822 ns.
test plan-tstop-off-grid {the window off the grid in the last interval of both axes} -body {
    set stop [::driftaudit::plan::tstop [task_named $iso1p-A-X-rise] $header 1.0 0.1]
    expr {abs($stop - 5.1435822) < 1e-7}
} -result 1

# At 0.01 ns and 0.0005 pF: 0.02 + 0.0166667 + 2 * (0.0579334 + 0.0210835) = 0.1947005 ns
test plan-tstop-kit-floor {a kit point whose window is below the floor gets the floor} -body {
    ::driftaudit::plan::tstop [task_named $iso1p-A-X-rise] $header 0.01 0.0005
} -result 0.2

# At 0.006 ns input slew the ramp is 0.01 ns, so the window is 0.03 ns plus twice delay and slew.
test plan-tstop-below-floor {a window of 0.1999 ns is raised to the 0.2 ns floor} -body {
    ::driftaudit::plan::tstop [flat_task 0.05 0.03495] $header 0.006 0.05
} -result 0.2

test plan-tstop-above-floor {a window of 0.2001 ns is kept} -body {
    near 0.2001 [::driftaudit::plan::tstop [flat_task 0.05 0.03505] $header 0.006 0.05]
} -result 1

test plan-tstop-garbled {a slew that is not a number fails} -body {
    ::driftaudit::plan::tstop [task_named $iso1p-A-X-rise] $header 0.0x 0.0005
} -returnCodes error -match glob -result {*non-numeric*}

# COLLECT
test plan-collect-ok {settled points are stored in ns under their keys} -body {
    set task [::driftaudit::plan::collect [pending_task {0|0.01|0.001 0|0.02|0.001}] [job ok.txt] 0 $header]
    list [dict get $task failed] [dict get $task pending] \
        [lmap key {0|0.01|0.001 0|0.02|0.001} {
            lmap value [dict get $task results $key] {format %.6f $value}
        }]
} -result {{} {} {{0.150000 0.120000} {0.300000 0.200000}}}

test plan-collect-rerun {a point not settled at tstop is put back with tstop doubled, three times} -body {
    set task [pending_task {0|0.01|0.001}]
    set seen {}
    for {set pass 0} {$pass < 3} {incr pass} {
        set task [::driftaudit::plan::collect $task [job unsettled.txt] 0 $header]
        lappend seen [list [dict get $task pending] [dict get $task tries 0|0.01|0.001] \
            [dict get $task stops 0|0.01|0.001] [dict get $task failed]]
    }
    set seen
} -result {{0|0.01|0.001 1 0.8 {}} {0|0.01|0.001 2 1.6 {}} {0|0.01|0.001 3 3.2 {}}}

test plan-collect-rerun-fourth {the fourth unsettled pass fails the task naming the job and the window} -body {
    set task [pending_task {0|0.01|0.001}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set task [::driftaudit::plan::collect $task [job unsettled.txt] 0 $header]
    }
    dict get $task failed
} -match glob -result {job tt_025C_1v80/arc.0: point 0|0.01|0.001 failed the window after 3 reruns: *}

test plan-collect-wrong-rail {an output starting at the wrong rail fails the function check at once} -body {
    set task [::driftaudit::plan::collect [pending_task {0|0.01|0.001}] [job wrong_rail.txt] 0 $header]
    list [dict get $task tries] [dict get $task failed]
} -match glob -result {{} {job tt_025C_1v80/arc.0: point 0|0.01|0.001 failed the function check: output starts at 1.800 V*}}

test plan-collect-missing-point {a pending point the log does not hold fails naming it} -body {
    set task [::driftaudit::plan::collect [pending_task {0|0.01|0.001 0|0.02|0.001 0|0.03|0.001}] [job ok.txt] 0 $header]
    dict get $task failed
} -result {job tt_025C_1v80/arc.0: point 2 (0|0.03|0.001) was not echoed}

test plan-collect-status {a non-zero ngspice status fails the task} -body {
    set task [::driftaudit::plan::collect [pending_task {0|0.01|0.001}] [job ok.txt] 1 $header]
    list [dict get $task failed] [dict size [dict get $task results]]
} -result {{job tt_025C_1v80/arc.0: ngspice exited with status 1} 0}

test plan-collect-no-log {a missing log fails the task naming the job} -body {
    set task [::driftaudit::plan::collect [pending_task {0|0.01|0.001}] [job absent.txt] 0 $header]
    dict get $task failed
} -match glob -result {job tt_025C_1v80/arc.0: no log *absent.txt}

# SLOWEST SIDE STATE
# State 0 has the larger delay and state 1 the larger slew everywhere, then the reverse.
proc state_results {first second} {
    set results [dict create]
    foreach slew {0.1 0.2} {
        foreach load {0.01 0.02} {
            set base [expr {$slew * 10 + $load * 100}]
            dict set results [::driftaudit::plan::key [list 0 $slew $load]] [list [expr {$base + $first}] [expr {$base + 0.5 - $first}]]
            dict set results [::driftaudit::plan::key [list 1 $slew $load]] [list [expr {$base + $second}] [expr {$base + 0.5 - $second}]]
        }
    }
    return $results
}

test plan-tables-first-larger {the larger value of two states is kept, larger delay in state 0} -body {
    set tables [::driftaudit::plan::tables [state_task [state_results 0.3 0.1]]]
    list [dict get $tables delay values] [dict get $tables slew values]
} -result {{{2.3 3.3} {3.3 4.3}} {{2.4 3.4} {3.4 4.4}}}

test plan-tables-second-larger {the larger value of two states is kept, larger delay in state 1} -body {
    set tables [::driftaudit::plan::tables [state_task [state_results 0.1 0.3]]]
    list [dict get $tables delay values] [dict get $tables slew values]
} -result {{{2.3 3.3} {3.3 4.3}} {{2.4 3.4} {3.4 4.4}}}

test plan-tables-missing {a grid point without a result in one state fails naming it} -body {
    set results [state_results 0.3 0.1]
    dict unset results 1|0.2|0.01
    ::driftaudit::plan::tables [state_task $results]
} -returnCodes error -result {grid: no result at 1|0.2|0.01}

# WANTED POINTS
test plan-wanted-grid {a 2x2 grid in two states asks for 4 grid points and 1 centre in each} -body {
    ::driftaudit::plan::wanted [state_task {}]
} -result {0|0.15|0.015 0|0.1|0.01 0|0.1|0.02 0|0.2|0.01 0|0.2|0.02 1|0.15|0.015 1|0.1|0.01 1|0.1|0.02 1|0.2|0.01 1|0.2|0.02}

test plan-wanted-done {no point is wanted once every result is in} -body {
    set task [state_task {}]
    foreach key [::driftaudit::plan::wanted $task] {
        dict set task results $key {1.0 1.0}
    }
    ::driftaudit::plan::wanted $task
} -result {}

cleanupTests
