package require tcltest
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require driftaudit

set cases [file join $root tests cases checks]
set iso1p sky130_fd_sc_hd__lpflow_inputiso1p_1
set iso0n sky130_fd_sc_hd__lpflow_inputiso0n_1
set isobuf sky130_fd_sc_hd__lpflow_isobufsrc_8
set kit [::driftaudit::liberty::read [::driftaudit::corners::libfile tt_025C_1v80] [list $iso1p]]
set shipped [dict get $kit cells $iso1p]
set context [dict create name tt_025C_1v80 corner [::driftaudit::corners::get tt_025C_1v80] lib $kit]
set tasks [::driftaudit::plan::tasks $context]

# HELPERS

# The shipped cell with attributes of one pin replaced or, for an empty value, removed
proc with_pin {cell pin args} {
    set items {}
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "pin"
                && [lindex [dict get [lindex $item 1] args] 0] eq $pin} {
            set group [lindex $item 1]
            foreach {name value} $args {
                set pinitems {}
                foreach entry [dict get $group items] {
                    if {[lindex $entry 0] eq "attr" && [lindex $entry 1] eq $name} {
                        if {$value eq ""} continue
                        set entry [list attr $name $value]
                    }
                    lappend pinitems $entry
                }
                dict set group items $pinitems
            }
            set item [list group $group]
        }
        lappend items $item
    }
    dict set cell items $items
    return $cell
}

# The cell with the internal_power groups of one pin removed or, given an edge, with
# that edge's table removed from each of them
proc drop_power {cell pin {edge ""}} {
    set items {}
    foreach item [dict get $cell items] {
        if {[lindex $item 0] eq "group" && [dict get [lindex $item 1] type] eq "pin"
                && [lindex [dict get [lindex $item 1] args] 0] eq $pin} {
            set group [lindex $item 1]
            set pinitems {}
            foreach entry [dict get $group items] {
                if {[lindex $entry 0] eq "group" && [dict get [lindex $entry 1] type] eq "internal_power"} {
                    if {$edge eq ""} continue
                    set power [lindex $entry 1]
                    set kept {}
                    foreach table [dict get $power items] {
                        if {[lindex $table 0] eq "group" && [dict get [lindex $table 1] type] eq "${edge}_power"} continue
                        lappend kept $table
                    }
                    dict set power items $kept
                    set entry [list group $power]
                }
                lappend pinitems $entry
            }
            dict set group items $pinitems
            set item [list group $group]
        }
        lappend items $item
    }
    dict set cell items $items
    return $cell
}

proc task_named {name} {
    foreach task $::tasks {
        if {[dict get $task name] eq $name} {
            return $task
        }
    }
    error "no task $name"
}

proc limits {written {related A}} {
    return [::driftaudit::checks::limits $written $::shipped X $related]
}

# LIMITS
# X of inputiso1p ships with max_capacitance 0.1648050 pF and max_transition 1.5039020 ns.
test checks-limits-equal {a written max_capacitance equal to the shipped one gives nothing to check} -body {
    limits [with_pin $shipped X max_capacitance 0.1648050]
} -result {}

test checks-limits-smaller {a smaller written max_capacitance gives load, transition and input limit} -body {
    limits [with_pin $shipped X max_capacitance 0.0919918]
} -result {0.0919918 1.5039020000 1.5000000000}

test checks-limits-just-below {a written value 0.0000001 pF below the shipped one is checked} -body {
    limits [with_pin $shipped X max_capacitance 0.1648049]
} -result {0.1648049 1.5039020000 1.5000000000}

test checks-limits-just-above {a written value 0.0000001 pF above the shipped one gives nothing to check} -body {
    limits [with_pin $shipped X max_capacitance 0.1648051]
} -result {}

# Inputs at unequal max_transition, each related pin in turn
test checks-limits-input-a {the input limit is that of the related pin A} -body {
    limits [with_pin [with_pin $shipped X max_capacitance 0.0919918] SLEEP max_transition 0.9000000] A
} -result {0.0919918 1.5039020000 1.5000000000}

test checks-limits-input-sleep {the input limit is that of the related pin SLEEP} -body {
    limits [with_pin [with_pin $shipped X max_capacitance 0.0919918] SLEEP max_transition 0.9000000] SLEEP
} -result {0.0919918 1.5039020000 0.9000000}

# MISSING AND GARBLED INPUT
test checks-limits-missing-output {a missing output pin fails} -body {
    ::driftaudit::checks::limits $shipped $shipped Y A
} -returnCodes error -result {pin Y or A is missing from the written or the shipped cell}

test checks-limits-missing-related {a missing related pin fails} -body {
    ::driftaudit::checks::limits $shipped $shipped X NOPE
} -returnCodes error -result {pin X or NOPE is missing from the written or the shipped cell}

test checks-limits-no-max-capacitance {a written output without max_capacitance fails} -body {
    limits [with_pin $shipped X max_capacitance ""]
} -returnCodes error -match glob -result {no attribute max_capacitance in pin (X)*}

test checks-limits-garbled {a written max_capacitance that is not a number fails} -body {
    limits [with_pin $shipped X max_capacitance 0.16x]
} -returnCodes error -result {max_capacitance '0.16x' of X is not a number}

test checks-limits-garbled-transition {a written max_transition that is not a number fails} -body {
    limits [with_pin [with_pin $shipped X max_capacitance 0.0919918] X max_transition 1.5x]
} -returnCodes error -result {max_transition '1.5x' of X is not a positive number}

test checks-limits-garbled-input {a related max_transition that is not a number fails} -body {
    limits [with_pin [with_pin $shipped X max_capacitance 0.0919918] A max_transition 1,5]
} -returnCodes error -result {max_transition '1,5' of A is not a positive number}

# SLEW AGAINST MAX_TRANSITION
# A 1.5039 ns limit gives a bound of 0.0752 ns; a 0.03 ns limit gives 1.5 ps, so the 2 ps floor.
proc slew {simulated transition} {
    lassign [::driftaudit::checks::slew_compare $simulated $transition] status bound
    return [list $status [format %.4f $bound]]
}

test checks-slew-1v55 {1.55 ns against 1.5039 ns is inside the bound} -body {
    slew 1.55 1.5039
} -result {pass 0.0752}

test checks-slew-1v60 {1.60 ns against 1.5039 ns is past the bound} -body {
    slew 1.60 1.5039
} -result {fail 0.0752}

test checks-slew-above-edge {just inside and just past the bound above the limit} -body {
    list [slew 1.5790 1.5039] [slew 1.5792 1.5039]
} -result {{pass 0.0752} {fail 0.0752}}

test checks-slew-below {a slew below the limit by more than the bound fails} -body {
    list [slew 1.43 1.5039] [slew 1.42 1.5039]
} -result {{pass 0.0752} {fail 0.0752}}

test checks-slew-below-edge {just inside and just past the bound below the limit} -body {
    list [slew 1.4288 1.5039] [slew 1.4286 1.5039]
} -result {{pass 0.0752} {fail 0.0752}}

test checks-slew-floor-above {the 2 ps floor, just inside and just past above a small limit} -body {
    list [slew 0.0319 0.03] [slew 0.0321 0.03]
} -result {{pass 0.0020} {fail 0.0020}}

test checks-slew-floor-below {the 2 ps floor, just inside and just past below a small limit} -body {
    list [slew 0.0281 0.03] [slew 0.0279 0.03]
} -result {{pass 0.0020} {fail 0.0020}}

test checks-slew-garbled {a simulated slew that is not a number fails} -body {
    ::driftaudit::checks::slew_compare 1.5x 1.5039
} -returnCodes error -result {simulated output slew '1.5x' is not a number}

test checks-slew-empty {an empty simulated slew fails} -body {
    ::driftaudit::checks::slew_compare "" 1.5039
} -returnCodes error -result {simulated output slew '' is not a number}

test checks-slew-infinite-limit {an infinite max_transition fails, not a bound without end} -body {
    ::driftaudit::checks::slew_compare 1.55 Inf
} -returnCodes error -result {max_transition 'Inf' is not a positive number}

test checks-slew-zero-limit {a max_transition of zero fails} -body {
    ::driftaudit::checks::slew_compare 0.001 0
} -returnCodes error -result {max_transition '0' is not a positive number}

# WORST SLEW OF AN OUTPUT
# A simulated max_capacitance task of one side state at one load, with the output slew
# given at each input slew.
proc slew_task {edge slews values {failed ""}} {
    set results [dict create]
    foreach input $slews value $values {
        if {$value eq ""} continue
        dict set results [::driftaudit::plan::key [list 0 $input 0.1426]] [list 0.9 $value]
    }
    return [dict create corner tt_025C_1v80 cell $::iso1p output X name $::iso1p-A-X-$edge-maxcap \
        states {{side {SLEEP 0}}} index_1 $slews index_2 {0.1426} results $results failed $failed]
}

proc judged {tasks} {
    set expected [dict create tt_025C_1v80/$::iso1p/X {0.1426 1.5039}]
    lmap result [::driftaudit::checks::maxcap_results $expected $tasks] {
        list [dict get $result status] [dict get $result simulated] [dict get $result text]
    }
}

test checks-worst-rise-first {the worst slew of the later task is taken} -body {
    judged [list [slew_task rise {0.1 1.5} {1.50 1.55}] [slew_task fall {0.1 1.5} {1.52 1.60}]]
} -result [list [list fail 1.60 "max_capacitance 0.1426 pF: worst output slew 1.6000 ns against max_transition 1.5039 ns (bound 0.0752 ns)"]]

test checks-worst-fall-first {the worst slew of the earlier task is taken} -body {
    judged [list [slew_task fall {0.1 1.5} {1.52 1.60}] [slew_task rise {0.1 1.5} {1.50 1.55}]]
} -result [list [list fail 1.60 "max_capacitance 0.1426 pF: worst output slew 1.6000 ns against max_transition 1.5039 ns (bound 0.0752 ns)"]]

test checks-worst-in-task-both-orders {the worst input slew of one task, at either end} -body {
    list [lindex [judged [list [slew_task rise {0.1 1.5} {1.55 1.49}]]] 0 1] \
        [lindex [judged [list [slew_task rise {0.1 1.5} {1.49 1.55}]]] 0 1]
} -result {1.55 1.55}

test checks-worst-failed-task {a task that failed in simulation fails its output} -body {
    judged [list [slew_task rise {0.1 1.5} {1.50 1.55}] [slew_task fall {0.1 1.5} {} "job x: point 0|1.5|0.1426 failed the function check: X stays low"]]
} -result [list [list fail {} "job x: point 0|1.5|0.1426 failed the function check: X stays low"]]

test checks-worst-no-task {an output without a simulated task fails} -body {
    judged {}
} -result {{fail {} {no simulation}}}

test checks-worst-missing-point {a task without a result at one of its slews fails its output} -body {
    judged [list [slew_task rise {0.1 1.5} {1.50}]]
} -result [list [list fail {} "$iso1p-A-X-rise-maxcap: no result at 0|1.5|0.1426"]]

# The message is the one of table::slowest, which reads each side state of a point.
test checks-worst-garbled {a garbled simulated slew fails its output} -body {
    judged [list [slew_task rise {0.1 1.5} {1.50 1.5x}]]
} -result {{fail {} {value 0 is not a number: "1.5x"}}}

# WRITTEN LIBRARIES
# The case library holds inputiso1p_1 and inputiso0n_1; its left_out lists isobufsrc_8 at
# tt_025C_1v80 and the whole of ss_n40C_1v28.
set caselib [file join $cases build lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]

proc written {corners cells leftout} {
    ::driftaudit::checks::written $corners $cells [file join $::cases build] \
        [::driftaudit::leftout::read [file join $::cases $leftout]]
}

test checks-written-present {cells in the written library are checked, with nothing to report} -body {
    written {tt_025C_1v80} [list $iso1p $iso0n] left_out_none
} -result [list [list [list tt_025C_1v80 $caselib [list $iso1p $iso0n]]] {}]

test checks-written-excluded {a left-out corner and a left-out cell are counted as excluded} -body {
    written {tt_025C_1v80 ss_n40C_1v28} [list $iso1p $isobuf] left_out
} -result [list [list [list tt_025C_1v80 $caselib [list $iso1p]]] [list \
    [dict create part tt_025C_1v80/$isobuf status excluded text "cell $isobuf is left out at tt_025C_1v80 by signoff/left_out"] \
    [dict create part ss_n40C_1v28 status excluded text "corner ss_n40C_1v28 is left out by signoff/left_out, so it has no written library"]]]

test checks-written-missing-cell {a cell missing from the written library and not left out fails} -body {
    written {tt_025C_1v80} [list $isobuf $iso1p] left_out_none
} -result [list [list [list tt_025C_1v80 $caselib [list $iso1p]]] [list \
    [dict create part tt_025C_1v80/$isobuf status fail text "cell $isobuf is missing from $caselib, and signoff/left_out does not list it at tt_025C_1v80"]]]

test checks-written-listed-present {a cell left out but present in the written library fails} -body {
    written {tt_025C_1v80} [list $iso1p $iso0n] left_out_present
} -result [list [list [list tt_025C_1v80 $caselib [list $iso0n]]] [list \
    [dict create part tt_025C_1v80/$iso1p status fail text "cell $iso1p is listed in signoff/left_out at tt_025C_1v80, yet $caselib holds it"]]]

test checks-written-no-library {a corner that is not left out and has no written library fails} -body {
    written {ff_n40C_1v95} [list $iso1p] left_out
} -returnCodes error -result "corner ff_n40C_1v95 has no written library [file join $cases build lib ff_n40C_1v95 lpflow__ff_n40C_1v95.lib]"

# MAX CAPACITANCE WITH NOTHING TO COMPARE
proc statuses {results} {
    lmap result $results {list [dict get $result part] [dict get $result status]}
}

set build [fileutil::maketempdir -prefix driftaudit_checks]
test checks-maxcap-no-library {a corner whose written library is missing fails} -body {
    ::driftaudit::checks::max_capacitance {tt_025C_1v80} [list $iso1p] $build 1 {}
} -cleanup {
    file delete -force $build
} -returnCodes error -result "corner tt_025C_1v80 has no written library [file join $build lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]"

test checks-maxcap-left-out {a left-out corner is excluded, and with nothing else the check fails} -body {
    set results [::driftaudit::checks::max_capacitance {ss_n40C_1v28} [list $iso1p] [file join $cases build] 1 \
        [::driftaudit::leftout::read [file join $cases left_out]]]
    list [statuses $results] [dict get [lindex $results end] text]
} -result {{{ss_n40C_1v28 excluded} {max_capacitance fail}} {no output of the checked cells has its max_capacitance from the slew rule at ss_n40C_1v28, so there is nothing to compare}}

# The shipped library as the written one: every output keeps the shipped value.
test checks-maxcap-no-task {no output with its max_capacitance from the slew rule fails, each kept output a note} -setup {
    set build [fileutil::maketempdir -prefix driftaudit_checks]
    file mkdir [file join $build lib tt_025C_1v80]
    file copy [::driftaudit::corners::libfile tt_025C_1v80] [file join $build lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]
} -body {
    set results [::driftaudit::checks::max_capacitance {tt_025C_1v80} [list $iso1p $iso0n] $build 1 {}]
    list [statuses $results] [dict get [lindex $results 0] text] [dict get [lindex $results end] text]
} -cleanup {
    file delete -force $build
} -result [list [list [list tt_025C_1v80/$iso1p/X note] [list tt_025C_1v80/$iso0n/X note] {max_capacitance fail}] \
    {keeps the shipped max_capacitance, which the slew rule did not lower} \
    {no output of the checked cells has its max_capacitance from the slew rule at tt_025C_1v80, so there is nothing to compare}]

# ENERGY TASKS
set written_cell [dict get $kit cells $iso1p]

test checks-energy-pin-drawn {an input pin with power tables gives one drawn slew and a point per edge} -body {
    lassign [::driftaudit::checks::energy_pin [task_named $iso1p-A-pin] $written_cell $shipped] task points note
    set slew [lindex [dict get $task slews] 0]
    set range [dict get [task_named $iso1p-A-pin] slews]
    list [dict get $task name] [dict keys $points] [llength [dict get $task pending]] \
        [expr {$slew > [lindex $range 0] && $slew < [lindex $range end]}] $note
} -result [list $iso1p-A-pin-energy [list $iso1p-A-pin-energy/rise $iso1p-A-pin-energy/fall] 4 1 {}]

test checks-energy-pin-missing-power {an input pin without internal_power where its edge leaves the output still fails} -body {
    ::driftaudit::checks::energy_pin [task_named $iso1p-A-pin] [drop_power $written_cell A] $shipped
} -returnCodes error -result "input A of $iso1p has no internal_power in the written library, though its edge leaves the output still in 1 of 2 states"

test checks-energy-pin-kit-none {an input pin the kit ships without internal_power is a note} -body {
    lindex [::driftaudit::checks::energy_pin [task_named $iso1p-A-pin] [drop_power $written_cell A] [drop_power $shipped A]] 2
} -result "the kit ships input A of $iso1p without internal_power"

test checks-energy-pin-every-edge {an input pin whose every edge moves the output is a note} -body {
    set task [task_named $iso1p-A-pin]
    dict set task states {{side {SLEEP 0} low 0 high 1} {side {SLEEP 1} low 0 high 1}}
    lindex [::driftaudit::checks::energy_pin $task [drop_power $written_cell A] $shipped] 2
} -result "every edge of input A of $iso1p moves the output, so it has no input-pin power"

test checks-energy-pin-no-edge {an input pin power group without fall_power fails} -body {
    ::driftaudit::checks::energy_pin [task_named $iso1p-SLEEP-pin] [drop_power $written_cell SLEEP fall] $shipped
} -returnCodes error -result "input SLEEP of $iso1p: internal_power has no fall_power in the written library"

test checks-energy-pin-missing {an input pin missing from the written cell fails} -body {
    set task [task_named $iso1p-A-pin]
    dict set task pin B
    ::driftaudit::checks::energy_pin $task $written_cell $shipped
} -returnCodes error -result "input B of $iso1p is missing from the written library"

test checks-energy-arc-drawn {an arc gives one drawn point inside its power table} -body {
    lassign [::driftaudit::checks::energy_arc [task_named $iso1p-SLEEP-X-fall] $written_cell $shipped] task points note
    list [dict get $task name] [dict keys $points] [llength [dict get $task index_1]] [llength [dict get $task index_2]] $note
} -result [list $iso1p-SLEEP-X-fall-energy [list $iso1p-SLEEP-X-fall-energy] 1 1 {}]

test checks-energy-arc-no-power {an output without internal_power fails} -body {
    ::driftaudit::checks::energy_arc [task_named $iso1p-A-X-rise] [drop_power $written_cell X] $shipped
} -returnCodes error -result "output X of $iso1p has no internal_power related to A in the written library"

test checks-energy-arc-wrong-group {an arc whose when no power group of its related pin holds fails} -body {
    set task [task_named $iso1p-A-X-rise]
    dict set task when SLEEP
    ::driftaudit::checks::energy_arc $task $written_cell $shipped
} -returnCodes error -result "output X of $iso1p has no internal_power related to A in the written library"

test checks-energy-arc-no-edge {an output power group without rise_power fails} -body {
    ::driftaudit::checks::energy_arc [task_named $iso1p-A-X-rise] [drop_power $written_cell X rise] $shipped
} -returnCodes error -result "output X of $iso1p: internal_power has no rise_power"

test checks-energy-left-out {a left-out corner is excluded, and with nothing else the check fails} -body {
    set results [::driftaudit::checks::energy {ss_n40C_1v28} [list $iso1p] [file join $cases build] 1 \
        [::driftaudit::leftout::read [file join $cases left_out]]]
    list [statuses $results] [dict get [lindex $results end] text]
} -result {{{ss_n40C_1v28 excluded} {energy fail}} {no power table of the checked cells at ss_n40C_1v28, so there is nothing to compare}}

test checks-energy-no-library {a corner whose written library is missing fails} -body {
    ::driftaudit::checks::energy {ff_n40C_1v95} [list $iso1p] [file join $cases build] 1 {}
} -returnCodes error -result "corner ff_n40C_1v95 has no written library [file join $cases build lib ff_n40C_1v95 lpflow__ff_n40C_1v95.lib]"

test checks-worst-garbled-limit {a garbled max_transition fails its output} -body {
    set expected [dict create tt_025C_1v80/$iso1p/X {0.1426 1.5x}]
    set result [lindex [::driftaudit::checks::maxcap_results $expected [list [slew_task rise {0.1 1.5} {1.50 1.55}]]] 0]
    list [dict get $result status] [dict get $result text]
} -result {fail {max_transition '1.5x' is not a positive number}}

# RUN
# Each check removes its figure file first, so one that stops leaves none behind.
proc plant {build} {
    file mkdir [file join $build report]
    foreach check {max_capacitance leakage energy} {
        set channel [open [file join $build report $check.csv] w]
        puts $channel "part,status,text\nold,pass,from an earlier run"
        close $channel
    }
}

proc figures {build} {
    lmap check {max_capacitance leakage energy} {file exists [file join $build report $check.csv]}
}

set build [fileutil::maketempdir -prefix driftaudit_checks]
test checks-run-stale {checks that stop with an error leave no figure file of an earlier run} -setup {
    plant $build
} -body {
    list [::driftaudit::checks::run {tt_025C_1v80} [list $iso1p] $build 1 [file join $cases left_out_none]] [figures $build]
} -cleanup {
    file delete -force $build
} -result {1 {0 0 0}} -output [join [list \
    "max_capacitance check fail: corner tt_025C_1v80 has no written library [file join $build lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]" \
    "leakage against a second run check fail: no measurements in [file join $build tt_025C_1v80 measured.tcl]; run characterise first" \
    "energy at unseen points check fail: corner tt_025C_1v80 has no written library [file join $build lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]" \
    ""] \n]

set build [fileutil::maketempdir -prefix driftaudit_checks]
test checks-run-written {checks that return write their figure files in place of the earlier ones} -setup {
    plant $build
} -body {
    set status [::driftaudit::checks::run {tt_025C_1v80} [list $iso1p] $build 1 [file join $cases left_out_tt]]
    set channel [open [file join $build report max_capacitance.csv] r]
    set text [read $channel]
    close $channel
    list $status [figures $build] $text
} -cleanup {
    file delete -force $build
} -result [list 1 {1 0 1} "part,status,text
tt_025C_1v80,excluded,\"corner tt_025C_1v80 is left out by signoff/left_out, so it has no written library\"
max_capacitance,fail,\"no output of the checked cells has its max_capacitance from the slew rule at tt_025C_1v80, so there is nothing to compare\"
"] -output [join [list \
    "max_capacitance check excluded: tt_025C_1v80: corner tt_025C_1v80 is left out by signoff/left_out, so it has no written library" \
    "max_capacitance check fail: max_capacitance: no output of the checked cells has its max_capacitance from the slew rule at tt_025C_1v80, so there is nothing to compare" \
    "max_capacitance check: 0 passed, 1 failed, 0 under the floor, 1 excluded, 0 notes" \
    "leakage against a second run check fail: no measurements in [file join $build tt_025C_1v80 measured.tcl]; run characterise first" \
    "energy at unseen points check excluded: tt_025C_1v80: corner tt_025C_1v80 is left out by signoff/left_out, so it has no written library" \
    "energy at unseen points check fail: energy: no power table of the checked cells at tt_025C_1v80, so there is nothing to compare" \
    "energy at unseen points check: 0 passed, 1 failed, 0 under the floor, 1 excluded, 0 notes" \
    ""] \n]

test checks-tally-unknown {a result with a status outside the known ones fails} -body {
    ::driftaudit::checks::tally max_capacitance [list [dict create part tt_025C_1v80/x status passed text ok]]
} -returnCodes error -result {max_capacitance check: result tt_025C_1v80/x has status 'passed'}

test checks-run-garbled-left-out {a garbled left-out list stops the checks} -body {
    ::driftaudit::checks::run {tt_025C_1v80} [list $iso1p] [file join $cases build] 1 [file join $cases build lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]
} -returnCodes error -result "[file join $cases build lib tt_025C_1v80 lpflow__tt_025C_1v80.lib]:1: the header must be part,gate,error_pct,run, not 'library (\"lpflow__tt_025C_1v80\") \{'"

# LEAKAGE RESULT
# The second run of tap_2 in state A at ss_100C_1v60 gives 30.6701872 pW; the bound is
# 5 % of it, 1.5335 pW.
set leakcases [file join $root tests cases study leakage]
set tap2 sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2
set hot [::driftaudit::corners::get ss_100C_1v60]

proc leakage_verdict {power status log} {
    set result [::driftaudit::checks::leakage_result part $power $status [file join $::leakcases $log] \
        $::tap2 $::hot {A 1} A]
    return [list [dict get $result status] [dict get $result text]]
}

test checks-leakage-result-inside {a table value 1.53 pW above the second run passes} -body {
    lindex [leakage_verdict [expr {30.6701872e-12 + 1.53e-12}] 0 tap2_ok.txt] 0
} -result pass

test checks-leakage-result-past {a table value 1.54 pW above or below the second run fails} -body {
    list [lindex [leakage_verdict [expr {30.6701872e-12 + 1.54e-12}] 0 tap2_ok.txt] 0] \
        [lindex [leakage_verdict [expr {30.6701872e-12 - 1.54e-12}] 0 tap2_ok.txt] 0]
} -result {fail fail}

test checks-leakage-result-status {a run that ngspice ends with an error fails} -body {
    leakage_verdict 30.67e-12 3 tap2_ok.txt
} -result {fail {ngspice exited with 3}}

test checks-leakage-result-off-rail {a second run whose output is off its rail fails, whatever its power} -body {
    leakage_verdict 30.67e-12 0 tap2_off_rail.txt
} -result [list fail "[file join $leakcases tap2_off_rail.txt]: $tap2 in state A fails the function check: output at 0.900 V, not within 10 % of 1.600 V"]

test checks-leakage-result-missing {a missing log fails} -body {
    leakage_verdict 30.67e-12 0 absent.txt
} -result [list fail "no operating point log [file join $leakcases absent.txt]"]

test checks-leakage-result-garbled {a log without the output voltage fails} -body {
    leakage_verdict 30.67e-12 0 tap2_no_output.txt
} -result [list fail "[file join $leakcases tap2_no_output.txt]: no voltage of node x"]

# TELLING STATES
# Only states above 5 pW count, and the largest must be more than twice the smallest.
test checks-telling-twice {states exactly twice apart are not telling, in either order} -body {
    list [::driftaudit::checks::telling {6e-12 12e-12}] [::driftaudit::checks::telling {12e-12 6e-12}]
} -result {0 0}

test checks-telling-past-twice {states just over twice apart are telling, in either order} -body {
    list [::driftaudit::checks::telling {6e-12 12.001e-12}] [::driftaudit::checks::telling {12.001e-12 6e-12}]
} -result {1 1}

test checks-telling-at-floor {a state of exactly 5 pW does not count, in either order} -body {
    list [::driftaudit::checks::telling {5e-12 20e-12}] [::driftaudit::checks::telling {20e-12 5e-12}]
} -result {0 0}

test checks-telling-past-floor {a state just above 5 pW counts, in either order} -body {
    list [::driftaudit::checks::telling {5.001e-12 20e-12}] [::driftaudit::checks::telling {20e-12 5.001e-12}]
} -result {1 1}

test checks-telling-floor-smallest {a state of exactly 5 pW is not taken as the smallest, in either order} -body {
    list [::driftaudit::checks::telling {5e-12 11e-12 20e-12}] [::driftaudit::checks::telling {20e-12 11e-12 5e-12}]
} -result {0 0}

cleanupTests
