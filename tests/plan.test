package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {liberty corners cells table power decks measure plan report} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases plan]
set powerCases [file join $root tests cases power]
set iso1p sky130_fd_sc_hd__lpflow_inputiso1p_1
set lib [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] [list $iso1p]]
set header [::driftaudit::liberty::header_info $lib]
set lead [expr {$::driftaudit::decks::lead * 1e9}]
set context [dict create name tt_025C_1v80 corner [::driftaudit::corners::get tt_025C_1v80] lib $lib lead $lead]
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
        stops $stops output_level 1.8 edge rise failed ""]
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
test plan-tasks-count {the isolation cell gives one task per timing group and output edge, one per input and one for leakage} -body {
    lmap task $tasks {list [::driftaudit::plan::kind $task] [dict get $task name]}
} -result {{arc sky130_fd_sc_hd__lpflow_inputiso1p_1-A-X-rise} {arc sky130_fd_sc_hd__lpflow_inputiso1p_1-A-X-fall} {arc sky130_fd_sc_hd__lpflow_inputiso1p_1-SLEEP-X-rise} {arc sky130_fd_sc_hd__lpflow_inputiso1p_1-SLEEP-X-fall} {pin sky130_fd_sc_hd__lpflow_inputiso1p_1-A-pin} {pin sky130_fd_sc_hd__lpflow_inputiso1p_1-SLEEP-pin} {leakage sky130_fd_sc_hd__lpflow_inputiso1p_1-leakage}}

test plan-tasks-pending {an arc asks for 49 grid points and 36 centres in its one side state, an input for 2 edges at 7 slews in 2 states, leakage for 4 states} -body {
    lmap task $tasks {list [llength [dict get $task states]] [llength [dict get $task pending]]}
} -result {{1 85} {1 85} {1 85} {1 85} {2 28} {2 28} {4 4}}

# X = A | SLEEP: with SLEEP=1 an edge of A leaves X high.
test plan-pin-task {an input task holds the other input's states, the shipped power slews and the smallest load} -body {
    set task [task_named $iso1p-A-pin]
    list [dict get $task states] [dict get $task slews] [dict get $task load] [dict get $task swing]
} -result {{{side {SLEEP 0} low 0 high 1} {side {SLEEP 1} low 1 high 1}} {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} 0.0005 1.8}

test plan-leakage-task {the leakage task holds every state of the inputs} -body {
    dict get [task_named $iso1p-leakage] states
} -result {{A 0 SLEEP 0} {A 0 SLEEP 1} {A 1 SLEEP 0} {A 1 SLEEP 1}}

# TRANSIENT WINDOW
# A to X rise at 0.0531329 ns and 0.00345385 pF: cell_rise 0.0953857, rise_transition
# 0.0464721, ramp 0.0531329 / 0.6, so 0.02 + 0.0885548333 + 2 * 0.1418578 = 0.3922704333 ns.
test plan-tstop-kit {the window is lead, ramp and twice the shipped delay and slew} -body {
    set stop [::driftaudit::decks::tstop [task_named $iso1p-A-X-rise] $header $lead 0.0531329 0.00345385]
    near 0.3922704333 $stop
} -result 1

# At 1.0 ns and 0.1 pF, inside the last interval on both axes, the kit corners give by
# bilinear interpolation cell_rise 0.8132489 and rise_transition 0.9152088, so
# 0.02 + 1.0 / 0.6 + 2 * 1.7284577 = 5.1435822 ns.
test plan-tstop-off-grid {the window off the grid in the last interval of both axes} -body {
    set stop [::driftaudit::decks::tstop [task_named $iso1p-A-X-rise] $header $lead 1.0 0.1]
    expr {abs($stop - 5.1435822) < 1e-7}
} -result 1

# At 0.01 ns and 0.0005 pF: 0.02 + 0.0166667 + 2 * (0.0579334 + 0.0210835) = 0.1947005 ns
test plan-tstop-kit-floor {a kit point whose window is below the floor gets the floor} -body {
    ::driftaudit::decks::tstop [task_named $iso1p-A-X-rise] $header $lead 0.01 0.0005
} -result 0.2

# At 0.006 ns input slew the ramp is 0.01 ns, so the window is 0.03 ns plus twice delay and slew.
test plan-tstop-below-floor {a window of 0.1999 ns is raised to the 0.2 ns floor} -body {
    ::driftaudit::decks::tstop [flat_task 0.05 0.03495] $header $lead 0.006 0.05
} -result 0.2

test plan-tstop-above-floor {a window of 0.2001 ns is kept} -body {
    near 0.2001 [::driftaudit::decks::tstop [flat_task 0.05 0.03505] $header $lead 0.006 0.05]
} -result 1

test plan-tstop-garbled {a slew that is not a number fails} -body {
    ::driftaudit::decks::tstop [task_named $iso1p-A-X-rise] $header $lead 0.0x 0.0005
} -returnCodes error -match glob -result {*non-numeric*}

# COLLECT
test plan-collect-ok {settled points are stored in ns under their keys} -body {
    set task [::driftaudit::measure::collect [pending_task {0|0.01|0.001 0|0.02|0.001}] [job ok.txt] 0 $header]
    list [dict get $task failed] [dict get $task pending] \
        [lmap key {0|0.01|0.001 0|0.02|0.001} {
            lmap value [dict get $task results $key] {format %.6f $value}
        }]
} -result {{} {} {{0.150000 0.120000} {0.300000 0.200000}}}

test plan-collect-rerun {a point not settled at tstop is put back with tstop doubled, three times} -body {
    set task [pending_task {0|0.01|0.001}]
    set seen {}
    for {set pass 0} {$pass < 3} {incr pass} {
        set task [::driftaudit::measure::collect $task [job unsettled.txt] 0 $header]
        lappend seen [list [dict get $task pending] [dict get $task tries 0|0.01|0.001] \
            [dict get $task stops 0|0.01|0.001] [dict get $task failed]]
    }
    set seen
} -result {{0|0.01|0.001 1 0.8 {}} {0|0.01|0.001 2 1.6 {}} {0|0.01|0.001 3 3.2 {}}}

test plan-collect-rerun-fourth {the fourth unsettled pass fails the task naming the job and the window} -body {
    set task [pending_task {0|0.01|0.001}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set task [::driftaudit::measure::collect $task [job unsettled.txt] 0 $header]
    }
    dict get $task failed
} -match glob -result {job tt_025C_1v80/arc.0: point 0|0.01|0.001 failed the window after 3 reruns: *}

test plan-collect-wrong-rail {an output starting at the wrong rail fails the function check at once} -body {
    set task [::driftaudit::measure::collect [pending_task {0|0.01|0.001}] [job wrong_rail.txt] 0 $header]
    list [dict get $task tries] [dict get $task failed]
} -match glob -result {{} {job tt_025C_1v80/arc.0: point 0|0.01|0.001 failed the function check: output starts at 1.800 V*}}

test plan-collect-missing-point {a pending point the log does not hold fails naming it} -body {
    set task [::driftaudit::measure::collect [pending_task {0|0.01|0.001 0|0.02|0.001 0|0.03|0.001}] [job ok.txt] 0 $header]
    dict get $task failed
} -result {job tt_025C_1v80/arc.0: point 2 (0|0.03|0.001) was not echoed}

test plan-collect-status {a non-zero ngspice status fails the task} -body {
    set task [::driftaudit::measure::collect [pending_task {0|0.01|0.001}] [job ok.txt] 1 $header]
    list [dict get $task failed] [dict size [dict get $task results]]
} -result {{job tt_025C_1v80/arc.0: ngspice exited with status 1} 0}

test plan-collect-no-log {a missing log fails the task naming the job} -body {
    set task [::driftaudit::measure::collect [pending_task {0|0.01|0.001}] [job absent.txt] 0 $header]
    dict get $task failed
} -match glob -result {job tt_025C_1v80/arc.0: no log *absent.txt}

# COLLECT, INPUT PINS AND LEAKAGE
# Pin A of X = A | SLEEP: a rise with SLEEP=0 moves X up, with SLEEP=1 X stays high.
proc pin_collect {log} {
    set task [dict create kind pin name pin pending {0|1|0.01 1|1|0.01} results [dict create] \
        tries [dict create] stops [dict create 0|1|0.01 0.4 1|1|0.01 0.4] output_level 1.8 failed "" \
        states {{side {SLEEP 0} low 0 high 1} {side {SLEEP 1} low 1 high 1}}]
    return [::driftaudit::measure::collect $task [dict create name tt_025C_1v80/pin.0 \
        log [file join $::powerCases $log]] 0 $::header]
}

proc leakage_collect {log} {
    set task [dict create kind leakage name leakage pending {0 3} results [dict create] \
        tries [dict create] stops [dict create] output_level 1.8 failed "" function {(A) | (SLEEP)} \
        states {{A 0 SLEEP 0} {A 0 SLEEP 1} {A 1 SLEEP 0} {A 1 SLEEP 1}}]
    return [::driftaudit::measure::collect $task [dict create name tt_025C_1v80/leakage.0 \
        log [file join $::powerCases $log]] 0 $::header]
}

test plan-collect-pin {an input edge that moves the output and one that leaves it are both stored} -body {
    set task [pin_collect pin_ok.txt]
    list [dict get $task failed] [dict keys [dict get $task results]] [dict get $task results 1|1|0.01 qin]
} -result {{} {0|1|0.01 1|1|0.01} -1.98E-15}

test plan-collect-pin-level {an output that starts low where the state holds it high fails the function check} -body {
    dict get [pin_collect pin_wrong.txt] failed
} -match glob -result {job tt_025C_1v80/pin.0: point 1|1|0.01 failed the function check: output starts at 0.000 V*}

test plan-collect-leakage {operating points at the function's level are stored by state} -body {
    set task [leakage_collect leakage_ok.txt]
    list [dict get $task failed] [dict keys [dict get $task results]] [dict get $task results 3 ivpwr]
} -result {{} {0 3} -3.0E-13}

test plan-collect-leakage-level {an output 0.3 V off the function's level fails the function check} -body {
    dict get [leakage_collect leakage_wrong.txt] failed
} -match glob -result {job tt_025C_1v80/leakage.0: point 3 failed the function check: output at 1.500 V*}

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
    set tables [::driftaudit::table::arc_tables [state_task [state_results 0.3 0.1]]]
    list [dict get $tables delay values] [dict get $tables slew values]
} -result {{{2.3 3.3} {3.3 4.3}} {{2.4 3.4} {3.4 4.4}}}

test plan-tables-second-larger {the larger value of two states is kept, larger delay in state 1} -body {
    set tables [::driftaudit::table::arc_tables [state_task [state_results 0.1 0.3]]]
    list [dict get $tables delay values] [dict get $tables slew values]
} -result {{{2.3 3.3} {3.3 4.3}} {{2.4 3.4} {3.4 4.4}}}

test plan-tables-missing {a grid point without a result in one state fails naming it} -body {
    set results [state_results 0.3 0.1]
    dict unset results 1|0.2|0.01
    ::driftaudit::table::arc_tables [state_task $results]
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

# MEASURED RECORD
# The isolation cell with one arc, one input and leakage currents the test sets. Leakage of
# state N is 1.8 * (N + 1) pW from VPWR.
proc record_tasks {} {
    set states [::driftaudit::cells::assignments {A SLEEP}]
    set results [dict create]
    for {set state 0} {$state < 4} {incr state} {
        dict set results $state [dict create vout 0.0 ivgnd 0.0 ivnb 0.0 ivpb 0.0 \
            ivpwr [expr {-1e-12 * ($state + 1)}]]
    }
    set leakage [dict create kind leakage name $::iso1p-leakage corner tt_025C_1v80 cell $::iso1p \
        states $states results $results failed ""]
    set arc [dict create name $::iso1p-A-X-rise corner tt_025C_1v80 cell $::iso1p pin A output X \
        when {} edge rise output_level 1.8 states {{side {SLEEP 0} input_for_rise rise}} \
        index_1 {0.1} index_2 {0.01} results {0|0.1|0.01 {0.2 0.3}} \
        charges {0|0.1|0.01 {tin 1e-10 stop 5e-10 qvpb 0 qvpwr -1e-13}} \
        added {} unresolved {} failed ""]
    set points [dict create]
    foreach state {0 1} {
        foreach code {1 0} charge {-1.8e-15 1.8e-15} {
            dict set points [::driftaudit::plan::key [list $state $code 0.01]] \
                [dict create tin 1e-10 stop 5e-10 qin $charge qvpb 0 qvpwr -1e-15]
        }
    }
    set pin [dict create kind pin name $::iso1p-A-pin corner tt_025C_1v80 cell $::iso1p pin A \
        states {{side {SLEEP 0} low 0 high 1} {side {SLEEP 1} low 1 high 1}} slews {0.01} \
        swing 1.8 results $points failed ""]
    return [list $arc $pin $leakage]
}

# 1.8e-13 J from VPWR less half of 0.01 pF * 1.8^2 is 0.1638 pJ; the leakage takes 2.3e-21 J.
test plan-assemble {the measured record holds status, arcs with energy, pins and leakage in nW} -body {
    set record [::driftaudit::measure::record $context $iso1p [record_tasks]]
    set arc [lindex [dict get $record arcs] 0]
    list [dict keys $record] [dict get $record status] [dict keys [dict get $arc tables]] \
        [format %.6f [lindex [dict get $arc tables energy values] 0 0]] \
        [dict keys [dict get $record pins A]] [dict get $record pins A when] \
        [lmap {state power} [dict get $record leakage] {list $state [format %.4f $power]}]
} -result {{status failures arcs pins leakage port_leakage} ok {delay slew energy} 0.163800 {capacitance power when} SLEEP {{{A 0 SLEEP 0} 0.0018} {{A 0 SLEEP 1} 0.0036} {{A 1 SLEEP 0} 0.0054} {{A 1 SLEEP 1} 0.0072}}}

test plan-assemble-failed {a failed task gives a failed record with its reason} -body {
    set tasks [record_tasks]
    lset tasks 0 [dict replace [lindex $tasks 0] failed "job tt_025C_1v80/arc.0: ngspice exited with status 1"]
    ::driftaudit::measure::record $context $iso1p $tasks
} -result {status failed failures {{job tt_025C_1v80/arc.0: ngspice exited with status 1}} arcs {}}

test plan-assemble-no-charges {an arc without its charges gives a failed record} -body {
    set tasks [record_tasks]
    lset tasks 0 [dict replace [lindex $tasks 0] charges {}]
    set record [::driftaudit::measure::record $context $iso1p $tasks]
    list [dict get $record status] [dict get $record failures]
} -result {failed {{tt_025C_1v80 sky130_fd_sc_hd__lpflow_inputiso1p_1: sky130_fd_sc_hd__lpflow_inputiso1p_1-A-X-rise: no charges at 0|0.1|0.01}}}

test plan-assemble-no-leakage {a cell without its leakage task fails} -body {
    ::driftaudit::measure::record $context $iso1p [lrange [record_tasks] 0 1]
} -returnCodes error -result {tt_025C_1v80 sky130_fd_sc_hd__lpflow_inputiso1p_1: no leakage task}

# REFINEMENT
# A fake simulator fills every pending point of a task from a function of slew and load,
# one pass at a time, until refinement is done. The delay steps by 0.3 ns around an input
# slew of 1.2 ns, over one interval of the shipped slews, so its bend needs more than four
# slew points; the transition is linear.
proc step_delay {slew load} {
    expr {0.2 + 2.0 * $load + 0.15 * tanh(($slew - 1.2) / 0.1)}
}

proc linear_slew {slew load} {
    expr {0.1 + 3.0 * $load + 0.05 * $slew}
}

proc fake_task {} {
    set index_1 {0.1 0.6 1.6 2.6 3.6}
    set index_2 {0.01 0.05 0.1}
    set task [dict create name fake-A-X-fall corner tt_025C_1v80 cell fake pin A output X edge fall \
        states {{side {} input_for_rise rise}} index_1 $index_1 index_2 $index_2 \
        original [dict create index_1 $index_1 index_2 $index_2] results [dict create] \
        pending {} done 0 added {} unresolved {} failed ""]
    dict set task pending [::driftaudit::plan::wanted $task]
    return $task
}

proc fake_run {task} {
    while {![dict get $task done]} {
        foreach key [dict get $task pending] {
            lassign [split $key |] state slew load
            dict set task results $key [list [step_delay $slew $load] [linear_slew $slew $load]]
        }
        dict set task pending {}
        set task [::driftaudit::table::refine_arc $task]
    }
    return $task
}

proc with_limit {count script} {
    set saved $::driftaudit::table::limit
    set ::driftaudit::table::limit $count
    try {
        return [uplevel 1 $script]
    } finally {
        set ::driftaudit::table::limit $saved
    }
}

# Largest excess, in bounds, of any stored point off the grid against the final tables
proc largest_excess {task} {
    set tables [::driftaudit::table::arc_tables $task]
    set largest 0.0
    foreach point [::driftaudit::table::offgrid $task] {
        lassign $point slew load delay transition
        foreach kind {delay slew} value [list $delay $transition] {
            set interpolated [::driftaudit::table::lookup [dict get $tables $kind] $slew $load]
            set largest [expr {max($largest, [::driftaudit::table::excess $value $interpolated])}]
        }
    }
    return $largest
}

# Nine slew points are added, the load index stays, and the 44 points simulated off the
# final grid are all within half the bound.
test plan-refine-bend {a bend that needs more than four slew points is refined until no point is over half the bound} -body {
    set task [fake_run [fake_task]]
    list [expr {[llength [dict get $task index_1]] - 5}] [llength [dict get $task index_2]] \
        [dict get $task unresolved] [expr {[largest_excess $task] <= 0.5}] [llength [::driftaudit::table::offgrid $task]]
} -result {9 3 {} 1 44}

test plan-refine-limit-past {one slew point short of the bend, the arc is listed with its worst point} -body {
    set task [with_limit 7 {fake_run [fake_task]}]
    list [llength [dict get $task index_1]] [llength [::driftaudit::table::over $task]] \
        [::driftaudit::table::over_lines [list $task]]
} -result {12 1 {{characterise: tt_025C_1v80 fake A to X fall delay, points over the bound: 1, the worst at slew 1.2875 ns and load 0.03 pF, 0.365586 ns simulated and 0.346255 ns interpolated (-5.29 %)} {characterise: fake/tt_025C_1v80 stays over the bound, left_out row: fake/tt_025C_1v80,centre,5.29,bin/driftaudit characterise}}}

# The worst unresolved point of each task simulated at 0 ns, interpolated 2.5 ps above and
# below it: no percentage can be given, so the line gives picoseconds and no left_out row.
test plan-over-zero {a worst point simulated at 0 ns is reported in ps, in either sign, with no centre row} -body {
    set lines {}
    foreach interpolated {0.0025 -0.0025} {
        set task [dict create cell zero corner tt_025C_1v80 pin A output X edge fall failed {} \
            unresolved [list [list delay 1.5 0.2 0.0 $interpolated 1.25]]]
        lappend lines {*}[::driftaudit::table::over_lines [list $task]]
    }
    set lines
} -result {{characterise: tt_025C_1v80 zero A to X fall delay, points over the bound: 1, the worst at slew 1.5 ns and load 0.2 pF, 0.000000 ns simulated and 0.002500 ns interpolated (+2.50 ps)} {characterise: zero/tt_025C_1v80 stays over the bound at a point simulated at 0 ns, which a centre row of signoff/left_out cannot give as a percentage} {characterise: tt_025C_1v80 zero A to X fall delay, points over the bound: 1, the worst at slew 1.5 ns and load 0.2 pF, 0.000000 ns simulated and -0.002500 ns interpolated (-2.50 ps)} {characterise: zero/tt_025C_1v80 stays over the bound at a point simulated at 0 ns, which a centre row of signoff/left_out cannot give as a percentage}}

test plan-refine-limit-inside {with eight slew points no point stays over the bound, one over half} -body {
    set task [with_limit 8 {fake_run [fake_task]}]
    list [llength [dict get $task index_1]] [llength [dict get $task unresolved]] \
        [::driftaudit::table::over $task] [::driftaudit::table::over_lines [list $task]] \
        [expr {[largest_excess $task] <= 1.0}]
} -result {13 1 {} {} 1}

# A 3x3 grid bent along slew in both tables, each table with one centre scaled up: by
# 1.08 the delay at slew 0.25 misses by 1.32 bounds, by 1.10 the transition at slew 0.15
# by 1.49. Scaled the other way round, the delay misses by 1.66 and the transition by
# 1.14. With one slew point allowed, the worse miss gets it whichever table it is in.
proc merged_task {delay_scale slew_scale} {
    set task [dict create name merged-A-X-rise corner tt_025C_1v80 cell merged pin A output X edge rise \
        states {{side {} input_for_rise rise}} index_1 {0.1 0.2 0.3} index_2 {0.01 0.02 0.03} \
        original [dict create index_1 {0.1 0.2 0.3} index_2 {0.01 0.02 0.03}] results [dict create] \
        pending {} done 0 added {} unresolved {} failed ""]
    foreach key [::driftaudit::plan::wanted $task] {
        lassign [split $key |] state slew load
        set delay [expr {1.0 + 5 * $slew * $slew + 10 * $load}]
        set transition [expr {1.0 + 10 * $slew * $slew + 10 * $load}]
        if {$slew == 0.25 && $load == 0.015} { set delay [expr {$delay * $delay_scale}] }
        if {$slew == 0.15 && $load == 0.015} { set transition [expr {$transition * $slew_scale}] }
        dict set task results $key [list $delay $transition]
    }
    return $task
}

test plan-refine-merged {the worse miss, in the transition table, is served first} -body {
    set task [with_limit 1 {::driftaudit::table::refine_arc [merged_task 1.08 1.10]}]
    list [dict get $task added] [lmap item [dict get $task unresolved] {lrange $item 0 2}]
} -result {{{index_1 0.15}} {{delay 0.25 0.015}}}

test plan-refine-merged-other {the worse miss, in the delay table, is served first} -body {
    set task [with_limit 1 {::driftaudit::table::refine_arc [merged_task 1.10 1.08]}]
    list [dict get $task added] [lmap item [dict get $task unresolved] {lrange $item 0 2}]
} -result {{{index_1 0.25}} {{slew 0.15 0.015}}}

test plan-refine-tiers {a miss only over half the bound waits while one over the bound gets a point} -body {
    set task [with_limit 1 {::driftaudit::table::refine_arc [merged_task 1.06 1.08]}]
    list [dict get $task added] [dict get $task unresolved] [dict get $task done]
} -result {{{index_1 0.15}} {} 0}

test plan-offgrid {points off the grid are kept with the slowest side state, sorted by slew and load} -body {
    set results [state_results 0.3 0.1]
    dict set results 0|0.15|0.015 {1.0 2.0}
    dict set results 1|0.15|0.015 {1.5 1.8}
    ::driftaudit::table::offgrid [state_task $results]
} -result {{0.15 0.015 1.5 2.0}}

test plan-offgrid-missing {a point off the grid without a result in one state fails naming it} -body {
    set results [state_results 0.3 0.1]
    dict set results 0|0.15|0.015 {1.0 2.0}
    ::driftaudit::table::offgrid [state_task $results]
} -returnCodes error -result {grid: no result at 1|0.15|0.015}

# INPUT EDGE
# X = A | SLEEP follows A, and Y = !A of the always-on inverter inverts it. The deck's
# input source ramps from vfrom to vto and the output is measured on its own edge.
set kapinv sky130_fd_sc_hd__lpflow_clkinvkapwr_1
set kapLib [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] [list $kapinv]]
set kapContext [dict create name tt_025C_1v80 corner [::driftaudit::corners::get tt_025C_1v80] lib $kapLib lead $lead]
set deckFolder [file join [::tcltest::temporaryDirectory] driftaudit_plan_decks]

proc deck_edges {context name} {
    set task {}
    foreach candidate [::driftaudit::plan::tasks $context] {
        if {[dict get $candidate name] eq $name} {
            set task $candidate
        }
    }
    dict set task pending [lrange [dict get $task pending] 0 0]
    set context [dict merge $context [dict create header $::header models "* models" \
        netlists [dict create [dict get $task cell] cell.sp] folder $::deckFolder]]
    lassign [::driftaudit::decks::job $context $task] job
    set channel [open [dict get $job deck] r]
    set text [read $channel]
    close $channel
    regexp -line {^compose vfrom values (\S+)} $text -> from
    regexp -line {^compose vto values (\S+)} $text -> to
    regexp -line {^  meas tran tout when v\(\w+\)=\S+ (rise|fall)=1$} $text -> output
    return [list from $from to $to output $output]
}

test plan-edge-iso1p-fall {inputiso1p_1 A to X: an output fall is driven by an input fall} -body {
    deck_edges $context $iso1p-A-X-fall
} -result {from 1.8 to 0 output fall}

test plan-edge-iso1p-rise {inputiso1p_1 A to X: an output rise is driven by an input rise} -body {
    deck_edges $context $iso1p-A-X-rise
} -result {from 0 to 1.8 output rise}

test plan-edge-kapinv-rise {clkinvkapwr_1 A to Y: an output rise is driven by an input fall} -body {
    deck_edges $kapContext $kapinv-A-Y-rise
} -result {from 1.8 to 0 output rise}

test plan-edge-kapinv-fall {clkinvkapwr_1 A to Y: an output fall is driven by an input rise} -body {
    deck_edges $kapContext $kapinv-A-Y-fall
} -result {from 0 to 1.8 output fall}

test plan-input-edge {the input edge of each output edge, for both senses of a side state} -body {
    list [::driftaudit::plan::input_edge {input_for_rise rise} rise] [::driftaudit::plan::input_edge {input_for_rise rise} fall] \
        [::driftaudit::plan::input_edge {input_for_rise fall} rise] [::driftaudit::plan::input_edge {input_for_rise fall} fall]
} -result {rise fall fall rise}

file delete -force $deckFolder
cleanupTests
