package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {corners cells liberty netlist models table power decks runner measure plan report} {
    source [file join $root lib driftaudit $module.tcl]
}

set cases [file join $root tests cases cost]
set dividers [file join $root tests cases runner]
set scratch [fileutil::maketempdir -prefix driftaudit_cost]

proc job {name deck folder transients dc_points} {
    return [dict create name $name deck $deck log [file join $folder $name.log] folder $folder \
        transients $transients dc_points $dc_points]
}

proc points_of {log} {
    llength [lsearch -all -regexp [split [fileutil::cat $log] \n] {^DA point=}]
}

# Exit status of bin/driftaudit and what it prints
proc driftaudit {args} {
    set command [list [info nameofexecutable] [file join $::root bin driftaudit] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options] == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -code error "bin/driftaudit did not run: $output"
    }
    return [list [lindex $code 2] [string trimright [string map {"child process exited abnormally" ""} $output] \n]]
}

# RUNNER COUNTS
# rc.sp runs three transients and one operating point, each divider deck one operating
# point, and missing_include.sp fails in ngspice.
test cost-runner-tally {the pool adds the stated counts of every job and counts the failed process} -body {
    ::driftaudit::runner::tally_reset
    set folder [file join $scratch tally]
    set jobs [list [job rc [file join $cases rc.sp] $folder 3 1] \
        [job half [file join $dividers half.sp] $folder 0 1] \
        [job missing_include [file join $dividers missing_include.sp] $folder 0 1]]
    set statuses [::driftaudit::runner::run $jobs 2 cost-test]
    list [dict get $statuses rc] [points_of [file join $folder rc.log]] [::driftaudit::runner::tally]
} -result {0 4 {processes 3 transients 3 dc_points 3 failed 1}}

test cost-runner-calls {a second call adds to the tally of the first} -body {
    set folder [file join $scratch tally]
    ::driftaudit::runner::run [list [job third [file join $dividers third.sp] $folder 0 1]] 1 cost-test
    ::driftaudit::runner::tally
} -result {processes 4 transients 3 dc_points 4 failed 1}

test cost-runner-zero {counts of 0 are taken} -body {
    ::driftaudit::runner::tally_reset
    set folder [file join $scratch zero]
    ::driftaudit::runner::run [list [job half [file join $dividers half.sp] $folder 0 0]] 1 cost-test
    ::driftaudit::runner::tally
} -result {processes 1 transients 0 dc_points 0 failed 0}

test cost-runner-garbled {a count below 0, fractional, a word or empty fails before any process starts} -body {
    ::driftaudit::runner::tally_reset
    set folder [file join $scratch garbled]
    set result {}
    foreach value {-1 1.5 2x {}} {
        set jobs [list [job half [file join $dividers half.sp] $folder 0 1] \
            [job third [file join $dividers third.sp] $folder $value 1]]
        lappend result [catch {::driftaudit::runner::run $jobs 1 cost-test} message] $message
    }
    lappend result [file exists $folder] [::driftaudit::runner::tally]
} -result {1 {job third has transients '-1', not a whole number of at least 0} 1 {job third has transients '1.5', not a whole number of at least 0} 1 {job third has transients '2x', not a whole number of at least 0} 1 {job third has transients '', not a whole number of at least 0} 0 {processes 0 transients 0 dc_points 0 failed 0}}

test cost-runner-missing {a job that states no DC points fails} -body {
    set job [dict remove [job half [file join $dividers half.sp] [file join $scratch missing] 0 1] dc_points]
    ::driftaudit::runner::run [list $job] 1 cost-test
} -returnCodes error -result {job half states no dc_points}

# TALLY FILE
test cost-tally-file {the first row creates the file with its header and the next is appended} -body {
    ::driftaudit::runner::tally_reset
    ::driftaudit::runner::book 2 170 4 1
    set build [file join $scratch tallyfile]
    ::driftaudit::runner::save_tally $build characterise {tt_025C_1v80 ss_n40C_1v28}
    ::driftaudit::runner::tally_reset
    ::driftaudit::runner::save_tally $build cycle tt_025C_1v80_lv1v20
    fileutil::cat [file join $build report ngspice.csv]
} -result "command,corners,processes,transients,dc_points,failed\ncharacterise,tt_025C_1v80 ss_n40C_1v28,2,170,4,1\ncycle,tt_025C_1v80_lv1v20,0,0,0,0\n"

test cost-tally-header {a file with another header is refused and left as it was} -body {
    set build [file join $scratch tallyheader]
    file mkdir [file join $build report]
    fileutil::writeFile [file join $build report ngspice.csv] "command,processes\nstudy,3\n"
    list [catch {::driftaudit::runner::save_tally $build study ci} message] $message \
        [fileutil::cat [file join $build report ngspice.csv]]
} -match glob -result {1 {*ngspice.csv begins with 'command,processes', not the header command,corners,processes,transients,dc_points,failed} {command,processes
study,3
}}

# DECK JOBS
# A small characterise of inputiso1p_1: two points of two arcs and of the A pin, a one-point
# rerun of one arc, and every leakage state
set cell sky130_fd_sc_hd__lpflow_inputiso1p_1
set corner tt_025C_1v80
set build [file join $scratch build]
set context [::driftaudit::plan::prepare $corner [list $cell] $build]
set small {}
foreach task [::driftaudit::plan::tasks $context] {
    set name [dict get $task name]
    if {$name ni [list $cell-A-X-rise $cell-SLEEP-X-fall $cell-A-pin $cell-leakage]} continue
    if {[::driftaudit::plan::kind $task] ne "leakage"} {
        dict set task pending [lrange [dict get $task pending] 0 1]
    }
    lappend small $task
}
set jobs {}
foreach task $small {
    lappend jobs [lindex [::driftaudit::decks::job $context $task] 0]
}
::driftaudit::decks::save_jobs $context $jobs 0
set rerun [lindex $small 0]
dict set rerun pass 1
dict set rerun pending [lrange [dict get $rerun pending] 0 0]
lappend jobs [lindex [::driftaudit::decks::job $context $rerun] 0]
::driftaudit::decks::save_jobs $context [lrange $jobs end end] 1

proc loop_count {deck} {
    lindex [regexp -inline -line {^while point < (\d+)$} [fileutil::cat $deck]] 1
}

test cost-job-counts {each job states the loop count of its deck, as transients for an arc or pin deck and as DC points for leakage} -body {
    lmap job $jobs {
        list [file tail [dict get $job deck]] [dict get $job transients] [dict get $job dc_points] [loop_count [dict get $job deck]]
    }
} -result [list \
    [list $cell-A-X-rise.0.sp 2 0 2] [list $cell-SLEEP-X-fall.0.sp 2 0 2] [list $cell-A-pin.0.sp 2 0 2] \
    [list $cell-leakage.0.sp 0 4 4] [list $cell-A-X-rise.1.sp 1 0 1]]

test cost-job-list {the job list carries the counts of every job} -body {
    lmap line [split [string trim [fileutil::cat [file join $build $corner jobs.tcl]]] \n] {
        list [dict get $line transients] [dict get $line dc_points]
    }
} -result {{2 0} {2 0} {2 0} {0 4} {1 0}}

# COMMAND LINE
# A cycle check that stops before ngspice still adds its row of zeros
test cost-cli-cycle-row {cycle on a build without libraries fails and books no process} -body {
    set empty [file join $scratch empty_build]
    lassign [driftaudit cycle -build $empty] status
    list $status [fileutil::cat [file join $empty report ngspice.csv]]
} -result [list 1 "command,corners,processes,transients,dc_points,failed\ncycle,tt_025C_1v80_lv1v20,0,0,0,0\n"]

file delete -force $scratch
cleanupTests
