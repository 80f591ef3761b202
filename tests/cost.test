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

test cost-bare-startup {the bare deck's folder holds the kit's start-up file as .spiceinit} -body {
    string equal [fileutil::cat [file join $build bare .spiceinit]] [fileutil::cat [::driftaudit::models::startup]]
} -result 1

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

# MERGED JOBS
# The pass 0 decks of the small case, copied to a folder of their own
set merge_folder [file join $scratch merge]
file mkdir [file join $merge_folder decks]
set tables {}
foreach job [lrange $jobs 0 3] {
    set deck [file join $merge_folder decks [file tail [dict get $job deck]]]
    file copy -force [dict get $job deck] $deck
    lappend tables [dict replace $job folder $merge_folder deck $deck \
        log [file join $merge_folder logs [file tail [dict get $job log]]]]
}
set processes [::driftaudit::decks::merge $tables 0]
set merged [lindex $processes 0]

test cost-merge-groups {the three table decks become one job in the place of the first, and the leakage deck runs alone} -body {
    list [lmap process $processes {dict get $process name}] \
        [lmap part [dict get $merged parts] {dict get $part name}] \
        [dict get $merged transients] [dict get $merged dc_points] \
        [dict exists [lindex $processes 1] parts] [file tail [dict get $merged deck]]
} -result [list [list $corner/$cell-tables.0 $corner/$cell-leakage.0] \
    [list $corner/$cell-A-X-rise.0 $corner/$cell-SLEEP-X-fall.0 $corner/$cell-A-pin.0] 6 0 0 $cell-tables.0.sp]

test cost-merge-single {a table deck alone is run as it is} -body {
    set alone [::driftaudit::decks::merge [lrange $tables 1 1] 3]
    list [expr {$alone eq [lrange $tables 1 1]}] [file exists [file join $merge_folder decks $cell-tables.3.sp]]
} -result {1 0}

test cost-merge-other-circuit {a deck at another temperature is kept apart} -body {
    set other [file join $merge_folder decks other.sp]
    fileutil::writeFile $other [string map {{.temp 25} {.temp 26}} [fileutil::cat [dict get [lindex $tables 2] deck]]]
    set apart [::driftaudit::decks::merge [list [lindex $tables 0] [lindex $tables 1] \
        [dict replace [lindex $tables 2] deck $other]] 4]
    lmap process $apart {llength [::driftaudit::runner::parts $process]}
} -result {2 1}

test cost-merge-garbled {a table deck that does not read as the template wrote it stops the merge} -body {
    set other [file join $merge_folder decks garbled.sp]
    fileutil::writeFile $other [string map {{cload x 0 1f} {cload x 0 2f}} [fileutil::cat [dict get [lindex $tables 2] deck]]]
    ::driftaudit::decks::merge [list [lindex $tables 0] [dict replace [lindex $tables 2] deck $other]] 5
} -returnCodes error -match glob -result "*garbled.sp: unexpected stimulus line 'cload x 0 2f'"

test cost-merge-blocks {each block echoes its deck name, every point index and its own done line, and only the pin block integrates the input charge} -body {
    set text [fileutil::cat [dict get $merged deck]]
    list [regexp -all -inline -line {^echo DA deck \S+$} $text] \
        [regexp -all -line {^  echo DA point=\$&point } $text] [regexp -all -line {^echo DA done$} $text] \
        [regexp -all -line {^\.include /opt/pdk/} $text] [lindex [split $text \n] 0] \
        [regexp -all -inline -line {^alter fqin_\S+ gain = \d$} $text]
} -result [list [list "echo DA deck $cell-A-X-rise.0" "echo DA deck $cell-SLEEP-X-fall.0" "echo DA deck $cell-A-pin.0"] \
    3 3 13 "* driftaudit tables $cell at $corner, 6 transients from 3 decks" \
    {{alter fqin_a gain = 0} {alter fqin_a gain = 0} {alter fqin_a gain = 1}}]

# The merged job against its table decks run one by one. Times must agree within 0.1 ps,
# charges within 0.1 % or 1e-18 C and levels within 1 mV.
test cost-merge-values {every point of the cut logs gives the values of its table deck} -body {
    ::driftaudit::runner::tally_reset
    set folder [file join $scratch one_by_one]
    set runs [list $merged]
    foreach job [dict get $merged parts] {
        lappend runs [dict replace $job folder $folder log [file join $folder [file tail [dict get $job log]]]]
    }
    set statuses [::driftaudit::runner::run $runs 2 cost-test]
    set problems [::driftaudit::runner::cut $merged [dict get $statuses [dict get $merged name]]]
    set result [list [lsort -unique [dict values $statuses]] [lsort -unique [dict values $problems]]]
    set compared 0
    set off {}
    foreach part [dict get $merged parts] run [lrange $runs 1 end] {
        set name [dict get $part name]
        set cut [source_points [dict get $part log] $name]
        set alone [source_points [dict get $run log] $name]
        if {[llength $cut] != [llength $alone]} {
            lappend off "$name: [llength $cut] points against [llength $alone]"
            continue
        }
        foreach first $alone second $cut {
            dict for {key value} $first {
                incr compared
                if {$key eq "point"} {
                    set same [expr {$value == [dict get $second $key]}]
                } else {
                    set same [agree $key $value [dict get $second $key]]
                }
                if {!$same} {
                    lappend off "$name $key: $value against [dict get $second $key]"
                }
            }
        }
    }
    lappend result $compared $off [::driftaudit::runner::tally]
} -result {0 {{}} 56 {} {processes 4 transients 12 dc_points 0 failed 0}}

# CUT LOGS
# A copy of the merged log with its parts logging to a folder of their own
proc cut_copy {label edit} {
    set folder [file join $::scratch cut $label]
    file mkdir $folder
    set parts [lmap part [dict get $::merged parts] {
        dict replace $part log [file join $folder [file tail [dict get $part log]]]
    }]
    set job [dict replace $::merged log [file join $::scratch cut $label.log] parts $parts]
    fileutil::writeFile [dict get $job log] [apply [list text $edit] [fileutil::cat [dict get $::merged log]]]
    return $job
}

# Lines of one block from its DA deck line to its DA done line, and the text without them
proc block_of {text name} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "^DA deck \\S+-$name\\.0\$"]
    set end [lsearch -exact -start $start $lines "DA done"]
    list [lrange $lines $start $end] [join [lreplace $lines $start $end] \n]
}

proc problems {problems} {
    lmap {name problem} $problems {string map [list $::scratch SCRATCH $::corner/$::cell CELL $::cell CELL] $problem}
}

test cost-cut-missing {a block missing from the log fails its own part by name and no other} -body {
    set job [cut_copy missing {lindex [block_of $text SLEEP-X-fall] 1}]
    set problems [::driftaudit::runner::cut $job 0]
    list [problems $problems] [file exists [dict get [lindex [dict get $job parts] 1] log]] \
        [dict size [::driftaudit::measure::log [dict get [lindex [dict get $job parts] 2] log] pin]]
} -result {{{} {job CELL-SLEEP-X-fall.0: no block CELL-SLEEP-X-fall.0 in SCRATCH/cut/missing.log of the merged job CELL-tables.0} {}} 0 2}

test cost-cut-twice {a block echoed twice fails its part} -body {
    set job [cut_copy twice {string cat $text \n [join [lindex [block_of $text A-pin] 0] \n]}]
    problems [::driftaudit::runner::cut $job 0]
} -result {{} {} {job CELL-A-pin.0: block CELL-A-pin.0 appears twice in SCRATCH/cut/twice.log of the merged job CELL-tables.0}}

test cost-cut-status {a process that exits with an error fails every part it held, by name} -body {
    problems [::driftaudit::runner::cut [cut_copy status {set text}] 1]
} -result {{job CELL-A-X-rise.0: ngspice exited with status 1 in the merged job CELL-tables.0} {job CELL-SLEEP-X-fall.0: ngspice exited with status 1 in the merged job CELL-tables.0} {job CELL-A-pin.0: ngspice exited with status 1 in the merged job CELL-tables.0}}

test cost-cut-no-log {a merged job without its log fails every part} -body {
    set job [dict replace $merged log [file join $scratch cut none.log]]
    lsort -unique [lmap problem [problems [::driftaudit::runner::cut $job 0]] {string match "job CELL-*: no log SCRATCH/cut/none.log of the merged job CELL-tables.0" $problem}]
} -result 1

test cost-cut-unfinished {a block cut short before its done line fails when its log is read} -body {
    set job [cut_copy unfinished {
        lassign [block_of $text A-X-rise] block rest
        string cat [join [lrange $block 0 end-1] \n] \n $rest
    }]
    set problems [::driftaudit::runner::cut $job 0]
    set part [lindex [dict get $job parts] 0]
    list [problems $problems] [catch {::driftaudit::measure::log [dict get $part log] [dict get $part name]} message] \
        [string match "job $corner/$cell-A-X-rise.0: ngspice did not reach the end of its deck *" $message]
} -result {{{} {} {}} 1 1}

test cost-cut-fatal-before {a fatal line before the first block fails every part when its log is read} -body {
    set job [cut_copy fatal {regsub {DA deck } $text "Error on line 3\nDA deck "}]
    ::driftaudit::runner::cut $job 0
    lmap part [dict get $job parts] {
        catch {::driftaudit::measure::log [dict get $part log] [dict get $part name]} message
        string match "job [dict get $part name]: ngspice stopped at *: Error on line 3" $message
    }
} -result {1 1 1}

# A bare deck from a job list of merged jobs reads their parts
test cost-bare-merged-list {the parts of a merged job are the sources of the bare deck} -body {
    set copy [copied merged_list]
    set folder [file join $copy $corner]
    file delete [file join $folder jobs.tcl]
    set context [dict create folder $folder]
    set moved [lmap job [lrange $jobs 0 3] {
        dict replace $job folder $folder deck [file join $folder decks [file tail [dict get $job deck]]]
    }]
    ::driftaudit::decks::save_jobs $context [::driftaudit::decks::merge $moved 0] 0
    ::driftaudit::decks::save_jobs $context [lrange $jobs end end] 1
    set written [::driftaudit::bare::write $copy $corner $cell]
    list [dict remove $written path] [llength [split [string trim [fileutil::cat [file join $folder jobs.tcl]]] \n]]
} -result {{transients 7 decks 4 left_decks 1 left_dc_points 4} 3}

test cost-bare-garbled-part {a part of a merged job without its deck fails} -body {
    set copy [copied garbled_part]
    fileutil::appendToFile [file join $copy $corner jobs.tcl] \
        "[list job $corner/$cell-tables.2 pass 2 command {ngspice -b x.sp} parts [list [list job $corner/$cell-A-pin.2]]]\n"
    ::driftaudit::bare::write $copy $corner $cell
} -returnCodes error -match glob -result "*jobs.tcl:6: part 'job $corner/$cell-A-pin.2' names no job and deck"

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
