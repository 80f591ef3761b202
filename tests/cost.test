package require tcltest 2
namespace import ::tcltest::*
package require fileutil

set root [file normalize [file join [file dirname [info script]] ..]]
foreach module {corners cells liberty netlist models table power decks runner measure plan report bare} {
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

# BARE DECK
proc vector_values {text name} {
    set values {}
    foreach line [regexp -all -inline -line "^compose $name values .*\$" $text] {
        lappend values [lrange $line 3 end]
    }
    return $values
}

test cost-bare-counts {the bare deck holds the transients of the four transient decks with their tstop values, and leaves the leakage out} -body {
    set written [::driftaudit::bare::write $build $corner $cell]
    set text [fileutil::cat [dict get $written path]]
    set counts [lmap line [regexp -all -inline -line {^while point < \d+$} $text] {lindex $line end}]
    set sources [lmap job [lsearch -all -inline -not -glob $jobs *leakage*] {
        fileutil::cat [dict get $job deck]
    }]
    set stops [lmap source $sources {lindex [vector_values $source tstop] 0}]
    list [dict remove $written path] $counts [expr {[vector_values $text tstop] eq $stops}] \
        [llength [regexp -all -inline -line {^  tran } $text]] [regexp -line {^set num_threads=1$} $text] \
        [llength [regexp -all -inline -line {^\.include /opt/pdk/} $text]] \
        [llength [regexp -all -inline -line {^\.include /opt/pdk/} [lindex $sources 0]]]
} -result {{transients 7 decks 4 left_decks 1 left_dc_points 4} {2 2 2 1} 1 4 1 13 13}

test cost-bare-sources {every input has its own source and the sides become flat ramps} -body {
    set text [fileutil::cat [file join $build bare $cell-$corner.sp]]
    list [regexp -all -inline -line {^vin_\S+ .*$} $text] [regexp -all -line {^\s*alter vside_} $text] \
        [regexp -all -line {^  alter @vin_sleep\[pwl\] = \[ 0 \$&level 1 \$&level \]$} $text] \
        [regexp -all -line {v\(nqin_a\)} $text] [regexp -all -line {v\(nqin\)} $text]
} -result {{{vin_a a 0 pwl(0 0 1 0)} {vin_sleep sleep 0 pwl(0 0 1 0)}} 0 3 3 0}

# The bare deck in one process against the source decks one by one, point by point. Times
# must agree within 0.1 ps, charges within 0.1 % or 1e-18 C and levels within 1 mV.
proc source_points {log name} {
    set points [::driftaudit::measure::log $log $name]
    return [lmap index [lsort -integer [dict keys $points]] {dict get $points $index}]
}

proc bare_blocks {log} {
    set blocks [dict create]
    set current ""
    foreach line [split [fileutil::cat $log] \n] {
        if {[regexp {^DA deck (\S+)$} $line -> current]} {
            dict set blocks $current {}
        } elseif {[regexp {^DA point=} $line]} {
            set values [dict create]
            foreach pair [lrange $line 1 end] {
                lassign [split $pair =] key value
                dict set values $key $value
            }
            dict lappend blocks $current $values
        }
    }
    return $blocks
}

proc agree {key first second} {
    switch -glob -- $key {
        t* - stop { return [expr {abs($first - $second) <= 1e-13}] }
        q* { return [expr {abs($first - $second) <= max(1e-3 * abs($first), 1e-18)}] }
        v* { return [expr {abs($first - $second) <= 1e-3}] }
    }
    return 0
}

test cost-bare-second-run {each point of the bare deck gives the values of its source deck} -body {
    ::driftaudit::runner::tally_reset
    set folder [file join $scratch second]
    set runs {}
    foreach job [lsearch -all -inline -not -glob $jobs *leakage*] {
        lappend runs [dict replace $job folder $folder log [file join $folder [file tail [dict get $job log]]]]
    }
    lappend runs [job bare [file join $build bare $cell-$corner.sp] $folder 7 0]
    set statuses [::driftaudit::runner::run $runs 2 cost-test]
    set blocks [bare_blocks [file join $folder bare.log]]
    set result [list [lsort -unique [dict values $statuses]] [dict size $blocks]]
    set compared 0
    set off {}
    foreach run [lrange $runs 0 end-1] {
        set name [file rootname [file tail [dict get $run deck]]]
        set source [source_points [dict get $run log] $name]
        set bare [dict get $blocks $name]
        if {[llength $source] != [llength $bare]} {
            lappend off "$name: [llength $source] points against [llength $bare]"
            continue
        }
        foreach first $source second $bare {
            dict for {key value} $first {
                if {$key eq "point"} continue
                incr compared
                if {![agree $key $value [dict get $second $key]]} {
                    lappend off "$name $key: $value against [dict get $second $key]"
                }
            }
        }
    }
    lappend result $compared $off [::driftaudit::runner::tally]
} -result {0 4 59 {} {processes 5 transients 14 dc_points 0 failed 0}}

# FAILING SOURCES
proc copied {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::build $::corner] $copy
    return $copy
}

proc deck_path {copy task pass} {
    return [file join $copy $::corner decks $::cell-$task.$pass.sp]
}

test cost-bare-no-list {a build without a job list fails} -body {
    ::driftaudit::bare::write [file join $scratch nothing] $corner $cell
} -returnCodes error -match glob -result {no job list *nothing/tt_025C_1v80/jobs.tcl; characterise sky130_fd_sc_hd__lpflow_inputiso1p_1 at tt_025C_1v80 first}

test cost-bare-other-cell {a cell the last characterise did not run fails} -body {
    ::driftaudit::bare::write $build $corner sky130_fd_sc_hd__lpflow_isobufsrc_8
} -returnCodes error -match glob -result {*jobs.tcl lists no deck of sky130_fd_sc_hd__lpflow_isobufsrc_8, so the last characterise at tt_025C_1v80 did not run it}

test cost-bare-missing-deck {a listed deck that is gone fails} -body {
    set copy [copied missing]
    file delete [deck_path $copy SLEEP-X-fall 0]
    ::driftaudit::bare::write $copy $corner $cell
} -returnCodes error -match glob -result "*jobs.tcl:2: deck *$cell-SLEEP-X-fall.0.sp is missing"

test cost-bare-garbled-list {a job line that is not a dictionary fails} -body {
    set copy [copied garbled_list]
    set path [file join $copy $corner jobs.tcl]
    fileutil::appendToFile $path "job [list $corner/$cell-A-X-rise.2] pass\n"
    ::driftaudit::bare::write $copy $corner $cell
} -returnCodes error -match glob -result {*jobs.tcl:6 is not a job line}

test cost-bare-count-differs {a deck whose loop count differs from the job list fails} -body {
    set copy [copied count_differs]
    set deck [deck_path $copy A-pin 0]
    fileutil::writeFile $deck [string map {"while point < 2" "while point < 1"} [fileutil::cat $deck]]
    ::driftaudit::bare::write $copy $corner $cell
} -returnCodes error -match glob -result "*$cell-A-pin.0.sp: 2 tstop values for 1 points"

# Each garbling of one source deck, with the message it must give
foreach {label from to message} {
    title {* driftaudit arc} {* driftaudit bow} "title '* driftaudit bow *' is not that of an arc, pin or leakage deck"
    count {while point < 2} {while point < two} "no point loop with a count"
    tran {  tran } {  trans } "the point loop does not run exactly one tran"
    stimulus {cload x 0 1f} "cload x 0 1f\nrextra x 0 1k" "unexpected stimulus line 'rextra x 0 1k'"
    model {.include /opt/pdk/} {.includes /opt/pdk/} "'.includes /opt/pdk/* is not a model line"
    vector {compose load values} {compose load} "'compose load 9*' is not a point vector"
    closing {echo DA done} {echo DA} "the deck does not close with echo DA done, quit, .endc and .end"
} {
    test cost-bare-garbled-$label "a source deck with a garbled $label fails" -body {
        set copy [copied garbled_$label]
        set deck [deck_path $copy SLEEP-X-fall 0]
        set text [fileutil::cat $deck]
        set index [string first $from $text]
        if {$index < 0} {
            error "'$from' is not in the deck"
        }
        fileutil::writeFile $deck [string replace $text $index [expr {$index + [string length $from] - 1}] $to]
        ::driftaudit::bare::write $copy $corner $cell
    } -returnCodes error -match glob -result "*$cell-SLEEP-X-fall.0.sp: $message"
}

test cost-bare-models-differ {source decks that load other models fail} -body {
    set copy [copied models_differ]
    set deck [deck_path $copy A-pin 0]
    fileutil::writeFile $deck [string map {corners/tt.spice corners/ff.spice} [fileutil::cat $deck]]
    ::driftaudit::bare::write $copy $corner $cell
} -returnCodes error -match glob -result "*$cell-A-pin.0.sp differs from *$cell-A-X-rise.0.sp in its models"

# COMMAND LINE
test cost-cli-bare-corners {bare refuses two corners} -body {
    driftaudit bare -corners {tt_025C_1v80 ss_n40C_1v28} -cells $cell -build $build
} -result {1 {bare takes exactly one name after -corners, not 2}}

test cost-cli-bare-cells {bare refuses to run without -cells, which would give every cell} -body {
    driftaudit bare -corners tt_025C_1v80 -build $build
} -result {1 {bare takes exactly one name after -cells, not 7}}

test cost-cli-bare-jobs {bare refuses -jobs} -body {
    driftaudit bare -corners tt_025C_1v80 -cells $cell -jobs 2 -build $build
} -result {1 {bare takes no -jobs, because it runs no ngspice.}}

test cost-cli-bare {bare writes the deck and prints its counts} -body {
    driftaudit bare -corners tt_025C_1v80 -cells $cell -build $build
} -result [list 0 "[file join $build bare $cell-$corner.sp]: 7 transients from 4 decks, leaving out 1 leakage decks with 4 DC points"]

# A cycle check that stops before ngspice still adds its row of zeros
test cost-cli-cycle-row {cycle on a build without libraries fails and books no process} -body {
    set empty [file join $scratch empty_build]
    lassign [driftaudit cycle -build $empty] status
    list $status [fileutil::cat [file join $empty report ngspice.csv]]
} -result [list 1 "command,corners,processes,transients,dc_points,failed\ncycle,tt_025C_1v80_lv1v20,0,0,0,0\n"]

test cost-cli-cycle-garbled-file {a tally file with another header stops cycle before its check and is left as it was} -body {
    set garbled [file join $scratch garbled_build]
    file mkdir [file join $garbled report]
    fileutil::writeFile [file join $garbled report ngspice.csv] "command;processes\n"
    lassign [driftaudit cycle -build $garbled] status output
    list $status [string match "*ngspice.csv begins with 'command;processes', not the header*" $output] \
        [string match "*cycle check*" $output] [fileutil::cat [file join $garbled report ngspice.csv]]
} -result [list 1 1 0 "command;processes\n"]

file delete -force $scratch
cleanupTests
